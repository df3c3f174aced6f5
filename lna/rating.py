"""Input power rating: the largest available power at RFIN that keeps every lv MOS device of the
IP within its rated voltage, awake and asleep, from the rating runs of runs/rfchar.toml.

`make rating` runs ``signoff sim`` once a corner into RUNS/rating.CORNER, every point of the
asleep and pin_dbm grid in a folder of its own, and leaves the exit status, the log and the run
time beside it in rating.CORNER.rc, .log and .seconds.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lna.raw import find_plot, read_raw
from lna.rfchar import EXTRACTED, SCHEMATIC, number, read_values, run_label, write_record
from lna.worst import pick_worst

RATED_V = 1.5
RATED_NOTE = ("rated voltage: 1.5 V across any two terminals of an lv MOS device, the maximum "
              "drain-source voltage given in the header of the kit's lv MOS corner models")
R_SOURCE = 50.0

# top-level nets that share an lv MOS device, with the devices that join them
PAIRS = {
    ("g", "rfout"): "main inverter",
    ("g", "vss"): "main nmos, gate shunt, bypass nmos",
    ("g", "vdd"): "main pmos, bypass pmos",
    ("g", "nw"): "main pmos",
    ("g", "ref"): "bypass transmission gate",
    ("rfout", "vss"): "main nmos",
    ("rfout", "vdd"): "main pmos",
    ("rfout", "nw"): "main pmos",
    ("outr", "ref"): "replica inverter",
    ("outr", "vss"): "replica nmos, error amplifier input",
    ("outr", "vdd"): "replica pmos",
    ("outr", "nw"): "replica pmos",
    ("ref", "vss"): "replica nmos, error amplifier input, bypass nmos",
    ("ref", "vdd"): "replica pmos, bypass pmos",
    ("ref", "nw"): "replica pmos",
    ("nw", "vdd"): "array pmos, well switch, second stage",
    ("nw", "vss"): "second stage sink",
    ("vdd", "vss"): "enable pull-downs, divider header",
}
NETS = ("g", "ref", "rfout", "outr", "nw", "vdd")
STATES = {"awake": 0, "asleep": 1}
POINT = re.compile(r"^(?P<corner>\w+?)_asleep_(?P<asleep>[01])(\.0*)?_pin_dbm_(?P<pin>-?\d+(\.\d*)?)$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
COLUMNS = ["corner", "state", "pin_max_dbm", "limiting_pair", "pin_below_dbm", "vmax_below_v",
           "pin_above_dbm", "vmax_above_v", "netlist", "run"]
PIN_TOLERANCE_DB = 0.05


def pair_name(pair) -> str:
    return f"{pair[0]}_{pair[1]}"


def figure_name(pair) -> str:
    return f"{pair_name(pair)}_mv"


def available_dbm(emf_peak) -> float:
    return 10 * math.log10((emf_peak / 2) ** 2 / (2 * R_SOURCE) / 1e-3)


# one grid point, as the post step of the deck

def pair_maxima(time, voltages, t_start, t_stop) -> dict:
    """Largest |V(a) - V(b)| in volts over the window, for every pair of PAIRS; vss is 0 V."""
    window = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(window) < 64:
        raise ValueError(f"{np.count_nonzero(window)} points between {t_start:g} s and {t_stop:g} s")
    found = {}
    for pair in PAIRS:
        a, b = (voltages[net][window] if net != "vss" else 0.0 for net in pair)
        difference = np.abs(a - b)
        if not np.all(np.isfinite(difference)):
            raise ValueError(f"{pair_name(pair)} holds NaN or infinity")
        found[pair] = float(np.max(difference))
    return found


def analyse(folder) -> tuple[dict, float]:
    """Pair maxima over the window and the available power read back from the EMF."""
    folder = Path(folder)
    settings = read_values(folder / "rating.txt", ["f0", "t_start", "t_stop"])
    plot = find_plot(read_raw(folder / "rating.raw"), ["time", "v(emf)"] + [f"v({net})" for net in NETS])
    time = np.real(plot.vectors["time"])
    if time[0] > settings["t_start"] or time[-1] < settings["t_stop"] * (1 - 1e-9):
        raise ValueError(f"rating.raw runs from {time[0]:g} s to {time[-1]:g} s, short of the window")
    voltages = {net: np.real(plot.vectors[f"v({net})"]) for net in NETS}
    window = (time >= settings["t_start"]) & (time <= settings["t_stop"])
    emf_peak = float(np.max(np.abs(np.real(plot.vectors["v(emf)"])[window])))
    if not emf_peak > 0:
        raise ValueError("no tone on the EMF")
    return pair_maxima(time, voltages, settings["t_start"], settings["t_stop"]), available_dbm(emf_peak)


def post(folder) -> int:
    try:
        maxima, pin = analyse(folder)
    except (OSError, ValueError) as error:
        print(f"lna.rating post: {error}", file=sys.stderr)
        return 1
    pair = max(maxima, key=maxima.get)
    print(f"pin_dbm = {pin:.6g}")
    print(f"terminal_max_mv = {maxima[pair] * 1e3:.6g}")
    for name, value in maxima.items():
        print(f"{figure_name(name)} = {value * 1e3:.6g}")
    print(f"limiting pair: {pair_name(pair)}")
    return 0


# the record

def read_figures(path) -> dict:
    """Every ``name = number`` line of a post log; the pin and all pairs must be there."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{path}: {match[1]} = {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {match[1]} is not finite")
        values[match[1]] = value
    needed = ["pin_dbm"] + [figure_name(pair) for pair in PAIRS]
    missing = [name for name in needed if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return values


def limiting_pair(figures) -> tuple[str, float]:
    """The pair with the largest terminal voltage, and that voltage in volts."""
    pair = max(PAIRS, key=lambda pair: figures[figure_name(pair)])
    return pair_name(pair), figures[figure_name(pair)] / 1e3


def rated_power(pins, vmax, limit=RATED_V) -> tuple[float, int]:
    """Power at which the largest terminal voltage first reaches limit, interpolated linearly
    between grid points, and the index of the first point at or above it."""
    pins, vmax = np.asarray(pins, dtype=float), np.asarray(vmax, dtype=float)
    if pins.size < 2 or pins.size != vmax.size:
        raise ValueError(f"{pins.size} powers for {vmax.size} voltages")
    if np.any(np.diff(pins) <= 0):
        raise ValueError("the powers must rise")
    if not np.all(np.isfinite(vmax)):
        raise ValueError("a terminal voltage is not finite")
    if vmax[0] >= limit:
        raise ValueError(f"{vmax[0]:.3f} V already at {pins[0]:g} dBm, the lowest point")
    above = np.nonzero(vmax >= limit)[0]
    if above.size == 0:
        raise ValueError(f"{vmax[-1]:.3f} V at {pins[-1]:g} dBm, the highest point, under {limit:g} V")
    k = int(above[0])
    p0, p1, v0, v1 = pins[k - 1], pins[k], vmax[k - 1], vmax[k]
    return float(p0 + (limit - v0) * (p1 - p0) / (v1 - v0)), k


@dataclass
class CornerRun:
    corner: str
    folder: Path
    netlist: str = ""
    seconds: float | None = None
    failure: str = ""
    points: dict = field(default_factory=dict)


def read_corner(runs, corner) -> CornerRun:
    folder = Path(runs, f"rating.{corner}")
    run = CornerRun(corner, folder)
    try:
        run.seconds = float(folder.with_name(folder.name + ".seconds").read_text())
    except (OSError, ValueError):
        pass

    log_path = folder.with_name(folder.name + ".log")
    lines = [line.strip() for line in log_path.read_text(errors="replace").splitlines()
             if line.strip()] if log_path.is_file() else []
    try:
        code = int(folder.with_name(folder.name + ".rc").read_text())
    except (OSError, ValueError):
        run.failure = "the run left no exit status"
    else:
        if code != 0:
            run.failure = f"signoff sim exit status {code}: {lines[-1] if lines else 'nothing printed'}"

    points = folder / "spec" / "rating"
    for point in sorted(points.iterdir()) if points.is_dir() else []:
        match = POINT.match(point.name)
        if match and match["corner"] == corner:
            run.points[(int(match["asleep"]), round(float(match["pin"]), 6))] = point
            cells = point / "cells.spice"
            if not run.netlist and cells.is_file():
                text = cells.read_text(errors="replace")
                run.netlist = EXTRACTED if "* lna_core, extracted by" in text else SCHEMATIC
    return run


def rate_state(run: CornerRun, asleep, grid) -> dict:
    """The row of one corner and state; raises ValueError when a point is missing or unread."""
    vmax, pairs = [], []
    for pin in grid:
        point = run.points.get((asleep, round(pin, 6)))
        if point is None:
            raise ValueError(f"no run folder for {pin:g} dBm under {run.folder}")
        figures = read_figures(point / "post.log")
        if abs(figures["pin_dbm"] - pin) > PIN_TOLERANCE_DB:
            raise ValueError(f"{point.name} ran at {figures['pin_dbm']:.3f} dBm")
        pair, volts = limiting_pair(figures)
        vmax.append(volts)
        pairs.append(pair)
    pin_max, k = rated_power(grid, vmax)
    return {"pin_max_dbm": number(pin_max), "limiting_pair": pairs[k],
            "pin_below_dbm": f"{grid[k - 1]:g}", "vmax_below_v": number(vmax[k - 1]),
            "pin_above_dbm": f"{grid[k]:g}", "vmax_above_v": number(vmax[k]), "value": pin_max}


def record(args) -> int:
    grid = [float(value) for value in args.grid.split()]
    rows, found, failed = [], {state: {} for state in STATES}, False
    for corner in args.corners.split():
        run = read_corner(args.runs, corner)
        for state, asleep in STATES.items():
            row = {"corner": corner, "state": state, "netlist": run.netlist, "run": run_label(run, args.root)}
            try:
                if run.failure:
                    raise ValueError(run.failure)
                row.update(rate_state(run, asleep, grid))
                found[state][corner] = row.pop("value")
            except (OSError, ValueError) as error:
                failed = True
                row["pin_max_dbm"] = f"failed: {error}"
            rows.append(row)
            print(f"rating {corner} {state}: {row['pin_max_dbm']} dBm, "
                  f"limited by {row.get('limiting_pair') or 'nothing read'}")
        print(f"rating {corner}: {run.seconds or 0:.0f} s for {2 * len(grid)} points")

    notes = [RATED_NOTE,
             f"run: 2.44 GHz tone from the 50 ohm port at {grid[0]:g} to {grid[-1]:g} dBm available, "
             "started from the operating point of the state, largest |V(a) - V(b)| over periods 40 to 60 "
             "for every pair of top-level nets that share an lv MOS device; awake is BIAS_EN high, asleep "
             "is BIAS_EN low with IBIAS off, FAST_EN low in both"]
    for state, values in found.items():
        if values:
            corner, value = pick_worst(values, "min")
            notes.append(f"worst {state}: {value:.1f} dBm at {corner}")
    write_record(args.csv, "lna/rating.py", args.command, COLUMNS, rows, notes)
    return 1 if failed else 0


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["post"]:
        folder = os.environ.get("SIGNOFF_DIR")
        if len(argv) != 1 or not folder:
            print("usage: SIGNOFF_DIR=FOLDER python3 -m lna.rating post", file=sys.stderr)
            return 1
        return post(Path(folder))
    parser = argparse.ArgumentParser(prog="python3 -m lna.rating")
    parser.add_argument("--runs", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--grid", required=True, help="powers in dBm, as run")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--root", default=".")
    return record(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
