"""Datasheet of nerveless_lna, written to doc/datasheet.rst by `make datasheet`.

The figures come from the sign-off runs that `make test` leaves in build/signoff, the
drawn core in build/gds/lna_core.gds, the routed sequencer of `make flow` and the
characterisation records in doc/.
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field, replace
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
    "rating": ["corner", "state", "pin_max_dbm", "limiting_pair", "pin_below_dbm", "vmax_below_v", "pin_above_dbm",
               "vmax_above_v", "netlist", "run"],
}

# gain and noise figure over the mismatch seeds: case, figure and corner
SPREAD_CASES = [
    ("rf_tt", "gain_db", "tt"),
    ("rf_ss_cold", "gain_db", "ss_cold"),
    ("noise_tt", "nf_db", "tt"),
    ("noise_ss_cold", "nf_db", "ss_cold"),
]
SPREAD_LABELS = {"gain_db": "gain at 2.44 GHz", "nf_db": "noise figure at 2.44 GHz"}
PAPER = "\"Replica-Based Automatic Bias Circuit for a Low-Voltage LNA\""

# power-down: rows of the specification and the figures read from the bench logs
SLEEP, WAKE, POWER = "sleep", "wake", "power"
SLEEP_ROWS = ("sleep_current_tt", "sleep_current")
WAKE_ROWS = ("wake_time", "wake_junction", "wake_function")
SLEEP_LEVELS = ("ref_mv", "gate_mv", "nw_below_vdd_mv", "rfout_below_vdd_mv")
CLOCK_HZ = 32e6

# wake-up sequencer: its counts, its rows and the figures read from the bench logs and the flow
SEQUENCER = "lna_wake"
SEQUENCER_RTL = "rtl/lna_wake.sv"
SEQUENCER_COUNTS = ("N_CHARGE", "N_SETTLE")
WAKEUP, FLOW, LOGIC = "wakeup", "flow", "logic"
WAKEUP_ROWS = ("ready_time", "ready_margin", "wakeup_function")
LOGIC_ROWS = ("logic_slack_slow", "logic_slack_fast", "logic_routed", "logic_bench", "logic_reset")
WAKEUP_SETTLING = ("rfout_settle_us", "gout_settle_us")
WAKEUP_FIGURES = ("settle_us", *WAKEUP_SETTLING, "dvdd_awake_ua", "dvdd_asleep_ua", "dvdd_stopped_na", "sleep_ns",
                  "enables_asleep_mv")
FLOW_REPORT = "build/flow/logs/ihp-sg13g2/lna_wake/base/6_report.json"
FLOW_KEYS = {
    "die": "finish__design__die__area",
    "core": "finish__design__core__area",
    "cell_area": "finish__design__instance__area__stdcell",
    "cells": "finish__design__instance__count__stdcell",
    "flops": "finish__design__instance__count__class:sequential_cell",
    "fill": "finish__design__instance__count__class:fill_cell",
}
FLOW_COUNTS = ("cells", "flops", "fill")
WAKEUP_RAW = "spec/wakeup/tt/wakeup.raw"
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
META_KEYS = ("generator", "command", "date", "netlist")
GOOD_STATUS = {"", "ok", "met", "pass", "passed", "done"}
REASON_COLUMNS = ("status", "note", "reason", "error")
IMAGES = ("lna_core.png", "lna_wake.png", "wakeup.png", "rf_corners.png", "sweep.png")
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
    ("BIAS_EN", "input", "enable from BIAS_EN of lna_wake, active high, with a pull-down inside the core. High turns "
     "the bias, the loop and the divider on, low puts the IP to sleep"),
    ("FAST_EN", "input", "fast-charge enable from FAST_EN of lna_wake, active high, with a pull-down inside the core. "
     "High closes the bypass across Rg"),
]

SEQUENCER_PINS = [
    ("CLK", "input", f"{CLOCK_HZ / 1e6:g} MHz clock from the radio's crystal, at DVDD levels"),
    ("RST_N", "input", "asynchronous reset, active low"),
    ("EN", "input", "enable from the radio, active high. Low clears the sequencer at once, without a clock edge"),
    ("BIAS_EN", "output", "to BIAS_EN of nerveless_lna"),
    ("FAST_EN", "output", "to FAST_EN of nerveless_lna"),
    ("READY", "output", "to the radio, high once the LNA has settled"),
    ("DVDD", "supply", "logic supply"),
    ("VSS", "ground", "ground, common with nerveless_lna"),
]


# receiver front end: nerveless_rx, present when the configuration has its benches
RX_RF, RX_DC, RX_WAKE = "rx_rf", "rx_dc", "rx_wake"
RX_PINS = [
    ("RFIN", "input", "RF input from the 50 ohm port, as on nerveless_lna"),
    ("OUT", "output", "RF current into the mixer's switches, through the 2 pF output capacitor"),
    ("VDD", "supply", "supply of the lna's blocks"),
    ("VDDG", "supply", "supply of the transconductor, on a pin of its own, within 10 mV of VDD at DC"),
    ("VSS", "ground", "ground, common to both"),
    ("IBIAS", "input", "bias current, as on nerveless_lna"),
    ("BIAS_EN", "input", "as on nerveless_lna; the transconductor sleeps and wakes with the lna"),
    ("FAST_EN", "input", "as on nerveless_lna"),
]
RX_FIGURES = {
    RX_RF: ["lna_gain_db"],
    RX_DC: ["gout_rfout_mv", "nw_below_vdd_mv", "gm_power_uw"],
    RX_WAKE: ["rfout_wake_us", "gout_wake_us"],
}

# crossing record of the front end, as lna/crossings.py writes it
CROSSINGS = "rx_crossings.rst"
CROSSING_COMMAND = "make rx-crossings"
CROSSING_CORNERS = ["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives"]
CROSSING_TITLE = re.compile(r"\.\. Generated by \S+ from the runs of ``([^`]+)``, \S+\.")
CROSSING_COUNT = re.compile(r"Of the (\d+) figures, (\d+) (?:meets its limit|meet their limits), (\d+) "
                            r"(?:misses its limit|miss their limits) and (\d+) (?:has no value|have no value)\.")
CROSSING_MISS = re.compile(r"- ``(\w+)`` at (\w+): (\S+) (\S*) missed \((at (?:least|most) [^)]+)\)"
                           r"(, a stretch row that gates nothing)?\.")
CROSSING_GAP = re.compile(r"- ``(\w+)`` at (\w+): no value\. (.+)")
CROSSING_CRASH = re.compile(r"- The (\w+) run at (\w+) crashed\. (.+)")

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
class Crossing:
    row: str
    corner: str
    value: float
    unit: str
    limit: str
    stretch: bool


@dataclass
class Crossings:
    path: Path
    figures: int
    corners: dict
    misses: list
    gaps: list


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


def row_values(config, values, path, pending=frozenset()):
    """{row name: {corner: Value}} of every row of the configuration, each at all of its corners.

    A row on signoff/pending that the run did not measure at any corner is kept with no values."""
    known = {corner["name"] for corner in config.corners}
    found = {}
    for row in config.rows:
        found[row.name] = {}
        corners = row_corners(config, row)
        if f"{config.name}:spec:{row.name}" in pending and not any((row.name, corner) in values for corner in corners):
            continue
        for corner in corners:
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


def corner_figures(run, config, bench, corner, names):
    """{name: value} printed by a bench of the sign-off run at one corner, every name present."""
    entry = config.benches.get(bench)
    if entry is None:
        raise DatasheetError(f"{config.path} has no bench {bench}")
    logs = ["command.log"] if "command" in entry else ["run.log", "post.log"]
    folder = Path(run, "spec", bench, corner)
    if not (folder / logs[0]).is_file():
        raise DatasheetError(f"{folder / logs[0]}: no such log")
    figures = {}
    for log in logs:
        if (folder / log).is_file():
            figures |= log_figures(folder / log, names)
    if missing := [name for name in names if name not in figures]:
        raise DatasheetError(f"{folder / logs[0]}: no {', '.join(missing)}")
    return figures


def bench_figures(run, config, bench, names):
    """{corner: {name: value}} printed by a bench of the sign-off run, each name at every corner."""
    return {corner["name"]: corner_figures(run, config, bench, corner["name"], names) for corner in config.corners}


def spice_value(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise DatasheetError(f"{where}: {text!r} is not a SPICE number")
    return float(match[1]) * SPICE_SCALE.get(match[2] or "", 1.0)


def deck_params(path):
    """{name: text} of the .param lines of a deck as run; a name set twice to different texts fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such deck")
    params = {}
    for line in path.read_text(errors="replace").splitlines():
        if line.lower().startswith(".param"):
            for name, text in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                if params.setdefault(name.lower(), text) != text:
                    raise DatasheetError(f"{path}: .param {name} is set to {params[name.lower()]} and to {text}")
    return params


def wake_timing(run, config):
    """(charge time, tone time) in seconds after BIAS_EN rises, from the wake deck as run at every corner."""
    found = set()
    for corner in config.corners:
        path = Path(run, "spec", WAKE, corner["name"], "run.sp")
        params = deck_params(path)
        if "tcharge" not in params or "ttone" not in params:
            raise DatasheetError(f"{path}: no .param tcharge or ttone")
        tone = re.fullmatch(r"\{\s*ten\s*\+\s*([^}\s]+)\s*\}", params["ttone"])
        if not tone:
            raise DatasheetError(f"{path}: ttone is {params['ttone']}, not {{ten+time}}")
        found.add((spice_value(params["tcharge"], f"{path} (tcharge)"), spice_value(tone[1], f"{path} (ttone)")))
    if len(found) != 1:
        raise DatasheetError(f"{Path(run, 'spec', WAKE)}: the decks differ in tcharge or ttone between corners")
    return found.pop()


def logic_supply(config):
    """{corner: DVDD in volts} from the dvdd parameter of every corner."""
    supply = {}
    for corner in config.corners:
        value = corner.get("params", {}).get("dvdd")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DatasheetError(f"{config.path}: corner {corner['name']} has no dvdd parameter in volts")
        supply[corner["name"]] = float(value)
    return supply


def sequence_counts(root):
    """{name: cycles} of the count parameters in the sequencer's RTL."""
    path = Path(root, SEQUENCER_RTL)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    counts = {}
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = re.match(r"\s*parameter\s+(?:int\s+)?(\w+)\s*=\s*([^,;)\s]+)", line)
        if not match or match[1] not in SEQUENCER_COUNTS:
            continue
        if match[1] in counts:
            raise DatasheetError(f"{path}:{line_number}: a second parameter {match[1]}")
        if not match[2].isdigit() or int(match[2]) < 1:
            raise DatasheetError(f"{path}:{line_number}: {match[1]} = {match[2]} is not a whole number of cycles")
        counts[match[1]] = int(match[2])
    if missing := [name for name in SEQUENCER_COUNTS if name not in counts]:
        raise DatasheetError(f"{path}: no parameter {', '.join(missing)}")
    return counts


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


def rst_sections(lines):
    """{heading: [(line number, text)]} of a document whose headings are underlined with = or -."""
    sections, title, index = {}, None, 0
    while index < len(lines):
        line = lines[index]
        rule = lines[index + 1] if index + 1 < len(lines) else ""
        if line.strip() and rule in ("=" * len(line), "-" * len(line)):
            if line in sections:
                raise DatasheetError(f"line {index + 1}: a second heading {line!r}")
            title, sections[line] = line, []
            index += 2
            continue
        if title is not None:
            sections[title].append((index + 1, line))
        index += 1
    return sections


def list_table(lines):
    """Rows of the first list-table among numbered lines, each a list of its cells."""
    rows = []
    for _, line in lines:
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[len("     - "):].strip())
        elif rows and not line.strip():
            break
    return rows


def read_crossings(path):
    """Corners, misses and figures without a value of a crossing record of lna/crossings.py."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such record ({CROSSING_COMMAND} writes it)")
    lines = path.read_text().splitlines()
    title = CROSSING_TITLE.fullmatch(lines[0]) if lines else None
    if title is None:
        raise DatasheetError(f"{path}:1: not the title line of a crossing record")
    if title[1] != CROSSING_COMMAND:
        raise DatasheetError(f"{path}:1: written by {title[1]}, not {CROSSING_COMMAND}")
    try:
        sections = rst_sections(lines)
    except DatasheetError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if missing := [name for name in ("Corners", "Results") if name not in sections]:
        raise DatasheetError(f"{path}: no section {', '.join(missing)}")

    # corners
    rows = list_table(sections["Corners"])
    if not rows or rows[0] != CROSSING_CORNERS:
        raise DatasheetError(f"{path}: the corner table's header is not {', '.join(CROSSING_CORNERS)}")
    corners = {}
    for entries in rows[1:]:
        if len(entries) != len(CROSSING_CORNERS) or not all(entries):
            raise DatasheetError(f"{path}: the corner row {entries[0]!r} does not match the header")
        name, process, vdd, temp, passives = entries
        if name in corners:
            raise DatasheetError(f"{path}: a second corner {name}")
        corners[name] = (process, number(vdd, f"{path} ({name}, VDD)"), number(temp, f"{path} ({name}, temperature)"),
                         passives)
    if not corners:
        raise DatasheetError(f"{path}: no corners")

    counts = [match for _, line in sections["Results"] if (match := CROSSING_COUNT.fullmatch(line))]
    if len(counts) != 1:
        raise DatasheetError(f"{path}: no single count of the figures under Results")
    missed, empty = int(counts[0][3]), int(counts[0][4])

    # misses and figures without a value
    misses, gaps, listed = [], [], 0
    for line_number, line in sections.get("Misses and missing values", []):
        if not line.strip():
            continue
        where = f"{path}:{line_number}"
        if match := CROSSING_MISS.fullmatch(line):
            misses.append(Crossing(match[1], match[2], number(match[3], where), match[4], match[5],
                                   bool(match[6])))
        elif match := CROSSING_GAP.fullmatch(line):
            gaps.append(f"``{match[1]}`` has no value at {match[2]}. {match[3]}")
            listed += 1
        elif match := CROSSING_CRASH.fullmatch(line):
            gaps.append(f"The {match[1]} run at {match[2]} crashed. {match[3]}")
        else:
            raise DatasheetError(f"{where}: {line!r} is neither a miss nor a missing value")
        if match[2] not in corners:
            raise DatasheetError(f"{where}: corner {match[2]} is not in the corner table")
    if len(misses) != missed or listed != empty:
        raise DatasheetError(f"{path}: {len(misses)} misses and {listed} figures without a value are listed, "
                             f"but {missed} and {empty} are counted under Results")
    return Crossings(path, int(counts[0][1]), corners, misses, gaps)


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


def flow_report(path):
    """Area and cell counts of the routed sequencer from the flow's final report."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such report (make flow writes it)")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a table of metrics")
    found = {}
    for name, key in FLOW_KEYS.items():
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
        value = report[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise DatasheetError(f"{path}: {key} is {value!r}, not a number")
        if name in FLOW_COUNTS and value != int(value):
            raise DatasheetError(f"{path}: {key} is {value!r}, not a count")
        found[name] = value
    if found["die"] == 0 or found["core"] > found["die"] or found["cell_area"] > found["core"]:
        raise DatasheetError(f"{path}: the die, core and cell areas do not nest")
    return found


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


def between(values):
    low, high = min(values), max(values)
    return fmt(low) if fmt(low) == fmt(high) else f"{fmt(low)} to {fmt(high)}"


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
        self.rendered = False

    def key(self, netlist, command, bench=""):
        if self.rendered and (netlist, command, bench) not in self.keys:
            raise DatasheetError(f"source {netlist}, {command} {bench} is not in the table of sources")
        return self.keys.setdefault((netlist, command, bench), str(len(self.keys) + 1))

    def render(self):
        self.rendered = True
        body = [[key, netlist, f"``{command}``" + (f", {bench} bench" if bench else "")]
                for (netlist, command, bench), key in self.keys.items()]
        return table(["Source", "Netlist", "Run"], body, [8, 46, 46])


def gate_netlist(config):
    return (f"{config.netlist}, and {SEQUENCER} as its routed gate netlist on the schematic standard cells, with "
            "estimated wire loads")


def bench_source(config, sources, bench):
    """Source of the figures of a bench of the main configuration, other than the model."""
    run = f"signoff run {config.path}"
    if bench == WAKEUP:
        return sources.key(gate_netlist(config), run)
    if bench == FLOW:
        return sources.key(f"routed {SEQUENCER}, wiring extracted by OpenRCX", run, FLOW)
    if bench == LOGIC:
        return sources.key(f"RTL of {SEQUENCER}", run, LOGIC)
    return sources.key(config.netlist, run)


# sections

def design(config):
    vdd = [corner["vdd"] for corner in config.corners]
    temp = [corner["temp"] for corner in config.corners]
    dvdd = logic_supply(config).values()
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
        f"The wake-up sequencer {SEQUENCER} is delivered with the IP and runs on its own logic supply (DVDD).",
        "",
        *table(["Pin", "Direction", "Function"], [list(pin) for pin in SEQUENCER_PINS], [12, 12, 76]),
        *heading("Operating conditions", "-"),
        *table(["Parameter", "Condition"], [
            ["Supply (VDD)", f"{plain(min(vdd))} to {plain(max(vdd))} V"],
            ["Logic supply (DVDD)", f"{plain(min(dvdd))} to {plain(max(dvdd))} V"],
            ["Clock (CLK)", frequency(CLOCK_HZ)],
            ["Temperature", f"{plain(min(temp))} to {plain(max(temp))} C"],
            ["Bias current", "1 uA into IBIAS, sourced from VDD"],
            ["Source at RFIN", "50 ohm"],
            ["Load at RFOUT", "mixer input, 100 fF of cap_cmim to VSS and 2 kohm of rppd through 2 pF of cap_cmim"],
        ], [30, 70]),
    ]


def area(gds, parts, flow, report):
    width, height = core_size(gds)
    core = width * height
    body = [[f"{TOP_CELL}, drawn", f"{core:,.0f}",
             f"{fmt(width, 4)} um x {fmt(height, 4)} um, bounding box of the top cell in ``{gds}`` (``make layout``)"]]
    body.append([f"{SEQUENCER}, routed", f"{flow['die']:,.0f}",
                 f"die of the routed block in ``{report}`` (``make flow``). Its core of {flow['core']:,.0f} um2 holds "
                 f"{flow['cells']:,.0f} standard cells of {flow['cell_area']:,.0f} um2, {flow['flops']:,.0f} of them "
                 f"flip-flops, and {flow['fill']:,.0f} fill cells"])
    body += [[escape(part), f"about {rounded(value)}" if "estimate" in basis else f"{value:,.0f}", escape(basis)]
             for part, value, basis in parts]
    body.append(["total", f"about {rounded(core + flow['die'] + sum(value for _, value, _ in parts))}",
                 "the drawn core, the routed sequencer and every part outside them"])
    return [
        *heading("Area", "="),
        f"The core (lna_core) is drawn and extracted, and the sequencer ({SEQUENCER}) is placed and routed by the "
        "kit's stock OpenROAD flow. The match, the coupling and the divider stay outside the core as schematics, so "
        "their area is estimated from their sizes in the cells.",
        "",
        *table(["Part", "Area (um2)", "Basis"], body, [34, 16, 50]),
        ".. image:: lna_core.png",
        "   :alt: layout of lna_core",
        "",
        "The picture is drawn from the same GDS by ``doc/layout_plot.py`` (``make plots``).",
        "",
        ".. image:: lna_wake.png",
        f"   :alt: routed layout of {SEQUENCER}",
        "",
        f"The routed {SEQUENCER} is drawn from the flow's GDS by ``doc/lna_wake_plot.py`` (``make flow-plot``).",
        "",
    ]


def electrical(root, config, core_config, found, core_found, model, sources):
    main_run = f"signoff run {config.path}"
    main_source = sources.key(config.netlist, main_run)
    core_source = sources.key(core_config.netlist, f"signoff run {core_config.path}")
    model_source = sources.key("model", main_run, MODEL)
    transistor_source = sources.key(config.netlist, main_run, MODEL)
    # numbered here because the sections after this table refer to it
    bench_source(config, sources, WAKEUP)
    corners = [corner["name"] for corner in config.corners]
    pending = pending_keys(root)

    body, misses, unmeasured = [], [], []
    for owner, values, default in ((config, found, main_source), (core_config, core_found, core_source)):
        for row in owner.rows:
            if not values[row.name]:
                unmeasured.append(f"``{row.name}`` ({escape(row.about)})")
                continue
            bench = row.figure.partition(".")[0]
            if owner is core_config:
                source = default
            elif bench == MODEL:
                source = model_source
            else:
                source = bench_source(config, sources, bench)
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
    if unmeasured:
        lines += ["These rows were not measured in this run and stand on ``signoff/pending``:", "",
                  *(f"- {row}" for row in unmeasured), ""]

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


def judged(value, rows):
    """A figure as a table cell, marked when any of the rows that judge it misses."""
    text = fmt(value)
    return f"**{text} missed**" if any(not row.meets(value) for row in rows) else text


def limit_text(config, rows):
    return ", ".join(row.limit + (f" at {words(row_corners(config, row))}" if row.corners else "") for row in rows)


def power_down(run, config, found, sources, counts):
    rows = {row.name: row for row in config.rows}
    if missing := [name for name in (*SLEEP_ROWS, *WAKE_ROWS) if name not in rows]:
        raise DatasheetError(f"{config.path}: no row {', '.join(missing)}")
    ibias_on = bench_figures(run, config, SLEEP, ["vdd_ibias_na"])
    levels = bench_figures(run, config, SLEEP, list(SLEEP_LEVELS))
    enable = corner_figures(run, config, POWER, "tt", ["enable_ua"])["enable_ua"]
    charge, tone = wake_timing(run, config)
    cycles = charge * CLOCK_HZ
    if abs(cycles - round(cycles)) > 1e-6:
        raise DatasheetError(f"{Path(run, 'spec', WAKE)}: tcharge of {charge:g} s is not a whole number of "
                             f"{frequency(CLOCK_HZ)} cycles")
    if round(cycles) != counts["N_CHARGE"]:
        raise DatasheetError(f"{Path(run, 'spec', WAKE)}: the wake bench charges for {round(cycles)} cycles, "
                             f"{SEQUENCER_RTL} for N_CHARGE = {counts['N_CHARGE']}")
    source = bench_source(config, sources, WAKE)
    sleep_source = bench_source(config, sources, SLEEP)
    both_sources = ", ".join(dict.fromkeys((sleep_source, source)))
    if sleep_source == source:
        source_text = f"The sleep and wake-up figures (source {source})"
    else:
        source_text = f"The sleep figures (source {sleep_source}) and the wake-up figures (source {source})"

    corners = [corner["name"] for corner in config.corners]
    for name in (SLEEP_ROWS[-1], *WAKE_ROWS):
        if missing := [corner for corner in corners if corner not in found[name]]:
            raise DatasheetError(f"{run}: row {name} has no value at {', '.join(missing)}")

    # the sleep current at tt is judged by both sleep rows
    body = []
    for corner in corners:
        sleeping = [rows[name] for name in SLEEP_ROWS if corner in found[name]]
        body.append([corner, judged(found[SLEEP_ROWS[-1]][corner].value, sleeping),
                     fmt(ibias_on[corner]["vdd_ibias_na"]),
                     *(judged(found[name][corner].value, [rows[name]]) for name in WAKE_ROWS),
                     both_sources])
    body.append(["Row", ", ".join(f"``{name}``" for name in SLEEP_ROWS), "sleep bench log (``vdd_ibias_na``)",
                 *(f"``{name}``" for name in WAKE_ROWS), ""])
    body.append(["Limit", limit_text(config, [rows[name] for name in SLEEP_ROWS]), "-",
                 *(limit_text(config, [rows[name]]) for name in WAKE_ROWS), ""])

    tt_sleep = found[SLEEP_ROWS[-1]].get("tt")
    ground = max(max(figures["ref_mv"], figures["gate_mv"]) for figures in levels.values())
    supply = max(max(figures["nw_below_vdd_mv"], figures["rfout_below_vdd_mv"]) for figures in levels.values())
    lines = [
        *heading("Power-down", "="),
        "BIAS_EN and FAST_EN come from the wake-up sequencer. BIAS_EN low puts the IP to sleep, and FAST_EN "
        "shortens the charging of REF and G when it wakes.",
        "",
        *table(["State", "BIAS_EN", "FAST_EN", "Condition"], [
            ["asleep", "low", "low", "bias, loop and divider off"],
            ["charging", "high", "high", "bypass across Rg closed while REF and G charge from the divider"],
            ["on", "high", "low", "bypass open, the loop holds RFOUT at VDD/2"],
        ], [14, 12, 12, 62]),
        "Asleep, the receiver of BIAS_EN in the core drives three switches in the error amplifier and the "
        "header of the divider:",
        "",
        *table(["Node", "Asleep", "Effect"], [
            ["IBIAS (mirror line)", "VSS", "the tail of the OTA and the sink of the second stage are off"],
            ["first-stage output", "VDD", "the second stage is off"],
            ["CTRL", "VDD", "NW sits at VDD with no forward bias, so neither the p+ to n-well junctions nor the "
                            "parasitic PNP conduct"],
            ["divider header", "off", "its gate is on BIAS_OFF, the regenerated level of the receiver, and REF "
                                      "and G fall to VSS"],
            ["RFOUT", "VDD", "held through the PMOS of the main stage, whose gate is at VSS"],
        ], [22, 10, 68]),
        f"In the sleep bench, REF and G settle within {fmt(ground)} mV of VSS and NW and RFOUT within "
        f"{fmt(supply)} mV of VDD at every corner.",
        "",
        *heading("Sleep current and wake-up", "-"),
        f"{source_text} are from ``signoff run {config.path}`` in {run}. The current with IBIAS left on is "
        "printed by the sleep bench into its log. The bench's bias source then still draws its 1 uA from VDD and "
        "sinks it to VSS through the switch on the mirror line.",
        "",
        *table(["Corner", "VDD current asleep, IBIAS off (nA)", "VDD current asleep, IBIAS on (nA)",
                "Wake-up time (us)", "Junction current at the deepest forward bias while waking (uA)",
                "Gain of the tone after the wake-up (dB)", "Source"], body, [10, 16, 16, 14, 18, 16, 10]),
    ]
    if tt_sleep is not None:
        lines += [f"The bias source should be switched off with BIAS_EN, because at tt it adds "
                  f"{fmt(ibias_on['tt']['vdd_ibias_na'] - tt_sleep.value)} nA to the sleep current.", ""]

    lines += [
        *heading("Wake-up sequence", "-"),
        f"The wake bench drives the sequence below, its times read from the deck as run in {run}. Time zero is "
        "the rise of BIAS_EN, and the wake-up time runs from it until RFOUT stays within 5 mV of its final value.",
        "",
        *table(["Time (us)", "Event"], [
            ["0", "BIAS_EN and FAST_EN rise together, the bypass across Rg closes and REF and G charge from the "
                  "divider"],
            [fmt(charge * 1e6), f"FAST_EN falls after {round(cycles)} cycles of the sequencer's "
                                f"{frequency(CLOCK_HZ)} clock, which covers the divider's 8.1 time constants at "
                                "ss_cold (2.45 us) with margin"],
            [fmt(tone * 1e6), "the tone of row ``wake_function`` starts"],
        ], [16, 84]),
        *heading("Sequencer interface", "-"),
        "Nothing in the IP senses VDD, and READY does not see it. EN may therefore be asserted only while VDD is "
        "within its operating range, and must be dropped before VDD is removed.",
        "",
        f"While the IP is awake, the pull-down on BIAS_EN draws {fmt(enable)} uA from the sequencer's supply at tt "
        f"(power bench, ``enable_ua``, source {source}). This current is not part of the VDD figures.",
        "",
    ]
    return lines


def sequencer(run, config, found, sources, counts):
    rows = {row.name: row for row in config.rows}
    if missing := [name for name in (*WAKEUP_ROWS, *LOGIC_ROWS) if name not in rows]:
        raise DatasheetError(f"{config.path}: no row {', '.join(missing)}")
    corners = [corner["name"] for corner in config.corners]
    for name in WAKEUP_ROWS:
        if missing := [corner for corner in corners if corner not in found[name]]:
            raise DatasheetError(f"{run}: row {name} has no value at {', '.join(missing)}")
    wakeup = bench_figures(run, config, WAKEUP, list(WAKEUP_FIGURES))
    supply = logic_supply(config)
    source = bench_source(config, sources, WAKEUP)

    # the margin row is judged against settle_us, so it must be the later output
    for corner in corners:
        figures = wakeup[corner]
        later = max(figures[name] for name in WAKEUP_SETTLING)
        if not math.isclose(figures["settle_us"], later, rel_tol=1e-6, abs_tol=1e-9):
            raise DatasheetError(f"{Path(run, 'spec', WAKEUP, corner)}: settle_us is {figures['settle_us']:g}, not "
                                 f"the later of rfout_settle_us and gout_settle_us ({later:g})")

    # READY is set on edge charge + settle + 3, and edge 1 comes up to a period after EN
    charge, settle = (counts[name] for name in SEQUENCER_COUNTS)
    period_us = 1e6 / CLOCK_HZ
    ready_edge = charge + settle + 3
    states = [
        ["SLEEP", "0", "0", "0", "EN and RST_N are both high, through the synchroniser"],
        ["CHARGE", "1", "1", "0", f"after {charge} cycles (``N_CHARGE``, {fmt(charge * period_us)} us)"],
        ["SETTLE", "1", "0", "0", f"after {settle} cycles (``N_SETTLE``, {fmt(settle * period_us)} us)"],
        ["ON", "1", "0", "1", "EN or RST_N falls"],
    ]

    # wake-up against both outputs
    ready, margin, gain = (rows[name] for name in WAKEUP_ROWS)
    body = [[corner, judged(found[ready.name][corner].value, [ready]),
             *(fmt(wakeup[corner][name]) for name in WAKEUP_SETTLING),
             judged(found[margin.name][corner].value, [margin]), judged(found[gain.name][corner].value, [gain]),
             source] for corner in corners]
    body.append(["Row", f"``{ready.name}``", *(f"wakeup bench log (``{name}``)" for name in WAKEUP_SETTLING),
                 f"``{margin.name}``", f"``{gain.name}``", ""])
    body.append(["Limit", limit_text(config, [ready]), "-", "-", limit_text(config, [margin]),
                 limit_text(config, [gain]), ""])
    margins = {corner: found[margin.name][corner].value for corner in corners}
    if early := [corner for corner in corners if margins[corner] < 0]:
        margin_text = f"READY rises before RFOUT and GOUT have both settled at {words(early)}."
    else:
        margin_text = (f"One count serves every corner, so READY comes {between(margins.values())} us after the "
                       "later of RFOUT and GOUT has settled.")
    gout_later = [corner for corner in corners
                  if wakeup[corner]["gout_settle_us"] > wakeup[corner]["rfout_settle_us"]]
    if gout_later:
        margin_text += f" GOUT is the later output at {words(gout_later)}."

    # logic supply
    logic_body = []
    for corner in corners:
        awake, asleep, stopped = (wakeup[corner][name] for name in ("dvdd_awake_ua", "dvdd_asleep_ua",
                                                                      "dvdd_stopped_na"))
        logic_body.append([corner, plain(supply[corner]), fmt(awake), fmt(asleep), fmt(stopped),
                           *(fmt(current * supply[corner]) for current in (awake, asleep, stopped)),
                           fmt(wakeup[corner]["sleep_ns"]), source])
    logic_body.append(["Row", "corner parameter ``dvdd``",
                       *(f"wakeup bench log (``{name}``)" for name in ("dvdd_awake_ua", "dvdd_asleep_ua",
                                                                       "dvdd_stopped_na")),
                       "current times DVDD", "current times DVDD", "current times DVDD",
                       "wakeup bench log (``sleep_ns``)", ""])
    sleep_ns = [wakeup[corner]["sleep_ns"] for corner in corners]
    enables = max(wakeup[corner]["enables_asleep_mv"] for corner in corners)

    return [
        *heading("Wake-up sequencer", "="),
        f"{SEQUENCER} turns the radio's enable into BIAS_EN and FAST_EN for the analog part and a ready flag for the "
        f"radio. It is synthesisable SystemVerilog (``{SEQUENCER_RTL}``), placed and routed by the kit's stock "
        f"OpenROAD flow (``make flow``), and clocked at {frequency(CLOCK_HZ)} from the radio's crystal. The state is "
        "held in the output registers themselves, so every output comes straight from a flip-flop and no decode "
        "glitch reaches a switch in the core.",
        "",
        *table(["State", "BIAS_EN", "FAST_EN", "READY", "Leaves when"], states, [14, 12, 12, 12, 50]),
        "EN low or RST_N low clears every register at once, from any state and without a clock edge, because the "
        "radio may stop its crystal right after it drops EN. The release of both passes through a two-flop "
        "synchroniser, so BIAS_EN rises on the third rising edge of CLK after EN and RST_N are both high, and "
        f"READY {charge + settle} edges later. As EN rises between clock edges, READY follows it by "
        f"{fmt((ready_edge - 1) * period_us)} to {fmt(ready_edge * period_us)} us plus the clock-to-output delay of "
        "its register. A new EN restarts the sequence from CHARGE. N_CHARGE and N_SETTLE are parameters of "
        f"``{SEQUENCER_RTL}``, fixed when the flow synthesises it.",
        "",
        ".. image:: wakeup.png",
        "   :alt: EN, BIAS_EN, FAST_EN, READY, RFOUT, GOUT and NW against time",
        "",
        f"The diagram is the wakeup bench at tt (source {source}), drawn from ``{Path(run, WAKEUP_RAW)}`` by "
        "``doc/plots.py`` (``make plots``). Time zero is the rise of EN at half its swing. The diagram covers the "
        "whole run, through the tone after READY and the fall of EN that puts the part back to sleep.",
        "",
        *heading("Wake-up with the sequencer", "-"),
        f"The wakeup bench of ``signoff run {config.path}`` (in {run}) runs the routed {SEQUENCER} with "
        "nerveless_rx, the whole front end, at every corner. VDD and VDDG come from one source, each through its own "
        "bond wire, and DVDD from a supply of its own. The READY time runs from EN to READY, each at half its swing, "
        "and each settling time from EN until that output stays within 5 mV of its final value. The margin is the "
        "READY time less the later of the two settling times, so READY is judged against both RFOUT and GOUT. The "
        "gain is that of the tone from EMF/2 to RFOUT.",
        "",
        *table(["Corner", "READY after EN (us)", "RFOUT settled after EN (us)", "GOUT settled after EN (us)",
                "Margin (us)", "Gain of the tone after READY (dB)", "Source"], body, [12, 14, 16, 16, 14, 16, 12]),
        margin_text,
        "",
        *heading("Logic supply", "-"),
        f"The DVDD figures come from the routed gate netlist of {SEQUENCER} on the kit's standard-cell SPICE in "
        "ngspice, that is from the schematic transistors of the cells with an estimated wire load on every routed "
        "net, and not from the power report of the flow. The wakeup bench reads the current in ON after READY, "
        "where it includes the current of the pull-down on BIAS_EN. After the tone, EN falls and the bench reads the "
        "current in SLEEP with the clock running and again with it stopped. The power is the current times the "
        "corner's DVDD.",
        "",
        *table(["Corner", "DVDD (V)", "ON after READY (uA)", "Asleep, clock running (uA)",
                "Asleep, clock stopped (nA)", "Power in ON (uW)", "Power asleep, clock running (uW)",
                "Power asleep, clock stopped (nW)", "BIAS_EN after EN falls (ns)", "Source"], logic_body,
               [10, 8, 10, 10, 10, 10, 10, 10, 12, 10]),
        f"BIAS_EN falls {between(sleep_ns)} ns after EN, each at half its swing, because EN clears the registers "
        f"without a clock edge. Once asleep, BIAS_EN, FAST_EN and READY stay below {fmt(enables)} mV at every "
        "corner.",
        "",
        *heading("Logic timing and tests", "-"),
        f"The rows ``{LOGIC_ROWS[0]}`` and ``{LOGIC_ROWS[1]}`` judge the routed block with one library corner "
        "loaded at a time, the slow library at 1.08 V and 125 C and the fast one at 1.32 V and -40 C, each with a "
        "5 % derate on early and late paths and the wiring that OpenRCX extracted in the flow. "
        f"``{LOGIC_ROWS[2]}`` counts the routing, DRC and antenna violations of the block, ``{LOGIC_ROWS[3]}`` the "
        "failures of a self-checking Icarus bench against a reference model of the sequence, and "
        f"``{LOGIC_ROWS[4]}`` the outputs still unknown after reset when every register starts unknown.",
        "",
    ]


def pair_text(pair, where):
    nets = pair.split("_")
    if len(nets) != 2 or not all(nets):
        raise DatasheetError(f"{where}: {pair!r} is not a pair of nets")
    return f"{nets[0].upper()} to {nets[1].upper()}"


def front_end(run, config, sources, records):
    """The receiver front end nerveless_rx, when the configuration has its benches."""
    if not all(bench in config.benches for bench in RX_FIGURES):
        return []
    corners = [corner["name"] for corner in config.corners]
    figures = {bench: bench_figures(run, config, bench, names) for bench, names in RX_FIGURES.items()}
    crossings = read_crossings(Path(records, CROSSINGS))
    source = bench_source(config, sources, RX_RF)
    body = [[corner, fmt(figures[RX_RF][corner]["lna_gain_db"]),
             *(fmt(figures[RX_DC][corner][name]) for name in RX_FIGURES[RX_DC]),
             *(fmt(figures[RX_WAKE][corner][name]) for name in RX_FIGURES[RX_WAKE]), source] for corner in corners]
    return [
        *heading("Receiver front end", "="),
        "nerveless_rx is the receiver front end: nerveless_lna with the transconductor of the mixer (nerveless_gm) "
        "placed against RFOUT. The transconductor is an inverter of 14 units of the lna's own unit finger pair with "
        "its gates at VDD/2 from a divider of its own (REFG, on VDDG) through 34.6 kohm, its input coupled from RFOUT "
        "by 1.2 pF and its output into the mixer's switches by 2 pF. Its PMOS bulks sit on NW, the well that the "
        "lna's error amplifier drives, so the lna's replica loop holds GOUT at VDD/2 as it holds RFOUT, to within "
        "the transconductor's own mismatch, and no second loop is needed. Its divider's header takes BIAS_OFF, so it "
        "sleeps and wakes with the lna.",
        "",
        *heading("Pins of nerveless_rx", "-"),
        *table(["Pin", "Direction", "Function"], [list(pin) for pin in RX_PINS], [12, 12, 76]),
        "NW is set against VDD, so a DC difference between VDD and VDDG moves GOUT, and gout_dc_error is met only with "
        "VDDG equal to VDD. It fails with VDDG 10 mV above or below VDD. The benches feed both from one source, each "
        "through its own 0.5 ohm and 1 nH with 10 pF beside each pin, and load OUT with 100 ohm of rppd and 50 fF of "
        "cap_cmim to VSS in place of the switches and the baseband amplifier. The transconductances are the current in "
        "that resistor over half the port's EMF and over the voltage at RFOUT. The noise figure is read as that "
        "current, with the resistor noiseless because its noise belongs to the mixer. The rows of the front end "
        "(``rx_``, ``gm_`` and ``gout_``) are in the table of electrical characteristics.",
        "",
        *table(["Corner", "LNA gain into the transconductor, from EMF/2 (dB)", "GOUT - RFOUT (mV)",
                "NW below VDD (mV)", "VDDG power (uW)", "RFOUT settled after BIAS_EN (us)",
                "GOUT settled after BIAS_EN (us)", "Source"], body, [10, 16, 12, 12, 12, 14, 14, 10]),
        f"Figures from the logs of the {RX_RF}, {RX_DC} and {RX_WAKE} benches of ``signoff run {config.path}`` in "
        f"{run}.",
        "",
        *crossing_misses(crossings),
    ]


def crossing_misses(crossings):
    origin = (f"The crossing record of the front end (``{crossings.path}``) is written by ``{CROSSING_COMMAND}``, "
              "which runs outside CI")
    if not crossings.misses:
        lines = [f"{origin}, and holds no miss.", ""]
    else:
        body = []
        for miss in crossings.misses:
            process, vdd, temp, passives = crossings.corners[miss.corner]
            body.append([miss.corner, process, plain(vdd), plain(temp), escape(passives),
                         f"``{miss.row}``" + (", stretch" if miss.stretch else ""),
                         f"{fmt(miss.value)} {miss.unit}".strip(), miss.limit])
        lines = [
            f"{origin}. Of its {crossings.figures} figures, "
            + ("this one misses its limit:" if len(body) == 1 else "these miss their limits:"),
            "",
            *table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives", "Row", "Figure", "Limit"], body,
                   [12, 8, 8, 10, 18, 18, 14, 12]),
        ]
    if crossings.gaps:
        lines += ["These crossings have no value in the record:", "", *(f"- {gap}" for gap in crossings.gaps), ""]
    return [*heading("Crossing corners", "-"), *lines]


def input_rating(record):
    rated = next((match for note in record.notes
                  if (match := re.match(r"rated voltage:\s*(\S+)\s*V\b", note, re.IGNORECASE))), None)
    if rated is None:
        raise DatasheetError(f"{record.path}: no comment line on the rated voltage")
    rated = number(rated[1], f"{record.path} (rated voltage)")

    corners, ratings, failed = [], {"awake": {}, "asleep": {}}, []
    for entry in record.rows:
        where = f"{record.path}:{entry['line']}"
        if entry["state"] not in ratings:
            raise DatasheetError(f"{where}: state {entry['state']!r} is neither awake nor asleep")
        if entry["corner"] in ratings[entry["state"]]:
            raise DatasheetError(f"{where}: a second {entry['state']} row for {entry['corner']}")
        if entry["corner"] not in corners:
            corners.append(entry["corner"])
        text = entry["pin_max_dbm"]
        if text.lower().startswith("failed"):
            failed.append((entry["corner"], entry["state"]))
            ratings[entry["state"]][entry["corner"]] = (None, escape(text))
        else:
            ratings[entry["state"]][entry["corner"]] = (number(text, f"{where} (pin_max_dbm)"),
                                                        pair_text(entry["limiting_pair"], where))
    body = []
    for corner in corners:
        shown = []
        for state in ratings:
            value, text = ratings[state].get(corner, (None, "no row"))
            shown += [fmt(value), text] if value is not None else [f"**no value** ({text})", "-"]
        body.append([corner, *shown])

    least = {}
    for state, values in ratings.items():
        measured = {corner: value for corner, (value, _) in values.items() if value is not None}
        if not measured:
            raise DatasheetError(f"{record.path}: no {state} rating at any corner")
        least[state] = pick_worst(measured, "min")
    both = [corner for corner in corners if all(ratings[state].get(corner, (None,))[0] is not None for state in ratings)]
    awake_lower = [corner for corner in both if ratings["awake"][corner][0] < ratings["asleep"][corner][0]]

    corner, asleep = least["asleep"]
    lines = [
        *heading("Input power rating", "="),
        f"The rating is the largest available power at RFIN for which no lv MOS device sees more than "
        f"{fmt(rated)} V across any two of its terminals. The limiting pair is that of the top-level nets with the "
        f"largest voltage at the grid point just above the rating. The figures are from {record.origin}.",
        "",
        *table(["Corner", "Awake (dBm)", "Limiting pair, awake", "Asleep (dBm)", "Limiting pair, asleep"], body,
               [16, 20, 22, 20, 22]),
        *notes(replace(record, notes=[note for note in record.notes if not note.lower().startswith("worst ")])),
        f"Over the corners of the record, the input must stay below {fmt(least['awake'][1])} dBm while the IP is "
        f"awake ({least['awake'][0]}) and below {fmt(asleep)} dBm while it sleeps ({corner}).",
        "",
    ]
    if failed:
        lines += [f"The rating run gave no value {words([f'{state} at {corner}' for corner, state in failed])}.", ""]
    if awake_lower:
        lines += [f"At {words(awake_lower)} the awake rating is the lower one.", ""]
    else:
        lines += ["Asleep is the worse state. G then sits at VSS, so the gates of the PMOS see VDD plus the swing "
                  "of the input.", ""]
    lines += [f"A shared antenna pin sees the transmitter while the LNA sleeps, so the radio must keep the "
              f"transmitter's leakage into RFIN below {fmt(asleep)} dBm.", ""]
    return lines


def failed_case(entry):
    note = entry.get("note", "")
    return note if note.lower().startswith("failed") else ""


def spread_cells(record, entry, columns):
    """The figures of a mismatch row, or a failed run with its reason in their place."""
    if reason := failed_case(entry):
        reason = reason.partition(":")[2].strip() or reason
        return [f"**failed** ({escape(reason)})", *["-"] * (len(columns) - 1)]
    return cells(entry, [field_value(record, entry, column) for column in columns])


def spread(record):
    """Gain and noise figure over the mismatch seeds at tt and ss_cold, every case required."""
    found, body = {}, []
    for case, figure, corner in SPREAD_CASES:
        entries = [entry for entry in record.rows if entry["case"] == case]
        if not entries:
            continue
        if len(entries) > 1 or entries[0]["figure"].rpartition(".")[2] != figure:
            raise DatasheetError(f"{record.path}:{entries[0]['line']}: case {case} needs exactly one row of {figure}")
        entry = found[case] = entries[0]
        body.append([corner, SPREAD_LABELS[figure], entry["samples"] or "-",
                     *spread_cells(record, entry, ("mean", "sigma", "min", "max")), entry["unit"] or "-",
                     f"``{entry['run']}``" if entry["run"] else "-"])
    if missing := [case for case, *_ in SPREAD_CASES if case not in found]:
        raise DatasheetError(f"{record.path}: no row for case {', '.join(missing)} (make mismatch, then "
                             "make mismatch-record)")
    netlist = "; ".join(dict.fromkeys(entry["netlist"] for entry in found.values() if entry["netlist"]))
    return [
        *heading("Gain and noise figure", "-"),
        "The spread of gain and noise figure over the same fixed seeds at tt and at ss_cold, the corner of least "
        f"gain, as the Monte Carlo section of {PAPER} gives it for gain. The figures are from ``make mismatch`` "
        f"on the {escape(netlist or record.meta['netlist'])}, each from the run named in its row.",
        "",
        *table(["Corner", "Figure", "Samples", "Mean", "Sigma", "Min", "Max", "Unit", "Run"], body,
               [10, 20, 8, 8, 8, 8, 8, 6, 24]),
    ]


def mismatch(record, loopoff, corners):
    cases = {case for case, *_ in SPREAD_CASES}
    body = []
    for entry in record.rows:
        if entry["case"] in cases:
            continue
        body.append([escape(entry["case"]), f"``{entry['figure']}``", entry["samples"] or "-",
                     *spread_cells(record, entry, ("min", "mean", "max", "sigma")),
                     entry["unit"] or "-", f"``{entry['run']}``" if entry["run"] else "-"])

    # output offset of each case
    outputs = [entry for entry in record.rows if entry["figure"].rpartition(".")[2].startswith("vout")]
    off = [entry for entry in outputs if entry["case"] == "loop_off"]
    on = sorted((entry for entry in outputs if entry["case"] != "loop_off"),
                key=lambda entry: -number(entry["samples"] or "0", f"{record.path}:{entry['line']} (samples)"))
    if not off or not on:
        raise DatasheetError(f"{record.path}: needs an output offset row with the loop on and one of case loop_off")
    sigma_on, sigma_off = (None if failed_case(entry) else field_value(record, entry, "sigma") for entry in (on[0], off[0]))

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
        *spread(record),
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


def render(root, run, core_run, records, gds, area_table, report, out):
    config = load_config(root, CONFIG)
    core_config = load_config(root, CORE_CONFIG)
    for folder, owner in ((run, config), (core_run, core_config)):
        check_netlists(folder, owner)
    values_path, core_path = Path(run, "spec", "values.csv"), Path(core_run, "spec", "values.csv")
    pending = pending_keys(root)
    found = row_values(config, read_values(values_path), values_path, pending)
    core_found = row_values(core_config, read_values(core_path), core_path, pending)
    model = bench_figures(run, config, MODEL, [name for name, *_ in MODEL_FIGURES])
    counts = sequence_counts(root)
    flow = flow_report(report)
    loaded = {name: read_record(records, name) for name in RECORDS}
    corners = [corner["name"] for corner in config.corners]
    if missing := [image for image in IMAGES if not (Path(out).parent / image).is_file()]:
        raise DatasheetError(f"{Path(out).parent}: no {', '.join(missing)}")

    inputs = words([str(run), str(core_run), str(gds), str(report), f"the records in {records}"])
    lines = [f".. generated by {GENERATOR} from {inputs} by {COMMAND}; do not edit", ""]
    lines += design(config)
    lines += area(gds, read_area(area_table), flow, report)
    sources = Sources()
    lines += electrical(root, config, core_config, found, core_found, model, sources)
    lines += power_down(run, config, found, sources, counts)
    lines += sequencer(run, config, found, sources, counts)
    lines += front_end(run, config, sources, records)
    lines += input_rating(loaded["rating"])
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
    parser.add_argument("--flow-report", default=FLOW_REPORT, help=f"the final report of the routed {SEQUENCER}")
    parser.add_argument("--out", default="doc/datasheet.rst")
    args = parser.parse_args(argv)

    try:
        text = render(args.root, args.run, args.core_run, args.records, args.gds, args.area, args.flow_report,
                      args.out)
    except (DatasheetError, ValueError, OSError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"{GENERATOR}: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
