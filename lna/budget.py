import argparse
import math
import numbers
import re
import sys
from dataclasses import dataclass, fields, replace

# local mismatch of one device instance, from the ngspice mos mismatch
# parameters of sg13_lv_nmos and sg13_lv_pmos in the IHP SG13G2 open PDK
A_VT_N_V_UM = 3.9e-3
A_VT_P_V_UM = 2.2e-3
# mobility factor (factuo), relative
A_BETA_N_UM = 0.5e-2
A_BETA_P_UM = 0.33e-2
# absolute, independent of area
SIGMA_W_UM = 0.004
SIGMA_L_UM = 0.002

MECHANISMS = ("vt", "beta", "w", "l")


@dataclass(frozen=True)
class BudgetInputs:
    # unit finger pair, per unit at the bias point
    vdd_v: float
    id_unit_a: float
    gm_n_s: float
    gm_p_s: float
    gds_n_s: float
    gds_p_s: float
    w_n_um: float
    l_n_um: float
    w_p_um: float
    l_p_um: float
    # -(1/I) dI/dL from the bench
    sl_n_per_um: float
    sl_p_per_um: float

    # main stage dc gain, measured, sign ignored
    a0: float
    n_main: int
    n_rep: int

    # error amplifier pair m1/m2 and mirror m3/m4
    ea_w1_um: float
    ea_l1_um: float
    ea_w3_um: float
    ea_l3_um: float
    ea_gm1_s: float
    ea_gm3_s: float

    # sigma(R)/R of one divider resistor. It is an estimate read off the
    # rppd mismatch card, not a simulated figure.
    div_sigma_r: float

    # systematic errors at one corner, signed
    sys_ea_v: float
    sys_rep_v: float
    # replica error with the loop open, divided by the dc loop gain
    sys_open_loop_v: float
    loop_gain: float
    sys_div_v: float

    # supply power outside the main and replica units
    other_power_w: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not math.isfinite(value):
                raise ValueError(f"{field.name} = {value} is not finite")

        for name in ("n_main", "n_rep"):
            value = getattr(self, name)
            if not isinstance(value, numbers.Integral) or value < 1:
                raise ValueError(f"{name} = {value} is not a whole number of units")

        positive = (
            "vdd_v", "id_unit_a", "gm_n_s", "gm_p_s", "w_n_um", "l_n_um",
            "w_p_um", "l_p_um", "ea_w1_um", "ea_l1_um", "ea_w3_um",
            "ea_l3_um", "ea_gm1_s", "ea_gm3_s",
        )
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} = {getattr(self, name)} must be positive")

        for name in ("gds_n_s", "gds_p_s", "div_sigma_r", "other_power_w"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} = {getattr(self, name)} must not be negative")

        for name in ("a0", "loop_gain"):
            if getattr(self, name) == 0:
                raise ValueError(f"{name} must not be zero")
        if self.gds_n_s + self.gds_p_s == 0:
            raise ValueError("gds_n_s and gds_p_s are both zero")

    @property
    def a0_small_signal(self):
        return (self.gm_n_s + self.gm_p_s) / (self.gds_n_s + self.gds_p_s)


@dataclass(frozen=True)
class ReplicaChoice:
    # smallest replica meeting both limits, None if there is none
    n_rep: int | None
    sigma_v: float | None
    # lowest sigma within the power limit, None if the main stage alone exceeds it
    n_rep_best: int | None
    sigma_best_v: float | None
    # None if the target is out of reach at any size
    n_rep_ignoring_power: int | None
    target_v: float


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def unit_current_sigmas(inputs):
    n_area = inputs.w_n_um * inputs.l_n_um
    p_area = inputs.w_p_um * inputs.l_p_um
    current = inputs.id_unit_a

    return {
        "vt": math.hypot(inputs.gm_n_s * A_VT_N_V_UM / math.sqrt(n_area),
                         inputs.gm_p_s * A_VT_P_V_UM / math.sqrt(p_area)),
        "beta": current * math.hypot(A_BETA_N_UM / math.sqrt(n_area),
                                     A_BETA_P_UM / math.sqrt(p_area)),
        "w": current * math.hypot(SIGMA_W_UM / inputs.w_n_um,
                                  SIGMA_W_UM / inputs.w_p_um),
        "l": current * math.hypot(inputs.sl_n_per_um * SIGMA_L_UM,
                                  inputs.sl_p_per_um * SIGMA_L_UM),
    }


def group_input_offsets(inputs, units):
    scale = 1.0 / (math.sqrt(units) * (inputs.gm_n_s + inputs.gm_p_s))
    return {name: sigma * scale for name, sigma in unit_current_sigmas(inputs).items()}


def ea_input_offset(inputs):
    pair = A_VT_N_V_UM / math.sqrt(inputs.ea_w1_um * inputs.ea_l1_um)
    mirror = A_VT_P_V_UM / math.sqrt(inputs.ea_w3_um * inputs.ea_l3_um)
    ratio = inputs.ea_gm3_s / inputs.ea_gm1_s
    return math.sqrt(2 * pair**2 + ratio**2 * 2 * mirror**2)


def random_shares(inputs):
    a0 = abs(inputs.a0)
    replica = group_input_offsets(inputs, inputs.n_rep)
    main = group_input_offsets(inputs, inputs.n_main)

    shares = {
        "ea": ea_input_offset(inputs),
        "replica": a0 * rss(replica.values()),
        "main": a0 * rss(main.values()),
    }
    shares["replica_to_main"] = math.hypot(shares["replica"], shares["main"])
    for name in MECHANISMS:
        shares[name] = a0 * math.hypot(replica[name], main[name])

    # replica and both gates follow REF, so its error reaches the output 1:1
    shares["divider"] = inputs.vdd_v / 4 * math.sqrt(2) * inputs.div_sigma_r

    shares["total"] = rss((shares["ea"], shares["replica_to_main"], shares["divider"]))
    return shares


def systematic_shares(inputs):
    shares = {
        "ea": abs(inputs.sys_ea_v),
        "replica_to_main": abs(inputs.sys_rep_v),
        "loop_gain": abs(inputs.sys_open_loop_v / inputs.loop_gain),
        "divider": abs(inputs.sys_div_v),
    }
    shares["total"] = sum(shares.values())
    return shares


def supply_power_w(inputs, n_rep, other_power_w):
    return (inputs.n_main + n_rep) * inputs.id_unit_a * inputs.vdd_v + other_power_w


def replica_units_for(inputs, sigma_limit_v=0.040, margin=0.8,
                      power_limit_w=500e-6, other_power_w=None):
    if other_power_w is None:
        other_power_w = inputs.other_power_w
    for name, value in (("sigma_limit_v", sigma_limit_v), ("margin", margin),
                        ("power_limit_w", power_limit_w)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value} must be positive")

    target = margin * sigma_limit_v

    def sigma(n_rep):
        return random_shares(replace(inputs, n_rep=n_rep))["total"]

    # size ignoring power
    single = random_shares(replace(inputs, n_rep=1))
    spare = target**2 - (single["total"]**2 - single["replica"]**2)
    if spare <= 0:
        n_free = None
    else:
        n_free = max(1, math.ceil(single["replica"]**2 / spare))
        # the closed form can land one off at an exact boundary
        while n_free > 1 and sigma(n_free - 1) <= target:
            n_free -= 1
        while sigma(n_free) > target:
            n_free += 1

    # largest replica within power
    unit_power = inputs.id_unit_a * inputs.vdd_v
    units = (power_limit_w - other_power_w) / unit_power
    n_max = math.floor(units * (1 + 1e-12)) - inputs.n_main
    if n_max >= 1:
        n_best, sigma_best = n_max, sigma(n_max)
    else:
        n_best, sigma_best = None, None

    if n_free is not None and n_best is not None and n_free <= n_best:
        n_rep, sigma_rep = n_free, sigma(n_free)
    else:
        n_rep, sigma_rep = None, None

    return ReplicaChoice(n_rep, sigma_rep, n_best, sigma_best, n_free, target)


BOLTZMANN = 1.380649e-23
T0_K = 290.0
R_SOURCE_OHM = 50.0
F0_HZ = 2.44e9


@dataclass(frozen=True)
class GmInputs:
    # one lna_unit at the transconductor's bias point, 2.44 GHz, drain held at VDD/2
    unit_gm_s: float
    unit_c_in_f: float
    unit_c_gd_f: float
    unit_noise_a2_hz: float
    unit_g_out_s: float
    unit_c_out_f: float

    n_gm: int
    # coupling cap and gate wire, output cap and GOUT wire
    cc_f: float
    c_gate_wire_f: float
    co_f: float
    c_gout_wire_f: float
    # switch load: on-resistance to virtual ground, junctions, route and Co's plate
    r_switch_ohm: float
    c_switch_f: float
    # the transconductor's own divider, top plus bottom
    r_divider_ohm: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not math.isfinite(value):
                raise ValueError(f"{field.name} = {value} is not finite")
        if not isinstance(self.n_gm, numbers.Integral) or self.n_gm < 1:
            raise ValueError(f"n_gm = {self.n_gm} is not a whole number of units")
        for name in ("unit_gm_s", "unit_c_in_f", "cc_f", "co_f", "r_switch_ohm", "r_divider_ohm"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} = {getattr(self, name)} must be positive")
        for name in ("unit_c_gd_f", "unit_noise_a2_hz", "unit_g_out_s", "unit_c_out_f",
                     "c_gate_wire_f", "c_gout_wire_f", "c_switch_f"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} = {getattr(self, name)} must not be negative")


def gm_transfer(gm, n_gm=None, f_hz=F0_HZ):
    """Input division, output division and transconductance from IN to the switch resistor.

    Two nodes, GG and GOUT, with the units' gate-drain capacitance coupling them, so the Miller
    part of the gate side follows the load."""
    n = gm.n_gm if n_gm is None else n_gm
    jw = 2j * math.pi * f_hz
    y21 = gm.unit_gm_s - jw * gm.unit_c_gd_f

    load = 1 / (1 / gm.r_switch_ohm + jw * gm.c_switch_f)
    path = 1 / (jw * gm.co_f) + load
    node = n * (gm.unit_g_out_s + jw * gm.unit_c_out_f) + jw * gm.c_gout_wire_f + 1 / path

    gate = jw * gm.cc_f + jw * (n * gm.unit_c_in_f + gm.c_gate_wire_f) + jw * n * gm.unit_c_gd_f * n * y21 / node
    v_gate = jw * gm.cc_f / gate
    v_out = -n * y21 * v_gate / node
    i_switch = v_out / path * load / gm.r_switch_ohm

    return {
        "input_division": abs(v_gate),
        "output_division": abs(i_switch / (n * y21 * v_gate)),
        "transconductance": abs(i_switch),
    }


def gm_noise(gm, lna_gain_emf=None, n_gm=None):
    """Drain noise of the units referred to IN (V^2/Hz), and the noise factor it adds at the port.

    lna_gain_emf is |V(IN)/V(EMF)| with the transconductor as the lna's load."""
    n = gm.n_gm if n_gm is None else n_gm
    transfer = gm_transfer(gm, n)
    transconductance = n * abs(complex(gm.unit_gm_s, -2 * math.pi * F0_HZ * gm.unit_c_gd_f))
    v2_in = n * gm.unit_noise_a2_hz / (transconductance * transfer["input_division"]) ** 2
    if lna_gain_emf is None:
        return v2_in, None
    if not (math.isfinite(lna_gain_emf) and lna_gain_emf > 0):
        raise ValueError(f"lna gain {lna_gain_emf} must be positive")
    return v2_in, v2_in / lna_gain_emf**2 / (4 * BOLTZMANN * T0_K * R_SOURCE_OHM)


def gm_power_w(lna, gm, n_gm=None):
    n = gm.n_gm if n_gm is None else n_gm
    return n * lna.id_unit_a * lna.vdd_v + lna.vdd_v**2 / gm.r_divider_ohm


def gout_shares(lna, gm, n_gm=None):
    """GOUT's dc sigma, split by cause.

    The loop sets the well so that a unit with its gate at REF sits at REF plus the amplifier's
    offset, so GOUT takes that offset 1:1, the replica's and its own units' offsets times A0, and
    the two dividers' errors as e_ref*(1 + A0) - A0*e_refg."""
    n = gm.n_gm if n_gm is None else n_gm
    a0 = abs(lna.a0)
    divider = lna.vdd_v / 4 * math.sqrt(2) * lna.div_sigma_r
    shares = {
        "ea": ea_input_offset(lna),
        "replica": a0 * rss(group_input_offsets(lna, lna.n_rep).values()),
        "gm": a0 * rss(group_input_offsets(lna, n).values()),
        "dividers": divider * math.hypot(1 + a0, a0),
    }
    shares["total"] = rss(shares.values())
    return shares


# 5 % over the 2.5 mS limit: 14 units give 2.63 mS at ss_cold here (2.64 mS on the rx_rf bench), and
# a 15th would put the transconductor at 450 uW at tt, the power limit itself
def gm_units_for(lna, gm, gm_limit_s=2.5e-3, margin=0.05, power_limit_w=450e-6,
                 sigma_limit_v=0.100, n_max=64):
    """Fewest units whose transconductance holds the limit with margin, or None.

    Power and GOUT sigma are reported for that count, not searched, since both only grow
    with the count or fall below their limits well before it."""
    target = gm_limit_s * (1 + margin)
    for n in range(1, n_max + 1):
        if gm_transfer(gm, n)["transconductance"] >= target:
            return n, gm_power_w(lna, gm, n) <= power_limit_w, gout_shares(lna, gm, n)["total"] <= sigma_limit_v
    return None, False, False


# bench names, in si units, with the field and scale each one fills
BENCH_NAMES = {
    "vdd": ("vdd_v", 1.0),
    "id_unit": ("id_unit_a", 1.0),
    "gm_n": ("gm_n_s", 1.0),
    "gm_p": ("gm_p_s", 1.0),
    "gds_n": ("gds_n_s", 1.0),
    "gds_p": ("gds_p_s", 1.0),
    "w_n": ("w_n_um", 1e6),
    "l_n": ("l_n_um", 1e6),
    "w_p": ("w_p_um", 1e6),
    "l_p": ("l_p_um", 1e6),
    "sl_n": ("sl_n_per_um", 1e-6),
    "sl_p": ("sl_p_per_um", 1e-6),
    "a0": ("a0", 1.0),
    "n_main": ("n_main", None),
    "n_rep": ("n_rep", None),
    "ea_w1": ("ea_w1_um", 1e6),
    "ea_l1": ("ea_l1_um", 1e6),
    "ea_w3": ("ea_w3_um", 1e6),
    "ea_l3": ("ea_l3_um", 1e6),
    "ea_gm1": ("ea_gm1_s", 1.0),
    "ea_gm3": ("ea_gm3_s", 1.0),
    "div_sigma_r": ("div_sigma_r", 1.0),
    "sys_ea": ("sys_ea_v", 1.0),
    "sys_rep": ("sys_rep_v", 1.0),
    "sys_loop": ("sys_open_loop_v", 1.0),
    "loop_gain": ("loop_gain", 1.0),
    "sys_div": ("sys_div_v", 1.0),
    "other_power": ("other_power_w", 1.0),
}

# the transconductor's names, all or none
GM_NAMES = {
    "unit_gm_rf": ("unit_gm_s", 1.0),
    "unit_c_in": ("unit_c_in_f", 1.0),
    "unit_c_gd": ("unit_c_gd_f", 1.0),
    "unit_noise": ("unit_noise_a2_hz", 1.0),
    "unit_g_out": ("unit_g_out_s", 1.0),
    "unit_c_out": ("unit_c_out_f", 1.0),
    "n_gm": ("n_gm", None),
    "gm_cc": ("cc_f", 1.0),
    "gm_c_gate_wire": ("c_gate_wire_f", 1.0),
    "gm_co": ("co_f", 1.0),
    "gm_c_gout_wire": ("c_gout_wire_f", 1.0),
    "r_switch": ("r_switch_ohm", 1.0),
    "c_switch": ("c_switch_f", 1.0),
    "r_gm_divider": ("r_divider_ohm", 1.0),
}

ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_bench_values(paths):
    values = {}
    places = {}
    problems = []

    for path in paths:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                match = ASSIGNMENT.match(line)
                if not match or match[1].lower() not in BENCH_NAMES | GM_NAMES:
                    continue
                name, text = match[1].lower(), match[2]
                place = f"{path}:{number}"

                try:
                    value = float(text)
                except ValueError:
                    problems.append(f"{place}: {name} = {text} is not a number")
                    continue
                if not math.isfinite(value):
                    problems.append(f"{place}: {name} = {text} is not finite")
                    continue

                # a repeated name is accepted only with the same value
                if name in values and values[name] != value:
                    problems.append(f"{place}: {name} = {text} contradicts {places[name]}")
                    continue
                values[name] = value
                places[name] = place

    missing = [name for name in BENCH_NAMES if name not in values]
    # the transconductor's names are all there or none is, so a log from before it still reads
    if any(name in values for name in GM_NAMES):
        missing += [name for name in GM_NAMES if name not in values]
    if missing:
        problems.append("missing " + ", ".join(missing))
    if problems:
        raise ValueError("\n".join(problems))
    return values


def fields_from_values(values, names):
    arguments = {}
    for name, (field, scale) in names.items():
        value = values[name]
        if scale is None:
            if not value.is_integer():
                raise ValueError(f"{name} = {value} is not a whole number of units")
            arguments[field] = int(value)
        else:
            arguments[field] = value * scale
    return arguments


def gm_inputs_from_values(values):
    if not all(name in values for name in GM_NAMES):
        return None
    return GmInputs(**fields_from_values(values, GM_NAMES))


def gm_report_lines(lna, gm, lna_gain_db=None):
    def figure(name, value):
        return f"{name} = {value:.4g}"

    transfer = gm_transfer(gm)
    gain = None if lna_gain_db is None else 10 ** (lna_gain_db / 20) / 2
    v2_in, noise_factor = gm_noise(gm, gain)
    shares = gout_shares(lna, gm)
    needed, power_ok, sigma_ok = gm_units_for(lna, gm)

    lines = [
        f"n_gm = {gm.n_gm}",
        figure("gm_unit_ms", gm.unit_gm_s * 1e3),
        figure("gm_input_division", transfer["input_division"]),
        figure("gm_output_division", transfer["output_division"]),
        figure("gm_transconductance_ms", transfer["transconductance"] * 1e3),
        figure("gm_noise_in_nv", math.sqrt(v2_in) * 1e9),
    ]
    if noise_factor is None:
        lines.append("gm_noise_factor = not computed without the lna's gain into the transconductor")
    else:
        lines.append(figure("gm_noise_factor", noise_factor))
    lines += [figure(f"gout_share_{name}_mv", value * 1e3) for name, value in shares.items() if name != "total"]
    lines.append(figure("gout_sigma_mv", shares["total"] * 1e3))
    lines.append(figure("gm_power_uw", gm_power_w(lna, gm) * 1e6))
    if needed is None:
        lines.append("n_gm_needed = none up to 64 units")
    else:
        lines.append(f"n_gm_needed = {needed}")
        lines.append(figure("gm_power_needed_uw", gm_power_w(lna, gm, needed) * 1e6))
        lines.append(figure("gout_sigma_needed_mv", gout_shares(lna, gm, needed)["total"] * 1e3))
    return lines


def inputs_from_values(values):
    arguments = {}
    for name, (field, scale) in BENCH_NAMES.items():
        value = values[name]
        if scale is None:
            if not value.is_integer():
                raise ValueError(f"{name} = {value} is not a whole number of units")
            arguments[field] = int(value)
        else:
            arguments[field] = value * scale
    return BudgetInputs(**arguments)


def report_lines(inputs, sigma_limit_v, margin, power_limit_w):
    random = random_shares(inputs)
    systematic = systematic_shares(inputs)
    choice = replica_units_for(inputs, sigma_limit_v, margin, power_limit_w)

    def figure(name, value):
        return f"{name} = {value:.4g}"

    lines = [figure(f"share_{name}_mv", random[name] * 1e3)
             for name in ("ea", "replica", "main", "replica_to_main")]
    lines += [figure(f"share_{name}_mv", random[name] * 1e3) for name in MECHANISMS]
    lines.append(figure("share_divider_mv", random["divider"] * 1e3))
    lines.append(figure("sigma_total_mv", random["total"] * 1e3))

    lines += [figure(f"sys_{name}_mv", systematic[name] * 1e3)
              for name in ("ea", "replica_to_main", "loop_gain", "divider")]
    lines.append(figure("systematic_total_mv", systematic["total"] * 1e3))

    lines.append(figure("a0", abs(inputs.a0)))
    lines.append(figure("a0_small_signal", inputs.a0_small_signal))
    lines.append(figure("power_uw", supply_power_w(inputs, inputs.n_rep, inputs.other_power_w) * 1e6))
    lines.append(figure("sigma_target_mv", choice.target_v * 1e3))

    if choice.n_rep is not None:
        lines.append(f"n_rep_needed = {choice.n_rep}")
    else:
        lines.append("n_rep_needed = none within the power limit")
        if choice.n_rep_best is None:
            lines.append("sigma_best_mv = none, the main units alone exceed the power limit")
            lines.append("n_rep_best = none")
        else:
            lines.append(figure("sigma_best_mv", choice.sigma_best_v * 1e3))
            lines.append(f"n_rep_best = {choice.n_rep_best}")

    if choice.n_rep_ignoring_power is None:
        lines.append("n_rep_ignoring_power = none, the other shares exceed the target")
    else:
        lines.append(f"n_rep_ignoring_power = {choice.n_rep_ignoring_power}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lna.budget",
        description="DC output error budget of the main inverter from bench results.",
    )
    parser.add_argument("files", nargs="+", metavar="FILE",
                        help="bench output with 'name = number' lines")
    parser.add_argument("--sigma-limit-mv", type=float, default=40.0)
    parser.add_argument("--margin", type=float, default=0.8)
    parser.add_argument("--power-limit-uw", type=float, default=500.0)
    parser.add_argument("--lna-gain-db", type=float,
                        help="lna gain from EMF/2 to RFOUT with the transconductor as its load (rx_rf, lna_gain_db)")
    args = parser.parse_args(argv)

    try:
        values = read_bench_values(args.files)
        inputs = inputs_from_values(values)
        lines = report_lines(inputs, args.sigma_limit_mv * 1e-3, args.margin,
                             args.power_limit_uw * 1e-6)
        gm = gm_inputs_from_values(values)
        if gm is not None:
            lines += gm_report_lines(inputs, gm, args.lna_gain_db)
        elif args.lna_gain_db is not None:
            raise ValueError("--lna-gain-db given, but the files hold no transconductor figures")
    except (OSError, ValueError) as error:
        print(f"lna.budget: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
