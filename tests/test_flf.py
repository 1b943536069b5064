# ==============================================================================
# test_flf.py : FLF synthesis and ideal response
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "benches"))

import flf  # noqa: E402
from measure import centre_frequency, ripple_db  # noqa: E402

F0 = 1.9975e6


@pytest.fixture(scope="module")
def design():
    return flf.synthesize()


@pytest.fixture(scope="module")
def grid():
    return flf.frequency_grid()


# ------------------------------------------------------------------------------
# Coefficients
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, attribute", [
    ("F2", lambda d: d.F2p), ("F3", lambda d: d.F3p),
    ("K1", lambda d: d.K[0]), ("K2", lambda d: d.K[1]), ("K3", lambda d: d.K[2]),
])
def test_coefficients_match_example(design, name, attribute):
    assert attribute(design) == pytest.approx(flf.EXAMPLE[name], rel=0.01)


def test_prototype_section(design):
    assert design.k == pytest.approx(0.6359, abs=5e-4)
    assert design.Q == pytest.approx(9.9875)
    assert design.Q0 == pytest.approx(15.707, abs=0.005)


def test_readjusted_loop_gains(design):
    K1, K2, K3 = design.K
    assert design.F2p * K1 * K2 == pytest.approx(design.F2)
    assert design.F3p * K1 * K2 * K3 == pytest.approx(design.F3)


def test_transconductances(design):
    gm = dict(flf.transconductances(design))
    assert gm["damping gd"] == pytest.approx(23.97, abs=0.02)
    assert gm["test damping"] == pytest.approx(2 * gm["damping gd"])
    assert gm["input g_in"] == pytest.approx(0.7 * 34, abs=0.4)
    assert gm["feedback g_f2"] == pytest.approx(37, abs=0.5)
    assert gm["feedback g_f3"] == pytest.approx(13, abs=0.5)
    assert gm["coupling g_c2"] == pytest.approx(52, abs=0.5)
    assert gm["coupling g_c3"] == pytest.approx(48, abs=0.5)
    assert gm["summing g_s2"] < 0 < gm["summing g_s1"] < gm["summing g_s3"]
    assert gm["summing g_s3"] == pytest.approx(design.Bp[2] * 150 / 0.7, rel=1e-9)


def test_node_level_leaves_the_gain(design):
    gm = dict(flf.transconductances(design))
    unscaled = gm["damping gd"] * design.K[0] * design.K0p * design.Bp[2] * 150
    assert gm["input g_in"] * gm["summing g_s3"] == pytest.approx(unscaled, rel=1e-9)


def test_narrow_stopband_misses(capsys):
    assert flf.main(["--stop-db", "25"]) == 1
    assert "MISS" in capsys.readouterr().out


def test_nominal_run_passes(capsys):
    assert flf.main([]) == 0
    assert "PASS" in capsys.readouterr().out


@pytest.mark.parametrize("argv", [["--stop-db", "-3"], ["--stop-db", "x"], ["--plot", "a.pdf"], ["--bogus"]])
def test_bad_arguments_exit(argv):
    with pytest.raises(SystemExit) as stop:
        flf.main(argv)
    assert stop.value.code != 0


def test_plot(tmp_path):
    path = tmp_path / "build" / "flf_ideal.png"
    assert flf.main(["--plot", str(path)]) == 0
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ------------------------------------------------------------------------------
# Ideal response
# ------------------------------------------------------------------------------

def _nodal(f, f0, q0, gains, k_in, feedback, summing):
    """Same filter solved as a linear system at each frequency."""
    K1, K2, K3 = gains
    F2, F3 = feedback
    result = []
    for frequency in f:
        T = [flf.biquad_response(frequency, f0, q0) for _ in range(3)]
        matrix = np.array([
            [1, K1 * T[0] * F2, K1 * T[0] * F3],
            [-K2 * T[1], 1, 0],
            [0, -K3 * T[2], 1],
        ])
        nodes = np.linalg.solve(matrix, [K1 * T[0] * k_in, 0, 0])
        result.append(np.dot(summing, nodes))
    return np.array(result)


def test_response_matches_nodal_solution(design):
    f = np.array([0.6e6, 1.85e6, 1.9e6, 1.95e6, 2.0e6, 2.06e6, 2.3e6, 5e6])
    args = (design.K, design.K0p, (design.F2p, design.F3p), design.Bp)
    expected = _nodal(f, F0, design.Q0, *args)
    assert np.allclose(flf.ideal_response(f, F0, design.Q0, *args), expected, rtol=1e-9)


def test_example_gain_at_centre():
    example = flf.example_design()
    K1, K2, K3 = example.K
    B1, B2, B3 = example.Bp
    expected = K1 * example.K0p * (B1 + B2 * K2 + B3 * K2 * K3) / (
        1 + K1 * K2 * example.F2p + K1 * K2 * K3 * example.F3p)
    assert expected == pytest.approx(0.9794, abs=1e-4)
    assert flf.ideal_response([F0], F0, 15.7, example.K, example.K0p,
                              (example.F2p, example.F3p), example.Bp)[0] == pytest.approx(expected)


def test_scalar_and_per_biquad_arguments_agree(design, grid):
    same = design.response(grid, f0=[F0] * 3, q0=[design.Q0] * 3)
    assert np.allclose(design.response(grid), same)


def test_derived_figures(design, grid):
    result = flf.figures(grid, design.response(grid))
    assert result["fc"] == pytest.approx(F0, rel=1e-4)
    assert result["gain"] == pytest.approx(0.0, abs=0.01)
    assert result["ripple"] == pytest.approx(0.158, abs=0.01)
    assert result["atten"] == pytest.approx(46.1, abs=0.2)


def test_example_figures(grid):
    result = flf.figures(grid, flf.example_design().response(grid))
    assert result["gain"] == pytest.approx(-0.18, abs=0.01)
    assert result["ripple"] == pytest.approx(0.17, abs=0.01)


@pytest.mark.parametrize("scale", [1.05, 0.95, 1.01])
def test_centre_with_q0_offset(design, grid, scale):
    h = design.response(grid, q0=design.Q0 * scale)
    assert centre_frequency(grid, h) == pytest.approx(F0, rel=1e-3)


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_centre_of_one_biquad(grid, scale):
    h = flf.biquad_response(grid, F0, 15.7 * scale)
    assert centre_frequency(grid, h) == pytest.approx(F0, rel=1e-3)


def test_ripple_grows_with_biquad_offset(design, grid):
    def ripple(offset):
        f0 = np.array([F0, F0, F0 * (1 + offset)])
        h = design.response(grid, f0=f0)
        return ripple_db(grid, h, centre_frequency(grid, h))

    nominal, small, large = ripple(0), ripple(0.0025), ripple(0.005)
    assert nominal < small < large
    assert large == pytest.approx(1.13, abs=0.05)


def test_synthesize_rejects_bad_stopband():
    with pytest.raises(ValueError):
        flf.synthesize(stop_db=0.05)
