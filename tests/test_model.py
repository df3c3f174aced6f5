import math
from dataclasses import replace

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from lna import model
from lna.budget import BudgetInputs, random_shares
from lna.model import F0, F_LOW, T0, Circuit, Core, Coupling, Match, Shunt

W0 = 2 * math.pi * F0
HUGE_C = 1.0
OPEN_R = 1e15


def transparent_coupling():
    # Cc a short, Rg an open, no loads
    return Coupling(c_c=HUGE_C, r_cc=0.0, r_g=OPEN_R, c_rg=0.0, r_g_dc=OPEN_R,
                    g_m=0.0, c_m=0.0, g_g=0.0, c_g=0.0, g_ref=0.0, c_ref=0.0)


def no_match(r_series=0.0):
    # series branch a plain resistor, the shunt inductor an open
    return Match(c1=HUGE_C, r_c1=r_series, g_in=0.0, c_in=0.0, l=1e3, r_l=1e12, g_m=0.0, c_m=0.0)


def amplifier(gm, g_out, i_out2=0.0, y_in=0.0):
    return Core(y11=complex(y_in), y12=0j, y21=complex(gm), y22=complex(g_out), i_out2=i_out2)


def circuit(match, coupling, core, temp_k=T0, load=Shunt(0.0, 0.0)):
    return Circuit(match=match, coupling=coupling, core=core, divider=Shunt(1.0, 0.0), load=load,
                   temp_k=temp_k)


# lossless L-section from 50 ohm up to Rp at resonance: Q = sqrt(Rp/Rs - 1),
# series C1 = 1/(w Q Rs), shunt L = Rp/(w Q); the gate then sees sqrt(Rp/Rs) times EMF/2
def lossless_match(r_p):
    q = math.sqrt(r_p / 50 - 1)
    return Match(c1=1 / (W0 * q * 50), r_c1=0.0, g_in=0.0, c_in=0.0, l=r_p / (W0 * q), r_l=0.0,
                 g_m=0.0, c_m=0.0)


def test_lossless_match_at_resonance():
    r_p = 800.0
    coupling = replace(transparent_coupling(), g_g=1 / r_p)
    gm, g_out = 2e-3, 100e-6
    lna = circuit(lossless_match(r_p), coupling, amplifier(gm, g_out))

    assert model.gain(lna) == pytest.approx(math.sqrt(r_p / 50) * gm / g_out, rel=1e-6)


def test_lossless_match_noise_figure_is_that_of_the_load_resistor():
    # a noiseless match hands the source to Rp at resonance, matched, so Rp at T0 adds 3.01 dB
    r_p = 800.0
    coupling = replace(transparent_coupling(), g_g=1 / r_p)
    lna = circuit(lossless_match(r_p), coupling, amplifier(2e-3, 100e-6))

    assert model.noise_figure_db(lna) == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_resistive_divider_noise_figure():
    # 50 ohm source, 50 ohm series, 100 ohm shunt at the gate: F = 1 + R1/Rs + (Rs + R1)^2/(Rs R2) = 4
    coupling = replace(transparent_coupling(), g_g=1 / 100.0)
    lna = circuit(no_match(r_series=50.0), coupling, amplifier(1e-3, 1e-4))

    assert model.noise_figure_db(lna) == pytest.approx(10 * math.log10(4), abs=1e-6)
    # the added noise follows the resistors' temperature
    hot = replace(lna, temp_k=2 * T0)
    assert model.noise_figure_db(hot) == pytest.approx(10 * math.log10(7), abs=1e-6)
    # and the gain is that of the divider times the stage
    assert model.gain(lna) == pytest.approx(2 * 100 / 200 * 10, rel=1e-6)


def test_core_output_noise_figure():
    # the source straight on an open gate: F = 1 + i_out^2 / (4 k T0 Rs gm^2)
    gm = 2e-3
    i_out2 = 4 * BOLTZMANN * T0 * 1.5 * gm
    lna = circuit(no_match(), transparent_coupling(), amplifier(gm, 1e-4, i_out2=i_out2))
    expected = 1 + i_out2 / (4 * BOLTZMANN * T0 * 50 * gm**2)

    assert model.noise_figure_db(lna) == pytest.approx(10 * math.log10(expected), abs=1e-6)


def test_gain_of_an_inverting_stage_with_feedback_capacitance():
    # the source straight on the gate: the output node gives v2 = -y21 v1 / yo with yo = y22 + yl,
    # and the gate node v1 (1 - Rs y12 y21 / yo) = emf, so a swapped y12 and y21 shows
    c_gd = 10e-15
    core = Core(y11=0j, y12=-1j * W0 * c_gd, y21=2e-3 - 1j * W0 * c_gd, y22=1e-4 + 1j * W0 * c_gd, i_out2=0.0)
    load = Shunt(5e-4, 100e-15)
    lna = circuit(no_match(), transparent_coupling(), core, load=load)
    y_out = core.y22 + load.g + 1j * W0 * load.c
    expected = 2 * abs(core.y21 / y_out) / abs(1 - 50 * core.y12 * core.y21 / y_out)

    assert model.gain(lna) == pytest.approx(expected, rel=1e-6)
    swapped = replace(core, y12=core.y21, y21=core.y12)
    assert model.gain(replace(lna, core=swapped)) != pytest.approx(expected, rel=1e-2)


def test_negative_conductance_fails():
    lna = circuit(no_match(), replace(transparent_coupling(), g_g=-1e-3), amplifier(1e-3, 1e-4))
    with pytest.raises(ValueError, match="negative conductance"):
        model.noise_figure_db(lna)


# parameters back from bench figures of a known circuit

def put(values, name, y):
    values[f"{name}_re"] = y.real
    values[f"{name}_im"] = y.imag


def match_values(match):
    values = {}
    for frequency, prefix in ((F0, "match"), (F_LOW, "match_low")):
        branches = {(a, b): y for a, b, y in match.branches(frequency)}
        series = branches[(model.RFIN, model.M)]
        put(values, f"{prefix}_y11", series + branches[(model.RFIN, None)])
        put(values, f"{prefix}_y12", -series)
        put(values, f"{prefix}_y21", -series)
        put(values, f"{prefix}_y22", series + branches[(model.M, None)])
    return values


def test_match_elements_round_trip():
    known = Match(c1=256e-15, r_c1=1.5, g_in=2e-6, c_in=12e-15, l=11.4e-9, r_l=17.48, g_m=3e-6, c_m=22e-15)
    found = model.match_from(match_values(known))

    for field in ("c1", "r_c1", "c_in", "l", "r_l", "c_m"):
        assert getattr(found, field) == pytest.approx(getattr(known, field), rel=1e-6), field
    assert found.g_in == pytest.approx(known.g_in, rel=1e-6)


def coupling_values(coupling):
    branches = coupling.branches(F0)
    matrix = np.zeros((5, 5), dtype=complex)
    for a, b, y in branches:
        model.stamp(matrix, a, b, y)
    values = {}
    nodes = (model.M, model.G, model.REF)
    for row, a in enumerate(nodes, 1):
        for column, b in enumerate(nodes, 1):
            put(values, f"coupling_y{row}{column}", matrix[a, b])
    values["coupling_low_y23_re"] = -1 / coupling.r_g_dc
    return values


def test_coupling_elements_round_trip():
    known = Coupling(c_c=2e-12, r_cc=0.8, r_g=300e3, c_rg=5e-15, r_g_dc=298e3, g_m=1e-6, c_m=14e-15,
                     g_g=2e-6, c_g=6e-15, g_ref=1e-7, c_ref=2e-15)
    found = model.coupling_from(coupling_values(known))

    for field in ("c_c", "r_cc", "r_g", "c_rg", "r_g_dc", "c_m", "c_g", "c_ref"):
        assert getattr(found, field) == pytest.approx(getattr(known, field), rel=1e-6), field


def test_core_from_two_drives():
    y = np.array([[1e-4 + 1.5e-3j, -6e-5j], [2.6e-3 - 1e-4j, 9e-5 + 4e-4j]])
    termination = 1e-3
    values = {"term_ohm": 1 / termination}
    # drive a sets v1 = 1 with port 2 terminated, drive b drives port 2 behind the termination
    v2a = -y[1, 0] / (y[1, 1] + termination)
    v2b = termination / (y[1, 1] + termination) * (1 + 0.01j)
    for drive, v1, v2 in (("a", 1.0, v2a), ("b", 0.0, v2b)):
        currents = y @ np.array([v1, v2])
        put(values, f"{drive}_v1", complex(v1))
        put(values, f"{drive}_v2", complex(v2))
        put(values, f"{drive}_i1", complex(currents[0]))
        put(values, f"{drive}_i2", complex(currents[1]))
    i_out2 = 5e-23
    values["out_noise_v2"] = i_out2 / abs(y[1, 1] + termination) ** 2

    core = model.core_from(values)
    assert core.y11 == pytest.approx(y[0, 0], rel=1e-9)
    assert core.y12 == pytest.approx(y[0, 1], rel=1e-9)
    assert core.y21 == pytest.approx(y[1, 0], rel=1e-9)
    assert core.y22 == pytest.approx(y[1, 1], rel=1e-9)
    assert core.i_out2 == pytest.approx(i_out2, rel=1e-9)
    assert core.gm == pytest.approx(2.6e-3)


def test_core_from_missing_figure_fails():
    with pytest.raises(KeyError):
        model.core_from({"term_ohm": 1e3})


# dc error

BUDGET = BudgetInputs(
    vdd_v=1.2, id_unit_a=100e-6, gm_n_s=1e-3, gm_p_s=1e-3, gds_n_s=0.1e-3, gds_p_s=0.1e-3,
    w_n_um=1.0, l_n_um=1.0, w_p_um=1.0, l_p_um=1.0, sl_n_per_um=1.0, sl_p_per_um=1.0,
    a0=10.0, n_main=4, n_rep=4, ea_w1_um=4.0, ea_l1_um=1.0, ea_w3_um=4.0, ea_l3_um=1.0,
    ea_gm1_s=20e-6, ea_gm3_s=10e-6, div_sigma_r=1e-3,
    sys_ea_v=1e-3, sys_rep_v=-3e-3, sys_open_loop_v=0.3, loop_gain=100.0, sys_div_v=0.5e-3,
    other_power_w=0.1e-3,
)


def test_dc_error_is_the_signed_sum():
    assert model.dc_error(BUDGET) == pytest.approx(-1.5e-3, rel=1e-12)
    assert model.dc_error(BUDGET, gate=2e-3) == pytest.approx(0.5e-3, rel=1e-12)


def test_gate_offset_turns_over():
    # 1 nA into the gate through 300 kohm puts it 0.3 mV below REF; a gain of 20 lifts the output 6 mV
    assert model.gate_offset(1e-9, 300e3, -20.0) == pytest.approx(6e-3, rel=1e-12)
    assert model.gate_offset(-1e-9, 300e3, 20.0) == pytest.approx(-6e-3, rel=1e-12)


def test_budget_total_is_the_root_sum_of_squares():
    shares = random_shares(BUDGET)
    parts = (shares["ea"], shares["replica_to_main"], shares["divider"])
    assert shares["total"] == pytest.approx(math.sqrt(sum(part**2 for part in parts)), rel=1e-12)
    assert shares["total"] != pytest.approx(sum(parts), rel=1e-3)


# the command bench

def test_deck_with_another_cell_include_fails(tmp_path, monkeypatch):
    bench = tmp_path / "benches" / "bad.sp"
    bench.parent.mkdir()
    bench.write_text("* bad\n.include cells/nerveless_lna.sp\n.include cells/lna_array.sp\n.end\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    monkeypatch.setitem(model.DECKS, "bad", "benches/bad.sp")
    with pytest.raises(ValueError, match="alone"):
        model.prepare("bad", tmp_path / "run", "header.spice", "cells.spice", "top.spice")


def test_top_level_keeps_no_includes_and_refuses_a_second_definition():
    top = model.top_level(".subckt lna_core G REF\n.ends\n")
    assert ".include" not in top.lower()
    assert ".subckt nerveless_lna" in top
    with pytest.raises(ValueError, match="already defines"):
        model.top_level(".subckt nerveless_lna RFIN RFOUT VDD VSS IBIAS\n.ends\n")


def test_failed_simulation_log_fails(tmp_path, monkeypatch):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nr1 a 0 1k\n.control\nop\nprint v(a\n.endc\n.end\n")
    log = tmp_path / "broken.log"

    def fake_run(*args, **kwargs):
        log.write_text("Error: no such vector v(a\n")
        return type("Result", (), {"returncode": 0, "stderr": ""})()

    monkeypatch.setattr(model.subprocess, "run", fake_run)
    with pytest.raises(RuntimeError, match="failed"):
        model.simulate(deck)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "environment" in capsys.readouterr().err
