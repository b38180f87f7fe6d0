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
stand in `signoff/pending`, with the rows that the monitor comparators still
miss. The last CI run ended in SIGNOFF OPEN. Only SIGNOFF PASS would be signed
off.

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
9bff5e0 on 2026-12-21 (`signoff run signoff/cleom.toml`). That run exited 0
after 46.0 minutes with SIGNOFF OPEN: the spec check passed 35 of 42 items in
2,142 s, the four planted faults were caught in 592 s, and 682 tests passed.
Every failure of that run is on the pending list, and no lane run needed a
repeat. The lane runs on the CTLE, h1, threshold and interpolator codes that the logic trained on the same corner's model in
the same bench. A lane run compares 136 bits and the DFE case 127, which
proves no low error rate. A rate from the model is an estimate with 1 ps rms
random and 10 ps peak-to-peak sinusoidal jitter, the noise of the block runs
and the comparator's share of the bit before (`doc/model.rst`).

| Figure | typical | slow | cold | fast | Source | Limit |
|---|---|---|---|---|---|---|
| PRBS7 errors / bits compared | 0 / 136 | 0 / 136 | 0 / 136 | 0 / 136 | schematic lane, trained codes | 0 errors, ≥ 127 bits |
| Trained CTLE / h1 codes | 4 / 9 | 5 / 9 | 4 / 9 | 6 / 9 | model with logic | |
| Eye height after h1 at the DFE input (mVppd) | 84.2 | 69.5 | 77.7 | 85.6 | schematic lane | ≥ 60 at slow |
| Model against lane, eye height / width (%) | 2.26 / 0.59 | 2.40 / 0.54 | 1.88 / 0.56 | 2.16 / 0.47 | model and schematic lane | ≤ 20 |
| h1 DAC output in the lane (mV) | 16.6 | 16.0 | 15.8 | 17.3 | schematic lane | |
| Lane power, vcc and vdd (mW) | 355.2 | 296.7 | 248.1 | 453.1 | schematic lane | ≤ 400 at typical |
| DFE clock to late interpolator at code 0 (ps) | 0.19 | 0.49 | 0.60 | −0.16 | schematic lane | within one code (2.1 ps) |
| Highest npn13G2 Vce (V) | 1.34 | 1.29 | 1.30 | 1.45 | schematic lane | ≤ 1.5 (project budget) |
| Largest move of a code line after the data start (mV) | 6.8 | 11.3 | 6.7 | 4.7 | schematic lane | ≤ 25 (bench check) |
| Widest sg13_lv terminal difference (V) | 1.24 | 1.19 | 1.20 | 1.30 | schematic lane | ≤ 1.32 |
| Comparator share of the bit before / farthest wrong decision (mV) | 0.030 / 1.48 | 0.020 / 1.72 | 0.020 / 1.64 | 0.0375 / 3.09 | schematic `comp_speed` | ≤ 5.5 mV (own row) |
| DFE case errors / bits, h1 at its code | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | schematic DFE case | 0 errors, ≥ 127 bits |
| DFE case errors / bits, h1 code stepped to the wrong sign | 16 / 48 | 15 / 48 | 18 / 48 | 16 / 48 | schematic DFE case | ≥ 1 error |
| DFE case h1 from its pulse runs (mV) | 33.6 | 33.4 | 34.8 | 35.2 | schematic DFE case | ≥ 30 post-cursor |
| Monitor path mismatches / error bits compared | 32 / 706 | 13 / 649 | 19 / 673 | 13 / 687 | schematic monitor path, lane-like bits | 0, ≥ 600 (pending) |
| Monitor guard / farthest misread (mV) | 1.5 / 3.06 | 2.0 / 3.68 | 2.0 / 3.86 | 3.5 / 5.23 | schematic monitor path | |
| Worst comparator offset after trim, 8 samples (mV) | 5.68 | 7.20 | 4.71 | 5.52 | schematic, fixed-seed mismatch, far end sending | ≤ 8 |
| Draws out of trim range, 8 samples | 0 | 0 | 0 | 0 | same | 0 (own row) |
| Clocked against static trip points, middle of up and down, worst (mV) | 0.13 | 0.19 | 0.10 | 0.40 | schematic, through the logic's read paths | ≤ 1 (own row) |
| Timing margin at a BER estimate of 1e-12 (UI) | 0.537 | 0.515 | 0.547 | 0.551 | model | ≥ 0.25 |
| Fall of opening at MER 1e-3, 0 to 10 to 20 ps SJ (codes) | 4 | 4 | 4 | 2 | model | ≥ 1 |
| Training time, reset to mission (ms) | 2.35 | 2.35 | 2.22 | 2.35 | model with logic | ≤ 10 |
| 22 dB training ends in a flagged search time-out | yes | yes | yes | yes | model with logic | `timeout_22db` ≥ 1 |
| Committed reduced plants match this run's | yes | yes | yes | yes | model | `plants_agree` ≥ 1 |
| Slow tail of the CTLE chain, share of the step / time constant | 13.3% / 12.1 ns | 11.3% / 12.6 ns | 13.7% / 12.8 ns | 14.4% / 11.8 ns | schematic step run, fitted | |
| Lowest MER the eye scan resolves | 9.3e-10 | 9.3e-10 | 9.3e-10 | 9.3e-10 | logic's longest dwell | ≤ 1e-7 (stretch) |
| Early interpolator range / largest step (ps) | 31.4 / 2.66 | 31.3 / 2.39 | 31.3 / 2.44 | 31.5 / 2.98 | schematic, capacitor clock loads | ≥ 30 / ≤ 4, monotonic |
| Late interpolator range / largest step (ps) | 31.6 / 2.66 | 31.5 / 2.40 | 31.5 / 2.45 | 31.6 / 2.99 | schematic, capacitor clock loads | ≥ 30 / ≤ 4, monotonic |
| Threshold DAC lowest / highest (mV) | −83.2 / 79.6 | −78.7 / 75.5 | −79.0 / 75.5 | −87.4 / 83.5 | schematic | ≤ −75 / ≥ 75 |
| Threshold DAC smallest / largest step (mV) | 10.82 / 10.86 | 10.26 / 10.29 | 10.28 / 10.31 | 11.35 / 11.44 | schematic | 7.5 to 12.5 |
| Threshold DAC settling, code 1 to 14 within 1 mV (ns) | 6.7 | 8.6 | 7.3 | 5.7 | schematic | |
| Logic bench failures / cases, reset unknowns | 0 / 23, 0 | | | | RTL in Verilator and Icarus | 0, ≥ 6, 0 |
| Channel loss at 8 GHz with pads (dB) | 14.8 | | | | channel model | about 15 |

The comparator (`cml_comp`) has 189 ohm preamp loads at twice the current,
a 2 mA master on 125 ohm and MIM capacitors against the slave's kickback, and
with lane-like bits before each sample it keeps 2 to 3.75% of the bit before.
`comp_speed` checks this at every corner in CI and writes the memory table
that the model and the monitor bench read. Its trim spans more than ±80 mV at
every corner. Self-heating of the master's pairs leaned a comparator towards
its usual decision, by 5 to 8 mV at the thresholds of the monitor, so the
comparator now cancels that lean with a 5 ns low-pass of its master outputs
on a small pair at the preamp loads. The monitor bench, which feeds
lane-like bits with samples near the thresholds, then misreads 13 to 32 of
about 680 error bits instead of about 100. Every outside sample still read
inside follows a bit before some 100 to 166 mV inside its threshold, so what
is left is the comparator's share of the bit before, at distances that
`comp_speed` does not reach (`doc/monitor.rst`, pending
`monitor-soft-edges`). The logic now trims each comparator from a sweep up
and a sweep down, and the clocked trip points read through the logic's paths
agree with the static ones within 0.4 mV (`doc/offset.rst`). The cancel reads
the threshold DAC about 2 mV low on its slow ramp, which leaves the highest
threshold 0.46 mV above its limit at slow and cold.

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
(`doc/dfe.rst`). Its wrong sign comes from a step of the h1 code through the
slice's level shifters, and the compared bits wait until the DAC is within
1 mV. The monitor-path check runs the monitor comparators, DACs, XORs, error
mux, dividers, error demux and converters with the real clock path, and
drives the DFE input directly (`doc/monitor.rst`). In CI the comparator
offset is searched once on each mismatch draw, statically, with the far end
sending through the channel and the closed calibration switch, and the
`trip_agree` bench compares clocked trip points read through the error XOR
and through the DFE select with the static ones (`doc/offset.rst`).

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
at 15 dB of commit 9bff5e0, from `benches/train.py --plot`):

![channel loss](channel/loss.png)
![22 dB channel loss](channel/loss_22db.png)
![bathtub at typical](doc/bathtub_typical.png)
![training trace](doc/training_typical.png)

### Cost

In the CI run above the whole of `.ci/run` took 46.0 minutes of wall time on
eight cores (2,757 s). The spec check took 2,142 s and the four planted faults
592 s, and the tests (682 passed in 264 s) ran beside the sign-off. The
benches' own CPU figures add up to about 13,700 CPU s in the spec check, with
about 430 s more for the `dac` and `logic` benches, which print no CPU time
(taken at their wall time). The faults took about 2,600 CPU s and the tests
and the build about 300 s, so the run cost about 17,000 CPU s (4.7 CPU
hours). That is over the aims of 35 minutes and 3.5 CPU hours (pending
`ci-cost`). The monitor bench took 4,411 CPU s, and its fast run, which
started after 842 s and ran 1,323 s, set the end of the spec check.

| Bench (CPU s a run) | typical | slow | cold | fast |
|---|---|---|---|---|
| `lane` (model block runs, lane run) | 585 (212, 338) | 712 (381, 301) | 558 (145, 376) | 749 (157, 554) |
| lane CPU s a compared bit | 2.49 | 2.21 | 2.77 | 4.07 |
| `model` | 238 | 384 | 186 | 184 |
| `monitor` | 1,049 | 934 | 1,111 | 1,318 |
| `offset`, eight samples | 454 | 508 | 456 | 371 |
| `trip_agree` | 352 | 319 | 354 | 345 |
| `comp_speed` | 198 | 181 | 190 | 223 |
| `dfe` | 290 | 291 | 324 | 354 |
| `pi_early_sweep`, `pi_late_sweep` | 42, 49 | 71, 76 | 46, 64 | 50, 68 |
| faults: `dfe-select-polarity` (`dfe`), `ctle-degeneration` (`model`) | 263, 257 | 269, 392 | 307, 180 | 317, 188 |

Against the CI run of commit 8a36c20 (42.5 minutes) every bench that holds
comparators took about 30 to 40% more CPU time (the lane at typical 585
against 447 s, an offset sample 54 against 38 s), and `trip_agree`, which now
reads each comparator up and down in a run a phase, about 350 instead of
150 s a corner. The interpolator sweeps, which hold no comparator, took 6 to
35% more as well. Run side by side at typical on copies of the cells,
`comp_speed` took 166.7 CPU s with the comparator's lean cancel and 161.6 s
without it (2026-12-21), so the cancel costs about 3% and most of the rise
came from the machine. The runs are scheduled in the order
in which the rows name their benches, with the rows of the included
specification first, not in the order of the benches in
`signoff/cleom.toml`, so the monitor bench starts only once the benches of
the specification's rows are under way.

On a slower machine (Intel Xeon at 2.0 GHz, 2026-12-22), the CI run of
commit 9dae605 exited 0 with SIGNOFF OPEN after 76.0 minutes of wall time
(4,557 s). The spec check took 3,632 s and passed 35 of 42 items, the faults
took 897 s and passed 4 of 4, and 684 tests passed in 551 s. The shell's user
and system time of `.ci/run` was 27,574 CPU s (7.7 CPU hours). Since 9bff5e0
only the reduced plants' starts have changed (`doc/model.rst`). The figures
of the results table that were compared with this run (PRBS7 errors, eye
height, lane power, comparator offsets, monitor mismatches, DAC range,
interpolator ranges, timing margins and training time) came out the same, so
the rise is from the machine. The
lane took 560, 496, 593 and 913 CPU s at typical, slow, cold and fast, which is 4.12,
3.65, 4.36 and 6.71 CPU s per compared bit. The monitor bench took 1,615,
1,456, 1,751 and 2,098 CPU s.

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
