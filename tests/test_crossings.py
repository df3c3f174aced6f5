import shutil
from pathlib import Path

import pytest

from lna import crossings

CASES = Path(__file__).resolve().parent / "cases" / "crossings"


@pytest.fixture
def runs(tmp_path):
    """The case runs laid out as make crossings leaves them (spec/ folders are ignored by git)."""
    folder = tmp_path / "runs"
    folder.mkdir()
    for source in sorted((CASES / "runs").iterdir()):
        bench, corner, kind = source.name.split(".", 2)
        if kind in ("table.md", "values.csv"):
            target = folder / f"{bench}.{corner}" / "spec" / kind
            target.parent.mkdir(parents=True, exist_ok=True)
        else:
            target = folder / source.name
        shutil.copy(source, target)
    return folder


def write(runs, tmp_path, benches, corners):
    out = tmp_path / "crossings.rst"
    status = crossings.main(["crossings.toml", "--root", str(CASES), "--runs", str(runs), "--out", str(out),
                             "--benches", benches, "--corners", corners, "--date", "2000-01-02"])
    return status, out.read_text()


def table_cells(text, label):
    lines = text.splitlines()
    start = next(n for n, line in enumerate(lines) if line.startswith("   * - ") and label in line)
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def test_document_marks_misses_and_missing_values(runs, tmp_path):
    status, text = write(runs, tmp_path, "rf dcout loop", "hot cold")

    assert status == 1
    first = text.splitlines()[0]
    assert "lna/crossings.py" in first and "make crossings" in first and "2000-01-02" in first

    assert table_cells(text, "``gain``") == ["at least 8", "dB", "12.1 met", "15.3 met"]
    assert table_cells(text, "``s11``") == ["at most -6", "dB", "**-5.2 missed**", "-12.4 met"]
    assert table_cells(text, "``loop_phase_margin``") == ["at least 55", "deg", "85.7 met", "**no value**"]
    # the dcout run at hot never started, the one at cold left no exit status
    assert table_cells(text, "``dc_error``") == ["at most 15", "mV", "**no value**", "1.9 met"]
    assert r"\|Vout - VDD/2\|" in text

    assert "- ``s11`` at hot: -5.2 dB missed (at most -6)." in text
    assert "- ``loop_phase_margin`` at cold: no value. 1 of 1 runs gave no value" in text
    assert "- ``dc_error`` at hot: no value. Exit status 2: SIGNOFF ERROR: there is no bench dcout." in text
    assert "The dcout run at cold crashed. The run left no exit status." in text
    assert "The loop run at cold crashed" not in text
    assert "Of the 8 figures, 5 meet their limits, 1 misses its limit and 2 have no value." in text


def test_rows_of_named_corners_and_mismatch_are_left_out(runs, tmp_path):
    _, text = write(runs, tmp_path, "rf dcout", "cold")

    results = text.split("Rows left out")[0]
    assert "s11_stretch" not in results and "dc_sigma" not in results
    assert "- ``s11_stretch``: stated at tt only (stretch goal stated at the typical corner)." in text
    assert "- ``dc_sigma``: a mismatch row of 30 samples" in text
    assert "power" not in text


def test_a_miss_alone_writes_the_record_and_passes(runs, tmp_path):
    status, text = write(runs, tmp_path, "rf", "hot")

    assert status == 0
    assert "**-5.2 missed**" in text


def test_every_row_met(runs, tmp_path):
    status, text = write(runs, tmp_path, "rf", "cold")

    assert status == 0
    assert "Misses and missing values" not in text
    assert "Netlists, as signoff sim named them: Schematic of lna\\_match, lna\\_coupling, lna\\_divider." in text


def test_unknown_corner_is_refused(runs, tmp_path):
    out = tmp_path / "crossings.rst"
    status = crossings.main(["crossings.toml", "--root", str(CASES), "--runs", str(runs), "--out", str(out),
                             "--benches", "rf", "--corners", "warm"])

    assert status == 1
    assert not out.exists()


def test_table_reads_escaped_bars(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                     "|---|---|---|---|---|---|---|---|\n"
                     r"| \|Vout\| | at most 15 | 1.5 | mV | tt | 1.5 | 1.5 | met on the schematic |" "\n")

    assert crossings.read_table(table) == {"|Vout|": "met on the schematic"}


def test_title_names_the_record(runs, tmp_path):
    out = tmp_path / "cases.rst"
    status = crossings.main(["crossings.toml", "--root", str(CASES), "--runs", str(runs), "--out", str(out),
                             "--benches", "rf", "--corners", "cold", "--date", "2000-01-02",
                             "--title", "Wake-up cases", "--command", "make wakeup-cases"])

    assert status == 0
    text = out.read_text()
    assert text.splitlines()[3:5] == ["Wake-up cases", "============="]
    assert "Corner crossings" not in text
    assert "``make wakeup-cases``" in text


def test_pairs_leave_the_other_cells_not_run(runs, tmp_path):
    out = tmp_path / "cases.rst"
    status = crossings.main(["crossings.toml", "--root", str(CASES), "--runs", str(runs), "--out", str(out),
                             "--benches", "rf loop", "--corners", "hot cold", "--pairs", "rf:cold loop:hot",
                             "--date", "2000-01-02"])

    text = out.read_text()
    assert status == 0
    assert table_cells(text, "``gain``") == ["at least 8", "dB", "not run", "15.3 met"]
    assert table_cells(text, "``loop_phase_margin``") == ["at least 55", "deg", "85.7 met", "not run"]
    assert "a cell marked not run was left out of the runs" in text
    assert "Misses and missing values" not in text


def test_pair_outside_the_lists_is_refused(runs, tmp_path):
    out = tmp_path / "cases.rst"
    status = crossings.main(["crossings.toml", "--root", str(CASES), "--runs", str(runs), "--out", str(out),
                             "--benches", "rf", "--corners", "cold", "--pairs", "rf:hot"])

    assert status == 1
    assert not out.exists()
