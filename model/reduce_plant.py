#!/usr/bin/env python3
"""Compact copy of a model plant file for the logic bench."""

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import eye  # noqa: E402
from model.plant import CODES, PLANT_JITTER_SIGMAS, Plant  # noqa: E402

FACTOR = 3
VALUE_STEP = 1e-6
# The source pulse's start comes from an FFT whose last bits differ between CPUs (NumPy picks
# its vector code at run time), so the reduced file keeps whole attoseconds, 6e-8 UI.
TIME_STEP = 1e-18
# ahead of the window the comparator pole starts from zero, so leave it several time constants
GUARD = 20e-12

# agreement of a reduced plant with its source
MER_RELATIVE = 0.1
MER_FLOOR = 1e-6
CLEAN = 1e-3


def window(plant):
    """First and last time that the eye reads at any code, phase and jitter offset."""
    delays = np.concatenate([plant.early_delays, plant.late_delays, [0.0]])
    jitter = PLANT_JITTER_SIGMAS * plant.rj_rms + plant.sj_pp / 2 + 1e-12
    spans = []
    # one UI more ahead, for the bit before the first pre-cursor, which the comparators remember
    for ctle in range(CODES):
        peak = plant.dfe_time(ctle)
        spans.append((peak + delays.min() - jitter - (eye.PRE + 1) * eye.UI,
                      peak + delays.max() + jitter + eye.POST * eye.UI))
    return min(first for first, _ in spans) - GUARD, max(last for _, last in spans) + GUARD


def cut(pulse, first, last, factor):
    """First and last source sample of the window, on a grid that keeps the peak sample."""
    begin = max(int(np.floor((first - pulse.start) / pulse.step)), 0)
    end = min(int(np.ceil((last - pulse.start) / pulse.step)), pulse.values.size - 1)
    peak = int(np.argmax(pulse.values))
    begin = max(begin - (begin - peak) % factor, 0)
    return begin, end


def reduce_pulse(pulse, source_bandwidth, bandwidth, first, last, factor=FACTOR):
    """Coarse record whose pole at bandwidth gives the source's filtered pulse at every sample.

    Values are rounded to VALUE_STEP one at a time, each against the filter state that the
    rounded values before it leave, so the rounding never accumulates. The start is rounded
    to TIME_STEP.
    """
    filtered = eye.single_pole(pulse, source_bandwidth).values
    begin, end = cut(pulse, first, last, factor)
    targets = filtered[begin:end + factor:factor]
    step = pulse.step * factor
    alpha = 1 - np.exp(-2 * np.pi * bandwidth * step)
    values = []
    state = 0.0
    for target in targets:
        value = round((target - (1 - alpha) * state) / alpha / VALUE_STEP) * VALUE_STEP
        state += alpha * (value - state)
        values.append(value)
    start = round((pulse.start + begin * pulse.step) / TIME_STEP) * TIME_STEP
    return eye.Pulse(start, step, values)


def peak_shift(plant, pulses):
    return float(np.mean([reduced.peak_time() - source.peak_time()
                          for source, reduced in zip(plant.pulses, pulses)]))


def reduce_plant(plant, factor=FACTOR):
    """Pulses and pole bandwidth of the reduced plant.

    The stored record stands in for the pulse ahead of the pole, and its peak sets the DFE
    clock. We pick the bandwidth by bisection so that the peaks land where the source's do
    on average, because a faster pole makes the stored record peak later.
    """
    steps = {pulse.step for pulse in plant.pulses}
    if len(steps) != 1:
        raise ValueError("the source pulses do not share one step")
    first, last = window(plant)
    low, high = 0.5 * plant.bandwidth, 1.5 * plant.bandwidth
    for _ in range(30):
        middle = 0.5 * (low + high)
        pulses = [reduce_pulse(pulse, plant.bandwidth, middle, first, last, factor)
                  for pulse in plant.pulses]
        if peak_shift(plant, pulses) > 0:
            high = middle
        else:
            low = middle
    return pulses, middle


def number_text(value):
    micro = int(round(value / VALUE_STEP))
    return f"{micro}e-6" if micro else "0"


def reduce(source, target, factor=FACTOR):
    record = json.loads(Path(source).read_text())
    plant = Plant(**record)
    pulses, bandwidth = reduce_plant(plant, factor)
    record["bandwidth"] = bandwidth
    record["pulses"] = "PULSES"
    # whole microvolts with an exponent are the shortest JSON numbers for the tail
    pulse_text = ",".join(
        '{"start":%r,"step":%r,"values":[%s]}'
        % (pulse.start, pulse.step, ",".join(number_text(value) for value in pulse.values))
        for pulse in pulses)
    text = json.dumps(record, separators=(",", ":")).replace('"PULSES"', f"[{pulse_text}]")
    Plant(**json.loads(text))
    Path(target).write_text(text + "\n")
    return Path(target).stat().st_size


def pulse_differences(made, committed):
    lines = []
    if len(made) != len(committed):
        return [f"{len(made)} pulses made, {len(committed)} committed"]
    for code, (new, old) in enumerate(zip(made, committed)):
        for key in ("start", "step"):
            if new.get(key) != old.get(key):
                lines.append(f"CTLE {code}: {key} {new.get(key)!r} made, {old.get(key)!r} committed")
        values = [np.asarray(record.get("values", []), dtype=float) for record in (new, old)]
        if values[0].shape != values[1].shape:
            lines.append(f"CTLE {code}: {values[0].size} values made, {values[1].size} committed")
        elif np.any(values[0] != values[1]):
            changed = np.flatnonzero(values[0] != values[1])
            largest = np.max(np.abs(values[0] - values[1]))
            lines.append(f"CTLE {code}: {changed.size} values differ from sample {changed[0]}, "
                         f"at most by {largest * 1e6:.0f} uV")
    return lines


def record_differences(made, committed):
    """One line for every field in which two reduced plant records differ; none when equal."""
    lines = []
    for key in sorted(set(made) | set(committed)):
        if key not in made or key not in committed:
            lines.append(f"{key} only {'made' if key in made else 'committed'}")
        elif key == "pulses":
            lines += pulse_differences(made[key], committed[key])
        elif made[key] != committed[key]:
            lines.append(f"{key}: {field_difference(made[key], committed[key])}")
    return lines


def field_difference(made, committed):
    if isinstance(made, dict) and isinstance(committed, dict):
        names = sorted(name for name in set(made) | set(committed) if made.get(name) != committed.get(name))
        return f"differs at {', '.join(names)}"
    if isinstance(made, list) and isinstance(committed, list) and len(made) == len(committed):
        try:
            new, old = np.asarray(made, dtype=float), np.asarray(committed, dtype=float)
        except (TypeError, ValueError):
            return "lists differ"
        changed = np.flatnonzero(new != old)
        return f"{changed.size} of {new.size} differ from entry {changed[0]}, at most by {np.max(np.abs(new - old)):.3g}"
    return f"{made!r} made, {committed!r} committed"[:200]


def check_committed(source, committed, folder):
    """Reduces a source plant file into folder and compares it exactly with a committed reduced
    file; returns the differences, and a missing committed file is one."""
    committed = Path(committed)
    if not committed.is_file():
        return [f"no committed file {committed}"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / committed.name
    reduce(source, target)
    return record_differences(json.loads(target.read_text()), json.loads(committed.read_text()))


def mer_map(plant, ctle, h1=8):
    """Thin-slot MER at every early and late code, as the eye scan visits them."""
    return np.array([[[plant.mask_error_probability(ctle, h1, slot + 1, slot, code, late, previous)
                       for previous in (0, 1)] for slot in range(15)]
                     for late in (False, True) for code in range(CODES)])


class Recorder:
    """Plant that keeps every mask error probability asked of it."""

    def __init__(self, plant):
        self.plant = plant
        self.asked = {}

    def mask_error_probability(self, *codes):
        self.asked[codes] = self.plant.mask_error_probability(*codes)
        return self.asked[codes]


def answers(plant, maps=None):
    """What the logic bench reads from a plant: every code's area with the probabilities that
    decided it, the best codes and the MER map of the best code."""
    # the sequencer's rule on exact probabilities lives with the logic bench
    if str(ROOT / "tests" / "logic") not in sys.path:
        sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import plants

    areas, asked = [], []
    for ctle in range(CODES):
        recorder = Recorder(plant)
        areas.append(plants.reference_area(recorder, ctle))
        asked.append(recorder.asked)
    best = plants.model_best_ctle(areas)
    return {"areas": areas, "asked": asked, "ctle": best, "h1": plants.model_h1_code(plant, best),
            "maps": {ctle: mer_map(plant, ctle) for ctle in ([best] if maps is None else maps)}}


def outside(source, other):
    """Largest excess of a difference over the MER tolerance (positive when outside)."""
    return float(np.max(np.abs(other - source) - (MER_RELATIVE * source + MER_FLOOR)))


def disagreements(full, reduced, plant):
    """Differences that matter to the logic bench, one line each; none when they agree.

    A code's area may differ only when a probability that decided it lies within the MER
    tolerance of the clean limit in the source, where the logic's own dwells cannot tell.
    """
    found = []
    for key in ("ctle", "h1"):
        if full[key] != reduced[key]:
            found.append(f"best {key} {full[key]} in the source, {reduced[key]} reduced")
    for ctle in range(CODES):
        asked = full["asked"][ctle]
        source = np.array(list(asked.values()))
        other = np.array([reduced["asked"][ctle][codes] if codes in reduced["asked"][ctle]
                          else plant.mask_error_probability(*codes) for codes in asked])
        if outside(source, other) > 0:
            found.append(f"CTLE {ctle}: a probability of the area is off by more than the tolerance")
        near = np.any(np.abs(source - CLEAN) <= MER_RELATIVE * CLEAN)
        if full["areas"][ctle] != reduced["areas"][ctle] and not near:
            found.append(f"CTLE {ctle}: area {full['areas'][ctle]} in the source, {reduced['areas'][ctle]} "
                         "reduced, with no decision near the limit")
    for ctle, source in full["maps"].items():
        if outside(source, reduced["maps"][ctle]) > 0:
            found.append(f"MER map at CTLE {ctle} is off by more than the tolerance")
    return found


def answers_to_json(found):
    return {"areas": found["areas"], "ctle": found["ctle"], "h1": found["h1"],
            "asked": [[[list(codes), float(f"{value:.6g}")] for codes, value in asked.items()]
                      for asked in found["asked"]],
            "maps": {str(ctle): np.vectorize(lambda v: float(f"{v:.6g}"))(values).tolist()
                     for ctle, values in found["maps"].items()}}


def answers_from_json(record):
    try:
        return {"areas": record["areas"], "ctle": record["ctle"], "h1": record["h1"],
                "asked": [{tuple(codes): value for codes, value in asked} for asked in record["asked"]],
                "maps": {int(ctle): np.asarray(values, dtype=float) for ctle, values in record["maps"].items()}}
    except (KeyError, TypeError, ValueError) as failure:
        raise ValueError(f"answers record is not readable: {failure}") from failure


def source_answers(path):
    """Answers of a source plant file, or answers that the answers command saved from one."""
    record = json.loads(Path(path).read_text())
    if "pulses" in record:
        return answers(Plant(**record))
    return answers_from_json(record)


def compare(source_path, reduced_path, out=sys.stdout):
    source = source_answers(source_path)
    reduced = Plant.from_json(reduced_path)
    result = answers(reduced, list(source["maps"]))
    print(json.dumps({key: source[key] for key in ("areas", "ctle", "h1")}), file=out)
    print(json.dumps({"reduced areas": result["areas"]}), file=out)
    for ctle, full_map in source["maps"].items():
        reduced_map = result["maps"][ctle]
        seen = full_map > MER_FLOOR
        ratio = np.max(np.abs(reduced_map[seen] / full_map[seen] - 1))
        print(f"MER map at CTLE {ctle}: largest difference {np.max(np.abs(reduced_map - full_map)):.3g}, "
              f"largest relative difference above {MER_FLOOR:g} {ratio:.3f}", file=out)
    problems = disagreements(source, result, reduced)
    for line in problems:
        print(line, file=out)
    print("agree" if not problems else "disagree", file=out)
    return problems


def main(arguments):
    if len(arguments) == 2:
        size = reduce(*arguments)
        print(f"{arguments[1]}: {size} bytes")
        return 0
    if len(arguments) == 3 and arguments[0] == "compare":
        return 1 if compare(arguments[1], arguments[2]) else 0
    if len(arguments) == 3 and arguments[0] == "answers":
        found = answers(Plant.from_json(arguments[1]))
        Path(arguments[2]).write_text(json.dumps(answers_to_json(found), separators=(",", ":")) + "\n")
        print(f"{arguments[2]}: {Path(arguments[2]).stat().st_size} bytes")
        return 0
    sys.exit("usage: reduce_plant.py SOURCE TARGET | reduce_plant.py compare SOURCE REDUCED\n"
             "       | reduce_plant.py answers SOURCE OUT")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
