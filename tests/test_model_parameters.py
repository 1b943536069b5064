# ==============================================================================
# test_model_parameters.py : model parameter extraction known answers
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import parameters as p  # noqa: E402
from parameters import MeasureError  # noqa: E402

UNITGM = {"gm_code0_uav": 300.0, "gm_code16_uav": 400.0, "gm_code31_uav": 500.0}


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def test_read_figures_takes_name_value_lines():
    text = "integrator tt: trim_code=16\ntrim_code = 16\ndc_gain_db = 63.2617\nrow x, met\n"
    assert p.read_figures(text, ["dc_gain_db"]) == {"trim_code": 16.0, "dc_gain_db": 63.2617}


def test_read_figures_rejects_garbled_value():
    with pytest.raises(MeasureError, match="gm_code16_uav"):
        p.read_figures((CASES / "unitgm_garbled.txt").read_text())


def test_read_figures_rejects_missing_figure():
    with pytest.raises(MeasureError, match="phase_error_mrad"):
        p.read_figures("dc_gain_db = 63\n", ["dc_gain_db", "phase_error_mrad"])


def test_read_figures_rejects_nan():
    with pytest.raises(MeasureError):
        p.read_figures("dc_gain_db = nan\n")


# ------------------------------------------------------------------------------
# Gm scale and node capacitance
# ------------------------------------------------------------------------------

def test_unit_gm_is_geometric_between_codes():
    assert p.unit_gm(UNITGM, 16) == pytest.approx(400e-6)
    assert p.unit_gm(UNITGM, 8) == pytest.approx(math.sqrt(300e-6 * 400e-6))
    assert p.unit_gm(UNITGM, 31) == pytest.approx(500e-6)
    assert p.unit_gm(UNITGM, 20) == pytest.approx(400e-6 * 1.25 ** (4 / 15))


def test_unit_gm_rejects_falling_codes():
    with pytest.raises(MeasureError, match="rise"):
        p.unit_gm({**UNITGM, "gm_code0_uav": 450.0}, 10)
    with pytest.raises(MeasureError, match="rise"):
        p.unit_gm({**UNITGM, "gm_code31_uav": 350.0}, 10)


def test_unit_gm_rejects_missing_point_and_bad_code():
    with pytest.raises(MeasureError, match="gm_code31_uav"):
        p.unit_gm({"gm_code0_uav": 300.0, "gm_code16_uav": 400.0}, 5)
    with pytest.raises(MeasureError, match="outside"):
        p.unit_gm(UNITGM, 32)


def test_unity_frequency_of_ideal_integrator():
    freq = np.logspace(5, 7, 201)
    h = 2.1e6 / (1j * freq) / (1 + 1j * freq / 300e6)
    assert p.unity_frequency(freq, h) == pytest.approx(2.1e6, rel=1e-3)


def test_unity_frequency_needs_a_crossing():
    freq = np.logspace(5, 6, 11)
    with pytest.raises(MeasureError, match="never"):
        p.unity_frequency(freq, 2e7 / (1j * freq))


def test_unity_frequency_rejects_short_data():
    with pytest.raises(MeasureError):
        p.unity_frequency([1e6, 2e6], [2.0, 0.5])


def test_node_capacitance_takes_off_half_the_grounded():
    total = 376.52e-6 / (2 * math.pi * 2e6)
    assert p.node_capacitance(376.52e-6, 2e6, 2e-12) == pytest.approx(total - 1e-12)


def test_node_capacitance_rejects_too_much_grounded():
    with pytest.raises(MeasureError):
        p.node_capacitance(376.52e-6, 2e6, 80e-12)


def test_cap_cmim_area_and_edge():
    assert p.cap_cmim(48.7, 48.7) == pytest.approx(1.5e-15 * 48.7**2 + 40e-18 * 4 * 48.7)


# ------------------------------------------------------------------------------
# Loss and excess phase
# ------------------------------------------------------------------------------

def test_lag_time_constant_known_answer():
    assert p.lag_time_constant(10.0, 2e6) == pytest.approx(math.tan(0.01) / (2 * math.pi * 2e6))


def test_lag_time_constant_rejects_lead():
    with pytest.raises(MeasureError):
        p.lag_time_constant(-1.0)


def test_integrator_loss_lag_adds_the_finite_gain_lead():
    gain, tau = p.integrator_loss_lag(60.0, -5.0, 2e6)
    assert gain == pytest.approx(1000.0)
    assert tau == pytest.approx(math.tan(math.atan(1e-3) + 5e-3) / (2 * math.pi * 2e6))


def test_integrator_loss_lag_rejects_a_lead_beyond_the_gain():
    with pytest.raises(MeasureError):
        p.integrator_loss_lag(60.0, 5.0)


def test_integrator_loss_lag_rejects_no_gain():
    with pytest.raises(MeasureError):
        p.integrator_loss_lag(-3.0, -5.0)


def test_family_parameters_from_bench_output():
    figures = p.read_figures((CASES / "model_blocks" / "spec" / "family" / "tt" / "command.log").read_text())
    members = [member for group in p.FAMILIES.values() for member in group]
    placed = {member: 0.1 for member in members}
    design = {member: 0.095 for member in members}
    found = p.family_parameters(figures, placed, design, f=2e6)

    ratio, tau = found["feedback"]
    assert ratio == pytest.approx(0.95 * (0.999973 + 1.00011) / 2)
    assert tau == pytest.approx(math.tan((8.74625 + 10.0867) / 2e3) / (2 * math.pi * 2e6))
    assert found["damping"][0] == pytest.approx(0.95 * 0.95276)


def test_family_parameters_rejects_missing_member():
    figures = p.read_figures((CASES / "model_blocks" / "spec" / "family" / "tt" / "command.log").read_text())
    del figures["gf3_lag_mrad"]
    members = [member for group in p.FAMILIES.values() for member in group]
    with pytest.raises(MeasureError, match="gf3_lag_mrad"):
        p.family_parameters(figures, {m: 0.1 for m in members}, {m: 0.1 for m in members})


def test_limit_voltage_round_trip():
    ratio = p.tanh_gain_ratio(0.1, 0.3)
    assert ratio == pytest.approx(1 - (0.1 / 0.3) ** 2 / 4, rel=2e-3)
    assert p.limit_voltage(ratio, 0.1) == pytest.approx(0.3, rel=1e-4)


def test_limit_voltage_rejects_expansion_and_collapse():
    with pytest.raises(MeasureError):
        p.limit_voltage(1.02, 0.1)
    with pytest.raises(MeasureError):
        p.limit_voltage(0.2, 0.1)
