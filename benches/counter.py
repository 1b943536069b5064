# ==============================================================================
# counter.py : Verilated counter on the model's test oscillation
# ==============================================================================

import os
import resource
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import filter as bench
import measure
import oscillation
import testmode

MODEL_DECK = bench.ROOT / "model" / "denflf_model.sp"
MODEL_OSDI = bench.ROOT / "build" / "model" / "gm_ota.osdi"
COSIM = bench.ROOT / "build" / "cosim" / "test_counter_cosim.so"

VDD          = 1.2
GU_CODE16    = 376.52e-6     # S, design value of denflf_model.sp
GU_STEP      = 1.0153        # servo's geometric step a code
T_CLOCK      = testmode.T_CLOCK
T_CLOCK_EDGE = testmode.T_CLOCK_EDGE
T_FIRST_PIN  = 0.2e-6
T_CLOCK_ON   = 0.5e-6
T_PIN        = 1.02e-6       # between two rising clock edges
T_RUN        = 72e-6         # from the second pin's last rise, past done
T_MAX_STEP   = 2e-9

# sequence of test_counter, in rising clk_ref edges from the second pin
ENTRY_EDGES  = 2
OSC_EN_EDGES = ENTRY_EDGES + 80
DONE_EDGES   = ENTRY_EDGES + 320 + 800

# The slicer passes two registers, so the 800 counted intervals lie between
# the 239th and the 1039th clk_ref edge after the edge that raised osc_en.
WINDOW_FROM  = 239
WINDOW_TO    = 1039

CODES_AC = (0, 16, 31)


@dataclass
class Case:
    name: str
    code: int = 16
    order: str = "en_first"
    en_drop: tuple = None     # s after T_PIN, fall and rise again
    clock_stop: tuple = None  # s after T_PIN, start and length

    @property
    def t_entry(self):
        """Last rise of the second pin, from which the sequence runs."""
        return T_PIN + (self.en_drop[1] if self.en_drop else 0)

    @property
    def t_stop(self):
        return self.t_entry + T_RUN + (self.clock_stop[1] if self.clock_stop else 0)


CASES = [
    Case("code16_en_first"),
    Case("code16_test_first", order="test_first"),
    Case("code0_en_first", code=0),
    Case("code31_test_first", code=31, order="test_first"),
    Case("en_drop", en_drop=(40e-6, 42e-6)),
    Case("clock_stop", order="test_first", clock_stop=(35e-6, 5e-6)),
    Case("en_low", order="en_low"),
]


def unit_gm(code):
    bench.code_bits(code)
    return GU_CODE16 * GU_STEP ** (code - 16)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def clock_rises(case):
    """Rising clk_ref edges (start of each 300 ps ramp), with the stop left out."""
    rises = []
    time = T_CLOCK_ON
    while time < case.t_stop:
        if case.clock_stop:
            start, length = T_PIN + case.clock_stop[0], case.clock_stop[1]
            if start <= time < start + length:
                time = start + length
                continue
        rises.append(time)
        time += T_CLOCK
    return np.array(rises)


def clock_source(rises):
    points = ["0 0"]
    for rise in rises:
        fall = rise + T_CLOCK / 2
        for time, level in ((rise, "0"), (rise + T_CLOCK_EDGE, "{vdd}"), (fall, "{vdd}"),
                            (fall + T_CLOCK_EDGE, "0")):
            points.append(f"{time * 1e9:.4f}n {level}")
    rows = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    return "vck clk_ref 0 pwl(\n" + "\n".join(f"+ {row}" for row in rows) + " )"


def pin_source(name, *toggles):
    """Pin that starts low and toggles at the given times with 2 ns edges."""
    if not toggles:
        return f"v{name} {name} 0 0"
    points, level = ["0 0"], "0"
    for time in toggles:
        after = "0" if level != "0" else "{vdd}"
        points += [f"{time} {level}", f"{time + 2e-9} {after}"]
        level = after
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def pins(case):
    if case.order == "en_low":
        return [pin_source("test", T_FIRST_PIN), pin_source("en")]
    first, second = ("en", "test") if case.order == "en_first" else ("test", "en")
    drop = [T_PIN + time for time in case.en_drop] if case.en_drop else []
    return [
        pin_source(first, T_FIRST_PIN, *(drop if first == "en" else [])),
        pin_source(second, T_PIN, *(drop if second == "en" else [])),
    ]


# The slicer is a comparator on BP1, held low while osc_en is low as the
# clocked latch is. Its 1 mV tanh gives the solver a smooth step, and the
# bridge's threshold at vdd/2 falls on BP1's zero crossing itself.
def deck(case, rises, data):
    lines = [
        f"* counter bench case {case.name}",
        f'.include "{MODEL_DECK}"',
        f".param vdd={VDD}",
        *pins(case),
        clock_source(rises),
        "cload outp outn 2p",
        f"xdut 0 0 outp outn osc_en denflf_model gu={unit_gm(case.code):.6g} vdd={VDD}",
        "bslice slice 0 v = {vdd} * v(xdut.on) * 0.5 * (1 + tanh(v(xdut.v1p, xdut.v1n) / 1m))",
        testmode.counter_lines(),
        ".control",
        f"pre_osdi {MODEL_OSDI}",
        "set num_threads=1",
        "set xtrtol=7",
        "option reltol=1e-4",
        "save xdut.v1p xdut.v1n count_v done_v osc_en",
        f"tran 1n {case.t_stop} 0 {T_MAX_STEP}",
        f"wrdata {data} v(xdut.v1p)-v(xdut.v1n) v(count_v) v(done_v) v(osc_en)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ac_deck(code, data):
    return "\n".join([
        f"* counter bench: f0 of biquad 1 in test mode, code {code}",
        f'.include "{MODEL_DECK}"',
        f"vos osc_en 0 {VDD}",
        "cload outp outn 2p",
        f"xdut 0 0 outp outn osc_en denflf_model gu={unit_gm(code):.6g} vdd={VDD}",
        "iacp 0 xdut.v1p dc 0 ac 0.5u",
        "iacn xdut.v1n 0 dc 0 ac 0.5u",
        ".control",
        f"pre_osdi {MODEL_OSDI}",
        "set num_threads=1",
        "save xdut.v1p xdut.v1n",
        "ac lin 4001 1.2e6 3.2e6",
        f"wrdata {data} v(xdut.v1p)-v(xdut.v1n)",
        ".endc",
        ".end",
    ]) + "\n"


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def simulate(folder, name, text, minutes=10):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise bench.BenchError(f"{name}: ngspice ran longer than {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    found = [match[0].strip() for match in bench.ERRORS.finditer(output)]
    if done.returncode != 0 or found:
        raise bench.BenchError(f"{name}: ngspice failed ({found[:2] or 'exit code ' + str(done.returncode)}); "
                               f"see {log}")


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

class Checks:
    def __init__(self):
        self.failures = 0
        self.checks = 0
        self.lock = threading.Lock()

    def expect(self, ok, case, what):
        with self.lock:
            self.checks += 1
            if not ok:
                self.failures += 1
                print(f"FAIL {case.name}: {what}")


def rise_time(time, v, level, after=0.0):
    """First time v rises through level after a given time, or None."""
    above = v >= level
    index = np.flatnonzero(~above[:-1] & above[1:] & (time[1:] > after))
    if index.size == 0:
        return None
    low = index[0]
    return float(time[low] + (level - v[low]) * (time[low + 1] - time[low]) / (v[low + 1] - v[low]))


def judge(case, folder, checks):
    rises = clock_rises(case)
    data = folder / f"{case.name}.txt"
    simulate(folder, case.name, deck(case, rises, data))
    time, (bp1, count_v, done_v, osc_en) = measure.read_tran(data, vectors=4)
    centres = rises + T_CLOCK_EDGE / 2
    found = {}

    if case.order == "en_low":
        checks.expect(np.max(np.abs(count_v)) < 0.5, case, "count moved with en low")
        checks.expect(np.max(done_v) < 0.5, case, "done rose with en low")
        checks.expect(np.max(osc_en) < 0.5 * VDD, case, "osc_en rose with en low")
        amplitude = float(np.max(np.abs(bp1)))
        checks.expect(amplitude < 1e-3, case, f"BP1 reached {1e3 * amplitude:.3g} mV with en low")
        return found | {f"{case.name}_count": round(float(np.max(np.abs(count_v)))),
                        f"{case.name}_expected": 0, f"{case.name}_bp1_max_mv": 1e3 * amplitude}

    # en low in the count: everything clears and stays clear until en returns
    if case.en_drop is not None:
        drop, back = (T_PIN + time_after for time_after in case.en_drop)
        before = (time > drop - 0.2e-6) & (time < drop)
        cleared = (time > drop + 20e-9) & (time < back)
        count_before = round(float(count_v[before][-1]))
        count_cleared = round(float(np.max(np.abs(count_v[cleared]))))
        checks.expect(count_before > 0, case, "nothing was counted before en fell")
        checks.expect(count_cleared == 0, case, "count did not clear when en fell")
        checks.expect(np.max(done_v[cleared]) < 0.5, case, "done rose while en was low")
        checks.expect(np.max(osc_en[cleared]) < 0.5 * VDD, case, "osc_en stayed high after en fell")
        found |= {f"{case.name}_count_before": count_before, f"{case.name}_count_cleared": count_cleared}

    t_osc = rise_time(time, osc_en, 0.5 * VDD, case.t_entry)
    if t_osc is None:
        checks.expect(False, case, "osc_en never rose")
        return found
    osc_edges = oscillation.edges_between(centres, case.t_entry, t_osc)
    checks.expect(osc_edges == OSC_EN_EDGES, case, f"osc_en rose at edge {osc_edges}, not {OSC_EN_EDGES}")
    found[f"{case.name}_osc_en_edge"] = osc_edges
    first = int(np.searchsorted(centres, t_osc)) - 1

    t_done = rise_time(time, done_v, 0.5, t_osc)
    if t_done is None:
        checks.expect(False, case, "done never rose")
    else:
        done_edges = oscillation.edges_between(centres, case.t_entry, t_done)
        checks.expect(done_edges == DONE_EDGES, case, f"done rose at edge {done_edges}, not {DONE_EDGES}")
        found[f"{case.name}_done_edge"] = done_edges

    samples = centres[first + WINDOW_FROM:first + WINDOW_TO + 1]
    if samples.size != WINDOW_TO - WINDOW_FROM + 1:
        raise bench.BenchError(f"{case.name}: the run ends before the count window")
    freq = oscillation.crossing_frequency(time, bp1, samples[0], samples[-1])
    crossings = oscillation.zero_crossings(time, bp1, samples[0], samples[-1])
    expected = oscillation.expected_count(samples, freq, crossings)
    # an undefined bit reads as half its weight
    count = round(float(count_v[-1]))
    checks.expect(abs(count_v[-1] - count) < 0.05, case, f"count reads {count_v[-1]:.3f}, not a whole number")
    checks.expect(oscillation.count_within(count, expected), case, f"count {count} against {expected:.2f} expected")
    amplitude = measure.settled_amplitude(time, bp1, samples[-1] - 10e-6, samples[-1])
    return found | {
        f"{case.name}_count": count,
        f"{case.name}_expected": expected,
        f"{case.name}_osc_mhz": freq / 1e6,
        f"{case.name}_amp_bp1_mv": 1e3 * amplitude,
    }


def small_signal_f0(folder, code):
    data = folder / f"f0_code{code}.txt"
    simulate(folder, f"f0_code{code}", ac_deck(code, data))
    freq, (v1,) = measure.read_ac(data, vectors=1)
    return oscillation.resonance_frequency(freq, v1, 1e-6)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def counter():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "model"
    except KeyError:
        raise bench.BenchError("SIGNOFF_DIR is not set: run this bench through signoff") from None
    for path in (MODEL_OSDI, COSIM):
        if not path.is_file():
            raise bench.BenchError(f"{path} is missing: run make cosim model")
    folder.mkdir(parents=True, exist_ok=True)
    print(f"note: model at its design values, gu(code) = {GU_CODE16 * 1e6:.2f} uA/V * {GU_STEP}^(code - 16)")

    checks = Checks()
    values = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(judge, case, folder, checks) for case in CASES]
        for run in runs:
            values |= run.result()

    # compression pull of the count against biquad 1's small-signal f0
    for code in CODES_AC:
        f0 = small_signal_f0(folder, code)
        name = next(case.name for case in CASES if case.order != "en_low" and case.code == code)
        values[f"f0_bp1_code{code}_mhz"] = f0 / 1e6
        values[f"count_at_f0_code{code}"] = oscillation.count_at(f0)
        values[f"count_pull_code{code}_pct"] = 100 * (values[f"{name}_osc_mhz"] * 1e6 / f0 - 1)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["ngspice_cpu_s"] = cpu.ru_utime + cpu.ru_stime
    values["checks"] = checks.checks
    values["failures"] = checks.failures
    bench.report(values)


if __name__ == "__main__":
    bench.main(counter)
