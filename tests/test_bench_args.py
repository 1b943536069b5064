# ==============================================================================
# test_bench_args.py : argument checks of the whole-filter bench library
# ==============================================================================

import sys
from types import SimpleNamespace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import filter as bench  # noqa: E402


def test_code_bits_both_ends():
    assert bench.code_bits(0) == [0, 0, 0, 0, 0]
    assert bench.code_bits(31) == [1, 1, 1, 1, 1]
    assert bench.code_bits(16) == [0, 0, 0, 0, 1]
    assert bench.code_bits(1) == [1, 0, 0, 0, 0]


@pytest.mark.parametrize("code", [-1, 32, 3.0, "7", None])
def test_code_bits_rejects(code):
    with pytest.raises(bench.BenchError):
        bench.code_bits(code)


def test_forced_code(monkeypatch):
    monkeypatch.delenv("DENFLF_CODE", raising=False)
    assert bench.forced_code() is None
    monkeypatch.setenv("DENFLF_CODE", "31")
    assert bench.forced_code() == 31


@pytest.mark.parametrize("text", ["32", "-1", "x", "", "1.5"])
def test_forced_code_rejects(monkeypatch, text):
    monkeypatch.setenv("DENFLF_CODE", text)
    with pytest.raises(bench.BenchError):
        bench.forced_code()


def test_context_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.Context()


def test_with_conditions_replaces_both_lines():
    header = "* tt\n.temp 125\n.param vdd=1.08\n"
    text = bench.with_conditions(header, temp=27, vdd=1.2)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text and "125" not in text
    with pytest.raises(bench.BenchError):
        bench.with_conditions("* no lines\n", temp=27, vdd=1.2)


def fake_runs(monkeypatch, failing):
    """run_once that fails the 2 us ramp for the names in failing."""
    calls = []

    def run_once(context, name, header, body, control, minutes, prelude, op_line, netlist):
        calls.append((name, op_line))
        if op_line == bench.OP_BY_TRANSIENT and name in failing:
            raise bench.BenchError(f"{name}: ngspice failed (['transient op failed'])")
        return "ok"

    monkeypatch.setattr(bench, "run_once", run_once)
    return calls


def test_slow_ramp_kept_after_a_failure(monkeypatch):
    calls = fake_runs(monkeypatch, failing={"a"})
    context = SimpleNamespace(slow_ramp=False)
    bench.run(context, "a", "", "", "")
    bench.run(context, "b", "", "", "")
    assert calls == [("a", bench.OP_BY_TRANSIENT), ("a_slow", bench.OP_BY_SLOW_TRANSIENT),
                     ("b_slow", bench.OP_BY_SLOW_TRANSIENT)]
    assert context.slow_ramp


def test_fast_ramp_while_it_converges(monkeypatch):
    calls = fake_runs(monkeypatch, failing=set())
    context = SimpleNamespace(slow_ramp=False)
    bench.run(context, "a", "", "", "")
    bench.run(context, "b", "", "", "")
    assert calls == [("a", bench.OP_BY_TRANSIENT), ("b", bench.OP_BY_TRANSIENT)]
    assert not context.slow_ramp


def test_other_errors_are_not_retried(monkeypatch):
    def run_once(*args):
        raise bench.BenchError("a: ngspice failed (['timestep too small'])")

    monkeypatch.setattr(bench, "run_once", run_once)
    context = SimpleNamespace(slow_ramp=False)
    with pytest.raises(bench.BenchError):
        bench.run(context, "a", "", "", "")
    assert not context.slow_ramp
