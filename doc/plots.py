"""Datasheet curves of nerveless_lna at the five corners, written to doc/rf_corners.png, and the
wake-up timing diagram of nerveless_rx with lna_wake, written to doc/wakeup.png.

Gain and S11 come from the rf raw files of the last `signoff run signoff/nerveless_lna.toml`,
the noise figure from the noise_sweep runs of `make curves`, and the timing diagram from the
wakeup bench of the same sign-off run at tt. Run by `make plots`.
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
RX_NETLIST = "extracted core, schematic match, coupling, divider, gm_coupling and gm_array"
WAKEUP_RAW = Path("build/signoff/nerveless_lna/spec/wakeup/tt/wakeup.raw")

# panels of the timing diagram, each with its traces and its relative height
WAKEUP_PANELS = [
    ("EN", [("v(en)", "EN")], 1),
    ("BIAS_EN", [("v(bias_en)", "BIAS_EN")], 1),
    ("FAST_EN", [("v(fast_en)", "FAST_EN")], 1),
    ("READY", [("v(ready)", "READY")], 1),
    ("RFOUT, GOUT", [("v(xdut.rfout)", "RFOUT"), ("v(xdut.xgm.gout)", "GOUT")], 2),
    ("NW", [("v(xdut.nw)", "NW")], 2),
]
WAKEUP_TRACES = [name for _, traces, _ in WAKEUP_PANELS for name, _ in traces]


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


def rising(time, trace, level):
    """First time a trace rises through a level, interpolated between samples."""
    above = trace >= level
    crossings = np.flatnonzero(~above[:-1] & above[1:])
    if crossings.size == 0:
        raise ValueError(f"never rises through {level:g} V")
    index = crossings[0]
    step = (level - trace[index]) / (trace[index + 1] - trace[index])
    return time[index] + step * (time[index + 1] - time[index])


def wakeup_traces(path):
    """Time in us from EN's rise at half its swing, and {vector: volts} of the diagram's traces."""
    plot = find_plot(read_raw(path), ["time", *WAKEUP_TRACES])
    if "complex" in plot.flags:
        raise ValueError(f"{path}: {plot.name} is not a transient")
    time = plot.vectors["time"]
    traces = {name: plot.vectors[name] for name in WAKEUP_TRACES}
    if not all(np.all(np.isfinite(trace)) for trace in (time, *traces.values())):
        raise ValueError(f"{path}: a vector holds a value that is not finite")

    en = traces["v(en)"]
    low, high = en.min(), en.max()
    if high - low <= 0:
        raise ValueError(f"{path}: v(en) never switches")
    try:
        start = rising(time, en, (low + high) / 2)
    except ValueError as error:
        raise ValueError(f"{path}: v(en) {error}") from None
    return (time - start) * 1e6, traces


def draw_corners(curves, out):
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
    figure.savefig(out, dpi=90)
    plt.close(figure)


def draw_wakeup(time, traces, out):
    figure, axes = plt.subplots(len(WAKEUP_PANELS), 1, figsize=(6, 7), sharex=True,
                                gridspec_kw={"height_ratios": [height for *_, height in WAKEUP_PANELS]})
    for panel, (title, panel_traces, _) in zip(axes, WAKEUP_PANELS):
        for (name, label), color in zip(panel_traces, ("k", "tab:blue")):
            panel.plot(time, traces[name], color=color, linewidth=0.8, label=label)
        if len(panel_traces) > 1:
            panel.legend(fontsize=7, loc="best")
        panel.set_ylabel(f"{title} (V)", fontsize=8)
        panel.tick_params(labelsize=7)
        panel.grid(True, color="0.85")

    axes[-1].set_xlabel("time from EN (us)")
    axes[0].set_title(f"nerveless_rx with lna_wake, wakeup bench of signoff run at tt\n{RX_NETLIST},\n"
                      "lna_wake as its routed gate netlist", fontsize=8)
    axes[0].set_xlim(time[0], time[-1])
    figure.align_ylabels(axes)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description="Draw the datasheet curves at the five corners "
                                     "and the wake-up timing diagram.")
    parser.add_argument("--rf-runs", type=Path, default=RF_RUNS, help="folder of the rf runs, one CORNER/rf.raw each")
    parser.add_argument("--noise-runs", type=Path, default=NOISE_RUNS,
                        help="folder of the make curves runs, CORNER/spec/noise_sweep/CORNER/noise.raw")
    parser.add_argument("--out", type=Path, default=Path("doc/rf_corners.png"))
    parser.add_argument("--wakeup-raw", type=Path, default=WAKEUP_RAW, help="raw file of the wakeup bench at tt")
    parser.add_argument("--wakeup-out", type=Path, default=Path("doc/wakeup.png"))
    parser.add_argument("--only", choices=["corners", "wakeup"], help="draw one picture, not both")
    args = parser.parse_args(argv)

    try:
        curves = {}
        if args.only != "wakeup":
            for corner in CORNERS:
                f, gain, s11 = rf_curves(args.rf_runs / corner)
                f_noise, nf = nf_curve(args.noise_runs / corner / "spec" / "noise_sweep" / corner)
                curves[corner] = (f, gain, s11, f_noise, nf)
        if args.only != "corners":
            time, traces = wakeup_traces(args.wakeup_raw)
    except (OSError, ValueError) as error:
        print(f"doc/plots.py: {error}", file=sys.stderr)
        return 1

    if args.only != "wakeup":
        draw_corners(curves, args.out)
        print(f"wrote {args.out}")
    if args.only != "corners":
        draw_wakeup(time, traces, args.wakeup_out)
        print(f"wrote {args.wakeup_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
