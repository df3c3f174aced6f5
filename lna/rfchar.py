"""Run folders of the rf characterisation (runs/rfchar.toml), and the supply rejection and
pad capacitance records written from them.

Each make target runs ``signoff sim`` once for each bench and corner into RUNS/BENCH.CORNER
and leaves the exit status in BENCH.CORNER.rc, what it printed in BENCH.CORNER.log and its
run time in BENCH.CORNER.seconds. The deck writes its files in BENCH.CORNER/spec/BENCH/CORNER.
"""

import argparse
import csv
import datetime
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lna import rf
from lna.raw import find_plot, read_raw

BAND = (2.400e9, 2.4835e9)
R_SOURCE = 50.0
S11_LIMIT_DB = -6.0
EXTRACTED = "extracted core, schematic match, coupling and divider"
SCHEMATIC = "schematic core, match, coupling and divider"


@dataclass
class Run:
    bench: str
    corner: str
    folder: Path
    files: Path
    netlist: str = ""
    seconds: float | None = None
    failure: str = ""


def read_run(runs, bench, corner) -> Run:
    folder = Path(runs, f"{bench}.{corner}")
    run = Run(bench, corner, folder, folder / "spec" / bench / corner)

    cells = run.files / "cells.spice"
    if cells.is_file():
        text = cells.read_text(errors="replace")
        run.netlist = EXTRACTED if "* lna_core, extracted by" in text else SCHEMATIC
    try:
        run.seconds = float(folder.with_name(folder.name + ".seconds").read_text())
    except (OSError, ValueError):
        pass

    log_path = folder.with_name(folder.name + ".log")
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    try:
        code = int(folder.with_name(folder.name + ".rc").read_text())
    except (OSError, ValueError):
        run.failure = "the run left no exit status"
    else:
        if code != 0:
            # the bench's own line carries the cause (a post's message or ngspice's); signoff's
            # closing line only names the run folder
            own = [line for line in lines if line.startswith(f"{bench} {corner}:")]
            cause = own[-1] if own else lines[-1] if lines else "nothing printed"
            run.failure = f"signoff sim exit status {code}: {cause}"
    return run


def run_label(run: Run, root=None) -> str:
    folder = run.folder.resolve()
    if root is not None:
        try:
            return str(folder.relative_to(Path(root).resolve()))
        except ValueError:
            pass
    return str(run.folder)


def read_values(path, names=None, repeated=()) -> dict:
    """``name = number`` lines of a settings file the deck echoed; names in repeated may
    appear more than once and come back as lists, in file order."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, equals, text = line.partition("=")
        key = key.strip()
        if not equals or (names is not None and key not in names and key not in repeated):
            raise ValueError(f"{path}:{number}: unexpected line {line!r}")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: {text.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {key} is not finite")
        if key in repeated:
            values.setdefault(key, []).append(value)
        elif key in values:
            raise ValueError(f"{path}:{number}: {key} appears twice")
        else:
            values[key] = value
    missing = [name for name in names or () if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return values


def write_record(path, generator, command, columns, rows, notes=()):
    netlists = sorted({row["netlist"] for row in rows if row.get("netlist")})
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generator: {generator}\n")
        stream.write(f"# command: {command}\n")
        stream.write(f"# date: {datetime.date.today().isoformat()}\n")
        stream.write(f"# netlist: {'; '.join(netlists) or 'none, no run left a netlist'}\n")
        for note in notes:
            stream.write(f"# {note}\n")
        writer = csv.DictWriter(stream, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({column: row.get(column, "") for column in columns})


def number(value, digits=4):
    return f"{value:.{digits}g}"


# supply rejection

PSRR_FREQUENCIES = (1e6, 2.44e9)


def psrr_db(folder) -> dict:
    """{frequency: dB} of v(rfout)/v(vdd), from the ac plots of psrr.raw."""
    found = {}
    for plot in read_raw(Path(folder) / "psrr.raw"):
        plot = find_plot([plot], ["frequency", "v(rfout)", "v(vdd)"])
        f = rf.axis(plot.vectors["frequency"])
        supply, out = plot.vectors["v(vdd)"], plot.vectors["v(rfout)"]
        if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(out))):
            raise ValueError("psrr.raw holds NaN or infinity")
        if np.any(supply == 0):
            raise ValueError("no ac signal on vdd")
        for frequency, value in zip(f, 20 * np.log10(np.abs(out / supply))):
            found[float(frequency)] = float(value)
    missing = [f"{frequency:g} Hz" for frequency in PSRR_FREQUENCIES if frequency not in found]
    if missing:
        raise ValueError(f"psrr.raw has no point at {', '.join(missing)}")
    return {frequency: found[frequency] for frequency in PSRR_FREQUENCIES}


def record_psrr(args) -> int:
    rows, failed = [], False
    for corner in args.corners.split():
        run = read_run(args.runs, "psrr", corner)
        try:
            if run.failure:
                raise ValueError(run.failure)
            cells = {frequency: number(value) for frequency, value in psrr_db(run.files).items()}
        except (OSError, ValueError) as error:
            failed = True
            cells = dict.fromkeys(PSRR_FREQUENCIES, f"failed: {error}")
        for frequency, cell in cells.items():
            rows.append({"corner": corner, "frequency_hz": f"{frequency:.0f}", "vdd_to_rfout_db": cell,
                         "netlist": run.netlist, "run": run_label(run, args.root)})
            print(f"psrr {corner}: {frequency:g} Hz, {cell}{'' if cell.startswith('failed') else ' dB'}")
        print(f"psrr {corner}: {run.seconds or 0:.0f} s")

    note = ("run: ac analysis at 1 MHz and 2.44 GHz, 1 V ac on VDD with IBIAS sourced from VDD, "
            "the 50 ohm port quiet, the mixer load on RFOUT")
    write_record(args.csv, "lna/rfchar.py", args.command,
                 ["corner", "frequency_hz", "vdd_to_rfout_db", "netlist", "run"], rows, [note])
    return 1 if failed else 0


# pad capacitance

def s11_sweep(folder):
    """Added capacitances (F) in sweep order and the worst in-band S11 (dB) at each."""
    folder = Path(folder)
    capacitances = read_values(folder / "padcap.txt", [], repeated=("cpad",)).get("cpad", [])
    plots = [plot for plot in read_raw(folder / "padcap.raw") if "frequency" in plot.vectors]
    if not capacitances:
        raise ValueError(f"{folder / 'padcap.txt'}: no cpad lines")
    if len(plots) != len(capacitances):
        raise ValueError(f"{len(plots)} ac plots for {len(capacitances)} capacitances")
    worst = []
    for plot in plots:
        plot = find_plot([plot], ["frequency", "v(rfin)", "v(emf)", "i(vemf)"])
        vectors = plot.vectors
        f = rf.axis(vectors["frequency"])
        i_port = -vectors["i(vemf)"]
        rf.check_port(vectors["v(emf)"], vectors["v(rfin)"], i_port, R_SOURCE)
        worst.append(rf.s11_max_db(f, vectors["v(rfin)"] / i_port, *BAND, z0=R_SOURCE))
    capacitances = np.asarray(capacitances)
    if capacitances[0] != 0 or np.any(np.diff(capacitances) <= 0):
        raise ValueError("the sweep must start at zero and rise")
    return capacitances, np.asarray(worst)


def absorbed_capacitance(capacitances, s11_db, limit_db=S11_LIMIT_DB) -> float:
    """Capacitance at which the worst S11 first reaches limit_db, interpolated."""
    if s11_db[0] >= limit_db:
        raise ValueError(f"S11 is already {s11_db[0]:.2f} dB with no added capacitance")
    above = np.nonzero(s11_db >= limit_db)[0]
    if above.size == 0:
        raise ValueError(f"S11 stays below {limit_db:g} dB up to {capacitances[-1] * 1e15:g} fF "
                         f"({s11_db[-1]:.2f} dB there)")
    k = above[0]
    c0, c1, s0, s1 = capacitances[k - 1], capacitances[k], s11_db[k - 1], s11_db[k]
    return float(c0 + (limit_db - s0) * (c1 - c0) / (s1 - s0))


def record_padcap(args) -> int:
    rows, found, failed = [], {}, False
    for corner in args.corners.split():
        run = read_run(args.runs, "padcap", corner)
        row = {"corner": corner, "netlist": run.netlist, "run": run_label(run, args.root)}
        try:
            if run.failure:
                raise ValueError(run.failure)
            capacitances, worst = s11_sweep(run.files)
            row["s11_at_zero_db"] = number(worst[0])
            found[corner] = absorbed_capacitance(capacitances, worst) * 1e15
        except (OSError, ValueError) as error:
            failed = True
            row["pad_cap_ff"] = f"failed: {error}"
            row.setdefault("s11_at_zero_db", f"failed: {error}")
        else:
            row["pad_cap_ff"] = number(found[corner])
        rows.append(row)
        print(f"padcap {corner}: {row['pad_cap_ff']} fF, S11 {row['s11_at_zero_db']} dB with none, "
              f"{run.seconds or 0:.0f} s")

    if found:
        corner = min(found, key=found.get)
        print(f"padcap: smallest {found[corner]:.1f} fF at {corner}")
    write_record(args.csv, "lna/rfchar.py", args.command,
                 ["corner", "pad_cap_ff", "s11_at_zero_db", "netlist", "run"], rows)
    return 1 if failed else 0


def post(bench, folder) -> int:
    try:
        if bench == "psrr":
            values = psrr_db(folder)
            figures = {"vdd_to_rfout_1mhz_db": values[1e6], "vdd_to_rfout_2g44_db": values[2.44e9]}
        else:
            capacitances, worst = s11_sweep(folder)
            figures = {"s11_at_zero_db": worst[0], "pad_cap_ff": absorbed_capacitance(capacitances, worst) * 1e15}
    except (OSError, ValueError) as error:
        print(f"lna.rfchar {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["post"]:
        folder = os.environ.get("SIGNOFF_DIR")
        if len(argv) != 2 or argv[1] not in ("psrr", "padcap") or not folder:
            print("usage: SIGNOFF_DIR=FOLDER python3 -m lna.rfchar post {psrr|padcap}", file=sys.stderr)
            return 1
        return post(argv[1], Path(folder))
    parser = argparse.ArgumentParser(prog="python3 -m lna.rfchar")
    parser.add_argument("record", choices=["psrr", "padcap"])
    parser.add_argument("--runs", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--csv", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    return {"psrr": record_psrr, "padcap": record_padcap}[args.record](args)


if __name__ == "__main__":
    sys.exit(main())
