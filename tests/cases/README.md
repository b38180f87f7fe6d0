# Test inputs written for this project

Inputs that the tests read and that were written here go in this folder.

## Reduced model plants

The model plants below are generated, with no hand edits, by `make plants`
(`make -j3 plants` runs three corners at once). For each corner the target runs
the `plants` bench of `benches/long.toml` (`python3 model/bench.py plants`,
the model's block runs and plant files only) through
`signoff sim benches/long.toml plants --corner CORNER`, and
`python3 model/reduce_plant.py` reduces its `plant_15db.json` and
`plant_22db.json` into this folder. The CTLE slip plant comes the same way
from a copy of the project under `build/slip` with
`tests/faults/ctle_degeneration.patch` applied.

| File | Source plant |
|---|---|
| `model_plant_typical_15db.json` | `plant_15db.json` of the `plants` bench at typical |
| `model_plant_typical_22db.json` | `plant_22db.json` of the `plants` bench at typical |
| `model_plant_slow_15db.json` | `plant_15db.json` at slow |
| `model_plant_slow_22db.json` | `plant_22db.json` at slow |
| `model_plant_cold_15db.json` | `plant_15db.json` at cold |
| `model_plant_cold_22db.json` | `plant_22db.json` at cold |
| `model_plant_fast_15db.json` | `plant_15db.json` at fast |
| `model_plant_fast_22db.json` | `plant_22db.json` at fast |
| `model_plant_ctle_slip_typical_15db.json` | `plant_15db.json` at typical, CTLE degeneration patch applied |
| `model_plant_typical_15db_answers.json` | `reduce_plant.py answers` of `plant_15db.json` at typical |
| `model_plant_typical_22db_answers.json` | `reduce_plant.py answers` of `plant_22db.json` at typical |

The reduced plants feed the logic bench. The answers files hold what the
source plant gave (every CTLE code's area with the probabilities that decided
it, the best CTLE and h1 codes and the MER map at the best code), so that
`tests/test_reduce_plant.py` can check the reduced typical plants against their
sources without the 3 MB source files.

The `model` bench checks at every corner that these files are current. It
reduces its own 15 and 22 dB plants and compares them exactly with the files of
its corner, and `plants_agree` is 1 only when both match. A missing file fails
the check, and the differences are printed to stderr. After any change to the
model or to a cell that the model runs, `make plants` must be run again and
the files committed with the change.

## Comparator memory tables

Written by hand, not generated. Their figures are test inputs, not
measurements.

| File | Holds |
|---|---|
| `comp_memory_example.toml` | a memory table with every corner and key (`tests/test_bench_comp_speed.py`) |
| `comp_memory_garbled.toml` | slow missing, cold without `farthest_wrong_mv`, fast with `share` as text (`tests/test_bench_comp_speed.py`) |
| `comp_memory_two_corners.toml` | typical and slow with different shares, so that the model bench's reader is seen to take its own corner (`tests/test_model_bench.py`) |

## Memory tables for the monitor bench

`monitor_memory_good.toml`, `monitor_memory_bad.toml` and
`monitor_memory_garbled.toml` feed the monitor bench's reader of the memory
table, and their figures are made up. The good table has every corner, the bad
one breaks each corner in its own way (a missing key, a string, a boolean, a
NaN), and the garbled one is not TOML.
