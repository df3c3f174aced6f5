"""Model of nerveless_lna at 2.44 GHz: gain, noise figure and output DC error.

The signal path is solved by nodal analysis on five nodes. The match, the
coupling, the divider and the mixer load enter as lumped elements, the core as
its two-port y-parameters between G and RFOUT with the bias loop closed, and
the core's noise as its short-circuit output noise current. Every passive
branch makes the thermal noise of its own conductance, 4kT Re(y), at the
corner temperature. The noise figure is taken against the 50 ohm source at
T0 = 290 K. The DC error is the signed sum of the error budget's systematic
parts.

Run as ``python3 -m lna.model`` from a signoff command bench, it simulates its
block benches and the whole circuit through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and prints the model against the transistors.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

from lna import budget, post

F0 = 2.44e9
F_LOW = 100e6
T0 = 290.0
R_SOURCE = 50.0

RFIN, M, G, REF, RFOUT = range(5)
NODES = 5


def capacitor(c, r_series, f):
    return 1 / (r_series + 1 / (2j * math.pi * f * c))


def shunt(g, c, f):
    return g + 2j * math.pi * f * c


@dataclass(frozen=True)
class Match:
    # series cap from the port with its loss, and the plate and pad loads at RFIN
    c1: float
    r_c1: float
    g_in: float
    c_in: float
    # shunt inductor with its loss, and the loads at M
    l: float
    r_l: float
    g_m: float
    c_m: float

    def branches(self, f):
        return [
            (RFIN, M, capacitor(self.c1, self.r_c1, f)),
            (RFIN, None, shunt(self.g_in, self.c_in, f)),
            (M, None, 1 / (self.r_l + 2j * math.pi * f * self.l) + shunt(self.g_m, self.c_m, f)),
        ]


@dataclass(frozen=True)
class Coupling:
    c_c: float
    r_cc: float
    # gate bias resistor with the capacitance across it
    r_g: float
    c_rg: float
    r_g_dc: float
    g_m: float
    c_m: float
    g_g: float
    c_g: float
    g_ref: float
    c_ref: float

    def branches(self, f):
        return [
            (M, G, capacitor(self.c_c, self.r_cc, f)),
            (G, REF, shunt(1 / self.r_g, self.c_rg, f)),
            (M, None, shunt(self.g_m, self.c_m, f)),
            (G, None, shunt(self.g_g, self.c_g, f)),
            (REF, None, shunt(self.g_ref, self.c_ref, f)),
        ]


@dataclass(frozen=True)
class Core:
    # y-parameters between G and RFOUT at F0, loop closed, REF at ac ground
    y11: complex
    y12: complex
    y21: complex
    y22: complex
    # short-circuit output noise current, A^2/Hz
    i_out2: float

    @property
    def gm(self):
        # current into RFOUT rises with the gate, as in any common-source stage
        return self.y21.real

    @property
    def gds(self):
        return self.y22.real

    @property
    def c_gd(self):
        return -self.y12.imag / (2 * math.pi * F0)

    @property
    def c_gate(self):
        return (self.y11 + self.y12).imag / (2 * math.pi * F0)

    @property
    def c_out(self):
        return (self.y22 + self.y12).imag / (2 * math.pi * F0)


@dataclass(frozen=True)
class Shunt:
    g: float
    c: float


@dataclass(frozen=True)
class Circuit:
    match: Match
    coupling: Coupling
    core: Core
    divider: Shunt
    load: Shunt
    temp_k: float


def passive_branches(circuit, f):
    branches = circuit.match.branches(f) + circuit.coupling.branches(f)
    branches.append((REF, None, shunt(circuit.divider.g, circuit.divider.c, f)))
    branches.append((RFOUT, None, shunt(circuit.load.g, circuit.load.c, f)))
    return branches


def stamp(matrix, a, b, y):
    matrix[a, a] += y
    if b is not None:
        matrix[b, b] += y
        matrix[a, b] -= y
        matrix[b, a] -= y


def nodal_matrix(circuit, f=F0):
    # the core is only known at F0
    if f != F0:
        raise ValueError(f"the core's y-parameters are taken at {F0:g} Hz, not {f:g} Hz")
    matrix = np.zeros((NODES, NODES), dtype=complex)
    matrix[RFIN, RFIN] += 1 / R_SOURCE
    for a, b, y in passive_branches(circuit, f):
        stamp(matrix, a, b, y)
    core = circuit.core
    matrix[G, G] += core.y11
    matrix[G, RFOUT] += core.y12
    matrix[RFOUT, G] += core.y21
    matrix[RFOUT, RFOUT] += core.y22
    return matrix


def transfer_to_output(circuit):
    """Output voltage for a unit current injected at each node."""
    return np.linalg.solve(nodal_matrix(circuit).T, np.eye(NODES)[RFOUT])


def gain(circuit):
    """Gain from the available voltage (half the EMF) to RFOUT, as a ratio."""
    z = transfer_to_output(circuit)
    # the EMF drives RFIN as its Norton current emf/R_SOURCE
    return abs(2 * z[RFIN] / R_SOURCE)


def gain_db(circuit):
    return 20 * math.log10(gain(circuit))


def noise_parts(circuit):
    """Output noise density, V^2/Hz, of each source of the circuit but the port."""
    z = transfer_to_output(circuit)
    thermal = 4 * BOLTZMANN * circuit.temp_k

    def referred(a, b):
        return abs(z[a] - (z[b] if b is not None else 0)) ** 2

    parts = {"match": 0.0, "coupling": 0.0, "divider": 0.0, "load": 0.0}
    owners = (["match"] * len(circuit.match.branches(F0)) + ["coupling"] * len(circuit.coupling.branches(F0))
              + ["divider", "load"])
    for owner, (a, b, y) in zip(owners, passive_branches(circuit, F0)):
        # a conductance below the solver's resolution may come out with either sign
        if y.real < -1e-9 * abs(y):
            raise ValueError(f"a branch of the {owner} has a negative conductance, {y.real:g} S")
        parts[owner] += thermal * max(y.real, 0.0) * referred(a, b)
    parts["core"] = circuit.core.i_out2 * referred(RFOUT, None)
    parts["source"] = 4 * BOLTZMANN * T0 / R_SOURCE * referred(RFIN, None)
    return parts


def noise_figure_db(circuit):
    parts = noise_parts(circuit)
    added = sum(value for name, value in parts.items() if name != "source")
    return 10 * math.log10(1 + added / parts["source"])


def gate_offset(i_gate, r_g, a0):
    """Output shift from the gate current's drop across Rg, which the budget bench (G driven
    from REF) does not see: the gate sits i_gate*r_g below REF and the inverter turns it over."""
    return abs(a0) * i_gate * r_g


def dc_error(inputs, gate=0.0):
    """Vout - VDD/2 from the budget's systematic parts (replica to main, amplifier, divider)
    and the gate offset."""
    return inputs.sys_rep_v + inputs.sys_ea_v + inputs.sys_div_v + gate


# block parameters from bench figures

def complex_value(values, name):
    return complex(values[f"{name}_re"], values[f"{name}_im"])


def match_from(values):
    w0 = 2 * math.pi * F0
    w_low = 2 * math.pi * F_LOW
    y11, y12, y22 = (complex_value(values, f"match_{name}") for name in ("y11", "y12", "y22"))
    low12, low22 = (complex_value(values, f"match_low_{name}") for name in ("y12", "y22"))

    series = 1 / -y12
    c1 = -1 / (w0 * series.imag)
    y_in = y11 + y12

    # the shunt branch at M: the inductor from 100 MHz, where the loads at M carry little,
    # then the loads from 2.44 GHz, a few times round
    loads = 0j
    for _ in range(4):
        inductor = 1 / (low22 + low12 - loads.real - 1j * w_low * loads.imag / w0)
        r_l, l = inductor.real, inductor.imag / w_low
        loads = y22 + y12 - 1 / (r_l + 1j * w0 * l)
    c_m = loads.imag / w0
    return Match(c1=c1, r_c1=series.real, g_in=y_in.real, c_in=y_in.imag / w0,
                 l=l, r_l=r_l, g_m=loads.real, c_m=c_m)


def coupling_from(values):
    w0 = 2 * math.pi * F0
    y = np.array([[complex_value(values, f"coupling_y{row}{column}") for column in (1, 2, 3)]
                  for row in (1, 2, 3)])
    series = 1 / -y[0, 1]
    bias = -y[1, 2]
    # no element joins M and REF directly
    if abs(y[0, 2]) > 1e-3 * abs(y[0, 1]):
        raise ValueError(f"coupling has an unexpected admittance between M and REF, {y[0, 2]:g} S")
    at_m = y[0].sum()
    at_g = y[1].sum()
    at_ref = y[2].sum()
    r_g_dc = 1 / -values["coupling_low_y23_re"]
    return Coupling(c_c=-1 / (w0 * series.imag), r_cc=series.real, r_g=1 / bias.real, c_rg=bias.imag / w0,
                    r_g_dc=r_g_dc,
                    g_m=at_m.real, c_m=at_m.imag / w0, g_g=at_g.real, c_g=at_g.imag / w0,
                    g_ref=at_ref.real, c_ref=at_ref.imag / w0)


def shunt_from(values, name):
    y = complex_value(values, f"{name}_y")
    return Shunt(g=y.real, c=y.imag / (2 * math.pi * F0))


def core_from(values):
    """y from two drives of the two-port, noise from its noiseless output termination."""
    drives = [[complex_value(values, f"{drive}_{port}") for drive in ("a", "b")] for port in ("v1", "v2")]
    currents = [[complex_value(values, f"{drive}_{port}") for drive in ("a", "b")] for port in ("i1", "i2")]
    y = np.array(currents) @ np.linalg.inv(np.array(drives))
    termination = 1 / values["term_ohm"]
    i_out2 = values["out_noise_v2"] * abs(y[1, 1] + termination) ** 2
    return Core(y11=complex(y[0, 0]), y12=complex(y[0, 1]), y21=complex(y[1, 0]), y22=complex(y[1, 1]),
                i_out2=i_out2)


def circuit_from(passives, twoport, temp_c):
    return Circuit(match=match_from(passives), coupling=coupling_from(passives), core=core_from(twoport),
                   divider=shunt_from(passives, "divider"), load=shunt_from(passives, "load"),
                   temp_k=temp_c + 273.15)


# the command bench

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "nerveless_lna.sp"
CELLS_INCLUDE = ".include cells/nerveless_lna.sp"
DECKS = {
    "twoport": "benches/twoport.sp",
    "passives": "benches/passives.sp",
    "array": "benches/array.sp",
    "rf": "benches/rf.sp",
    "noise": "benches/noise.sp",
    "dcout": "benches/dcout.sp",
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|unable to (open|find)|no such plot|unknown subckt|could not find|"
                     r"empty netlist|no simulations run",
                     re.IGNORECASE)


def top_level(netlist_text):
    """The top level's own subcircuits, with its includes dropped: the cells come from the netlist."""
    lines = [line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.MULTILINE | re.IGNORECASE))
    own = set(re.findall(r"^\.subckt\s+(\S+)", "\n".join(lines), re.MULTILINE | re.IGNORECASE))
    if defined & own:
        raise ValueError(f"the netlist already defines {', '.join(sorted(defined & own))}")
    return "\n".join(lines) + "\n"


def prepare(name, folder, header, netlist, top):
    text = (ROOT / DECKS[name]).read_text().splitlines()
    includes = [line for line in text if line.lower().startswith(".include")]
    if includes != [CELLS_INCLUDE]:
        raise ValueError(f"{DECKS[name]} must include {CELLS_INCLUDE} alone, not {includes}")
    body = [text[0], f".include {header}", f".include {netlist}", f".include {top}"]
    body += [line for line in text[1:] if line != CELLS_INCLUDE]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(body) + "\n")
    return deck


def simulate(deck):
    log = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=deck.parent,
                            env=environment, capture_output=True, text=True, timeout=1800)
    text = log.read_text() if log.is_file() else ""
    failures = [line for line in text.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures or not text:
        raise RuntimeError(f"{deck.name} failed (exit {result.returncode}): "
                           + "; ".join(failures[:3] or [result.stderr.strip()[-300:] or "empty log"]))
    return log


def figures(log):
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return values


def run_benches(folder, header, netlist):
    top = folder / "top.spice"
    top.write_text(top_level(Path(netlist).read_text()))
    results = {}
    for name in DECKS:
        results[name] = simulate(prepare(name, folder / name, header, netlist, top))
    return results


def report(folder, header, netlist, temp_c, vdd):
    logs = run_benches(folder, header, netlist)
    passives = figures(logs["passives"])
    twoport = figures(logs["twoport"])
    circuit = circuit_from(passives, twoport, temp_c)
    inputs = budget.inputs_from_values(budget.read_bench_values([logs["array"]]))
    array = figures(logs["array"])
    if "i_gate" not in array:
        raise ValueError("array printed no i_gate")
    gate = gate_offset(array["i_gate"], circuit.coupling.r_g_dc, inputs.a0)

    transistor_gain = post.bench_rf(logs["rf"].parent)["gain_db"]
    transistor_nf = post.bench_noise(logs["noise"].parent)["nf_db"]
    dcout = figures(logs["dcout"])
    if "vout_off_mv" not in dcout:
        raise ValueError("dcout printed no vout_off_mv")

    model_gain = gain_db(circuit)
    model_nf = noise_figure_db(circuit)
    parts = noise_parts(circuit)
    core = circuit.core
    lines = {
        "vdd_v": vdd,
        "temp_c": temp_c,
        "model_gain_db": model_gain,
        "transistor_gain_db": transistor_gain,
        "gain_err_db": abs(model_gain - transistor_gain),
        "model_nf_db": model_nf,
        "transistor_nf_db": transistor_nf,
        "nf_err_db": abs(model_nf - transistor_nf),
        "model_dc_error_mv": abs(dc_error(inputs, gate)) * 1e3,
        "model_dc_offset_mv": dc_error(inputs, gate) * 1e3,
        "model_gate_offset_mv": gate * 1e3,
        "budget_dc_bound_mv": budget.systematic_shares(inputs)["total"] * 1e3,
        "transistor_dc_error_mv": abs(dcout["vout_off_mv"]),
        "core_gm_ms": core.gm * 1e3,
        "core_gds_us": core.gds * 1e6,
        "core_c_gate_ff": core.c_gate * 1e15,
        "core_c_gd_ff": core.c_gd * 1e15,
        "core_c_out_ff": core.c_out * 1e15,
        "core_noise_pa_rthz": math.sqrt(core.i_out2) * 1e12,
        "c1_ff": circuit.match.c1 * 1e15,
        "l_nh": circuit.match.l * 1e9,
        "r_l_ohm": circuit.match.r_l,
        "c_c_pf": circuit.coupling.c_c * 1e12,
        "r_g_kohm": circuit.coupling.r_g_dc * 1e-3,
        "load_c_ff": circuit.load.c * 1e15,
        "load_g_us": circuit.load.g * 1e6,
    }
    source = parts["source"]
    for name in ("core", "match", "coupling", "divider", "load"):
        lines[f"noise_share_{name}"] = parts[name] / source
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m lna.model (from a signoff command bench)", file=sys.stderr)
        return 1
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"lna.model: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 1

    try:
        lines = report(folder, header, netlist, temp_c, vdd)
        for name, value in lines.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite")
    except (OSError, ValueError, RuntimeError, KeyError, np.linalg.LinAlgError,
            subprocess.TimeoutExpired) as error:
        print(f"lna.model: {error}", file=sys.stderr)
        return 1

    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
