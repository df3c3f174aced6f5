"""Supply and temperature sweep of the model, collected from the model bench's run folders.

Run by `make sweep` after one `signoff sim ... model --corner C --at vdd=... --at temp=...`
for each process corner, each into build/sweep/C. A point whose run left no figures stays in
the record as failed, and the exit status is then 1.
"""

import argparse
import csv
import datetime
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
POINT = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)$")
NEEDED = ("vdd_v", "temp_c", "model_gain_db", "model_nf_db", "model_dc_error_mv",
          "transistor_gain_db", "gain_err_db")
COLUMNS = ("process", "corner", "vdd_v", "temp_c", "model_gain_db", "model_nf_db", "model_dc_error_mv",
           "status", "transistor_gain_db", "gain_err_db")

# the specification's limits on the swept figures
LIMITS = {"model_gain_db": ("min", 8.0), "model_nf_db": ("max", 7.0), "model_dc_error_mv": ("max", 15.0),
          "gain_err_db": ("max", 1.0)}


def read_point(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise ValueError(f"{log}: no such file")
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match and match[1] in NEEDED:
            try:
                value = float(match[2])
            except ValueError:
                raise ValueError(f"{log}: {match[1]} = {match[2]} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{log}: {match[1]} is not finite")
            values[match[1]] = value
    missing = [name for name in NEEDED if name not in values]
    if missing:
        last = [line for line in log.read_text().splitlines() if line.strip()][-1:] or ["empty log"]
        raise ValueError(f"no {', '.join(missing)} ({last[0].strip()})")
    return values


def misses(values):
    found = []
    for name, (sense, limit) in LIMITS.items():
        value = values[name]
        if (sense == "min" and value < limit) or (sense == "max" and value > limit):
            found.append(f"{name} {value:.3g}")
    return found


def collect(runs, corners, processes, vdds, temps):
    rows = []
    for corner in corners:
        folder = runs / corner / "spec" / "model"
        points = {}
        for point in sorted(folder.glob(f"{corner}_temp_*")) if folder.is_dir() else []:
            match = POINT.match(point.name)
            if match and match["corner"] == corner:
                points[(round(float(match["vdd"]), 6), round(float(match["temp"]), 6))] = point
        for vdd in vdds:
            for temp in temps:
                row = {"process": processes[corner], "corner": corner, "vdd_v": vdd, "temp_c": temp}
                point = points.get((round(vdd, 6), round(temp, 6)))
                try:
                    if point is None:
                        raise ValueError(f"no run folder under {folder}")
                    values = read_point(point)
                    if abs(values["vdd_v"] - vdd) > 1e-9 or abs(values["temp_c"] - temp) > 1e-9:
                        raise ValueError(f"{point.name} ran at {values['vdd_v']} V, {values['temp_c']} C")
                except ValueError as error:
                    row["status"] = f"failed: {error}"
                    rows.append(row)
                    continue
                row.update({name: values[name] for name in NEEDED[2:]})
                missed = misses(values)
                row["status"] = "missed: " + "; ".join(missed) if missed else "met"
                rows.append(row)
    return rows


def write_csv(rows, path, command):
    with open(path, "w", newline="") as handle:
        handle.write("# generator: lna/sweep.py\n")
        handle.write(f"# command: {command}\n")
        handle.write(f"# date: {datetime.date.today().isoformat()}\n")
        handle.write("# netlist: model, its block parameters from the extracted core with schematic match, "
                     "coupling and divider, at each point\n")
        handle.write("# transistor_gain_db: rf bench at the same point; gain_err_db is the model against it\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: format_value(row.get(name, "")) for name in COLUMNS})


def format_value(value):
    return f"{value:.4g}" if isinstance(value, float) else value


def plot(rows, path, corners, vdds):
    figure, axes = plt.subplots(1, 3, figsize=(10.5, 3.3))
    names = (("model_gain_db", "gain (dB)", 8), ("model_nf_db", "noise figure (dB)", 7),
             ("model_dc_error_mv", "|Vout - VDD/2| (mV)", None))
    styles = {vdd: style for vdd, style in zip(vdds, (":", "-", "--"))}
    for index, corner in enumerate(corners):
        colour = f"C{index}"
        for vdd in vdds:
            points = sorted((row["temp_c"], row) for row in rows
                            if row["corner"] == corner and row["vdd_v"] == vdd and "model_gain_db" in row)
            for ax, (name, _, _) in zip(axes, names):
                ax.plot([temp for temp, _ in points], [row[name] for _, row in points], styles.get(vdd, "-"),
                        color=colour, label=f"{corner} {vdd} V" if ax is axes[0] else None)
    for ax, (_, label, limit) in zip(axes, names):
        if limit is not None:
            ax.axhline(limit, color="k", linewidth=0.8)
        ax.set_xlabel("temperature (C)")
        ax.set_ylabel(label)
        ax.grid(True, color="0.85")
    figure.legend(fontsize=6, loc="center right")
    figure.suptitle("nerveless_lna model at 2.44 GHz, supply and temperature sweep (make sweep)", fontsize=9)
    figure.tight_layout(rect=(0, 0, 0.87, 1))
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.sweep")
    parser.add_argument("--runs", type=Path, required=True)
    parser.add_argument("--corners", required=True, help="corner:process pairs, space separated")
    parser.add_argument("--vdd", required=True, help="supplies, space separated")
    parser.add_argument("--temp", required=True, help="temperatures, space separated")
    parser.add_argument("--csv", type=Path, required=True)
    parser.add_argument("--png", type=Path, required=True)
    parser.add_argument("--command", default="make sweep")
    args = parser.parse_args(argv)

    pairs = [item.split(":") for item in args.corners.split()]
    if not pairs or any(len(pair) != 2 for pair in pairs):
        print("lna.sweep: --corners takes corner:process pairs", file=sys.stderr)
        return 1
    corners = [corner for corner, _ in pairs]
    processes = dict(pairs)
    vdds = [float(value) for value in args.vdd.split()]
    temps = [float(value) for value in args.temp.split()]

    rows = collect(args.runs, corners, processes, vdds, temps)
    write_csv(rows, args.csv, args.command)
    plot(rows, args.png, corners, vdds)

    failed = [row for row in rows if row["status"].startswith("failed")]
    for row in failed:
        print(f"lna.sweep: {row['corner']} {row['vdd_v']} V {row['temp_c']} C {row['status']}", file=sys.stderr)
    missed = [row for row in rows if row["status"].startswith("missed")]
    print(f"{len(rows)} points, {len(rows) - len(failed) - len(missed)} met, {len(missed)} missed, "
          f"{len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
