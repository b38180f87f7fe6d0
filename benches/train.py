#!/usr/bin/env python3
"""Training of the RTL on a plant file, under the logic bench's harness."""

import json
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import run as harness  # noqa: E402
from loop import CYCLE_SLACK, cycles_agree  # noqa: E402

CLOCK_HZ = 250e6
RESULT_FIELDS = ("timeout", "timeout_state", "cal_fail", "harness_cycles", "ber_estimate")


class TrainingFailed(RuntimeError):
    """Training ended anywhere but mission mode; the result is kept on the exception."""

    def __init__(self, result):
        super().__init__(f"training on {result['plant']} ended in {result['state']}")
        self.result = result


def train(plant_json_path, folder, seed, plant_class="model.plant:Plant"):
    """Codes, trims, cycles, train_ms, the end flags, the harness's own clock count, the BER
    estimate at the codes held and the dwell trace of one training; raises TrainingFailed
    unless the logic reaches mission mode."""
    plant = Path(plant_json_path).resolve()
    if not plant.is_file():
        raise FileNotFoundError(f"no plant file {plant}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "train_result.json"
    if output.exists():
        output.unlink()

    harness.build()
    results = harness.run(cases="train_on_plant", module="train_case", results=folder / "train_results.xml",
                          log=folder / "train.log",
                          env={"LOGIC_PLANT": str(plant), "LOGIC_PLANT_CLASS": plant_class,
                               "LOGIC_SEED": str(int(seed)), "LOGIC_RESULT": str(output)})
    cases, failures = harness.count(results)
    if failures or not output.exists():
        raise RuntimeError(f"training run failed, see {folder / 'train.log'}")
    result = json.loads(output.read_text())
    check_cycles(result)
    if result["state"] != "mission":
        raise TrainingFailed(result)
    return result


def check_cycles(result):
    """Fails unless the logic's TRAIN_CYCLES agrees with the harness's own clock count."""
    missing = [key for key in ("cycles",) + RESULT_FIELDS if key not in result]
    if missing:
        raise RuntimeError(f"training result lacks {missing}")
    cycles, counted = result["cycles"], result["harness_cycles"]
    try:
        agree = cycles_agree(cycles, counted)
    except ValueError as error:
        raise RuntimeError(f"training result has clock counts {cycles!r} and {counted!r}") from error
    if not agree:
        raise RuntimeError(f"TRAIN_CYCLES reads {cycles} clocks where the harness counted {counted}, "
                           f"more than {CYCLE_SLACK} apart")


def plot(result, path):
    """Training trace: CTLE code and state over link time, and the MER of each dwell."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    every = result["trace"]
    rows = [row for row in every if "dwell" in row]
    times = [row["cycle"] / CLOCK_HZ * 1e3 for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=100)
    all_times = [row["cycle"] / CLOCK_HZ * 1e3 for row in every]
    top.step(all_times, [row["codes"]["ctle"] for row in every], where="post", color="tab:blue", label="CTLE code")
    top.step(all_times, [row["codes"]["h1"] for row in every], where="post", color="tab:orange", label="h1 code")
    for name, height in (("search", 15.5), ("mission", 15.5)):
        starts = [time for time, row in zip(all_times, every) if row["state"] == name]
        if starts:
            top.axvline(starts[0], color="grey", linewidth=0.8)
            top.text(starts[0], height, " " + name, fontsize=7, va="bottom")
    top.set_ylabel("code")
    top.set_ylim(0, 17)
    top.legend(fontsize=7, loc="lower right")
    for previous, colour in ((0, "tab:green"), (1, "tab:red")):
        points = [(time, row["dwell"][f"mask{previous}"] / row["dwell"][f"samples{previous}"])
                  for time, row in zip(times, rows)
                  if row["state"] == "search" and row["dwell"][f"samples{previous}"]]
        bottom.semilogy([t for t, _ in points], [max(m, 1e-5) for _, m in points], ".", markersize=2,
                        color=colour, label=f"previous bit {previous}")
    bottom.axhline(1e-3, color="black", linewidth=0.8, linestyle="--")
    bottom.set_ylabel("MER of a dwell\n(no hit at 1e-5)", fontsize=8)
    bottom.set_xlabel("link time (ms)")
    bottom.legend(fontsize=7, loc="lower right")
    top.set_title(f"training on {result['plant']}, RTL in Verilator", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    picture = None
    if "--plot" in arguments:
        index = arguments.index("--plot")
        picture = arguments[index + 1]
        del arguments[index:index + 2]
    if len(arguments) not in (2, 3, 4):
        sys.exit("usage: train.py PLANT_JSON FOLDER [SEED] [module:Class] [--plot PNG]")
    found = train(arguments[0], arguments[1], int(arguments[2]) if len(arguments) > 2 else 1, *arguments[3:4])
    if picture:
        plot(found, picture)
    found.pop("trace")
    print(json.dumps(found))
