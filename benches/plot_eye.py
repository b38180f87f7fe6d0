#!/usr/bin/env python3
"""Eye at the DFE comparator inputs from a lane run folder, as a small PNG."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import lane, spice  # noqa: E402
from measure import timing  # noqa: E402


def main(folder, output, title):
    folder = Path(folder)
    names = ["v(xdut.dinp)", "v(xdut.dinn)", "v(xdut.ckdp)", "v(xdut.ckdn)"]
    t, wave = spice.read_wrdata(folder / "lane.txt", names)
    din = (wave["v(xdut.dinp)"] - wave["v(xdut.dinn)"]) * 1e3
    clock = wave["v(xdut.ckdp)"] - wave["v(xdut.ckdn)"]
    instants = timing.crossings(t, clock, edge="both")
    first = lane.LANE_START + lane.EYE_AFTER_BITS * lane.UI
    instants = instants[(instants > first) & (instants < t[-1] - 2 * lane.UI)]
    if instants.size < 20:
        raise RuntimeError("too few DFE clock edges in the run")

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    span = np.linspace(-lane.UI, lane.UI, 161)
    for instant in instants:
        axes.plot(span * 1e12, np.interp(instant + span, t, din), color="tab:blue", lw=0.5)
    axes.axvline(0, color="k", lw=0.8, ls="--")
    axes.set_xlabel("time from DFE clock edge at the comparator (ps)")
    axes.set_ylabel("differential input (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot_eye.py RUN_FOLDER OUTPUT.png TITLE", file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
