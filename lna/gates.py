"""Transistor-level netlist of the routed wake-up sequencer, for the benches that run the logic in ngspice.

Every instance of the flow's gate netlist is mapped by pin name onto the kit's standard-cell
subcircuit, whose pin order differs from the Liberty and Verilog order. Run as
``python3 -m lna.gates --verilog 6_final.v --odb 6_final.odb --out build/gates/lna_wake.sp``.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

CELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

TOP = "lna_wake"
PORTS = ["CLK", "RST_N", "EN", "BIAS_EN", "FAST_EN", "READY"]
SUPPLIES = {"VDD": "DVDD", "VSS": "VSS"}
CONSTANTS = {"0": "VSS", "1": "DVDD"}

# the project's wire estimate, as in cells/nerveless_lna.sp
WIRE_FF_PER_UM = 0.1

# centreline length of each signal net in um, summed between the route points of every path;
# a path that branches off an earlier point starts from it, and vias, patches and virtual wires count nothing
LENGTH_SCRIPT = """\
read_db {odb}
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set decoder [odb::dbWireDecoder]
set out [open {lengths} w]
foreach net [$block getNets] {{
    if {{[$net getSigType] in {{POWER GROUND}}}} continue
    set wire [$net getWire]
    set length 0
    if {{$wire ne "NULL"}} {{
        $decoder begin $wire
        set points [dict create]
        set previous {{}}
        set virtual 0
        while {{[set op [$decoder next]] != $::odb::dbWireDecoder_END_DECODE}} {{
            if {{$op == $::odb::dbWireDecoder_POINT || $op == $::odb::dbWireDecoder_POINT_EXT}} {{
                lassign [expr {{$op == $::odb::dbWireDecoder_POINT ? [$decoder getPoint] : [$decoder getPoint_ext]}}] x y
                dict set points [$decoder getJunctionId] [list $x $y]
                if {{$previous ne {{}} && !$virtual}} {{
                    lassign $previous x0 y0
                    set length [expr {{$length + abs($x - $x0) + abs($y - $y0)}}]
                }}
                set previous [list $x $y]
            }} elseif {{$op == $::odb::dbWireDecoder_PATH}} {{
                set previous {{}}
                set virtual 0
            }} elseif {{$op == $::odb::dbWireDecoder_JUNCTION || $op == $::odb::dbWireDecoder_SHORT || $op == $::odb::dbWireDecoder_VWIRE}} {{
                set start [$decoder getJunctionValue]
                set previous [expr {{[dict exists $points $start] ? [dict get $points $start] : {{}}}}]
                set virtual [expr {{$op == $::odb::dbWireDecoder_VWIRE}}]
            }}
        }}
    }}
    puts $out "[$net getName] [expr {{double($length) / $dbu}}]"
}}
close $out
"""


class GatesError(Exception):
    pass


# verilog

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | \\(?P<escaped>\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<constant>\d*'[bBhHdD][0-9a-fA-F_]+)
  | (?P<number>\d+)
  | (?P<mark>[()\[\],;.:={}\#])
""", re.VERBOSE | re.DOTALL)

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign"}


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict  # pin -> net name, a constant "0" or "1", or None when left empty
    line: int


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    nets: set = field(default_factory=set)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


def tokenize(text, source):
    tokens, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise GatesError(f"{source}:{line}: cannot read {text[position:position + 20].split()[0]!r}")
        kind = match.lastgroup
        if kind == "escaped":
            tokens.append(Token("name", match["escaped"], line))
        elif kind not in ("space", "comment"):
            tokens.append(Token(kind, match[0], line))
        line += match[0].count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens, self.source, self.position = tokens, source, 0

    def peek(self, offset=0):
        index = self.position + offset
        return self.tokens[index] if index < len(self.tokens) else Token("end", "end of file", self.tokens[-1].line if self.tokens else 1)

    def fail(self, token, message):
        raise GatesError(f"{self.source}:{token.line}: {message}")

    def take(self, text=None, kind=None):
        token = self.peek()
        if (text is not None and token.text != text) or (kind is not None and token.kind != kind):
            self.fail(token, f"expected {text or kind}, found {token.text!r}")
        self.position += 1
        return token

    def modules(self):
        found = {}
        while self.peek().kind != "end":
            token = self.take("module")
            module = self.module()
            if module.name in found:
                self.fail(token, f"module {module.name} is defined twice")
            found[module.name] = module
        return found

    def module(self):
        module = Module(self.take(kind="name").text)
        if self.peek().text == "(":
            self.take("(")
            while self.peek().text != ")":
                module.ports.append(self.take(kind="name").text)
                if self.peek().text == ",":
                    self.take(",")
            self.take(")")
        self.take(";")
        while True:
            token = self.peek()
            if token.text == "endmodule":
                self.take()
                break
            if token.text in ("input", "output", "inout"):
                self.declaration(module, token.text)
            elif token.text == "wire":
                self.declaration(module, None)
            elif token.text == "assign":
                self.assign(module)
            elif token.kind == "name" and token.text not in KEYWORDS and self.peek(1).kind == "name" and self.peek(2).text == "(":
                self.instance(module)
            else:
                self.fail(token, f"unparsed statement starting {token.text!r}")
        for port in module.ports:
            if not any(name == port or name.startswith(port + "[") for name in module.directions):
                self.fail(self.peek(), f"port {port} of {module.name} has no direction")
        return module

    def width(self):
        if self.peek().text != "[":
            return None
        self.take("[")
        high = int(self.take(kind="number").text)
        self.take(":")
        low = int(self.take(kind="number").text)
        self.take("]")
        return high, low

    def declaration(self, module, direction):
        self.take()
        if direction and self.peek().text == "wire":
            self.take()
        bits = self.width()
        while True:
            token = self.take(kind="name")
            if bits:
                step = 1 if bits[1] >= bits[0] else -1
                names = [f"{token.text}[{index}]" for index in range(bits[0], bits[1] + step, step)]
            else:
                names = [token.text]
            for name in names:
                module.nets.add(name)
                if direction:
                    module.directions[name] = direction
            if self.peek().text != ",":
                break
            self.take(",")
        self.take(";")

    def reference(self, module):
        token = self.peek()
        if token.kind == "constant":
            self.take()
            if not (match := re.fullmatch(r"1'[bBhHdD]([01])", token.text)):
                self.fail(token, f"constant {token.text} is not a single bit")
            return match[1]
        name = self.take(kind="name").text
        if self.peek().text == "[":
            self.take("[")
            name = f"{name}[{self.take(kind='number').text}]"
            self.take("]")
        if name not in module.nets:
            self.fail(token, f"net {name} is not declared")
        return name

    def assign(self, module):
        token = self.take("assign")
        target = self.reference(module)
        self.take("=")
        source = self.reference(module)
        self.take(";")
        module.assigns.append((target, source, token.line))

    def instance(self, module):
        cell = self.take(kind="name")
        name = self.take(kind="name").text
        pins = {}
        self.take("(")
        while self.peek().text != ")":
            self.take(".")
            pin = self.take(kind="name")
            if pin.text in pins:
                self.fail(pin, f"pin {pin.text} of {name} is connected twice")
            self.take("(")
            pins[pin.text] = None if self.peek().text == ")" else self.reference(module)
            self.take(")")
            if self.peek().text == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append(Instance(cell.text, name, pins, cell.line))


def read_verilog(path):
    path = Path(path)
    if not path.is_file():
        raise GatesError(f"{path}: no such file")
    return Parser(tokenize(path.read_text(), path), path).modules()


# kit views

@dataclass
class Subcircuit:
    name: str
    pins: list
    transistors: int


def read_cell_spice(path):
    path = Path(path)
    if not path.is_file():
        raise GatesError(f"{path}: no such file")
    text = re.sub(r"\n\+", " ", path.read_text())
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word], 0)
            found[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xm" and any(re.fullmatch(r"sg13_\w+_[np]mos", word) for word in words):
            current.transistors += 1
    return found


def read_outputs(path):
    """Output pins of each Liberty cell: the pins that a netlist may leave open."""
    path = Path(path)
    if not path.is_file():
        raise GatesError(f"{path}: no such file")
    outputs, cell, pin = {}, None, None
    for line in path.read_text().splitlines():
        if match := re.match(r"\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", line):
            cell, pin = match[1], None
            outputs[cell] = set()
        elif match := re.match(r"\s*pin\s*\(\s*\"?([\w$]+)\"?\s*\)", line):
            pin = match[1]
        elif cell and pin and re.match(r"\s*direction\s*:\s*\"?output\"?\s*;", line):
            outputs[cell].add(pin)
    return outputs


def read_lengths(path):
    path = Path(path)
    if not path.is_file():
        raise GatesError(f"{path}: no such file")
    lengths = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 2:
                raise ValueError
            length = float(words[1])
        except ValueError:
            raise GatesError(f"{path}:{number}: unexpected line {line!r}") from None
        if not length >= 0:
            raise GatesError(f"{path}:{number}: length {words[1]} is not a length")
        # odb keeps the escapes of bus brackets in its net names
        lengths[words[0].replace("\\", "")] = length
    return lengths


def routed_lengths(odb, folder):
    odb = Path(odb)
    if not odb.is_file():
        raise GatesError(f"{odb}: no such file")
    if not shutil.which("openroad"):
        raise GatesError("openroad is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    lengths = folder / "lengths.txt"
    script = folder / "lengths.tcl"
    script.write_text(LENGTH_SCRIPT.format(odb=odb.resolve(), lengths=lengths.resolve()))
    lengths.unlink(missing_ok=True)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not lengths.is_file():
        raise GatesError(f"openroad could not read {odb}: {(result.stdout + result.stderr).strip()[-500:]}")
    return read_lengths(lengths)


# netlist

class Names:
    """SPICE names for Verilog names: ngspice folds case and stops at brackets and dots."""

    def __init__(self, reserved):
        self.taken = {name.lower() for name in reserved}

    def make(self, name, prefix=""):
        base = prefix + re.sub(r"[^A-Za-z0-9_]", "_", name)
        candidate, count = base, 1
        while candidate.lower() in self.taken:
            count += 1
            candidate = f"{base}_{count}"
        self.taken.add(candidate.lower())
        return candidate


@dataclass
class Netlist:
    text: str
    cells: int
    transistors: int
    loads: int


def build(module, subcircuits, outputs, lengths, ports=PORTS, source="", cell_spice=CELL_SPICE,
          ff_per_um=WIRE_FF_PER_UM):
    if sorted(module.ports) != sorted(ports) or any(port not in module.directions for port in ports):
        raise GatesError(f"{module.name} has ports {' '.join(module.ports)}, not {' '.join(ports)}")
    rails = {rail: f"@{rail}" for rail in SUPPLIES.values()}

    def element(net):
        return rails[CONSTANTS[net]] if net in CONSTANTS else net

    # nets joined by assign statements, constants and supply pins
    parent = {name: name for name in [*module.nets, *rails.values()]}

    def find(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    def join(a, b):
        parent[find(element(a))] = find(element(b))

    for target, net, _ in module.assigns:
        join(target, net)

    connections, transistors = [], 0
    for instance in module.instances:
        cell = subcircuits.get(instance.cell)
        if cell is None:
            raise GatesError(f"line {instance.line}: {instance.name} is a {instance.cell}, which has no subcircuit in {cell_spice}")
        for pin in instance.pins:
            if pin not in cell.pins:
                raise GatesError(f"line {instance.line}: {instance.name} connects pin {pin}, which {cell.name} does not have")
        pins = []
        for pin in cell.pins:
            net = instance.pins.get(pin)
            if pin in SUPPLIES:
                if net is not None:
                    join(net, rails[SUPPLIES[pin]])
                net = rails[SUPPLIES[pin]]
            elif net is None and pin not in outputs.get(cell.name, ()):
                raise GatesError(f"line {instance.line}: pin {pin} of {instance.name} ({cell.name}) is not connected")
            pins.append((pin, None if net is None else element(net)))
        connections.append((instance, cell, pins))
        transistors += cell.transistors

    # one node for each group of joined nets, named after its rail or port where it holds one
    groups = {}
    for name in parent:
        groups.setdefault(find(name), []).append(name)
    names = Names([*ports, *rails])
    node, ties = {}, []
    for members in groups.values():
        held_rails = [rail for rail, label in rails.items() if label in members]
        held_ports = [port for port in ports if port in members]
        if len(held_rails) > 1:
            raise GatesError(f"{', '.join(sorted(set(members) - set(rails.values())))} join DVDD to VSS")
        if held_rails:
            name = held_rails[0]
        elif held_ports:
            name, held_ports = held_ports[0], held_ports[1:]
        else:
            name = names.make(min(members))
        ties += [(port, name) for port in held_ports]
        for member in members:
            node[member] = name

    # routed wire of every net, summed on its node
    unknown = sorted(set(lengths) - module.nets)
    if unknown:
        raise GatesError(f"routed nets {', '.join(unknown[:5])} are not in the netlist")
    pin_count = {}
    for _, _, pins in connections:
        for _, net in pins:
            if net is not None:
                pin_count[node[net]] = pin_count.get(node[net], 0) + 1
    for port in ports:
        pin_count[node[port]] = pin_count.get(node[port], 0) + 1
    routed = {node[name] for name in lengths}
    for name, count in sorted(pin_count.items()):
        if count > 1 and name not in rails and name not in routed:
            raise GatesError(f"net {name} joins {count} pins and has no routed length")
    load_ff = {}
    for name, length in lengths.items():
        if node[name] not in rails and length > 0:
            load_ff[node[name]] = load_ff.get(node[name], 0.0) + length * ff_per_um

    lines = [f"* generated by lna/gates.py from {source}",
             f".include {cell_spice}",
             "",
             f".subckt {module.name} {' '.join(ports)} {' '.join(rails)}"]
    instances = Names([])
    for instance, cell, pins in connections:
        nodes = [names.make(f"{instance.name}_{pin}") if net is None else node[net] for pin, net in pins]
        lines.append(f"{instances.make(instance.name, 'x')} {' '.join(nodes)} {cell.name}")
    for port, name in ties:
        lines.append(f"v{instances.make(port)} {port} {name} 0")
    lines += ["", f"* routed length of each net at {ff_per_um:g} fF/um, the wire estimate of cells/nerveless_lna.sp"]
    wires = Names([])
    for name, value in sorted(load_ff.items()):
        lines.append(f"{wires.make(name, 'xw_')} {name} VSS cparasitic c={value:.4g}f")
    lines.append(f".ends {module.name}")
    return Netlist("\n".join(lines) + "\n", len(connections), transistors, len(load_ff))


def kit_file(given, relative):
    if given:
        return Path(given)
    if not os.environ.get("PDK_ROOT"):
        raise GatesError(f"PDK_ROOT is not set, so $PDK_ROOT/{relative} cannot be found")
    return Path(os.environ["PDK_ROOT"]) / relative


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.gates", description=__doc__.splitlines()[0])
    parser.add_argument("--verilog", required=True, help="structural netlist, as the flow writes it")
    routing = parser.add_mutually_exclusive_group(required=True)
    routing.add_argument("--odb", help="routed database, read by openroad for each net's wire length")
    routing.add_argument("--lengths", help="a file of 'net length_um' lines in place of --odb")
    parser.add_argument("--cells", help=f"standard-cell SPICE (default $PDK_ROOT/{CELL_SPICE})")
    parser.add_argument("--liberty", help=f"Liberty, for the output pins that may stay open (default $PDK_ROOT/{LIBERTY})")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--ports", default=" ".join(PORTS), help="the subcircuit's ports ahead of DVDD and VSS")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    try:
        cells = kit_file(arguments.cells, CELL_SPICE)
        modules = read_verilog(arguments.verilog)
        if arguments.top not in modules:
            raise GatesError(f"{arguments.verilog}: no module {arguments.top}")
        subcircuits = read_cell_spice(cells)
        outputs = read_outputs(kit_file(arguments.liberty, LIBERTY))
        if arguments.odb:
            lengths = routed_lengths(arguments.odb, out.parent)
        else:
            lengths = read_lengths(arguments.lengths)
        source = f"{arguments.verilog} and {arguments.odb or arguments.lengths}"
        netlist = build(modules[arguments.top], subcircuits, outputs, lengths, arguments.ports.split(), source,
                        cells.resolve())
    except (GatesError, OSError, subprocess.TimeoutExpired) as error:
        print(f"lna.gates: {error}", file=sys.stderr)
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist.text)
    print(f"{out}: {netlist.cells} cells, {netlist.transistors} transistors, {netlist.loads} wire loads")
    return 0


if __name__ == "__main__":
    sys.exit(main())
