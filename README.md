# cleom

cleom is a 16 Gb/s NRZ receiver slice in IHP SG13G2, from the pads to CMOS
lanes at 2 Gb/s. The fast path is npn13G2 current-mode logic on vcc = 2.5 V and
runs at half rate. Codes, level shifting and the lanes are sg13_lv CMOS on
vdd = 1.2 V. Its equaliser (a two-stage CTLE and a loop-unrolled one-tap DFE)
is trained on the mask error rate of an eye-opening monitor, whose
four comparators sample a high and a low threshold at an early and a late
interpolator phase.

The slice exists as transistor netlists of every data-path block, with the
channel, block benches for the interpolators, the threshold DAC, the DFE, the
monitor path and the comparator offsets, the statistical model, and the
SystemVerilog logic with its cocotb and Icarus benches. At every corner the
logic calibrates and trains on that corner's model, and the transistor lane
carries PRBS7 on the trained codes. The early interpolator is not drawn yet,
and the flop tree, the logic's flow and the datasheet are not built. These
stand in `signoff/pending`, so the sign-off verdict is SIGNOFF OPEN, not PASS.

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
725c586 on 2026-12-20 (`signoff run signoff/cleom.toml`, whose spec check was
OPEN with 29 of 35 items passed and every failure on the pending list; report
in `build/signoff/cleom/report.json`). The lane runs on the CTLE, h1,
threshold and interpolator codes that the logic trained on the same corner's
model in the same bench. A lane run compares 136 bits and the DFE case 127,
which proves no low error rate. A rate from the model is an estimate with
1 ps rms random and 10 ps peak-to-peak sinusoidal jitter and the noise of the
block runs (`doc/model.rst`).

| Figure | typical | slow | cold | fast | Source | Limit |
|---|---|---|---|---|---|---|
| PRBS7 errors / bits compared | 0 / 136 | 0 / 136 | 0 / 136 | 0 / 136 | schematic lane, trained codes | 0 errors, ≥ 127 bits |
| Trained CTLE / h1 codes | 4 / 9 | 4 / 9 | 5 / 9 | 7 / 9 | model with logic | |
| Eye height after h1 at the DFE input (mVppd) | 84.8 | 74.4 | 74.4 | 82.4 | schematic lane | ≥ 60 at slow |
| Model against lane, eye height / width (%) | 1.86 / 0.18 | 1.17 / 0.30 | 1.39 / 1.06 | 1.48 / 0.91 | model and schematic lane | ≤ 20 |
| h1 DAC output in the lane (mV) | 16.6 | 16.1 | 15.9 | 17.3 | schematic lane | |
| Lane power, vcc and vdd (mW) | 307.0 | 257.3 | 214.6 | 391.0 | schematic lane | ≤ 400 at typical |
| DFE clock to late interpolator at code 0 (ps) | 0.25 | 0.50 | 0.62 | −0.09 | schematic lane | within one code (2.1 ps) |
| Highest npn13G2 Vce (V) | 1.28 | 1.16 | 1.30 | 1.46 | schematic lane | ≤ 1.5 (project budget) |
| Largest move of a code line after the data start (mV) | 6.8 | 11.3 | 6.7 | 4.7 | schematic lane | ≤ 25 (bench check) |
| Widest sg13_lv terminal difference (V) | 1.24 | 1.19 | 1.20 | 1.30 | schematic lane | ≤ 1.32 |
| DFE case errors / bits, h1 at its code | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | schematic DFE case | 0 errors, ≥ 127 bits |
| DFE case errors / bits, h1 at the wrong sign | 19 / 48 | 19 / 48 | 19 / 48 | 19 / 48 | schematic DFE case | ≥ 1 error |
| DFE case h1 from its pulse runs (mV) | 33.1 | 33.1 | 34.5 | 34.8 | schematic DFE case | ≥ 30 post-cursor |
| Monitor path mismatches / error bits compared | 0 / 648 | 0 / 638 | 0 / 642 | 0 / 655 | schematic monitor path | 0, ≥ 600 (≥ 100 a code) |
| Worst comparator offset after trim, 8 samples (mV) | 5.35 | 4.54 | 3.65 | 5.67 | schematic, fixed-seed mismatch, far end quiet | ≤ 8 |
| Same, trims searched with the far end sending (mV) | 3.35 | 8.76, 1 of 8 flagged | 9.44, 1 of 8 flagged | 4.58 | schematic, same draws | not a row (pending `bench-offset`) |
| Timing margin at a BER estimate of 1e-12 (UI) | 0.530 | 0.518 | 0.514 | 0.533 | model | ≥ 0.25 |
| Fall of opening at MER 1e-3, 0 to 10 to 20 ps SJ (codes) | 3 | 3 | 4 | 4 | model | ≥ 1 |
| Training time, reset to mission (ms) | 2.17 | 2.30 | 2.17 | 2.30 | model with logic | ≤ 10 |
| Lowest MER the eye scan resolves | 9.3e-10 | 9.3e-10 | 9.3e-10 | 9.3e-10 | logic's longest dwell | ≤ 1e-7 (stretch) |
| Early interpolator range / largest step (ps) | 31.4 / 2.66 | 31.3 / 2.39 | 31.3 / 2.44 | 31.5 / 2.98 | schematic, capacitor clock loads | ≥ 30 / ≤ 4, monotonic |
| Late interpolator range / largest step (ps) | 31.6 / 2.66 | 31.5 / 2.40 | 31.5 / 2.45 | 31.6 / 2.99 | schematic, capacitor clock loads | ≥ 30 / ≤ 4, monotonic |
| Threshold DAC lowest / highest (mV) | −83.8 / 84.0 | −81.0 / 79.2 | −80.1 / 79.9 | −86.9 / 88.5 | schematic | ≤ −75 / ≥ 75 |
| Threshold DAC smallest / largest step (mV) | 11.18 / 11.21 | 10.67 / 10.70 | 10.65 / 10.70 | 11.69 / 11.72 | schematic | 7.5 to 12.5 |
| Threshold DAC settling, code 1 to 14 within 1 mV (ns) | 6.7 | 8.6 | 7.3 | 5.7 | schematic | |
| Logic bench failures / cases, reset unknowns | 0 / 16, 0 | | | | RTL in Verilator and Icarus | 0, ≥ 6, 0 |
| Channel loss at 8 GHz with pads (dB) | 14.8 | | | | channel model | about 15 |

The DFE case runs a channel with a second mode group one UI late at CTLE
code 8, so that its post-cursor at the DFE input is above 30 mV
(`doc/dfe.rst`). The monitor-path check runs the monitor comparators, DACs,
XORs, error mux, dividers, error demux and converters with the real clock
path, and drives the DFE input directly (`doc/monitor.rst`). The comparator
offset is searched twice on each mismatch draw with the CTLE ahead of the
comparators, first with the far end quiet (the row) and then with it sending
through the channel and the closed calibration switch. With the far end
sending one draw at slow and cold runs out of trim range. Each comparator is
still read at its own master output, not through the error XOR or the DFE
select override (`doc/offset.rst`, pending `bench-offset`).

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
from `model/plot.py`) and a training trace (RTL on the model plant of typical
at 15 dB, from `benches/train.py --plot`):

![channel loss](channel/loss.png)
![22 dB channel loss](channel/loss_22db.png)
![bathtub at typical](doc/bathtub_typical.png)
![training trace](doc/training_typical.png)

### Cost

In the CI run above the whole of `.ci/run` took 48 minutes of wall time on
eight cores (22:49 to 23:38 UTC) and about 15,800 CPU seconds, 4.4 CPU hours.
That is over the aims of 35 minutes and 3 CPU hours (pending `ci-cost`). The
spec check took 2,388 s of wall time and the planted faults 428 s. The
model's CTLE decks now carry one comparator for the eight, which took the
model at slow from about 2,200 to 449 CPU s (`doc/model.rst`), but the offset
bench's second search with the far end sending doubled its cost.

| Bench (CPU s a run) | typical | slow | cold | fast |
|---|---|---|---|---|
| `lane` (model block runs, lane run) | 564 (158, 375) | 794 (405, 357) | 600 (155, 414) | 622 (149, 445) |
| lane CPU s a compared bit | 2.75 | 2.62 | 3.04 | 3.27 |
| `model` | 215 | 449 | 200 | 205 |
| `monitor` | 945 | 908 | 1,034 | 1,139 |
| `offset`, eight samples | 1,128 | 1,170 | 1,269 | 1,082 |
| `dfe` | 214 | 199 | 224 | 235 |
| `pi_early_sweep`, `pi_late_sweep` | 57, 70 | 75, 95 | 63, 75 | 68, 79 |

The `dac` and `logic` benches print no CPU time. In the faults the DFE case
took 602 CPU s over the four corners and the model with the planted CTLE slip
740 s.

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
`signoff/`. `make signoff` runs the sign-off alone. Three benches run outside
CI by make targets at `CORNER` (default typical), from `benches/long.toml`:
`make monitor` (the monitor path with the pads, CTLE and DFE data path, which
places each error bit beside its data bit, about 2,700 CPU s), `make
comp-speed` (the comparator at speed, about 500 CPU s) and `make
lane-committed` (the lane alone on the committed codes of
`benches/lane_codes.toml`). Their last results are in `doc/monitor.rst` and
`doc/lane.rst`.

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
