# ==============================================================================
# test_results.py : README results tables from a signoff run
# ==============================================================================

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

import results  # noqa: E402

CASE = ROOT / "tests" / "cases" / "results"


def demo_run(folder=CASE / "run"):
    return results.read_run(folder, config=CASE / "demo.toml")


def row_of(lines, name):
    return next(line for line in lines if line.startswith(f"| {name} |")).strip("| ").split(" | ")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_rows_by_corner_with_limits_sources_and_status():
    lines = results.row_table(demo_run())
    assert lines[0] == "| row | limit | tt | ss_hot | from | status |"
    assert row_of(lines, "ripple") == ["ripple", "at most 1 dB", "0.45", "0.8", "extracted layout, schematic", "met"]
    assert row_of(lines, "fc_error") == ["fc_error", "-3 to 3 %", "-0.64", "-3.5", "schematic", "missed, pending"]
    assert row_of(lines, "own_gain")[-1] == "no value"
    assert row_of(lines, "own_gain")[1] == "at least 60 dB"
    assert row_of(lines, "ripple_stretch")[-1] == "missed (stretch)"


def test_bench_figures_and_failed_sample():
    run = demo_run()
    assert run["figures"][("ac", "tt", "trim_code")] == 16
    assert run["figures"][("ac", "ss_hot", "trim_code")] == 28
    figures = results.figure_table([run])
    assert row_of(figures, "ac")[:4] == ["ac", "trim code", "16", "28"]
    mismatch = results.mismatch_table([run])
    assert mismatch[0] == "| figure | 1 | 2 |"
    assert row_of(mismatch, "ripple (dB)") == ["ripple (dB)", "0.7", "no value"]


def test_readme_section_replaced(tmp_path):
    readme = tmp_path / "readme.md"
    shutil.copy(CASE / "readme.md", readme)
    text = results.replace_section(readme.read_text(), "new table")
    assert "old table" not in text
    assert "<!-- results: begin -->\nnew table\n<!-- results: end -->" in text
    assert text.startswith("# demo") and text.rstrip().endswith("## Use")


def test_margin_inside_and_outside_each_bound():
    assert results.margin({"name": "low", "max": 1.0}, 0.8) == pytest.approx(0.2)
    assert results.margin({"name": "low", "max": 1.0}, 1.3) == pytest.approx(-0.3)
    assert results.margin({"name": "high", "min": 60}, 57.5) == pytest.approx(-2.5)
    assert results.margin({"name": "both", "min": -3, "max": 3}, -2.5) == pytest.approx(0.5)
    assert results.margin({"name": "both", "min": -3, "max": 3}, 2.0) == pytest.approx(1.0)


def test_worst_margin_in_both_orders():
    spec = {"name": "fc_error", "min": -3, "max": 3}
    cells = {"tt": {"value": -0.64}, "ss_hot": {"value": -3.5}}
    assert results.worst_margin(spec, cells) == ("ss_hot", pytest.approx(-0.5))
    swapped = {"tt": {"value": -3.5}, "ss_hot": {"value": -0.64}}
    assert results.worst_margin(spec, swapped) == ("tt", pytest.approx(-0.5))
    assert results.worst_margin(spec, {}) is None


def test_datasheet_rows_with_worst_margin(tmp_path):
    lines = results.sheet_table(demo_run())
    text = "\n".join(lines)
    assert lines[0] == ".. list-table::"
    assert "   * - fc_error\n     - -3 to 3 %\n     - -0.64\n     - -3.5\n     - -0.5 (ss_hot)" in text
    assert "   * - ripple\n     - at most 1 dB\n     - 0.45\n     - 0.8\n     - 0.2 (ss_hot)" in text
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"Sheet\n=====\n\n{results.SHEET_BEGIN}\nold\n{results.SHEET_END}\n\nEnd\n")
    assert results.main([str(CASE / "run"), "--run", "a test", "--datasheet", str(sheet)]) == 1
    text = results.replace_section(sheet.read_text(), "\n" + results.sheet([demo_run()], "a test"),
                                   results.SHEET_BEGIN, results.SHEET_END)
    assert "old" not in text and "from a test." in text and text.rstrip().endswith("End")


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_row_without_bound_fails():
    with pytest.raises(results.ResultsError, match="no bound"):
        results.margin({"name": "loose"}, 1.0)


def test_missing_report_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_run(tmp_path, config=CASE / "demo.toml")
    assert results.main([str(tmp_path), "--run", "a test"]) == 1


def test_garbled_value_fails(tmp_path):
    shutil.copytree(CASE / "run", tmp_path / "run")
    values = tmp_path / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("-0.64", "-0.64dB"))
    with pytest.raises(results.ResultsError, match="not a number"):
        demo_run(tmp_path / "run")


def test_report_without_spec_fails(tmp_path):
    shutil.copytree(CASE / "run", tmp_path / "run")
    (tmp_path / "run" / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {}}))
    with pytest.raises(results.ResultsError, match="spec check"):
        demo_run(tmp_path / "run")


def test_datasheet_without_markers_fails():
    with pytest.raises(results.ResultsError):
        results.replace_section("Sheet\n=====\n", "table", results.SHEET_BEGIN, results.SHEET_END)


def test_readme_without_markers_fails():
    with pytest.raises(results.ResultsError):
        results.replace_section("# demo\n\nno markers\n", "table")
    with pytest.raises(results.ResultsError):
        results.replace_section(f"{results.END}\n{results.BEGIN}\n", "table")
