import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from lna import rfchar, touchstone

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "runs" / "touchstone.sp"

# 100 ohm in series from port 1, then 50 ohm shunt at port 2: A = 3, B = 100, C = 0.02, D = 1
LADDER = ".subckt nerveless_lna RFIN RFOUT VDD VSS IBIAS BIAS_EN FAST_EN\nrs RFIN RFOUT 100\nrp RFOUT VSS 50\n"
LADDER_S = [[3 / 7, 2 / 7], [2 / 7, -1 / 7]]

# matched input, output 4 v(RFIN) behind 50 ohm, so b2 = 2 a1 and nothing comes back
AMPLIFIER = ".subckt nerveless_lna RFIN RFOUT VDD VSS IBIAS BIAS_EN FAST_EN\nrin RFIN VSS 50\ne1 x VSS RFIN VSS 4\nrout x RFOUT 50\n"
AMPLIFIER_S = [[0, 0], [2, 0]]

BIAS = "rv VDD VSS 1k\nrb IBIAS VSS 1k\nren BIAS_EN VSS 1k\nrfe FAST_EN VSS 1k\n.ends\n"


def excitation(network_s, a1, a2, z0=50.0):
    """Port voltages and currents into the ports of a network of scattering matrix S."""
    b1 = network_s[0][0] * a1 + network_s[0][1] * a2
    b2 = network_s[1][0] * a1 + network_s[1][1] * a2
    root = np.sqrt(z0)
    return (a1 + b1) * root, (a1 - b1) / root, (a2 + b2) * root, (a2 - b2) / root


def run_deck(folder, subcircuit):
    text, count = re.subn(r"(?m)^\.include cells/nerveless_lna\.sp$", ".param vdd=1.2 dvdd=1.2\n" + subcircuit + BIAS,
                          DECK.read_text())
    assert count == 1, "deck edit did not apply"
    (folder / "touchstone.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "touchstone.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_waves_of_a_ladder():
    count = 4
    first = excitation(LADDER_S, np.full(count, 1.0 + 0j), np.zeros(count))
    second = excitation(LADDER_S, np.full(count, 0.3j), np.full(count, 0.8 + 0j))
    assert np.allclose(touchstone.s_parameters(first, second), LADDER_S, atol=1e-12)


def test_dependent_excitations_fail():
    first = excitation(LADDER_S, np.ones(2, dtype=complex), np.zeros(2))
    with pytest.raises(ValueError, match="independent"):
        touchstone.s_parameters(first, first)


@pytest.mark.parametrize("subcircuit, expected", [(LADDER, LADDER_S), (AMPLIFIER, AMPLIFIER_S)],
                         ids=["ladder", "amplifier"])
def test_known_networks_through_the_deck(tmp_path, subcircuit, expected):
    network = touchstone.network(run_deck(tmp_path, subcircuit), "known")
    assert network.f[0] == pytest.approx(2.0e9) and network.f[-1] == pytest.approx(2.9e9)
    assert np.allclose(network.s, np.broadcast_to(expected, network.s.shape), atol=1e-4)


def test_written_file_reads_back(tmp_path):
    files = tmp_path / "runs" / "touchstone.tt" / "spec" / "touchstone" / "tt"
    files.mkdir(parents=True)
    run_deck(files, AMPLIFIER)
    (tmp_path / "runs" / "touchstone.tt.rc").write_text("0\n")
    out = tmp_path / "out"
    assert touchstone.main(["--runs", str(tmp_path / "runs"), "--corners", "tt", "--out", str(out),
                            "--command", "make touchstone"]) == 0

    path = out / "nerveless_lna_tt.s2p"
    text = path.read_text()
    assert "! port 1 RFIN, reference impedance 50 ohm" in text
    assert "without the mixer load" in text
    back = skrf.Network(str(path))
    assert np.allclose(back.z0, 50)
    assert np.allclose(back.s, np.broadcast_to(AMPLIFIER_S, back.s.shape), atol=1e-4)


def test_one_drive_only_fails(tmp_path):
    run_deck(tmp_path, LADDER)
    raw = tmp_path / "touchstone.raw"
    data = raw.read_bytes()
    second = data.index(b"Title:", 1)
    raw.write_bytes(data[:second])
    with pytest.raises(ValueError, match="two expected"):
        touchstone.network(tmp_path, "known")


def test_missing_raw_fails_the_corner(tmp_path, capsys):
    (tmp_path / "touchstone.tt.rc").write_text("0\n")
    status = touchstone.main(["--runs", str(tmp_path), "--corners", "tt", "--out", str(tmp_path / "out"),
                              "--command", "make touchstone"])
    assert status == 1
    assert "no such raw file" in capsys.readouterr().out
    assert not (tmp_path / "out" / "nerveless_lna_tt.s2p").exists()


# pad capacitance and supply rejection, from the same kind of ac run

def run_bench(folder, bench, subcircuit):
    text = (ROOT / "runs" / f"{bench}.sp").read_text()
    edits = [(r"(?m)^\.include cells/nerveless_lna\.sp$", ".param vdd=1.2 dvdd=1.2\n" + subcircuit + BIAS),
             (r"(?m)^x(cl|cs|rl) .*$", "")]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text)
        assert count, f"deck edit {pattern!r} did not apply"
    (folder / f"{bench}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_pad_cap_of_a_100_ohm_load(tmp_path):
    # |S11| of 100 ohm parallel C reaches -6 dB when 5000*w*C = 64.9, first at the upper band edge
    run_bench(tmp_path, "padcap", ".subckt nerveless_lna RFIN RFOUT VDD VSS IBIAS BIAS_EN FAST_EN\nrin RFIN VSS 100\nrout RFOUT VSS 1k\n")
    capacitances, worst = rfchar.s11_sweep(tmp_path)
    assert worst[0] == pytest.approx(-9.54, abs=0.01)
    x = np.sqrt((10 ** (-6 / 10) * 22500 - 2500) / (1 - 10 ** (-6 / 10)))
    expected = x / (5000 * 2 * np.pi * 2.4835e9)
    assert rfchar.absorbed_capacitance(capacitances, worst) == pytest.approx(expected, abs=3e-15)


def test_pad_cap_bounds():
    capacitances = np.arange(5) * 100e-15
    assert rfchar.absorbed_capacitance(capacitances, np.array([-10.0, -8, -6.5, -5.5, -4])) == pytest.approx(250e-15)
    with pytest.raises(ValueError, match="stays below"):
        rfchar.absorbed_capacitance(capacitances, np.full(5, -9.0))
    with pytest.raises(ValueError, match="already"):
        rfchar.absorbed_capacitance(capacitances, np.full(5, -5.0))


def test_padcap_count_mismatch_fails(tmp_path):
    run_bench(tmp_path, "padcap", ".subckt nerveless_lna RFIN RFOUT VDD VSS IBIAS BIAS_EN FAST_EN\nrin RFIN VSS 100\nrout RFOUT VSS 1k\n")
    settings = tmp_path / "padcap.txt"
    settings.write_text("".join(settings.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(ValueError, match="ac plots"):
        rfchar.s11_sweep(tmp_path)


def test_supply_gain_of_a_divider(tmp_path):
    divider = ".subckt nerveless_lna RFIN RFOUT VDD VSS IBIAS BIAS_EN FAST_EN\nrin RFIN VSS 50\nrt VDD RFOUT 1k\nrb2 RFOUT VSS 3k\n"
    values = rfchar.psrr_db(run_bench(tmp_path, "psrr", divider))
    assert values == pytest.approx({1e6: 20 * np.log10(0.75), 2.44e9: 20 * np.log10(0.75)}, abs=1e-6)
    (tmp_path / "psrr.raw").unlink()
    with pytest.raises(FileNotFoundError):
        rfchar.psrr_db(tmp_path)
