"""Record of the crossing corners, written from the runs that ``make crossings`` leaves.

The runs folder holds, for each bench and corner, the signoff sim run folder
BENCH.CORNER, its exit status in BENCH.CORNER.rc and what it printed in
BENCH.CORNER.log. A value comes from the run's spec/values.csv and its verdict
from spec/table.md.
"""

import argparse
import csv
import datetime
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    about: str = ""
    unit: str = ""
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    corners: tuple = ()
    samples: int = 0
    reason: str = ""

    @property
    def label(self):
        return self.about or self.name

    @property
    def limit(self):
        words = [f"at least {self.low:g}" if self.low is not None else "",
                 f"at most {self.high:g}" if self.high is not None else ""]
        return ", ".join(word for word in words if word) or "no limit"


@dataclass
class Cell:
    value: float | None = None
    verdict: str = "none"
    reason: str = ""


@dataclass
class Run:
    bench: str
    corner: str
    values: dict = field(default_factory=dict)
    statuses: dict = field(default_factory=dict)
    reasons: dict = field(default_factory=dict)
    netlists: str = ""
    crash: str = ""


def load_config(path, root):
    """The [[spec]] and [[corner]] tables of a configuration and of every file it includes."""
    path = Path(root, path)
    table = tomllib.loads(path.read_text())
    included = table.get("include", [])
    merged = {"spec": [], "corner": []}
    for other in [included] if isinstance(included, str) else included:
        part = load_config(other, root)
        merged["spec"] += part["spec"]
        merged["corner"] += part["corner"]
    merged["spec"] += table.get("spec", [])
    merged["corner"] += table.get("corner", [])
    return merged


def rows_of(config):
    rows = []
    for entry in config["spec"]:
        bench = entry.get("figure", "").rpartition(".")[0]
        rows.append(Row(entry["name"], bench, entry.get("about", ""), entry.get("unit", ""),
                        entry.get("min"), entry.get("max"), bool(entry.get("stretch", False)),
                        tuple(entry.get("corners", ())), int(entry.get("samples", 0)),
                        entry.get("reason", "")))
    return rows


def _table_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())[1:-1]
    return [cell.strip().replace(r"\|", "|") for cell in cells]


def read_table(path):
    """{row text: status} from a spec/table.md."""
    statuses = {}
    for line in Path(path).read_text().splitlines()[2:]:
        cells = _table_cells(line)
        if len(cells) == 8:
            statuses[cells[0]] = cells[7]
    return statuses


def read_values(path, corner):
    """{row name: value} from a spec/values.csv, at one corner."""
    found = {}
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            if entry["where"] == corner:
                found[entry["row"]] = float(entry["value"])
    return found


def read_run(folder, bench, corner, root=None):
    """What one signoff sim run left in folder/BENCH.CORNER, with its .rc and .log beside it."""
    run = Run(bench, corner)
    base = Path(folder, f"{bench}.{corner}")
    rc_path, log_path = base.with_name(base.name + ".rc"), base.with_name(base.name + ".log")
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if root is not None:
        log = log.replace(f"{Path(root).resolve()}/", "")

    for match in re.finditer(r"(?m)^row (\S+), not measured: (.*)$", log):
        run.reasons[match[1]] = match[2].strip()
    if match := re.search(r"(?m)^Not a sign-off\. (.*?); runs in ", log):
        run.netlists = match[1]

    table, values = base / "spec" / "table.md", base / "spec" / "values.csv"
    if table.exists():
        run.statuses = read_table(table)
    if values.exists():
        run.values = read_values(values, corner)

    lines = [line.strip() for line in log.splitlines() if line.strip()]
    last = lines[-1] if lines else "nothing was printed"
    try:
        code = int(rc_path.read_text().strip())
    except (OSError, ValueError):
        run.crash = "the run left no exit status"
    else:
        if code not in (0, 1):
            run.crash = f"exit status {code}: {last}"
        elif code == 1 and not any(status.startswith("missed") for status in run.statuses.values()):
            run.crash = next(iter(run.reasons.values()), f"exit status 1 with no row missed: {last}")
    return run


def judge(row, run):
    cell = Cell()
    cell.value = run.values.get(row.name)
    status = run.statuses.get(row.label, "")
    if cell.value is not None and status.startswith("met"):
        cell.verdict = "met"
    elif cell.value is not None and status.startswith("missed"):
        cell.verdict = "missed"
    else:
        cell.value = None
        cell.reason = run.reasons.get(row.name) or run.crash or status or "the run judged no such row"
    return cell


def collect(config, folder, benches, corners, root=None, pairs=None):
    """(rows judged, rows left out, {(row name, corner): Cell}, runs that crashed, netlists as signoff named them).

    With pairs, a set of (bench, corner), only those runs are read, and the other cells are left out."""
    rows = [row for row in rows_of(config) if row.bench in benches]
    judged = [row for row in rows if not row.corners and not row.samples]
    left_out = [row for row in rows if row.corners or row.samples]
    cells, crashed, netlists = {}, [], []
    for bench in benches:
        for corner in corners:
            if pairs is not None and (bench, corner) not in pairs:
                continue
            run = read_run(folder, bench, corner, root)
            if run.crash:
                crashed.append(run)
            if run.netlists and run.netlists not in netlists:
                netlists.append(run.netlists)
            for row in judged:
                if row.bench == bench:
                    cells[row.name, corner] = judge(row, run)
    return judged, left_out, cells, crashed, netlists


def _escape(text):
    return re.sub(r"([\\|*`_])", r"\\\1", text)


def _heading(text, rule):
    return [text, rule * len(text), ""]


def _number(value):
    return f"{value:.4g}"


def _cell_text(row, cell):
    if cell is None:
        return "not run"
    if cell.verdict == "met":
        return f"{_number(cell.value)} met"
    if cell.verdict == "missed":
        return f"**{_number(cell.value)} missed**"
    return "**no value**"


def _list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for entries in [header, *body]:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}" for entry in entries[1:]]
    return lines


def _passives(corner):
    parts = [f"{name} {corner[name]}" for name in ("res", "cap", "hbt") if corner.get(name)]
    return ", ".join(parts) or "typical"


def render(config, path, judged, left_out, cells, crashed, netlists, corners, command, date,
           generator="lna/crossings.py", title="Corner crossings"):
    known = {corner["name"]: corner for corner in config["corner"]}
    counts = {verdict: sum(cell.verdict == verdict for cell in cells.values()) for verdict in ("met", "missed", "none")}

    sparse = any((row.name, corner) not in cells for row in judged for corner in corners)
    ran = ("Each bench was run once at the corners where its rows show a figure, and a cell marked not run was left "
           "out of the runs, " if sparse else "Every bench was run once for each corner below ")
    lines = [
        f".. Generated by {generator} from the runs of ``{command}``, {date}.",
        ".. Do not edit: run the command again to renew it.",
        "",
        *_heading(title, "="),
        f"This record is generated by ``{generator}`` from the runs of ``{command}`` on {date}. "
        f"{ran}with ``signoff sim {path} BENCH --corner CORNER --samples 0``, and every row that holds at every corner "
        "is judged against its limit. A figure that misses its limit is marked **missed**, and a row that no run judged "
        "is marked **no value**, so neither can be read as a pass.",
        "",
    ]
    for words in netlists:
        lines += [f"Netlists, as signoff sim named them: {_escape(_sentence(words))} "
                  "A listed cell that is not named as a schematic was simulated from its layout.", ""]

    lines += _heading("Corners", "-")
    lines += _list_table(
        ["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives"],
        [[name, known[name]["process"], f"{known[name]['vdd']}", f"{known[name]['temp']}", _passives(known[name])]
         for name in corners],
        [16, 12, 12, 16, 28])

    lines += ["", *_heading("Results", "-")]
    lines.append(f"Of the {len(cells)} figures, {_count(counts['met'], 'meets its limit', 'meet their limits')}, "
                 f"{_count(counts['missed'], 'misses its limit', 'miss their limits')} and {_count(counts['none'], 'has no value', 'have no value')}.")
    lines.append("")
    width = max(6, 60 // max(1, len(corners)))
    lines += _list_table(
        ["Row", "Limit", "Unit", *corners],
        [[f"{_escape(row.label)} (``{row.name}``)" + ", stretch" * row.stretch, row.limit, row.unit or "-",
          *(_cell_text(row, cells.get((row.name, corner))) for corner in corners)] for row in judged],
        [30, 12, 6, *[width] * len(corners)])

    failures = [(row, corner, cells[row.name, corner]) for row in judged for corner in corners
                if (row.name, corner) in cells and cells[row.name, corner].verdict != "met"]
    if failures or crashed:
        lines += ["", *_heading("Misses and missing values", "-")]
        for row, corner, cell in failures:
            if cell.verdict == "missed":
                lines.append(f"- ``{row.name}`` at {corner}: {_number(cell.value)} {row.unit} missed ({row.limit})"
                             + ", a stretch row that gates nothing" * row.stretch + ".")
            else:
                lines.append(f"- ``{row.name}`` at {corner}: no value. {_escape(_sentence(cell.reason))}")
        for run in crashed:
            if any(cells[row.name, run.corner].verdict == "none" for row in judged
                   if row.bench == run.bench and (row.name, run.corner) in cells):
                continue
            lines.append(f"- The {run.bench} run at {run.corner} crashed. {_escape(_sentence(run.crash))}")

    if left_out:
        lines += ["", *_heading("Rows left out", "-"), "These rows of the same benches are not judged at the crossings.", ""]
        for row in left_out:
            if row.samples:
                why = f"a mismatch row of {row.samples} samples, which runs at the typical corner"
            else:
                why = f"stated at {', '.join(row.corners)} only" + (f" ({_escape(row.reason)})" if row.reason else "")
            lines.append(f"- ``{row.name}``: {why}.")
    return "\n".join(lines) + "\n"


def _count(number, one, more):
    return f"{number} {one if number == 1 else more}"


def _sentence(text):
    text = " ".join(text.split())
    return text[:1].upper() + text[1:] + ("" if text.endswith(".") else ".")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lna.crossings",
        description="Write the record of the crossing corners from the runs of make crossings.",
    )
    parser.add_argument("config", help="the configuration that the runs used, relative to the project root")
    parser.add_argument("--runs", required=True, help="folder holding BENCH.CORNER run folders, .rc and .log files")
    parser.add_argument("--benches", required=True, help="bench names, separated by spaces")
    parser.add_argument("--corners", required=True, help="corner names, separated by spaces")
    parser.add_argument("--out", required=True, help="the document to write")
    parser.add_argument("--command", default="make crossings")
    parser.add_argument("--title", default="Corner crossings", help="the heading of the record")
    parser.add_argument("--pairs", help="BENCH:CORNER pairs that were run, separated by spaces; other cells read not run")
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    parser.add_argument("--root", default=".", help="the project root, where configuration paths start")
    args = parser.parse_args(argv)

    benches, corners = args.benches.split(), args.corners.split()
    pairs = None
    if args.pairs is not None:
        pairs = {tuple(pair.split(":", 1)) for pair in args.pairs.split()}
        if bad := sorted(f"{bench}:{corner}" for bench, corner in pairs if bench not in benches or corner not in corners):
            print(f"lna.crossings: pairs outside --benches and --corners: {', '.join(bad)}", file=sys.stderr)
            return 1
    try:
        config = load_config(args.config, args.root)
        known = {corner["name"] for corner in config["corner"]}
        if unknown := [name for name in corners if name not in known]:
            raise ValueError(f"no corner {', '.join(unknown)} in {args.config}")
        judged, left_out, cells, crashed, netlists = collect(config, args.runs, benches, corners, args.root, pairs)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"lna.crossings: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(render(config, args.config, judged, left_out, cells, crashed, netlists, corners,
                                      args.command, args.date, title=args.title))

    missing = [(name, corner) for (name, corner), cell in cells.items() if cell.verdict == "none"]
    missed = [(name, corner) for (name, corner), cell in cells.items() if cell.verdict == "missed"]
    print(f"lna.crossings: wrote {args.out}: {len(cells) - len(missing) - len(missed)} met, "
          f"{len(missed)} missed, {len(missing)} without a value, {len(crashed)} crashed runs")
    for name, corner in missing:
        print(f"lna.crossings: {name} at {corner} has no value", file=sys.stderr)
    for run in crashed:
        print(f"lna.crossings: the {run.bench} run at {run.corner} crashed: {run.crash}", file=sys.stderr)
    return 1 if missing or crashed else 0


if __name__ == "__main__":
    sys.exit(main())
