# ==============================================================================
# parameters.py : model parameters from the block benches
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import family  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

F0          = 1.9975e6     # Hz
GM_UNIT     = 376.52e-6    # S, the k = 1 integrator at the design point
TRIM_CODES  = 32

# cap_cmim at tt: 1.5 fF/um2 and 40 aF/um of edge
CAP_AREA    = 1.5e-15 / 1e-12
CAP_EDGE    = 40e-18 / 1e-6

# family of each ota_gm in the model netlist, as the family bench groups them
FAMILIES = {
    "damping":  ["xd"],
    "input":    ["xgin", "xgc2", "xgc3"],
    "feedback": ["xgf2", "xgf3"],
    "summing":  ["xgs1", "xgs2", "xgs3", "xg0"],
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def cap_cmim(width_um, length_um):
    return CAP_AREA * width_um * length_um * 1e-12 + CAP_EDGE * 2 * (width_um + length_um) * 1e-6


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def read_figures(text, required=()):
    """The "name = value" lines of a bench's output as a dictionary."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match is None:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"figure {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"figure {match[1]} is not finite: {match[2]!r}")
        figures[match[1]] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise MeasureError(f"the bench printed no {', '.join(missing)}")
    return figures


# ------------------------------------------------------------------------------
# Gm scale and node capacitance
# ------------------------------------------------------------------------------

def unit_gm(figures, code):
    """Unit Gm at a code, geometric between the unitgm bench's codes 0, 16 and 31."""
    if not isinstance(code, int) or not 0 <= code < TRIM_CODES:
        raise MeasureError(f"trim code {code!r} is outside 0 to {TRIM_CODES - 1}")
    points = [(0, "gm_code0_uav"), (16, "gm_code16_uav"), (31, "gm_code31_uav")]
    gm = {}
    for point, name in points:
        if name not in figures:
            raise MeasureError(f"the unitgm bench printed no {name}")
        gm[point] = measure._positive(figures[name], name) * 1e-6
    if not gm[0] < gm[16] < gm[31]:
        raise MeasureError("unit Gm does not rise through codes 0, 16 and 31")
    low, high = (0, 16) if code <= 16 else (16, 31)
    return gm[low] * (gm[high] / gm[low]) ** ((code - low) / (high - low))


def unity_frequency(freq, h):
    """First frequency where |h| falls through 1, log-log between samples."""
    freq = measure._axis(freq, "frequency")
    magnitude = np.abs(measure._values(h, freq, "integrator response"))
    if np.any(magnitude == 0):
        raise MeasureError("the integrator response is zero somewhere")
    below = np.flatnonzero((magnitude[1:] < 1) & (magnitude[:-1] >= 1))
    if below.size == 0:
        raise MeasureError("the integrator gain never falls through 1 in the data")
    index = below[0] + 1
    x0, x1 = math.log(freq[index - 1]), math.log(freq[index])
    y0, y1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    return math.exp(x0 - y0 * (x1 - x0) / (y1 - y0))


def node_capacitance(gm, f_unity, grounded):
    """Floating capacitance of an integrator's node pair from its unity frequency.

    The integrator bench loads each output with the grounded capacitor too,
    which counts half into the differential node, so that share is taken off.
    """
    gm = measure._positive(gm, "Gm")
    f_unity = measure._positive(f_unity, "unity frequency")
    grounded = measure._number(grounded, "grounded capacitance")
    total = gm / (2 * math.pi * f_unity)
    floating = total - grounded / 2
    if floating <= 0:
        raise MeasureError(f"the grounded {grounded:.4g} F is more than the node's {total:.4g} F")
    return floating


def node_load(freq, into_p, into_n, f=F0):
    """Floating capacitance and conductance that a driven node pair carries.

    into_p and into_n are the currents that the drive pushes into the two
    nodes per volt of differential drive, as the negated branch currents of
    its two sources. Grounded loads count half, as they do across the pair.
    """
    freq = measure._axis(freq, "frequency")
    f = measure._positive(f, "frequency point")
    if f < freq[0] or f > freq[-1]:
        raise MeasureError(f"{f:.6g} Hz lies outside the data ({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    into_p = measure._values(into_p, freq, "current into the + node")
    into_n = measure._values(into_n, freq, "current into the - node")
    if not (np.iscomplexobj(into_p) and np.iscomplexobj(into_n)):
        raise MeasureError("node currents must be complex")
    admittance = (into_p - into_n) / 2
    real = float(np.interp(f, freq, admittance.real))
    imaginary = float(np.interp(f, freq, admittance.imag))
    return imaginary / (2 * math.pi * f), real


# ------------------------------------------------------------------------------
# Loss and excess phase
# ------------------------------------------------------------------------------

def lag_time_constant(lag_mrad, f=F0):
    """Time constant of one pole that lags by lag_mrad at f."""
    lag = measure._number(lag_mrad, "lag") / 1e3
    f = measure._positive(f, "frequency")
    if not 0 <= lag < math.pi / 2:
        raise MeasureError(f"a lag of {lag_mrad} mrad needs a pole that the model cannot give")
    return math.tan(lag) / (2 * math.pi * f)


def integrator_loss_lag(dc_gain_db, phase_error_mrad, f=F0):
    """DC gain and the excess-phase time constant of an integrator.

    The phase error at f is the finite gain's lead atan(1/A) less the excess
    pole's lag, measured where the integrator's unity frequency is f.
    """
    gain = 10 ** (measure._number(dc_gain_db, "DC gain") / 20)
    if gain <= 1:
        raise MeasureError(f"a DC gain of {dc_gain_db} dB does not make an integrator")
    lead = math.atan(1 / gain)
    lag = lead - measure._number(phase_error_mrad, "phase error") / 1e3
    return gain, lag_time_constant(1e3 * lag, f)


def tanh_gain_ratio(amplitude, vlim):
    """Describing gain of vlim tanh(v / vlim) for a sine, against its slope at zero."""
    phase = np.linspace(0, 2 * np.pi, 1024, endpoint=False)
    out = vlim * np.tanh(amplitude * np.sin(phase) / vlim)
    return float(2 * np.mean(out * np.sin(phase)) / amplitude)


def limit_voltage(ratio, amplitude):
    """Input scale vlim = ilim / gm of a tanh that has the bench's describing gain."""
    ratio = measure._number(ratio, "Gm ratio")
    amplitude = measure._positive(amplitude, "amplitude")
    if not 0.5 < ratio < 1:
        raise MeasureError(f"a large-signal Gm ratio of {ratio} is not a tanh compression")
    return brentq(lambda vlim: tanh_gain_ratio(amplitude, vlim) - ratio, amplitude / 20, amplitude * 1e3)


def family_parameters(figures, placed, design, f=F0):
    """Each family's Gm against its netlist k, and its time constant.

    The family bench gives every member's Gm against its design ratio and
    its lag at f. Both are averaged over the family's members.
    """
    found = {}
    for name, members in FAMILIES.items():
        ratios, lags = [], []
        for member in members:
            key = member[1:]
            for figure in (f"{key}_gm_ratio", f"{key}_lag_mrad"):
                if figure not in figures:
                    raise MeasureError(f"the family bench printed no {figure}")
            if member not in placed or member not in design:
                raise MeasureError(f"no netlist or design ratio for {member}")
            ratio = measure._positive(figures[f"{key}_gm_ratio"], f"{key}_gm_ratio")
            ratios.append(ratio * measure._positive(design[member], member)
                          / measure._positive(placed[member], member))
            lags.append(figures[f"{key}_lag_mrad"])
        found[name] = (float(np.mean(ratios)), lag_time_constant(float(np.mean(lags)), f))
    return found


def netlist_ratios():
    placed = family.netlist_ratios()
    return placed, family.design_ratios(placed)


# ------------------------------------------------------------------------------
# Parameter set
# ------------------------------------------------------------------------------

def model_parameters(gu, integrator, family_figures, f=F0):
    """Gm scale, integrator loss and lag, and each family's ratio and lag."""
    gain, tint = integrator_loss_lag(integrator["dc_gain_db"], integrator["phase_error_mrad"], f)
    placed, design = netlist_ratios()
    families = family_parameters(family_figures, placed, design, f)
    return {
        "gu": measure._positive(gu, "unit Gm"), "gain": gain, "tint": tint,
        "kd": placed["xd"], "rd": families["damping"][0], "td": families["damping"][1],
        "ri": families["input"][0], "ti": families["input"][1],
        "rf": families["feedback"][0], "tf": families["feedback"][1],
        "rs": families["summing"][0], "ts": families["summing"][1],
    }


def model_gm(values, member):
    """Gm that the model netlist gives one ota_gm."""
    placed, _ = netlist_ratios()
    family_of = {name: group for group, names in FAMILIES.items() for name in names}
    if member not in family_of:
        raise MeasureError(f"{member} is not a small transconductor of the model")
    ratio = {"damping": "rd", "input": "ri", "feedback": "rf", "summing": "rs"}[family_of[member]]
    return placed[member] * values[ratio] * values["gu"]
