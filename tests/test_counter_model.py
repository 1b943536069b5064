# ==============================================================================
# test_counter_model.py : count measurement of the model's counter bench
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import counter  # noqa: E402
import oscillation  # noqa: E402
from measure import MeasureError  # noqa: E402

T_CLOCK = 62.5e-9


def sine(freq, phase=0.3, offset=0.0, stop=60e-6, step=2e-9):
    t = np.arange(0, stop, step)
    return t, 0.018 * np.sin(2 * math.pi * freq * t + phase) + offset


# ------------------------------------------------------------------------------
# Zero crossings and frequency
# ------------------------------------------------------------------------------

def test_zero_crossings_known_times():
    freq, phase = 2e6, 0.3
    t, v = sine(freq, phase)
    times = oscillation.zero_crossings(t, v, 1e-6, 3e-6)
    exact = (np.arange(1, 40) * math.pi - phase) / (2 * math.pi * freq)
    exact = exact[(exact >= 1e-6) & (exact <= 3e-6)]
    assert times.size == exact.size == 8
    assert np.max(np.abs(times - exact)) < 2e-12


@pytest.mark.parametrize("freq", [1.5817e6, 2.0e6, 2.5324e6])
def test_crossing_frequency(freq):
    t, v = sine(freq)
    assert oscillation.crossing_frequency(t, v, 10e-6, 50e-6) == pytest.approx(freq, rel=1e-5)


@pytest.mark.parametrize("window", [(10e-6, 50e-6), (10e-6, 50.2e-6)])
def test_crossing_frequency_ignores_small_offset(window):
    t, v = sine(2e6, offset=1e-3)
    assert oscillation.crossing_frequency(t, v, *window) == pytest.approx(2e6, rel=1e-5)


def test_crossing_frequency_needs_an_oscillation():
    t = np.arange(0, 10e-6, 2e-9)
    with pytest.raises(MeasureError, match="no oscillation"):
        oscillation.crossing_frequency(t, np.full_like(t, 1e-3), 1e-6, 9e-6)


@pytest.mark.parametrize("t, v, window", [
    (np.array([0.0, 2e-9, 1e-9, 3e-9]), np.array([1.0, -1.0, 1.0, -1.0]), (0, 3e-9)),
    (np.array([0.0, 1e-9, 2e-9, 3e-9]), np.array([1.0, np.nan, 1.0, -1.0]), (0, 3e-9)),
    (np.array([0.0, 1e-9, 2e-9, 3e-9]), np.array([1.0, -1.0, 1.0]), (0, 3e-9)),
    (np.array([0.0, 1e-9, 2e-9, 3e-9]), np.array([1.0, -1.0, 1.0, -1.0]), (0, 5e-9)),
    (np.array([0.0, 1e-9, 2e-9, 3e-9]), np.array([1.0, -1.0, 1.0, -1.0]), (2e-9, 1e-9)),
])
def test_zero_crossings_rejects_garbled_input(t, v, window):
    with pytest.raises(MeasureError):
        oscillation.zero_crossings(t, v, *window)


# ------------------------------------------------------------------------------
# Expected count
# ------------------------------------------------------------------------------

def test_expected_count_steady_clock():
    samples = 20e-6 + T_CLOCK * np.arange(801)
    assert oscillation.expected_count(samples, 2e6, []) == pytest.approx(200.0, abs=1e-9)
    assert oscillation.expected_count(samples, 2.01664e6, []) == pytest.approx(201.664, abs=1e-6)
    assert oscillation.count_at(2e6) == pytest.approx(200.0)


def test_expected_count_stopped_clock_adds_parity():
    freq = 2e6
    start = 20e-6 + 0.1 / (2 * freq)
    t, v = sine(freq, phase=0.0, stop=80e-6, step=1e-9)
    parities = set()
    for gap in (5e-6, 5.25e-6):
        samples = start + T_CLOCK * np.arange(801)
        samples[400:] += gap
        times = oscillation.zero_crossings(t, v, samples[0], samples[-1])
        inside = np.count_nonzero((times > samples[399]) & (times <= samples[400]))
        parities.add(inside % 2)
        expected = 2 * freq * 799 * T_CLOCK + inside % 2
        assert oscillation.expected_count(samples, freq, times) == pytest.approx(expected, abs=1e-9)
    assert parities == {0, 1}


def test_expected_count_rejects_garbled_input():
    with pytest.raises(MeasureError):
        oscillation.expected_count(np.array([1e-6]), 2e6, [])
    with pytest.raises(MeasureError):
        oscillation.expected_count(np.array([2e-6, 1e-6, 3e-6]), 2e6, [])
    with pytest.raises(MeasureError):
        oscillation.expected_count(np.array([1e-6, 2e-6]), -2e6, [])
    with pytest.raises(MeasureError):
        oscillation.expected_count(np.array([1e-6, 2e-6]), 2e6, [np.nan])


@pytest.mark.parametrize("count, expected, ok", [
    (202, 201.664, True), (201, 201.664, True), (203, 201.664, False), (200, 201.664, False),
    (158, 158.17, True), (160, 158.17, False), (156, 158.17, False),
])
def test_count_within_one(count, expected, ok):
    assert oscillation.count_within(count, expected) is ok


@pytest.mark.parametrize("count", [201.5, -1, "x", None, math.nan])
def test_count_within_rejects(count):
    with pytest.raises(MeasureError):
        oscillation.count_within(count, 201.0)


def test_edges_between():
    rises = np.array([1.0, 2.0, 3.0, 4.0])
    assert oscillation.edges_between(rises, 1.5, 3.0) == 2
    assert oscillation.edges_between(rises, 1.0, 3.5) == 2
    assert oscillation.edges_between(rises, 0.0, 0.5) == 0
    with pytest.raises(MeasureError):
        oscillation.edges_between(rises, 3.0, 1.5)
    with pytest.raises(MeasureError):
        oscillation.edges_between(np.array([2.0, 1.0]), 0.0, 3.0)


# ------------------------------------------------------------------------------
# Small-signal f0
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("conductance", [2e-5, -1e-5])
def test_resonance_frequency_either_damping(conductance):
    capacitance, inductance = 30e-12, 1 / ((2 * math.pi * 2.01956e6) ** 2 * 30e-12)
    freq = np.linspace(1.2e6, 3.2e6, 4001)
    omega = 2 * math.pi * freq
    admittance = conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    v = 1e-6 / admittance
    assert oscillation.resonance_frequency(freq, v, 1e-6) == pytest.approx(2.01956e6, rel=1e-6)


def test_resonance_frequency_needs_the_resonance():
    freq = np.linspace(1.2e6, 1.5e6, 101)
    v = 1e-6 / (1e-5 + 1j * 2 * math.pi * freq * 30e-12 + 1 / (1j * 2 * math.pi * freq * 1e-7))
    with pytest.raises(MeasureError, match="not once"):
        oscillation.resonance_frequency(freq, v, 1e-6)
    with pytest.raises(MeasureError):
        oscillation.resonance_frequency(freq, v.real, 1e-6)


# ------------------------------------------------------------------------------
# Bench stimulus
# ------------------------------------------------------------------------------

def test_unit_gm_step():
    assert counter.unit_gm(16) == pytest.approx(376.52e-6)
    assert counter.unit_gm(0) == pytest.approx(376.52e-6 / 1.0153 ** 16)
    assert counter.unit_gm(31) / counter.unit_gm(30) == pytest.approx(1.0153)
    with pytest.raises(counter.bench.BenchError):
        counter.unit_gm(32)


def test_clock_leaves_out_the_stop():
    case = counter.Case("stop", clock_stop=(35e-6, 5e-6))
    rises = counter.clock_rises(case)
    start, end = counter.T_PIN + 35e-6, counter.T_PIN + 40e-6
    assert not np.any((rises > start + 1e-12) & (rises < end - 1e-12))
    assert rises[-1] > case.t_stop - T_CLOCK
    # the run is longer by the stop, so the number of edges stays
    steady = counter.clock_rises(counter.Case("steady"))
    assert abs(rises.size - steady.size) <= 1


def test_rise_time():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 1.2, 1.2, 0.0])
    assert counter.rise_time(time, v, 0.6) == pytest.approx(1.5)
    assert counter.rise_time(time, v, 0.6, after=2.0) is None


def test_pin_toggles():
    assert counter.pin_source("en") == "ven en 0 0"
    text = counter.pin_source("en", 1e-6, 2e-6, 3e-6)
    levels = text[text.index("pwl(") + 4:-1].split()[1::2]
    assert levels == ["0", "0", "{vdd}", "{vdd}", "0", "0", "{vdd}"]


def test_en_drop_toggles_en_only():
    case = counter.Case("drop", en_drop=(40e-6, 42e-6))
    en, test = counter.pins(case)
    assert en.startswith("ven ") and en.count("{vdd}") == 3
    assert test.startswith("vtest ") and test.count("{vdd}") == 1
    assert case.t_entry == pytest.approx(counter.T_PIN + 42e-6)
