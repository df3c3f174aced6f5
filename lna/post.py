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

Gain and noise figure are taken at 2.44 GHz and S11 over 2.400 to 2.4835 GHz.
The noise figure uses T0 = 290 K and the 50 ohm source, which must be made
noiseless in the deck (noisy=0). tran.txt holds one ``name = value`` line for
each of t_start and t_stop (s) and f0 (Hz), in plain floats without SPICE
suffixes, for example from ``echo "t_start = 20e-9" > tran.txt`` in the control
section. The tran gain is taken from half the fitted EMF amplitude to the
fitted output amplitude.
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


BENCHES = {"rf": bench_rf, "noise": bench_noise, "tran": bench_tran}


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
