"""Records of the bias characterisation (make loopoff, make junction), read from the runs in build/bias."""

import argparse
import csv
import datetime
import re
import sys
from pathlib import Path

from lna.mismatch import RunError, check_status, netlist_of, read_log, unit_of, value_of

LOOPOFF_COLUMNS = ["corner", "vdd_v", "temp_c", "nw_forward_bias_loop_on_v", "vout_loop_on_mv", "vout_loop_off_mv",
                   "forward_bias_held_v", "netlist", "run", "note"]
RX_LOOPOFF_COLUMNS = ["corner", "vdd_v", "temp_c", "nw_forward_bias_loop_on_v", "rfout_loop_on_mv", "gout_loop_on_mv",
                      "rfout_loop_off_mv", "gout_loop_off_mv", "forward_bias_held_v", "netlist", "run", "note"]
JUNCTION_COLUMNS = ["corner", "temp_c", "idle_forward_bias_v", "idle_junction_current_na", "deep_forward_bias_v",
                    "deep_junction_current_na", "shallow_forward_bias_v", "pnp_substrate_current_na_idle",
                    "pnp_substrate_current_na_deep", "netlist", "run", "note"]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
WELL_LAYER = (31, 0)


class Run:
    """One signoff sim run that the make target left as NAME/, NAME.rc and NAME.log in the runs folder."""

    def __init__(self, runs, name, bench, corner):
        self.folder = Path(runs, name)
        self.bench, self.corner = bench, corner

    def point(self):
        """The folder of the corner's nominal point, also when --at added its parameters to the name."""
        parent = self.folder / "spec" / self.bench
        check_status(self.folder.with_name(self.folder.name + ".rc"))
        if not parent.is_dir():
            raise RunError(f"{parent} does not exist")
        names = [entry for entry in parent.iterdir() if "_sample_" not in entry.name
                 and (entry.name == self.corner or entry.name.startswith(self.corner + "_"))]
        if len(names) != 1:
            raise RunError(f"{parent} holds {len(names)} runs of corner {self.corner}, not one")
        return names[0]

    def figures(self):
        return read_log(self.point() / "run.log")

    def value(self, name):
        return value_of(self.figures(), name, f"{self.bench} at {self.corner}")

    def conditions(self):
        """(vdd, temperature) that signoff wrote into the deck."""
        text = (self.point() / "run.sp").read_text()
        vdd = re.search(r"(?m)^\.param vdd=(\S+)", text)
        temp = re.search(r"(?m)^\.temp (\S+)", text)
        if not (vdd and temp):
            raise RunError(f"{self.point() / 'run.sp'} gives no vdd or temperature")
        return float(vdd[1]), float(temp[1])

    def library(self, name):
        """The section of a kit library that signoff chose for the corner, such as hbt_bcs of cornerHBT.lib."""
        text = (self.point() / "run.sp").read_text()
        if not (match := re.search(rf"(?m)^\.lib \S*/{re.escape(name)} (\S+)$", text)):
            raise RunError(f"{self.point() / 'run.sp'} does not load {name}")
        return match[1]

    def params(self):
        text = (self.point() / "run.sp").read_text()
        return {name: float(value) for name, value in re.findall(r"(?m)^\.param (\w+)=(\S+)$", text)}


def si(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise RunError(f"{text} is not a SPICE number")
    return float(match[1]) * SUFFIXES[match[2]]


def forward_emitters(cells, well="NW", supply="VDD", cell="lna_core"):
    """(count, area um2, perimeter um) of the p+ diffusions on the supply of PMOS whose bulk is the well."""
    text = Path(cells).read_text()
    body = re.search(rf"(?ims)^\.subckt {cell}\b.*?^\.ends", text)
    if not body:
        raise RunError(f"{cells} holds no subckt {cell}")
    lines = re.sub(r"\n\+", " ", body[0]).splitlines()
    count, area, perimeter = 0, 0.0, 0.0
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or "pmos" not in words[5]:
            continue
        drain, source, bulk = words[1], words[3], words[4]
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if bulk != well:
            continue
        for net, side in ((drain, "d"), (source, "s")):
            if net == supply:
                count += 1
                area += si(params[f"a{side}"]) * 1e12
                perimeter += si(params[f"p{side}"]) * 1e6
    if count == 0:
        raise RunError(f"{cells}: no pmos in {well} has a diffusion on {supply}")
    return count, area, perimeter


def drawn_well(gds, cell="lna_array"):
    """(area um2, perimeter um) of the n-well drawn in the cell, which must be one shape once merged."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise RunError(f"{gds} has no cell {cell}")
    region = db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*WELL_LAYER)))
    region.merge()
    if region.count() != 1:
        raise RunError(f"{cell} in {gds} has {region.count()} n-wells, not one")
    polygon = next(iter(region.each()))
    return polygon.area() * layout.dbu ** 2, polygon.perimeter() * layout.dbu


def pnp_arguments(wellrange, gds):
    idle = wellrange.value("idle_fwd_v")
    deep = wellrange.value("deep_fwd_v")
    _, area, perimeter = forward_emitters(wellrange.point() / "cells.spice")
    well_area, well_perimeter = drawn_well(gds)
    values = {"idle_forward_bias_v": idle, "deep_forward_bias_v": deep, "emitter_area_um2": area,
              "emitter_perimeter_um": perimeter, "well_area_um2": well_area, "well_perimeter_um": well_perimeter}
    return " ".join(f"--at {name}={value:.6g}" for name, value in values.items())


def _number(value, digits=4):
    return f"{value:.{digits}g}"


def _header(generator, command, date, netlists, notes):
    lines = [f"# generator: {generator}", f"# command: {command}", f"# date: {date}",
             f"# netlist: {'; '.join(dict.fromkeys(netlists)) or 'none, every run failed'}"]
    return lines + [f"# {note}" for note in notes]


def write_csv(path, header, columns, rows):
    with open(path, "w", newline="") as stream:
        stream.write("\n".join(header) + "\n")
        writer = csv.DictWriter(stream, columns, restval="", lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def loopoff_rows(runs, corners, idle_name):
    idle = Run(runs, idle_name, "loopoff_idle", "tt")
    try:
        held_from = _number(idle.value("nw_forward_bias_v"), 6)
    except (RunError, OSError) as error:
        held_from = f"unknown ({error})"
    rows, failures, netlists = [], [], []
    for corner in corners:
        loop_on = Run(runs, f"dcout.{corner}", "dcout", corner)
        loop_off = Run(runs, f"loopoff.{corner}", "loopoff", corner)
        row = {"corner": corner, "run": f"{loop_on.folder}, {loop_off.folder}"}
        try:
            vdd, temp = loop_on.conditions()
            row.update(vdd_v=f"{vdd:g}", temp_c=f"{temp:g}")
            row["nw_forward_bias_loop_on_v"] = _number(vdd - loop_on.value("nwell_v"))
            row["vout_loop_on_mv"] = _number(loop_on.value("vout_off_mv"))
            row["vout_loop_off_mv"] = _number(loop_off.value("vout_off_mv"))
            row["forward_bias_held_v"] = _number(loop_off.value("forward_bias_v"), 6)
            if loop_off.conditions() != (vdd, temp):
                raise RunError("the loop-on and loop-off runs differ in supply or temperature")
            netlist = netlist_of(loop_off.folder)
            if netlist_of(loop_on.folder) != netlist:
                raise RunError("the loop-on and loop-off runs used different netlists")
            row["netlist"] = netlist
            netlists.append(netlist)
        except (RunError, OSError) as error:
            row["note"] = f"failed: {error}"
            failures.append(f"{corner}: {error}")
        rows.append(row)
    return rows, failures, netlists, held_from, idle.folder


def held_drop(run, bench, figure):
    """VDD - NW in volts from a closed-loop run at tt, from a figure printed in V or mV."""
    value = Run(Path(run).parent, Path(run).name, bench, "tt").value(figure)
    scale = {"V": 1.0, "mV": 1e-3}.get(unit_of(figure))
    if scale is None:
        raise RunError(f"{figure} is printed in neither V nor mV")
    return value * scale


def rx_loopoff_rows(runs, corners, idle_name, idle_figure):
    """Rows of the front end: rx_dc runs with the loop closed, rx_loopoff runs with the well held."""
    idle = Path(runs, idle_name)
    try:
        held_from = _number(held_drop(idle, "rx_dc", idle_figure), 6)
    except (RunError, OSError) as error:
        held_from = f"unknown ({error})"
    rows, failures, netlists = [], [], []
    for corner in corners:
        loop_on = Run(runs, f"rx_dc.{corner}", "rx_dc", corner)
        loop_off = Run(runs, f"rx_loopoff.{corner}", "rx_loopoff", corner)
        row = {"corner": corner, "run": f"{loop_on.folder}, {loop_off.folder}"}
        try:
            vdd, temp = loop_on.conditions()
            row.update(vdd_v=f"{vdd:g}", temp_c=f"{temp:g}")
            row["nw_forward_bias_loop_on_v"] = _number(loop_on.value("nw_below_vdd_mv") * 1e-3)
            row["rfout_loop_on_mv"] = _number(loop_on.value("rfout_off_mv"))
            row["gout_loop_on_mv"] = _number(loop_on.value("gout_off_mv"))
            row["rfout_loop_off_mv"] = _number(loop_off.value("rfout_off_mv"))
            row["gout_loop_off_mv"] = _number(loop_off.value("gout_off_mv"))
            row["forward_bias_held_v"] = _number(loop_off.value("forward_bias_v"), 6)
            if loop_off.conditions() != (vdd, temp):
                raise RunError("the loop-on and loop-off runs differ in supply or temperature")
            netlist = netlist_of(loop_off.folder)
            if netlist_of(loop_on.folder) != netlist:
                raise RunError("the loop-on and loop-off runs used different netlists")
            row["netlist"] = netlist
            netlists.append(netlist)
        except (RunError, OSError) as error:
            row["note"] = f"failed: {error}"
            failures.append(f"{corner}: {error}")
        rows.append(row)
    return rows, failures, netlists, held_from, idle


def junction_rows(runs, corners):
    rows, failures, netlists, estimates = [], [], [], {}
    for corner in corners:
        wellrange = Run(runs, f"wellrange.{corner}", "wellrange", corner)
        pnp = Run(runs, f"pnp.{corner}", "pnp", corner)
        row = {"corner": corner, "run": f"{wellrange.folder}, {pnp.folder}"}
        notes = []
        try:
            _, temp = wellrange.conditions()
            row["temp_c"] = f"{temp:g}"
            row["idle_forward_bias_v"] = _number(wellrange.value("idle_fwd_v"))
            row["idle_junction_current_na"] = _number(wellrange.value("idle_junction_na"))
            row["netlist"] = netlist_of(wellrange.folder)
            netlists.append(row["netlist"])
        except (RunError, OSError) as error:
            row["note"] = f"failed: {error}"
            failures.append(f"{corner}: {error}")
            rows.append(row)
            continue

        # either end may lie outside the sweep, which the bench reports and allows
        for end, column, name in (("deep", "deep_forward_bias_v", "deep_fwd_v"),
                                  ("shallow", "shallow_forward_bias_v", "shallow_fwd_v")):
            try:
                row[column] = _number(wellrange.value(name))
            except RunError as error:
                notes.append(f"no {end} end: {error}")
        try:
            row["deep_junction_current_na"] = _number(wellrange.value("deep_junction_ua") * 1e3)
        except RunError:
            pass

        try:
            params = pnp.params()
            for name, source in (("idle_forward_bias_v", "idle_fwd_v"), ("deep_forward_bias_v", "deep_fwd_v")):
                if abs(params[name] - wellrange.value(source)) > 1e-5:
                    raise RunError(f"the pnp ran at {name} = {params[name]:g}, not the well-range value")
            row["pnp_substrate_current_na_idle"] = _number(pnp.value("pnp_substrate_current_na_idle"))
            row["pnp_substrate_current_na_deep"] = _number(pnp.value("pnp_substrate_current_na_deep"))
            params["emitters"] = forward_emitters(wellrange.point() / "cells.spice")[0]
            params["hbt"] = pnp.library("cornerHBT.lib")
            estimates[corner] = params
            notes.append("pnp figures are estimates")
        except (RunError, OSError, KeyError) as error:
            notes.append(f"pnp failed: {error}")
            failures.append(f"{corner} pnp: {error}")
        row["note"] = ", ".join(notes)
        rows.append(row)
    return rows, failures, netlists, estimates


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.bias", description="Bias characterisation records.")
    commands = parser.add_subparsers(dest="command", required=True)

    held = commands.add_parser("held", help="print the forward bias of the closed loop from a run at tt")
    held.add_argument("run", help="the run folder, with its .rc beside it")
    held.add_argument("--bench", default="loopoff_idle")
    held.add_argument("--figure", default="nw_forward_bias_v", help="VDD - NW as the bench prints it, in V or mV")

    arguments = commands.add_parser("pnp-args", help="print the --at arguments of the pnp bench")
    arguments.add_argument("run", help="the wellrange run folder at the corner")
    arguments.add_argument("--gds", default="build/gds/lna_core.gds")

    loopoff = commands.add_parser("loopoff", help="write doc/loopoff.csv")
    rx_loopoff = commands.add_parser("rx-loopoff", help="write doc/rx_loopoff.csv")
    junction = commands.add_parser("junction", help="write doc/junction.csv")
    for command, out, runs in ((loopoff, "doc/loopoff.csv", "build/bias"),
                               (rx_loopoff, "doc/rx_loopoff.csv", "build/rx-bias"),
                               (junction, "doc/junction.csv", "build/bias")):
        command.add_argument("--runs", default=runs)
        command.add_argument("--corners", required=True, help="corner names, separated by spaces")
        command.add_argument("--out", default=out)
        command.add_argument("--date", default=datetime.date.today().isoformat())
    loopoff.add_argument("--idle", default="loopoff_idle.tt", help="the loopoff_idle run in the runs folder")
    rx_loopoff.add_argument("--idle", default="rx_dc.tt", help="the closed-loop run at tt in the runs folder")
    rx_loopoff.add_argument("--idle-figure", default="nw_below_vdd_mv", help="VDD - NW as that run prints it")
    rx_loopoff.add_argument("--command", default="make rx-loopoff", dest="make")
    args = parser.parse_args(argv)

    try:
        if args.command == "held":
            print(_number(held_drop(args.run, args.bench, args.figure), 6))
            return 0
        if args.command == "pnp-args":
            corner = Path(args.run).name.partition(".")[2]
            print(pnp_arguments(Run(Path(args.run).parent, Path(args.run).name, "wellrange", corner), args.gds))
            return 0
    except (RunError, OSError) as error:
        print(f"lna.bias {args.command}: {error}", file=sys.stderr)
        return 1

    corners = args.corners.split()
    if args.command == "loopoff":
        rows, failures, netlists, held_from, idle = loopoff_rows(args.runs, corners, args.idle)
        notes = [
            "loop on: dcout bench, settled transient averaged over 22 to 24 us",
            f"loop off: loopoff bench (op), CTRL on its own node, NW held by an ideal source at VDD - {held_from} V "
            "at every corner",
            f"held drop: forward bias of the closed loop in an op at tt (loopoff_idle bench, {idle})",
            "levels: vout is Vout - VDD/2 and the forward bias is VDD - NW",
        ]
        write_csv(args.out, _header("lna/bias.py", "make loopoff", args.date, netlists, notes), LOOPOFF_COLUMNS, rows)
    elif args.command == "rx-loopoff":
        rows, failures, netlists, held_from, idle = rx_loopoff_rows(args.runs, corners, args.idle, args.idle_figure)
        notes = [
            "loop on: rx_dc bench, settled transient averaged over 22 to 24 us",
            f"loop off: rx_loopoff bench (op), CTRL on its own node, NW held by an ideal source at VDD - {held_from} V "
            "at every corner, the transconductor's bulks on NW through its route as in nerveless_rx",
            f"held drop: forward bias of the closed loop at tt (rx_dc bench, {idle})",
            "levels: rfout and gout are V - VDD/2 with VDD at its pin after the bond wire, and the forward bias is "
            "VDD - NW",
        ]
        write_csv(args.out, _header("lna/bias.py", args.make, args.date, netlists, notes), RX_LOOPOFF_COLUMNS, rows)
    else:
        rows, failures, netlists, estimates = junction_rows(args.runs, corners)
        notes = [
            "wellrange bench: forward bias is VDD - NW, junction current is the p+ to n-well current of the MOS "
            "model at the CTRL to NW join, the deep end is where it reaches a quarter of the 10 uA sink",
        ]
        if estimates:
            used = next(iter(estimates.values()))
            notes += [
                "estimate: pnp_substrate_current_na_idle and pnp_substrate_current_na_deep are the collector current "
                "of the kit's pnpMPA model outside the circuit simulation, at the hbt corner of each run ("
                + ", ".join(f"{corner} {params['hbt']}" for corner, params in estimates.items()) + ")",
                "pnp bias: Veb equal to the forward bias, base on NW, collector on the substrate",
                f"pnp emitter: {used['emitter_area_um2']:.4g} um2 and {used['emitter_perimeter_um']:.4g} um, the p+ "
                f"sources on VDD of the {used['emitters']:.0f} main and replica PMOS fingers in the array's well "
                "(as/ad and ps/pd of the extracted core)",
                f"pnp collector junction: the drawn well of lna_array, {used['well_area_um2']:.4g} um2 and "
                f"{used['well_perimeter_um']:.4g} um",
                "left out: the PMOS drains near VDD/2 and the dummies on NW, which are not forward-biased",
            ]
        write_csv(args.out, _header("lna/bias.py", "make junction", args.date, netlists, notes), JUNCTION_COLUMNS, rows)

    print(f"lna.bias {args.command}: wrote {args.out}, {len(rows)} rows, {len(failures)} failed")
    for failure in failures:
        print(f"lna.bias {args.command}: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
