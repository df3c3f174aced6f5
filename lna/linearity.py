"""Input compression point and IIP3 from the tone transients of runs/linearity_p1db.sp and
runs/linearity_im3.sp, and of the front end's runs/rx_p1db.sp and runs/rx_im3.sp.

``python3 -m lna.linearity post p1db|im3|rx_p1db|rx_im3`` reads the run folder named by
SIGNOFF_DIR and prints ``name = value`` lines. ``python3 -m lna.linearity record`` reads the
runs that ``make linearity`` (or ``make rx-linearity`` with ``--chain rx``) leaves and writes
the record and its plot.

Input power is the available power of each tone from the 50 ohm port, (EMF/2)^2 / (2 * 50),
with the EMF amplitude fitted from v(emf). The lna's gain is from EMF/2 to RFOUT. The front
end's output is the current in the switch load, i(vload), so its gain is a transconductance
from EMF/2, in dB re 1 S, and its small-signal figure is given in mS. Every amplitude comes
from a least-squares fit at the known frequencies over a window that holds a whole number of
periods of each of them.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from lna.mismatch import RunError, netlist_of
from lna.raw import find_plot, read_raw
from lna.rfchar import number, read_run, read_values, run_label, write_record

R_SOURCE = 50.0
COMPRESSION_DB = 1.0
# an IM3 slope further than this from 3 means a numerical floor or higher orders
SLOPE_TOLERANCE = 0.5
EMF_RESIDUAL = 1e-3
P1DB_SETTINGS = ("f1", "levels", "dwell_periods", "fit_periods")
IM3_SETTINGS = ("f1", "f2", "levels", "dwell", "window")
SHOWN_ON_FAILURE = ("small_signal_gain_db", "small_signal_gm_ms", "im3_slope")
BENCHES = {"input_p1db_dbm": "p1db", "small_signal_gain_db": "p1db", "small_signal_gm_ms": "p1db",
           "iip3_dbm": "im3", "im3_slope": "im3"}


@dataclass(frozen=True)
class Chain:
    p1db: str
    im3: str
    output: str
    small_signal: str
    gain_label: str
    tone_label: str
    notes: tuple = ()
    # largest change over the second half of a level's dwell, from a window half a dwell before
    # the fitted one: gain of the compression sweep, and IIP3 of each two-tone level
    settled_gain_db: float | None = None
    settled_iip3_db: float | None = None

    @property
    def columns(self):
        return ["corner", "input_p1db_dbm", "iip3_dbm", "im3_slope", self.small_signal, "netlist", "run"]

    def kind(self, bench):
        return {self.p1db: "p1db", self.im3: "im3"}[bench]


CHAINS = {
    "lna": Chain("p1db", "im3", "v(rfout)", "small_signal_gain_db", "gain from EMF/2 to RFOUT (dB)",
                 "output tone (dBV, peak)"),
    "rx": Chain("rx_p1db", "rx_im3", "i(vload)", "small_signal_gm_ms",
                "load current over EMF/2 (dB re 1 S)", "load current tone (dBA, peak)",
                ("output: the current in the switch load (ammeter vload), so every level is a current",
                 "small_signal_gm_ms: load current over EMF/2 at the lowest level of the compression sweep",
                 "settling: every level's gain, and every two-tone level's IIP3, is read again half a dwell "
                 "earlier and must agree within 0.05 dB and 0.25 dB"),
          settled_gain_db=0.05, settled_iip3_db=0.25),
}
CHAIN_OF = {bench: chain for chain in CHAINS.values() for bench in (chain.p1db, chain.im3)}


def tone_fit(t, v, t_start, t_stop, frequencies, points_per_period=64):
    """Peak amplitude of each frequency in v over [t_start, t_stop], and the rms residual.

    ngspice steps are not uniform, so the trace is resampled by a cubic spline on a uniform
    grid first. The fit holds a constant and a quadratic drift besides the tones.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and signal differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or signal holds NaN or infinity")
    if frequencies.size == 0 or np.any(frequencies <= 0):
        raise ValueError("tone frequencies must be positive")
    if not t_start < t_stop:
        raise ValueError("empty fit window")
    if t.size < 4 or t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"fit window {t_start:g} to {t_stop:g} s is outside the data")
    for frequency in frequencies:
        periods = (t_stop - t_start) * frequency
        if periods < 1 or abs(periods - round(periods)) > 1e-3:
            raise ValueError(f"fit window holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")

    keep = np.concatenate(([True], np.diff(t) > 0))
    t, v = t[keep], v[keep]
    if np.any(np.diff(t) < 0):
        raise ValueError("time goes backwards")
    top = frequencies.max()
    periods = (t_stop - t_start) * top
    if np.count_nonzero((t >= t_start) & (t <= t_stop)) < 4 * periods:
        raise ValueError("fewer than four samples per period in the fit window")

    count = int(np.ceil(periods * points_per_period)) + 1
    grid = np.linspace(t_start, t_stop, count)
    sample = CubicSpline(t, v)(grid)

    columns = []
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * (grid - t_start)
        columns += [np.cos(phase), np.sin(phase)]
    ramp = (grid - grid.mean()) / (t_stop - t_start)
    columns += [np.ones_like(grid), ramp, ramp**2]
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, sample, rcond=None)
    residual = float(np.sqrt(np.mean((sample - matrix @ solution) ** 2)))
    amplitudes = np.hypot(solution[0:2 * frequencies.size:2], solution[1:2 * frequencies.size:2])
    return amplitudes, residual


def available_dbm(emf_amplitude):
    """Available power in dBm of a 50 ohm port driven by a sine of this EMF amplitude."""
    emf_amplitude = np.asarray(emf_amplitude, dtype=float)
    if np.any(emf_amplitude <= 0):
        raise ValueError("no tone in the emf")
    return 10 * np.log10((emf_amplitude / 2) ** 2 / (2 * R_SOURCE) / 1e-3)


def compression_point(pin_dbm, gain_db, drop_db=COMPRESSION_DB):
    """Input power where the gain first falls drop_db below its value at the lowest level,
    interpolated between levels, and that small-signal gain."""
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if pin_dbm.size < 2 or pin_dbm.shape != gain_db.shape:
        raise ValueError("need two or more levels of input power and gain")
    if np.any(np.diff(pin_dbm) <= 0):
        raise ValueError("input power does not rise from level to level")
    small_signal = float(gain_db[0])
    target = small_signal - drop_db
    below = np.nonzero(gain_db <= target)[0]
    if below.size == 0:
        raise ValueError(f"gain stays within {drop_db:g} dB of {small_signal:.2f} dB "
                         f"up to {pin_dbm[-1]:.1f} dBm")
    k = below[0]
    p0, p1, g0, g1 = pin_dbm[k - 1], pin_dbm[k], gain_db[k - 1], gain_db[k]
    return float(p0 + (target - g0) * (p1 - p0) / (g1 - g0)), small_signal


def intercept(pin_dbm, fundamental_db, im3_db):
    """IIP3 at each level, Pin + (P_fund - P_im3)/2, and the least-squares slope of IM3
    against Pin. The record takes the mean over the levels, which is where lines of slope 1
    and 3 fitted through the tones and the products meet."""
    pin_dbm, fundamental_db, im3_db = (np.asarray(values, dtype=float) for values in (pin_dbm, fundamental_db, im3_db))
    if pin_dbm.size < 2 or not pin_dbm.shape == fundamental_db.shape == im3_db.shape:
        raise ValueError("need two or more two-tone levels")
    if np.any(np.diff(pin_dbm) <= 0):
        raise ValueError("two-tone input power does not rise from level to level")
    slope = float(np.polyfit(pin_dbm, im3_db, 1)[0])
    return pin_dbm + (fundamental_db - im3_db) / 2, slope


@dataclass
class Result:
    pin_dbm: np.ndarray = None
    gain_db: np.ndarray = None
    small_signal_gain_db: float = math.nan
    input_p1db_dbm: float = math.nan
    two_tone_dbm: np.ndarray = None
    fundamental_dbv: np.ndarray = None
    im3_dbv: np.ndarray = None
    iip3_levels_dbm: np.ndarray = None
    iip3_dbm: float = math.nan
    im3_slope: float = math.nan
    failures: dict = field(default_factory=dict)


def fitted(time, trace, window, frequencies, name):
    amplitudes, residual = tone_fit(time, trace, *window, frequencies)
    if name == "v(emf)" and residual > EMF_RESIDUAL * amplitudes.sum():
        raise ValueError(f"v(emf) is not a clean tone from {window[0]:g} to {window[1]:g} s, "
                         "so the fit windows do not follow the deck's schedule")
    return amplitudes


def traces(folder, name, settings, output="v(rfout)"):
    folder = Path(folder)
    values = read_values(folder / f"{name}.txt", settings)
    plot = find_plot(read_raw(folder / f"{name}.raw"), ["time", output, "v(emf)"])
    return values, np.asarray(plot.vectors["time"]).real, plot.vectors["v(emf)"], plot.vectors[output]


def tone_gain(time, emf, out, window, f1, output):
    """(available input power in dBm, gain from EMF/2 in dB) of one level."""
    emf_amplitude = fitted(time, emf, window, [f1], "v(emf)")[0]
    out_amplitude = fitted(time, out, window, [f1], output)[0]
    if out_amplitude == 0:
        raise ValueError("no tone at the output")
    return float(available_dbm(emf_amplitude)), float(20 * np.log10(out_amplitude / (emf_amplitude / 2)))


def analyse_p1db(folder, result: Result, bench="p1db"):
    chain = CHAIN_OF[bench]
    output = chain.output
    settings, time, emf, out = traces(folder, bench, P1DB_SETTINGS, output)
    f1 = settings["f1"]
    dwell = settings["dwell_periods"] / f1
    pin, gain = [], []
    for level in range(int(settings["levels"])):
        stop = (level + 1) * dwell
        window = (stop - settings["fit_periods"] / f1, stop)
        power, level_gain = tone_gain(time, emf, out, window, f1, output)
        if chain.settled_gain_db is not None:
            half = round(settings["dwell_periods"] / 2) / f1
            early = tone_gain(time, emf, out, (window[0] - half, window[1] - half), f1, output)[1]
            if abs(level_gain - early) > chain.settled_gain_db:
                raise ValueError(f"the level at {power:.1f} dBm has not settled: its gain moves by "
                                 f"{level_gain - early:+.3f} dB over the last half of its dwell")
        pin.append(power)
        gain.append(level_gain)
    result.pin_dbm, result.gain_db = np.array(pin), np.array(gain)
    result.small_signal_gain_db = float(gain[0])
    result.input_p1db_dbm, _ = compression_point(pin, gain)


def two_tone_level(time, emf, out, window, f1, f2, output):
    """(available power of each tone in dBm, mean tone and larger product in dB) of one level."""
    power = np.mean(available_dbm(fitted(time, emf, window, [f1, f2], "v(emf)")))
    amplitudes = fitted(time, out, window, [f1, f2, 2 * f1 - f2, 2 * f2 - f1], output)
    if np.any(amplitudes == 0):
        raise ValueError("a tone or product is missing at the output")
    return power, np.mean(20 * np.log10(amplitudes[:2])), 20 * np.log10(amplitudes[2:].max())


def analyse_im3(folder, result: Result, bench="im3"):
    chain = CHAIN_OF[bench]
    output = chain.output
    settings, time, emf, out = traces(folder, bench, IM3_SETTINGS, output)
    f1, f2 = settings["f1"], settings["f2"]
    pin, fundamental, im3 = [], [], []
    for level in range(int(settings["levels"])):
        stop = (level + 1) * settings["dwell"]
        window = (stop - settings["window"], stop)
        power, tone, product = two_tone_level(time, emf, out, window, f1, f2, output)
        if chain.settled_iip3_db is not None:
            half = settings["dwell"] / 2
            _, early_tone, early_product = two_tone_level(time, emf, out, (window[0] - half, window[1] - half),
                                                          f1, f2, output)
            moved = ((tone - product) - (early_tone - early_product)) / 2
            if abs(moved) > chain.settled_iip3_db:
                raise ValueError(f"the two-tone level at {power:.1f} dBm has not settled: its IIP3 moves by "
                                 f"{moved:+.2f} dB over the last half of its dwell")
        pin.append(power)
        fundamental.append(tone)
        im3.append(product)
    result.two_tone_dbm, result.fundamental_dbv, result.im3_dbv = map(np.array, (pin, fundamental, im3))
    result.iip3_levels_dbm, result.im3_slope = intercept(pin, fundamental, im3)
    result.iip3_dbm = float(np.mean(result.iip3_levels_dbm))
    segments = np.diff(im3) / np.diff(pin)
    if np.any(np.abs(np.append(segments, result.im3_slope) - 3) > SLOPE_TOLERANCE):
        steps = ", ".join(f"{slope:.2f}" for slope in segments)
        raise ValueError(f"IM3 slope {result.im3_slope:.2f} from {pin[0]:.1f} to {pin[-1]:.1f} dBm "
                         f"({steps} between levels), not 3")


ANALYSES = {"p1db": analyse_p1db, "im3": analyse_im3}


def figures(result: Result, chain: Chain = CHAINS["lna"]) -> dict:
    small_signal = result.small_signal_gain_db
    if chain.small_signal == "small_signal_gm_ms":
        small_signal = 1e3 * 10 ** (small_signal / 20)
    return {chain.small_signal: small_signal, "input_p1db_dbm": result.input_p1db_dbm,
            "iip3_dbm": result.iip3_dbm, "im3_slope": result.im3_slope}


def post(bench, folder) -> int:
    result = Result()
    chain = CHAIN_OF[bench]
    kind = chain.kind(bench)
    try:
        ANALYSES[kind](folder, result, bench)
        failure = ""
    except (OSError, ValueError) as error:
        failure = str(error)
    for name, value in figures(result, chain).items():
        if BENCHES[name] == kind and math.isfinite(value):
            print(f"{name} = {value:.6g}")
    if failure:
        print(f"lna.linearity {bench}: {failure}", file=sys.stderr)
        return 1
    return 0


def plot(results: dict, path, chain: Chain = CHAINS["lna"]):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.8, 3.6), dpi=90)
    for (corner, result), colour in zip(results.items(), ["C0", "C3", "C2", "C1", "C4"]):
        if result.pin_dbm is not None:
            left.plot(result.pin_dbm, result.gain_db, "o-", color=colour, markersize=3, label=corner)
            if math.isfinite(result.input_p1db_dbm):
                left.plot(result.input_p1db_dbm, result.small_signal_gain_db - COMPRESSION_DB, "kx", markersize=8)
                left.annotate(f"{result.input_p1db_dbm:.1f} dBm", (result.input_p1db_dbm, result.small_signal_gain_db - 1),
                              textcoords="offset points", xytext=(-60, -4), fontsize=7, color=colour)
        if result.two_tone_dbm is not None:
            pin = result.two_tone_dbm
            right.plot(pin, result.fundamental_dbv, "o", color=colour, markersize=4, label=corner)
            right.plot(pin, result.im3_dbv, "s", color=colour, markersize=4)
            if math.isfinite(result.iip3_dbm):
                span = np.array([pin[0] - 5, result.iip3_dbm])
                fundamental = np.mean(result.fundamental_dbv - pin) + span
                im3 = np.mean(result.im3_dbv - 3 * pin) + 3 * span
                right.plot(span, fundamental, "-", color=colour, linewidth=0.8)
                right.plot(span, im3, "--", color=colour, linewidth=0.8)
    left.set_xlabel("available input power (dBm)")
    left.set_ylabel(chain.gain_label)
    left.set_title("compression at 2.44 GHz, x = P1dB", fontsize=9)
    left.grid(True, linewidth=0.3)
    left.legend(fontsize=7)
    right.set_xlabel("available power of each tone (dBm)")
    right.set_ylabel(chain.tone_label)
    right.set_title("tones (o) at 2.44 and 2.45 GHz, IM3 (s) at 2.43 and 2.46 GHz", fontsize=9)
    right.grid(True, linewidth=0.3)
    right.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def netlist_named(run):
    """Every netlist that signoff sim listed for the run, as in 'extracted core, schematic match,
    coupling, divider, gm_array and gm_coupling'; empty when the run left none."""
    try:
        return netlist_of(run.folder)
    except RunError:
        return ""


def record(args) -> int:
    chain = CHAINS[args.chain]
    rows, results, failed = [], {}, False
    for corner in args.corners.split():
        result = Result()
        labels, netlists = [], []
        for kind, bench in (("p1db", chain.p1db), ("im3", chain.im3)):
            run = read_run(args.runs, bench, corner)
            labels.append(run_label(run, args.root))
            netlists.append(run.netlist if args.chain == "lna" else netlist_named(run))
            try:
                if run.failure:
                    raise ValueError(run.failure)
                ANALYSES[kind](run.files, result, bench)
            except (OSError, ValueError) as error:
                result.failures[kind] = str(error)
            print(f"linearity {corner}: {bench} run {run.seconds or 0:.0f} s")
        results[corner] = result

        row = {"corner": corner, "netlist": next((netlist for netlist in netlists if netlist), ""), "run": " ".join(labels)}
        for name, value in figures(result, chain).items():
            kind = BENCHES[name]
            if math.isfinite(value) and (kind not in result.failures or name in SHOWN_ON_FAILURE):
                row[name] = number(value)
            else:
                row[name] = f"failed: {result.failures.get(kind, 'not measured')}"
        failed |= bool(result.failures)
        rows.append(row)
        print(f"linearity {corner}: " + ", ".join(f"{name} {row[name]}" for name in figures(result, chain)))

    write_record(args.csv, "lna/linearity.py", args.command, chain.columns, rows, chain.notes)
    plot(results, args.png, chain)
    return 1 if failed else 0


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["post"]:
        folder = os.environ.get("SIGNOFF_DIR")
        if len(argv) != 2 or argv[1] not in CHAIN_OF or not folder:
            print("usage: SIGNOFF_DIR=FOLDER python3 -m lna.linearity post {p1db|im3|rx_p1db|rx_im3}", file=sys.stderr)
            return 1
        return post(argv[1], Path(folder))
    parser = argparse.ArgumentParser(prog="python3 -m lna.linearity")
    parser.add_argument("mode", choices=["record"])
    parser.add_argument("--runs", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--csv", required=True)
    parser.add_argument("--png", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--root", default=".")
    parser.add_argument("--chain", choices=sorted(CHAINS), default="lna",
                        help="lna: p1db and im3 runs at RFOUT; rx: rx_p1db and rx_im3 runs at the switch load")
    return record(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
