import csv

import pytest

from lna import bias

NETLISTS = ["lna_core.spice", "lna_coupling.schematic.spice", "lna_divider.schematic.spice",
            "lna_match.schematic.spice", "gm_array.schematic.spice", "gm_coupling.schematic.spice"]
CONDITIONS = {"tt": (1.2, 27), "fs_hot": (1.26, 85)}
HELD = 0.3916532


def make_run(runs, name, bench, corner, figures, point=None, status=0):
    folder = runs / name
    (folder / "netlists").mkdir(parents=True)
    for netlist in NETLISTS:
        (folder / "netlists" / netlist).write_text("")
    files = folder / "spec" / bench / (point or corner)
    files.mkdir(parents=True)
    vdd, temp = CONDITIONS[corner]
    (files / "run.sp").write_text(f"* run at {corner}\n.temp {temp:g}\n.param vdd={vdd:g}\n.param dvdd={vdd:g}\n")
    (files / "run.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    (runs / f"{name}.rc").write_text(f"{status}\n")
    (runs / f"{name}.log").write_text("row gm_power, missed on the schematic: 648.7 uW (at most 450)\n" if status else "")
    return folder


def loop_on(runs, corner, gout, rfout, drop_mv, status=0):
    make_run(runs, f"rx_dc.{corner}", "rx_dc", corner,
             {"gout_off_mv": gout, "rfout_off_mv": rfout, "nw_below_vdd_mv": drop_mv}, status=status)


def loop_off(runs, corner, gout, rfout):
    make_run(runs, f"rx_loopoff.{corner}", "rx_loopoff", corner,
             {"forward_bias_v": HELD, "rfout_off_mv": rfout, "gout_off_mv": gout, "ctrl_v": 0.8},
             point=f"{corner}_forward_bias_held_v_{HELD}")


def read_rows(path):
    lines = path.read_text().splitlines()
    return [line for line in lines if line.startswith("#")], list(csv.DictReader(l for l in lines if not l.startswith("#")))


def test_held_drop_from_a_figure_in_millivolts(tmp_path, capsys):
    loop_on(tmp_path, "tt", 0.52, 0.84, HELD * 1e3)

    assert bias.main(["held", str(tmp_path / "rx_dc.tt"), "--bench", "rx_dc", "--figure", "nw_below_vdd_mv"]) == 0
    assert capsys.readouterr().out.strip() == "0.391653"


def test_held_drop_needs_a_voltage(tmp_path, capsys):
    make_run(tmp_path, "rx_dc.tt", "rx_dc", "tt", {"gm_power_uw": 419.8})

    assert bias.main(["held", str(tmp_path / "rx_dc.tt"), "--bench", "rx_dc", "--figure", "gm_power_uw"]) == 1
    assert "neither V nor mV" in capsys.readouterr().err


def test_front_end_loop_off_record(tmp_path):
    runs = tmp_path / "runs"
    loop_on(runs, "tt", 0.5186, 0.8378, HELD * 1e3)
    loop_off(runs, "tt", 0.5181, 0.8372)
    # a tt-only row missed at fs_hot leaves exit status 1, which is not a failed run
    loop_on(runs, "fs_hot", -0.3966, 0.6031, 574.3, status=1)
    loop_off(runs, "fs_hot", -400.7, -400.5)
    out = tmp_path / "rx_loopoff.csv"

    assert bias.main(["rx-loopoff", "--runs", str(runs), "--corners", "tt fs_hot", "--out", str(out),
                      "--date", "2000-01-02"]) == 0
    comments, rows = read_rows(out)
    assert comments[:3] == ["# generator: lna/bias.py", "# command: make rx-loopoff", "# date: 2000-01-02"]
    assert comments[3] == "# netlist: extracted core, schematic match, coupling, divider, gm_array and gm_coupling"
    assert any(f"VDD - {HELD:.6g} V" in line for line in comments)
    assert [row["corner"] for row in rows] == ["tt", "fs_hot"]
    assert rows[1]["vdd_v"] == "1.26" and rows[1]["temp_c"] == "85"
    assert float(rows[1]["gout_loop_on_mv"]) == pytest.approx(-0.3966)
    assert float(rows[1]["gout_loop_off_mv"]) == pytest.approx(-400.7)
    assert float(rows[1]["rfout_loop_off_mv"]) == pytest.approx(-400.5)
    assert float(rows[1]["nw_forward_bias_loop_on_v"]) == pytest.approx(0.5743)
    assert rows[0]["note"] == "" and rows[1]["note"] == ""


def test_missing_loop_off_run_is_recorded_as_failed(tmp_path, capsys):
    runs = tmp_path / "runs"
    loop_on(runs, "tt", 0.5186, 0.8378, HELD * 1e3)
    loop_off(runs, "tt", 0.5181, 0.8372)
    loop_on(runs, "fs_hot", -0.3966, 0.6031, 574.3)
    out = tmp_path / "rx_loopoff.csv"

    assert bias.main(["rx-loopoff", "--runs", str(runs), "--corners", "tt fs_hot", "--out", str(out)]) == 1
    _, rows = read_rows(out)
    assert rows[1]["note"].startswith("failed: ") and rows[1]["gout_loop_off_mv"] == ""
    assert float(rows[1]["gout_loop_on_mv"]) == pytest.approx(-0.3966)
    assert "fs_hot" in capsys.readouterr().err


def test_crashed_loop_on_run_is_recorded_as_failed(tmp_path):
    runs = tmp_path / "runs"
    loop_on(runs, "tt", 0.5186, 0.8378, HELD * 1e3)
    loop_off(runs, "tt", 0.5181, 0.8372)
    (runs / "rx_dc.tt.rc").write_text("2\n")
    (runs / "rx_dc.tt.log").write_text("SIGNOFF ERROR: there is no bench rx_dc\n")
    out = tmp_path / "rx_loopoff.csv"

    assert bias.main(["rx-loopoff", "--runs", str(runs), "--corners", "tt", "--out", str(out)]) == 1
    comments, rows = read_rows(out)
    assert "exit status 2" in rows[0]["note"]
    assert any("VDD - unknown (" in line for line in comments)
    assert comments[3] == "# netlist: none, every run failed"
