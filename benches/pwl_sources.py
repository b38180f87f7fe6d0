#!/usr/bin/env python3
"""PWL source cards of the block decks dfe_loop.sp and demux.sp (generated, pasted into the decks)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.bits import prbs7  # noqa: E402


def transitions(values, start, period, edge):
    """(time, value) knots of an NRZ waveform with linear edges centred on the bit boundaries."""
    points = [(0.0, values[0])]
    for n in range(1, len(values)):
        if values[n] != values[n - 1]:
            boundary = start + n * period
            points += [(boundary - edge / 2, values[n - 1]), (boundary + edge / 2, values[n])]
    return points


def dfe_loop(count=160, main=0.06, h1=0.04):
    """Input pair and reference bit stream of the DFE loop bench, 16 Gb/s with a post-cursor."""
    sign = [2 * int(b) - 1 for b in prbs7(count)]
    levels = [main * s + h1 * (sign[n - 1] if n else -1) for n, s in enumerate(sign)]
    points = transitions(levels, 78.75e-12, 62.5e-12, 20e-12)
    bits = transitions(sign, 78.75e-12, 62.5e-12, 20e-12)

    def card(name, plus, minus, knots, centre, scale):
        text = [f"{name} {plus} {minus} PWL("]
        for t, v in knots:
            offset = scale * v
            value = f"{{{centre}{offset:+.4f}}}" if centre else f"{offset:+.4f}"
            text.append(f"+ {t * 1e12:.2f}p {value}")
        return "\n".join(text + ["+ )"])

    return "\n".join([card("Vinp", "sinp", "vss", points, "vcc-0.125", 0.5),
                      card("Vinn", "sinn", "vss", points, "vcc-0.125", -0.5),
                      card("Vbits", "bits", "vss", bits, "", 1.0)])


def demux(count=176):
    """Knots of the 8 Gb/s demux bench source (one side), 125 ps bits, 20 ps edges."""
    bits = [int(b) for b in prbs7(count + 7)[7:]]
    level = {1: "0.125", 0: "-0.125"}
    knots = [f"0 {level[bits[0]]}"]
    for k in range(1, count):
        if bits[k] != bits[k - 1]:
            t = k * 125
            knots.append(f"{t - 10}p {level[bits[k - 1]]} {t + 10}p {level[bits[k]]}")
    lines, line = [], "+ "
    for knot in knots:
        if len(line) + len(knot) > 96:
            lines.append(line.rstrip())
            line = "+ "
        line += knot + " "
    lines.append(line.rstrip())
    return " ".join(str(b) for b in bits), "\n".join(lines)


if __name__ == "__main__":
    which = sys.argv[1] if len(sys.argv) > 1 else ""
    if which == "dfe_loop":
        print(dfe_loop())
    elif which == "demux":
        values, knots = demux()
        print(f"+ values {values}")
        print(knots)
    else:
        print("usage: pwl_sources.py dfe_loop|demux", file=sys.stderr)
        sys.exit(2)
