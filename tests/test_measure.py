import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from lna import post, rf
from lna.raw import find_plot, read_raw
from lna.worst import pick_worst

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LOSS_DB = 6.0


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


def run_post(bench, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "lna.post", bench], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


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


def vcvs_closed_form(f):
    # 100 ohm parallel 0.3 pF at the port, output 4 v(rfin)
    z = 100 / (1 + 2j * np.pi * f * 100 * 0.3e-12)
    gain = 20 * np.log10(8 * abs(z) / abs(z + 50))
    s11 = 20 * np.log10(abs((z - 50) / (z + 50)))
    return gain, s11


def pad_nf_db(temperature):
    loss = 10 ** (LOSS_DB / 10)
    return 10 * np.log10(1 + (loss - 1) * temperature / 290)


# s11

def test_s11_of_100_ohm():
    assert rf.s11_db([2.44e9], [100.0])[0] == pytest.approx(-9.54, abs=0.01)


def test_s11_of_complex_load():
    z = 25 + 25j
    expected = 20 * np.log10(abs((z - 50) / (z + 50)))
    assert rf.s11_db([2.44e9], [z])[0] == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-6.9897, abs=1e-4)


def test_s11_band_must_be_covered():
    f = np.linspace(2.41e9, 2.5e9, 10)
    with pytest.raises(ValueError):
        rf.s11_max_db(f, np.full(10, 100.0))


# gain, s11 and port check through ngspice

def test_vcvs_figures(tmp_path):
    run_deck("meas_vcvs.cir", tmp_path)
    result = run_post("rf", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    gain, _ = vcvs_closed_form(2.44e9)
    _, s11_edge = vcvs_closed_form(2.4835e9)
    assert values["gain_db"] == pytest.approx(gain, abs=1e-3)
    assert values["s11_max_db"] == pytest.approx(s11_edge, abs=1e-3)


def test_ascii_and_binary_agree(tmp_path):
    binary = read_raw(run_deck("meas_vcvs.cir", tmp_path) / "rf.raw")
    ascii_folder = tmp_path / "ascii"
    ascii_folder.mkdir()
    run_deck("meas_vcvs.cir", ascii_folder, lambda text: text.replace("ac lin", "set filetype=ascii\nac lin"))
    ascii = read_raw(ascii_folder / "rf.raw")
    assert b"Values:" in (ascii_folder / "rf.raw").read_bytes()
    for name, vector in binary[0].vectors.items():
        assert np.allclose(ascii[0].vectors[name], vector, rtol=1e-12)


def test_swapped_input_and_output_raise(tmp_path):
    vectors = read_raw(run_deck("meas_vcvs.cir", tmp_path) / "rf.raw")[0].vectors
    emf, port, out, current = (vectors[name] for name in ("v(emf)", "v(rfin)", "v(rfout)", "i(vemf)"))
    rf.check_port(emf, port, -current)
    with pytest.raises(ValueError, match="swapped"):
        rf.check_port(emf, out, -current)
    with pytest.raises(ValueError, match="swapped"):
        rf.check_port(emf, port, current)


def test_swap_with_a_smaller_output_raises():
    emf = np.ones(3, dtype=complex)
    port = np.full(3, 0.5 + 0j)
    current = (emf - port) / 50
    rf.check_port(emf, port, current)
    with pytest.raises(ValueError, match="swapped"):
        rf.check_port(emf, port / 4, current)


def test_gain_rejects_frequency_outside_data():
    f = np.linspace(2.3e9, 2.42e9, 5)
    with pytest.raises(ValueError):
        rf.gain_db(f, np.full(5, 2.0), np.ones(5), 2.44e9)


def test_post_rejects_sweep_outside_band(tmp_path, monkeypatch, capsys):
    run_deck("meas_vcvs.cir", tmp_path, lambda text: text.replace("ac lin 201 2.3e9 2.5e9", "ac lin 11 1e9 2e9"))
    status, out, err = post_in_process("rf", tmp_path, monkeypatch, capsys)
    assert status == 1 and out == "" and "outside" in err


def test_post_rejects_nan(tmp_path, monkeypatch, capsys):
    run_deck("meas_vcvs.cir", tmp_path, lambda text: text.replace("ac lin", "set filetype=ascii\nac lin"))
    raw = tmp_path / "rf.raw"
    lines = raw.read_text().splitlines(keepends=True)
    row = lines.index("Values:\n") + 3
    lines[row] = "\tnan,0.0\n"
    raw.write_text("".join(lines))
    status, out, err = post_in_process("rf", tmp_path, monkeypatch, capsys)
    assert status == 1 and out == "" and "NaN" in err


# noise figure

def test_nf_of_known_case():
    h = 0.37
    source = 4 * BOLTZMANN * 290 * 50 * h**2
    assert rf.nf_db(source, h) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert rf.nf_db(0.0, h) == 0.0


def test_nf_of_pad_from_nodal_analysis():
    k = 10 ** (LOSS_DB / 20)
    series = 50 * (k - 1) / (k + 1)
    shunt = 100 * k / (k * k - 1)

    # nodes rfin, mid, rfout with the emf shorted, port and load noiseless
    resistors = [(0, None, 50.0, False), (0, 1, series, True), (1, None, shunt, True),
                 (1, 2, series, True), (2, None, 50.0, False)]
    conductance = np.zeros((3, 3))
    for a, b, value, _ in resistors:
        for node in (a, b):
            if node is not None:
                conductance[node, node] += 1 / value
        if b is not None:
            conductance[a, b] -= 1 / value
            conductance[b, a] -= 1 / value
    impedance = np.linalg.inv(conductance)

    psd = 0.0
    for a, b, value, noisy in resistors:
        if noisy:
            transfer = impedance[2, a] - (impedance[2, b] if b is not None else 0)
            psd += 4 * BOLTZMANN * 290 / value * transfer**2
    h = impedance[2, 0] / 50
    assert rf.nf_db(psd, h) == pytest.approx(LOSS_DB, abs=1e-6)


def test_nf_of_pad_through_ngspice(tmp_path, monkeypatch, capsys):
    plots = read_raw(run_deck("meas_pad.cir", tmp_path) / "noise.raw")
    assert [plot.name for plot in plots] == ["Noise Spectral Density Curves", "AC Analysis"]
    noise = find_plot(plots, ["onoise_spectrum"]).vectors
    ac = find_plot(plots, ["v(rfout)", "v(emf)"]).vectors
    h = ac["v(rfout)"] / ac["v(emf)"]
    nf = rf.nf_db(noise["onoise_spectrum"] ** 2, h)
    assert np.allclose(nf, LOSS_DB, atol=0.05)

    status, out, err = post_in_process("noise", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    assert figures(out)["nf_db"] == pytest.approx(LOSS_DB, abs=0.05)


def test_pad_at_358_k_is_resolved(tmp_path):
    plots = read_raw(run_deck("meas_pad.cir", tmp_path, lambda text: text.replace(" dtemp=-68.15", "")) / "noise.raw")
    noise = find_plot(plots, ["onoise_spectrum"]).vectors
    ac = find_plot(plots, ["v(rfout)", "v(emf)"]).vectors
    nf = rf.nf_db(noise["onoise_spectrum"] ** 2, ac["v(rfout)"] / ac["v(emf)"])
    assert np.allclose(nf, pad_nf_db(358.15), atol=0.01)
    assert np.all(nf - LOSS_DB > 0.5)


# tone fit

def test_tone_fit_on_nonuniform_grid():
    f0 = 2.44e9
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate(([0.0, 5e-9], rng.uniform(0, 5e-9, 1500))))
    v = 0.3 * np.cos(2 * np.pi * f0 * t + 0.7) + 0.02 * np.cos(4 * np.pi * f0 * t) + 0.6 + 4e6 * t
    gain = rf.tone_gain_db(t, v, 1e-9, 5e-9, f0, 0.15, drift=True)
    assert gain == pytest.approx(20 * np.log10(2), abs=0.01)


def test_tone_window_outside_data_raises():
    t = np.linspace(0, 2e-9, 500)
    with pytest.raises(ValueError):
        rf.tone_gain_db(t, np.sin(2 * np.pi * 2.44e9 * t), 1e-9, 3e-9, 2.44e9, 0.5)


def test_tran_gain_through_ngspice(tmp_path, monkeypatch, capsys):
    run_deck("meas_tone.cir", tmp_path)
    time = read_raw(tmp_path / "tran.raw")[0].vectors["time"]
    assert np.ptp(np.diff(time)) > 1e-13
    status, out, err = post_in_process("tran", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    assert figures(out)["gain_db"] == pytest.approx(20 * np.log10(4), abs=0.01)


def test_tran_without_window_fails(tmp_path, monkeypatch, capsys):
    run_deck("meas_tone.cir", tmp_path)
    (tmp_path / "tran.txt").write_text("t_start = 1e-9\nf0 = 2.44e9\n")
    status, out, err = post_in_process("tran", tmp_path, monkeypatch, capsys)
    assert status == 1 and out == "" and "t_stop" in err


# worst case

@pytest.mark.parametrize("sense, corner", [("max", "ss_cold"), ("min", "tt")])
def test_worst_ignores_order(sense, corner):
    values = {"tt": 1.0, "ss_cold": 3.0, "ff_hot": 2.0}
    backwards = dict(reversed(list(values.items())))
    assert pick_worst(values, sense) == (corner, values[corner])
    assert pick_worst(backwards, sense) == (corner, values[corner])


def test_worst_tie_goes_by_name():
    assert pick_worst({"tt": 2.0, "ff_hot": 2.0}, "max")[0] == "ff_hot"
    assert pick_worst({"ff_hot": 2.0, "tt": 2.0}, "min")[0] == "ff_hot"
    with pytest.raises(ValueError):
        pick_worst({"tt": float("nan")}, "max")


# bad raw files

def test_bad_raw_files_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "rf.raw")
    with pytest.raises(ValueError, match="truncated"):
        read_raw(CASES / "meas_truncated.bin")
    with pytest.raises(ValueError):
        read_raw(CASES / "meas_garbled.txt")

    header = (CASES / "meas_truncated.bin").read_bytes().split(b"Binary:\n")[0]
    empty = tmp_path / "empty.raw"
    empty.write_bytes(header.replace(b"No. Points: 201", b"No. Points: 0") + b"Binary:\n")
    with pytest.raises(ValueError, match="zero points"):
        read_raw(empty)
    wrong = tmp_path / "wrong.raw"
    wrong.write_bytes(header.replace(b"No. Variables: 5", b"No. Variables: 6") + b"Binary:\n")
    with pytest.raises(ValueError):
        read_raw(wrong)


@pytest.mark.parametrize("case", [None, "meas_truncated.bin", "meas_garbled.txt"])
def test_post_fails_on_bad_raw(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "rf.raw")
    result = run_post("rf", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "rf.raw" in result.stderr


def test_post_needs_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["rf"]) == 1
    assert capsys.readouterr().out == ""


def test_loaded_q_of_series_rlc():
    # 50 ohm + 6 nH + C resonant at 2.44 GHz, driven from 50 ohm: Q = w0 L / 100 = 0.920
    f0 = 2.44e9
    inductance = 6e-9
    capacitance = 1 / ((2 * np.pi * f0) ** 2 * inductance)
    f = np.linspace(2.3e9, 2.6e9, 301)
    w = 2 * np.pi * f
    z = 50 + 1j * w * inductance + 1 / (1j * w * capacitance)
    assert rf.loaded_q(f, z, f0) == pytest.approx(2 * np.pi * f0 * inductance / 100, rel=2e-3)
    assert rf.loaded_q(f, z, f0) == pytest.approx(0.9199, abs=2e-3)
