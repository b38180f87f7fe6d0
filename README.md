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

Every figure below is from schematic netlists (no block is drawn yet) or from
the channel model, as marked. Lane and block figures come from the CI run of
`signoff run signoff/cleom.toml` on a fresh clone (report in
`build/signoff/cleom/report.json`, verdict SIGNOFF OPEN). A lane run compares
144 bits, which proves no low error rate.

| Figure | typical | slow | cold | fast | Source | Limit |
|---|---|---|---|---|---|---|
| PRBS7 errors / bits compared | 0 / 144 | 0 / 144 | 0 / 144 | 0 / 144 | schematic lane | 0 errors, ≥ 127 bits |
| Eye height after h1 at the DFE input (mVppd) | 89.3 | 78.5 | 83.8 | 90.3 | schematic lane | ≥ 60 at slow |
| Lane power, vcc and vdd (mW) | 300.1 | 251.3 | 208.6 | 382.8 | schematic lane | ≤ 400 at typical |
| DFE clock to late interpolator at code 0 (ps) | 0.22 | 0.52 | 0.63 | −0.12 | schematic lane | within one code (2.1 ps) |
| Highest npn13G2 Vce (V) | 1.27 | 1.16 | 1.30 | 1.45 | schematic lane | ≤ 1.5 (project budget) |
| Widest sg13_lv terminal difference (V) | 1.24 | 1.19 | 1.20 | 1.30 | schematic lane | ≤ 1.32 |
| Early interpolator range / largest step (ps) | 31.4 / 2.66 | 31.3 / 2.39 | 31.3 / 2.44 | 31.5 / 2.98 | schematic, capacitor clock loads | ≥ 30 / ≤ 4, monotonic |
| Late interpolator range / largest step (ps) | 31.6 / 2.66 | 31.5 / 2.40 | 31.5 / 2.45 | 31.6 / 2.99 | schematic, capacitor clock loads | ≥ 30 / ≤ 4, monotonic |
| Threshold DAC lowest / highest (mV) | −85.0 / 85.3 | −81.6 / 81.8 | −81.0 / 81.5 | −88.8 / 89.0 | schematic | ≤ −75 / ≥ 75 |
| Threshold DAC smallest / largest step (mV) | 11.35 / 11.37 | 10.87 / 10.90 | 10.82 / 10.86 | 11.85 / 11.87 | schematic | 7.5 to 12.5 |
| Channel loss at 8 GHz with pads (dB) | 14.8 | | | | channel model | about 15 |

The specification asks for the PRBS7 and early-interpolator rows with the early
interpolator's extracted layout in the lane. It is not drawn yet, so those rows
are met here on schematic netlists only, and the extraction stands open in
`signoff/pending`. The comparator offset, the model rows, training, the flop
tree, the logic and its flow have no figure yet and are listed there too.

There is no CDR yet, so the lane bench places the 8 GHz clocks itself. A short
first run sends a lone 1 through the channel and measures, at the DFE
comparator pins, the peak time of the pulse response and the delay of the DFE
clock from its source. The PRBS7 run then puts a DFE clock edge at the
comparator pins on that peak, which is about 563 ps after the bit leaves the
far end at typical.

The eye at the DFE comparator inputs at typical (the schematic lane of that CI
run, every DFE clock edge after the first 40 bits, drawn by
`benches/plot_eye.py`):

![eye at the DFE input](doc/eye_typical.png)

The channel loss (channel model and its fit, from `channel/build.py`):

![channel loss](channel/loss.png)

A lane run is two ngspice runs in one process: a short pulse run for the
sampling phase, then the PRBS7 run (20.5 ns simulated). In the CI sign-off run
it took 1,351 CPU seconds and 1,361 s of wall time at typical, and 1,278 to
1,489 CPU seconds at the other corners (fast is the slowest). The sign-off
tool starts all corners and benches together, and its whole spec check took
1,498 s on eight cores. The interpolator sweeps take 64 to 80 CPU seconds and
the DAC bench about 33 s. `doc/lane.rst` describes the bench, how the sampling phase is
taken from the pulse response, and how the codes were chosen.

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
