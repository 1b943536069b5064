# ==============================================================================
# test_model_records.py : model records, parameter sets and document
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_records"
sys.path.insert(0, str(ROOT / "design"))

import model_records as records  # noqa: E402
import results  # noqa: E402
import run_model  # noqa: E402
from measure import MeasureError  # noqa: E402

IDEAL = {
    "gu": 376.52e-6, "gain": 1e6, "vlim": 0.25, "tint": 0.0,
    "kd": 0.0760, "rd": 0.838, "td": 0.0, "ri": 0.95, "ti": 0.0, "rf": 0.95, "tf": 0.0,
    "rs": 0.95, "ts": 0.0, "cint": 29.0e-12, "ccm": 2.0e-12, "ckick": 0.6e-12,
}


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------

def test_model_set_reads_code_and_instance():
    code, values, figures = records.model_set(CASES / "mbench", "tt")
    assert code == 16
    assert values["gu"] == pytest.approx(376.552213e-6, rel=1e-9)
    assert values["gain"] == pytest.approx(1455.74631)
    assert values["gx3"] == pytest.approx(5.06239374e-7)
    assert figures["model_fc_mhz"] == pytest.approx(1.98843)


def test_model_set_missing_or_short_fails():
    with pytest.raises(records.RecordError, match="no model bench output"):
        records.model_set(CASES / "mbench", "ff_cold")
    with pytest.raises(records.RecordError, match="sets no gx3"):
        records.model_set(CASES / "mbench", "ss_hot")


@pytest.mark.parametrize("text, match", [
    ("* no instance\n", "0 denflf_model instances"),
    ("xdut inp inn outp outn denflf_model gu=1\nxdut inp inn outp outn 0 denflf_model gu=1\n", "2 denflf_model"),
    ("xdut inp inn outp outn 0 denflf_model gu\n", "not NAME=VALUE"),
])
def test_instance_values_garbled_fails(text, match):
    with pytest.raises(records.RecordError, match=match):
        records.instance_values(text)


def test_instance_values_bad_number_fails():
    line = " ".join(f"{name}=1" for name in records.PARAMETERS).replace("gain=1", "gain=1e3x")
    with pytest.raises(MeasureError, match="not a number"):
        records.instance_values(f"xdut inp inn outp outn 0 denflf_model {line}\n")


def test_limit_set_known_answer():
    ratio, vlim = records.limit_set(CASES / "integrator", "tt", 16)
    assert ratio == pytest.approx(0.970965)
    assert records.p.tanh_gain_ratio(0.1, vlim) == pytest.approx(ratio, abs=1e-6)
    assert vlim == pytest.approx(0.2877, rel=2e-3)


def test_limit_set_other_code_or_missing_fails():
    with pytest.raises(records.RecordError, match="ran at code 16, the model at 29"):
        records.limit_set(CASES / "integrator", "ss_hot", 29)
    with pytest.raises(records.RecordError, match="no integrator bench output"):
        records.limit_set(CASES / "integrator", "ss_cold", 29)


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def test_mismatch_sigmas_known_answer():
    sigma_gm, sigma_cap, sigma_f0 = records.mismatch_sigmas()
    assert sigma_f0 == pytest.approx(1.17598 / 8 / 100 / 1.6926, rel=1e-6)
    assert sigma_cap == pytest.approx(0.01 / 48.7 / math.sqrt(8), rel=1e-9)
    assert sigma_gm == pytest.approx(math.sqrt(2) * sigma_f0, rel=1e-2)


def test_small_ratios_from_the_model_netlist():
    ratios = records.small_ratios()
    assert set(ratios) == {"gin", "gf2", "gf3", "gc2", "gc3", "gs1", "gs2", "gs3", "g0"}
    assert ratios["gin"] == pytest.approx(0.0665)
    assert ratios["gs3"] == pytest.approx(0.66991)


def test_mismatch_factors_default_to_the_plain_model(tmp_path):
    plain = run_model.figures(run_model.simulate(IDEAL, tmp_path / "plain"))
    ones = {f"m{name}": 1.0 for name in records.small_ratios()}
    ones |= {f"{name}{index}": 1.0 for name in ("ma", "mb", "md", "mcb", "mcl") for index in (1, 2, 3)}
    same = run_model.figures(run_model.simulate(IDEAL | ones, tmp_path / "ones"))
    assert same == plain


def test_mismatch_factor_moves_its_own_biquad(tmp_path):
    plain = run_model.figures(run_model.simulate(IDEAL, tmp_path / "plain"))
    moved = run_model.figures(run_model.simulate(IDEAL | {"ma2": 1.01}, tmp_path / "moved"))
    assert moved["f0_2_mhz"] / plain["f0_2_mhz"] == pytest.approx(1.005, rel=1e-3)
    wider = run_model.figures(run_model.simulate(IDEAL | {"mcl3": 1.02}, tmp_path / "wider"))
    assert wider["f0_3_mhz"] / plain["f0_3_mhz"] == pytest.approx(1 / math.sqrt(1.02), rel=1e-3)


# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------

def test_tone_small_and_large(tmp_path):
    small = records.tone_run(IDEAL, 25, tmp_path / "small")
    large = records.tone_run(IDEAL | {"vlim": 0.1}, 400, tmp_path / "large")
    assert small["thd_db"] < -60
    assert small["out_mvpp"] == pytest.approx(25 * 10 ** (small["gain_db"] / 20), rel=0.02)
    assert large["thd_db"] > small["thd_db"] + 20
    assert large["gain_db"] < small["gain_db"] - 1


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def test_failed_record_is_written(tmp_path):
    document = tmp_path / "records.rst"
    document.write_text("head\n.. thd: begin\nold\n.. thd: end\ntail\n")
    record = {"run": "a run", "parameters": "a set", "cpu_s": 2.0, "error": "ngspice failed"}
    records.write_section("thd", record, document)
    text = document.read_text()
    assert "The run failed: ngspice failed" in text and "old" not in text and text.endswith("tail\n")


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "records.rst"
    document.write_text("head\n")
    with pytest.raises(results.ResultsError):
        records.write_section("thd", {"run": "a", "parameters": "b", "cpu_s": 0.0, "error": "x"}, document)
