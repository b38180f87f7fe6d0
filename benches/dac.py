#!/usr/bin/env python3
"""Threshold DAC bench: every code's threshold referred to a comparator's data input."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402
from measure.threshold import dac, trip_point  # noqa: E402

# preamp outputs inside cml_comp, the summing node of its data and reference pairs
PREAMP = ("xcomp.prep", "xcomp.pren")

SETTINGS = [(f"code{k}", k, 0) for k in range(16)] + [("cal", 0, 1)]

# Every setting gets its own slot: the code is applied, the DAC settles with the data input
# held low, then the data input ramps slowly across the whole range. A DC sweep for each
# setting needs a fresh operating point every time, which with the latches present was slow
# and failed at some codes.
SLOT_NS = 120
SETTLE_NS = 20
EDGE_NS = 0.2
SWING_V = 0.15
STEP_NS = 0.1

# code step for the settling figure, both ends of the output swing
STEP_FROM, STEP_TO = 1, 14
STEP_AT_NS = 20
STEP_STOP_NS = 40
TOLERANCE_V = 1e-3


def pwl(levels):
    """PWL text for one value per slot, with an edge at each slot start."""
    points = [(0, levels[0])]
    for slot in range(1, len(levels)):
        start = slot * SLOT_NS
        points += [(start, levels[slot - 1]), (start + EDGE_NS, levels[slot])]
    return "pwl(" + " ".join(f"{time}n {value}" for time, value in points) + ")"


def ramp():
    """Half of the differential data input, from 0 V so that the operating point is balanced."""
    points = [(0, 0)]
    for slot in range(len(SETTINGS)):
        start = slot * SLOT_NS
        points += [(start + EDGE_NS, -SWING_V / 2), (start + SETTLE_NS, -SWING_V / 2),
                   (start + SLOT_NS, SWING_V / 2)]
    return "pwl(" + " ".join(f"{time}n {value}" for time, value in points) + ")"


def deck(header, netlist):
    lines = spice.block_preamble("threshold DAC into a comparator reference pair", header, netlist,
                                 ramped=True)
    lines.append("* code bits from the logic")
    bits = {f"c{bit}": [code >> bit & 1 for _, code, _ in SETTINGS] for bit in range(4)}
    bits["cal"] = [cal for _, _, cal in SETTINGS]
    for bit, values in bits.items():
        levels = ["{vdd}" if value else "0" for value in values]
        lines.append(f"V{bit} {bit}_src 0 {pwl(levels)}")
        lines.append(f"R{bit} {bit}_src {bit} 200")
        lines.append(f"Xls_{bit} {bit} {bit}h {bit}hb vdd vcc 0 lshift")
    lines += [
        "",
        "Xdac c0 c1 c2 c3 c0h c0hb c1h c1hb c2h c2hb c3h c3hb calh calhb cal"
        " refp refn vbt vcc 0 ref_dac",
        "",
        "* data input around the CTLE output common mode, through 50 ohm",
        f"Vcm cm 0 {spice.ramp('vcc-0.2')}",
        f"Vdiff sp cm {ramp()}",
        "Esn sn cm sp cm -1",
        "Rsp sp dp 50",
        "Rsn sn dn 50",
        "",
        "* clock held low through 50 ohm, so the master tracks",
        f"Vckp ckp_src 0 {spice.ramp('vcc-1.125')}",
        f"Vckn ckn_src 0 {spice.ramp('vcc-0.875')}",
        "Rckp ckp_src ckp 50",
        "Rckn ckn_src ckn 50",
        "",
        "* trim at code 16, zero",
        f"Vtrim_on t_on 0 {spice.ramp('vdd', 0.5e-9)}",
        "Rt4 t_on t4 200",
        "Rt0 t0 0 200",
        "Rt1 t1 0 200",
        "Rt2 t2 0 200",
        "Rt3 t3 0 200",
        "",
        "Xcomp dp dn refp refn ckp ckn qp qn t0 t1 t2 t3 t4 vbt vdd vcc 0 cml_comp",
        "",
        "* second comparator on the same DAC, as in the lane",
        "Rlp cm lp 50",
        "Rln cm ln 50",
        "Xload lp ln refp refn ckp ckn lqp lqn t0 t1 t2 t3 t4 vbt vdd vcc 0 cml_comp",
        "",
        "* Trapezoidal steps stall within the first 100 ps with two static comparators on the",
        "* bias line, so we integrate with gear, which costs nothing on a slow ramp.",
        ".option method=gear",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP_NS}n {len(SETTINGS) * SLOT_NS}n 0 0.5n uic",
        f"linearize v(dp) v(dn) v({PREAMP[0]}) v({PREAMP[1]})",
        f"wrdata sweep.txt v(dp) v(dn) v({PREAMP[0]}) v({PREAMP[1]})",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def step_deck(header, netlist):
    """The DAC alone with its two comparator loads, code STEP_FROM then STEP_TO at STEP_AT_NS."""
    lines = spice.block_preamble("threshold DAC code step", header, netlist, ramped=True)
    for bit in range(4):
        before, after = STEP_FROM >> bit & 1, STEP_TO >> bit & 1
        start = "{vdd}" if before else "0"
        end = "{vdd}" if after else "0"
        lines.append(f"V{bit} c{bit}_src 0 pwl(0 0 0.5n {start} {STEP_AT_NS}n {start}"
                     f" {STEP_AT_NS + EDGE_NS}n {end})")
        lines.append(f"R{bit} c{bit}_src c{bit} 200")
        lines.append(f"Xls_c{bit} c{bit} c{bit}h c{bit}hb vdd vcc 0 lshift")
    lines += [
        "Rcal cal 0 200",
        "Xls_cal cal calh calhb vdd vcc 0 lshift",
        "",
        "Xdac c0 c1 c2 c3 c0h c0hb c1h c1hb c2h c2hb c3h c3hb calh calhb cal"
        " refp refn vbt vcc 0 ref_dac",
        "",
        "* two comparators on the DAC, inputs at the CTLE output common mode, clock low",
        f"Vcm cm 0 {spice.ramp('vcc-0.2')}",
        f"Vckp ckp_src 0 {spice.ramp('vcc-1.125')}",
        f"Vckn ckn_src 0 {spice.ramp('vcc-0.875')}",
        "Rckp ckp_src ckp 50",
        "Rckn ckn_src ckn 50",
        f"Vtrim_on t_on 0 {spice.ramp('vdd', 0.5e-9)}",
        "Rt4 t_on t4 200",
        "Rt0 t0 0 200",
        "Xcomp cm cm refp refn ckp ckn qp qn t0 t0 t0 t0 t4 vbt vdd vcc 0 cml_comp",
        "Xload cm cm refp refn ckp ckn lqp lqn t0 t0 t0 t0 t4 vbt vdd vcc 0 cml_comp",
        "",
        ".option method=gear",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {STEP_STOP_NS}n 0 20p uic",
        "wrdata step.txt v(refp) v(refn)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def settling(time, value, step_at, tolerance, least_step):
    """Time from step_at until value stays within tolerance of its final value.

    The final value is the mean of the last nanosecond, which must itself be
    flat within a quarter of the tolerance, and the output must have moved by
    at least least_step, so a run that never stepped or never settled fails.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 10:
        raise ValueError("settling needs two equal vectors of ten samples or more")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise ValueError("settling needs finite values on a rising time axis")
    if time[0] >= step_at or time[-1] < step_at + 2e-9:
        raise ValueError("the record does not span the step")

    tail = time > time[-1] - 1e-9
    final = value[tail].mean()
    if np.ptp(value[tail]) > tolerance / 4:
        raise ValueError(f"not settled at the end, {np.ptp(value[tail]) * 1e3:.2f} mV in the last ns")
    before = value[time < step_at]
    if np.ptp(value[(time < step_at) & (time > step_at - 1e-9)]) > tolerance / 4:
        raise ValueError("not settled before the step")
    if abs(final - before[-1]) < least_step:
        raise ValueError(f"the output moved {abs(final - before[-1]) * 1e3:.1f} mV, too little for a step")

    after = time >= step_at
    outside = np.flatnonzero(after & (np.abs(value - final) > tolerance))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # interpolate the crossing into the band after the last sample outside it
    edge = final + np.sign(value[last] - final) * tolerance
    fraction = (value[last] - edge) / (value[last] - value[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - step_at)


def thresholds(data):
    """Trip point of each slot's ramp, in volts at the comparator's data pins."""
    if data.ndim != 2 or data.shape[1] != 5:
        raise ValueError(f"sweep data has shape {data.shape}, expected 5 columns")
    time_ns = data[:, 0] * 1e9
    if time_ns[-1] < len(SETTINGS) * SLOT_NS - 1:
        raise ValueError(f"sweep stops at {time_ns[-1]:.1f} ns")
    levels = {}
    for slot, (name, _, _) in enumerate(SETTINGS):
        start = slot * SLOT_NS + SETTLE_NS + 1
        window = (time_ns > start) & (time_ns < (slot + 1) * SLOT_NS - 1)
        rows = data[window]
        levels[name] = trip_point(rows[:, 1] - rows[:, 2], rows[:, 3] - rows[:, 4])
    return levels


def main():
    header, netlist, work = spice.environment()
    (work / "sweep.txt").unlink(missing_ok=True)
    spice.run(deck(header, netlist), work, "dac")

    levels = thresholds(np.loadtxt(work / "sweep.txt", skiprows=1))
    codes = [levels[f"code{k}"] for k in range(16)]

    for figure, value in dac(codes).items():
        print(f"{figure} = {value:.3f}")
    print(f"cal_mv = {levels['cal'] * 1e3:.3f}")
    for k, value in enumerate(codes):
        print(f"threshold_mv_{k} = {value * 1e3:.3f}")

    (work / "step.txt").unlink(missing_ok=True)
    spice.run(step_deck(header, netlist), work, "dac_step")
    time, wave = spice.read_wrdata(work / "step.txt", ["v(refp)", "v(refn)"])
    output = wave["v(refp)"] - wave["v(refn)"]
    nominal = 2 * (STEP_TO - STEP_FROM) * 5.5e-3
    settle = settling(time, output, STEP_AT_NS * 1e-9, TOLERANCE_V, nominal / 2)
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"step_mv = {(output[-1] - output[time < STEP_AT_NS * 1e-9][-1]) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        print(f"dac bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
