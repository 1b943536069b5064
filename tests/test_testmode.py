# ==============================================================================
# test_testmode.py : pin orders, deck timing and figures of the test-mode bench
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import filter as bench  # noqa: E402
import testmode  # noqa: E402


def run_values(**orders):
    values = {}
    for order, (error, start, count) in orders.items():
        values |= {f"count_error_{order}_pct": error, f"osc_start_{order}_us": start,
                   f"count_{order}": count, f"done_{order}": 1}
    return values


# ------------------------------------------------------------------------------
# Pin orders
# ------------------------------------------------------------------------------

def test_orders_at_corners():
    assert testmode.orders_at("tt") == ("en_first", "test_first")
    for corner in ("ss_hot", "ss_cold", "ff_cold"):
        assert testmode.orders_at(corner) == ("test_first",)


@pytest.mark.parametrize("corner", [None, ""])
def test_orders_need_a_corner(corner):
    with pytest.raises(bench.BenchError):
        testmode.orders_at(corner)


# ------------------------------------------------------------------------------
# Worse pin order
# ------------------------------------------------------------------------------

def test_worse_order_either_way():
    both = ("en_first", "test_first")
    found = testmode.locked_figures(run_values(en_first=(-1.5, 9.0, 199), test_first=(0.8, 12.5, 203)), both)
    assert found == {"count_error_pct": -1.5, "osc_start_us": 12.5, "count": 203}
    found = testmode.locked_figures(run_values(en_first=(0.8, 12.5, 199), test_first=(-1.5, 9.0, 203)), both)
    assert found == {"count_error_pct": -1.5, "osc_start_us": 12.5, "count": 203}


def test_one_order():
    found = testmode.locked_figures(run_values(test_first=(0.4, 11.0, 201)), ("test_first",))
    assert found == {"count_error_pct": 0.4, "osc_start_us": 11.0, "count": 201}


def test_missing_or_unfinished_run_fails():
    both = ("en_first", "test_first")
    with pytest.raises(bench.BenchError):
        testmode.locked_figures(run_values(test_first=(0.4, 11.0, 201)), both)
    values = run_values(en_first=(0.1, 9.0, 199), test_first=(0.4, 11.0, 201))
    values["done_en_first"] = 0
    with pytest.raises(bench.BenchError):
        testmode.locked_figures(values, both)
    with pytest.raises(bench.BenchError):
        testmode.locked_figures(values, ())


# ------------------------------------------------------------------------------
# Deck timing
# ------------------------------------------------------------------------------

def counter_cycles():
    text = (ROOT / "rtl" / "test_counter.sv").read_text()
    cycles = {name: int(value) for name, value in re.findall(r"parameter int unsigned (\w+)_CYCLES\s*=\s*(\d+)", text)}
    assert set(cycles) == {"BIAS", "SETTLE", "COUNT"}
    return cycles


def test_done_before_the_end():
    cycles = counter_cycles()
    # two cycles of the reset synchroniser, then the settle and count windows
    done = testmode.T_EDGE + (2 + cycles["SETTLE"] + cycles["COUNT"] + 1) * testmode.T_CLOCK
    assert done < testmode.T_STOP - 1e-6
    assert testmode.T_STOP - 20e-6 > done - cycles["COUNT"] * testmode.T_CLOCK


def test_clock_and_pins():
    deck = testmode.pins(16, "test_first")
    assert f"ven enp 0 pulse(0 {{vdd}} {testmode.T_EDGE} " in deck
    assert f"vtest testp 0 pwl(0 0 {testmode.T_RAMP} {{vdd}})" in deck
    assert f"vdd vdd 0 pwl(0 0 {testmode.T_RAMP} {{vdd}})" in deck
    assert "vt4 t4p 0 pwl(0 0 2e-06 {vdd*1})" in deck and "vt0 t0p 0 pwl(0 0 2e-06 {vdd*0})" in deck
    deck = testmode.pins(16, "en_first")
    assert f"vtest testp 0 pulse(0 {{vdd}} {testmode.T_EDGE} " in deck

    points = re.findall(r"([\d.]+)n (0|\{vdd\})", testmode.clock())
    first_rise = min(float(time) for time, level in points if level == "{vdd}") * 1e-9
    assert testmode.T_RAMP < first_rise - testmode.T_CLOCK_EDGE < testmode.T_EDGE
    assert float(points[-1][0]) * 1e-9 >= testmode.T_STOP - testmode.T_CLOCK
