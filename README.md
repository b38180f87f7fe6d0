# cleom

cleom is a 16 Gb/s NRZ receiver slice in IHP SG13G2, from the pads to CMOS
lanes at 2 Gb/s. The fast path is npn13G2 current-mode logic on vcc = 2.5 V and
runs at half rate. Codes, level shifting and the lanes are sg13_lv CMOS on
vdd = 1.2 V. Its equaliser (a two-stage CTLE and a loop-unrolled one-tap DFE)
is trained on the mask error rate of an eye-opening monitor, whose
four comparators sample a high and a low threshold at an early and a late
interpolator phase.

The slice exists as transistor netlists of every data-path block, with the
channel, the lane bench that carries PRBS7 through it at every corner, block
benches for the interpolators, the threshold DAC, the DFE and the comparator
offsets, the statistical model that the training runs on, and the
SystemVerilog logic with its cocotb and Icarus benches. The logic calibrates
and trains on the model of each corner, but the lane still runs the committed
codes, the comparator offset row is missed, the monitor-path check is too long
for CI, and the early interpolator is not drawn. These and the flop tree, the
logic's flow and the datasheet stand in `signoff/pending`, so the sign-off
verdict is SIGNOFF OPEN, not PASS.

## Block diagram

```
 far end      channel           rx_term     ctle_stage    cml_comp x4 (+-h1, ref_dac)   cml_latch     demux_1to4    cml2cmos
 50 ohm   ->  pole, fibre,  ->  50 ohm  ->  x2, 4-bit  -+-> cml_mux x2 -> cml_latch ----> (odd path   -> x2 (data) ->  x8 data lanes
 PRBS7        6 cm trace        200 fF      boost       |                                  retimed)       x1 (error)     x4 error lanes
                                                        +-> monitor: cml_comp x4 (VH, VL) -> err_xor x2 -> cml_mux ----^
 8 GHz I, Q -> clk_rx x2 -+-> pi_dfe (code 0) -> DFE comparators and latches, cml_div2 x2 (4 and 2 GHz) -> demux clocks
                          +-> pi_early, pi_late -> monitor comparators and err_xor retiming
```

Every block is one subcircuit under `circuits/`, with the reason for each size
beside the device. `circuits/rx_slice.sp` connects them and is included by the
lane bench, not listed as a cell. `circuits/pi_late.sp` and
`circuits/pi_dfe.sp` are generated from `circuits/pi_early.sp` by `mk/pi.mk`.

## Results

Every figure below is from schematic netlists (no block is drawn yet), from
the model, or from the channel model, as marked. Unless a row says otherwise,
the figures come from the CI run of `bash .ci/run` on a fresh clone of commit
f4096f2 on 2026-12-20 (`signoff run signoff/cleom.toml`, whose spec check was
OPEN with 24 of 35 items passed and every failure on the pending list; report
in `build/signoff/cleom/report.json`). A lane run compares
256 bits and the DFE case 127, which proves no low error rate. A rate from
the model is an estimate with 1 ps rms random and 10 ps peak-to-peak
sinusoidal jitter and the noise of the block runs (`doc/model.rst`).

| Figure | typical | slow | cold | fast | Source | Limit |
|---|---|---|---|---|---|---|
| PRBS7 errors / bits compared | 0 / 256 | 0 / 256 | 0 / 256 | 0 / 256 | schematic lane | 0 errors, ≥ 127 bits |
| Eye height after h1 at the DFE input (mVppd) | 84.0 | 73.8 | 79.7 | 85.7 | schematic lane | ≥ 60 at slow |
| h1 DAC output in the lane (mV) | 5.52 | 5.79 | 5.30 | 5.75 | schematic lane | |
| Lane power, vcc and vdd (mW) | 307.6 | 257.8 | 214.9 | 391.8 | schematic lane | ≤ 400 at typical |
| DFE clock to late interpolator at code 0 (ps) | 0.26 | 0.53 | 0.64 | −0.09 | schematic lane | within one code (2.1 ps) |
| Highest npn13G2 Vce (V) | 1.28 | 1.16 | 1.30 | 1.45 | schematic lane | ≤ 1.5 (project budget) |
| Widest sg13_lv terminal difference (V) | 1.24 | 1.19 | 1.20 | 1.30 | schematic lane | ≤ 1.32 |
| DFE case errors / bits, h1 at its code | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | schematic DFE case | 0 errors, ≥ 127 bits |
| DFE case errors / bits, h1 at the wrong sign | 18 / 48 | 18 / 48 | 18 / 48 | 18 / 48 | schematic DFE case | ≥ 1 error |
| Worst comparator offset after trim, 8 samples (mV) | 20.1 | 24.7 | 18.3 | 17.5 | schematic, fixed-seed mismatch | ≤ 8 (missed) |
| Timing margin at a BER estimate of 1e-12 (UI) | 0.538 | 0.519 | 0.535 | 0.549 | model | ≥ 0.25 |
| Fall of opening at MER 1e-3, 0 to 10 to 20 ps SJ (codes) | 3 | 3 | 3 | 3 | model | ≥ 1 |
| Training time, reset to mission (ms) | 2.17 | 2.17 | 2.17 | 2.17 | model with logic | ≤ 10 |
| Trained CTLE / h1 codes | 4 / 10 | 3 / 10 | 3 / 10 | 6 / 9 | model with logic | |
| Lowest MER the eye scan resolves | 9.3e-10 | 9.3e-10 | 9.3e-10 | 9.3e-10 | logic's longest dwell | ≤ 1e-7 (stretch) |
| Early interpolator range / largest step (ps) | 31.4 / 2.66 | 31.3 / 2.39 | 31.3 / 2.44 | 31.5 / 2.98 | schematic, capacitor clock loads | ≥ 30 / ≤ 4, monotonic |
| Late interpolator range / largest step (ps) | 31.6 / 2.66 | 31.5 / 2.40 | 31.5 / 2.45 | 31.6 / 2.99 | schematic, capacitor clock loads | ≥ 30 / ≤ 4, monotonic |
| Threshold DAC lowest / highest (mV) | −83.8 / 84.1 | −80.0 / 80.2 | −79.8 / 80.3 | −87.6 / 87.8 | schematic | ≤ −75 / ≥ 75 |
| Threshold DAC smallest / largest step (mV) | 11.18 / 11.21 | 10.67 / 10.70 | 10.65 / 10.70 | 11.69 / 11.72 | schematic | 7.5 to 12.5 |
| Threshold DAC settling, code 1 to 14 within 1 mV (ns) | 6.7 | 8.6 | 7.3 | 5.7 | schematic | |
| Logic bench failures / cases, reset unknowns | 0 / 11, 0 | | | | RTL in Verilator and Icarus | 0, ≥ 6, 0 |
| Channel loss at 8 GHz with pads (dB) | 14.8 | | | | channel model | about 15 |

The lane runs the committed codes (CTLE 8, h1 8), not those that the logic
trains on each corner's model. `model/bench.py lane` runs the lane with the
trained codes, and at slow it met the model agreement rows (2.8% on height,
0.4% on width) but read an eye of 55.0 mV, below the specification's 60 mV
(`doc/model.rst`). The search settles on low boost and on an h1 one DAC code
above the eye centre, so this stays open in `signoff/pending` with the model
agreement rows. The comparator offset misses because the comparator and CTLE
offsets overrun the trim range (`doc/offset.rst`). The monitor-path check
(`doc/monitor.rst`) takes about 2,700 CPU seconds a corner and runs outside
CI as `make monitor`.

The specification asks for the PRBS7 and early-interpolator rows with the early
interpolator's extracted layout in the lane. It is not drawn yet, so those rows
are met here on schematic netlists only, and the extraction stands open in
`signoff/pending`, with the flop tree, the logic's flow and the datasheet.

There is no CDR yet, so the lane bench places the 8 GHz clocks itself. A small
front-end deck (channel, pads, CTLE, the eight comparators and the DFE clock
path) sends one bit and gives the sampling phase, which puts a DFE clock edge
at the comparator pins about 563 ps after the bit leaves the far end at
typical. `doc/lane.rst` describes the bench and the choice of its 4 ps step.

The eye at the DFE comparator inputs at typical (schematic lane of the CI run above, every DFE
clock edge after the first 40 bits, drawn by `benches/plot_eye.py`):

![eye at the DFE input](doc/eye_typical.png)

The channel loss (channel model and its fit, from `channel/build.py`), the
22 dB channel of the logic's time-out case, the bathtub at typical (model,
from `model/plot.py`) and a training trace (RTL on a synthetic 15 dB plant,
from `benches/train.py --plot`):

![channel loss](channel/loss.png)
![22 dB channel loss](channel/loss_22db.png)
![bathtub at typical](doc/bathtub_typical.png)
![training trace](doc/training_typical.png)

### Cost

In the CI run the lane took 731 CPU seconds at typical, 2.86 CPU s a compared
bit (679 to 859 CPU s and 2.65 to 3.36 s a bit at the other corners), with
884 s of wall time. The model bench took 256 to 266 CPU s at typical, cold
and fast and 2,271 CPU s at slow, where every CTLE code's operating point
needs gmin stepping. A comparator offset sample took 121 to 162 CPU s, the DFE
case 448 to 589 CPU s, the interpolator sweeps 77 to 120 s and the logic bench
about 80 CPU s with the Verilator model built (a separate run). The spec check took 3,424 s of wall time on eight cores, and the benches
that print their CPU time add up to 13,113 CPU s in it (the DAC and logic
benches print none). The planted faults then run the DFE case and the model
at every corner again, and the model at slow alone takes about 38 minutes, so
the whole CI run took about 104 minutes (faults 2,633 s, verdict SIGNOFF OPEN) and about 5 CPU hours. That is far
over the 30 minute and 3 CPU hour aims and close to CI's two-hour limit. The
32 offset samples and the model at slow, whose every CTLE code needs gmin
stepping, are the largest parts.

## Running it

The project needs the `signoff` command, ngspice 45, Verilator 5.046, Icarus
Verilog 13 and the IHP SG13G2 kit under `$PDK_ROOT` (the machine image
provides them). `signoff` is the project's sign-off: only a last line of
SIGNOFF PASS is signed off.

Set up, build (channel, interpolator copies and the logic's Verilator model)
and run the transistor lane at the typical corner:

```
python3 -m pip install numpy==2.4.6 scipy==1.17.1 scikit-rf==2.3.0 matplotlib==3.11.2 pytest==9.2.0 cocotb==2.1.0
make lane
```

Run the tests:

```
make test
```

`bash .ci/run` does both and then runs `signoff run` on every configuration in
`signoff/`. `make signoff` runs the sign-off alone. Two benches are too long
for CI and run by make targets at `CORNER` (default typical), with their last
results in `doc/monitor.rst`: `make monitor` (the monitor-path check, about
2,700 CPU s a corner) and `make comp-speed` (the comparator at speed, about
850 CPU s).

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the slice top `rx_slice.sp` |
| `channel/` | channel model (`model.py`), its vector fit (`build.py`) and the generated `channel.sp` and `channel_22db.sp` |
| `benches/` | command benches for the sign-off (`lane.py`, `dfe.py`, `offset.py`, `pi_sweep.py`, `dac.py`, `logic.py`, `monitor.py`, `comp_speed.py`), the training runner, block decks and the lane codes |
| `model/` | the statistical model: block runs, eye, MER, BER and bathtub, the plant for the logic, and the `model` bench |
| `rtl/` | the logic in SystemVerilog, one module a file |
| `measure/` | bit comparison, eye, timing and threshold extraction, used by the benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, and notes on the lane, DFE, monitor, offset bench, model and logic |
| `tests/` | pytest cases, the logic's cocotb and Icarus benches (`tests/logic/`) and planted faults (`tests/faults/`); inputs we write go in `tests/cases/` |
