# ==============================================================================
# test_flow.py : route and slack readers of the counter flow
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import FlowError, route_violations, worst_slacks  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def test_route_last_count_after_larger_ones():
    assert route_violations(case("route_clean.log")) == 0


def test_route_last_count_after_smaller_one():
    # an antenna repair reroutes a clean layout into two violations
    assert route_violations(case("route_rerouted.log")) == 2


@pytest.mark.parametrize("name", ["route_unfinished.log", "route_garbled.log", "route_empty.log"])
def test_route_unreadable_fails(name):
    with pytest.raises(FlowError):
        route_violations(case(name))


def test_route_blank_log_fails():
    with pytest.raises(FlowError):
        route_violations("")


# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------

def test_slack_met():
    setup, hold = worst_slacks(case("sta_met.log"))
    assert setup == pytest.approx(48.7747, abs=1e-4)
    assert hold == pytest.approx(0.3818, abs=1e-4)


def test_slack_violated_keeps_sign_and_order():
    # hold is reported ahead of setup here, and is the smaller of the two
    setup, hold = worst_slacks(case("sta_violated.log"))
    assert setup == pytest.approx(3.5, abs=1e-4)
    assert hold == pytest.approx(-0.0125, abs=1e-5)


@pytest.mark.parametrize(
    "name",
    ["sta_no_hold.log", "sta_unconstrained.log", "sta_garbled.log", "sta_twice.log"],
)
def test_slack_unreadable_fails(name):
    with pytest.raises(FlowError):
        worst_slacks(case(name))


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

def reuse(work):
    return subprocess.run(
        [sys.executable, str(ROOT / "flow" / "run_flow.py"), "--reuse", "--work", str(work)],
        capture_output=True,
        text=True,
    )


def test_script_without_layout_fails(tmp_path):
    result = reuse(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_script_without_timing_fails(tmp_path):
    logs = tmp_path / "logs" / "ihp-sg13g2" / "test_counter" / "base"
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(case("route_clean.log"))
    result = reuse(tmp_path)
    assert result.returncode != 0
    assert "route_violations" not in result.stdout
