#!/usr/bin/env python3
# ==============================================================================
# model_records.py : model records too long for CI
# ==============================================================================

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import counter  # noqa: E402
import measure  # noqa: E402
import oscillation  # noqa: E402
import parameters as p  # noqa: E402
import run_model  # noqa: E402
import testmode  # noqa: E402
from measure import MeasureError  # noqa: E402

import plotting  # noqa: E402
import results  # noqa: E402

CORNERS    = ["tt", "ss_hot", "ss_cold", "ff_cold"]
RECORDS    = ["montecarlo", "thd", "fullband", "testmode"]
DOCUMENT   = ROOT / "doc" / "model_records.rst"
BUILD      = ROOT / "build" / "records"
F_TARGET   = 1.9975e6
F_TONE     = 2.0e6
PERIODS    = 20

# limits of the ripple and fc_error rows
RIPPLE_MAX_DB = 1.0
FC_ERROR_PCT  = 3.0

# Monte Carlo
SAMPLES = 100
SEED    = 1

# f0 spread of the three biquads in place over the eight mismatch samples of
# the ac bench at tt (clean-clone CI run of a45d9f8, schematic), in %
MEASURED_SPREAD_PCT = [0.2064, 0.107, 0.2361, 0.1187, 0.1254, 0.09188, 0.1189, 0.1716]

# mean range of three normal samples in standard deviations
RANGE_OF_THREE = 1.6926

# cap_cmim mismatch of the kit: 1% / sqrt(area in um2) for each capacitor;
# each floating node is eight 48.7 um squares
CAP_MISMATCH   = 0.01
CAP_SIDE_UM    = 48.7
CAP_PER_NODE   = 8

# THD sweep, differential input in mVpp, stopped one level past 1.5 dB of
# compression
LEVELS_MVPP    = [25, 50, 100, 150, 200, 250, 300, 400, 500, 600, 800, 1000]
STOP_DROP_DB   = 1.5
REFERENCE_MVPP = 200

# THD and tone gain of the thd bench at 200 mVpp (clean-clone CI run of
# cda5893, schematic)
TRANSISTOR_TONE = {
    "tt":      (-51.24, -0.930),
    "ss_hot":  (-58.96, -1.360),
    "ss_cold": (-48.03, -1.200),
    "ff_cold": (-42.39, -1.256),
}

# test oscillation
TESTMODE_CORNER = "tt"

INSTANCE = re.compile(r"(?m)^xdut inp inn outp outn (?:0 )?denflf_model (.*)$")
SETTING  = re.compile(r"^(\w+)=(\S+)$")
SMALL_K  = re.compile(r"(?m)^n(g\w+) .*\bgm=\{([0-9.]+)\*m\1\*")
PARAMETERS = ["gu", "gain", "tint", "kd", "rd", "td", "ri", "ti", "rf", "tf", "rs", "ts", "cint", "ccm", "ckick",
              "cx1", "gx1", "cx2", "gx2", "cx3", "gx3"]


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------

def bench_log(folder, bench, corner):
    path = Path(folder) / corner / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise RecordError(f"no {bench} bench output at {corner}: {path} is missing")
    return path


def instance_values(deck_text):
    """Model parameters on the xdut line of a model AC deck."""
    found = INSTANCE.findall(deck_text)
    if len(found) != 1:
        raise RecordError(f"the deck holds {len(found)} denflf_model instances, not one")
    values = {}
    for item in found[0].split():
        match = SETTING.match(item)
        if match is None:
            raise RecordError(f"{item!r} on the model instance is not NAME=VALUE")
        values[match[1]] = measure._number(match[2], match[1])
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise RecordError(f"the model instance sets no {', '.join(missing)}")
    return values


def model_set(mbench, corner):
    """Code and parameters that the model bench used at a corner.

    The bench prints only some of its parameters, so the full set is read
    back from the instance line of the model AC deck that it ran.
    """
    log = bench_log(mbench, "model", corner)
    figures = p.read_figures(log.read_text(), ["trim_code", "model_fc_mhz"])
    deck = log.parent / "model" / "model_ac.sp"
    if not deck.is_file():
        raise RecordError(f"{deck} is missing")
    return int(figures["trim_code"]), instance_values(deck.read_text()), figures


def limit_set(integrator, corner, code):
    """Integrator's Gm ratio at 100 mV and the tanh limit that gives it."""
    log = bench_log(integrator, "integrator", corner)
    figures = p.read_figures(log.read_text(), ["trim_code", "gm_100mv_ratio"])
    if int(figures["trim_code"]) != code:
        raise RecordError(f"the integrator bench at {corner} ran at code {int(figures['trim_code'])}, "
                          f"the model at {code}")
    ratio = figures["gm_100mv_ratio"]
    return ratio, p.limit_voltage(ratio, 0.1)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# ------------------------------------------------------------------------------
# Monte Carlo
# ------------------------------------------------------------------------------

def mismatch_sigmas():
    """Relative sigmas of an integrator's Gm and of a floating node capacitance.

    f0 of a biquad goes as the root of its two Gm over its two capacitances,
    so its sigma is the root of half the sum of one Gm's and one node's
    variance. The Gm sigma is what is left of the measured spread after the
    kit's capacitor mismatch.
    """
    sigma_f0 = float(np.mean(MEASURED_SPREAD_PCT)) / 100 / RANGE_OF_THREE
    sigma_cap = CAP_MISMATCH / CAP_SIDE_UM / math.sqrt(CAP_PER_NODE)
    return math.sqrt(2 * sigma_f0 ** 2 - sigma_cap ** 2), sigma_cap, sigma_f0


def small_ratios():
    """Design ratio k of each small transconductor in the model netlist."""
    found = {name: float(k) for name, k in SMALL_K.findall(run_model.DECK.read_text())}
    if len(found) != 9:
        raise RecordError(f"the model netlist gives {len(found)} small transconductors, not 9")
    return found


def draw_sample(rng, values, sigma_gm, sigma_cap, ratios):
    """Mismatch factors of one sample.

    Every small transconductor is a scaled copy of the unit, so its sigma is
    the unit's over the root of its k.
    """
    factors = {}
    for index in (1, 2, 3):
        factors[f"ma{index}"] = 1 + sigma_gm * rng.standard_normal()
        factors[f"mb{index}"] = 1 + sigma_gm * rng.standard_normal()
        factors[f"md{index}"] = 1 + sigma_gm / math.sqrt(values["kd"]) * rng.standard_normal()
        factors[f"mcb{index}"] = 1 + sigma_cap * rng.standard_normal()
        factors[f"mcl{index}"] = 1 + sigma_cap * rng.standard_normal()
    for name, k in ratios.items():
        factors[f"m{name}"] = 1 + sigma_gm / math.sqrt(k) * rng.standard_normal()
    return factors


def sample_figures(values, folder):
    found = run_model.figures(run_model.simulate(values, folder))
    f0 = [found[f"f0_{index}_mhz"] for index in (1, 2, 3)]
    return {
        "fc_mhz": found["fc_mhz"],
        "fc_error_pct": 100 * (1e6 * found["fc_mhz"] - F_TARGET) / F_TARGET,
        "ripple_db": found["ripple_db"],
        "atten_0p6_db": found["atten_0p6_db"],
        "f0_spread_pct": 100 * (max(f0) - min(f0)) / (sum(f0) / 3),
    }


def montecarlo(args):
    code, values, _ = model_set(args.mbench, "tt")
    sigma_gm, sigma_cap, sigma_f0 = mismatch_sigmas()
    ratios = small_ratios()
    rng = np.random.default_rng(SEED)
    folder = BUILD / "montecarlo"

    nominal = sample_figures(values, folder / "nominal")
    samples = []
    for index in range(SAMPLES):
        factors = draw_sample(rng, values, sigma_gm, sigma_cap, ratios)
        samples.append(sample_figures(values | factors, folder / f"sample{index + 1}"))

    limits = {"ripple_db": (None, RIPPLE_MAX_DB), "fc_error_pct": (-FC_ERROR_PCT, FC_ERROR_PCT)}
    passing = measure.passing_samples(samples, limits)
    ripple_only = measure.passing_samples(samples, {"ripple_db": limits["ripple_db"]})
    fc_only = measure.passing_samples(samples, {"fc_error_pct": limits["fc_error_pct"]})
    return {
        "code": code, "samples": SAMPLES, "seed": SEED,
        "sigma_f0_pct": 100 * sigma_f0, "sigma_gm_pct": 100 * sigma_gm, "sigma_cap_pct": 100 * sigma_cap,
        "small_sigma_pct": {name: 100 * sigma_gm / math.sqrt(k) for name, k in ratios.items()}
        | {"damping": 100 * sigma_gm / math.sqrt(values["kd"])},
        "nominal": nominal, "per_sample": samples,
        "passing": len(passing), "passing_ripple": len(ripple_only), "passing_fc": len(fc_only),
    }


# ------------------------------------------------------------------------------
# THD against input level
# ------------------------------------------------------------------------------

def tone_run(values, level_mvpp, folder):
    """THD and tone gain of the model for a 2.0 MHz tone of the level."""
    folder = Path(folder)
    data = folder.resolve() / "tone.txt"
    side = level_mvpp / 4e3
    body = f"""vsp sp 0 dc 0 sin(0 {side:.6g} {F_TONE:g})
vsn sn 0 dc 0 sin(0 {-side:.6g} {F_TONE:g})
rsp sp inp 1k
rsn sn inn 1k
cload outp outn 2p
xdut inp inn outp outn 0 denflf_model {run_model.instance(values)}
"""
    control = f"option reltol=1e-4\ntran 2n 30u 0 5n\nwrdata {data} v(outp)-v(outn) v(sp)-v(sn)"
    run_model.run_deck(folder, "tone", body, control)
    time, (out, source) = measure.read_tran(data, vectors=2)
    distortion, amplitude = measure.thd_db(time, out, F_TONE, PERIODS)
    return {"level_mvpp": level_mvpp, "thd_db": distortion, "out_mvpp": 2e3 * amplitude,
            "gain_db": measure.tone_gain_db(time, source, out, F_TONE, PERIODS)}


def thd_corner(args, corner):
    code, values, _ = model_set(args.mbench, corner)
    ratio, vlim = limit_set(args.integrator, corner, code)
    values = values | {"vlim": vlim}
    points = []
    for level in LEVELS_MVPP:
        points.append(tone_run(values, level, BUILD / "thd" / corner / f"level{level}"))
        if points[0]["gain_db"] - points[-1]["gain_db"] >= STOP_DROP_DB:
            break
    found = {"code": code, "gm_100mv_ratio": ratio, "vlim_mv": 1e3 * vlim, "points": points}
    levels = [point["level_mvpp"] for point in points]
    try:
        found["compression_mvpp"] = measure.compression_point(levels, [point["gain_db"] for point in points])
    except MeasureError as error:
        found["compression_error"] = str(error)
    reference = next((point for point in points if point["level_mvpp"] == REFERENCE_MVPP), None)
    if reference is None:
        raise RecordError(f"the sweep at {corner} holds no {REFERENCE_MVPP} mVpp point")
    found["reference"] = reference
    return found


def thd(args):
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {corner: pool.submit(thd_corner, args, corner) for corner in args.corners}
        found, failed = {}, {}
        for corner, run in runs.items():
            try:
                found[corner] = run.result()
            except (RecordError, MeasureError) as error:
                failed[corner] = str(error)
    return {"corners": found, "failed": failed}


# ------------------------------------------------------------------------------
# Full band
# ------------------------------------------------------------------------------

BAND_POINTS_MHZ = [0.1, 0.6, 6, 20]


def fullband(args):
    found, failed = {}, {}
    for corner in args.corners:
        try:
            code, values, bench = model_set(args.mbench, corner)
            response = run_model.simulate(values, BUILD / "fullband" / corner, 0.1e6, 20e6)
            freq, out = response["freq"], response["out"]
            figures = run_model.figures(response)
            peak = figures["gain_db"]
            high = freq >= 6e6
            corner_found = {
                "code": code,
                "fc_mhz": figures["fc_mhz"],
                "fc_error_pct": 100 * (1e6 * figures["fc_mhz"] - F_TARGET) / F_TARGET,
                "bench_fc_mhz": bench["model_fc_mhz"],
                "ripple_db": figures["ripple_db"],
                "gain_db": peak,
                "atten_db": {f"{point:g}": peak - measure.gain_at_db(freq, out, 1e6 * point)
                             for point in BAND_POINTS_MHZ},
                "atten_above_6mhz_min_db": peak - float(measure._db(out[high]).max()),
                "data": str(BUILD / "fullband" / corner / "model_ac.txt"),
            }
            found[corner] = corner_found
        except (RecordError, MeasureError) as error:
            failed[corner] = str(error)
    return {"corners": found, "failed": failed}


# ------------------------------------------------------------------------------
# Test oscillation with the counter
# ------------------------------------------------------------------------------

def testmode_deck(case, values, rises, data):
    lines = [
        f"* model records: test oscillation, code {case.code}",
        f'.include "{counter.MODEL_DECK}"',
        f".param vdd={counter.VDD}",
        *counter.pins(case),
        counter.clock_source(rises),
        "cload outp outn 2p",
        f"xdut 0 0 outp outn osc_en denflf_model {run_model.instance(values)} vdd={counter.VDD}",
        "bslice slice 0 v = {vdd} * v(xdut.on) * 0.5 * (1 + tanh(v(xdut.v1p, xdut.v1n) / 1m))",
        testmode.counter_lines(),
        ".control",
        f"pre_osdi {counter.MODEL_OSDI}",
        "set num_threads=1",
        "set xtrtol=7",
        "option reltol=1e-4",
        "save xdut.v1p xdut.v1n count_v done_v osc_en",
        f"tran 1n {case.t_stop} 0 {counter.T_MAX_STEP}",
        f"wrdata {data} v(xdut.v1p)-v(xdut.v1n) v(count_v) v(done_v) v(osc_en)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def testmode_record(args):
    for path in (counter.MODEL_OSDI, counter.COSIM):
        if not path.is_file():
            raise RecordError(f"{path} is missing: run make cosim model")
    corner = TESTMODE_CORNER
    code, values, _ = model_set(args.mbench, corner)
    ratio, vlim = limit_set(args.integrator, corner, code)
    values = values | {"vlim": vlim}
    folder = BUILD / "testmode"
    folder.mkdir(parents=True, exist_ok=True)

    fc = 1e6 * run_model.figures(run_model.simulate(values, folder / "ac"))["fc_mhz"]

    case = counter.Case("en_first", code=code)
    rises = counter.clock_rises(case)
    data = folder / "oscillation.txt"
    counter.simulate(folder, "oscillation", testmode_deck(case, values, rises, data))
    time, (bp1, count_v, done_v, osc_en) = measure.read_tran(data, vectors=4)

    centres = rises + counter.T_CLOCK_EDGE / 2
    t_osc = counter.rise_time(time, osc_en, 0.5 * counter.VDD, case.t_entry)
    if t_osc is None:
        raise RecordError("osc_en never rose")
    t_done = counter.rise_time(time, done_v, 0.5, t_osc)
    if t_done is None:
        raise RecordError("done never rose")
    first = int(np.searchsorted(centres, t_osc)) - 1
    window = centres[first + counter.WINDOW_FROM:first + counter.WINDOW_TO + 1]
    if window.size != counter.WINDOW_TO - counter.WINDOW_FROM + 1:
        raise RecordError("the run ends before the count window")
    freq = oscillation.crossing_frequency(time, bp1, window[0], window[-1])
    crossings = oscillation.zero_crossings(time, bp1, window[0], window[-1])
    expected = oscillation.expected_count(window, freq, crossings)
    count = round(float(count_v[-1]))
    if abs(count_v[-1] - count) >= 0.05:
        raise RecordError(f"the count reads {count_v[-1]:.3f}, not a whole number")

    # The start step can leave BP1 at or above its settled amplitude, and
    # start_time then has no growth to time; the first period's peak is kept.
    amplitude = measure.settled_amplitude(time, bp1, window[-1] - 10e-6, window[-1])
    first_peak = measure.settled_amplitude(time, bp1, t_osc, t_osc + 1 / freq)
    try:
        start = 1e6 * measure.start_time(time, bp1, t_osc)
    except MeasureError:
        if first_peak < 0.9 * amplitude:
            raise
        start = None
    return {
        "code": code, "gm_100mv_ratio": ratio, "vlim_mv": 1e3 * vlim, "fc_mhz": fc / 1e6,
        "t_osc_en_us": 1e6 * t_osc, "t_done_us": 1e6 * t_done,
        "osc_start_us": start, "first_peak_mv": 1e3 * first_peak,
        "osc_mhz": freq / 1e6,
        "amplitude_mv": 1e3 * amplitude,
        "count": count, "expected": expected,
        "count_error_pct": measure.count_error_pct(count, fc),
        "pull_pct": 100 * (freq / fc - 1),
        "window_us": [1e6 * window[0], 1e6 * window[-1]],
        "data": str(data),
    }


# ------------------------------------------------------------------------------
# Integrator runs for the tanh limit
# ------------------------------------------------------------------------------

def integrator_corner(args, corner):
    """Integrator bench at the model's code; its figures, not its exit code, decide.

    signoff sim exits 1 whenever one of the bench's own rows is missed (the
    DC gain at ss_hot), so the run counts as failed only when the figures
    that the limit needs are not printed.
    """
    code, _, _ = model_set(args.mbench, corner)
    out = Path(args.integrator) / corner
    shutil.rmtree(out, ignore_errors=True)
    environment = os.environ | {"DENFLF_CODE": str(code)}
    done = subprocess.run(["signoff", "sim", "signoff/denflf.toml", "integrator", "--corner", corner,
                           "--samples", "0", "-j", "1", "--out", str(out)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    try:
        return limit_set(args.integrator, corner, code)
    except (RecordError, MeasureError) as error:
        raise RecordError(f"{error}; signoff sim said:\n{done.stdout[-2000:]}{done.stderr[-2000:]}") from None


def integrator(args):
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {corner: pool.submit(integrator_corner, args, corner) for corner in args.corners}
        for corner, run in runs.items():
            ratio, vlim = run.result()
            print(f"{corner}: gm_100mv_ratio = {ratio:.6g}, vlim = {1e3 * vlim:.4g} mV")
    return 0


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

# what a record's figures depend on, for the commit that names its run
SOURCES = ["benches", "circuits", "design", "model", "rtl", "Makefile", "signoff/denflf.toml"]


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *SOURCES],
                             cwd=ROOT, capture_output=True, text=True)
    name = head.stdout.strip() or "unknown"
    return name + (" with uncommitted changes" if changed.stdout.strip() else "")


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def number(value, digits=4):
    return f"{value:.{digits}g}"


def montecarlo_text(found):
    nominal, samples = found["nominal"], found["per_sample"]
    lines = [
        f"Every sample is held at the tt code of the model bench ({found['code']}) and is not retrimmed, "
        f"because mismatch moves fc by far less than a trim step. The {found['samples']} samples are drawn "
        f"with seed {found['seed']}. The spreads are given in the table below.", "",
    ]
    small = found["small_sigma_pct"]
    rows = [
        ["Gm of each integrator (6)", number(found["sigma_gm_pct"], 3),
         f"measured f0 spread of the ac bench's mismatch samples at tt, {found['sigma_f0_pct']:.3f}% "
         "sigma of a biquad's f0, less the capacitors"],
        ["floating node capacitance (6)", number(found["sigma_cap_pct"], 3),
         "kit's cap_cmim mismatch for eight 48.7 um squares"],
        ["Gm of each damping OTA (3)", number(small["damping"], 3), "integrator's over the root of k = 0.076"],
    ]
    for name in ["gin", "gf2", "gf3", "gc2", "gc3", "gs1", "gs2", "gs3", "g0"]:
        label = "g_0" if name == "g0" else f"g_{name[1:]}"
        rows.append([f"Gm of {label}", number(small[name], 3), "integrator's over the root of its k"])
    lines += list_table(["element", "sigma (%)", "source"], rows)

    lines += ["", "The figures of the samples are given in the table below.", ""]
    rows = []
    for name, label, limit in [("ripple_db", "ripple (dB)", f"at most {RIPPLE_MAX_DB:g}"),
                               ("fc_error_pct", "fc error (%)", f"-{FC_ERROR_PCT:g} to {FC_ERROR_PCT:g}"),
                               ("fc_mhz", "fc (MHz)", ""),
                               ("atten_0p6_db", "attenuation at 0.6 MHz (dB)", "at least 30"),
                               ("f0_spread_pct", "f0 spread of the biquads (%)", "")]:
        values = np.array([sample[name] for sample in samples])
        rows.append([label, number(nominal[name]), number(values.mean()), number(values.std(ddof=1), 3),
                     number(values.min()), number(values.max()), limit])
    lines += list_table(["figure", "no mismatch", "mean", "sigma", "lowest", "highest", "limit"], rows)
    lines += ["", f"{found['passing']} of {found['samples']} samples meet both the ripple and the fc limits "
                  f"(yield {100 * found['passing'] / found['samples']:.0f}%). "
                  f"{found['passing_ripple']} meet the ripple limit and {found['passing_fc']} the fc limit."]
    return lines


def thd_text(found):
    corners = found["corners"]
    lines = ["The model's tanh limit at each corner is set so that its describing Gm at 100 mV is the "
             "integrator bench's gm_100mv_ratio at the model's code. The tone gain is taken from the source "
             "behind the 1 kOhm resistors to the output, as in the thd bench, and the 1 dB compression "
             "point is the input level where it falls 1 dB below its value at "
             f"{LEVELS_MVPP[0]} mVpp. The table below compares the model at {REFERENCE_MVPP} mVpp with the "
             "thd bench on the schematic (clean-clone CI run of cda5893, codes 16, 29, 29 and 3).", ""]
    rows = []
    for corner, item in corners.items():
        reference = item["reference"]
        thd_tr, gain_tr = TRANSISTOR_TONE[corner]
        compression = (number(item["compression_mvpp"]) if "compression_mvpp" in item
                       else f"above {item['points'][-1]['level_mvpp']}")
        rows.append([corner, item["code"], number(item["gm_100mv_ratio"]), number(item["vlim_mv"]),
                     f"{reference['thd_db']:.1f}", f"{thd_tr:.1f}", f"{reference['thd_db'] - thd_tr:+.1f}",
                     f"{reference['gain_db']:.2f}", f"{gain_tr:.2f}", f"{reference['gain_db'] - gain_tr:+.2f}",
                     compression])
    lines += list_table(["corner", "code", "Gm ratio at 100 mV", "tanh limit (mV)", "THD, model (dB)",
                         "THD, schematic (dB)", "model less schematic (dB)", "tone gain, model (dB)",
                         "tone gain, schematic (dB)", "model less schematic (dB)",
                         "1 dB compression (mVpp)"], rows)

    lines += ["", "The sweep of the model is given in the table below, THD and tone gain in dB at each "
                  "input level.", ""]
    levels = sorted({point["level_mvpp"] for item in corners.values() for point in item["points"]})
    rows = []
    for level in levels:
        row = [level]
        for item in corners.values():
            point = next((point for point in item["points"] if point["level_mvpp"] == level), None)
            row += ["", ""] if point is None else [f"{point['thd_db']:.1f}", f"{point['gain_db']:.2f}"]
        rows.append(row)
    header = ["level (mVpp)"]
    for corner in corners:
        header += [f"THD {corner}", f"gain {corner}"]
    lines += list_table(header, rows)
    for corner, error in found["failed"].items():
        lines += ["", f"At {corner} the run failed: {error}"]
    return lines


def fullband_text(found):
    corners = found["corners"]
    lines = ["Each corner runs at its model bench code, from 0.1 to 20 MHz. Attenuation is the passband "
             "peak less the gain at the frequency. The figures are given in the table below.", ""]
    rows = []
    for corner, item in corners.items():
        atten = item["atten_db"]
        rows.append([corner, item["code"], number(item["fc_mhz"], 5), f"{item['fc_error_pct']:+.2f}",
                     number(item["ripple_db"], 3), f"{item['gain_db']:.2f}"]
                    + [f"{atten[f'{point:g}']:.1f}" for point in BAND_POINTS_MHZ]
                    + [f"{item['atten_above_6mhz_min_db']:.1f}"])
    lines += list_table(["corner", "code", "fc (MHz)", "fc error (%)", "ripple (dB)", "peak gain (dB)"]
                        + [f"attenuation at {point:g} MHz (dB)" for point in BAND_POINTS_MHZ]
                        + ["least attenuation, 6 to 20 MHz (dB)"], rows)
    lines += ["", "The responses are shown below.", "", ".. image:: model_response_full.png"]
    for corner, error in found["failed"].items():
        lines += ["", f"At {corner} the run failed: {error}"]
    return lines


def testmode_text(found):
    lines = [f"The model runs in test mode at {TESTMODE_CORNER} and its model bench code ({found['code']}), "
             "with the Verilated counter, the counter bench's clk_ref and pins (en at 0.2 us, test at "
             "1.02 us) and its comparator for a slicer. The expected count comes from BP1's own zero "
             "crossings in the count window, as in the counter bench. The figures are given in the table "
             "below.", ""]
    rows = [
        ["model fc, normal mode (MHz)", number(found["fc_mhz"], 5)],
        ["osc_en rises (us)", number(found["t_osc_en_us"])],
        ["oscillation start after osc_en (us)",
         "within the first period" if found["osc_start_us"] is None else number(found["osc_start_us"], 3)],
        ["largest excursion in the first period (mV)", number(found["first_peak_mv"], 3)],
        ["amplitude at BP1 (mV peak differential)", number(found["amplitude_mv"], 3)],
        ["oscillation frequency (MHz)", number(found["osc_mhz"], 5)],
        ["oscillation against fc (%)", f"{found['pull_pct']:+.3f}"],
        ["done rises (us)", number(found["t_done_us"])],
        ["count", found["count"]],
        ["expected count", f"{found['expected']:.2f}"],
        ["count error against fc (%)", f"{found['count_error_pct']:+.2f}"],
    ]
    lines += list_table(["figure", "value"], rows)
    lines += ["", "The oscillation at BP1 and the count are shown below.", "", ".. image:: model_testmode.png"]
    return lines


TEXTS = {"montecarlo": montecarlo_text, "thd": thd_text, "fullband": fullband_text, "testmode": testmode_text}


def section(name, record):
    lines = [f"Written by design/model_records.py from {record['run']} on the model, with parameters from "
             f"{record['parameters']}. Every figure is the model's. ngspice took "
             f"{record['cpu_s']:.1f} s of CPU time.", ""]
    if record.get("error"):
        lines.append(f"The run failed: {record['error']}")
    else:
        lines += TEXTS[name](record["found"])
    return "\n" + "\n".join(lines) + "\n"


def write_section(name, record, document=DOCUMENT):
    text = document.read_text()
    document.write_text(results.replace_section(text, section(name, record), f".. {name}: begin",
                                                f".. {name}: end"))


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_thd(found, png):
    plt = plotting.pyplot()
    figure, (distortion, gain) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for corner, item in found["corners"].items():
        levels = [point["level_mvpp"] for point in item["points"]]
        line, = distortion.semilogx(levels, [point["thd_db"] for point in item["points"]], marker=".",
                                    linewidth=1, label=corner)
        gain.semilogx(levels, [point["gain_db"] for point in item["points"]], marker=".", linewidth=1,
                      color=line.get_color())
        thd_tr, gain_tr = TRANSISTOR_TONE[corner]
        distortion.plot([REFERENCE_MVPP], [thd_tr], marker="x", color=line.get_color(), linestyle="none")
        gain.plot([REFERENCE_MVPP], [gain_tr], marker="x", color=line.get_color(), linestyle="none")
    distortion.axhline(-32, color="grey", linestyle=":")
    for axes in (distortion, gain):
        axes.axvline(REFERENCE_MVPP, color="grey", linestyle=":")
        axes.set_xlabel("input (mVpp differential)")
        axes.grid(True, which="both", alpha=0.3)
        plotting.plain_log_ticks(axes.xaxis, [25, 50, 100, 200, 500, 1000])
    distortion.set_ylabel("THD (dB)")
    gain.set_ylabel("2.0 MHz tone gain (dB)")
    distortion.legend(fontsize=7, loc="upper left")
    figure.suptitle("denflf THD and tone gain against input, model (x: schematic at 200 mVpp)", fontsize=10)
    figure.tight_layout()
    figure.savefig(png)


def plot_fullband(found, png):
    plt = plotting.pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner, item in found["corners"].items():
        freq, (out, _, _, _, pins) = measure.read_ac(item["data"], vectors=5)
        axes.semilogx(freq / 1e6, measure._db(out / pins), linewidth=1,
                      label=f"{corner} (fc {item['fc_mhz']:.3f} MHz)")
    plotting.plain_log_ticks(axes.xaxis, [0.1, 0.2, 0.5, 1, 2, 5, 10, 20])
    axes.axvline(0.6, color="grey", linestyle=":")
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title("denflf full-band response, model, trimmed", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


def plot_testmode(found, png):
    plt = plotting.pyplot()
    time, (bp1, count_v, _, _) = measure.read_tran(found["data"], vectors=4)
    figure, (wave, count) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    wave.plot(1e6 * time, 1e3 * bp1, linewidth=0.4)
    wave.set_ylabel("BP1 (mV)")
    count.plot(1e6 * time, count_v, linewidth=1)
    count.set_ylabel("count")
    count.set_xlabel("time (us)")
    for axes in (wave, count):
        axes.axvline(found["t_osc_en_us"], color="grey", linestyle=":")
        axes.axvline(found["t_done_us"], color="grey", linestyle="--")
        axes.grid(True, alpha=0.3)
    wave.set_title(f"denflf test mode, model at tt, code {found['code']}: count {found['count']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


PLOTS = {"thd": (plot_thd, "model_thd.png"), "fullband": (plot_fullband, "model_response_full.png"),
         "testmode": (plot_testmode, "model_testmode.png")}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

STEPS = {"montecarlo": montecarlo, "thd": thd, "fullband": fullband, "testmode": testmode_record}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a record on the behavioural model and write it to "
                                                 "doc/model_records.rst.")
    parser.add_argument("record", choices=RECORDS + ["integrator"])
    parser.add_argument("--mbench", default=str(BUILD / "mbench"),
                        help="folder with one signoff sim output of the model bench per corner, CORNER/spec/...")
    parser.add_argument("--mbench-run", default="the model bench (signoff sim at each corner)",
                        help="what made the model bench folders")
    parser.add_argument("--integrator", default=str(BUILD / "integrator"),
                        help="folder with one signoff sim output of the integrator bench per corner")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    args = parser.parse_args(argv)

    if args.record == "integrator":
        try:
            return integrator(args)
        except (RecordError, MeasureError) as error:
            print(f"model_records: {error}", file=sys.stderr)
            return 1

    record = {"run": f"`make records-{args.record}` at commit {commit_name()}",
              "parameters": args.mbench_run
              + ("" if args.record in ("montecarlo", "fullband") else
                 " and a tanh limit from the integrator bench (signoff sim at the model's code)")}
    start = cpu_seconds()
    try:
        record["found"] = STEPS[args.record](args)
    except (RecordError, MeasureError, counter.bench.BenchError) as error:
        record["error"] = str(error)
    record["cpu_s"] = cpu_seconds() - start

    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / f"{args.record}.json").write_text(json.dumps(record, indent=1))
    status = 1 if record.get("error") or record.get("found", {}).get("failed") else 0
    try:
        if args.record in PLOTS and not record.get("error"):
            plot, png = PLOTS[args.record]
            plot(record["found"], ROOT / "doc" / png)
        write_section(args.record, record)
    except (results.ResultsError, MeasureError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    if record.get("error"):
        print(f"model_records: {args.record} failed: {record['error']}", file=sys.stderr)
    print(f"model_records: {args.record} written to {DOCUMENT.relative_to(ROOT)} "
          f"({record['cpu_s']:.1f} s of ngspice CPU)")
    return status


if __name__ == "__main__":
    sys.exit(main())
