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
carries PRBS7 on the trained codes. On the 22 dB channel the training ends in
a flagged time-out at every corner. The early interpolator is not drawn yet,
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

## Running it

The project needs the `signoff` command, ngspice 45, Verilator 5.046, Icarus
Verilog 13 and the IHP SG13G2 kit under `$PDK_ROOT` (the machine image
provides them). `signoff` is the project's sign-off: only a last line of
SIGNOFF PASS is signed off.

Set up, build (channel, interpolator copies and the logic's Verilator model)
and run the transistor lane at the typical corner (`CORNER=slow` and so on for
another corner):

```
python3 -m pip install numpy==2.4.6 scipy==1.17.1 scikit-rf==2.3.0 matplotlib==3.11.2 pytest==9.2.0 cocotb==2.1.0
make lane
```

`make lane` first checks that ngspice, signoff, the kit and the Python
packages are there. The lane takes 8 to 11 minutes of one core. While it
runs, make follows its log, which gets a line at least every minute, and at
the end `signoff sim` prints every figure. The table of figures stays in
`build/signoff/cleom.sim.lane/spec/table.md` and the log with the figures in
`build/signoff/cleom.sim.lane/spec/lane/typical/command.log` (the corner's
name in place of typical). The lane's decks and waveforms are in the
`lane/` folder beside that log, and
`python3 benches/plot_eye.py build/signoff/cleom.sim.lane/spec/lane/typical/lane eye.png typical`
draws the eye at the DFE input from them.

Run the tests:

```
make test
```

`bash .ci/run` does both and then runs `signoff run` on every configuration in
`signoff/`, with the tests beside the sign-off. `make signoff` runs the
sign-off alone. The runs too long for CI are make targets at `CORNER`
(default typical), from `benches/long.toml`, and their last results are in
the docs named:

| Target | Runs | Results in |
|---|---|---|
| `make monitor` | the monitor path with the pads, CTLE and DFE data path, which places each error bit beside its data bit | Monitor path |
| `make comp-memory` | `comp_speed` at the four corners, and writes `benches/comp_memory.toml` (run with `-j3`) | Monitor path, Mask edges |
| `make comp-ramp`, `make comp-trim` | the comparator's trip points on a slow ramp, and its trim range at codes 0 and 31 | Monitor path; Comparator offset |
| `make comp-thermal`, `make comp-thermal-cool` | two monitor comparators on lane-like bits whose decisions lean one way, with and without self-heating in the master | Monitor path, Self-heating of the master |
| `make offset-quiet` | the offset search with the far end quiet | Comparator offset |
| `make offset-clocked` | the trim search of each draw with clocked decisions through the logic's read paths, about 1,500 CPU s a draw | Comparator offset, Clocked search |
| `make lane-committed` | the lane alone on the committed codes of `benches/lane_codes.toml` | Transistor lane |
| `make -j3 plants` | the reduced model plants that the logic bench reads (`tests/cases/`), about 1,400 CPU s | Statistical model |

`make plants` must be run again after any change to the model, to a cell
that the model runs or to the memory table, because the `model` bench fails
its `plants_agree` row at every corner until the committed plants match.
Likewise `make comp-memory` after any change to `cml_comp` or the cells
around it in `comp_speed`, since that bench fails `comp_memory_table` until
the committed table matches.

## Results

Every figure below is from schematic netlists (no block is drawn yet), from
the model, or from the channel model, as marked. Unless a row says otherwise,
the figures come from the CI run of `bash .ci/run` on a fresh clone of commit
766a6a5 on 2026-12-21 (`signoff run signoff/cleom.toml`, whose spec check was
OPEN with 31 of 37 items passed and every failure on the pending list; report
in `build/signoff/cleom/report.json`). The lane runs on the CTLE, h1,
threshold and interpolator codes that the logic trained on the same corner's
model in the same bench. A lane run compares 136 bits and the DFE case 127,
which proves no low error rate. A rate from the model is an estimate with
1 ps rms random and 10 ps peak-to-peak sinusoidal jitter and the noise of the
block runs (`doc/model.rst`).

| Figure | typical | slow | cold | fast | Source | Limit |
|---|---|---|---|---|---|---|
| PRBS7 errors / bits compared | 0 / 136 | 0 / 136 | 0 / 136 | 0 / 136 | schematic lane, trained codes | 0 errors, ≥ 127 bits |
| Trained CTLE / h1 codes | 4 / 9 | 4 / 9 | 4 / 9 | 7 / 9 | model with logic | |
| Eye height after h1 at the DFE input (mVppd) | 84.8 | 74.3 | 78.4 | 82.4 | schematic lane | ≥ 60 at slow |
| Model against lane, eye height / width (%) | 2.59 / 0.55 | 2.19 / 0.47 | 2.01 / 0.57 | 2.30 / 0.41 | model and schematic lane | ≤ 20 |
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
| Timing margin at a BER estimate of 1e-12 (UI) | 0.538 | 0.527 | 0.545 | 0.541 | model | ≥ 0.25 |
| Fall of opening at MER 1e-3, 0 to 10 to 20 ps SJ (codes) | 3 | 3 | 3 | 4 | model | ≥ 1 |
| Training time, reset to mission (ms) | 2.30 | 2.30 | 2.30 | 2.30 | model with logic | ≤ 10 |
| 22 dB training ends in a flagged search time-out (clocks) | yes (1,264,135) | yes (1,264,135) | yes (1,264,135) | yes (1,264,135) | model with logic | `timeout_22db` ≥ 1 |
| Committed reduced plants match this run's | yes | yes | yes | yes | model | `plants_agree` ≥ 1 |
| Slow tail of the CTLE chain, share of the step / time constant | 13.3% / 12.1 ns | 11.4% / 12.7 ns | 13.7% / 12.7 ns | 14.4% / 11.8 ns | schematic step run, fitted | |
| Lowest MER the eye scan resolves | 9.3e-10 | 9.3e-10 | 9.3e-10 | 9.3e-10 | logic's longest dwell | ≤ 1e-7 (stretch) |
| Early interpolator range / largest step (ps) | 31.4 / 2.66 | 31.3 / 2.39 | 31.3 / 2.44 | 31.5 / 2.98 | schematic, capacitor clock loads | ≥ 30 / ≤ 4, monotonic |
| Late interpolator range / largest step (ps) | 31.6 / 2.66 | 31.5 / 2.40 | 31.5 / 2.45 | 31.6 / 2.99 | schematic, capacitor clock loads | ≥ 30 / ≤ 4, monotonic |
| Threshold DAC lowest / highest (mV) | −83.8 / 84.0 | −81.0 / 79.2 | −80.1 / 79.9 | −86.9 / 88.5 | schematic | ≤ −75 / ≥ 75 |
| Threshold DAC smallest / largest step (mV) | 11.18 / 11.21 | 10.67 / 10.70 | 10.65 / 10.70 | 11.69 / 11.72 | schematic | 7.5 to 12.5 |
| Threshold DAC settling, code 1 to 14 within 1 mV (ns) | 6.7 | 8.6 | 7.3 | 5.7 | schematic | |
| Logic bench failures / cases, reset unknowns | 0 / 20, 0 | | | | RTL in Verilator and Icarus | 0, ≥ 6, 0 |
| Channel loss at 8 GHz with pads (dB) | 14.8 | | | | channel model | about 15 |

The search accepts an eye only where mask hits bound a clean run of slots on
both sides in its own conditioned eye, so a weak or closed eye ends in a
flagged time-out rather than in mission mode. The logic bench shows it on the
typical 15 dB plant with every pulse scaled by 0.32 and by 0.5 and on the
plant of the planted CTLE slip, which reached mission mode with a BER estimate
of 0.5 before, and every case that reaches mission mode checks that the BER
estimate at the trained codes is below 1e-12 (`doc/logic.rst`). The model's
slow tail is now fitted at every corner from a step run of the CTLE chain,
because ngspice's AC analysis gets the npn13G2 self-heating wrong at low
frequency (`doc/model.rst`). With that tail three CTLE codes tie at slow, and
the search trains on the middle of the codes within a sixteenth of the best
area.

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
on the plant of the CI run above, from `model/plot.py`) and a training trace (RTL on the model plant of typical
at 15 dB, from `benches/train.py --plot`):

![channel loss](channel/loss.png)
![22 dB channel loss](channel/loss_22db.png)
![bathtub at typical](doc/bathtub_typical.png)
![training trace](doc/training_typical.png)

### Cost

In the CI run above the whole of `.ci/run` took 48 minutes of wall time on
eight cores (04:10 to 04:57 UTC). The benches' own CPU figures, with the
logic bench and the two logic faults as measured on the same commit outside
CI, add up to about 14,600 CPU seconds (4.1 CPU hours), which is over the
aims of 35 minutes and 3 CPU hours (pending `ci-cost`). The `dac` bench
prints no CPU time and is not in that sum. The spec check took 2,126 s of
wall time and the four planted faults 548 s.

| Bench (CPU s a run) | typical | slow | cold | fast |
|---|---|---|---|---|
| `lane` (model block runs, lane run) | 500 (144, 327) | 650 (354, 270) | 525 (131, 363) | 564 (129, 405) |
| lane CPU s a compared bit | 2.40 | 1.98 | 2.67 | 2.98 |
| `model` | 204 | 439 | 188 | 186 |
| of which the 22 dB training and the plant check | 20, 6 | 26, 8 | 19, 6 | 21, 6 |
| `monitor` | 929 | 875 | 1,003 | 1,081 |
| `offset`, eight samples | 965 | 986 | 995 | 901 |
| `dfe` | 174 | 150 | 175 | 218 |
| `pi_early_sweep`, `pi_late_sweep` | 53, 56 | 68, 71 | 58, 59 | 62, 59 |

The `logic` bench prints no CPU time. On commit ec5daaa it took 159 CPU s
with its Verilator model built (`python3 benches/logic.py`, 2026-12-21). In
the faults the DFE case took 600 CPU s over the four corners and the model
with the planted CTLE slip 904 s. The two logic faults took 226 s
(`logic-search-timer`) and 165 s (`search-one-sided-eye`) with their Verilator
builds, in runs on copies of the same commit. The test suite took 161 s.

The training that cannot lock on a misread eye added about 560 CPU s to the
run: about 140 s in the `model` bench over the four corners (the 22 dB
training, the plant check and the tail's step run of 5 to 13 s a corner),
about as much again in the planted CTLE slip, which reruns the `model` bench,
the new logic fault, and about 90 s of tests that score the minimum area on the
committed plants. The logic bench and the tests now run NumPy with one
OpenBLAS thread, as CI had not. Measured on a fresh clone of commit 927fec7,
the last before these changes, with the environment of CI, the logic bench
took 761 CPU s (143 s of wall time) against 159 s now, and the tests 158 CPU s
(34 s of wall time) against 185 s (187 s) now (2026-12-21). The logic bench
also runs in both logic faults, so the run as a whole costs less CPU than
before, while the tests take about 2.5 minutes more of wall time.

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
