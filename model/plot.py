#!/usr/bin/env python3
"""Bathtub plot of a plant file: python3 model/plot.py PLANT.json CTLE H1 OUT.png"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import eye  # noqa: E402
from model.plant import Plant  # noqa: E402

RJ_RMS = 1e-12
SJ_CASES = (0.0, 10e-12, 20e-12)


def plot(plant, ctle, h1, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    the_eye = plant.eye(ctle)
    centre = plant.dfe_time(ctle)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    for sj_pp, colour in zip(SJ_CASES, ("C0", "C3", "C2")):
        phases, ber = eye.bathtub(the_eye, plant.dac_levels[h1], centre, RJ_RMS, sj_pp)
        width = eye.opening(phases, ber, 1e-12) / eye.UI
        axes.semilogy((phases - centre) / eye.UI, np.maximum(ber, 1e-30), color=colour,
                      label=f"{sj_pp * 1e12:.0f} ps pp SJ, {width:.2f} UI at 1e-12")
    axes.axhline(1e-12, color="black", linewidth=0.8, linestyle="--")
    axes.set(xlim=(-1, 1), ylim=(1e-30, 1), xlabel="sampling offset from the DFE clock (UI)",
             ylabel="BER estimate")
    axes.set_title(f"{plant.name}, CTLE {ctle}, h1 {h1}, 1 ps rms RJ (model)", fontsize=9)
    axes.grid(color="0.9")
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main(argv):
    if len(argv) != 5:
        print("usage: plot.py PLANT.json CTLE H1 OUT.png", file=sys.stderr)
        return 2
    plot(Plant.from_json(argv[1]), int(argv[2]), int(argv[3]), argv[4])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
