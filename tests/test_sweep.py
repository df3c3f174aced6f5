import csv

from lna import sweep

GOOD = {"vdd_v": 1.2, "temp_c": 27.0, "model_gain_db": 15.5, "model_nf_db": 5.0, "model_dc_error_mv": 1.3,
        "transistor_gain_db": 15.4, "gain_err_db": 0.1}


def write_point(runs, corner, temp, vdd, values):
    folder = runs / corner / "spec" / "model" / f"{corner}_temp_{float(temp)}_vdd_{vdd}"
    folder.mkdir(parents=True)
    lines = [f"{name} = {value}" for name, value in values.items()]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def rows_of(path):
    return list(csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#")))


def run(tmp_path, runs):
    arguments = ["--runs", str(runs), "--corners", "tt:tt", "--vdd", "1.2 1.26", "--temp", "27",
                 "--csv", str(tmp_path / "sweep.csv"), "--png", str(tmp_path / "sweep.png")]
    return sweep.main(arguments), rows_of(tmp_path / "sweep.csv")


def test_every_point_recorded_and_a_miss_marked(tmp_path):
    runs = tmp_path / "runs"
    write_point(runs, "tt", 27, 1.2, GOOD)
    write_point(runs, "tt", 27, 1.26, dict(GOOD, vdd_v=1.26, model_gain_db=7.5, gain_err_db=1.5))
    status, rows = run(tmp_path, runs)

    assert status == 0
    assert [row["status"] for row in rows] == ["met", "missed: model_gain_db 7.5; gain_err_db 1.5"]
    assert rows[0]["model_gain_db"] == "15.5"


def test_missing_point_fails_and_stays_in_the_record(tmp_path):
    runs = tmp_path / "runs"
    write_point(runs, "tt", 27, 1.2, GOOD)
    status, rows = run(tmp_path, runs)

    assert status == 1
    assert rows[1]["vdd_v"] == "1.26"
    assert rows[1]["status"].startswith("failed: no run folder")


def test_garbled_or_absent_figure_fails(tmp_path):
    runs = tmp_path / "runs"
    write_point(runs, "tt", 27, 1.2, dict(GOOD, model_nf_db="nan"))
    bad = dict(GOOD, vdd_v=1.26)
    del bad["model_dc_error_mv"]
    write_point(runs, "tt", 27, 1.26, bad)
    status, rows = run(tmp_path, runs)

    assert status == 1
    assert "not finite" in rows[0]["status"]
    assert "no model_dc_error_mv" in rows[1]["status"]


def test_point_run_at_another_supply_fails(tmp_path):
    runs = tmp_path / "runs"
    write_point(runs, "tt", 27, 1.2, dict(GOOD, vdd_v=1.14))
    write_point(runs, "tt", 27, 1.26, dict(GOOD, vdd_v=1.26))
    status, rows = run(tmp_path, runs)

    assert status == 1
    assert "ran at 1.14 V" in rows[0]["status"]
