# ==============================================================================
# test_model_bench.py : model bench measurements and trim known answers
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import filter as bench  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

p = model.p
FREQ = np.linspace(1.8e6, 2.2e6, 9)


def admittance(g, c, freq=FREQ):
    return g + 2j * math.pi * freq * c


# ------------------------------------------------------------------------------
# Node load
# ------------------------------------------------------------------------------

def test_node_load_of_a_floating_rc():
    y = admittance(2e-6, 150e-15)
    capacitance, conductance = p.node_load(FREQ, y, -y, 2e6)
    assert capacitance == pytest.approx(150e-15)
    assert conductance == pytest.approx(2e-6)


def test_node_load_counts_grounded_loads_half():
    y = admittance(1e-6, 100e-15)
    capacitance, conductance = p.node_load(FREQ, 0.5 * y, -0.5 * y, 2e6)
    assert capacitance == pytest.approx(50e-15)
    assert conductance == pytest.approx(0.5e-6)


def test_node_load_keeps_the_sign_of_the_currents():
    y = admittance(2e-6, 150e-15)
    capacitance, conductance = p.node_load(FREQ, -y, y, 2e6)
    assert capacitance == pytest.approx(-150e-15)
    assert conductance == pytest.approx(-2e-6)


def test_node_load_takes_unequal_sides_as_their_mean():
    capacitance, _ = p.node_load(FREQ, admittance(0, 120e-15), -admittance(0, 80e-15), 2e6)
    assert capacitance == pytest.approx(100e-15)
    capacitance, _ = p.node_load(FREQ, admittance(0, 80e-15), -admittance(0, 120e-15), 2e6)
    assert capacitance == pytest.approx(100e-15)


def test_node_load_rejects_bad_input():
    y = admittance(2e-6, 150e-15)
    with pytest.raises(MeasureError, match="outside"):
        p.node_load(FREQ, y, -y, 3e6)
    with pytest.raises(MeasureError, match="complex"):
        p.node_load(FREQ, y.real, -y.real, 2e6)
    with pytest.raises(MeasureError, match="shape"):
        p.node_load(FREQ, y[:-1], -y[:-1], 2e6)
    with pytest.raises(MeasureError, match="non-finite"):
        p.node_load(FREQ, np.where(FREQ > 2e6, np.nan, y), -y, 2e6)


def test_magnitude_at_interpolates_and_rejects_outside():
    h = (1 + 1j) * np.array([1.0, 2.0, 4.0])
    assert measure.magnitude_at([1e6, 2e6, 4e6], h, 2e6) == pytest.approx(2 * math.sqrt(2))
    with pytest.raises(MeasureError, match="outside"):
        measure.magnitude_at([1e6, 2e6, 4e6], h, 5e6)


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def test_pair_index_needs_both_nodes_of_one_pair():
    assert model.pair_index(("v2n", "v2p")) == 2
    assert model.pair_index(("v1p", "v2n")) is None
    assert model.pair_index(("v1p", "v1p")) is None
    assert model.pair_index(("inp", "inn")) is None
    assert model.pair_index(("l1p", "l1n")) is None


def test_bp_members_of_the_top_level():
    found = {(name, kind, index) for name, kind, index, _, _ in model.bp_members()}
    assert ("xgin", "output", 1) in found
    assert ("xgf2", "input", 2) in found
    assert ("xgs3", "input", 3) in found
    assert ("xsl1", "slicer", 1) in found
    assert not any(name in ("xg0", "xgs1") and kind == "output" for name, kind, _ in found)


def test_bp_members_carry_the_degeneration():
    options = {(name, kind): text for name, kind, _, _, text in model.bp_members()}
    assert options[("xgs3", "input")].endswith(" x=1.0")
    assert options[("xgc2", "input")].startswith("k=") and "x=" not in options[("xgc2", "input")]


# ------------------------------------------------------------------------------
# Parameter set
# ------------------------------------------------------------------------------

def block_figures():
    figures = p.read_figures((CASES / "model_blocks" / "spec" / "family" / "tt" / "command.log").read_text())
    return {
        "family": figures | {"unit_gm_uav": 400.0},
        "f_unity": 2e6,
        "integrator": {"dc_gain_db": 60.0, "phase_error_mrad": -5.0},
        "loads": {1: (300e-15, 1e-6, ["xd", "xgin"]), 2: (200e-15, 0.5e-6, ["xd"]), 3: (100e-15, 0.0, ["xd"])},
    }


def test_parameter_set_takes_gm_and_capacitance_at_one_code():
    values = model.parameter_set(block_figures())
    assert values["gu"] == pytest.approx(400e-6)
    assert values["cint"] == pytest.approx(400e-6 / (2 * math.pi * 2e6) - model.run_model.CCM / 2)
    assert values["gain"] == pytest.approx(1000.0)
    assert values["cx1"] == pytest.approx(300e-15)
    assert values["cx3"] == pytest.approx(100e-15)


def test_parameter_set_takes_off_the_modelled_output_loss():
    values = model.parameter_set(block_figures())
    damping = p.model_gm(values, "xd") / 1000
    assert damping == pytest.approx(0.0760 * 0.95276 * 400e-6 / 1000, rel=1e-3)
    assert values["gx2"] == pytest.approx(0.5e-6 - damping)
    assert values["gx1"] == pytest.approx(1e-6 - damping - p.model_gm(values, "xgin") / 1000)


def test_parameter_set_needs_the_unit_gm():
    figures = block_figures()
    del figures["family"]["unit_gm_uav"]
    with pytest.raises(MeasureError, match="unit Gm"):
        model.parameter_set(figures)


def test_model_gm_rejects_an_integrator():
    with pytest.raises(MeasureError, match="xia"):
        p.model_gm(model.parameter_set(block_figures()), "xia")


# ------------------------------------------------------------------------------
# Trim and comparison
# ------------------------------------------------------------------------------

def test_nearest_code_bisects_to_the_target():
    fc = lambda code: 1.8e6 * 1.01 ** code
    assert bench.nearest_code(fc, 1.8e6 * 1.01 ** 12.4) == 12
    assert bench.nearest_code(fc, 1.8e6 * 1.01 ** 12.6) == 13
    assert bench.nearest_code(fc, 1e6) == 0
    assert bench.nearest_code(fc, 3e6) == 31


def figures(fc, *q0):
    found = {name: 1.0 for name in model.run_model.COMPARED}
    return found | {"fc_mhz": fc} | {f"q0_{index}": q for index, q in enumerate(q0, start=1)}


def test_comparison_signs_the_fc_error():
    assert model.comparison(figures(2.02, 15, 15, 15), figures(2.0, 15, 15, 15))["fc_error_pct"] == pytest.approx(1.0)
    assert model.comparison(figures(1.98, 15, 15, 15), figures(2.0, 15, 15, 15))["fc_error_pct"] == pytest.approx(-1.0)


def test_q0_extremes_in_either_order():
    found = model.q0_extremes({"biquad_q0_1": 14.0, "biquad_q0_2": 15.0, "biquad_q0_3": 16.0})
    assert (found["q0_min"], found["q0_max"]) == (14.0, 16.0)
    found = model.q0_extremes({"biquad_q0_1": 16.0, "biquad_q0_2": 15.0, "biquad_q0_3": 14.0})
    assert (found["q0_min"], found["q0_max"]) == (14.0, 16.0)


def test_q0_extremes_need_every_biquad():
    with pytest.raises(MeasureError, match="biquad_q0_3"):
        model.q0_extremes({"biquad_q0_1": 16.0, "biquad_q0_2": 15.0})


def test_comparison_keeps_model_and_transistor_apart():
    found = model.comparison(figures(2.0, 16.0, 15.0, 14.0), figures(2.0, 15, 15, 15))
    assert found["model_q0_1"] == 16.0 and found["transistor_q0_1"] == 15
    assert found["model_q0_3"] == 14.0 and found["transistor_q0_3"] == 15


def test_comparison_rejects_a_missing_figure():
    transistors = figures(2.0, 15, 15, 15)
    del transistors["ripple_db"]
    with pytest.raises(MeasureError, match="transistor response gave no ripple_db"):
        model.comparison(figures(2.0, 15, 15, 15), transistors)
