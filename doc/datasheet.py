"""Datasheet of nerveless_lna, written to doc/datasheet.rst by `make datasheet`.

The figures come from the sign-off runs that `make test` leaves in build/signoff, the
drawn core in build/gds/lna_core.gds and the characterisation records in doc/.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from lna.worst import pick_worst

GENERATOR = "doc/datasheet.py"
COMMAND = "make datasheet"
CONFIG = "signoff/nerveless_lna.toml"
CORE_CONFIG = "signoff/lna_core.toml"
TOP_CELL = "lna_core"
MODEL = "model"

# printed by the model bench at every corner
MODEL_FIGURES = [
    ("model_gain_db", "gain at 2.44 GHz, model", "dB", "model"),
    ("transistor_gain_db", "gain at 2.44 GHz, transistors", "dB", "transistors"),
    ("gain_err_db", "gain error of the model", "dB", "model"),
    ("model_nf_db", "noise figure at 2.44 GHz, model", "dB", "model"),
    ("transistor_nf_db", "noise figure at 2.44 GHz, transistors", "dB", "transistors"),
    ("nf_err_db", "noise figure error of the model", "dB", "model"),
    ("model_dc_error_mv", "\\|Vout - VDD/2\\|, model", "mV", "model"),
    ("transistor_dc_error_mv", "\\|Vout - VDD/2\\|, transistors", "mV", "transistors"),
]

RECORDS = {
    "sweep": ["process", "corner", "vdd_v", "temp_c", "model_gain_db", "model_nf_db", "model_dc_error_mv", "status"],
    "linearity": ["corner", "input_p1db_dbm", "iip3_dbm", "im3_slope", "small_signal_gain_db", "netlist", "run"],
    "psrr": ["corner", "frequency_hz", "vdd_to_rfout_db", "netlist", "run"],
    "padcap": ["corner", "pad_cap_ff", "s11_at_zero_db", "netlist", "run"],
    "mismatch": ["case", "figure", "samples", "min", "mean", "max", "sigma", "unit", "netlist", "run"],
    "loopoff": ["corner", "vdd_v", "temp_c", "nw_forward_bias_loop_on_v", "vout_loop_on_mv", "vout_loop_off_mv",
                "forward_bias_held_v", "netlist", "run"],
    "junction": ["corner", "temp_c", "idle_forward_bias_v", "idle_junction_current_na", "deep_forward_bias_v",
                 "deep_junction_current_na", "shallow_forward_bias_v", "pnp_substrate_current_na_idle",
                 "pnp_substrate_current_na_deep", "netlist", "run"],
}
META_KEYS = ("generator", "command", "date", "netlist")
GOOD_STATUS = {"", "ok", "met", "pass", "passed", "done"}
REASON_COLUMNS = ("status", "note", "reason", "error")
IMAGES = ("lna_core.png", "rf_corners.png", "sweep.png")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

DIAGRAM = r"""
             lna_match      lna_coupling     lna_core (drawn)
RFIN --C1--+-- M --Cc--+-- G ----------+---- main inverter (8 units) ---------- RFOUT --> mixer
           L, Q = 10   Rg (rhigh)      gate shunt       | NW, shared well
           |           |                                |
          VSS          |               replica inverter (6 units) ------------ OUTR
                       |                  ^                                      |
VDD --Rtop--+-- REF ---+------------------+                                      |
 lna_divider| Cdec     +---- REF --> lna_erramp: 5T OTA + Miller CS <-- SENSE ---+
VSS --Rbot--+                               |  ^ IBIAS, 1 uA
                                            +--> CTRL ---------------------> NW
"""

PINS = [
    ("RFIN", "input", "RF input from the 50 ohm port, through the series capacitor of the match"),
    ("RFOUT", "output", "RF output to the mixer, DC level VDD/2"),
    ("VDD", "supply", "supply of every block"),
    ("VSS", "ground", "ground, and the substrate ring of the core"),
    ("IBIAS", "input", "bias current, sourced from VDD into an NMOS diode"),
]


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    corners: tuple
    samples: int

    @property
    def sense(self):
        if self.low is not None and self.high is None:
            return "min"
        if self.high is not None and self.low is None:
            return "max"
        raise DatasheetError(f"row {self.name} needs exactly one of min and max")

    @property
    def limit(self):
        return f"at least {self.low:g}" if self.sense == "min" else f"at most {self.high:g}"

    def meets(self, value):
        return value >= self.low if self.sense == "min" else value <= self.high


@dataclass
class Value:
    value: float
    unit: str
    qualifier: str


@dataclass
class Config:
    path: str
    name: str
    corners: list
    rows: list
    benches: dict
    netlist: str
    drawn: list


@dataclass
class Record:
    path: Path
    meta: dict
    notes: list = field(default_factory=list)
    rows: list = field(default_factory=list)

    @property
    def netlist(self):
        named = list(dict.fromkeys(entry["netlist"] for entry in self.rows if entry.get("netlist")))
        return "; ".join(named) or self.meta["netlist"]

    @property
    def origin(self):
        """The commands and netlist of the record, as in "``make psrr`` on the extracted core"."""
        commands = re.split(r"[,;]\s*(?=(?:make|signoff|python3?)\b)", self.meta["command"])
        return f"{words([f'``{command.strip()}``' for command in commands])} on the {escape(self.netlist)}"


# configuration

def read_toml(root, path):
    file = Path(root, path)
    if not file.is_file():
        raise DatasheetError(f"{file}: no such configuration")
    try:
        return tomllib.loads(file.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{file}: {error}") from None


def merged_tables(root, path):
    table = read_toml(root, path)
    merged = {"spec": [], "corner": [], "bench": [], "cell": [], "library": {}}
    included = table.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        part = merged_tables(root, other)
        for key in ("spec", "corner", "bench", "cell"):
            merged[key] += part[key]
        merged["library"].update(part["library"])
    for key in ("spec", "corner", "bench", "cell"):
        merged[key] += table.get(key, [])
    merged["library"].update(table.get("library", {}))
    merged["name"] = table.get("name", Path(path).stem)
    return merged


def short_name(cell):
    return cell.removeprefix("lna_")


def words(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def load_config(root, path):
    tables = merged_tables(root, path)
    cells = tables["library"].get("cells", [])
    if "layout" in tables["library"]:
        drawn = list(cells)
    else:
        drawn = [cell["name"] for cell in tables["cell"] if "layout" in cell]
    parts = []
    if extracted := [short_name(cell) for cell in cells if cell in drawn]:
        parts.append(f"extracted {words(extracted)}")
    if schematic := [short_name(cell) for cell in cells if cell not in drawn]:
        parts.append(f"schematic {words(schematic)}")
    if not parts:
        raise DatasheetError(f"{path} lists no cells")

    rows = []
    for entry in tables["spec"]:
        try:
            rows.append(Row(entry["name"], entry["figure"], entry.get("about", entry["name"]), entry.get("unit", ""),
                            entry.get("min"), entry.get("max"), bool(entry.get("stretch", False)),
                            tuple(entry.get("corners", ())), int(entry.get("samples", 0))))
        except KeyError as error:
            raise DatasheetError(f"{path}: a [[spec]] entry has no {error}") from None
    corners = tables["corner"]
    if not corners:
        raise DatasheetError(f"{path} has no corners")
    return Config(path, tables["name"], corners, rows, {bench["name"]: bench for bench in tables["bench"]},
                  ", ".join(parts), drawn)


def row_corners(config, row):
    if row.corners:
        return list(row.corners)
    if row.samples:
        return [corner["name"] for corner in config.corners if corner["process"] == "tt"]
    return [corner["name"] for corner in config.corners]


# sign-off runs

def number(text, where):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_values(path):
    """{(row, corner): Value} from a spec/values.csv of signoff run."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (signoff run writes it)")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the header is not row,where,value,unit,netlist")
    values = {}
    for line, entries in enumerate(lines[1:], 2):
        if not entries:
            continue
        if len(entries) != 5:
            raise DatasheetError(f"{path}:{line}: {len(entries)} fields, not 5")
        row, where, text, unit, netlist = (entry.strip() for entry in entries)
        corner, _, qualifier = where.partition(",")
        if not row or not corner.strip() or not netlist:
            raise DatasheetError(f"{path}:{line}: no row, corner or netlist")
        key = (row, corner.strip())
        if key in values:
            raise DatasheetError(f"{path}:{line}: a second value of {row} at {key[1]}")
        values[key] = Value(number(text, f"{path}:{line}"), unit, qualifier.strip())
    return values


def check_netlists(run, config):
    """Refuse a run folder whose drawn cells were simulated from their schematics."""
    folder = Path(run, "netlists")
    if not folder.is_dir():
        return
    for cell in config.drawn:
        if (folder / f"{cell}.schematic.spice").exists():
            raise DatasheetError(f"{folder}: {cell} was simulated from its schematic, not its layout")


def row_values(config, values, path):
    """{row name: {corner: Value}} of every row of the configuration, each at all of its corners."""
    known = {corner["name"] for corner in config.corners}
    found = {}
    for row in config.rows:
        found[row.name] = {}
        for corner in row_corners(config, row):
            if corner not in known:
                raise DatasheetError(f"{config.path}: row {row.name} names an unknown corner {corner}")
            value = values.get((row.name, corner))
            if value is None:
                raise DatasheetError(f"{path}: row {row.name} has no value at {corner}")
            if row.unit and value.unit != row.unit:
                raise DatasheetError(f"{path}: row {row.name} at {corner} is in {value.unit!r}, not {row.unit!r}")
            found[row.name][corner] = value
    stray = sorted(f"{row} at {corner}" for row, corner in values if corner not in found.get(row, {}))
    if stray:
        raise DatasheetError(f"{path}: values of no row and corner of {config.path}: {', '.join(stray)}")
    return found


def log_figures(path, names):
    """{name: value} of the "name = value" lines of a bench log, for those of the names it prints."""
    figures = {}
    for line_number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in names:
            continue
        value = number(match[2], f"{path}:{line_number}")
        if match[1] in figures and figures[match[1]] != value:
            raise DatasheetError(f"{path}:{line_number}: {match[1]} printed twice with different values")
        figures[match[1]] = value
    return figures


def bench_figures(run, config, bench, names):
    """{corner: {name: value}} printed by a bench of the sign-off run, each name at every corner."""
    entry = config.benches.get(bench)
    if entry is None:
        raise DatasheetError(f"{config.path} has no bench {bench}")
    logs = ["command.log"] if "command" in entry else ["run.log", "post.log"]
    found = {}
    for corner in config.corners:
        folder = Path(run, "spec", bench, corner["name"])
        if not (folder / logs[0]).is_file():
            raise DatasheetError(f"{folder / logs[0]}: no such log")
        figures = {}
        for log in logs:
            if (folder / log).is_file():
                figures |= log_figures(folder / log, names)
        if missing := [name for name in names if name not in figures]:
            raise DatasheetError(f"{folder / logs[0]}: no {', '.join(missing)}")
        found[corner["name"]] = figures
    return found


def worst_of(row, values):
    """(corner, value) of a row nearest its limit, from {corner: Value}."""
    return pick_worst({corner: value.value for corner, value in values.items()}, row.sense)


def pending_keys(root):
    path = Path(root, "signoff", "pending")
    if not path.is_file():
        return set()
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


# records in doc/

def read_record(folder, name):
    path = Path(folder, f"{name}.csv")
    if not path.is_file():
        raise DatasheetError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    meta, notes, start = {}, [], 0
    while start < len(lines) and lines[start].startswith("#"):
        key, colon, text = lines[start][1:].partition(":")
        if colon and key.strip() in META_KEYS:
            meta.setdefault(key.strip(), text.strip())
        elif lines[start][1:].strip():
            notes.append(lines[start][1:].strip())
        start += 1
    if missing := [key for key in META_KEYS if not meta.get(key)]:
        raise DatasheetError(f"{path}: no {', '.join(missing)} comment line")

    reader = csv.DictReader(lines[start:])
    if not reader.fieldnames:
        raise DatasheetError(f"{path}: no header row")
    if missing := [column for column in RECORDS[name] if column not in reader.fieldnames]:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    record = Record(path, meta, notes)
    for line, entry in enumerate(reader, start + 2):
        if None in entry or None in entry.values():
            raise DatasheetError(f"{path}:{line}: the row does not match the header")
        entry = {key: text.strip() for key, text in entry.items()}
        entry["line"] = line
        record.rows.append(entry)
    if not record.rows:
        raise DatasheetError(f"{path}: no rows")
    return record


def status_of(entry):
    status = entry.get("status", "")
    return "" if status.lower() in GOOD_STATUS else status


def reason_of(entry):
    texts = [entry.get(column, "") for column in REASON_COLUMNS]
    return next((text for text in texts if text and text.lower() not in GOOD_STATUS), "")


def field_value(record, entry, column):
    """The number in a column, or None for a run that failed and says why."""
    text = entry[column]
    if not text and reason_of(entry):
        return None
    return number(text, f"{record.path}:{entry['line']} ({column})")


def entries_by(record, column):
    found = {}
    for entry in record.rows:
        if entry[column] in found:
            raise DatasheetError(f"{record.path}:{entry['line']}: a second row for {entry[column]}")
        found[entry[column]] = entry
    return found


def need_corners(record, corners):
    found = entries_by(record, "corner")
    if missing := [corner for corner in corners if corner not in found]:
        raise DatasheetError(f"{record.path}: no row for {', '.join(missing)}")
    return found


# drawn core and area

def core_size(path, top=TOP_CELL):
    """Width and height in um of the top cell's bounding box."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such GDS (make layout builds it)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        raise DatasheetError(f"{path}: no cell {top}")
    box = cell.bbox()
    if box.empty():
        raise DatasheetError(f"{path}: {top} is empty")
    return box.width() * layout.dbu, box.height() * layout.dbu


def read_area(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != ["part", "area_um2", "basis"]:
        raise DatasheetError(f"{path}: the header is not part,area_um2,basis")
    parts = []
    for line, entry in enumerate(reader, 2):
        if None in entry or None in entry.values() or not entry["part"] or not entry["basis"]:
            raise DatasheetError(f"{path}: row {line - 1} is incomplete")
        parts.append((entry["part"], number(entry["area_um2"], f"{path}: {entry['part']}"), entry["basis"]))
    if not parts:
        raise DatasheetError(f"{path}: no parts")
    return parts


# text

def fmt(value, digits=3):
    if value == 0:
        return "0"
    if abs(value) >= 10 ** digits:
        return f"{value:,.0f}"
    text = f"{value:#.{digits}g}"
    if "e" in text:
        return f"{value:.{digits - 1}e}"
    return text.rstrip(".")


def plain(value):
    return f"{value:g}"


def rounded(value, digits=3):
    scale = 10 ** (math.floor(math.log10(abs(value))) - digits + 1)
    return f"{round(value / scale) * scale:,.0f}"


def frequency(hz):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if abs(hz) >= scale:
            return f"{hz / scale:g} {unit}"
    return f"{hz:g} Hz"


def escape(text):
    return re.sub(r"(?<!\\)([|*`_])", r"\\\1", text)


def heading(text, rule):
    return [text, rule * len(text), ""]


def table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for entries in [header, *body]:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}" for entry in entries[1:]]
    return lines + [""]


def cells(entry, values, shown=fmt):
    """Table cells of a record row, the first figure that a failed run left out carrying its reason."""
    texts, told = [], False
    for value in values:
        if value is not None:
            texts.append(shown(value))
        elif told:
            texts.append("**no value**")
        else:
            texts.append(f"**no value** ({escape(reason_of(entry))})")
            told = True
    return texts


def notes(record):
    """The comment lines of a record beyond its generator, command, date and netlist, as a list."""
    return [*(f"- {escape(note)}" + ("" if note.endswith(".") else ".") for note in record.notes), ""] \
        if record.notes else []


class Sources:
    """Numbered pairs of netlist and run, referred to from the tables."""

    def __init__(self):
        self.keys = {}

    def key(self, netlist, command, bench=""):
        return self.keys.setdefault((netlist, command, bench), str(len(self.keys) + 1))

    def render(self):
        body = [[key, netlist, f"``{command}``" + (f", {bench} bench" if bench else "")]
                for (netlist, command, bench), key in self.keys.items()]
        return table(["Source", "Netlist", "Run"], body, [8, 46, 46])


# sections

def design(config):
    vdd = [corner["vdd"] for corner in config.corners]
    temp = [corner["temp"] for corner in config.corners]
    return [
        *heading("nerveless_lna", "="),
        "nerveless_lna is a 2.4 GHz low-noise amplifier for the receiver of a BLE-class radio on IHP SG13G2. "
        "A complementary inverter of sg13_lv devices amplifies the signal from a 50 ohm port through an L-section "
        "match. The output DC level is held at VDD/2 by replica bias. A scaled replica of the inverter shares the "
        "PMOS n-well (NW) of the main stage, and an error amplifier drives that well until the replica output sits at "
        "VDD/2. The well idles forward-biased below VDD, so the loop can both strengthen and weaken the PMOS.",
        "",
        "::",
        "",
        *[f"   {line}" if line else "" for line in DIAGRAM.strip("\n").splitlines()],
        "",
        *heading("Pins", "-"),
        *table(["Pin", "Direction", "Function"], [list(pin) for pin in PINS], [12, 12, 76]),
        *heading("Operating conditions", "-"),
        *table(["Parameter", "Condition"], [
            ["Supply (VDD)", f"{plain(min(vdd))} to {plain(max(vdd))} V"],
            ["Temperature", f"{plain(min(temp))} to {plain(max(temp))} C"],
            ["Bias current", "1 uA into IBIAS, sourced from VDD"],
            ["Source at RFIN", "50 ohm"],
            ["Load at RFOUT", "mixer input, 100 fF of cap_cmim to VSS and 2 kohm of rppd through 2 pF of cap_cmim"],
        ], [30, 70]),
    ]


def area(gds, parts):
    width, height = core_size(gds)
    core = width * height
    body = [[f"{TOP_CELL}, drawn", f"{core:,.0f}",
             f"{fmt(width, 4)} um x {fmt(height, 4)} um, bounding box of the top cell in ``{gds}`` (``make layout``)"]]
    body += [[escape(part), f"about {rounded(value)}" if "estimate" in basis else f"{value:,.0f}", escape(basis)]
             for part, value, basis in parts]
    body.append(["total", f"about {rounded(core + sum(value for _, value, _ in parts))}",
                 "the drawn core and every part outside it"])
    return [
        *heading("Area", "="),
        "The core (lna_core) is drawn and extracted. The match, the coupling and the divider stay outside it as "
        "schematics, so their area is estimated from their sizes in the cells.",
        "",
        *table(["Part", "Area (um2)", "Basis"], body, [34, 16, 50]),
        ".. image:: lna_core.png",
        "   :alt: layout of lna_core",
        "",
        "The picture is drawn from the same GDS by ``doc/layout_plot.py`` (``make plots``).",
        "",
    ]


def electrical(root, config, core_config, found, core_found, model, sources):
    main_run = f"signoff run {config.path}"
    main_source = sources.key(config.netlist, main_run)
    core_source = sources.key(core_config.netlist, f"signoff run {core_config.path}")
    model_source = sources.key("model", main_run, MODEL)
    transistor_source = sources.key(config.netlist, main_run, MODEL)
    corners = [corner["name"] for corner in config.corners]
    pending = pending_keys(root)

    body, misses = [], []
    for owner, values, default in ((config, found, main_source), (core_config, core_found, core_source)):
        for row in owner.rows:
            source = model_source if row.figure.startswith(f"{MODEL}.") else default
            shown = {}
            for corner, value in values[row.name].items():
                text = fmt(value.value)
                if not row.meets(value.value):
                    text = f"**{text} missed**"
                    if row.stretch:
                        misses.append(f"The stretch row ``{row.name}`` is missed at {corner} with {fmt(value.value)} "
                                      f"{row.unit} ({row.limit}) and gates nothing.")
                    else:
                        listed = f"{owner.name}:spec:{row.name}" in pending
                        misses.append(f"Row ``{row.name}`` is missed at {corner} with {fmt(value.value)} {row.unit} "
                                      f"({row.limit})" + (", and stands on ``signoff/pending``." if listed else "."))
                shown[corner] = text + (f" ({value.qualifier})" if value.qualifier else "")
            worst, worst_value = worst_of(row, values[row.name])
            worst_text = f"{fmt(worst_value)} at {worst}"
            label = f"{escape(row.about)} (``{row.name}``)" + (", stretch" if row.stretch else "") \
                + (", model" if source == model_source else "")
            body.append([label, row.unit or "-", *(shown.get(corner, "n/a") for corner in corners),
                         worst_text if row.meets(worst_value) else f"**{worst_text}**", row.limit, source])

    passives = [", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
                for corner in config.corners]
    lines = [
        *heading("Electrical characteristics", "="),
        "Every row is judged at the corners below against the limits of the specification. Worst is the lowest value "
        "of a row with a lower limit and the highest of a row with an upper limit (``lna/worst.py``). A row stated "
        "at fewer corners reads n/a at the others, and a stretch row gates nothing.",
        "",
        *table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives"],
               [[corner["name"], corner["process"], plain(corner["vdd"]), plain(corner["temp"]), text]
                for corner, text in zip(config.corners, passives)], [16, 12, 12, 16, 44]),
        "The Source column of the tables below refers to these netlists and runs.",
        "",
        *sources.render(),
        *table(["Row", "Unit", *corners, "Worst", "Limit", "Source"], body, [30, 6, *[8] * len(corners), 10, 8, 6]),
    ]
    if len(misses) == 1:
        lines += [misses[0], ""]
    elif misses:
        lines += [*(f"- {miss}" for miss in misses), ""]

    lines += [
        *heading("Model against transistors", "-"),
        f"The {MODEL} bench predicts gain, noise figure and output DC error at every corner and prints them beside "
        "the transistors' figures. The gain error is also the row ``model_gain``.",
        "",
        *table(["Figure", "Unit", *corners, "Source"],
               [[label, unit, *(fmt(model[corner][name]) for corner in corners),
                 model_source if side == "model" else transistor_source]
                for name, label, unit, side in MODEL_FIGURES], [34, 6, *[10] * len(corners), 8]),
    ]
    return lines


def mismatch(record, loopoff, corners):
    body = []
    for entry in record.rows:
        values = [field_value(record, entry, column) for column in ("min", "mean", "max", "sigma")]
        body.append([escape(entry["case"]), f"``{entry['figure']}``", entry["samples"] or "-", *cells(entry, values),
                     entry["unit"] or "-", f"``{entry['run']}``" if entry["run"] else "-"])

    # output offset of each case
    outputs = [entry for entry in record.rows if entry["figure"].rpartition(".")[2].startswith("vout")]
    off = [entry for entry in outputs if entry["case"] == "loop_off"]
    on = sorted((entry for entry in outputs if entry["case"] != "loop_off"),
                key=lambda entry: -number(entry["samples"] or "0", f"{record.path}:{entry['line']} (samples)"))
    if not off or not on:
        raise DatasheetError(f"{record.path}: needs an output offset row with the loop on and one of case loop_off")
    sigma_on, sigma_off = (field_value(record, entry, "sigma") for entry in (on[0], off[0]))

    rows = need_corners(loopoff, corners)
    loop_body, level_on, level_off, held = [], {}, {}, set()
    for corner in corners:
        entry = rows[corner]
        values = [field_value(loopoff, entry, column) for column in RECORDS["loopoff"][1:7]]
        loop_body.append([corner, *cells(entry, values[:2], plain), *cells(entry, values[2:])])
        if values[3] is not None and values[4] is not None:
            level_on[corner], level_off[corner] = abs(values[3]), abs(values[4])
        if values[5] is not None:
            held.add(values[5])

    lines = [
        *heading("Mismatch", "="),
        f"The spread of the output DC level over fixed-seed mismatch samples, from {record.origin}.",
        "",
        *table(["Case", "Figure", "Samples", "Min", "Mean", "Max", "Sigma", "Unit", "Run"], body,
               [10, 18, 8, 8, 8, 8, 8, 6, 26]),
        *notes(record),
        *heading("Loop off", "-"),
        "The same circuit with NW held by a source at a fixed forward bias (VDD - NW) in place of the error "
        f"amplifier, from {loopoff.origin}. The level is Vout - VDD/2.",
        "",
        *table(["Corner", "VDD (V)", "Temperature (C)", "Forward bias, loop on (V)", "Level, loop on (mV)",
                "Level, NW held (mV)", "Held forward bias (V)"], loop_body, [14, 10, 14, 16, 15, 15, 16]),
        *notes(loopoff),
    ]

    missing = [corner for corner in corners if corner not in level_on]
    if level_on:
        worst_on = max(level_on, key=level_on.get)
        worst_off = max(level_off, key=level_off.get)
        held_text = f"a fixed forward bias of {fmt(held.pop())} V" if len(held) == 1 else "the forward bias of each row"
        text = ("Over the corners with a value, the" if missing else "Over the corners, the") + \
            f" loop keeps \\|Vout - VDD/2\\| within {fmt(level_on[worst_on])} mV ({worst_on}). With NW held at " \
            f"{held_text} the output moves up to {fmt(level_off[worst_off])} mV from VDD/2 ({worst_off})"
        if level_on[worst_on] > 0:
            text += f", {fmt(level_off[worst_off] / level_on[worst_on], 2)} times as far"
        lines += [text + ".", ""]
    if missing:
        lines += [f"The loop-off run gave no level at {words(missing)}.", ""]
    if sigma_on is not None and sigma_off is not None:
        lines += [f"At tt the output DC sigma is {fmt(sigma_on)} mV with the loop on ({on[0]['samples']} samples) "
                  f"and {fmt(sigma_off)} mV with NW held ({off[0]['samples']} samples).", ""]
        if sigma_on > sigma_off:
            lines += ["The loop therefore buys the process and temperature corners, not the mismatch: with the loop "
                      "on, the replica's own offset reaches the output through the well as well as the main stage's, "
                      f"so the sigma is {fmt(sigma_on / sigma_off, 2)} times that with NW held.", ""]
    return lines


def well_range(record):
    body, hot = [], []
    for entry in record.rows:
        values = [field_value(record, entry, column) for column in RECORDS["junction"][1:9]]
        body.append([entry["corner"], *cells(entry, values[:1], plain), *cells(entry, values[1:])])
        if values[0] is not None and values[0] >= 85 and None not in values[1:5]:
            hot.append((entry["corner"], *values))
    if not hot:
        raise DatasheetError(f"{record.path}: no complete row at 85 C")
    if not record.notes:
        raise DatasheetError(f"{record.path}: no comment line on the basis of the PNP estimate")

    corner, _, idle, idle_current, deep, deep_current, *_ = max(hot, key=lambda item: item[2])
    return [
        *heading("Well control range", "="),
        "The loop moves NW below VDD to hold the replica at VDD/2, and the forward bias is VDD - NW. The range runs "
        "from the shallow end, where the loop still holds the well near VDD, to the deep end, where the p+ to n-well "
        "junctions take a quarter of the 10 uA sink of the second stage. Beyond the deep end the junction takes the "
        f"gain of the second stage and the loop opens. The figures are from {record.origin}.",
        "",
        *table(["Corner", "Temperature (C)", "Idle forward bias (V)", "Idle junction current (nA)", "Deep end (V)",
                "Junction current at the deep end (nA)", "Shallow end (V)", "PNP substrate current, idle (nA, estimate)",
                "PNP substrate current, deep end (nA, estimate)"], body, [10, 10, 10, 11, 10, 12, 10, 13, 14]),
        f"At 85 C the deepest forward bias in operation is the idle point at {corner}, {fmt(idle)} V with "
        f"{fmt(idle_current)} nA of junction current, {fmt((deep - idle) * 1e3)} mV short of the deep end "
        f"({fmt(deep)} V, {fmt(deep_current)} nA).",
        "",
        "The parasitic vertical PNP of a forward-biased PMOS is not in the kit's MOS model, so its current is in no "
        "other figure of this datasheet. The substrate currents of the last two columns are estimates. The record "
        "states how its figures were made:",
        "",
        *notes(record),
    ]


def linearity(record, psrr, sweep):
    body = []
    for entry in record.rows:
        values = [field_value(record, entry, column) for column in RECORDS["linearity"][1:5]]
        body.append([entry["corner"], *cells(entry, values)])

    rejection, points = [], set()
    for entry in psrr.rows:
        hz = number(entry["frequency_hz"], f"{psrr.path}:{entry['line']} (frequency_hz)")
        rejection.append([entry["corner"], frequency(hz), *cells(entry, [field_value(psrr, entry, "vdd_to_rfout_db")])])
        points.add(hz)
    if missing := [frequency(hz) for hz in (1e6, 2.44e9) if not any(math.isclose(hz, point) for point in points)]:
        raise DatasheetError(f"{psrr.path}: no row at {', '.join(missing)}")

    return [
        *heading("Linearity and supply rejection", "="),
        "Input power is the available power of the 50 ohm port, and the tones are at 2.44 GHz. The figures are from "
        f"{record.origin}.",
        "",
        *table(["Corner", "Input P1dB (dBm)", "IIP3 (dBm)", "IM3 slope", "Small-signal gain (dB)"], body,
               [20, 20, 20, 20, 20]),
        *notes(record),
        "Supply rejection is the gain from a small signal on VDD to RFOUT with the port quiet, from "
        f"{psrr.origin}.",
        "",
        *table(["Corner", "Frequency", "VDD to RFOUT (dB)"], rejection, [30, 30, 40]),
        *notes(psrr),
        "At 1 MHz the gate is held to VSS through Cc and the shunt inductor, because Rg and Cc hand it over from REF "
        "near 270 kHz, while the PMOS sources move with VDD. The main stage then amplifies ripple on VDD as it "
        "amplifies its input, so the IP leaves the filtering of its supply to the integrator.",
        "",
        *sweeps(sweep),
    ]


def sweeps(record):
    compared = "gain_err_db" in record.rows[0]
    groups = {}
    for entry in record.rows:
        groups.setdefault(entry["process"], []).append(entry)
    body, marked = [], []
    for process, entries in groups.items():
        points = []
        for entry in entries:
            where = tuple(number(entry[column], f"{record.path}:{entry['line']} ({column})")
                          for column in ("vdd_v", "temp_c"))
            values = [field_value(record, entry, column) for column in RECORDS["sweep"][4:7]]
            if compared:
                values.append(field_value(record, entry, "gain_err_db"))
            if status := status_of(entry) or (reason_of(entry) if None in values else ""):
                marked.append(f"{process} at {plain(where[0])} V, {plain(where[1])} C: {escape(status)}")
            if None not in values:
                points.append((where, *values))
        if not points:
            body.append([process, str(len(entries)), *["**no value**"] * (4 if compared else 3)])
            continue
        extremes = [min(points, key=lambda point: point[1]), max(points, key=lambda point: point[2]),
                    max(points, key=lambda point: abs(point[3]))]
        if compared:
            extremes.append(max(points, key=lambda point: abs(point[4])))
        body.append([process, str(len(entries)), *(f"{fmt(abs(point[column]) if column >= 3 else point[column])} "
                                                   f"({plain(point[0][0])} V, {plain(point[0][1])} C)"
                                                   for column, point in enumerate(extremes, 1))])

    lines = [
        *heading("Supply and temperature sweeps", "-"),
        f"The model is swept over supply and temperature at each process corner, from {record.origin}. The table "
        "gives the extremes of each process corner and the point at which each occurs.",
        "",
        *table(["Process", "Points", "Least gain (dB)", "Greatest noise figure (dB)", "Greatest \\|Vout - VDD/2\\| (mV)",
                *(["Greatest gain error against the transistors (dB)"] if compared else [])],
               body, [12, 8, 20, 20, 20, 20] if compared else [12, 10, 26, 26, 26]),
        *notes(record),
    ]
    if marked:
        lines += ["These points of the sweep are marked as misses or failures:", "", *(f"- {text}" for text in marked), ""]
    return lines + [".. image:: sweep.png", "   :alt: model over supply and temperature", ""]


def integration(padcap, corners):
    rows = need_corners(padcap, corners)
    body, capacitance = [], {}
    for corner in corners:
        entry = rows[corner]
        pad, s11 = (field_value(padcap, entry, column) for column in ("pad_cap_ff", "s11_at_zero_db"))
        body.append([corner, *cells(entry, [pad, s11])])
        if pad is not None:
            capacitance[corner] = pad
    if not capacitance:
        raise DatasheetError(f"{padcap.path}: no corner has a value")
    worst, value = pick_worst(capacitance, "min")

    lines = [
        *heading("Integration", "="),
        "ESD protection at RFIN is not part of the IP and belongs to the pad ring. The match absorbs "
        f"{fmt(value)} fF of shunt capacitance at RFIN (pad and ESD) before the worst S11 from 2.400 to 2.4835 GHz "
        f"reaches -6 dB, at {worst}, the worst corner. The figures are from {padcap.origin}.",
        "",
        *table(["Corner", "Pad capacitance at -6 dB (fF)", "S11 with no pad capacitance (dB)"], body, [30, 35, 35]),
        *notes(padcap),
    ]
    if missing := [corner for corner in corners if corner not in capacitance]:
        lines += [f"The pad capacitance run gave no value at {words(missing)}.", ""]
    lines += [
        "RFOUT drives the mixer input as specified, 100 fF of cap_cmim to VSS and 2 kohm of rppd through 2 pF of "
        "cap_cmim, at a DC level of VDD/2 held by the bias loop. Nothing but the mixer may load RFOUT.",
        "",
        "VDD must be a filtered supply, because ripple on VDD at 1 MHz reaches RFOUT with gain (Linearity and "
        "supply rejection).",
        "",
        "``make touchstone`` writes the two-port S-parameters of every corner (port 1 RFIN, port 2 RFOUT). They are "
        "build outputs and are not kept in doc/. Each file states its reference impedances and loads in its comment "
        "lines.",
        "",
        "::",
        "",
        *(f"   build/touchstone/nerveless_lna_{corner}.s2p" for corner in corners),
        "",
    ]
    return lines


def curves(config):
    return [
        *heading("Curves", "="),
        "Gain from EMF/2, S11 and noise figure from 2.30 to 2.60 GHz at the five corners, on the "
        f"{config.netlist}. Gain and S11 come from the rf bench of ``signoff run {config.path}`` and the noise figure "
        "from the noise_sweep bench of ``make curves``. The band is shaded, and the lines mark the limits.",
        "",
        ".. image:: rf_corners.png",
        "   :alt: gain, S11 and noise figure against frequency",
        "",
    ]


def render(root, run, core_run, records, gds, area_table, out):
    config = load_config(root, CONFIG)
    core_config = load_config(root, CORE_CONFIG)
    for folder, owner in ((run, config), (core_run, core_config)):
        check_netlists(folder, owner)
    values_path, core_path = Path(run, "spec", "values.csv"), Path(core_run, "spec", "values.csv")
    found = row_values(config, read_values(values_path), values_path)
    core_found = row_values(core_config, read_values(core_path), core_path)
    model = bench_figures(run, config, MODEL, [name for name, *_ in MODEL_FIGURES])
    loaded = {name: read_record(records, name) for name in RECORDS}
    corners = [corner["name"] for corner in config.corners]
    if missing := [image for image in IMAGES if not (Path(out).parent / image).is_file()]:
        raise DatasheetError(f"{Path(out).parent}: no {', '.join(missing)}")

    inputs = words([str(run), str(core_run), str(gds), f"the records in {records}"])
    lines = [f".. generated by {GENERATOR} from {inputs} by {COMMAND}; do not edit", ""]
    lines += design(config)
    lines += area(gds, read_area(area_table))
    lines += electrical(root, config, core_config, found, core_found, model, Sources())
    lines += mismatch(loaded["mismatch"], loaded["loopoff"], corners)
    lines += well_range(loaded["junction"])
    lines += linearity(loaded["linearity"], loaded["psrr"], loaded["sweep"])
    lines += integration(loaded["padcap"], corners)
    lines += curves(config)
    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the datasheet of nerveless_lna.")
    parser.add_argument("--root", default=".", help="the project root, where the configurations are")
    parser.add_argument("--run", default="build/signoff/nerveless_lna", help=f"the folder of signoff run {CONFIG}")
    parser.add_argument("--core-run", default="build/signoff/lna_core", help=f"the folder of signoff run {CORE_CONFIG}")
    parser.add_argument("--records", default="doc", help="the folder of the characterisation records")
    parser.add_argument("--gds", default="build/gds/lna_core.gds")
    parser.add_argument("--area", default="doc/area.csv", help="the estimated area of the parts outside the core")
    parser.add_argument("--out", default="doc/datasheet.rst")
    args = parser.parse_args(argv)

    try:
        text = render(args.root, args.run, args.core_run, args.records, args.gds, args.area, args.out)
    except (DatasheetError, ValueError, OSError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"{GENERATOR}: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
