# ==============================================================================
# test_trim.py : trim search on the model's count
# ==============================================================================

import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import filter as bench  # noqa: E402
import oscillation  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 1.0153


def counts(at16=200.0):
    return lambda code: at16 * STEP ** (code - 16)


# ------------------------------------------------------------------------------
# Target
# ------------------------------------------------------------------------------

def test_target_is_the_centre_count_lowered_by_the_pull():
    assert oscillation.count_at(bench.F_CENTRE) == pytest.approx(199.75)
    assert trim.TARGET_COUNT == pytest.approx(199.75 * (1 - 0.00145))
    assert trim.TARGET_COUNT == pytest.approx(199.460, abs=1e-3)


# ------------------------------------------------------------------------------
# Nearest code
# ------------------------------------------------------------------------------

def test_nearest_code_known_answer():
    assert bench.nearest_code(counts(), 200.0) == 16
    assert bench.nearest_code(counts(), 200.0 * STEP ** 5) == 21
    assert bench.nearest_code(counts(), 100.0) == 0
    assert bench.nearest_code(counts(), 400.0) == 31


def test_nearest_code_either_side_of_the_midpoint():
    low, high = counts()(16), counts()(17)
    middle = (low + high) / 2
    assert bench.nearest_code(counts(), middle - 0.01) == 16
    assert bench.nearest_code(counts(), middle + 0.01) == 17
    assert bench.nearest_code(lambda code: 167.0 + 2 * code, 200.0) == 16


def test_nearest_code_on_whole_counts():
    # 199 and 200 lie 0.46 and 0.54 from the target, so code 16 is kept
    table = {code: 199.0 + 3 * (code - 16) if code <= 16 else 200.0 + 3 * (code - 17) for code in range(32)}
    assert bench.nearest_code(table.__getitem__, trim.TARGET_COUNT) == 16
    assert bench.nearest_code(table.__getitem__, 199.6) == 17


def test_nearest_code_tries_each_code_once_and_few():
    tried = []

    def count_of(code):
        tried.append(code)
        return counts()(code)

    bench.nearest_code(count_of, trim.TARGET_COUNT)
    assert len(set(tried)) <= 6


def test_nearest_code_rejects_a_falling_figure():
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.nearest_code(lambda code: 300.0 - code, 280.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -1.0, 0.0, None, "199"])
def test_nearest_code_rejects_a_garbled_figure(bad):
    with pytest.raises(bench.BenchError, match="not a positive number"):
        bench.nearest_code(lambda code: bad if code == 15 else counts()(code), 199.0)


def test_nearest_code_rejects_a_bad_target():
    with pytest.raises(MeasureError):
        bench.nearest_code(counts(), -1.0)


# ------------------------------------------------------------------------------
# Count from a trace
# ------------------------------------------------------------------------------

def oscillation_trace(freq, amplitude=lambda t: 0.018 + 0 * t, stop=66e-6, step=2e-9):
    t = np.arange(0, stop, step)
    return t, amplitude(t) * np.sin(2 * math.pi * freq * t + 0.3)


@pytest.mark.parametrize("freq, count", [(1.9975e6, 199.75), (2.0e6, 200.0), (1.0e6, 100.0)])
def test_trace_count_known_answer(freq, count):
    t, v = oscillation_trace(freq)
    assert oscillation.trace_count(t, v, 15e-6, 65e-6) == pytest.approx(count, abs=0.01)


def test_trace_count_rejects_a_dying_or_growing_oscillation():
    t, v = oscillation_trace(2e6, lambda t: 0.018 * np.exp(-t / 10e-6))
    with pytest.raises(MeasureError, match="not steady"):
        oscillation.trace_count(t, v, 15e-6, 65e-6)
    t, v = oscillation_trace(2e6, lambda t: 1e-3 * np.exp(t / 20e-6))
    with pytest.raises(MeasureError, match="not steady"):
        oscillation.trace_count(t, v, 15e-6, 65e-6)


def test_trace_count_rejects_no_oscillation_and_garbled_traces():
    t = np.arange(0, 66e-6, 2e-9)
    with pytest.raises(MeasureError, match="not steady"):
        oscillation.trace_count(t, np.zeros_like(t), 15e-6, 65e-6)
    t, v = oscillation_trace(2e6)
    v[20000] = math.nan
    with pytest.raises(MeasureError):
        oscillation.trace_count(t, v, 15e-6, 65e-6)
    with pytest.raises(MeasureError):
        oscillation.trace_count(t[:-1], v, 15e-6, 65e-6)
    with pytest.raises(MeasureError, match="shorter"):
        oscillation.trace_count(t, v, 15e-6, 20e-6)


# ------------------------------------------------------------------------------
# Model count
# ------------------------------------------------------------------------------

def test_model_count_at_design_values(tmp_path):
    # the counter bench's expected counts at codes 16 and 0 (design notes 1.28)
    assert trim.model_count({"gu": 376.52e-6}, tmp_path / "code16") == pytest.approx(201.66, abs=0.05)
    assert trim.model_count({"gu": 376.52e-6 * STEP ** -16}, tmp_path / "code0") == pytest.approx(158.17, abs=0.05)


def test_model_count_fails_without_an_oscillation(tmp_path):
    with pytest.raises(MeasureError, match="not steady"):
        trim.model_count({"gu": 376.52e-6, "xt": -0.5}, tmp_path / "damped")


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

class Stub:
    """Model pieces that give a count of 200 at code 16 and 1.53% a code."""

    def __init__(self, monkeypatch, at16=200.0):
        self.unity_codes = []
        monkeypatch.setattr(trim.model, "part", lambda context, name, header: copy.copy(context))
        monkeypatch.setattr(trim.model, "blocks", self.blocks)
        monkeypatch.setattr(trim.model, "parameter_set", lambda figures: {"gu": 400e-6, "cint": 30e-12})
        monkeypatch.setattr(trim.integrator, "unity_frequency", self.unity)
        monkeypatch.setattr(trim, "model_count", lambda values, folder: at16 * values["gu"] / 400e-6)
        monkeypatch.setattr(trim.model, "model_figures", lambda values, folder: {"fc_mhz": values["gu"] / 200e-6})

    def blocks(self, context, code):
        self.netlist = context.netlist
        return {"f_unity": 2e6, "code": code}

    def unity(self, context, name, header, code):
        self.unity_codes.append(code)
        return 2e6 * STEP ** (code - 16)


class Context:
    folder = Path("/nonexistent")
    netlist = Path("/nonexistent/extracted.spice")
    header = ".temp 27\n.param vdd=1.2\n"

    def at_trim_conditions(self):
        return self.header


def test_search_picks_the_code_nearest_the_target(monkeypatch):
    stub = Stub(monkeypatch, at16=200.0 * STEP ** -3)
    code, figures, (header, reference) = trim.fresh_search(Context())
    assert code == 19
    assert figures["trim_code"] == 19
    assert figures["trim_count_model"] == pytest.approx(200.0)
    assert figures["trim_target_count"] == pytest.approx(trim.TARGET_COUNT)
    assert figures["trim_fc_model_27c_mhz"] == pytest.approx(2.0 * STEP ** 3)
    assert reference["code"] == 16
    assert 16 not in stub.unity_codes


def test_search_scales_gm_by_the_unity_frequency(monkeypatch):
    Stub(monkeypatch, at16=trim.TARGET_COUNT * STEP ** 4.4)
    code, figures, _ = trim.fresh_search(Context())
    assert code == 12
    assert figures["trim_count_model"] == pytest.approx(trim.TARGET_COUNT * STEP ** 0.4)


def test_search_runs_its_decks_on_a_given_netlist(monkeypatch):
    stub = Stub(monkeypatch)
    context = Context()
    trim.fresh_search(context)
    assert stub.netlist == context.netlist
    trim.fresh_search(context, netlist=Path("/nonexistent/denflf.sp"))
    assert stub.netlist == Path("/nonexistent/denflf.sp")
    assert context.netlist == Path("/nonexistent/extracted.spice")


def test_trimmed_keeps_a_forced_code(monkeypatch):
    monkeypatch.setenv("DENFLF_CODE", "7")
    monkeypatch.setattr(trim, "search", lambda context: pytest.fail("the search ran with a forced code"))
    assert trim.trimmed(Context()) == (7, {"trim_code": 7})
    monkeypatch.setenv("DENFLF_CODE", "32")
    with pytest.raises(bench.BenchError, match="outside"):
        trim.trimmed(Context())


# ------------------------------------------------------------------------------
# Stored searches
# ------------------------------------------------------------------------------

HEADER = """* ss_hot
.lib /kit/cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
"""


class CornerContext(bench.Context):
    def __init__(self, folder, netlist, header=HEADER):
        self.folder, self.netlist, self.header = folder, netlist, header


@pytest.fixture
def project(tmp_path):
    for name, text in (("circuits/denflf.sp", ".subckt denflf\n.ends\n"), ("benches/trim.py", "# search\n"),
                       ("model/gm_ota.va", "// model\n"), ("build/model/gm_ota.osdi", "osdi")):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench ac\n.subckt biquad\n.ends\n")
    return tmp_path, netlist


class Counted:
    def __init__(self, monkeypatch, root):
        self.calls = []
        monkeypatch.setattr(trim.bench, "ROOT", root)
        monkeypatch.setattr(trim, "fresh_search", self.search)

    def search(self, context, netlist=None):
        self.calls.append(context.header)
        return 20 + len(self.calls), {"trim_code": 20 + len(self.calls)}, (context.at_trim_conditions(), {"f_unity": 2e6})


def test_corners_of_one_process_share_a_search(monkeypatch, project, capsys):
    root, netlist = project
    counted = Counted(monkeypatch, root)
    cold = HEADER.replace("* ss_hot", "* ss_cold").replace(".temp 125", ".temp -40")
    first = trim.search(CornerContext(root / "run" / "spec" / "ac" / "ss_hot", netlist))
    other = netlist.with_name("thd.spice")
    other.write_text(netlist.read_text().replace("bench ac", "bench thd"))
    second = trim.search(CornerContext(root / "run" / "spec" / "thd" / "ss_cold", other, cold))
    assert first == second and first[0] == 21
    assert counted.calls == [HEADER]
    assert f"taken from {root / 'run' / 'spec' / 'ac' / 'ss_hot' / 'trim'}" in capsys.readouterr().out
    assert len(list((root / "run" / "trim").glob("*.pickle"))) == 1


def test_a_bench_outside_a_signoff_run_searches_alone(monkeypatch, project):
    root, netlist = project
    counted = Counted(monkeypatch, root)
    assert trim.run_store(root / "run" / "spec" / "ac" / "tt") == root / "run" / "trim"
    assert trim.run_store(root / "bench") is None
    trim.search(CornerContext(root / "bench", netlist))
    trim.search(CornerContext(root / "bench", netlist))
    assert len(counted.calls) == 2


def test_another_process_or_source_makes_its_own_search(monkeypatch, project):
    root, netlist = project
    counted = Counted(monkeypatch, root)
    cache = root / "build" / "trim"
    assert trim.search(CornerContext(root / "ss", netlist), cache=cache)[0] == 21
    tt = HEADER.replace("mos_ss", "mos_tt")
    assert trim.search(CornerContext(root / "tt", netlist), cache=cache)[0] == 21
    assert trim.search(CornerContext(root / "tt", netlist, tt), cache=cache)[0] == 22
    (root / "circuits" / "denflf.sp").write_text(".subckt denflf\nr1 a b 1k\n.ends\n")
    assert trim.search(CornerContext(root / "ss", netlist), cache=cache)[0] == 23
    netlist.write_text(netlist.read_text().replace(".ends", "m1 d g s b n\n.ends"))
    assert trim.search(CornerContext(root / "ss", netlist), cache=cache)[0] == 24
    assert len(counted.calls) == 4


def test_a_garbled_stored_search_fails(monkeypatch, project):
    root, netlist = project
    Counted(monkeypatch, root)
    cache = root / "build" / "trim"
    trim.search(CornerContext(root / "ss", netlist), cache=cache)
    stored, = cache.glob("*.pickle")
    stored.write_bytes(b"not a search")
    with pytest.raises(bench.BenchError, match="cannot be read"):
        trim.search(CornerContext(root / "ss", netlist), cache=cache)


def test_a_missing_netlist_fails(monkeypatch, project):
    root, netlist = project
    Counted(monkeypatch, root)
    with pytest.raises(OSError):
        trim.search(CornerContext(root / "ss", root / "missing.spice"), cache=root / "build" / "trim")
