#!/usr/bin/env python3
"""Monitor comparators at speed on lane-like bits whose mean is zero: where their mask edges lie."""
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import comp_speed  # noqa: E402
from benches import spice  # noqa: E402
from benches.lane import DATA_TAU  # noqa: E402
from measure.eye import sample  # noqa: E402

UI = comp_speed.UI
SAMPLES = 200
# VH near the top of its range and VL mirrored, as in the monitor bench
CODES = {"high": 14, "low": 1}
SIDES = {"high": 1.0, "low": -1.0}
NOMINAL = (2 * CODES["high"] - 15) * 5.5e-3

# levels of the lane at the DFE input, typical cursors (doc/monitor.rst, Monitor-path bench)
LANE_LOW = 34e-3
LANE_HIGH = 92e-3
# Half the sampled bits lie within 20 mV of the threshold and the other half are lane bits, so
# the monitor comparators decide mostly on one side, as they do on the lane.
NEAR_SHARE = 0.5
EDGES = np.round(np.arange(-20e-3, 20e-3 + 1e-9, 0.25e-3), 7)
VECTORS = ["v(ckep)", "v(cken)"] + [f"v({node}_{name})" for name in CODES
                                    for node in ("dp", "dn", "rp", "rn", "qp", "qn")]


def stop_time():
    return comp_speed.SETTLED + (SAMPLES + 1) * comp_speed.PERIOD + comp_speed.READ_AFTER


def levels(count, rng):
    """Bit pairs from the high threshold, the bit before and then the sampled bit; the low
    comparator sees the mirror image about zero."""
    def lane():
        return np.where(rng.random(count) < 0.5, -1.0, 1.0) * rng.uniform(LANE_LOW, LANE_HIGH, count) - NOMINAL

    before = lane()
    near = np.where(rng.random(count) < 0.5, -1.0, 1.0) * comp_speed.NEAR * rng.random(count) ** 2
    sampled = np.where(rng.random(count) < NEAR_SHARE, near, lane())
    return np.column_stack([before, sampled]).ravel()


def wave():
    rng = np.random.default_rng(comp_speed.SEED)
    first_sample = comp_speed.FIRST_RISE + comp_speed.INSERTION
    pairs = int(np.ceil((stop_time() - first_sample) / comp_speed.PERIOD)) + 2
    values = levels(pairs, rng)
    first_edge = first_sample - 1.5 * UI
    while first_edge > UI:
        first_edge -= comp_speed.PERIOD
    terms, level = [f"{values[0]:.6g}"], values[0]
    for index, value in enumerate(values[1:], start=1):
        centre = first_edge + index * UI
        terms.append(f"{(value - level) / 2:.6g} * (1 + tanh((time - {centre:.6e}) / {DATA_TAU:.4e}))")
        level = value
    return "Bdata wave 0 V = " + " +\n+ ".join(terms)


def deck(header, cells, ramp=comp_speed.RAMP):
    # comp_speed builds one comparator on its own DAC for each entry of its CODES
    kept, comp_speed.CODES = comp_speed.CODES, CODES
    try:
        text = comp_speed.deck(header, cells, comp_speed.control(stop_time(), "comp.txt", VECTORS), wave(), ramp=ramp)
    finally:
        comp_speed.CODES = kept
    mirrored = text.replace("Edp_low sp_low cm_low wave 0 0.5", "Edp_low sp_low cm_low wave 0 -0.5")
    mirrored = mirrored.replace("Edn_low sn_low cm_low wave 0 -0.5", "Edn_low sn_low cm_low wave 0 0.5")
    if mirrored.count("wave 0 -0.5") != 2:
        raise RuntimeError("the low comparator's data lines were not found in the deck")
    return mirrored


def outward_edge(values, decided, side):
    """Mask edge that best explains the decisions, from the DAC output, positive when it lies
    farther from zero than the DAC output; returns the edge and the decisions it leaves wrong."""
    values = np.asarray(values, dtype=float)
    decided = np.asarray(decided)
    if values.ndim != 1 or values.size == 0 or decided.shape != values.shape:
        raise ValueError("samples and decisions must be equal non-empty vectors")
    if not np.all(np.isfinite(values)) or decided.dtype != bool:
        raise ValueError("samples must be finite and decisions booleans")
    if side not in (1.0, -1.0):
        raise ValueError("side must be +1 for VH or -1 for VL")
    outward, above = side * values, decided if side > 0 else ~decided
    wrong = np.array([np.count_nonzero((outward - edge > 0) != above) for edge in EDGES])
    best = np.flatnonzero(wrong == wrong.min())
    return float(EDGES[best[best.size // 2]]), int(wrong.min())


def misreads(values, decided, side):
    """Wrong decisions, those of them outside the mask read inside, and the farthest of them."""
    values = np.asarray(values, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    wrong = decided != (values > 0)
    outside = wrong & (side * values > 0)
    return int(wrong.sum()), int(outside.sum()), float(np.max(np.abs(values[wrong]))) if wrong.any() else 0.0


def widest(edges):
    """Name and value of the edge farthest outside its DAC output."""
    if not edges:
        raise ValueError("no comparator edges")
    name = max(edges, key=lambda key: edges[key])
    return name, edges[name]


def evaluate(folder):
    t, wave_of = spice.read_wrdata(Path(folder) / "comp.txt", VECTORS)
    clock = wave_of["v(ckep)"] - wave_of["v(cken)"]
    outputs = {name: wave_of[f"v(qp_{name})"] - wave_of[f"v(qn_{name})"] for name in CODES}
    edges, decided = comp_speed.decisions(t, clock, outputs, comp_speed.SETTLED, comp_speed.READ_AFTER)
    figures, found = {}, {}
    for name, side in SIDES.items():
        difference = (wave_of[f"v(dp_{name})"] - wave_of[f"v(dn_{name})"]
                      - wave_of[f"v(rp_{name})"] + wave_of[f"v(rn_{name})"])
        values = sample(t, difference, edges)
        found[name], left = outward_edge(values, decided[name], side)
        wrong, outside, farthest = misreads(values, decided[name], side)
        figures[f"{name}_edge_mv"] = found[name] * 1e3
        figures[f"{name}_wrong_at_edge"] = left
        figures[f"{name}_wrong"] = wrong
        figures[f"{name}_outside_read_inside"] = outside
        figures[f"{name}_farthest_wrong_mv"] = farthest * 1e3
    figures["edge_mv"] = widest(found)[1] * 1e3
    figures["farthest_wrong_mv"] = max(figures[f"{name}_farthest_wrong_mv"] for name in CODES)
    figures["samples"] = int(edges.size * len(CODES))
    return figures


def main():
    header, cells, folder = spice.environment()
    started = time.process_time()
    print(f"comp_thermal: {stop_time() * 1e9:.1f} ns", file=sys.stderr, flush=True)
    restarts = comp_speed.run_started(lambda ramp: deck(header, cells, ramp), folder, "comp_thermal", "comp.txt",
                                      stop_time())
    figures = evaluate(folder)
    figures["restarts"] = restarts
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as failure:
        print(f"comp_thermal: {failure}", file=sys.stderr)
        sys.exit(1)
