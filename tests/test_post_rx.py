import subprocess
from pathlib import Path

import numpy as np
import pytest

from lna import post, rf
from lna.raw import find_plot, read_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LOSS_DB = 6.0

# 1 nH, 0.2533 pF and -20 ohm in series from the port to ground, resonant at 10 GHz and nearly open in band
NEGATIVE_BRANCH = "rin rfin 0 100\nlneg rfin n1 1n\ncneg n1 n2 0.2533p\ngneg n2 0 n2 0 -50m\n"


def run_deck(name, folder, edit=None):
    text = (CASES / name).read_text()
    if edit:
        edited = edit(text)
        assert edited != text, "deck edit did not apply"
        text = edited
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def post_in_process(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main([bench])
    out, err = capsys.readouterr()
    return status, out, err


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def port_impedance(f):
    return 100 / (1 + 2j * np.pi * f * 100 * 0.3e-12)


def rename_vector(path, old, new):
    data = path.read_bytes()
    old, new = f"\t{old}\t".encode(), f"\t{new}\t".encode()
    assert data.count(old) == 1
    path.write_bytes(data.replace(old, new))


# rx_rf

def test_rx_rf_figures_of_ideal_front_end(tmp_path, monkeypatch, capsys):
    run_deck("rx_front.cir", tmp_path)
    status, out, err = post_in_process("rx_rf", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    values = figures(out)

    z = port_impedance(2.44e9)
    z_edge = port_impedance(2.4835e9)
    divider = abs(z) / abs(z + 50)
    assert values["gm_ms"] == pytest.approx(5.0, rel=1e-6)
    assert values["rx_gm_ms"] == pytest.approx(40 * divider, rel=1e-4)
    assert values["lna_gain_db"] == pytest.approx(20 * np.log10(8 * divider), abs=1e-3)
    assert values["s11_max_db"] == pytest.approx(20 * np.log10(abs((z_edge - 50) / (z_edge + 50))), abs=1e-3)

    # the real part falls all the way up, so its least value is at 40 GHz: 1.729 ohm
    assert values["zin_re_min_hz"] == pytest.approx(40e9, rel=1e-9)
    assert values["zin_re_min_ohm"] == pytest.approx(port_impedance(40e9).real, rel=1e-6)
    assert values["zin_re_min_ohm"] == pytest.approx(1.729, abs=1e-3)


def test_rx_rf_reports_negative_input_resistance(tmp_path, monkeypatch, capsys):
    run_deck("rx_front.cir", tmp_path, lambda text: text.replace("rin rfin 0 100\n", NEGATIVE_BRANCH))
    status, out, err = post_in_process("rx_rf", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    values = figures(out)

    f = read_raw(tmp_path / "rx_zin.raw")[0].vectors["frequency"].real
    w = 2 * np.pi * f
    branch = -20 + 1j * (w * 1e-9 - 1 / (w * 0.2533e-12))
    resistance = (1 / (1 / 100 + 1j * w * 0.3e-12 + 1 / branch)).real
    assert values["zin_re_min_ohm"] == pytest.approx(resistance.min(), rel=1e-6)
    assert values["zin_re_min_hz"] == pytest.approx(f[np.argmin(resistance)], rel=1e-9)
    assert values["zin_re_min_ohm"] < -10


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("ac dec 100 1e6 40e9", "ac dec 20 1e6 40e9"), "points a decade"),
    (lambda text: text.replace("ac dec 100 1e6 40e9", "ac dec 100 1e6 10e9"), "does not cover"),
    (lambda text: text.replace("ac lin 171 2.30e9 2.60e9", "ac lin 11 1e9 2e9"), "outside"),
])
def test_rx_rf_rejects_bad_sweeps(tmp_path, monkeypatch, capsys, edit, message):
    run_deck("rx_front.cir", tmp_path, edit)
    status, out, err = post_in_process("rx_rf", tmp_path, monkeypatch, capsys)
    assert status == 1 and out == "" and message in err


def test_rx_rf_needs_the_wide_sweep(tmp_path, monkeypatch, capsys):
    run_deck("rx_front.cir", tmp_path)
    (tmp_path / "rx_zin.raw").unlink()
    status, out, err = post_in_process("rx_rf", tmp_path, monkeypatch, capsys)
    assert status == 1 and out == "" and "rx_zin.raw" in err


def test_check_source_passes_active_ports():
    emf = np.ones(3, dtype=complex)
    z = np.array([-20.0, -20 + 5j, 100 - 30j])
    current = emf / (z + 50)
    port = current * z
    rf.check_source(emf, port, current)
    with pytest.raises(ValueError, match="not passive|exceeds"):
        rf.check_port(emf, port, current)
    with pytest.raises(ValueError, match="swapped"):
        rf.check_source(emf, port, -current)
    with pytest.raises(ValueError, match="swapped"):
        rf.check_source(emf, 4 * port, current)


def test_least_resistance_needs_density_and_span():
    f = np.logspace(6, np.log10(40e9), 461)
    z = np.full(f.size, 10.0 + 0j)
    z[200] = -1.0
    assert rf.least_resistance(f, z, 1e6, 40e9) == (-1.0, pytest.approx(f[200]))
    with pytest.raises(ValueError, match="points a decade"):
        rf.least_resistance(f[::2], z[::2], 1e6, 40e9)
    with pytest.raises(ValueError, match="does not cover"):
        rf.least_resistance(f[:-10], z[:-10], 1e6, 40e9)


# rx_noise

def test_rx_noise_of_pad(tmp_path, monkeypatch, capsys):
    run_deck("rx_pad.cir", tmp_path)
    raw = tmp_path / "rx_noise.raw"
    rename_vector(raw, "onoise_r2", "onoise_n.x2.nr1")
    status, out, err = post_in_process("rx_noise", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    values = figures(out)
    assert values["nf_db"] == pytest.approx(LOSS_DB, abs=0.05)

    noise = find_plot(read_raw(raw), ["onoise_spectrum"]).vectors
    share = 100 * (noise["onoise_n.x2.nr1"][1] / noise["onoise_spectrum"][1]) ** 2
    assert values["poly_noise_pct"] == pytest.approx(share, rel=1e-9)
    assert 10 < share < 90


def test_rx_noise_needs_poly_resistors(tmp_path, monkeypatch, capsys):
    run_deck("rx_pad.cir", tmp_path)
    status, out, err = post_in_process("rx_noise", tmp_path, monkeypatch, capsys)
    assert status == 1 and out == "" and "poly resistor" in err


def test_rx_noise_needs_load_current(tmp_path, monkeypatch, capsys):
    run_deck("rx_pad.cir", tmp_path, lambda text: text.replace("write rx_noise.raw v(iload) v(emf)",
                                                              "write rx_noise.raw v(out) v(emf)"))
    rename_vector(tmp_path / "rx_noise.raw", "onoise_r2", "onoise_n.x2.nr1")
    status, out, err = post_in_process("rx_noise", tmp_path, monkeypatch, capsys)
    assert status == 1 and out == "" and "v(iload)" in err
