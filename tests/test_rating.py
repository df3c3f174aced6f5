import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lna import rating

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "runs" / "rating.sp"
CASES = ROOT / "tests" / "cases" / "rating"

# matched 50 ohm input and G at six times RFIN, every other net held at a rail
STAND_IN = """.param vdd=1.2 dvdd=1.2 pin_dbm=-10 asleep=1
.subckt lna_match RFIN M VSS
rin RFIN VSS 50
em M VSS RFIN VSS 1
.ends
.subckt lna_coupling M G REF VSS
eg G VSS M VSS 6
.ends
.subckt lna_core G REF RFOUT OUTR SENSE CTRL NW IBIAS BIAS_EN FAST_EN BIAS_OFF VDD VSS
rout RFOUT VDD 1k
routr OUTR VSS 1k
rnw NW VDD 1k
rbias IBIAS VSS 1k
ren BIAS_EN VSS 1k
rfast FAST_EN VSS 1k
roff BIAS_OFF VSS 1k
.ends
.subckt lna_wires G REF RFOUT NW VSS
rw G VSS 1g
.ends
.subckt lna_divider VDD REF BIAS_OFF VSS
rref REF VSS 1k
.ends"""

GRID = [-30.0, -28.0, -26.0, -24.0]


def stand_in_deck():
    text = DECK.read_text()
    edits = [(r"(?m)^\.include cells/nerveless_lna\.sp$", STAND_IN), (r"(?m)^x(cl|cs|rl) .*$", "")]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text)
        assert count, f"deck edit {pattern!r} did not apply"
    return text


def post_log(pin, vmax_v, pair="g_vdd"):
    lines = [f"pin_dbm = {pin}"]
    for name in rating.PAIRS:
        value = vmax_v if rating.pair_name(name) == pair else 0.5 * vmax_v
        lines.append(f"{rating.figure_name(name)} = {value * 1e3}")
    return "\n".join(lines) + "\n"


def make_corner(runs, corner, awake_v, asleep_v, rc=0):
    """A run folder of one corner with the given largest terminal voltage at each point of GRID."""
    folder = runs / f"rating.{corner}"
    for asleep, voltages in ((0, awake_v), (1, asleep_v)):
        for pin, volts in zip(GRID, voltages):
            point = folder / "spec" / "rating" / f"{corner}_asleep_{asleep}.0_pin_dbm_{pin}"
            point.mkdir(parents=True)
            (point / "post.log").write_text(post_log(pin, volts, "g_rfout" if asleep == 0 else "g_vdd"))
            (point / "cells.spice").write_text("* The cells of bench rating\n")
    (runs / f"rating.{corner}.rc").write_text(f"{rc}\n")
    (runs / f"rating.{corner}.log").write_text("done\n")
    (runs / f"rating.{corner}.seconds").write_text("60\n")
    return folder


def run_record(runs, corners):
    csv = runs / "rating.csv"
    status = rating.main(["--runs", str(runs), "--corners", corners, "--grid", " ".join(f"{pin:g}" for pin in GRID),
                          "--csv", str(csv), "--command", "test", "--root", str(runs)])
    return status, csv.read_text()


# interpolation

def test_rated_power_known_answer():
    pin, index = rating.rated_power([-4, -2, 0, 2], [1.0, 1.2, 1.6, 2.0])
    assert pin == pytest.approx(-0.5)
    assert index == 2


def test_rated_power_takes_the_first_crossing():
    pin, index = rating.rated_power([0, 2, 4, 6], [1.2, 1.5, 1.4, 1.7])
    assert (pin, index) == (pytest.approx(2.0), 1)


@pytest.mark.parametrize("voltages, message", [([1.6, 1.7, 1.8], "lowest"), ([1.0, 1.1, 1.2], "highest"),
                                               ([1.0, float("nan"), 1.8], "not finite")])
def test_rated_power_out_of_the_grid_fails(voltages, message):
    with pytest.raises(ValueError, match=message):
        rating.rated_power([0, 2, 4], voltages)


# one grid point

def test_pair_maxima_of_known_traces():
    time = np.linspace(0, 10e-9, 641)
    tone = np.sin(2 * np.pi * 2.44e9 * time)
    voltages = {"g": 0.6 + 0.3 * tone, "ref": np.full_like(time, 0.6), "rfout": 0.6 - 0.5 * tone,
                "outr": np.full_like(time, 0.6), "nw": np.full_like(time, 0.8), "vdd": np.full_like(time, 1.2)}
    maxima = rating.pair_maxima(time, voltages, 2e-9, 10e-9)
    assert maxima[("g", "rfout")] == pytest.approx(0.8, abs=2e-3)
    assert maxima[("g", "vdd")] == pytest.approx(0.9, abs=2e-3)
    assert maxima[("vdd", "vss")] == pytest.approx(1.2)
    assert max(maxima, key=maxima.get) == ("vdd", "vss")


def test_deck_with_a_known_stand_in(tmp_path):
    (tmp_path / "rating.sp").write_text(stand_in_deck())
    result = subprocess.run(["ngspice", "-b", "rating.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    maxima, pin = rating.analyse(tmp_path)
    assert pin == pytest.approx(-10, abs=0.02)
    # emf 0.2 V peak at -10 dBm, so 0.6 V peak at G on top of VDD
    assert maxima[("g", "vdd")] == pytest.approx(1.8, abs=2e-3)
    assert maxima[("g", "vss")] == pytest.approx(0.6, abs=2e-3)


def test_window_is_twenty_periods_inside_the_run():
    text = DECK.read_text()
    step, stop, start, _ = re.search(r"(?m)^tran (\S+)p (\S+)n (\S+)n (\S+)p$", text).groups()
    settings = dict(re.findall(r'echo "(\w+) = (\S+)"', text))
    t_start, t_stop, f0 = float(settings["t_start"]), float(settings["t_stop"]), float(settings["f0"])
    assert float(start) * 1e-9 <= t_start and t_stop <= float(stop) * 1e-9
    assert (t_stop - t_start) * f0 == pytest.approx(20, abs=0.01)
    assert 1 / (f0 * float(step) * 1e-12) == pytest.approx(64, abs=0.1)


# the record

@pytest.mark.parametrize("order", ["tt ff_hot", "ff_hot tt"])
@pytest.mark.parametrize("worse", ["tt", "ff_hot"])
def test_record_picks_the_worst_corner(tmp_path, order, worse):
    for corner in ("tt", "ff_hot"):
        shift = 0.1 if corner == worse else 0.0
        make_corner(tmp_path, corner, [1.0 + shift, 1.2 + shift, 1.4 + shift, 1.6 + shift],
                    [1.3 + shift, 1.45 + shift, 1.55 + shift, 1.7 + shift])
    status, text = run_record(tmp_path, order)
    assert status == 0, text
    assert f"# worst awake: -26.0 dBm at {worse}" in text
    assert f"# worst asleep: -28.7 dBm at {worse}" in text
    assert text.splitlines()[4].startswith("# rated voltage: 1.5 V")
    assert "# netlist: schematic core" in text
    assert re.search(r"(?m)^tt,awake,-2[56],g_rfout,", text)


def test_missing_point_fails(tmp_path):
    folder = make_corner(tmp_path, "tt", [1.0, 1.2, 1.4, 1.6], [1.3, 1.45, 1.55, 1.7])
    for file in (folder / "spec" / "rating" / "tt_asleep_1.0_pin_dbm_-26.0").iterdir():
        file.unlink()
    (folder / "spec" / "rating" / "tt_asleep_1.0_pin_dbm_-26.0").rmdir()
    status, text = run_record(tmp_path, "tt")
    assert status == 1
    assert re.search(r'(?m)^tt,asleep,"?failed: no run folder for -26 dBm', text)


def test_crashed_run_fails(tmp_path):
    make_corner(tmp_path, "tt", [1.0, 1.2, 1.4, 1.6], [1.3, 1.45, 1.55, 1.7], rc=1)
    status, text = run_record(tmp_path, "tt")
    assert status == 1
    assert text.count("failed: signoff sim exit status 1") == 2


def test_missing_corner_fails(tmp_path):
    make_corner(tmp_path, "tt", [1.0, 1.2, 1.4, 1.6], [1.3, 1.45, 1.55, 1.7])
    status, text = run_record(tmp_path, "tt ss_cold")
    assert status == 1
    assert re.search(r'(?m)^ss_cold,awake,"?failed: the run left no exit status', text)


@pytest.mark.parametrize("case", sorted(path.name for path in CASES.glob("garbled_*.log")))
def test_garbled_post_log_fails(tmp_path, case):
    folder = make_corner(tmp_path, "tt", [1.0, 1.2, 1.4, 1.6], [1.3, 1.45, 1.55, 1.7])
    (folder / "spec" / "rating" / "tt_asleep_0.0_pin_dbm_-28.0" / "post.log").write_text((CASES / case).read_text())
    status, text = run_record(tmp_path, "tt")
    assert status == 1
    assert re.search(r'(?m)^tt,awake,"?failed: ', text)
    assert re.search(r"(?m)^tt,asleep,-2\d", text)
