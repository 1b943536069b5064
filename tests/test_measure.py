# ==============================================================================
# test_measure.py : measurement library known answers
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure as m  # noqa: E402
from measure import MeasureError  # noqa: E402


def biquad(f, f0, q):
    s = 2j * np.pi * f
    w0 = 2 * np.pi * f0
    return (w0 / q) * s / (s**2 + (w0 / q) * s + w0**2)


def poles(f, gain, *corners):
    s = 2j * np.pi * f
    h = gain * np.ones_like(s)
    for corner in corners:
        h = h / (1 + s / (2 * np.pi * corner))
    return h


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def test_read_ac_two_vectors():
    freq, (out, inp) = m.read_ac(CASES / "rc_ac.txt", vectors=2)
    assert freq.size == 16 and freq[0] == pytest.approx(1e4)
    assert np.allclose(inp, 1.0)
    assert m.gain_at_db(freq, out, 1e6) == pytest.approx(-3.0103, abs=1e-3)


def test_read_wrdata_skips_name_header():
    columns = m.read_wrdata(CASES / "rc_ac_names.txt", columns=3)
    assert len(columns) == 3 and columns[0].size == 16


def test_read_tran_two_vectors():
    time, (inp, out) = m.read_tran(CASES / "rc_tran.txt", vectors=2)
    assert time[-1] == pytest.approx(12e-6)
    assert m.settled_amplitude(time, inp, 2e-6, 12e-6) == pytest.approx(0.1, rel=1e-3)


def test_rc_transient_tone_gain():
    time, (inp, out) = m.read_tran(CASES / "rc_tran.txt", vectors=2)
    assert m.tone_gain_db(time, inp, out, 1e6, 10) == pytest.approx(-3.0103, abs=0.02)
    assert m.tone_gain_db(time, out, inp, 1e6, 10) == pytest.approx(3.0103, abs=0.02)
    thd, amplitude = m.thd_db(time, out, 1e6, 10)
    assert thd < -80
    assert amplitude == pytest.approx(0.1 / math.sqrt(2), rel=2e-3)


def test_rlc_resonance():
    freq, (h,) = m.read_ac(CASES / "rlc_ac.txt")
    f0, q = m.resonance(freq, h)
    assert f0 == pytest.approx(2e6, rel=1e-3)
    assert q == pytest.approx(16, rel=0.01)
    assert m.centre_frequency(freq, h) == pytest.approx(2e6, rel=1e-3)


def test_wrong_column_count_raises():
    with pytest.raises(MeasureError):
        m.read_ac(CASES / "rc_ac.txt", vectors=1)
    with pytest.raises(MeasureError):
        m.read_tran(CASES / "rc_ac_names.txt")


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " 1.0e4 1.0 0.0\n",
    " 1.0e4 1.0 0.0\n 2.0e4 0.9 -0.1\n 3.0e4 0.8\n",
    " 1.0e4 1.0 0.0\n 2.0e4 0.9 -0.1x\n 3.0e4 0.8 -0.2\n",
    " 1.0e4 1.0 0.0\n 2.0e4 nan -0.1\n 3.0e4 0.8 -0.2\n",
    " 1.0e4 1.0 0.0\n 1.0e4 0.9 -0.1\n 3.0e4 0.8 -0.2\n",
    " 3.0e4 1.0 0.0\n 2.0e4 0.9 -0.1\n 1.0e4 0.8 -0.2\n",
    "Error: no such vector\n",
    " 1.0e4 1.0x 0.0\n 2.0e4 0.9 -0.1\n 3.0e4 0.8 -0.2\n",
])
def test_garbled_wrdata_raises(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        m.read_ac(path)


def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(MeasureError):
        m.read_wrdata(tmp_path / "absent.txt")


def test_unequal_scales_raise(tmp_path):
    path = tmp_path / "scales.txt"
    path.write_text(" 1 0.1 1 0.2\n 2 0.3 2 0.4\n 3 0.5 4 0.6\n")
    with pytest.raises(MeasureError):
        m.read_tran(path, vectors=2)


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

F = np.linspace(1.0e6, 3.0e6, 4001)


def test_peak_and_gain():
    h = 0.5 * biquad(F, 2e6, 10)
    assert m.passband_peak_db(F, h) == pytest.approx(-6.0206, abs=1e-3)
    assert m.gain_at_db(F, h, 2e6) == pytest.approx(-6.0206, abs=1e-3)
    assert m.passband_peak_db(F, np.abs(h)) == pytest.approx(-6.0206, abs=1e-3)


def test_band_edges_of_biquad():
    q = 15.7
    low, high = m.band_edges(F, biquad(F, 2e6, q))
    root = math.sqrt(1 + 1 / (4 * q**2))
    assert low == pytest.approx(2e6 * (root - 1 / (2 * q)), rel=1e-5)
    assert high == pytest.approx(2e6 * (root + 1 / (2 * q)), rel=1e-5)


@pytest.mark.parametrize("q", [15.7 * 1.05, 15.7 * 0.95])
def test_centre_of_biquad(q):
    assert m.centre_frequency(F, biquad(F, 1.9975e6, q)) == pytest.approx(1.9975e6, rel=1e-4)


@pytest.mark.parametrize("left, right", [(1.0, 0.9), (0.9, 1.0)])
def test_centre_ignores_unequal_maxima_and_deep_dip(left, right):
    h = left * biquad(F, 1.9e6, 30) + right * biquad(F, 2.1e6, 30)
    low, high = m.band_edges(F, h)
    assert low < 1.9e6 < 2.1e6 < high
    assert m.centre_frequency(F, h) == pytest.approx(math.sqrt(1.9e6 * 2.1e6), rel=2e-3)


def test_centre_without_edges_raises():
    freq, (out, _) = m.read_ac(CASES / "rc_ac.txt", vectors=2)
    with pytest.raises(MeasureError, match="lower"):
        m.centre_frequency(freq, out)
    highpass = 1 - out
    with pytest.raises(MeasureError, match="upper"):
        m.centre_frequency(freq, highpass)


def test_ripple_on_a_slope():
    db = 10 * (F - 2e6) / 1e6
    assert m.ripple_db(F, 10 ** (db / 20), 2e6, 0.2e6) == pytest.approx(2.0, abs=1e-3)
    assert m.ripple_db(F, 10 ** (db / 20), 2e6, 0.4e6) == pytest.approx(4.0, abs=1e-3)


def test_ripple_interpolates_window_ends():
    freq = np.array([1.7e6, 1.95e6, 2.05e6, 2.3e6])
    db = np.array([-10.0, 0.0, 0.0, -10.0])
    lower = -10 + 10 * math.log(1.9 / 1.7) / math.log(1.95 / 1.7)
    upper = -10 * math.log(2.1 / 2.05) / math.log(2.3 / 2.05)
    assert m.ripple_db(freq, 10 ** (db / 20), 2e6) == pytest.approx(-min(lower, upper), abs=1e-9)


def test_ripple_window_outside_data_raises():
    with pytest.raises(MeasureError):
        m.ripple_db(F, biquad(F, 2e6, 10), 2.95e6)


def test_attenuation_sign():
    freq = np.logspace(5, 7, 2001)
    h = biquad(freq, 2e6, 5)
    expected = -20 * math.log10(abs(biquad(np.array([0.6e6]), 2e6, 5)[0]))
    assert m.attenuation_db(freq, h, 0.6e6) == pytest.approx(expected, abs=0.01)
    assert expected > 0
    assert m.attenuation_db(freq, 3 * h) == pytest.approx(expected, abs=0.01)


def test_gain_outside_data_raises():
    with pytest.raises(MeasureError):
        m.gain_at_db(F, biquad(F, 2e6, 10), 0.6e6)


@pytest.mark.parametrize("f0, q", [(1.9e6, 15.7), (2.05e6, 8.0)])
def test_resonance(f0, q):
    peak, quality = m.resonance(F, biquad(F, f0, q))
    assert peak == pytest.approx(f0, rel=1e-4)
    assert quality == pytest.approx(q, rel=1e-3)


def test_resonance_at_data_edge_raises():
    with pytest.raises(MeasureError):
        m.resonance(F, biquad(F, 0.9e6, 10))


@pytest.mark.parametrize("freq, h", [
    (F[::-1], biquad(F, 2e6, 10)),
    (F, biquad(F, 2e6, 10)[:-1]),
    (F, np.where(F > 2.5e6, np.nan, biquad(F, 2e6, 10))),
    (np.array([]), np.array([])),
    (F[:2], biquad(F[:2], 2e6, 10)),
    (np.vstack([F, F]), np.vstack([F, F])),
    (F - 2e6, biquad(F, 2e6, 10)),
    (F, ["a"] * F.size),
])
def test_garbled_response_raises(freq, h):
    with pytest.raises(MeasureError):
        m.centre_frequency(freq, h)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
RC_THERMAL = math.sqrt(4 * BOLTZMANN * 300.15 * 1e3)     # 1 kOhm at 27 C, V/rtHz
RC_CORNER = 1 / (2 * math.pi * 1e3 * 159.155e-12)


def single_pole_rms(density, corner, start, stop):
    return density * math.sqrt(corner * (math.atan(stop / corner) - math.atan(start / corner)))


def test_flat_noise_known_answer():
    freq = np.geomspace(1e5, 1e7, 41)
    density = np.full(freq.size, 10e-9)
    assert m.integrated_noise(freq, density, 1.8975e6, 2.0975e6) == pytest.approx(
        10e-9 * math.sqrt(0.2e6), rel=1e-9)
    assert m.integrated_noise(freq, density, 0.3e6, 6e6) == pytest.approx(10e-9 * math.sqrt(5.7e6), rel=1e-9)


def test_single_pole_noise_known_answer():
    freq = np.geomspace(1e4, 1e8, 201)
    density = 20e-9 / np.sqrt(1 + (freq / 1e6) ** 2)
    for start, stop in ((0.3e6, 6e6), (1.8975e6, 2.0975e6), (1e4, 1e8)):
        assert m.integrated_noise(freq, density, start, stop) == pytest.approx(
            single_pole_rms(20e-9, 1e6, start, stop), rel=1e-3)


def test_noise_band_edges_are_not_symmetric():
    # a band moved by its own width reads differently on a slope
    freq = np.geomspace(1e5, 1e7, 201)
    density = 20e-9 / np.sqrt(1 + (freq / 1e6) ** 2)
    low = m.integrated_noise(freq, density, 1.0e6, 1.2e6)
    high = m.integrated_noise(freq, density, 1.2e6, 1.4e6)
    assert low == pytest.approx(single_pole_rms(20e-9, 1e6, 1.0e6, 1.2e6), rel=1e-4)
    assert high == pytest.approx(single_pole_rms(20e-9, 1e6, 1.2e6, 1.4e6), rel=1e-4)
    assert low > 1.1 * high


def test_rc_thermal_noise_from_ngspice():
    freq, (output, referred) = m.read_noise(CASES / "rc_noise.txt", vectors=2)
    assert m.density_at(freq, referred, 2e6) == pytest.approx(RC_THERMAL, rel=1e-4)
    assert m.density_at(freq, output, 1e6) == pytest.approx(RC_THERMAL / math.sqrt(2), rel=1e-3)
    assert m.integrated_noise(freq, output, 0.3e6, 6e6) == pytest.approx(
        single_pole_rms(RC_THERMAL, RC_CORNER, 0.3e6, 6e6), rel=1e-3)
    gain = m.noise_gain(output, referred)
    assert m.gain_at_db(freq, gain, RC_CORNER) == pytest.approx(-3.0103, abs=0.01)
    assert m.integrated_noise(freq, referred, 1.9e6, 2.1e6) == pytest.approx(
        RC_THERMAL * math.sqrt(0.2e6), rel=1e-4)


@pytest.mark.parametrize("start, stop", [(6e6, 0.3e6), (2e6, 2e6), (0.5e4, 1e6), (1e6, 2e8),
                                         (0, 1e6), (float("nan"), 1e6), ("x", 1e6), (None, 1e6)])
def test_noise_band_out_of_range_raises(start, stop):
    freq = np.geomspace(1e4, 1e8, 41)
    with pytest.raises(MeasureError):
        m.integrated_noise(freq, np.full(freq.size, 1e-8), start, stop)


@pytest.mark.parametrize("change", ["negative", "zero", "nan", "complex", "short", "decreasing"])
def test_garbled_noise_density_raises(change):
    freq = np.geomspace(1e4, 1e8, 41)
    density = np.full(freq.size, 1e-8)
    if change == "negative":
        density[5] = -1e-8
    elif change == "zero":
        density[5] = 0
    elif change == "nan":
        density[5] = np.nan
    elif change == "complex":
        density = density + 1j * 1e-9
    elif change == "short":
        density = density[:-1]
    else:
        freq = freq[::-1]
    with pytest.raises(MeasureError):
        m.integrated_noise(freq, density, 1e5, 1e6)
    with pytest.raises(MeasureError):
        m.density_at(freq, density, 2e5)


def test_noise_gain_garbled_raises():
    with pytest.raises(MeasureError):
        m.noise_gain([1e-8, 2e-8], [1e-8])
    with pytest.raises(MeasureError):
        m.noise_gain([1e-8, 0.0], [1e-8, 1e-8])
    with pytest.raises(MeasureError):
        m.noise_gain([1e-8, "x"], [1e-8, 1e-8])


def test_noise_file_missing_or_garbled_raises(tmp_path):
    with pytest.raises(MeasureError):
        m.read_noise(tmp_path / "absent.txt", vectors=2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1e4 1e-8 1e4 1e-8\n 2e4 nan 2e4 1e-8\n 3e4 1e-8 3e4 1e-8\n")
    with pytest.raises(MeasureError):
        m.read_noise(garbled, vectors=2)
    negative = tmp_path / "negative.txt"
    negative.write_text(" 1e4 1e-8\n 2e4 -1e-8\n 3e4 1e-8\n")
    with pytest.raises(MeasureError):
        m.read_noise(negative)
    with pytest.raises(MeasureError):
        m.read_noise(CASES / "rc_noise.txt", vectors=1)


# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

def jittered_time(stop, count, seed=1):
    step = stop / count
    jitter = np.random.default_rng(seed).uniform(-0.3, 0.3, count + 1) * step
    jitter[[0, -1]] = 0
    return np.arange(count + 1) * step + jitter


def test_thd_known_third_harmonic():
    t = jittered_time(20e-6, 8000)
    w = 2 * np.pi * 2e6
    v = 0.3 * np.sin(w * t) + 0.003 * np.sin(3 * w * t) + 0.45
    thd, amplitude = m.thd_db(t, v, 2e6, 20)
    assert thd == pytest.approx(-40.0, abs=0.05)
    assert amplitude == pytest.approx(0.3, rel=1e-3)


def test_thd_counts_ninth_not_tenth():
    t = np.linspace(0, 10e-6, 20001)
    w = 2 * np.pi * 2e6
    ninth = np.sin(w * t) + 0.01 * np.sin(9 * w * t)
    tenth = np.sin(w * t) + 0.01 * np.sin(10 * w * t)
    assert m.thd_db(t, ninth, 2e6, 10)[0] == pytest.approx(-40.0, abs=0.05)
    assert m.thd_db(t, tenth, 2e6, 10)[0] < -100


def test_tone_gain_both_orders():
    t = jittered_time(10e-6, 4000)
    w = 2 * np.pi * 2e6
    vin = 0.1 * np.sin(w * t)
    vout = 0.05 * np.sin(w * t - 1.0)
    assert m.tone_gain_db(t, vin, vout, 2e6, 10) == pytest.approx(-6.0206, abs=1e-3)
    assert m.tone_gain_db(t, vout, vin, 2e6, 10) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("periods", [30, 0, 2.5])
def test_thd_bad_periods_raise(periods):
    t = np.linspace(0, 10e-6, 2001)
    with pytest.raises(MeasureError):
        m.thd_db(t, np.sin(2 * np.pi * 2e6 * t), 2e6, periods)


def test_thd_sparse_or_garbled_raises():
    t = np.linspace(0, 10e-6, 101)
    v = np.sin(2 * np.pi * 2e6 * t)
    with pytest.raises(MeasureError):
        m.thd_db(t, v, 2e6, 10)
    t = np.linspace(0, 10e-6, 2001)
    v = np.sin(2 * np.pi * 2e6 * t)
    with pytest.raises(MeasureError):
        m.thd_db(t[::-1], v, 2e6, 10)
    with pytest.raises(MeasureError):
        m.thd_db(t, np.where(t > 9e-6, np.inf, v), 2e6, 10)
    with pytest.raises(MeasureError):
        m.thd_db(t, np.zeros_like(t), 2e6, 10)


def test_settled_amplitude():
    t = np.linspace(0, 10e-6, 20001)
    v = 0.45 + 0.2 * np.sin(2 * np.pi * 2e6 * t) * np.minimum(1, t / 5e-6)
    assert m.settled_amplitude(t, v, 6e-6, 10e-6) == pytest.approx(0.2, rel=1e-4)
    # Last peaks before 2.5 us at 2.125 us (0.085) and 2.375 us (0.095)
    assert m.settled_amplitude(t, v, 0, 2.5e-6) == pytest.approx(0.09, rel=2e-3)
    for window in [(5e-6, 5e-6), (8e-6, 12e-6), (6e-6, 4e-6)]:
        with pytest.raises(MeasureError):
            m.settled_amplitude(t, v, *window)


def growing(t, t_start, tau, amplitude=0.2):
    envelope = np.where(t > t_start, amplitude * (1 - np.exp(-(t - t_start) / tau)), 0.0)
    return envelope * np.sin(2 * np.pi * 2e6 * t) + 0.45


def test_start_time_known_envelope():
    t = jittered_time(60e-6, 60000)
    v = growing(t, 6e-6, 2e-6)
    expected = 2e-6 * math.log(10)
    assert m.start_time(t, v, 6e-6, settle_window=10e-6) == pytest.approx(expected, abs=0.25e-6)
    slower = growing(t, 6e-6, 4e-6)
    assert m.start_time(t, slower, 6e-6) == pytest.approx(2 * expected, abs=0.25e-6)


def test_start_time_fraction():
    t = np.linspace(0, 60e-6, 60001)
    v = growing(t, 6e-6, 2e-6)
    assert m.start_time(t, v, 6e-6, fraction=0.5) == pytest.approx(2e-6 * math.log(2), abs=0.25e-6)


@pytest.mark.parametrize("shape", ["steady", "decaying", "flat", "ramp"])
def test_start_time_never_grows_raises(shape):
    t = np.linspace(0, 60e-6, 60001)
    sine = np.sin(2 * np.pi * 2e6 * t)
    v = {
        "steady": 0.2 * sine,
        "decaying": 0.2 * np.exp(-t / 10e-6) * sine,
        "flat": np.full_like(t, 0.45),
        "ramp": t / 60e-6,
    }[shape]
    with pytest.raises(MeasureError):
        m.start_time(t, v, 6e-6)


def test_start_time_without_settle_window_raises():
    t = np.linspace(0, 60e-6, 60001)
    with pytest.raises(MeasureError):
        m.start_time(t, growing(t, 6e-6, 2e-6), 55e-6, settle_window=10e-6)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

LOOP_F = np.logspace(3, 10, 7001)


def two_pole_margin(gain, p1, p2):
    # |T| = 1 solved as a quadratic in f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2))


@pytest.mark.parametrize("p2", [50e6, 5e6])
def test_phase_margin_two_poles(p2):
    expected = two_pole_margin(1000, 1e5, p2)
    assert m.phase_margin_deg(LOOP_F, poles(LOOP_F, 1000, 1e5, p2)) == pytest.approx(expected, abs=0.1)


def test_phase_margin_one_pole():
    assert m.phase_margin_deg(LOOP_F, poles(LOOP_F, 100, 1e5)) == pytest.approx(90.6, abs=0.1)


def test_phase_margin_negative_through_wrap():
    h = poles(LOOP_F, 1000, 1e5, 1e6, 1e6)
    gain = np.abs(h)
    index = np.flatnonzero(gain < 1)[0]
    phase = np.degrees(np.unwrap(np.angle(h)))[index]
    margin = m.phase_margin_deg(LOOP_F, h)
    assert margin < 0
    assert margin == pytest.approx(180 + phase, abs=1.0)


def test_gain_margin_three_poles():
    h = poles(LOOP_F, 10, 1e6, 1e6, 1e6)
    # Phase reaches -180 where each pole gives 60 degrees, at sqrt(3) MHz.
    expected = -20 * math.log10(10 / 8)
    assert m.gain_margin_db(LOOP_F, h) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("h", [
    poles(LOOP_F, 0.5, 1e5),
    poles(LOOP_F, 1000, 1e5) + 2,
    -poles(LOOP_F, 1000, 1e5, 5e6),
    np.abs(poles(LOOP_F, 1000, 1e5)),
])
def test_phase_margin_bad_loops_raise(h):
    with pytest.raises(MeasureError):
        m.phase_margin_deg(LOOP_F, h)


def test_gain_margin_without_phase_crossing_raises():
    with pytest.raises(MeasureError):
        m.gain_margin_db(LOOP_F, poles(LOOP_F, 1000, 1e5))


# ------------------------------------------------------------------------------
# Counter and corner figures
# ------------------------------------------------------------------------------

def test_count_frequency():
    assert m.count_frequency(200) == pytest.approx(2.0e6)
    assert m.count_frequency(201) == pytest.approx(2.01e6)
    assert m.count_frequency(100, window_cycles=400) == pytest.approx(2.0e6)
    assert m.count_frequency(200, f_ref=8e6) == pytest.approx(1.0e6)


def test_count_error_sign():
    assert m.count_error_pct(202, 2.0e6) == pytest.approx(1.0)
    assert m.count_error_pct(198, 2.0e6) == pytest.approx(-1.0)
    assert m.count_error_pct(200, 1.9975e6) == pytest.approx(0.12516, abs=1e-4)


@pytest.mark.parametrize("count", [-1, 200.5, float("nan"), "x", None, 65535])
def test_bad_count_raises(count):
    with pytest.raises(MeasureError):
        m.count_frequency(count)


@pytest.mark.parametrize("fc", [0, -2e6, float("inf")])
def test_bad_centre_for_count_raises(fc):
    with pytest.raises(MeasureError):
        m.count_error_pct(200, fc)


@pytest.mark.parametrize("values", [[55.0, 61.0], [61.0, 55.0], [58.0, 55.0, 61.0]])
def test_worst_both_orders(values):
    assert m.worst(values, "min") == 55.0
    assert m.worst(values, "max") == 61.0
    assert m.worst(values) == 55.0


@pytest.mark.parametrize("values, kind", [
    ([], "min"), ([1.0, float("nan")], "min"), ([1.0, 2.0], "lower"), (["a"], "max"),
])
def test_worst_bad_input_raises(values, kind):
    with pytest.raises(MeasureError):
        m.worst(values, kind)


# ------------------------------------------------------------------------------
# Growth of the test oscillation
# ------------------------------------------------------------------------------

def _growing(q, f0=2e6, amplitude=0.2, start=0.002, stop=40e-6):
    time = np.linspace(0, stop, 400001)
    sigma = -math.pi * f0 / q
    envelope = np.minimum(start * np.exp(sigma * time), amplitude)
    return time, 0.4 + envelope * np.sin(2 * math.pi * f0 * time)


@pytest.mark.parametrize("q", [-10.0, -16.0, -26.0])
def test_growth_q_known_answer(q):
    time, v = _growing(q)
    assert m.growth_q(time, v, 2e6) == pytest.approx(q, rel=0.03)


def test_growth_q_sign_and_scale():
    time, v = _growing(-16.0)
    found = m.growth_q(time, v, 2e6)
    assert found < 0
    assert abs(found) < 20 and abs(found) > 12


def test_growth_q_decaying_signal_raises():
    time = np.linspace(0, 40e-6, 200001)
    v = 0.4 + 0.2 * np.exp(-1e5 * time) * np.sin(2 * math.pi * 2e6 * time)
    with pytest.raises(MeasureError):
        m.growth_q(time, v, 2e6)


def test_growth_q_bad_frequency_raises():
    time, v = _growing(-16.0)
    with pytest.raises(MeasureError):
        m.growth_q(time, v, -2e6)


# ------------------------------------------------------------------------------
# Middlebrook's double injection on two loops closed at one node
# ------------------------------------------------------------------------------

def two_loops(freq):
    """T of the wrdata_cases.cir loop: (g1 + g2) Zs Zl / (Zs + Zl)."""
    s = 2j * np.pi * freq
    zs = 10e3 / (1 + s * 10e3 * 10e-12)
    zl = 100e3 / (1 + s * 100e3 * 10e-12)
    return 3e-3 * zs * zl / (zs + zl)


def test_middlebrook_two_loops():
    freq, (returned, forward) = m.read_ac(CASES / "loop_v.txt", vectors=2)
    freq_i, (through,) = m.read_ac(CASES / "loop_i.txt", vectors=1)
    assert np.array_equal(freq, freq_i)
    loop = m.middlebrook(returned, forward, through)
    assert np.allclose(loop, two_loops(freq), rtol=1e-4)
    assert abs(loop[0]) == pytest.approx(27.27, rel=1e-3)
    # the voltage injection alone reads the loading as gain
    assert abs(-returned[0] / forward[0]) == pytest.approx(30.1, rel=1e-3)
    assert m.phase_margin_deg(freq, loop) == pytest.approx(
        m.phase_margin_deg(freq, two_loops(freq)), abs=0.05)


def test_middlebrook_swapped_current_sign_is_wrong():
    freq, (returned, forward) = m.read_ac(CASES / "loop_v.txt", vectors=2)
    _, (through,) = m.read_ac(CASES / "loop_i.txt", vectors=1)
    slipped = m.middlebrook(returned, forward, -through)
    assert not np.allclose(slipped, two_loops(freq), rtol=0.1)


@pytest.mark.parametrize("returned, forward, through", [
    ([1, 2, 3], [1, 1], [0.5, 0.5, 0.5]),
    ([1, 2, 3], [1, 0, 1], [0.5, 0.5, 0.5]),
    ([1, 2, 3], [1, 1, 1], [0.5, -1, 0.5]),
    ([1, np.nan, 3], [1, 1, 1], [0.5, 0.5, 0.5]),
    (["a", 2, 3], [1, 1, 1], [0.5, 0.5, 0.5]),
])
def test_middlebrook_garbled_raises(returned, forward, through):
    with pytest.raises(m.MeasureError):
        m.middlebrook(returned, forward, through)


def test_middlebrook_missing_file_raises():
    with pytest.raises(m.MeasureError):
        m.read_ac(CASES / "loop_missing.txt", vectors=1)


# ------------------------------------------------------------------------------
# Loop gains from port data: two loops on one node
# ------------------------------------------------------------------------------

PORT_Z0 = np.array([1, 1e10, 1, 1e10])
PORT_VOLTAGE = np.array([True, False, True, False])


def port_loops(freq):
    """Loops alone of loop_ports.cir: Tj = aj mj (Rcj || Ccj + Cgj) / Yn."""
    s = 2j * np.pi * freq
    node = 1 / 100e3 + s * 10e-12
    first = 1e-3 * 1e-3 / (1 / 10e3 + s * 3e-12) / node
    second = 0.5e-3 * 3e-3 / (1 / 20e3 + s * 1.5e-12) / node
    return first, second


def port_case():
    freq, vectors = m.read_ac(CASES / "loop_ports.txt", vectors=16)
    return freq, np.stack(vectors, axis=-1).reshape(freq.size, 4, 4)


def test_port_loops_alone_and_combined():
    freq, s = port_case()
    hybrid = m.port_hybrid(s, PORT_Z0, PORT_VOLTAGE)
    first, second = port_loops(freq)
    assert np.allclose(m.port_loop_gain(hybrid, 0, 1, held=[3]), first, rtol=1e-5)
    assert np.allclose(m.port_loop_gain(hybrid, 2, 3, held=[1]), second, rtol=1e-5)
    assert np.allclose(m.port_loop_gain(hybrid, 0, 1), first / (1 + second), rtol=1e-5)
    assert np.allclose(m.port_loop_gain(hybrid, 2, 3), second / (1 + first), rtol=1e-5)
    # 60 dB alone, a third of unity with the stronger loop closed
    assert abs(m.port_loop_gain(hybrid, 0, 1, held=[3])[0]) == pytest.approx(1000, rel=1e-4)
    assert abs(m.port_loop_gain(hybrid, 0, 1)[0]) == pytest.approx(1000 / 3001, rel=1e-4)


def test_port_loops_swapped_ports_are_wrong():
    freq, s = port_case()
    first, _ = port_loops(freq)
    # series and shunt kinds swapped in the hybrid
    swapped = m.port_hybrid(s, PORT_Z0, ~PORT_VOLTAGE)
    assert not np.allclose(m.port_loop_gain(swapped, 0, 1, held=[3]), first, rtol=0.1)


def test_port_hybrid_known_two_port():
    # resistive T: 100 Ohm shunt between two 50 Ohm arms
    z = np.array([[150.0, 100.0], [100.0, 150.0]])
    z0 = np.array([50.0, 2000.0])
    root = np.diag(np.sqrt(z0))
    normal = np.linalg.inv(root) @ z @ np.linalg.inv(root)
    s = (normal - np.eye(2)) @ np.linalg.inv(normal + np.eye(2))
    stack = np.repeat(s[None], 3, axis=0)
    assert np.allclose(m.port_hybrid(stack, z0, [False, False])[0], z)
    assert np.allclose(m.port_hybrid(stack, z0, [True, True])[0], np.linalg.inv(z))
    # port 1 shorted: i1 = -v2 ... from v1 = 0, so h = [[1/150, -100/150], [100/150, 150 - 100**2/150]]
    mixed = m.port_hybrid(stack, z0, [True, False])[0]
    assert np.allclose(mixed, [[1 / 150, -100 / 150], [100 / 150, 150 - 100**2 / 150]])


@pytest.mark.parametrize("change", ["shape", "nan", "z0", "kinds"])
def test_port_hybrid_garbled_raises(change):
    _, s = port_case()
    z0, voltage = PORT_Z0.copy(), PORT_VOLTAGE.copy()
    if change == "shape":
        s = s[:, :3, :]
    elif change == "nan":
        s = s.copy()
        s[5, 1, 2] = np.nan
    elif change == "z0":
        z0[2] = 0
    else:
        voltage = voltage[:3]
    with pytest.raises(MeasureError):
        m.port_hybrid(s, z0, voltage)


@pytest.mark.parametrize("series, shunt, held", [(0, 1, [1]), (0, 4, []), (0, 1, [3, 3])])
def test_port_loop_gain_bad_ports_raise(series, shunt, held):
    _, s = port_case()
    hybrid = m.port_hybrid(s, PORT_Z0, PORT_VOLTAGE)
    with pytest.raises(MeasureError):
        m.port_loop_gain(hybrid, series, shunt, held)


def test_port_case_missing_file_raises():
    with pytest.raises(MeasureError):
        m.read_ac(CASES / "loop_ports_missing.txt", vectors=16)


# ------------------------------------------------------------------------------
# Margins of loops that share a node
# ------------------------------------------------------------------------------

def test_unity_margins_every_crossing():
    # a one-pole loop with a resonance that lifts it back over unity
    s = 2j * np.pi * LOOP_F
    w = 2 * np.pi * 1e8
    h = poles(LOOP_F, 1000, 1e4) * (1 + 0.5 * w * w / (s * s + 0.02 * w * s + w * w))
    margins = m.unity_margins(LOOP_F, h)
    assert len(margins) == 3
    assert margins[0] == pytest.approx(90.0, abs=0.5)
    assert min(margins) < 60


def test_unity_margins_one_crossing_matches_phase_margin():
    h = poles(LOOP_F, 1000, 1e5, 5e6)
    assert m.unity_margins(LOOP_F, h) == [pytest.approx(m.phase_margin_deg(LOOP_F, h), abs=1e-9)]


def test_unity_crossings_inverted_loop():
    # -K / (1 - s/p): an open-loop plant with a right-half-plane pole, which
    # crosses where (f/p)^2 = K^2 - 1 with the phase risen from -180 degrees
    s = 2j * np.pi * LOOP_F
    h = -30 / (1 - s / (2 * np.pi * 1e5))
    (crossing, phase), = m.unity_crossings(LOOP_F, h)
    assert crossing == pytest.approx(1e5 * math.sqrt(899), rel=1e-3)
    assert phase == pytest.approx(-180 + math.degrees(math.atan(math.sqrt(899))), abs=0.05)
    with pytest.raises(MeasureError):
        m.unity_margins(LOOP_F, h)


def test_unity_crossings_garbled_raises():
    with pytest.raises(MeasureError):
        m.unity_crossings(LOOP_F[:-1], poles(LOOP_F, 1000, 1e5))
    with pytest.raises(MeasureError):
        m.unity_crossings(LOOP_F, np.abs(poles(LOOP_F, 1000, 1e5)))


def test_cmfb_margin_lower_of_alone_and_combined():
    low, high = poles(LOOP_F, 1000, 1e5, 5e6), poles(LOOP_F, 1000, 1e5, 50e6)
    low_margin, high_margin = m.phase_margin_deg(LOOP_F, low), m.phase_margin_deg(LOOP_F, high)
    assert low_margin < high_margin - 20
    assert m.cmfb_margin(LOOP_F, low, high)[0] == pytest.approx(low_margin)
    assert m.cmfb_margin(LOOP_F, high, low)[0] == pytest.approx(low_margin)
    assert m.cmfb_margin(LOOP_F, high, low)[1:3] == (pytest.approx(high_margin), pytest.approx(low_margin))


def test_cmfb_margin_combined_under_unity_is_a_note():
    alone, combined = poles(LOOP_F, 1000, 1e5, 50e6), poles(LOOP_F, 0.1, 1e7)
    margin, alone_margin, combined_margin, peak = m.cmfb_margin(LOOP_F, alone, combined)
    assert margin == alone_margin == pytest.approx(m.phase_margin_deg(LOOP_F, alone))
    assert combined_margin is None
    assert peak == pytest.approx(-20.0, abs=0.01)


@pytest.mark.parametrize("alone", [
    poles(LOOP_F, 0.5, 1e5),
    poles(LOOP_F, 0.5, 1e5) + 0.6 * poles(LOOP_F, 1000, 1e3) * (LOOP_F > 1e6),
    -poles(LOOP_F, 1000, 1e5, 5e6),
])
def test_cmfb_margin_loop_alone_without_crossing_raises(alone):
    with pytest.raises(MeasureError):
        m.cmfb_margin(LOOP_F, alone, poles(LOOP_F, 0.1, 1e7))


# ------------------------------------------------------------------------------
# Start-up against the designed value
# ------------------------------------------------------------------------------

def test_settle_time_known_exponential():
    t = np.linspace(0, 20e-6, 20001)
    y = 5e-6 * (1 - np.exp(-(t - 1e-6).clip(0) / 1e-6))
    # 2% of the target is reached ln(50) time constants after the start
    assert m.settle_time(t, y, 5e-6, 1e-6, 19e-6) == pytest.approx(math.log(50) * 1e-6, rel=1e-3)
    assert m.settle_time(t, y, 5e-6, 1e-6, 19e-6, tolerance=0.1) == pytest.approx(math.log(10) * 1e-6, rel=1e-3)


def test_settle_time_counts_from_its_own_start():
    t = np.linspace(0, 20e-6, 20001)
    y = 5e-6 * (1 - np.exp(-(t - 1e-6).clip(0) / 1e-6))
    assert m.settle_time(t, y, 5e-6, 0.5e-6, 19e-6) == pytest.approx(0.5e-6 + math.log(50) * 1e-6, rel=1e-3)


@pytest.mark.parametrize("level", [0.0, 1e-9, 4.0e-6, 6.0e-6])
def test_settle_time_wrong_end_raises(level):
    t = np.linspace(0, 20e-6, 2001)
    y = np.full_like(t, level)
    with pytest.raises(MeasureError):
        m.settle_time(t, y, 5e-6, 1e-6, 19e-6)


@pytest.mark.parametrize("target, window", [(0, (1e-6, 19e-6)), (5e-6, (19e-6, 1e-6)), (5e-6, (1e-6, 30e-6))])
def test_settle_time_bad_arguments_raise(target, window):
    t = np.linspace(0, 20e-6, 2001)
    y = np.full_like(t, 5e-6)
    with pytest.raises(MeasureError):
        m.settle_time(t, y, target, *window)


def test_settle_time_garbled_trace_raises():
    t = np.linspace(0, 20e-6, 2001)
    y = np.full_like(t, 5e-6)
    y[100] = np.nan
    with pytest.raises(MeasureError):
        m.settle_time(t, y, 5e-6, 1e-6, 19e-6)


# ------------------------------------------------------------------------------
# Describing gain of a static transfer
# ------------------------------------------------------------------------------

def test_describing_gain_known_cubic():
    v = np.linspace(-0.2, 0.2, 401)
    g, c = 1e-3, 0.5e-3
    i = g * v - c * v ** 3
    ratio, hd3 = m.describing_gain(v, i, 0.1, harmonics=True)
    # fundamental g A - 3/4 c A^3, third c A^3 / 4
    assert ratio == pytest.approx(1 - 0.75 * c * 0.01 / g, rel=1e-6)
    assert hd3 == pytest.approx((c * 1e-3 / 4) / (g * 0.1 - 0.75 * c * 1e-3), rel=1e-4)


def test_describing_gain_sign_and_scale():
    v = np.linspace(-0.2, 0.2, 401)
    expanding = 1e-3 * v + 0.5e-3 * v ** 3
    assert m.describing_gain(v, expanding, 0.1) > 1
    assert m.describing_gain(v, -2 * expanding, 0.1) == pytest.approx(m.describing_gain(v, expanding, 0.1))


@pytest.mark.parametrize("v, i, amplitude", [
    (np.linspace(-0.05, 0.2, 101), np.linspace(-0.05, 0.2, 101), 0.1),
    (np.linspace(0.01, 0.2, 101), np.linspace(0.01, 0.2, 101), 0.05),
    (np.linspace(-0.2, 0.2, 101), np.zeros(101), 0.1),
    (np.linspace(-0.2, 0.2, 101), np.full(101, np.nan), 0.1),
    (np.linspace(-0.2, 0.2, 101), np.linspace(-0.2, 0.2, 100), 0.1),
    (np.linspace(-0.2, 0.2, 101), np.linspace(-0.2, 0.2, 101), -0.1),
])
def test_describing_gain_bad_input_raises(v, i, amplitude):
    with pytest.raises(MeasureError):
        m.describing_gain(v, i, amplitude)


def test_phase_at_lossy_integrator():
    freq = np.logspace(0, 8, 801)
    s = 2j * np.pi * freq
    # DC gain 1000, unity near 2 MHz, one excess pole at 400 MHz
    h = 1000 / (1 + s * 1000 / (2 * np.pi * 2e6)) / (1 + s / (2 * np.pi * 400e6))
    expected = -math.atan(2e6 * 1000 / 2e6) - math.atan(2e6 / 400e6)
    assert m.phase_at(freq, h, 2e6) == pytest.approx(expected, abs=2e-5)
    # error against -pi/2: about +1 mrad of loss less 5 mrad of lag
    assert 1000 * (m.phase_at(freq, h, 2e6) + math.pi / 2) == pytest.approx(1.0 - 5.0, abs=0.05)
    assert m.phase_at(freq, -h, 2e6) == pytest.approx(expected + math.pi, abs=2e-5)


@pytest.mark.parametrize("h, f", [(np.ones(11), 10.0), (np.full(11, 1 + 0j), 1e6), (np.zeros(11, complex), 10.0)])
def test_phase_at_bad_input_raises(h, f):
    with pytest.raises(MeasureError):
        m.phase_at(np.logspace(0, 2, 11), h, f)


# ------------------------------------------------------------------------------
# Transconductor families
# ------------------------------------------------------------------------------

def pole_gm(freq, gm, pole):
    return gm / (1 + 1j * freq / pole)


def test_transconductor_ratio_and_lag_known_answer():
    freq = np.geomspace(1e4, 4e6, 41)
    reference = pole_gm(freq, 376.5e-6, 1e9)
    # k = 0.1 at 1.01 of the design ratio, one pole at 400 MHz: atan(2/400)
    g = pole_gm(freq, 1.01 * 0.1 * 376.5e-6, 400e6)
    ratio, lag = m.transconductor_figures(freq, g, reference, 0.1, 2e6)
    assert ratio == pytest.approx(1.01 * abs(1 + 2j / 1000) / abs(1 + 2j / 400), rel=1e-4)
    assert lag == pytest.approx(1e3 * (math.atan(2 / 400) - math.atan(1e-2 / 400)), abs=0.05)
    # a lead reads negative, and a ratio below the design under 1
    lead = 0.097 * 376.5e-6 * (1 + 1j * freq / 400e6)
    ratio, lag = m.transconductor_figures(freq, lead, reference, 0.1, 2e6)
    assert ratio == pytest.approx(0.97, rel=1e-3)
    assert lag == pytest.approx(-5.0, abs=0.05)


def test_transconductor_inverted_output_keeps_its_lag():
    freq = np.geomspace(1e4, 4e6, 41)
    reference = pole_gm(freq, 376.5e-6, 1e9)
    ratio, lag = m.transconductor_figures(freq, -pole_gm(freq, 37.65e-6, 400e6), reference, 0.1, 2e6)
    assert ratio == pytest.approx(1.0, rel=1e-3)
    assert lag == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("k, f0, zero", [(0.0, 2e6, False), (-0.1, 2e6, False), (0.1, 9e6, False),
                                         (0.1, 1e4, False), (0.1, 2e6, True)])
def test_transconductor_bad_input_raises(k, f0, zero):
    freq = np.geomspace(1e4, 4e6, 41)
    reference = np.zeros(freq.size, dtype=complex) if zero else pole_gm(freq, 376.5e-6, 1e9)
    with pytest.raises(m.MeasureError):
        m.transconductor_figures(freq, pole_gm(freq, 37.65e-6, 400e6), reference, k, f0)


def test_transconductor_garbled_data_raises():
    freq = np.geomspace(1e4, 4e6, 41)
    g = pole_gm(freq, 37.65e-6, 400e6)
    g[3] = np.nan
    with pytest.raises(m.MeasureError):
        m.transconductor_figures(freq, g, pole_gm(freq, 376.5e-6, 1e9), 0.1, 2e6)
    with pytest.raises(m.MeasureError):
        m.transconductor_figures(freq[:5], g, pole_gm(freq, 376.5e-6, 1e9), 0.1, 2e6)


# ------------------------------------------------------------------------------
# Sample sets and level sweeps
# ------------------------------------------------------------------------------

LIMITS = {"ripple_db": (None, 1.0), "fc_error_pct": (-3.0, 3.0)}


def test_passing_samples_judges_every_limit():
    samples = [{"ripple_db": 0.5, "fc_error_pct": 0.0}, {"ripple_db": 1.2, "fc_error_pct": 0.0},
               {"ripple_db": 0.9, "fc_error_pct": -3.5}, {"ripple_db": 1.0, "fc_error_pct": 3.0}]
    assert m.passing_samples(samples, LIMITS) == [0, 3]
    assert m.passing_samples(samples[::-1], LIMITS) == [0, 3]
    assert m.passing_samples(samples, {"fc_error_pct": (-3.0, 3.0)}) == [0, 1, 3]


def test_passing_samples_sign_of_a_limit():
    samples = [{"fc_error_pct": 2.0}, {"fc_error_pct": -2.0}]
    assert m.passing_samples(samples, {"fc_error_pct": (0.0, None)}) == [0]
    assert m.passing_samples(samples, {"fc_error_pct": (None, 0.0)}) == [1]


@pytest.mark.parametrize("samples, limits", [
    ([{"ripple_db": 0.5}], LIMITS),
    ([{"ripple_db": float("nan"), "fc_error_pct": 0.0}], LIMITS),
    ([{"ripple_db": "0.5x", "fc_error_pct": 0.0}], LIMITS),
    ([], LIMITS),
    ([{"ripple_db": 0.5, "fc_error_pct": 0.0}], {}),
])
def test_passing_samples_bad_input_raises(samples, limits):
    with pytest.raises(MeasureError):
        m.passing_samples(samples, limits)


def test_compression_point_known_answer():
    levels, gains = [1.0, 2.0, 4.0], [0.0, -0.5, -2.0]
    assert m.compression_point(levels, gains) == pytest.approx(2 * 2 ** (1 / 3), rel=1e-9)
    assert m.compression_point(levels, gains, drop_db=0.5) == pytest.approx(2.0, rel=1e-9)
    assert m.compression_point(levels, [-3.0, -3.5, -5.0]) == pytest.approx(2 * 2 ** (1 / 3), rel=1e-9)


def test_compression_point_needs_a_fall():
    with pytest.raises(MeasureError, match="falls by at most"):
        m.compression_point([1.0, 2.0, 4.0], [0.0, 0.5, 2.0])
    with pytest.raises(MeasureError, match="falls by at most"):
        m.compression_point([1.0, 2.0, 4.0], [0.0, -0.2, -0.9])


@pytest.mark.parametrize("levels, gains", [
    ([1.0, 4.0, 2.0], [0.0, -2.0, -0.5]),
    ([0.0, 2.0, 4.0], [0.0, -0.5, -2.0]),
    ([1.0, 2.0, 4.0], [0.0, float("nan"), -2.0]),
    ([1.0, 2.0, 4.0], [0.0, -2.0]),
])
def test_compression_point_bad_input_raises(levels, gains):
    with pytest.raises(MeasureError):
        m.compression_point(levels, gains)
