import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from lna.budget import BudgetInputs, random_shares, replica_units_for, systematic_shares

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests" / "cases").glob("budget_round_*.txt"))

# round numbers: gm = 1 mS, I = 100 uA, W = L = 1 um, N = 4, A0 = 10
ROUND = BudgetInputs(
    vdd_v=1.2, id_unit_a=100e-6,
    gm_n_s=1e-3, gm_p_s=1e-3, gds_n_s=0.1e-3, gds_p_s=0.1e-3,
    w_n_um=1.0, l_n_um=1.0, w_p_um=1.0, l_p_um=1.0,
    sl_n_per_um=1.0, sl_p_per_um=1.0,
    a0=10.0, n_main=4, n_rep=4,
    ea_w1_um=4.0, ea_l1_um=1.0, ea_w3_um=4.0, ea_l3_um=1.0,
    ea_gm1_s=20e-6, ea_gm3_s=10e-6,
    div_sigma_r=1e-3,
    sys_ea_v=1e-3, sys_rep_v=-2e-3, sys_open_loop_v=0.3, loop_gain=100.0,
    sys_div_v=0.5e-3,
    other_power_w=0.1e-3,
)

# per unit, amps
#   vt:   gm*A_VT = 3.9 uA and 2.2 uA, rss 4.4777 uA
#   beta: 100 uA * 0.5 % and 0.33 %, rss 0.59908 uA
#   w:    100 uA * 4 nm / 1 um twice, rss 0.56569 uA
#   l:    100 uA * 1/um * 2 nm twice, rss 0.28284 uA
#   all:  sqrt(20.05 + 0.3589 + 0.32 + 0.08) = 4.5617 uA
# one group of 4 divides by sqrt(4) * 2 mS = 4 mS
#   vt offset 1.11942 mV, whole offset 1.14042 mV
# replica_to_main is A0 * sqrt(2) * offset
#   vt 15.8311 mV, beta 2.11808 mV, w 2.0 mV, l 1.0 mV, total 16.1280 mV
# ea: pair 3.9/2 = 1.95 mV, mirror 2.2/2 = 1.1 mV at half gain
#   sqrt(2 * 1.95^2 + 0.25 * 2 * 1.1^2) = sqrt(8.21) = 2.86531 mV
# divider: 0.3 V * sqrt(2) * 0.1 % = 0.424264 mV
# total: sqrt(8.21 + 260.111 + 0.18) = 16.3860 mV
# systematic: 1 + 2 + 300/100 + 0.5 = 6.5 mV


def test_random_shares():
    shares = random_shares(ROUND)

    assert shares["replica"] == pytest.approx(11.4042e-3, rel=1e-4)
    assert shares["main"] == pytest.approx(11.4042e-3, rel=1e-4)
    assert shares["vt"] / (10 * math.sqrt(2)) == pytest.approx(1.11942e-3, rel=1e-4)
    assert shares["vt"] == pytest.approx(15.8311e-3, rel=1e-4)
    assert shares["beta"] == pytest.approx(2.11808e-3, rel=1e-4)
    assert shares["w"] == pytest.approx(2.0e-3, rel=1e-6)
    assert shares["l"] == pytest.approx(1.0e-3, rel=1e-6)
    assert shares["replica_to_main"] == pytest.approx(16.1280e-3, rel=1e-4)
    assert shares["ea"] == pytest.approx(2.86531e-3, rel=1e-4)
    assert shares["divider"] == pytest.approx(0.424264e-3, rel=1e-5)
    assert shares["total"] == pytest.approx(16.3860e-3, rel=1e-4)

    parts = math.sqrt(sum(shares[name] ** 2 for name in ("vt", "beta", "w", "l")))
    assert parts == pytest.approx(shares["replica_to_main"], rel=1e-9)


def test_systematic_shares():
    shares = systematic_shares(ROUND)

    assert shares["ea"] == pytest.approx(1.0e-3)
    assert shares["replica_to_main"] == pytest.approx(2.0e-3)
    assert shares["loop_gain"] == pytest.approx(3.0e-3)
    assert shares["divider"] == pytest.approx(0.5e-3)
    assert shares["total"] == pytest.approx(6.5e-3)


def test_doubling_replica_divides_its_share_by_sqrt2():
    four = random_shares(ROUND)
    eight = random_shares(replace(ROUND, n_rep=8))

    # 11.4042 mV / sqrt(2)
    assert eight["replica"] == pytest.approx(8.06398e-3, rel=1e-4)
    assert eight["main"] == pytest.approx(four["main"], rel=1e-12)


def test_replica_units_known_answer():
    # target 16 mV, other shares sqrt(8.21 + 130.056 + 0.18) = 11.766 mV
    # replica share^2 = 520.22 mV^2 / N must stay below 117.55, so N = 5
    # power 2 mW leaves (2 - 0.1) / 0.12 = 15 units, so up to 11 replica units
    choice = replica_units_for(ROUND, sigma_limit_v=0.020, margin=0.8, power_limit_w=2e-3)

    assert choice.n_rep == 5
    assert choice.sigma_v == pytest.approx(15.5721e-3, rel=1e-4)
    assert choice.sigma_v <= 0.016
    assert random_shares(replace(ROUND, n_rep=4))["total"] > 0.016
    assert choice.n_rep_ignoring_power == 5


def test_replica_units_power_bound():
    # 1.1 mW leaves (1.1 - 0.1) / 0.12 = 8 units, so 4 replica units at 16.386 mV
    choice = replica_units_for(ROUND, sigma_limit_v=0.020, margin=0.8, power_limit_w=1.1e-3)

    assert choice.n_rep is None
    assert choice.n_rep_best == 4
    assert choice.sigma_best_v == pytest.approx(16.3860e-3, rel=1e-4)
    assert choice.n_rep_ignoring_power == 5


def test_replica_units_main_alone_over_power():
    # main 480 uW plus 100 uW is already above 500 uW
    choice = replica_units_for(ROUND, sigma_limit_v=0.020)

    assert choice.n_rep is None
    assert choice.n_rep_best is None
    assert choice.sigma_best_v is None


def test_replica_units_target_out_of_reach():
    # 8 mV is below the 11.766 mV left without the replica
    choice = replica_units_for(ROUND, sigma_limit_v=0.010, margin=0.8, power_limit_w=2e-3)

    assert choice.n_rep is None
    assert choice.n_rep_ignoring_power is None
    assert choice.n_rep_best == 11


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "lna.budget", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True,
    )


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = value
    return values


def test_cli_round_case():
    assert len(CASES) == 2
    result = run_cli(*CASES, "--sigma-limit-mv", "20", "--power-limit-uw", "2000")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    expected = {
        "share_ea_mv": 2.86531,
        "share_replica_to_main_mv": 16.1280,
        "share_vt_mv": 15.8311,
        "share_beta_mv": 2.11808,
        "share_w_mv": 2.0,
        "share_l_mv": 1.0,
        "share_divider_mv": 0.424264,
        "sigma_total_mv": 16.3860,
        "systematic_total_mv": 6.5,
        "power_uw": 1060.0,
    }
    for name, value in expected.items():
        assert float(values[name]) == pytest.approx(value, rel=1e-3), name
    assert values["n_rep_needed"] == "5"


def test_cli_power_bound():
    result = run_cli(*CASES, "--sigma-limit-mv", "20", "--power-limit-uw", "1100")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    assert values["n_rep_needed"] == "none within the power limit"
    assert float(values["sigma_best_mv"]) == pytest.approx(16.386, rel=1e-3)
    assert values["n_rep_best"] == "4"


def test_cli_missing_name(tmp_path):
    text = CASES[0].read_text()
    assert "\na0 " in text
    stripped = tmp_path / "budget_no_a0.txt"
    stripped.write_text("".join(line for line in text.splitlines(True)
                                if not line.startswith("a0 ")))

    result = run_cli(stripped, *CASES[1:])
    assert result.returncode != 0
    assert "a0" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("value", ["nan", "inf", "1.0e-3x"])
def test_cli_bad_value(tmp_path, value):
    text = CASES[1].read_text().replace("div_sigma_r = 1.000000e-03", f"div_sigma_r = {value}")
    broken = tmp_path / "budget_bad.txt"
    broken.write_text(text)

    result = run_cli(CASES[0], broken)
    assert result.returncode != 0
    assert "div_sigma_r" in result.stderr


# transconductor: ideal passives unless a case sets them
from lna.budget import BOLTZMANN, GmInputs, gm_noise, gm_power_w, gm_transfer, gm_units_for, gout_shares

IDEAL_GM = GmInputs(
    unit_gm_s=1e-3, unit_c_in_f=1e-15, unit_c_gd_f=0.0, unit_noise_a2_hz=0.0,
    unit_g_out_s=0.0, unit_c_out_f=0.0,
    n_gm=10, cc_f=1.0, c_gate_wire_f=0.0, co_f=1.0, c_gout_wire_f=0.0,
    r_switch_ohm=100.0, c_switch_f=0.0, r_divider_ohm=240e3,
)


def test_gm_ideal_passives_pass_every_unit():
    transfer = gm_transfer(IDEAL_GM)
    assert transfer["input_division"] == pytest.approx(1.0, rel=1e-9)
    assert transfer["output_division"] == pytest.approx(1.0, rel=1e-9)
    assert transfer["transconductance"] == pytest.approx(10e-3, rel=1e-9)


def test_gm_input_division_is_the_capacitive_divider():
    # 1 pF into 10 units of 10 fF: 1/1.1
    gm = replace(IDEAL_GM, cc_f=1e-12, unit_c_in_f=10e-15)
    assert gm_transfer(gm)["input_division"] == pytest.approx(1 / 1.1, rel=1e-9)


def test_gm_output_division_is_the_current_divider():
    # 0.1 mS of output conductance against 100 ohm: 1/(1 + 0.01)
    gm = replace(IDEAL_GM, unit_g_out_s=0.01e-3)
    assert gm_transfer(gm)["output_division"] == pytest.approx(1 / 1.01, rel=1e-9)


def test_gm_noise_factor_of_a_matched_transconductance():
    # one unit of 20 mS with gamma = 1 at 290 K is 1/(gm*50) = 1 of added noise factor at unity gain
    gm = replace(IDEAL_GM, n_gm=1, unit_gm_s=20e-3, unit_noise_a2_hz=4 * BOLTZMANN * 290 * 20e-3)
    v2_in, factor = gm_noise(gm, 1.0)
    assert v2_in == pytest.approx(4 * BOLTZMANN * 290 / 20e-3, rel=1e-9)
    assert factor == pytest.approx(1.0, rel=1e-9)
    assert gm_noise(gm)[1] is None


def test_gout_shares_round_case():
    # A0 = 10: the replica of 4 units 11.4042 mV, 16 units of its own half that, the amplifier
    # 2.86531 mV, the dividers 0.424264 mV * hypot(11, 10), 14.5107 mV in all
    gm = replace(IDEAL_GM, n_gm=16)
    shares = gout_shares(ROUND, gm)
    assert shares["replica"] == pytest.approx(11.4042e-3, rel=1e-4)
    assert shares["gm"] == pytest.approx(5.7021e-3, rel=1e-4)
    assert shares["ea"] == pytest.approx(2.86531e-3, rel=1e-4)
    assert shares["dividers"] == pytest.approx(6.30715e-3, rel=1e-4)
    assert shares["total"] == pytest.approx(14.5107e-3, rel=1e-4)


def test_gm_power_and_unit_count():
    # 100 uA units at 1.2 V, 6 uW of divider
    assert gm_power_w(ROUND, IDEAL_GM) == pytest.approx(10 * 120e-6 + 6e-6, rel=1e-9)
    # 2.625 mS with 1 mS units needs 3
    needed, power_ok, sigma_ok = gm_units_for(ROUND, IDEAL_GM, power_limit_w=1e-3)
    assert needed == 3
    assert power_ok
    assert sigma_ok
    assert gm_units_for(ROUND, replace(IDEAL_GM, unit_gm_s=1e-6))[0] is None


def test_cli_transconductor_names_all_or_none(tmp_path):
    gm_text = "\n".join([
        "unit_gm_rf = 1e-3", "unit_c_in = 1e-15", "unit_c_gd = 0", "unit_noise = 1e-23",
        "unit_g_out = 0", "unit_c_out = 0", "n_gm = 10", "gm_cc = 1", "gm_c_gate_wire = 0",
        "gm_co = 1", "gm_c_gout_wire = 0", "r_switch = 100", "c_switch = 0", "r_gm_divider = 240e3",
    ]) + "\n"
    whole = tmp_path / "gm.txt"
    whole.write_text(gm_text)
    result = run_cli(*CASES, whole, "--lna-gain-db", "6.0206")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert float(values["gm_transconductance_ms"]) == pytest.approx(10.0, rel=1e-3)
    assert values["n_gm_needed"] == "3"
    assert "gm_noise_factor" in values

    partial = tmp_path / "gm_partial.txt"
    partial.write_text(gm_text.replace("n_gm = 10\n", ""))
    result = run_cli(*CASES, partial)
    assert result.returncode != 0
    assert "n_gm" in result.stderr

    result = run_cli(*CASES, "--lna-gain-db", "10")
    assert result.returncode != 0
