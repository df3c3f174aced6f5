"""Figures from the raw files of an ngspice bench, run as ``python3 -m lna.post BENCH``.

The files are read from the run folder named by SIGNOFF_DIR. Every figure is
printed as one ``name = value`` line. When an input is missing, garbled, holds
NaN or does not cover the frequency or time asked for, a message is written to
stderr, nothing is printed on stdout and the exit status is 1.

The port is the source vemf in series with 50 ohm into rfin. ngspice gives the
branch current i(vemf) flowing into the + terminal, so -i(vemf) is the current
into the DUT. The rf figures are only taken when v(rfin) and -i(vemf) satisfy
the ideal 50 ohm source resistor at every point, which rejects a swapped input
and output as well as a reversed current.

======  ===================  ======================================  ==============
Bench   File                 Vectors                                 Figures
======  ===================  ======================================  ==============
rf      rf.raw (AC)          frequency, v(rfin), v(rfout), v(emf),   gain_db,
                             i(vemf)                                 s11_max_db,
                                                                     match_q
noise   noise.raw (noise)    frequency, onoise_spectrum              nf_db
        noise.raw (AC)       frequency, v(rfout), v(emf)
tran    tran.raw (tran)      time, v(rfout), v(emf)                  gain_db
        tran.txt             t_start, t_stop, f0
======  ===================  ======================================  ==============

The front end's benches read the switch load's ammeter vload:

========  =====================  ======================================  ==============
Bench     File                   Vectors                                 Figures
========  =====================  ======================================  ==============
rx_rf     rx_rf.raw (AC)         frequency, v(rfin), v(xdut.rfout),      rx_gm_ms,
                                 v(emf), i(vemf), i(vload)               gm_ms,
                                                                         lna_gain_db,
                                                                         s11_max_db
          rx_zin.raw (AC)        frequency, v(rfin), v(emf), i(vemf)     zin_re_min_ohm,
                                                                         zin_re_min_hz
rx_noise  rx_noise.raw (noise)   frequency, onoise_spectrum,             nf_db,
                                 onoise_n.* (poly resistors)             poly_noise_pct
          rx_noise.raw (AC)      frequency, v(iload), v(emf)
wakeup    wakeup_tone.raw        time, v(xdut.rfout), i(vload), v(emf)   gain_db,
          (tran)                                                         rx_gm_ms
          tran.txt               t_start, t_stop, f0
========  =====================  ======================================  ==============

Gain and noise figure are taken at 2.44 GHz and S11 over 2.400 to 2.4835 GHz.
The noise figure uses T0 = 290 K and the 50 ohm source, which must be made
noiseless in the deck (noisy=0). tran.txt holds one ``name = value`` line for
each of t_start and t_stop (s) and f0 (Hz), in plain floats without SPICE
suffixes, for example from ``echo "t_start = 20e-9" > tran.txt`` in the control
section. The tran gain is taken from half the fitted EMF amplitude to the
fitted output amplitude.

rx_gm_ms is the load current over half the EMF and gm_ms the load current over
V(xdut.rfout), the transconductor's input, both in mS at 2.44 GHz. lna_gain_db
is the gain from half the EMF to RFOUT with the transconductor as its load.
zin_re_min_ohm is the least real part of the impedance into RFIN over 1 MHz to
40 GHz, and zin_re_min_hz the frequency of that point. Only the source resistor
is checked on that sweep, because a negative real part, which check_port
rejects, is what it looks for. In rx_noise the load current is turned into
v(iload) by a 1 ohm current-controlled source. The deck also writes the output
noise density of chosen poly resistors (the onoise_n.* vectors), and
poly_noise_pct is their share of the output noise at 2.44 GHz. A run that
writes none of them, or in which all read zero, fails, because that is how a
broken noise analysis (under KLU, for one) shows. In wakeup, gain_db is the
tone's gain from half the EMF to RFOUT and rx_gm_ms the fitted load current
over half the EMF, both with the drift term of the tran fit.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from lna import rf
from lna.raw import find_plot, read_raw

F0 = 2.44e9
BAND = (2.400e9, 2.4835e9)
R_SOURCE = 50.0
T0 = 290.0
WIDE = (1e6, 40e9)


def bench_rf(folder: Path) -> dict:
    plot = find_plot(read_raw(folder / "rf.raw"), ["frequency", "v(rfin)", "v(rfout)", "v(emf)", "i(vemf)"])
    vectors = plot.vectors
    f = rf.axis(vectors["frequency"])
    v_emf = vectors["v(emf)"]
    v_port = vectors["v(rfin)"]
    i_port = -vectors["i(vemf)"]

    rf.check_port(v_emf, v_port, i_port, R_SOURCE)
    return {
        "gain_db": rf.gain_db(f, vectors["v(rfout)"], v_emf, F0),
        "s11_max_db": rf.s11_max_db(f, v_port / i_port, *BAND, z0=R_SOURCE),
        "match_q": rf.loaded_q(f, v_port / i_port, F0, z0=R_SOURCE),
    }


def bench_noise(folder: Path) -> dict:
    plots = read_raw(folder / "noise.raw")
    noise = find_plot(plots, ["frequency", "onoise_spectrum"])
    ac = find_plot(plots, ["frequency", "v(rfout)", "v(emf)"])

    # ngspice 45 writes onoise_spectrum in V/sqrt(Hz) (50 ohm at 290 K reads 8.95e-10), so it is squared
    density = np.asarray(noise.vectors["onoise_spectrum"], dtype=float)
    if np.any(density < 0):
        raise ValueError("negative onoise_spectrum")
    psd = density**2
    psd_f0 = rf.value_at(noise.vectors["frequency"], psd, F0, "output noise")

    v_emf = ac.vectors["v(emf)"]
    if np.any(v_emf == 0):
        raise ValueError("v(emf) is zero")
    gain = np.abs(ac.vectors["v(rfout)"] / v_emf)
    gain_f0 = rf.value_at(ac.vectors["frequency"], gain, F0, "emf to output gain")
    return {"nf_db": rf.nf_db(psd_f0, gain_f0, R_SOURCE, T0)}


def bench_tran(folder: Path) -> dict:
    settings = read_settings(folder / "tran.txt", ["t_start", "t_stop", "f0"])
    plot = find_plot(read_raw(folder / "tran.raw"), ["time", "v(rfout)", "v(emf)"])
    time = rf.axis(plot.vectors["time"], "time")
    window = (settings["t_start"], settings["t_stop"], settings["f0"])

    emf = rf.tone_amplitude(time, plot.vectors["v(emf)"], *window, drift=True)
    if emf == 0:
        raise ValueError("no tone in v(emf)")
    return {"gain_db": rf.tone_gain_db(time, plot.vectors["v(rfout)"], *window, emf / 2, drift=True)}


def bench_wakeup(folder: Path) -> dict:
    settings = read_settings(folder / "tran.txt", ["t_start", "t_stop", "f0"])
    plot = find_plot(read_raw(folder / "wakeup_tone.raw"), ["time", "v(xdut.rfout)", "i(vload)", "v(emf)"])
    time = rf.axis(plot.vectors["time"], "time")
    window = (settings["t_start"], settings["t_stop"], settings["f0"])

    emf = rf.tone_amplitude(time, plot.vectors["v(emf)"], *window, drift=True)
    if emf == 0:
        raise ValueError("no tone in v(emf)")
    load = rf.tone_amplitude(time, plot.vectors["i(vload)"], *window, drift=True)
    if load == 0:
        raise ValueError("no tone in the load current")
    return {"gain_db": rf.tone_gain_db(time, plot.vectors["v(xdut.rfout)"], *window, emf / 2, drift=True),
            "rx_gm_ms": 1e3 * load / (emf / 2)}


def bench_rx_rf(folder: Path) -> dict:
    plot = find_plot(read_raw(folder / "rx_rf.raw"),
                     ["frequency", "v(rfin)", "v(xdut.rfout)", "v(emf)", "i(vemf)", "i(vload)"])
    vectors = plot.vectors
    f = rf.axis(vectors["frequency"])
    v_emf = vectors["v(emf)"]
    v_port = vectors["v(rfin)"]
    i_port = -vectors["i(vemf)"]
    v_in = vectors["v(xdut.rfout)"]
    i_load = np.abs(vectors["i(vload)"])
    rf.check_port(v_emf, v_port, i_port, R_SOURCE)
    if np.any(v_in == 0):
        raise ValueError("v(xdut.rfout) is zero")

    wide = find_plot(read_raw(folder / "rx_zin.raw"), ["frequency", "v(rfin)", "v(emf)", "i(vemf)"]).vectors
    f_wide = rf.axis(wide["frequency"])
    rf.check_source(wide["v(emf)"], wide["v(rfin)"], -wide["i(vemf)"], R_SOURCE)
    resistance, frequency = rf.least_resistance(f_wide, wide["v(rfin)"] / -wide["i(vemf)"], *WIDE)

    return {
        "rx_gm_ms": 1e3 * rf.value_at(f, i_load / (np.abs(v_emf) / 2), F0, "load current over half the emf"),
        "gm_ms": 1e3 * rf.value_at(f, i_load / np.abs(v_in), F0, "load current over the input"),
        "lna_gain_db": rf.gain_db(f, v_in, v_emf, F0),
        "s11_max_db": rf.s11_max_db(f, v_port / i_port, *BAND, z0=R_SOURCE),
        "zin_re_min_ohm": resistance,
        "zin_re_min_hz": frequency,
    }


def bench_rx_noise(folder: Path) -> dict:
    plots = read_raw(folder / "rx_noise.raw")
    noise = find_plot(plots, ["frequency", "onoise_spectrum"])
    ac = find_plot(plots, ["frequency", "v(iload)", "v(emf)"])

    # densities in V/sqrt(Hz), as in bench_noise
    densities = {name: np.asarray(vector, dtype=float) for name, vector in noise.vectors.items()
                 if name.startswith("onoise_")}
    if any(np.any(density < 0) for density in densities.values()):
        raise ValueError("negative output noise density")
    f_noise = noise.vectors["frequency"]
    psd_f0 = rf.value_at(f_noise, densities.pop("onoise_spectrum") ** 2, F0, "output noise")
    poly = [name for name in densities if name.startswith("onoise_n.")]
    if not poly:
        raise ValueError("no poly resistor noise (onoise_n.*) in rx_noise.raw")
    poly_f0 = sum(rf.value_at(f_noise, densities[name] ** 2, F0, name) for name in poly)
    if not poly_f0 > 0:
        raise ValueError("the poly resistors add no noise, so the noise analysis lost them")
    if not psd_f0 > 0:
        raise ValueError("zero output noise")

    v_emf = ac.vectors["v(emf)"]
    if np.any(v_emf == 0):
        raise ValueError("v(emf) is zero")
    gain = np.abs(ac.vectors["v(iload)"] / v_emf)
    gain_f0 = rf.value_at(ac.vectors["frequency"], gain, F0, "emf to load current")
    return {"nf_db": rf.nf_db(psd_f0, gain_f0, R_SOURCE, T0), "poly_noise_pct": 100 * poly_f0 / psd_f0}


def read_settings(path: Path, names) -> dict:
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    settings = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, equals, value = line.partition("=")
        key = key.strip()
        if not equals or key not in names or key in settings:
            raise ValueError(f"{path}:{number}: unexpected line {line!r}")
        try:
            settings[key] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {value.strip()!r} is not a number") from None
        if not math.isfinite(settings[key]):
            raise ValueError(f"{path}:{number}: {key} is not finite")
    missing = [name for name in names if name not in settings]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return settings


BENCHES = {"rf": bench_rf, "noise": bench_noise, "tran": bench_tran, "wakeup": bench_wakeup,
           "rx_rf": bench_rx_rf, "rx_noise": bench_rx_noise}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m lna.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 1
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"lna.post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        figures = BENCHES[bench](Path(folder))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite")
    except (OSError, ValueError) as error:
        print(f"lna.post {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
