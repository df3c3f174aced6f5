"""Spread of bench figures over the fixed-seed mismatch samples of one signoff sim run."""

import argparse
import csv
import datetime
import math
import re
import statistics
import sys
from pathlib import Path

COLUMNS = ["case", "figure", "samples", "min", "mean", "max", "sigma", "unit", "netlist", "run", "note"]
UNITS = {"mv": "mV", "v": "V", "na": "nA", "ua": "uA", "db": "dB", "deg": "deg", "us": "us", "uw": "uW"}
BLOCK_ORDER = ["match", "coupling", "core", "divider"]
SIGMA_NOTE = "sigma: sample standard deviation (ddof=1, n - 1 in the denominator)"


class RunError(Exception):
    pass


def read_log(path):
    """{name: [value texts]} from every "name = value" line of a deck's run.log or a post step's post.log."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} does not exist")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if match := re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line):
            found.setdefault(match[1], []).append(match[2])
    return found


def value_of(figures, name, where):
    texts = figures.get(name, [])
    if not texts:
        raise RunError(f"{where}: {name} is not printed")
    if len(texts) > 1:
        raise RunError(f"{where}: {name} is printed {len(texts)} times")
    try:
        value = float(texts[0])
    except ValueError:
        raise RunError(f"{where}: {name} = {texts[0]} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: {name} = {texts[0]} is not finite")
    return value


def unit_of(name):
    return UNITS.get(name.rpartition("_")[2], "")


def netlist_of(run):
    """The netlists that signoff sim used, as in 'extracted core, schematic match, coupling and divider'."""
    folder = Path(run, "netlists")
    files = sorted(folder.glob("*.spice")) if folder.is_dir() else []
    if not files:
        raise RunError(f"{folder} holds no netlist")
    kinds = {"extracted": [], "schematic": []}
    for path in files:
        cell, _, kind = path.name.removesuffix(".spice").partition(".")
        kinds["schematic" if kind == "schematic" else "extracted"].append(cell.removeprefix("lna_"))
    words = []
    for kind, blocks in kinds.items():
        blocks.sort(key=lambda block: (BLOCK_ORDER.index(block) if block in BLOCK_ORDER else len(BLOCK_ORDER), block))
        if blocks:
            words.append(f"{kind} {_join(blocks)}")
    return ", ".join(words)


def _join(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def sample_folders(run, bench, corner, samples):
    """[folder of sample 1, ..., sample N]; a missing or extra sample, or two sweep points, raise."""
    folder = Path(run, "spec", bench)
    if not folder.is_dir():
        raise RunError(f"{folder} does not exist")
    pattern = re.compile(rf"({re.escape(corner)}(?:_.+)?)_sample_(\d+)")
    points = {}
    for entry in folder.iterdir():
        if match := pattern.fullmatch(entry.name):
            points.setdefault(match[1], {})[int(match[2])] = entry
    if not points:
        raise RunError(f"{folder} holds no sample of corner {corner}")
    if len(points) > 1:
        raise RunError(f"{folder} holds samples of several points: {', '.join(sorted(points))}")
    found = next(iter(points.values()))
    if missing := [n for n in range(1, samples + 1) if n not in found]:
        raise RunError(f"{len(missing)} of {samples} samples have no folder, the first is sample {missing[0]}")
    if len(found) != samples:
        raise RunError(f"{len(found)} sample folders where {samples} were asked")
    return [found[n] for n in range(1, samples + 1)]


def spread(values):
    if len(values) < 2:
        raise RunError("a sigma needs at least two samples")
    return min(values), statistics.fmean(values), max(values), statistics.stdev(values)


def collect(run, bench, corner, samples, figures, parts=(), log_name="run.log"):
    """{figure: [value of each sample]}; every figure must be in every sample, a part in all or none."""
    logs = [read_log(folder / log_name) for folder in sample_folders(run, bench, corner, samples)]
    values = {}
    for name in [*figures, *parts]:
        printed = sum(name in log for log in logs)
        if name in parts and printed == 0:
            continue
        values[name] = [value_of(log, name, f"sample {n}") for n, log in enumerate(logs, 1)]
    return values


def check_status(path):
    """A run's exit status as the make target saved it; 1 is allowed when a row was missed."""
    try:
        code = int(Path(path).read_text().strip())
    except (OSError, ValueError):
        raise RunError(f"{path} holds no exit status") from None
    log = Path(path).with_suffix(".log")
    text = log.read_text(errors="replace") if log.exists() else ""
    if code == 1 and re.search(r"(?m)^row \S+, missed", text):
        return
    if code != 0:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        # signoff ends with its summary, so a line that names the failure is shown ahead of it
        named = [line for line in lines if re.search(r"failed|error", line, re.IGNORECASE)]
        shown = named[0] if named else lines[-1] if lines else "nothing printed"
        raise RunError(f"signoff sim exit status {code}: {shown}")


def usable_range(run, corner):
    """(shallow, deep) ends of the well's usable range in mV below VDD, from a wellrange run at the corner."""
    log = read_log(Path(run, "spec", "wellrange", corner, "run.log"))
    where = f"wellrange run {run} at {corner}"
    shallow, deep = (value_of(log, name, where) * 1e3 for name in ("shallow_fwd_v", "deep_fwd_v"))
    if not shallow < deep:
        raise RunError(f"{where}: shallow end {shallow:.5g} mV is not above the deep end {deep:.5g} mV")
    return shallow, deep


def range_check(values, well, range_run, corner):
    """(note, samples outside) for the well figure of every sample against the usable range."""
    if well not in values:
        raise RunError(f"{well} is not among the recorded figures")
    if unit_of(well) != "mV":
        raise RunError(f"{well} is not in mV below VDD")
    shallow, deep = usable_range(range_run, corner)
    series = values[well]
    outside = [n for n, value in enumerate(series, 1) if not shallow <= value <= deep]

    # the shallowest and deepest samples, and every one outside, with all their figures
    order = sorted(range(1, len(series) + 1), key=lambda n: series[n - 1])
    shown = sorted({order[0], order[-1], *outside}, key=lambda n: series[n - 1])
    details = "; ".join(f"sample {n}: " + ", ".join(f"{name} {values[name][n - 1]:.4g}" for name in values)
                        for n in shown)
    note = (f"usable range {shallow:.4g} to {deep:.4g} mV below VDD from the wellrange run {range_run}; "
            f"{len(outside)} of {len(series)} samples outside; {details}")
    return note, outside


def rows_of(case, run, bench, corner, samples, figures, parts=(), status=None, log_name="run.log", well_range=None):
    """(rows of one case, reason when the run failed, samples outside the well range).

    When the run failed its rows hold no numbers. well_range is (figure, wellrange run) or None."""
    shown = str(run)
    try:
        if status:
            check_status(status)
        netlist = netlist_of(run)
        values = collect(run, bench, corner, samples, figures, parts, log_name)
        notes, outside = {}, []
        if well_range:
            well, range_run = well_range
            notes[well], outside = range_check(values, well, range_run, corner)
    except (RunError, OSError) as error:
        return [{"case": case, "figure": name, "samples": samples, "unit": unit_of(name), "run": shown,
                 "note": f"failed: {error}"} for name in figures], str(error), []
    rows = []
    for name, series in values.items():
        low, mean, high, sigma = spread(series)
        rows.append({"case": case, "figure": name, "samples": len(series), "min": f"{low:.5g}",
                     "mean": f"{mean:.5g}", "max": f"{high:.5g}", "sigma": f"{sigma:.5g}",
                     "unit": unit_of(name), "netlist": netlist, "run": shown, "note": notes.get(name, "")})
    return rows, "", outside


def read_record(path):
    """(commands, {case: about}, rows) of an existing record; nothing if there is none."""
    path = Path(path)
    commands, abouts, lines = [], {}, []
    if not path.exists():
        return commands, abouts, []
    for line in path.read_text().splitlines():
        if not line.startswith("#"):
            lines.append(line)
            continue
        key, _, text = line[1:].strip().partition(": ")
        if key == "command":
            commands += [command.strip() for command in text.split(",") if command.strip()]
        elif key.startswith("case "):
            abouts[key.removeprefix("case ")] = text
    return commands, abouts, list(csv.DictReader(lines))


def write_record(path, case, rows, command, about, date):
    commands, abouts, kept = read_record(path)
    if command not in commands:
        commands.append(command)
    abouts[case] = about

    # a case recorded again takes the place of its old rows, so the other cases keep their order
    old = [index for index, row in enumerate(kept) if row.get("case") == case]
    at = old[0] if old else len(kept)
    kept = [row for row in kept if row.get("case") != case]
    everything = kept[:at] + rows + kept[at:]
    netlists = list(dict.fromkeys(row.get("netlist") for row in everything if row.get("netlist")))

    lines = ["# generator: lna/mismatch.py", f"# command: {', '.join(commands)}", f"# date: {date}",
             f"# netlist: {'; '.join(netlists) or 'none, every run failed'}", f"# {SIGMA_NOTE}"]
    lines += [f"# case {name}: {text}" for name, text in abouts.items() if text]
    with open(path, "w", newline="") as stream:
        stream.write("\n".join(lines) + "\n")
        writer = csv.DictWriter(stream, COLUMNS, restval="", extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        writer.writerows(everything)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.mismatch",
                                     description="Record the spread of bench figures over the mismatch samples of a run.")
    parser.add_argument("run", help="the run folder of signoff sim (its --out)")
    parser.add_argument("--bench", default="dcout")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, required=True, help="the number of samples the run was asked for")
    parser.add_argument("--case", required=True, help="the case name in the record, for example loop_on")
    parser.add_argument("--figures", nargs="+", default=["vout_off_mv"], help="figures every sample must print")
    parser.add_argument("--parts", nargs="*", default=[], help="figures recorded when the bench prints them")
    parser.add_argument("--out", default="doc/mismatch.csv")
    parser.add_argument("--command", default="make mismatch-record")
    parser.add_argument("--about", default="", help="how the case was run, kept as a comment line")
    parser.add_argument("--status", help="the file holding the exit status of the run, if one was saved")
    parser.add_argument("--log", default="run.log",
                        help="the file of each sample that holds the figures: run.log from the deck, post.log from a post step")
    parser.add_argument("--range", metavar="RUN",
                        help="a wellrange run at the same corner: every sample's well figure must lie in its usable range")
    parser.add_argument("--well", default="nw_below_vdd_mv", help="the figure held to the range, in mV below VDD")
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    args = parser.parse_args(argv)

    rows, failure, outside = rows_of(args.case, args.run, args.bench, args.corner, args.samples, args.figures,
                                     args.parts, args.status, args.log, args.range and (args.well, args.range))
    write_record(args.out, args.case, rows, args.command, args.about, args.date)
    if failure:
        print(f"lna.mismatch: {args.case}: {failure}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"lna.mismatch: {args.case} {row['figure']}: sigma {row['sigma']} {row['unit']}, "
              f"mean {row['mean']}, {row['min']} to {row['max']} over {row['samples']} samples")
    if outside:
        print(f"lna.mismatch: {args.case}: {len(outside)} of {args.samples} samples outside the usable well range "
              f"(samples {', '.join(map(str, outside))})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
