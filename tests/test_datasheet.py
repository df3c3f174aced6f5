import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


datasheet = load("datasheet")
plots = load("plots")


def write_gds(path, width_um, height_um, dbu):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell("lna_core")
    cell.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, round(width_um / dbu), round(height_um / dbu)))
    layout.write(str(path))


@pytest.fixture
def inputs(tmp_path):
    """The case inputs laid out as make test and the records leave them (spec/ folders are ignored by git)."""
    run, core, doc = tmp_path / "run", tmp_path / "core", tmp_path / "doc"
    for folder in (run / "spec", core / "spec", doc):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "runs" / "values.csv", run / "spec" / "values.csv")
    shutil.copy(CASES / "runs" / "core_values.csv", core / "spec" / "values.csv")
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "runs" / f"model.{corner}.command.log", folder / "command.log")
        for bench, source, name in (("sleep", f"sleep.{corner}.run.log", "run.log"), ("wake", "wake.run.sp", "run.sp"),
                                    ("wakeup", f"wakeup.{corner}.run.log", "run.log")):
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            shutil.copy(CASES / "runs" / source, folder / name)
    (tmp_path / "flow").mkdir()
    shutil.copy(CASES / "runs" / "flow.6_report.json", tmp_path / "flow" / "6_report.json")
    (run / "spec" / "power" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "runs" / "power.tt.run.log", run / "spec" / "power" / "tt" / "run.log")
    for record in (CASES / "records").iterdir():
        shutil.copy(record, doc / record.name)
    for image in datasheet.IMAGES:
        (doc / image).write_bytes(b"")
    write_gds(tmp_path / "lna_core.gds", 100, 50, 0.005)
    return tmp_path


def generate(inputs, root=CASES):
    out = inputs / "doc" / "datasheet.rst"
    status = datasheet.main(["--root", str(root), "--run", str(inputs / "run"), "--core-run", str(inputs / "core"),
                             "--records", str(inputs / "doc"), "--gds", str(inputs / "lna_core.gds"),
                             "--area", str(CASES / "area.csv"), "--flow-report", str(inputs / "flow" / "6_report.json"),
                             "--out", str(out)])
    return status, out


def table_cells(text, label, after=""):
    lines = text.splitlines()
    begin = next(n for n, line in enumerate(lines) if line == after) if after else 0
    start = next(n for n, line in enumerate(lines) if n > begin and line.startswith("   * - ") and label in line)
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def table_rows(text, heading):
    """Rows of the first table after a heading, each a list of its cells."""
    lines = text.splitlines()
    start = lines.index(heading)
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[len("     - "):])
        elif rows and not line.strip():
            break
    return rows


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_worst_follows_the_values_in_both_orders(tmp_path):
    config = datasheet.load_config(CASES, "signoff/lna_core.toml")
    row = config.rows[0]
    for low, high in (("tt", "ff_hot"), ("ff_hot", "tt")):
        lines = [f"core_dc_error,{low},1.5,mV,layout", f"core_dc_error,{high},4.5,mV,layout",
                 "core_dc_error,ss_cold,2.5,mV,layout"]
        path = values_file(tmp_path, lines)
        found = datasheet.row_values(config, datasheet.read_values(path), path)
        assert datasheet.worst_of(row, found[row.name]) == (high, 4.5)

    gain = datasheet.Row("gain", "rf.gain_db", "gain", "dB", 8, None, False, (), 0)
    for first, second in ((9.0, 12.0), (12.0, 9.0)):
        values = {"tt": datasheet.Value(first, "dB", ""), "ss_cold": datasheet.Value(second, "dB", "")}
        assert datasheet.worst_of(gain, values) == ("tt" if first < second else "ss_cold", 9.0)


def test_datasheet_from_the_cases(inputs):
    status, out = generate(inputs)
    assert status == 0
    text = out.read_text()

    first = text.splitlines()[0]
    assert first.startswith(".. generated by doc/datasheet.py from ") and first.endswith("by make datasheet; do not edit")

    # electrical rows, worst and source
    assert table_cells(text, "(``gain``)") == ["dB", "15.0", "11.0", "17.0", "13.0", "16.0", "11.0 at ss_cold",
                                              "at least 8", "1"]
    assert table_cells(text, "(``noise_figure``)")[6:8] == ["6.00 at ff_hot", "at most 7"]
    assert table_cells(text, "(``power``)")[1:7] == ["440", "n/a", "n/a", "n/a", "n/a", "440 at tt"]
    assert table_cells(text, "(``dc_sigma``)")[1:3] == ["**75.0 missed** (sigma of 30 samples)", "n/a"]
    assert table_cells(text, "(``model_gain``), model")[-1] == "3"
    assert table_cells(text, "(``s11_stretch``), stretch")[1] == "**-9.00 missed**"
    assert table_cells(text, "(``core_dc_error``)")[1:8] == ["1.00", "2.00", "3.00", "n/a", "n/a", "3.00 at ff_hot",
                                                             "at most 15"]
    assert "Row ``dc_sigma`` is missed at tt with 75.0 mV (at most 40), and stands on ``signoff/pending``." in text
    assert "The stretch row ``s11_stretch`` is missed at tt with -9.00 dB (at most -10) and gates nothing." in text
    assert table_cells(text, "   * - 1") == ["extracted core, schematic match, coupling and divider",
                                             "``signoff run signoff/nerveless_lna.toml``"]
    assert table_cells(text, "   * - 2") == ["extracted core", "``signoff run signoff/lna_core.toml``"]
    assert table_cells(text, "   * - 3")[0] == "model"
    assert table_cells(text, "gain at 2.44 GHz, model") == ["dB", "15.2", "15.4", "15.3", "15.1", "15.5", "3"]
    assert table_cells(text, "gain at 2.44 GHz, transistors")[-1] == "4"

    # area from the gds at a dbu of 5 nm
    assert table_cells(text, "lna_core, drawn") == ["5,000", "100.0 um x 50.00 um, bounding box of the top cell "
                                                    f"in ``{inputs / 'lna_core.gds'}`` (``make layout``)"]
    assert table_cells(text, "lna_wake, routed")[0] == "10,000"
    assert "Its core of 3,600 um2 holds 70 standard cells of 1,100 um2, 12 of them flip-flops, and 600 fill cells" \
        in table_cells(text, "lna_wake, routed")[1]
    assert table_cells(text, "   * - total")[0] == "about 117,000"

    # records
    assert "keeps \\|Vout - VDD/2\\| within 3.00 mV (sf_cold)" in text
    assert "up to 200 mV from VDD/2 (sf_cold), 67 times as far." in text
    assert "80.0 mV with the loop on (300 samples) and 50.0 mV with NW held (300 samples)" in text
    assert "the idle point at fs_hot, 0.600 V with 500 nA of junction current, 50.0 mV short of the deep end" in text
    assert table_cells(text, "   * - ff_hot", "Linearity and supply rejection") == [
        "**no value** (failed: timestep too small)", "**no value**", "**no value**", "**no value**"]
    assert "absorbs 100 fF of shunt capacitance at RFIN (pad and ESD)" in text and "at ss_cold, the worst corner" in text
    assert table_cells(text, "   * - ss", "Supply and temperature sweeps")[1:4] == ["7.00 (1.14 V, 85 C)", "7.00 (1.14 V, 85 C)", "3.00 (1.14 V, 85 C)"]
    assert table_cells(text, "   * - ff", "Supply and temperature sweeps")[1:4] == ["18.0 (1.26 V, 85 C)", "5.00 (1.26 V, 85 C)", "4.00 (1.26 V, 85 C)"]
    assert "- ss at 1.14 V, 85 C: missed: gain below 8 dB" in text
    assert "- ff at 1.14 V, 0 C: failed: no convergence" in text
    assert "build/touchstone/nerveless_lna_fs_hot.s2p" in text


def test_power_down_from_the_cases(inputs):
    status, out = generate(inputs)
    assert status == 0
    text = out.read_text()

    assert table_cells(text, "   * - BIAS_EN")[0] == "input"
    assert "pull-down inside the core" in table_cells(text, "   * - FAST_EN")[1]
    assert text.index("Power-down\n==========") < text.index("Input power rating") < text.index("Mismatch\n")
    assert table_rows(text, "Power-down")[1:] == [
        ["asleep", "low", "low", "bias, loop and divider off"],
        ["charging", "high", "high", "bypass across Rg closed while REF and G charge from the divider"],
        ["on", "high", "low", "bypass open, the loop holds RFOUT at VDD/2"]]

    # known answer: every corner, the rows that judge it and their limits
    after = "Sleep current and wake-up"
    assert table_cells(text, "   * - tt", after) == ["10.0", "1,010", "1.50", "0.600", "15.0", "1"]
    assert table_cells(text, "   * - ss_cold", after) == ["1.00", "1,001", "1.60", "0.550", "11.0", "1"]
    assert table_cells(text, "   * - ff_hot", after) == ["400", "1,400", "1.40", "0.580", "17.0", "1"]
    assert table_cells(text, "   * - sf_cold", after) == ["3.00", "1,003", "2.20", "0.570", "13.0", "1"]
    assert table_cells(text, "   * - fs_hot", after) == ["**1,200 missed**", "2,200", "1.70", "0.650", "16.0", "1"]
    assert table_cells(text, "   * - Limit", after) == ["at most 100 at tt, at most 1000", "-", "at most 5",
                                                       "at most 2.5", "at least 8", ""]
    assert "The sleep and wake-up figures (source 1) are from ``signoff run " \
           f"signoff/nerveless_lna.toml`` in {inputs / 'run'}" in text
    assert table_cells(text, "(``sleep_current``)")[-1] == "1"
    assert "at tt it adds 1,000 nA to the sleep current" in text
    assert "REF and G settle within 5.00 mV of VSS and NW and RFOUT within 0.300 mV of VDD" in text

    # sequence from the deck as run, enable current from the power bench
    assert table_cells(text, "   * - 3.00", "Wake-up sequence")[0].startswith("FAST_EN falls after 96 cycles of "
                                                                             "the sequencer's 32 MHz clock")
    assert table_cells(text, "   * - 6.00", "Wake-up sequence") == ["the tone of row ``wake_function`` starts"]
    assert "draws 2.50 uA from the sequencer's supply at tt" in text

    # rating
    assert table_cells(text, "   * - ff_hot", "Input power rating") == ["-5.20", "RFOUT to VDD", "-16.0", "G to VDD"]
    assert "below -5.50 dBm while the IP is awake (fs_hot) and below -17.0 dBm while it sleeps (fs_hot)" in text
    assert "Asleep is the worse state." in text
    assert "worst asleep" not in text
    assert "leakage into RFIN below -17.0 dBm" in text

    # gain and noise figure over the seeds
    assert table_cells(text, "   * - ss_cold", "Gain and noise figure") == [
        "gain at 2.44 GHz", "300", "11.0", "0.400", "10.0", "12.0", "dB", "``build/mismatch/rf.ss_cold``"]
    assert "Monte Carlo section of \"Replica-Based Automatic Bias Circuit for a Low-Voltage LNA\"" in text
    assert "from ``make mismatch`` on the extracted core, schematic match, coupling and divider, each from" in text
    assert "rf_tt" not in "".join(table_cells(text, "   * - Case", "Mismatch"))

    # a pending row with no value in the run
    assert "- ``logic_bench`` (failures of the sequencer's own bench)" in text


def test_sequencer_from_the_cases(inputs):
    status, out = generate(inputs)
    assert status == 0
    text = out.read_text()

    # pins and conditions
    pins = "The wake-up sequencer lna_wake is delivered with the IP and runs on its own logic supply (DVDD)."
    assert table_cells(text, "   * - BIAS_EN", pins) == ["output", "to BIAS_EN of nerveless_lna"]
    assert table_cells(text, "   * - EN", pins)[0] == "input"
    assert table_cells(text, "   * - Logic supply (DVDD)") == ["1.14 to 1.26 V"]
    assert table_cells(text, "   * - Clock (CLK)") == ["32 MHz"]

    # counts from the case's rtl, 96 and 24 cycles
    assert table_rows(text, "Wake-up sequencer")[1:] == [
        ["SLEEP", "0", "0", "0", "EN and RST_N are both high, through the synchroniser"],
        ["CHARGE", "1", "1", "0", "after 96 cycles (``N_CHARGE``, 3.00 us)"],
        ["SETTLE", "1", "0", "0", "after 24 cycles (``N_SETTLE``, 0.750 us)"],
        ["ON", "1", "0", "1", "EN or RST_N falls"]]
    assert "READY 120 edges later" in text and "READY follows it by 3.81 to 3.84 us" in text
    assert f"drawn from ``{inputs / 'run' / 'spec' / 'wakeup' / 'tt' / 'wakeup.raw'}``" in text
    assert text.index("Sequencer interface") < text.index("Wake-up sequencer\n") < text.index("Input power rating")

    # ready rows, both outputs' settling from the logs, and a missed margin
    after = "Wake-up with the sequencer"
    assert "runs the routed lna_wake with nerveless_rx, the whole front end, at every corner" in text
    assert table_cells(text, "   * - tt", after) == ["4.10", "1.50", "1.20", "2.60", "15.0", "5"]
    assert table_cells(text, "   * - fs_hot", after) == ["4.10", "3.00", "4.30", "**-0.200 missed**", "16.0", "5"]
    assert table_cells(text, "   * - Row", after) == ["``ready_time``", "wakeup bench log (``rfout_settle_us``)",
                                                     "wakeup bench log (``gout_settle_us``)", "``ready_margin``",
                                                     "``wakeup_function``", ""]
    assert table_cells(text, "   * - Limit", after) == ["at most 5", "-", "-", "at least 0", "at least 8", ""]
    assert "READY rises before RFOUT and GOUT have both settled at fs_hot. GOUT is the later output at ss_cold " \
           "and fs_hot." in text

    # logic supply, all from the wakeup bench: power is the current times the corner's dvdd
    after = "Logic supply"
    assert table_cells(text, "   * - tt", after) == ["1.2", "2.50", "10.0", "35.0", "3.00", "12.0", "42.0", "0.500",
                                                    "5"]
    assert table_cells(text, "   * - ff_hot", after) == ["1.26", "3.00", "12.0", "800", "3.78", "15.1", "1,008",
                                                        "0.400", "5"]
    assert table_cells(text, "   * - Row", after)[1:4] == [
        "wakeup bench log (``dvdd_awake_ua``)", "wakeup bench log (``dvdd_asleep_ua``)",
        "wakeup bench log (``dvdd_stopped_na``)"]
    assert "BIAS_EN falls 0.400 to 0.700 ns after EN" in text
    assert "BIAS_EN, FAST_EN and READY stay below 2.00 mV at every corner" in text
    assert "not from the power report of the flow" in text
    assert "sleep bench" not in text[text.index("Logic supply\n"):text.index("Logic timing and tests")]

    # sources of the sequencer's rows
    assert table_cells(text, "   * - 5")[0] == ("extracted core, schematic match, coupling and divider, and lna_wake "
                                                "as its routed gate netlist on the schematic standard cells, with "
                                                "estimated wire loads")
    assert table_cells(text, "(``logic_reset``)")[-1] == "6"
    assert table_cells(text, "(``logic_slack_slow``)")[-1] == "7"
    assert table_cells(text, "   * - 7") == ["routed lna_wake, wiring extracted by OpenRCX",
                                             "``signoff run signoff/nerveless_lna.toml``, flow bench"]
    assert table_cells(text, "(``ready_margin``)")[1:8] == ["2.60", "2.50", "2.70", "1.90", "**-0.200 missed**",
                                                            "**-0.200 at fs_hot**", "at least 0"]
    assert "1.08 V and 125 C" in text and "1.32 V and -40 C" in text


def copied_root(tmp_path):
    root = tmp_path / "root"
    shutil.copytree(CASES, root)
    return root


def test_wakeup_log_without_the_awake_current_fails(inputs, capsys):
    log = inputs / "run" / "spec" / "wakeup" / "ff_hot" / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("dvdd_awake")))
    status, out = generate(inputs)

    assert status == 1
    assert not out.exists()
    assert "wakeup/ff_hot/run.log: no dvdd_awake_ua" in capsys.readouterr().err


@pytest.mark.parametrize("figure", ["gout_settle_us", "dvdd_stopped_na"])
def test_wakeup_log_without_a_figure_fails(inputs, capsys, figure):
    log = inputs / "run" / "spec" / "wakeup" / "tt" / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith(figure)))
    status, out = generate(inputs)

    assert status == 1
    assert not out.exists()
    assert f"wakeup/tt/run.log: no {figure}" in capsys.readouterr().err


def test_wakeup_settling_other_than_the_later_output_fails(inputs, capsys):
    log = inputs / "run" / "spec" / "wakeup" / "ss_cold" / "run.log"
    log.write_text(log.read_text().replace("settle_us = 1.6\n", "settle_us = 1.3\n", 1))
    status, _ = generate(inputs)

    assert status == 1
    assert "wakeup/ss_cold: settle_us is 1.3, not the later of rfout_settle_us and gout_settle_us (1.6)" \
        in capsys.readouterr().err


@pytest.mark.parametrize("key", ["finish__design__die__area", "finish__design__instance__count__class:fill_cell"])
def test_flow_report_without_a_key_fails(inputs, capsys, key):
    path = inputs / "flow" / "6_report.json"
    report = json.loads(path.read_text())
    del report[key]
    path.write_text(json.dumps(report))
    status, out = generate(inputs)

    assert status == 1
    assert not out.exists()
    assert f"6_report.json: no {key}" in capsys.readouterr().err


@pytest.mark.parametrize("garbled", ['{"finish__design__die__area": ', '{"finish__design__die__area": "10000"}', "[]"])
def test_garbled_flow_report_fails(inputs, capsys, garbled):
    path = inputs / "flow" / "6_report.json"
    if garbled.endswith("}"):
        report = json.loads(path.read_text())
        report.update(json.loads(garbled))
        garbled = json.dumps(report)
    path.write_text(garbled)
    status, _ = generate(inputs)

    assert status == 1
    assert "6_report.json: " in capsys.readouterr().err


def test_missing_flow_report_fails(inputs, capsys):
    (inputs / "flow" / "6_report.json").unlink()
    status, _ = generate(inputs)

    assert status == 1
    assert "6_report.json: no such report (make flow writes it)" in capsys.readouterr().err


def test_rtl_without_the_settle_count_fails(inputs, tmp_path, capsys):
    root = copied_root(tmp_path)
    rtl = root / "rtl" / "lna_wake.sv"
    rtl.write_text(rtl.read_text().replace("    parameter int N_SETTLE = 24\n", ""))
    status, _ = generate(inputs, root)

    assert status == 1
    assert "lna_wake.sv: no parameter N_SETTLE" in capsys.readouterr().err


def test_wake_deck_against_another_charge_count_fails(inputs, capsys):
    for corner in CORNERS:
        deck = inputs / "run" / "spec" / "wake" / corner / "run.sp"
        deck.write_text(deck.read_text().replace("tcharge=3u ", "tcharge=2u "))
    status, _ = generate(inputs)

    assert status == 1
    assert "the wake bench charges for 64 cycles, rtl/lna_wake.sv for N_CHARGE = 96" in capsys.readouterr().err


def test_corner_without_a_logic_supply_fails(inputs, tmp_path, capsys):
    root = copied_root(tmp_path)
    limits = root / "signoff" / "nerveless_lna.limits.toml"
    limits.write_text(limits.read_text().replace("params = {dvdd = 1.26}\n", "", 1))
    status, _ = generate(inputs, root)

    assert status == 1
    assert "corner ff_hot has no dvdd parameter" in capsys.readouterr().err


def test_wake_deck_without_its_charge_time_fails(inputs, capsys):
    deck = inputs / "run" / "spec" / "wake" / "ss_cold" / "run.sp"
    deck.write_text(deck.read_text().replace("tcharge=3u ", ""))
    status, out = generate(inputs)

    assert status == 1
    assert not out.exists()
    assert "ss_cold/run.sp: no .param tcharge or ttone" in capsys.readouterr().err


def test_sleep_log_without_the_ibias_current_fails(inputs, capsys):
    log = inputs / "run" / "spec" / "sleep" / "sf_cold" / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("vdd_ibias")))
    status, _ = generate(inputs)

    assert status == 1
    assert "run.log: no vdd_ibias_na" in capsys.readouterr().err


def test_missing_rating_record_fails(inputs, capsys):
    (inputs / "doc" / "rating.csv").unlink()
    status, out = generate(inputs)

    assert status == 1
    assert not out.exists()
    assert "rating.csv: no such record" in capsys.readouterr().err


def test_rating_record_without_a_column_fails(inputs, capsys):
    path = inputs / "doc" / "rating.csv"
    path.write_text(path.read_text().replace(",limiting_pair,", ",pair,"))
    status, _ = generate(inputs)

    assert status == 1
    assert "rating.csv: no column limiting_pair" in capsys.readouterr().err


def test_failed_rating_point_is_shown_with_its_reason(inputs):
    path = inputs / "doc" / "rating.csv"
    path.write_text(path.read_text().replace("ss_cold,asleep,-13.5,g_vdd,-14,1.48,-12,1.57,",
                                             "ss_cold,asleep,failed: no run folder for -12 dBm,,,,,,"))
    status, out = generate(inputs)
    assert status == 0

    text = out.read_text()
    assert table_cells(text, "   * - ss_cold", "Input power rating")[2:] == [
        "**no value** (failed: no run folder for -12 dBm)", "-"]
    assert "The rating run gave no value asleep at ss_cold." in text


@pytest.mark.parametrize("figures", [",,,", "5.5,5.6,5.7,0.03"])
def test_failed_mismatch_case_is_shown_as_failed(inputs, figures):
    path = inputs / "doc" / "mismatch.csv"
    lines = path.read_text().splitlines()
    lines = [line if not line.startswith("noise_ss_cold,") else
             f"noise_ss_cold,nf_db,300,{figures},dB,,build/mismatch/noise.ss_cold,"
             "failed: signoff sim exit status 1: sample 17 failed" for line in lines]
    path.write_text("\n".join(lines) + "\n")
    status, out = generate(inputs)
    assert status == 0

    rows = table_rows(out.read_text(), "Gain and noise figure")
    assert rows[4] == ["ss_cold", "noise figure at 2.44 GHz", "300",
                       "**failed** (signoff sim exit status 1: sample 17 failed)", "-", "-", "-", "dB",
                       "``build/mismatch/noise.ss_cold``"]
    assert rows[3][3:7] == ["5.00", "0.0200", "4.90", "5.10"]


def test_missing_mismatch_case_fails(inputs, capsys):
    path = inputs / "doc" / "mismatch.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("rf_ss_cold,")))
    status, out = generate(inputs)

    assert status == 1
    assert not out.exists()
    assert "mismatch.csv: no row for case rf_ss_cold" in capsys.readouterr().err


def test_missing_values_file_fails(inputs, capsys):
    (inputs / "run" / "spec" / "values.csv").unlink()
    status, out = generate(inputs)

    assert status == 1
    assert not out.exists()
    assert "values.csv: no such file" in capsys.readouterr().err


def test_missing_corner_of_a_row_fails(inputs, capsys):
    path = inputs / "run" / "spec" / "values.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if line != "gain,sf_cold,13,dB,schematic"))
    status, out = generate(inputs)

    assert status == 1
    assert not out.exists()
    assert "row gain has no value at sf_cold" in capsys.readouterr().err


@pytest.mark.parametrize("garbled", ["1.3.5", "", "nan", "15 dB"])
def test_garbled_number_fails(inputs, capsys, garbled):
    path = inputs / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("gain,ff_hot,17,", f"gain,ff_hot,{garbled},"))
    status, out = generate(inputs)

    assert status == 1
    assert not out.exists()
    assert "values.csv:4" in capsys.readouterr().err


def test_missing_model_figure_fails(inputs, capsys):
    log = inputs / "run" / "spec" / "model" / "ff_hot" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("model_nf_db")))
    status, out = generate(inputs)

    assert status == 1
    assert not out.exists()
    assert "command.log: no model_nf_db" in capsys.readouterr().err


def test_record_without_a_corner_fails(inputs, capsys):
    path = inputs / "doc" / "loopoff.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("fs_hot,")))
    status, _ = generate(inputs)

    assert status == 1
    assert "loopoff.csv: no row for fs_hot" in capsys.readouterr().err


def test_record_with_an_empty_figure_and_no_reason_fails(inputs, capsys):
    path = inputs / "doc" / "padcap.csv"
    path.write_text(path.read_text().replace("ss_cold,100,", "ss_cold,,"))
    status, _ = generate(inputs)

    assert status == 1
    assert "(pad_cap_ff): '' is not a number" in capsys.readouterr().err


def test_run_on_the_schematic_core_is_refused(inputs, capsys):
    netlists = inputs / "run" / "netlists"
    netlists.mkdir()
    (netlists / "lna_core.schematic.spice").write_text("")
    status, _ = generate(inputs)

    assert status == 1
    assert "lna_core was simulated from its schematic" in capsys.readouterr().err


def test_curve_of_a_matched_pad_reads_its_loss(tmp_path):
    shutil.copy(ROOT / "tests" / "cases" / "meas_pad.cir", tmp_path)
    result = subprocess.run(["ngspice", "-b", "meas_pad.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    f, nf = plots.nf_curve(tmp_path)
    assert f.size == 3
    assert np.allclose(nf, 6.0, atol=0.05)


def test_curve_without_a_noise_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.nf_curve(tmp_path)


def run_wakeup_deck(folder, text=None):
    deck = folder / "wakeup.cir"
    deck.write_text(text if text is not None else (CASES / "wakeup.cir").read_text())
    result = subprocess.run(["ngspice", "-b", "wakeup.cir"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "wakeup.raw"


def test_wakeup_traces_start_at_the_rise_of_en(tmp_path):
    time, traces = plots.wakeup_traces(run_wakeup_deck(tmp_path))

    assert time[0] == pytest.approx(-1.1)
    assert plots.rising(time, traces["v(bias_en)"], 0.6) == pytest.approx(0.15, abs=1e-9)
    assert plots.rising(time, traces["v(ready)"], 0.6) == pytest.approx(4.1, abs=1e-9)

    # awake just before EN falls, then asleep to the end of the run
    awake = np.searchsorted(time, 7.9)
    assert traces["v(xdut.nw)"][awake] == pytest.approx(1.2 - 0.33 * 1.2)
    assert traces["v(xdut.rfout)"][awake] == pytest.approx(0.6, abs=1e-3)
    assert traces["v(xdut.xgm.gout)"][awake] == pytest.approx(0.6, abs=0.01)
    assert time[-1] == pytest.approx(12 - 1.1)
    assert traces["v(xdut.nw)"][-1] == pytest.approx(1.2)
    assert traces["v(bias_en)"][-1] == pytest.approx(0)


def test_wakeup_diagram_is_a_small_png(tmp_path):
    raw = run_wakeup_deck(tmp_path)
    out = tmp_path / "wakeup.png"
    assert plots.main(["--only", "wakeup", "--wakeup-raw", str(raw), "--wakeup-out", str(out)]) == 0

    data = out.read_bytes()
    assert data.startswith(b"\x89PNG")
    assert len(data) < 100_000


@pytest.mark.parametrize("node", ["xdut.nw", "xdut.xgm.gout"])
def test_wakeup_raw_without_a_node_fails(tmp_path, capsys, node):
    deck = (CASES / "wakeup.cir").read_text()
    write = next(line for line in deck.splitlines() if line.startswith("write "))
    raw = run_wakeup_deck(tmp_path, deck.replace(write, write.replace(f" {node}", "")))
    with pytest.raises(ValueError, match=rf"no plot holds .*v\({node}\)"):
        plots.wakeup_traces(raw)

    out = tmp_path / "wakeup.png"
    assert plots.main(["--only", "wakeup", "--wakeup-raw", str(raw), "--wakeup-out", str(out)]) == 1
    assert not out.exists()
    assert f"v({node})" in capsys.readouterr().err


def test_wakeup_raw_where_en_stays_low_fails(tmp_path):
    text = (CASES / "wakeup.cir").read_text().replace("pwl(0 0 1u 0 1.2u 1.2 9u 1.2 9.2u 0)", "0")
    with pytest.raises(ValueError, match=r"v\(en\) never switches"):
        plots.wakeup_traces(run_wakeup_deck(tmp_path, text))


def test_missing_wakeup_raw_fails(tmp_path, capsys):
    out = tmp_path / "wakeup.png"
    assert plots.main(["--only", "wakeup", "--wakeup-raw", str(tmp_path / "wakeup.raw"), "--wakeup-out", str(out)]) == 1
    assert not out.exists()
    assert "wakeup.raw: no such raw file" in capsys.readouterr().err


def with_front_end(inputs, tmp_path):
    """The case with the front end's benches in its configuration and their logs in the run."""
    root = copied_root(tmp_path)
    config = root / "signoff" / "nerveless_lna.toml"
    config.write_text(config.read_text() + "".join(
        f'\n[[bench]]\nname = "{bench}"\ndeck = "benches/{bench}.sp"\n' for bench in ("rx_rf", "rx_dc", "rx_wake")))
    for number, corner in enumerate(CORNERS):
        logs = {
            ("rx_rf", "post.log"): f"lna_gain_db = {15 - number}\n",
            ("rx_dc", "run.log"): f"gout_rfout_mv = -0.{number + 1}\nnw_below_vdd_mv = {300 + number}\n"
                                  f"gm_power_uw = {400 + number}\n",
            ("rx_wake", "run.log"): f"rfout_wake_us = 1.{number + 5}\ngout_wake_us = 3.{number + 1}\n",
        }
        for (bench, name), text in logs.items():
            folder = inputs / "run" / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / name).write_text(text)
            if name == "post.log":
                (folder / "run.log").write_text("")
    return root


def test_front_end_from_the_cases(inputs, tmp_path):
    status, out = generate(inputs, with_front_end(inputs, tmp_path))
    assert status == 0
    text = out.read_text()

    after = "Pins of nerveless_rx"
    assert table_cells(text, "   * - VDDG", after)[0] == "supply"
    assert table_cells(text, "   * - tt", after) == ["15.0", "-0.100", "300", "400", "1.50", "3.10", "1"]
    assert table_cells(text, "   * - fs_hot", after) == ["11.0", "-0.500", "304", "404", "1.90", "3.50", "1"]
    assert text.index("Wake-up sequencer\n") < text.index("Receiver front end\n") < text.index("Crossing corners\n") \
        < text.index("Input power rating")

    # the miss of the case's crossing record, with its corner
    after = "Crossing corners"
    assert f"The crossing record of the front end (``{inputs / 'doc' / 'rx_crossings.rst'}``) is written by " \
           "``make rx-crossings``, which runs outside CI. Of its 6 figures, this one misses its limit:" in text
    assert table_rows(text, after) == [
        ["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives", "Row", "Figure", "Limit"],
        ["ss_hot_low", "ss", "1.14", "85", "res wcs, cap wcs, hbt wcs", "``rx_noise_figure``", "7.50 dB", "at most 7"]]
    assert "have no value in the record" not in text


def crossing_record(inputs, old, new):
    path = inputs / "doc" / "rx_crossings.rst"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_front_end_without_crossing_misses(inputs, tmp_path):
    root = with_front_end(inputs, tmp_path)
    crossing_record(inputs, "5 meet their limits, 1 misses its limit", "6 meet their limits, 0 miss their limits")
    crossing_record(inputs, "- ``rx_noise_figure`` at ss_hot_low: 7.5 dB missed (at most 7).\n", "")
    status, out = generate(inputs, root)
    assert status == 0

    text = out.read_text()
    section = text[text.index("Crossing corners\n"):text.index("Input power rating")]
    assert "is written by ``make rx-crossings``, which runs outside CI, and holds no miss." in section
    assert "list-table" not in section


def test_front_end_lists_a_crossing_without_a_value(inputs, tmp_path):
    root = with_front_end(inputs, tmp_path)
    crossing_record(inputs, "and 0 have no value", "and 1 has no value")
    crossing_record(inputs, "(at most 7).\n", "(at most 7).\n- ``rx_s11`` at sf_hot_low: no value. Exit status 2.\n")
    status, out = generate(inputs, root)
    assert status == 0

    text = out.read_text()
    assert "These crossings have no value in the record:\n\n- ``rx_s11`` has no value at sf_hot_low. Exit status 2." \
        in text


@pytest.mark.parametrize("old, new, error", [
    ("7.5 dB missed (at most 7).", "7.5 dB too high.", "is neither a miss nor a missing value"),
    ("7.5 dB missed", "7.5.1 dB missed", "'7.5.1' is not a number"),
    ("at ss_hot_low: 7.5", "at ss_cold: 7.5", "corner ss_cold is not in the corner table"),
    ("1 misses its limit", "2 miss their limits", "1 misses and 0 figures without a value are listed, but 2 and 0"),
    ("Of the 6 figures", "Of the six figures", "no single count of the figures under Results"),
    ("     - Temperature (C)", "     - Temperature", "the corner table's header is not"),
    ("``make rx-crossings``, 2026", "``make crossings``, 2026", "written by make crossings, not make rx-crossings"),
    ("\nCorners\n-------\n", "\nCorner list\n", "no section Corners"),
])
def test_garbled_crossing_record_fails(inputs, tmp_path, capsys, old, new, error):
    root = with_front_end(inputs, tmp_path)
    crossing_record(inputs, old, new)
    status, out = generate(inputs, root)

    assert status == 1
    assert not out.exists()
    message = capsys.readouterr().err
    assert "rx_crossings.rst" in message and error in message


def test_missing_crossing_record_fails(inputs, tmp_path, capsys):
    root = with_front_end(inputs, tmp_path)
    (inputs / "doc" / "rx_crossings.rst").unlink()
    status, _ = generate(inputs, root)

    assert status == 1
    assert "rx_crossings.rst: no such record (make rx-crossings writes it)" in capsys.readouterr().err


def test_front_end_log_without_a_figure_fails(inputs, tmp_path, capsys):
    root = with_front_end(inputs, tmp_path)
    (inputs / "run" / "spec" / "rx_wake" / "sf_cold" / "run.log").write_text("rfout_wake_us = 1.8\n")
    status, out = generate(inputs, root)

    assert status == 1
    assert not out.exists()
    assert "rx_wake/sf_cold/run.log: no gout_wake_us" in capsys.readouterr().err


def test_no_front_end_section_without_its_benches(inputs):
    status, out = generate(inputs)
    assert status == 0
    assert "Receiver front end" not in out.read_text()
