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

ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_bench_values(paths):
    values = {}
    places = {}
    problems = []

    for path in paths:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                match = ASSIGNMENT.match(line)
                if not match or match[1].lower() not in BENCH_NAMES:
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
    if missing:
        problems.append("missing " + ", ".join(missing))
    if problems:
        raise ValueError("\n".join(problems))
    return values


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
    args = parser.parse_args(argv)

    try:
        inputs = inputs_from_values(read_bench_values(args.files))
        lines = report_lines(inputs, args.sigma_limit_mv * 1e-3, args.margin,
                             args.power_limit_uw * 1e-6)
    except (OSError, ValueError) as error:
        print(f"lna.budget: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
