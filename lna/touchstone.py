"""Touchstone files of the whole LNA from the two ac runs of runs/touchstone.sp.

Port 1 is the source vemf1 in series with rport1 into RFIN, port 2 the source vemf2 in series
with rport2 and the ideal cport2 into RFOUT. The first plot is driven at port 1 and the second
at port 2. Port voltages are taken at RFIN and RFOUT, and the current into each port is minus
the branch current of its source, so the S-parameters are those of the LNA at its own pins
whatever the termination holds.
"""

import argparse
import datetime
import os
import sys
from pathlib import Path

import numpy as np

from lna import rf
from lna.raw import find_plot, read_raw
from lna.rfchar import BAND, read_run

Z0 = 50.0
VECTORS = ["frequency", "v(rfin)", "v(rfout)", "v(emf1)", "v(emf2)", "i(vemf1)", "i(vemf2)"]


def waves(v, i, z0=Z0):
    """Incident and reflected power waves of a port with current i flowing into it."""
    v, i = np.asarray(v, dtype=complex), np.asarray(i, dtype=complex)
    scale = 2 * np.sqrt(z0)
    return (v + z0 * i) / scale, (v - z0 * i) / scale


def s_parameters(first, second, z0=Z0):
    """S (frequency x 2 x 2) from two independent excitations, each (v1, i1, v2, i2) with the
    currents flowing into the ports."""
    incident = np.empty((len(first[0]), 2, 2), dtype=complex)
    reflected = np.empty_like(incident)
    for column, (v1, i1, v2, i2) in enumerate((first, second)):
        incident[:, 0, column], reflected[:, 0, column] = waves(v1, i1, z0)
        incident[:, 1, column], reflected[:, 1, column] = waves(v2, i2, z0)
    if not np.all(np.isfinite(incident)) or not np.all(np.isfinite(reflected)):
        raise ValueError("port voltages or currents hold NaN or infinity")
    if np.any(np.abs(np.linalg.det(incident)) < 1e-12 * np.max(np.abs(incident)) ** 2):
        raise ValueError("the two excitations are not independent")
    return reflected @ np.linalg.inv(incident)


def read_drives(path):
    """Frequency and the two excitations of touchstone.raw, port 1 drive first."""
    plots = [find_plot([plot], VECTORS) for plot in read_raw(path) if "frequency" in plot.vectors]
    if len(plots) != 2:
        raise ValueError(f"{path}: {len(plots)} ac plots, two expected")
    frequency = rf.axis(plots[0].vectors["frequency"])
    if not np.array_equal(frequency, rf.axis(plots[1].vectors["frequency"])):
        raise ValueError(f"{path}: the two ac plots have different frequencies")

    drives = []
    for port, plot in enumerate(plots, 1):
        vectors = plot.vectors
        driven, quiet = (vectors["v(emf1)"], vectors["v(emf2)"]) if port == 1 else (vectors["v(emf2)"], vectors["v(emf1)"])
        if np.any(driven == 0) or np.any(quiet != 0):
            raise ValueError(f"{path}: plot {port} is not driven at port {port} alone")
        drives.append((vectors["v(rfin)"], -vectors["i(vemf1)"], vectors["v(rfout)"], -vectors["i(vemf2)"]))
    rf.check_port(plots[0].vectors["v(emf1)"], drives[0][0], drives[0][1], Z0)
    return frequency, drives


def network(folder, name):
    import skrf

    frequency, (first, second) = read_drives(Path(folder) / "touchstone.raw")
    s = s_parameters(first, second)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0, name=name)


def corner_line(folder):
    """Process, supply and temperature from the title line signoff gives the run's deck."""
    deck = Path(folder) / "run.sp"
    first = deck.read_text(errors="replace").splitlines()[0] if deck.is_file() else ""
    return first.lstrip("* ").removeprefix("run at ").strip() or "not stated in run.sp"


def write(args) -> int:
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = False
    for corner in args.corners.split():
        run = read_run(args.runs, "touchstone", corner)
        name = f"nerveless_lna_{corner}"
        path = out / f"{name}.s2p"
        path.unlink(missing_ok=True)
        try:
            if run.failure:
                raise ValueError(run.failure)
            lna = network(run.files, name)
        except (OSError, ValueError) as error:
            failed = True
            print(f"touchstone {corner}: failed, {error}")
            continue
        lna.comments = "\n".join([
            f" nerveless_lna at corner {corner} ({corner_line(run.files)})",
            f" netlist: {run.netlist}",
            f" port 1 RFIN, reference impedance {Z0:g} ohm",
            f" port 2 RFOUT, reference impedance {Z0:g} ohm",
            " S-parameters of the LNA alone, without the mixer load on RFOUT",
            " bias: VDD of the corner, IBIAS 1 uA sourced from VDD, no dc load on RFOUT"
            " (port 2 is coupled through an ideal 1 uF)",
            f" generator: lna/touchstone.py, command: {args.command}, date: {datetime.date.today().isoformat()}",
        ])
        lna.write_touchstone(str(path), skrf_comment=False, form="ri")

        words = ", ".join(f"{figure} {value:.2f}" for figure, value in figures(lna).items())
        print(f"touchstone {corner}: {words}, {run.seconds or 0:.0f} s, {path}")
    return 1 if failed else 0


def figures(lna) -> dict:
    """S21 at 2.44 GHz and the worst in-band S11, S22 and S12, in dB."""
    f = lna.f
    s_db = 20 * np.log10(np.maximum(np.abs(lna.s), 1e-15))
    worst = {}
    for name, (row, column) in (("s11_max_db", (0, 0)), ("s22_max_db", (1, 1)), ("s12_max_db", (0, 1))):
        edges = [rf.value_at(f, s_db[:, row, column], edge, name) for edge in BAND]
        inside = s_db[(f >= BAND[0]) & (f <= BAND[1]), row, column]
        worst[name] = float(max(edges + list(inside)))
    return {"s21_db": rf.value_at(f, s_db[:, 1, 0], 2.44e9, "S21"), **worst}


def post(folder) -> int:
    try:
        values = figures(network(folder, "nerveless_lna"))
    except (OSError, ValueError) as error:
        print(f"lna.touchstone: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["post"]:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("lna.touchstone post: SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        return post(Path(folder))
    parser = argparse.ArgumentParser(prog="python3 -m lna.touchstone")
    parser.add_argument("--runs", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--command", required=True)
    return write(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
