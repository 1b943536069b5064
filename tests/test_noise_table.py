# ==============================================================================
# test_noise_table.py : datasheet noise table from noise bench runs
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

import noise_table  # noqa: E402
import results  # noqa: E402

CASE = ROOT / "tests" / "cases" / "noise_table"
SHEET = "6 Noise\n=======\n\n.. noise: begin\nold table\n.. noise: end\n\nafter\n"


def cell_after(lines, label, column):
    start = lines.index(f"   * - {label}")
    return lines[start + 1 + column].removeprefix("     - ")


def test_figures_by_corner_and_failed_corner(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(SHEET)
    status = noise_table.main([f"tt={CASE / 'tt'}", f"ss_hot={CASE / 'ss_hot'}",
                               "--datasheet", str(sheet), "--run", "the demo run"])
    text = sheet.read_text()
    lines = text.splitlines()
    assert status == 1
    assert "old table" not in text and text.endswith(".. noise: end\n\nafter\n")
    assert "from the demo run, on the schematic" in text
    assert cell_after(lines, "figure", 0) == "tt" and cell_after(lines, "figure", 1) == "ss_hot"
    assert cell_after(lines, "output noise, fc +-0.1 MHz (uV rms)", 0) == "226"
    assert cell_after(lines, "input-referred noise, fc +-0.1 MHz (uV rms)", 0) == "232.8"
    assert cell_after(lines, "dynamic range, tone against channel noise (dB)", 0) == "49.7"
    assert cell_after(lines, "dynamic range, tone against channel noise (dB)", 1) == "no value"
    assert "printed no figures at ss_hot" in text


def test_corners_in_either_order():
    first = noise_table.table({"tt": noise_table.read_corner(CASE / "tt", "tt"),
                               "ss_hot": noise_table.read_corner(CASE / "ss_hot", "ss_hot")}, "a run")
    second = noise_table.table({"ss_hot": noise_table.read_corner(CASE / "ss_hot", "ss_hot"),
                                "tt": noise_table.read_corner(CASE / "tt", "tt")}, "a run")
    assert cell_after(first.splitlines(), "trim code", 0) == "16"
    assert cell_after(second.splitlines(), "trim code", 1) == "16"
    assert cell_after(second.splitlines(), "trim code", 0) == "no value"


def test_figures_read_under_another_corner_name_are_not_taken():
    values, source = noise_table.read_corner(CASE / "tt", "ff_cold")
    assert values is None and source == "schematic"


@pytest.mark.parametrize("argument", ["tt", "=x", "tt="])
def test_garbled_run_argument_fails(argument, capsys):
    assert noise_table.main([argument]) == 1
    assert "CORNER=FOLDER" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        noise_table.read_corner(tmp_path / "absent", "tt")


def test_sheet_without_markers_fails(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("6 Noise\n=======\n")
    assert noise_table.main([f"tt={CASE / 'tt'}", "--datasheet", str(sheet), "--run", "r"]) == 1
    assert sheet.read_text() == "6 Noise\n=======\n"
