"""Datasheet curves from the rf bench raw files of the last `signoff run`.

Writes doc/rf_corners.png. Run by `make plots` after `make test`.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lna import rf
from lna.raw import find_plot, read_raw

RUNS = Path("build/signoff/nerveless_lna/spec/rf")
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def curves(corner):
    plot = find_plot(read_raw(RUNS / corner / "rf.raw"), ["frequency", "v(rfin)", "v(rfout)", "v(emf)", "i(vemf)"])
    vectors = plot.vectors
    f = rf.axis(vectors["frequency"])
    gain = 20 * np.log10(np.abs(vectors["v(rfout)"]) / (np.abs(vectors["v(emf)"]) / 2))
    s11 = rf.s11_db(f, vectors["v(rfin)"] / -vectors["i(vemf)"])
    return f, gain, s11


def main():
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        f, gain, s11 = curves(corner)
        top.plot(f / 1e9, gain, label=corner)
        bottom.plot(f / 1e9, s11, label=corner)

    for axes in (top, bottom):
        axes.axvspan(2.400, 2.4835, color="0.9")
        axes.grid(True, color="0.8")
    top.axhline(8, color="k", linewidth=0.8)
    bottom.axhline(-6, color="k", linewidth=0.8)
    top.set_ylabel("gain from EMF/2 (dB)")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.legend(fontsize=8, ncol=3)
    top.set_title("nerveless_lna, schematic, rf bench of signoff run", fontsize=10)
    figure.tight_layout()
    figure.savefig("doc/rf_corners.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
