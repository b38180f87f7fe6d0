#!/usr/bin/env python3
"""Code sweep of the early or late interpolator behind clk_rx, timed from the pi_dfe clock."""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice  # noqa: E402
from measure.timing import crossings, sweep  # noqa: E402

HALF_UI = 31.25e-12
CODES = range(16)
SETTLE = 0.45e-9
STOP = 1.0e-9
STEP = 2e-12

# clock loads of the lane, (destination, count, input fF per side) per interpolator
# cml_comp takes 13 fF per side (large-signal charge over one clock edge, schematic)
# cml_latch, err_xor and cml_div2 are taken at 10 fF until their own figure is known
# every destination adds 20 fF of wire per side
WIRE_FF = 20
LOADS = {
    "dfe": [("comp", 4, 13), ("muxlatch", 2, 10), ("retime", 1, 10), ("div", 1, 10)],
    "early": [("comp", 2, 13), ("xor", 1, 10)],
    "late": [("comp", 2, 13), ("xor", 1, 10)],
}


def expected_delay(which, code):
    """Nominal delay of a code from the pure-I clock."""
    if which == "early":
        return -HALF_UI * (15 - code) / 15
    return HALF_UI * code / 15


def code_delay(t, ref, sig, expected, after=0.0):
    """Mean time from each rising ref crossing to the sig crossing nearest ref + expected.

    Pairing by the nominal delay keeps a delay near zero or near one period
    from wrapping, which the next-edge pairing of measure.timing.delay would do.
    """
    starts = crossings(t, ref, edge="rise")
    stops = crossings(t, sig, edge="rise")
    starts = starts[starts >= after]
    if stops.size < 2 or starts.size < 2:
        raise ValueError("too few clock edges")
    period = float(np.median(np.diff(stops)))

    delays = []
    for start in starts:
        nearest = stops[np.argmin(np.abs(stops - start - expected))]
        if abs(nearest - start - expected) < period / 2:
            delays.append(nearest - start)
    if len(delays) < 2:
        raise ValueError(f"need at least 2 edge pairs, found {len(delays)}")
    return float(np.mean(delays))


def load_ff(which):
    return sum(count * (input_ff + WIRE_FF) for _, count, input_ff in LOADS[which])


def load_lines(which, node):
    # the early and late clocks get a balance capacitor up to the pi_dfe load,
    # so that pure I leaves all three interpolators at the same time
    balance = load_ff("dfe") - load_ff(which)
    lines = [f"Cbal_{which}_{side} {node}{side} 0 {balance}f" for side in "pn" if balance > 0]
    for destination, count, input_ff in LOADS[which]:
        for index in range(1, count + 1):
            for side in "pn":
                name = f"{which}_{destination}{index}_{side}"
                lines.append(f"Cin_{name} {node}{side} 0 {input_ff}f")
                lines.append(f"Cwire_{name} {node}{side} 0 {WIRE_FF}f")
    return lines


def code_sources(prefix, code):
    lines = []
    for bit in range(4):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"V{prefix}c{bit} {prefix}s{bit} 0 {level}")
        lines.append(f"R{prefix}c{bit} {prefix}s{bit} {prefix}c{bit} 1k")
    return lines


def clock_pwl(start, sign):
    """One side of an 8 GHz clock with 25 ps edges, leaving its common mode at start."""
    knots = [(0, 0), (start, 0), (start + 12.5e-12, 1), (start + 50e-12, 1), (start + 75e-12, -1),
             (start + 112.5e-12, -1), (start + 137.5e-12, 1)]
    points = " ".join(f"{t * 1e12:.2f}p {{vcc-0.25{sign * level * 0.25:+.2f}}}" for t, level in knots)
    return f"PWL({points}) r={(start + 12.5e-12) * 1e12:.2f}p"


def deck(which, code, header, netlist, data):
    lines = spice.block_preamble(f"pi_{which} code {code} behind clk_rx with lane clock loads",
                                 header, netlist)
    lines += [
        "* 8 GHz I and Q, 500 mVppd at the pins, 50 ohm sources, 25 ps edges",
        "* the clocks start from their common mode, so the operating point leaves no",
        "* self-heating imbalance in the clock pairs to skew the duty cycle",
    ]
    for name, start in (("i", 50e-12), ("q", 50e-12 + HALF_UI)):
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"V{name}{side} s{name}{side} 0 {clock_pwl(start, sign)}")
            lines.append(f"Rsrc_{name}{side} s{name}{side} pad{name}{side} 50")
        lines.append(f"Xrx{name} pad{name}p pad{name}n {name}p {name}n vbt vcc 0 clk_rx")

    early_code = code if which == "early" else 0
    late_code = code if which == "late" else 0
    lines += [
        "",
        "* early mixes inverted Q into I, late mixes I into Q, dfe is held at pure I",
        *code_sources("e", early_code),
        *code_sources("l", late_code),
        "Xearly qn qp ip in ec0 ec1 ec2 ec3 earlyp earlyn vbt vdd vcc 0 pi_early",
        "Xlate ip in qp qn lc0 lc1 lc2 lc3 latep laten vbt vdd vcc 0 pi_late",
        "Xdfe ip in qp qn 0 0 0 0 dfep dfen vbt vdd vcc 0 pi_dfe",
        "",
        "* clock loads",
        *load_lines("dfe", "dfe"),
        *load_lines("early", "early"),
        *load_lines("late", "late"),
        "",
        ".control",
        "set num_threads=1",
        f"save v(dfep) v(dfen) v({which}p) v({which}n)",
        f"tran {STEP:.3g} {STOP:.4g} 0 {STEP:.3g}",
        "set wr_singlescale",
        f"wrdata {data} v(dfep)-v(dfen) v({which}p)-v({which}n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_code(which, code, folder, header, netlist):
    data = folder / f"pi_{which}_{code}.dat"
    path = folder / f"pi_{which}_{code}.sp"
    data.unlink(missing_ok=True)
    spice.run(deck(which, code, header, netlist, data.name), folder, path.stem)
    if not data.exists():
        raise RuntimeError(f"ngspice wrote no data for code {code}")

    table = np.loadtxt(data)
    if table.ndim != 2 or table.shape[1] != 3 or table[-1, 0] < STOP * 0.999:
        raise RuntimeError(f"transient of code {code} is incomplete")
    t, ref, sig = table.T
    return code_delay(t, ref, sig, expected_delay(which, code), after=SETTLE)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("early", "late"):
        print("usage: pi_sweep.py early|late", file=sys.stderr)
        return 2
    which = argv[1]

    try:
        header, netlist, folder = (path.resolve() for path in spice.environment())
    except RuntimeError as error:
        print(f"pi_{which} sweep failed: {error}", file=sys.stderr)
        return 1

    started = time.process_time()
    children = os.times()
    try:
        delays = np.array([run_code(which, code, folder, header, netlist) for code in CODES])
    except (RuntimeError, ValueError, OSError) as error:
        print(f"pi_{which} sweep failed: {error}", file=sys.stderr)
        return 1
    after = os.times()
    cpu = time.process_time() - started + (after.children_user - children.children_user) + (
        after.children_system - children.children_system
    )

    result = sweep(delays)
    print(f"monotonic = {result['monotonic']}")
    print(f"range_ps = {result['range_ps']:.3f}")
    print(f"max_step_ps = {result['max_step_ps']:.3f}")
    for code in CODES:
        print(f"delay_ps_{code} = {delays[code] * 1e12:.3f}")
    for code in CODES[1:]:
        print(f"step_ps_{code} = {(delays[code] - delays[code - 1]) * 1e12:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
