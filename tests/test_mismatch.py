import csv
import re
from pathlib import Path

import pytest

from lna import bias, mismatch

LOG = Path(__file__).resolve().parent / "cases" / "mismatch" / "run.log"
NETLISTS = ["lna_core.spice", "lna_coupling.schematic.spice", "lna_divider.schematic.spice",
            "lna_match.schematic.spice"]

# mean 3, sample sigma sqrt(90/3) = 5.477, population sigma 4.743
KNOWN = [1.0, -3.0, 4.0, 10.0]


def with_value(text, name, value):
    edited, count = re.subn(rf"(?m)^{name} = \S+$", f"{name} = {value}", text)
    assert count == 1, f"{name} is not in the case log once"
    return edited


def make_run(folder, offsets, point="tt"):
    (folder / "netlists").mkdir(parents=True)
    for name in NETLISTS:
        (folder / "netlists" / name).write_text("")
    template = LOG.read_text()
    for n, offset in enumerate(offsets, 1):
        sample = folder / "spec" / "dcout" / f"{point}_sample_{n}"
        sample.mkdir(parents=True)
        text = with_value(template, "vout_off_mv", offset)
        text = with_value(text, "replica_mv", -offset / 2)
        (sample / "run.log").write_text(text)
    return folder


def record(run, out, samples, case="loop_on", extra=()):
    return mismatch.main([str(run), "--samples", str(samples), "--case", case, "--out", str(out),
                          "--parts", "replica_mv", "divider_mv", "absent_mv", "--date", "2000-01-02", *extra])


def read_rows(path):
    lines = path.read_text().splitlines()
    return [line for line in lines if line.startswith("#")], list(csv.DictReader(l for l in lines if not l.startswith("#")))


@pytest.mark.parametrize("offsets", [KNOWN, KNOWN[::-1]], ids=["forward", "reversed"])
def test_spread_of_a_known_set(tmp_path, offsets):
    run = make_run(tmp_path / "run", offsets)
    out = tmp_path / "mismatch.csv"

    assert record(run, out, len(offsets)) == 0
    comments, rows = read_rows(out)
    by_figure = {row["figure"]: row for row in rows}

    offset = by_figure["vout_off_mv"]
    assert float(offset["min"]) == -3.0
    assert float(offset["max"]) == 10.0
    assert float(offset["mean"]) == pytest.approx(3.0)
    assert float(offset["sigma"]) == pytest.approx(90 ** 0.5 / 3 ** 0.5, rel=1e-3)
    assert offset["samples"] == "4" and offset["unit"] == "mV" and offset["case"] == "loop_on"
    assert offset["netlist"] == "extracted core, schematic match, coupling and divider"

    # parts follow the sign of their own values, and a part that no sample prints is left out
    replica = by_figure["replica_mv"]
    assert float(replica["min"]) == -5.0 and float(replica["max"]) == 1.5
    assert float(replica["sigma"]) == pytest.approx(float(offset["sigma"]) / 2, rel=1e-3)
    assert float(by_figure["divider_mv"]["sigma"]) == 0
    assert "absent_mv" not in by_figure

    assert comments[0] == "# generator: lna/mismatch.py"
    assert comments[1].startswith("# command: ") and comments[2] == "# date: 2000-01-02"
    assert comments[3].startswith("# netlist: extracted core")
    assert any("ddof=1" in line for line in comments)


def test_second_case_keeps_the_first(tmp_path):
    out = tmp_path / "mismatch.csv"
    assert record(make_run(tmp_path / "on", KNOWN), out, 4) == 0
    assert record(make_run(tmp_path / "off", [2.0, 4.0], point="tt_forward_bias_held_v_0.4"), out, 2,
                  case="loop_off", extra=["--command", "make loopoff", "--about", "well held"]) == 0

    comments, rows = read_rows(out)
    assert [(row["case"], row["figure"]) for row in rows if row["figure"] == "vout_off_mv"] == \
        [("loop_on", "vout_off_mv"), ("loop_off", "vout_off_mv")]
    assert comments[1] == "# command: make mismatch-record, make loopoff"
    assert "# case loop_off: well held" in comments


def failed(tmp_path, run, samples):
    out = tmp_path / "mismatch.csv"
    status = record(run, out, samples)
    _, rows = read_rows(out)
    return status, rows


def assert_failed_row(status, rows, words):
    assert status == 1
    row = next(row for row in rows if row["figure"] == "vout_off_mv")
    assert row["note"].startswith("failed") and words in row["note"]
    assert row["sigma"] == row["mean"] == ""


def test_missing_sample_folder_fails(tmp_path):
    run = make_run(tmp_path / "run", [1.0, 2.0, 3.0, 4.0, 5.0])
    for path in (run / "spec" / "dcout" / "tt_sample_3").iterdir():
        path.unlink()
    (run / "spec" / "dcout" / "tt_sample_3").rmdir()
    assert_failed_row(*failed(tmp_path, run, 5), "sample 3")


def test_sample_without_log_fails(tmp_path):
    run = make_run(tmp_path / "run", [1.0, 2.0, 3.0])
    (run / "spec" / "dcout" / "tt_sample_2" / "run.log").unlink()
    assert_failed_row(*failed(tmp_path, run, 3), "run.log")


@pytest.mark.parametrize("garbled", ["2.97826e+0x", "nan", "-inf"])
def test_garbled_value_fails(tmp_path, garbled):
    run = make_run(tmp_path / "run", [1.0, 2.0, 3.0])
    log = run / "spec" / "dcout" / "tt_sample_2" / "run.log"
    log.write_text(with_value(log.read_text(), "vout_off_mv", garbled))
    assert_failed_row(*failed(tmp_path, run, 3), "sample 2")


def test_figure_printed_twice_or_not_at_all_fails(tmp_path):
    run = make_run(tmp_path / "run", [1.0, 2.0, 3.0])
    log = run / "spec" / "dcout" / "tt_sample_1" / "run.log"
    log.write_text(log.read_text() + "vout_off_mv = 7.0\n")
    assert_failed_row(*failed(tmp_path, run, 3), "2 times")

    log = run / "spec" / "dcout" / "tt_sample_1" / "run.log"
    log.write_text(re.sub(r"(?m)^vout_off_mv = .*\n", "", log.read_text()))
    assert_failed_row(*failed(tmp_path, run, 3), "not printed")


def test_part_printed_by_some_samples_only_fails(tmp_path):
    run = make_run(tmp_path / "run", [1.0, 2.0, 3.0])
    log = run / "spec" / "dcout" / "tt_sample_3" / "run.log"
    log.write_text(re.sub(r"(?m)^replica_mv = .*\n", "", log.read_text()))
    assert_failed_row(*failed(tmp_path, run, 3), "replica_mv is not printed")


@pytest.mark.parametrize("asked", [3, 5])
def test_wrong_count_fails(tmp_path, asked):
    run = make_run(tmp_path / "run", [1.0, 2.0, 3.0, 4.0])
    assert_failed_row(*failed(tmp_path, run, asked), "sample")


def test_saved_exit_status(tmp_path):
    status = tmp_path / "run.rc"
    log = tmp_path / "run.log"
    log.write_text("row dc_sigma, missed on the schematic: 75.6 mV (at most 40) at tt\n")
    for code, passes in (("0", True), ("1", True), ("2", False)):
        status.write_text(code)
        if passes:
            mismatch.check_status(status)
        else:
            with pytest.raises(mismatch.RunError, match="exit status 2"):
                mismatch.check_status(status)

    # exit 1 with no row missed is a failed run
    log.write_text("ngspice: error\n")
    status.write_text("1")
    with pytest.raises(mismatch.RunError, match="ngspice: error"):
        mismatch.check_status(status)


def test_forward_biased_emitters_of_the_well():
    # two sources on VDD of 0.3128 um2 (one each way round) and one of 0.5 um2 on a continued line;
    # the drains, the dummy on NW, the amplifier's pmos on VDD and the other cell are left out
    count, area, perimeter = bias.forward_emitters(LOG.with_name("cells.spice"))
    assert count == 3
    assert area == pytest.approx(2 * 0.3128 + 0.5)
    assert perimeter == pytest.approx(2 * 2.52 + 3)


# gain and noise figure come from the post step of each sample

CASES = LOG.parent

# mean 15.5, sample sigma sqrt(2.5 / 3) = 0.9129
GAINS = [15.0, 16.0, 14.5, 16.5]


def make_post_run(folder, bench, corner, values):
    (folder / "netlists").mkdir(parents=True)
    for name in NETLISTS:
        (folder / "netlists" / name).write_text("")
    figure = {"rf": "gain_db", "noise": "nf_db"}[bench]
    text = (CASES / f"post_{bench}.log").read_text()

    # the nominal run sits beside the samples and is not one of them
    for point, value in [(corner, 99.0), *((f"{corner}_sample_{n}", value) for n, value in enumerate(values, 1))]:
        sample = folder / "spec" / bench / point
        sample.mkdir(parents=True)
        (sample / "run.log").write_text("Note: Simulation executed from .control section\n")
        (sample / "post.log").write_text(with_value(text, figure, value))
    (folder.parent / f"{folder.name}.rc").write_text("0\n")
    (folder.parent / f"{folder.name}.log").write_text("")
    return folder


def record_post(run, out, bench, corner, samples, figure):
    return mismatch.main([str(run), "--out", str(out), "--status", f"{run}.rc", "--log", "post.log",
                          "--bench", bench, "--corner", corner, "--samples", str(samples),
                          "--case", f"{bench}_{corner}", "--figures", figure, "--date", "2000-01-02",
                          "--about", f"{bench} bench at {corner}, fixed seeds 1 to {samples}"])


def test_gain_and_noise_figure_beside_the_kept_rows(tmp_path):
    out = tmp_path / "mismatch.csv"
    out.write_text((CASES / "record.csv").read_text())
    committed = [line for line in out.read_text().splitlines() if line.startswith("loop_")]

    for bench, figure, offset in (("rf", "gain_db", 0.0), ("noise", "nf_db", -10.0)):
        for corner in ("tt", "ss_cold"):
            run = make_post_run(tmp_path / f"{bench}.{corner}", bench, corner, [g + offset for g in GAINS])
            assert record_post(run, out, bench, corner, 4, figure) == 0

    comments, rows = read_rows(out)
    assert [line for line in out.read_text().splitlines() if line.startswith("loop_")] == committed
    assert [row["case"] for row in rows if not row["case"].startswith("loop_")] == \
        ["rf_tt", "rf_ss_cold", "noise_tt", "noise_ss_cold"]

    gain = next(row for row in rows if row["case"] == "rf_ss_cold")
    assert gain["figure"] == "gain_db" and gain["unit"] == "dB" and gain["samples"] == "4"
    assert (float(gain["min"]), float(gain["max"])) == (14.5, 16.5)
    assert float(gain["mean"]) == pytest.approx(15.5)
    assert float(gain["sigma"]) == pytest.approx((2.5 / 3) ** 0.5, rel=1e-4)
    assert gain["netlist"] == "extracted core, schematic match, coupling and divider"
    assert gain["run"] == str(tmp_path / "rf.ss_cold") and gain["note"] == ""
    noise = next(row for row in rows if row["case"] == "noise_tt")
    assert noise["figure"] == "nf_db" and float(noise["mean"]) == pytest.approx(5.5)

    assert comments[1] == "# command: make mismatch-record, make loopoff"
    assert "# case rf_ss_cold: rf bench at ss_cold, fixed seeds 1 to 4" in comments
    assert sum(line.startswith("# case ") for line in comments) == 6


def test_case_recorded_again_keeps_its_place(tmp_path):
    out = tmp_path / "mismatch.csv"
    out.write_text((CASES / "record.csv").read_text())
    assert record(make_run(tmp_path / "on", KNOWN), out, 4) == 0
    _, rows = read_rows(out)
    assert [row["case"] for row in rows] == ["loop_on"] * 3 + ["loop_off"] * 4
    assert rows[0]["samples"] == "4"


def test_post_log_missing_fails(tmp_path):
    run = make_post_run(tmp_path / "rf.tt", "rf", "tt", GAINS)
    (run / "spec" / "rf" / "tt_sample_2" / "post.log").unlink()
    out = tmp_path / "mismatch.csv"
    assert record_post(run, out, "rf", "tt", 4, "gain_db") == 1
    _, rows = read_rows(out)
    assert len(rows) == 1 and rows[0]["case"] == "rf_tt" and rows[0]["sigma"] == ""
    assert "tt_sample_2/post.log does not exist" in rows[0]["note"]


@pytest.mark.parametrize("name, words", [("post_failed.log", "sample 3: gain_db is not printed"),
                                         ("post_garbled.log", "sample 3: gain_db = 15.72423077s11_max_db")])
def test_failed_or_garbled_post_log_fails(tmp_path, name, words):
    run = make_post_run(tmp_path / "rf.tt", "rf", "tt", GAINS)
    (run / "spec" / "rf" / "tt_sample_3" / "post.log").write_text((CASES / name).read_text())
    out = tmp_path / "mismatch.csv"
    assert record_post(run, out, "rf", "tt", 4, "gain_db") == 1
    _, rows = read_rows(out)
    assert rows[0]["note"].startswith("failed") and words in rows[0]["note"]


def test_run_with_failed_samples_fails_on_its_status(tmp_path):
    run = make_post_run(tmp_path / "rf.tt", "rf", "tt", GAINS)
    (tmp_path / "rf.tt.rc").write_text("1\n")
    (tmp_path / "rf.tt.log").write_text((CASES / "failed_run.log").read_text())
    out = tmp_path / "mismatch.csv"
    assert record_post(run, out, "rf", "tt", 4, "gain_db") == 1
    _, rows = read_rows(out)
    assert "exit status 1: rf tt mismatch: 2 of 4 runs failed" in rows[0]["note"]


# every sample's well against the usable range of a wellrange run at the same corner;
# the case log puts it from 44.87 mV (the loop's 20 dB point) to 785.8 mV below VDD

RANGE_LOG = CASES / "wellrange.log"


def make_range_run(folder, corner="sf_cold", text=None):
    log = folder / "spec" / "wellrange" / corner / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(RANGE_LOG.read_text() if text is None else text)
    return folder


def make_well_run(folder, wells, corner="sf_cold"):
    run = make_run(folder, [float(n) for n in range(1, len(wells) + 1)], point=corner)
    for n, well in enumerate(wells, 1):
        log = run / "spec" / "dcout" / f"{corner}_sample_{n}" / "run.log"
        log.write_text(log.read_text() + f"nw_below_vdd_mv = {well}\n")
    return run


def record_range(run, out, samples, range_run, corner="sf_cold"):
    return mismatch.main([str(run), "--out", str(out), "--corner", corner, "--samples", str(samples),
                          "--case", f"dcout_{corner}", "--figures", "vout_off_mv", "nw_below_vdd_mv", "replica_mv",
                          "--range", str(range_run), "--date", "2000-01-02"])


def well_row(out):
    _, rows = read_rows(out)
    return next(row for row in rows if row["figure"] == "nw_below_vdd_mv")


@pytest.mark.parametrize("wells, outside", [([60.0, 44.0, 120.0, 800.0], "2, 4"), ([800.0, 120.0, 44.0, 60.0], "1, 3")],
                         ids=["forward", "reversed"])
def test_samples_outside_the_well_range(tmp_path, capsys, wells, outside):
    run = make_well_run(tmp_path / "run", wells)
    out = tmp_path / "mismatch.csv"
    assert record_range(run, out, 4, make_range_run(tmp_path / "range")) == 1
    assert f"2 of 4 samples outside the usable well range (samples {outside})" in capsys.readouterr().err

    # the rows still hold the spread, and the note names each sample outside with its figures
    row = well_row(out)
    assert (float(row["min"]), float(row["max"])) == (44.0, 800.0)
    assert "usable range 44.87 to 785.8 mV below VDD" in row["note"]
    assert "2 of 4 samples outside" in row["note"]
    first = outside.split(", ")[0]
    assert f"sample {first}: vout_off_mv {first}, nw_below_vdd_mv " in row["note"]


def test_samples_inside_the_well_range(tmp_path):
    # 50 mV is inside only with the range read in mV: in volts every sample would lie past the deep end
    run = make_well_run(tmp_path / "run", [120.0, 50.0, 700.0])
    out = tmp_path / "mismatch.csv"
    assert record_range(run, out, 3, make_range_run(tmp_path / "range")) == 0
    note = well_row(out)["note"]
    assert "0 of 3 samples outside" in note
    assert "sample 2: vout_off_mv 2, nw_below_vdd_mv 50, replica_mv -1" in note
    assert note.index("sample 2:") < note.index("sample 3:") and "sample 1:" not in note


def test_well_range_run_missing_or_garbled_fails(tmp_path):
    run = make_well_run(tmp_path / "run", [120.0, 50.0, 700.0])
    out = tmp_path / "mismatch.csv"

    assert record_range(run, out, 3, tmp_path / "nothing") == 1
    assert "wellrange/sf_cold/run.log does not exist" in well_row(out)["note"]

    # the sweep never reached the deep end, so the range has one end only
    text = re.sub(r"(?m)^deep_fwd_v = .*\n", "", RANGE_LOG.read_text())
    assert record_range(run, out, 3, make_range_run(tmp_path / "shallow", text=text)) == 1
    row = well_row(out)
    assert row["note"].startswith("failed") and "deep_fwd_v is not printed" in row["note"] and row["sigma"] == ""

    # a range at another corner is not this corner's
    assert record_range(run, out, 3, make_range_run(tmp_path / "other", corner="fs_hot")) == 1
    assert "failed" in well_row(out)["note"]


def test_well_figure_must_be_recorded(tmp_path):
    run = make_well_run(tmp_path / "run", [120.0, 50.0, 700.0])
    out = tmp_path / "mismatch.csv"
    status = mismatch.main([str(run), "--out", str(out), "--corner", "sf_cold", "--samples", "3", "--case", "dcout_sf_cold",
                            "--figures", "vout_off_mv", "--range", str(make_range_run(tmp_path / "range"))])
    _, rows = read_rows(out)
    assert status == 1 and "nw_below_vdd_mv is not among the recorded figures" in rows[0]["note"]
