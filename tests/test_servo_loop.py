# ==============================================================================
# test_servo_loop.py : servo bench loop gain on a known loop
# ==============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "servo.sp"
sys.path.insert(0, str(ROOT / "benches"))

import measure as m  # noqa: E402

FIRST = "alter @vinj[acmag] = 1"
LAST = "let pm = 180 + phase_fu"
SLIPPED = "let ti = -i(vinj)/(1 - i(vinj))"


class LoopError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bench lines and the case run
# ------------------------------------------------------------------------------

def bench_lines(text):
    """The bench's two injection sources and its lines from the injections to pm."""
    lines = text.splitlines()
    sources = [line for line in lines if re.match(r"(vinj|iinj)\s", line)]
    stripped = [line.strip() for line in lines]
    if len(sources) != 2 or FIRST not in stripped or LAST not in stripped:
        raise LoopError("the deck has no vinj and iinj pair or no loop-gain lines")
    start = stripped.index(FIRST)
    stop = stripped.index(LAST, start)
    return sources, lines[start:stop + 1]


def run_case(folder, sources, loop):
    if shutil.which("ngspice") is None:
        raise LoopError("ngspice is not on PATH")
    text = (CASES / "servo_loop.cir").read_text()
    text = text.replace("* @sources\n", "\n".join(sources) + "\n")
    text = text.replace("* @loop\n", "\n".join(loop) + "\n")
    (folder / "case.cir").write_text(text)
    run = subprocess.run(["ngspice", "-b", "case.cir"], cwd=folder, capture_output=True,
                         text=True, timeout=120)
    found = re.search(r"^pm\s*=\s*(\S+)", run.stdout, re.M)
    if run.returncode != 0 or found is None or not (folder / "loop.txt").exists():
        raise LoopError(f"ngspice gave no loop gain: {run.stdout[-400:]}{run.stderr[-400:]}")
    freq, (loop_gain,) = m.read_ac(folder / "loop.txt", vectors=1)
    return freq, loop_gain, float(found.group(1))


def known_loop(freq):
    """T = g1 Z1 g2 (Z2 || 1/(s Cg)); the injection source shunts rg."""
    s = 2j * np.pi * freq
    z1 = 100e3 / (1 + s * 100e3 * 1e-9)
    z2 = 30e3 / (1 + s * 30e3 * 1e-12)
    zg = 1 / (s * 5e-12)
    return 1e-3 * z1 * 0.1e-3 * z2 * zg / (z2 + zg)


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_bench_loop_gain_on_known_loop(tmp_path):
    sources, loop = bench_lines(DECK.read_text())
    freq, loop_gain, pm = run_case(tmp_path, sources, loop)
    expected = known_loop(freq)
    assert np.allclose(loop_gain, expected, rtol=1e-3)
    assert m.phase_margin_deg(freq, expected) == pytest.approx(64.3, abs=0.1)
    assert pm == pytest.approx(m.phase_margin_deg(freq, expected), abs=0.3)


def test_slipped_current_sign_overstates_margin(tmp_path):
    sources, loop = bench_lines(DECK.read_text())
    stripped = [line.strip() for line in loop]
    current = [i for i, line in enumerate(stripped) if line.startswith("let ti =")]
    assert len(current) == 1
    loop[current[0]] = SLIPPED
    freq, loop_gain, pm = run_case(tmp_path, sources, loop)
    assert not np.allclose(loop_gain, known_loop(freq), rtol=0.1)
    assert pm > m.phase_margin_deg(freq, known_loop(freq)) + 20


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_deck_without_loop_lines_raises():
    text = DECK.read_text().replace(LAST, "let pm = 0")
    with pytest.raises(LoopError):
        bench_lines(text)
    with pytest.raises(LoopError):
        bench_lines("servo\n.end\n")


def test_garbled_loop_lines_raise(tmp_path):
    sources, loop = bench_lines(DECK.read_text())
    with pytest.raises(LoopError):
        run_case(tmp_path, sources, [line.replace("i(vinj)", "i(vnone)") for line in loop])
