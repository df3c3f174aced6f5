"""Datasheet curves of nerveless_lna at the five corners, written to doc/rf_corners.png.

Gain and S11 come from the rf raw files of the last `signoff run signoff/nerveless_lna.toml`,
the noise figure from the noise_sweep runs of `make curves`. Run by `make plots`.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lna import rf
from lna.post import R_SOURCE, T0
from lna.raw import find_plot, read_raw

RF_RUNS = Path("build/signoff/nerveless_lna/spec/rf")
NOISE_RUNS = Path("build/curves")
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
NETLIST = "extracted core, schematic match, coupling and divider"


def rf_curves(folder):
    plot = find_plot(read_raw(folder / "rf.raw"), ["frequency", "v(rfin)", "v(rfout)", "v(emf)", "i(vemf)"])
    vectors = plot.vectors
    f = rf.axis(vectors["frequency"])
    v_emf = vectors["v(emf)"]
    v_port = vectors["v(rfin)"]
    i_port = -vectors["i(vemf)"]

    rf.check_port(v_emf, v_port, i_port, R_SOURCE)
    gain = 20 * np.log10(np.abs(vectors["v(rfout)"]) / (np.abs(v_emf) / 2))
    return f, gain, rf.s11_db(f, v_port / i_port, R_SOURCE)


def nf_curve(folder):
    plots = read_raw(folder / "noise.raw")
    noise = find_plot(plots, ["frequency", "onoise_spectrum"])
    ac = find_plot(plots, ["frequency", "v(rfout)", "v(emf)"])
    f = rf.axis(noise.vectors["frequency"])
    if not np.allclose(rf.axis(ac.vectors["frequency"]), f, rtol=1e-9, atol=0):
        raise ValueError(f"{folder / 'noise.raw'}: the ac and noise sweeps differ in frequency")

    # ngspice 45 writes onoise_spectrum as a density in V/sqrt(Hz), as lna/post.py reads it
    density = np.asarray(noise.vectors["onoise_spectrum"], dtype=float)
    if np.any(density < 0):
        raise ValueError(f"{folder / 'noise.raw'}: negative onoise_spectrum")
    v_emf = ac.vectors["v(emf)"]
    if np.any(v_emf == 0):
        raise ValueError(f"{folder / 'noise.raw'}: v(emf) is zero")
    return f, rf.nf_db(density**2, ac.vectors["v(rfout)"] / v_emf, R_SOURCE, T0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description="Draw the datasheet curves at the five corners.")
    parser.add_argument("--rf-runs", type=Path, default=RF_RUNS, help="folder of the rf runs, one CORNER/rf.raw each")
    parser.add_argument("--noise-runs", type=Path, default=NOISE_RUNS,
                        help="folder of the make curves runs, CORNER/spec/noise_sweep/CORNER/noise.raw")
    parser.add_argument("--out", type=Path, default=Path("doc/rf_corners.png"))
    args = parser.parse_args(argv)

    try:
        curves = {}
        for corner in CORNERS:
            f, gain, s11 = rf_curves(args.rf_runs / corner)
            f_noise, nf = nf_curve(args.noise_runs / corner / "spec" / "noise_sweep" / corner)
            curves[corner] = (f, gain, s11, f_noise, nf)
    except (OSError, ValueError) as error:
        print(f"doc/plots.py: {error}", file=sys.stderr)
        return 1

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 7.5), sharex=True)
    for corner, (f, gain, s11, f_noise, nf) in curves.items():
        top.plot(f / 1e9, gain, label=corner)
        middle.plot(f / 1e9, s11, label=corner)
        bottom.plot(f_noise / 1e9, nf, label=corner)

    # band and limits
    for axes in (top, middle, bottom):
        axes.axvspan(2.400, 2.4835, color="0.9")
        axes.grid(True, color="0.8")
    top.axhline(8, color="k", linewidth=0.8)
    middle.axhline(-6, color="k", linewidth=0.8)
    bottom.axhline(7, color="k", linewidth=0.8)

    top.set_ylabel("gain from EMF/2 (dB)")
    middle.set_ylabel("S11 (dB)")
    bottom.set_ylabel("noise figure (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.legend(fontsize=8, ncol=3)
    top.set_title(f"nerveless_lna, {NETLIST}\nrf bench of signoff run, noise_sweep of make curves", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
