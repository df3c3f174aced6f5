import csv
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lna import linearity
from lna.rfchar import read_run

ROOT = Path(__file__).resolve().parents[1]
DECKS = {"p1db": ROOT / "runs" / "linearity_p1db.sp", "im3": ROOT / "runs" / "linearity_im3.sp"}
RX_DECKS = {"rx_p1db": ROOT / "runs" / "rx_p1db.sp", "rx_im3": ROOT / "runs" / "rx_im3.sp"}

# y = a1 x - a3 x^3 driven from a matched 50 ohm port, so x is EMF/2
A1 = 6.0
A3 = 138.0


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / 100 / 1e-3)


def closed_form_p1db():
    return dbm(np.sqrt(4 / 3 * A1 / A3 * (1 - 10 ** (-1 / 20))))


def closed_form_iip3():
    return dbm(np.sqrt(4 / 3 * A1 / A3))


def cubic(x):
    return A1 * x - A3 * x**3


def cubic_gain_at(dbm_level):
    """Fundamental gain of the cubic for a tone of this available power, A1 less its compression."""
    x = np.sqrt(0.1 * 10 ** (dbm_level / 10))
    return A1 - 0.75 * A3 * x**2


def uneven_time(stop, step, seed=1):
    steps = step * (0.5 + np.random.default_rng(seed).random(int(2 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def cubic_deck(bench):
    """The bench's deck with the LNA and its loads replaced by the cubic behind 50 ohm."""
    text = DECKS[bench].read_text()
    # ngspice solves the cubic's output only to vntol (1 uV), the size of the -40 dBm products
    edits = [
        (r"(?m)^\.include cells/nerveless_lna\.sp$", ".param vdd=1.2 dvdd=1.2\n.options reltol=1e-7 vntol=1e-12"),
        (r"(?m)^xdut .*$", f"rin rfin 0 50\nbcubic rfout 0 v = {A1}*v(rfin) - {A3}*v(rfin)*v(rfin)*v(rfin)\n"
                           "rout rfout 0 1k\nribias ibias 0 1k"),
        (r"(?m)^x(cl|cs|rl) .*$", ""),
    ]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text)
        assert count, f"deck edit {pattern!r} did not apply"
    return text


def rx_cubic_deck(bench):
    """The front end's deck with nerveless_rx and the switch load replaced by a cubic transconductor
    of A1 mS into the load's ammeter, behind 50 ohm."""
    text = RX_DECKS[bench].read_text()
    edits = [
        (r"(?m)^\.include cells/nerveless_rx\.sp$",
         ".param vdd=1.2 dvdd=1.2\n.options reltol=1e-7 vntol=1e-12 abstol=1e-18"),
        (r"(?m)^xdut .*$", f"rin rfin 0 50\nbcubic 0 nl i = {A1 * 1e-3}*v(rfin) - {A3 * 1e-3}*v(rfin)*v(rfin)*v(rfin)\n"
                           "ribias ibias 0 1k"),
        (r"(?m)^x(cl|rl) .*$", ""),
    ]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text)
        assert count, f"deck edit {pattern!r} did not apply"
    return text


def run_decks(folder, decks):
    for bench, text in decks.items():
        (folder / f"{bench}.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="module")
def cubic_run(tmp_path_factory):
    return run_decks(tmp_path_factory.mktemp("cubic"), {bench: cubic_deck(bench) for bench in DECKS})


@pytest.fixture(scope="module")
def rx_cubic_run(tmp_path_factory):
    return run_decks(tmp_path_factory.mktemp("rx_cubic"), {bench: rx_cubic_deck(bench) for bench in RX_DECKS})


def copy_run(source, folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / name).write_bytes((source / name).read_bytes())
    return folder


# fits on synthetic traces

def test_tone_fit_on_uneven_steps():
    time = uneven_time(101e-9, 8e-12)
    trace = 0.3 * np.cos(2 * np.pi * 2.44e9 * time + 0.4) + 0.002 * np.sin(2 * np.pi * 2.43e9 * time) + 0.6 + 1e6 * time
    amplitudes, residual = linearity.tone_fit(time, trace, 0, 100e-9, [2.44e9, 2.43e9, 2.45e9])
    assert amplitudes == pytest.approx([0.3, 0.002, 0.0], abs=2e-6)
    assert residual < 1e-6


def test_tone_fit_needs_whole_periods():
    time = uneven_time(20e-9, 8e-12)
    with pytest.raises(ValueError, match="whole number"):
        linearity.tone_fit(time, np.sin(2 * np.pi * 2.44e9 * time), 1e-9, 11.1e-9, [2.44e9])


def test_available_power_of_the_port():
    # -40 dBm available is 6.325 mV peak of EMF
    assert linearity.available_dbm(6.325e-3) == pytest.approx(-40.0, abs=0.01)


def test_compression_of_a_cubic():
    f = 2.44e9
    time = uneven_time(41 / f, 1 / (64 * f))
    pin, gain = [], []
    for level in np.arange(-44, -1, 1.0):
        emf = 2 * np.sqrt(0.1 * 10 ** (level / 10))
        source = emf * np.sin(2 * np.pi * f * time)
        out = cubic(source / 2)
        a_emf = linearity.tone_fit(time, source, 0, 40 / f, [f])[0][0]
        a_out = linearity.tone_fit(time, out, 0, 40 / f, [f])[0][0]
        pin.append(linearity.available_dbm(a_emf))
        gain.append(20 * np.log10(a_out / (a_emf / 2)))
    p1db, small_signal = linearity.compression_point(pin, gain)
    assert small_signal == pytest.approx(20 * np.log10(A1), abs=0.01)
    assert p1db == pytest.approx(closed_form_p1db(), abs=0.05)


def test_intercept_of_a_cubic():
    f1, f2 = 2.44e9, 2.45e9
    time = uneven_time(101e-9, 1 / (64 * f2))
    pin, fundamental, im3 = [], [], []
    for level in (-40, -35, -30):
        emf = 2 * np.sqrt(0.1 * 10 ** (level / 10))
        source = emf * (np.sin(2 * np.pi * f1 * time) + np.sin(2 * np.pi * f2 * time))
        amplitudes = linearity.tone_fit(time, cubic(source / 2), 0, 100e-9, [f1, f2, 2 * f1 - f2, 2 * f2 - f1])[0]
        pin.append(np.mean(linearity.available_dbm(linearity.tone_fit(time, source, 0, 100e-9, [f1, f2])[0])))
        fundamental.append(np.mean(20 * np.log10(amplitudes[:2])))
        im3.append(20 * np.log10(amplitudes[2:].max()))
    levels, slope = linearity.intercept(pin, fundamental, im3)
    assert slope == pytest.approx(3, abs=0.01)
    assert levels[0] == pytest.approx(closed_form_iip3(), abs=0.05)


def test_compression_not_reached():
    with pytest.raises(ValueError, match="stays within"):
        linearity.compression_point([-40, -30, -20], [15.0, 14.9, 14.5])


# the decks' own schedules through ngspice

def test_cubic_through_the_decks(cubic_run):
    result = linearity.Result()
    linearity.analyse_p1db(cubic_run, result)
    linearity.analyse_im3(cubic_run, result)
    assert result.small_signal_gain_db == pytest.approx(20 * np.log10(A1), abs=0.01)
    assert result.input_p1db_dbm == pytest.approx(closed_form_p1db(), abs=0.15)
    assert result.iip3_dbm == pytest.approx(closed_form_iip3(), abs=0.05)
    assert result.im3_slope == pytest.approx(3, abs=0.02)
    assert result.pin_dbm[0] == pytest.approx(-44, abs=0.01)
    assert result.two_tone_dbm == pytest.approx([-40, -35, -30], abs=0.01)


def test_post_prints_the_figures(cubic_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(cubic_run))
    assert linearity.main(["post", "im3"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"iip3_dbm", "im3_slope"}
    assert float(printed["iip3_dbm"]) == pytest.approx(closed_form_iip3(), abs=0.05)


def test_schedule_out_of_step_fails(cubic_run, tmp_path):
    copy_run(cubic_run, tmp_path, ["p1db.raw", "p1db.txt"])
    settings = tmp_path / "p1db.txt"
    settings.write_text(settings.read_text().replace("dwell_periods = 60", "dwell_periods = 50"))
    with pytest.raises(ValueError, match="schedule"):
        linearity.analyse_p1db(tmp_path, linearity.Result())


# missing and garbled inputs

def test_missing_raw_fails(cubic_run, tmp_path, monkeypatch, capsys):
    copy_run(cubic_run, tmp_path, ["im3.txt"])
    with pytest.raises(FileNotFoundError):
        linearity.analyse_im3(tmp_path, linearity.Result())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main(["post", "im3"]) == 1
    assert capsys.readouterr().out == ""


def test_truncated_raw_fails(cubic_run, tmp_path):
    copy_run(cubic_run, tmp_path, ["p1db.txt"])
    data = (cubic_run / "p1db.raw").read_bytes()
    (tmp_path / "p1db.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(ValueError, match="truncated"):
        linearity.analyse_p1db(tmp_path, linearity.Result())


def test_garbled_settings_fail(cubic_run, tmp_path):
    copy_run(cubic_run, tmp_path, ["im3.raw", "im3.txt"])
    settings = tmp_path / "im3.txt"
    settings.write_text(settings.read_text().replace("2.45e9", "2.45x9"))
    with pytest.raises(ValueError, match="not a number"):
        linearity.analyse_im3(tmp_path, linearity.Result())


def test_record_keeps_a_failed_corner(cubic_run, tmp_path):
    runs = tmp_path / "runs"
    for bench in DECKS:
        copy_run(cubic_run, runs / f"{bench}.tt" / "spec" / bench / "tt", [f"{bench}.raw", f"{bench}.txt"])
        (runs / f"{bench}.tt.rc").write_text("0\n")
        (runs / f"{bench}.ff_hot.rc").write_text("1\n")
        (runs / f"{bench}.ff_hot.log").write_text(f"{bench} ff_hot: ngspice: timestep too small\n")

    record = tmp_path / "linearity.csv"
    status = linearity.main(["record", "--runs", str(runs), "--corners", "tt ff_hot", "--csv", str(record),
                             "--png", str(tmp_path / "linearity.png"), "--command", "make linearity"])
    assert status == 1
    lines = record.read_text().splitlines()
    assert lines[0] == "# generator: lna/linearity.py" and lines[1] == "# command: make linearity"
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    assert [row["corner"] for row in rows] == ["tt", "ff_hot"]
    assert float(rows[0]["iip3_dbm"]) == pytest.approx(closed_form_iip3(), abs=0.05)
    assert float(rows[0]["input_p1db_dbm"]) == pytest.approx(closed_form_p1db(), abs=0.15)
    assert rows[1]["input_p1db_dbm"].startswith("failed:") and "timestep too small" in rows[1]["iip3_dbm"]
    assert (tmp_path / "linearity.png").stat().st_size > 0


# the front end's decks, read at the switch load

def test_rx_cubic_through_the_decks(rx_cubic_run):
    result = linearity.Result()
    linearity.analyse_p1db(rx_cubic_run, result, "rx_p1db")
    linearity.analyse_im3(rx_cubic_run, result, "rx_im3")
    figures = linearity.figures(result, linearity.CHAINS["rx"])
    assert figures["small_signal_gm_ms"] == pytest.approx(cubic_gain_at(-30), rel=1e-4)
    assert "small_signal_gain_db" not in figures
    assert result.input_p1db_dbm == pytest.approx(closed_form_p1db(), abs=0.15)
    assert result.iip3_dbm == pytest.approx(closed_form_iip3(), abs=0.05)
    assert result.im3_slope == pytest.approx(3, abs=0.02)
    assert result.pin_dbm[0] == pytest.approx(-30, abs=0.01)
    assert result.two_tone_dbm == pytest.approx([-50, -45, -40], abs=0.01)


def test_rx_post_prints_the_transconductance(rx_cubic_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(rx_cubic_run))
    assert linearity.main(["post", "rx_p1db"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"input_p1db_dbm", "small_signal_gm_ms"}
    assert float(printed["small_signal_gm_ms"]) == pytest.approx(cubic_gain_at(-30), rel=1e-4)


def test_rx_deck_without_the_load_current_fails(rx_cubic_run, tmp_path):
    copy_run(rx_cubic_run, tmp_path, ["rx_p1db.raw", "rx_p1db.txt"])
    (tmp_path / "p1db.raw").write_bytes((tmp_path / "rx_p1db.raw").read_bytes())
    (tmp_path / "p1db.txt").write_bytes((tmp_path / "rx_p1db.txt").read_bytes())
    with pytest.raises(ValueError, match=r"v\(rfout\)"):
        linearity.analyse_p1db(tmp_path, linearity.Result())


def test_rx_record_keeps_a_failed_corner(rx_cubic_run, tmp_path):
    runs = tmp_path / "runs"
    for bench in RX_DECKS:
        copy_run(rx_cubic_run, runs / f"{bench}.tt" / "spec" / bench / "tt", [f"{bench}.raw", f"{bench}.txt"])
        (runs / f"{bench}.tt.rc").write_text("0\n")
    (runs / "rx_p1db.ss_cold.rc").write_text("0\n")
    (runs / "rx_im3.ss_cold.rc").write_text("1\n")
    (runs / "rx_im3.ss_cold.log").write_text("rx_im3 ss_cold: ngspice: timestep too small\n")

    record = tmp_path / "rx_linearity.csv"
    status = linearity.main(["record", "--chain", "rx", "--runs", str(runs), "--corners", "tt ss_cold",
                             "--csv", str(record), "--png", str(tmp_path / "rx_linearity.png"),
                             "--command", "make rx-linearity"])
    assert status == 1
    lines = record.read_text().splitlines()
    assert lines[0] == "# generator: lna/linearity.py" and lines[1] == "# command: make rx-linearity"
    assert any("switch load" in line for line in lines if line.startswith("#"))
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    assert list(rows[0]) == ["corner", "input_p1db_dbm", "iip3_dbm", "im3_slope", "small_signal_gm_ms", "netlist", "run"]
    assert float(rows[0]["small_signal_gm_ms"]) == pytest.approx(cubic_gain_at(-30), rel=1e-3)
    assert float(rows[0]["iip3_dbm"]) == pytest.approx(closed_form_iip3(), abs=0.05)
    assert rows[0]["run"] == f"{runs / 'rx_p1db.tt'} {runs / 'rx_im3.tt'}"
    assert rows[1]["input_p1db_dbm"].startswith("failed:") and rows[1]["small_signal_gm_ms"].startswith("failed:")
    assert "timestep too small" in rows[1]["iip3_dbm"]
    assert (tmp_path / "rx_linearity.png").stat().st_size > 0


def test_failed_run_names_its_bench_line_not_the_closing_line(tmp_path):
    runs = tmp_path / "runs"
    (runs / "rx_im3.tt").mkdir(parents=True)
    (runs / "rx_im3.tt.rc").write_text("1\n")
    (runs / "rx_im3.tt.log").write_text(
        "rx_im3 tt: the post of bench rx_im3 exited with 1: lna.linearity rx_im3: IM3 slope 1.88, not 3\n"
        "Not a sign-off. Schematic of lna_match; runs in build/rx-linearity/rx_im3.tt/spec\n")
    run = read_run(runs, "rx_im3", "tt")
    assert run.failure.startswith("signoff sim exit status 1: rx_im3 tt: ")
    assert "IM3 slope 1.88" in run.failure and "Not a sign-off" not in run.failure
