# ==============================================================================
# test_model_run.py : behavioural model against known trends
# ==============================================================================

import math
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import run_model as r  # noqa: E402
import family  # noqa: E402
from parameters import MeasureError  # noqa: E402

# ideal transconductors at the design point, no loss and no lag
IDEAL = {
    "gu": 376.52e-6, "gain": 1e6, "vlim": 0.25, "tint": 0.0,
    "kd": 0.0760, "rd": 0.838, "td": 0.0, "ri": 0.95, "ti": 0.0, "rf": 0.95, "tf": 0.0,
    "rs": 0.95, "ts": 0.0, "cint": 29.0e-12, "ccm": 2.0e-12, "ckick": 0.6e-12,
}


def run(tmp_path, name, **changes):
    return r.figures(r.simulate({**IDEAL, **changes}, tmp_path / name))


def test_ideal_model_centres_on_gm_over_c(tmp_path):
    found = run(tmp_path, "ideal")
    lowpass = IDEAL["cint"] + IDEAL["ccm"] / 2
    bandpass = lowpass + IDEAL["ckick"] / 2
    f0 = IDEAL["gu"] / (2 * math.pi * math.sqrt(lowpass * bandpass))
    assert found["f0_2_mhz"] * 1e6 == pytest.approx(f0, rel=1e-3)
    assert found["q0_2"] == pytest.approx(15.7, rel=0.03)


def test_fc_follows_the_gm_scale(tmp_path):
    low = run(tmp_path, "low")["fc_mhz"]
    high = run(tmp_path, "high", gu=1.02 * IDEAL["gu"])["fc_mhz"]
    assert high / low == pytest.approx(1.02, rel=5e-4)


def test_integrator_lag_raises_q0_and_loss_lowers_it(tmp_path):
    ideal = run(tmp_path, "ideal")["q0_2"]
    assert run(tmp_path, "lag", tint=4e-10)["q0_2"] > 1.05 * ideal
    assert run(tmp_path, "loss", gain=300.0)["q0_2"] < 0.95 * ideal


def test_biquads_alone_take_their_own_loads(tmp_path):
    damping = IDEAL["kd"] * IDEAL["rd"]
    found = r.biquads({**IDEAL, "gx1": damping * IDEAL["gu"], "cx3": 0.1 * IDEAL["cint"]}, tmp_path / "alone")
    assert found["biquad_q0_2"] == pytest.approx(1 / damping, rel=0.01)
    assert found["biquad_q0_1"] == pytest.approx(0.5 / damping, rel=0.01)
    assert found["biquad_f0_3_mhz"] < 0.98 * found["biquad_f0_2_mhz"]
    assert found["biquad_f0_1_mhz"] == pytest.approx(found["biquad_f0_2_mhz"], rel=1e-3)


def test_biquads_fail_on_a_broken_deck(tmp_path):
    with pytest.raises(MeasureError, match="ngspice failed"):
        r.biquads({**IDEAL, "gu": -1.0}, tmp_path / "broken")


def test_overrides_reject_unknown_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="not a model parameter"):
        r.overrides(["gmu=1"], dict(IDEAL))
    with pytest.raises(MeasureError, match="not a number"):
        r.overrides(["gain=1e3x"], dict(IDEAL))


def test_missing_bench_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="no integrator output"):
        r.bench_text([tmp_path], "integrator", "tt")


# ------------------------------------------------------------------------------
# Parameter set from bench output
# ------------------------------------------------------------------------------

def test_parameter_set_from_bench_folders():
    values = r.parameter_set([CASES / "model_blocks"], 8)
    assert values["gu"] == pytest.approx((300e-6 * 400e-6) ** 0.5)
    assert values["cint"] == pytest.approx(400e-6 / (2 * math.pi * 2e6) - r.CCM / 2, rel=2e-3)
    assert values["gain"] == pytest.approx(1000.0)
    assert values["tint"] == pytest.approx(math.tan(math.atan(1e-3) + 5e-3) / (2 * math.pi * r.p.F0))
    assert values["rd"] == pytest.approx(0.95276)
    assert 0.25 < values["vlim"] < 0.35


def test_parameter_set_needs_every_bench(tmp_path):
    shutil.copytree(CASES / "model_blocks", tmp_path / "blocks")
    (tmp_path / "blocks" / "spec" / "family" / "tt" / "command.log").unlink()
    with pytest.raises(MeasureError, match="no family output"):
        r.parameter_set([tmp_path / "blocks"], 8)


def test_model_netlist_carries_the_circuit_ratios():
    placed = family.netlist_ratios()
    deck = (ROOT / "model" / "denflf_model.sp").read_text()
    for name, k in placed.items():
        if name == "xd":
            assert re.search(rf"\.subckt model_biquad .*\bkd={k:.4f}\b", deck), name
        else:
            assert re.search(rf"(?m)^n{name[1:]} .* gm={{{k:.5f}\*", deck), name
