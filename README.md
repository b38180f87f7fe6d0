# cleom

cleom is a 16 Gb/s NRZ receiver slice in IHP SG13G2, from the pads to CMOS
lanes at 2 Gb/s. The fast path is npn13G2 current-mode logic on vcc = 2.5 V and
runs at half rate. Codes, level shifting and the lanes are sg13_lv CMOS on
vdd = 1.2 V. Its equaliser (a two-stage CTLE and a loop-unrolled one-tap DFE)
is meant to be trained on the mask error rate of an eye-opening monitor, whose
four comparators sample a high and a low threshold at an early and a late
interpolator phase.

What exists today is the first transistor lane: every data-path block as a
first-cut transistor netlist, a PRBS7 run through the channel at every corner,
the interpolator and threshold DAC benches, and the measurement code with its
tests. The logic, the statistical model, the flop tree, the drawn interpolator
and the faults are not built yet. They stand in `signoff/pending`, and the
sign-off verdict is therefore SIGNOFF OPEN, not PASS.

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
the channel model, as marked. Lane and block figures come from the sign-off
run in CI (`signoff run signoff/cleom.toml`, report in
`build/signoff/cleom/report.json`); the lane figures were first seen in hand
runs of the same bench at each corner. A lane run compares 144 bits, which
proves no low error rate.

| Figure | typical | slow | cold | fast | Source | Limit |
|---|---|---|---|---|---|---|
| PRBS7 errors / bits compared | LANE_ERR | | | | schematic lane | 0 errors, ≥ 127 bits |
| Eye height after h1 at the DFE input (mVppd) | LANE_EYE | | | | schematic lane | ≥ 60 at slow |
| Lane power, vcc and vdd (mW) | LANE_PWR | | | | schematic lane | ≤ 400 at typical |
| DFE clock to late interpolator at code 0 (ps) | LANE_SKEW | | | | schematic lane | within one code (2.1 ps) |
| Highest npn13G2 Vce (V) | LANE_VCE | | | | schematic lane | ≤ 1.5 (project budget) |
| Widest sg13_lv terminal difference (V) | LANE_LV | | | | schematic lane | ≤ 1.32 |
| Early interpolator range / largest step (ps) | PIE | | | | schematic, capacitor clock loads | ≥ 30 / ≤ 4, monotonic |
| Late interpolator range / largest step (ps) | PIL | | | | schematic, capacitor clock loads | ≥ 30 / ≤ 4, monotonic |
| Threshold DAC lowest / highest (mV) | DACR | | | | schematic | ≤ −75 / ≥ 75 |
| Threshold DAC smallest / largest step (mV) | DACS | | | | schematic | 7.5 to 12.5 |
| Channel loss at 8 GHz with pads (dB) | 14.8 | | | | channel model | about 15 |

The comparator offset, the model rows, training, the flop tree, the logic and
its flow have no figure yet; they are listed in `signoff/pending`.

The eye at the DFE comparator inputs at typical (schematic lane, every DFE clock
edge after the first 40 bits, from `benches/plot_eye.py`):

![eye at the DFE input](doc/eye_typical.png)

The channel loss (channel model and its fit, from `channel/build.py`):

![channel loss](channel/loss.png)

A lane run takes LANE_CPU of CPU time at typical, about one ngspice process for
its whole length (two runs: a short pulse run for the sampling phase, then the
PRBS7 run). The sign-off run starts the four corners together; the fast corner
is the slowest. `doc/lane.rst` describes the bench, how the sampling phase is
taken from the pulse response, and how the codes were chosen.

## Running it

The project needs the `signoff` command, ngspice 45 and the IHP SG13G2 kit
under `$PDK_ROOT` (the machine image provides them). `signoff` is the project's
sign-off: only a last line of SIGNOFF PASS is signed off.

Set up and run the transistor lane at the typical corner:

```
python3 -m pip install numpy==2.4.6 scipy==1.17.1 scikit-rf==2.3.0 matplotlib==3.11.2 pytest==9.2.0
make lane
```

Run the tests:

```
make test
```

`bash .ci/run` does both and then runs `signoff run` on every configuration in
`signoff/`. `make signoff` runs the sign-off alone.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the slice top `rx_slice.sp` |
| `channel/` | channel model (`model.py`), its vector fit (`build.py`) and the generated `channel.sp` |
| `benches/` | command benches for the sign-off (`lane.py`, `pi_sweep.py`, `dac.py`), block decks, and the lane codes |
| `measure/` | bit comparison, eye, timing and threshold extraction, used by the benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review table, design failures, lane notes |
| `tests/` | pytest cases; inputs we write go in `tests/cases/` |
