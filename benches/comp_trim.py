#!/usr/bin/env python3
"""Trim range of cml_comp: benches/comp_trim.sp on the corner's header and cells."""
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "comp_trim.sp"
FIGURES = ("preamp_gain", "trim_code0_mv", "trim_code16_mv", "trim_code31_mv", "trim_lsb_min_mv", "trim_lsb_max_mv")


def main():
    header, cells, folder = spice.environment()
    started = time.process_time()
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    log = spice.run(f"{title}\n.include {header}\n.include {cells}\n{body}", folder, "comp_trim")
    values = spice.measures(log, FIGURES)
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    # 15 steps below code 16 and 16 above it
    print(f"trim_lsb_mean_mv = {(values['trim_code0_mv'] - values['trim_code31_mv']) / 31:.6g}")
    print(f"trim_range_mv = {min(values['trim_code0_mv'], -values['trim_code31_mv']):.6g}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as failure:
        print(f"comp_trim: {failure}", file=sys.stderr)
        sys.exit(1)
