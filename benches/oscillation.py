# ==============================================================================
# oscillation.py : test oscillation's frequency and expected count
# ==============================================================================

import numpy as np

import measure
from measure import MeasureError

WINDOW_CYCLES = 800
F_REF = 16e6


# ------------------------------------------------------------------------------
# Zero crossings
# ------------------------------------------------------------------------------

def zero_crossings(t, v, t_from, t_to):
    """Times where v changes sign inside a window, linear between samples."""
    t, v = measure._trace(t, v)
    measure._window(t, v, t_from, t_to)
    positive = v > 0
    index = np.flatnonzero(positive[1:] != positive[:-1])
    times = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times[(times >= t_from) & (times <= t_to)]


def crossing_frequency(t, v, t_from, t_to, minimum=5):
    """Frequency over the whole periods between the window's zero crossings.

    An offset makes alternate half periods unequal, so the span always ends
    on a crossing of the same direction as the first.
    """
    times = zero_crossings(t, v, t_from, t_to)
    if times.size < minimum:
        raise MeasureError(f"{times.size} zero crossings from {t_from:.6g} to {t_to:.6g} s, "
                           f"fewer than {minimum}: no oscillation")
    halves = (times.size - 1) // 2 * 2
    return halves / (2 * (times[halves] - times[0]))


# ------------------------------------------------------------------------------
# Clock edges and counts
# ------------------------------------------------------------------------------

def edges_between(rises, t_from, t_to):
    """Rising clock edges after t_from up to and including t_to."""
    rises = measure._axis(rises, "clock edges", minimum=1)
    t_from, t_to = measure._number(t_from, "start"), measure._number(t_to, "end")
    if t_to < t_from:
        raise MeasureError(f"end {t_to:.6g} s lies before start {t_from:.6g} s")
    return int(np.count_nonzero((rises > t_from) & (rises <= t_to)))


def expected_count(samples, freq, crossings):
    """Slicer edges that a counter sampling at the given clock edges should see.

    An interval between samples shorter than half a period holds at most one
    crossing, so it adds twice the frequency times its length. A longer one,
    where the clock stopped, shows the counter only whether the slicer
    changed, which is the parity of the crossings inside it.
    """
    samples = measure._axis(samples, "sampling edges", minimum=2)
    freq = measure._positive(freq, "frequency")
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or not np.all(np.isfinite(crossings)):
        raise MeasureError("crossing times must be one finite row")
    lengths = np.diff(samples)
    short = lengths <= 1 / (2 * freq)
    total = 2 * freq * float(lengths[short].sum())
    for start, end in zip(samples[:-1][~short], samples[1:][~short]):
        total += int(np.count_nonzero((crossings > start) & (crossings <= end))) % 2
    return total


def count_within(count, expected, tolerance=1.0):
    count = measure._number(count, "count")
    expected = measure._number(expected, "expected count")
    if count != int(count) or count < 0:
        raise MeasureError(f"count must be a whole number of at least 0, got {count!r}")
    return abs(count - expected) <= tolerance


def count_at(freq, window_cycles=WINDOW_CYCLES, f_ref=F_REF):
    """Both edges of a steady oscillation over the count window."""
    return 2 * measure._positive(freq, "frequency") * window_cycles / measure._positive(f_ref, "reference")


def trace_count(t, v, t_from, t_to, window_cycles=WINDOW_CYCLES, f_ref=F_REF, span=5e-6, tolerance=0.1):
    """Count that the oscillation between t_from and t_to would give over the count window.

    A dying or still growing oscillation crosses zero all the same, so the
    amplitude over the first and last span of the window must agree within
    the tolerance.
    """
    span = measure._positive(span, "span")
    if t_to - t_from < 2 * span:
        raise MeasureError(f"a window of {t_to - t_from:.6g} s is shorter than two spans of {span:.6g} s")
    first = measure.settled_amplitude(t, v, t_from, t_from + span)
    last = measure.settled_amplitude(t, v, t_to - span, t_to)
    if not first > 0 or abs(last / first - 1) > tolerance:
        raise MeasureError(f"the amplitude goes from {first:.4g} to {last:.4g} over the window: not steady")
    return count_at(crossing_frequency(t, v, t_from, t_to), window_cycles, f_ref)


# ------------------------------------------------------------------------------
# Small-signal f0
# ------------------------------------------------------------------------------

def resonance_frequency(freq, v, current):
    """Frequency where the admittance current / v turns from inductive to capacitive.

    The susceptance passes zero at f0 whatever the sign of the damping, so
    this holds for the negatively damped resonator of the test mode.
    """
    freq, v = measure._complex(freq, v, "node voltage")
    current = measure._number(current, "current")
    if current == 0 or np.any(v == 0):
        raise MeasureError("the admittance needs a non-zero current and voltage")
    susceptance = (current / v).imag
    index = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if index.size != 1:
        raise MeasureError(f"the susceptance turns positive {index.size} times in the data, not once")
    low = index[0]
    b0, b1 = susceptance[low], susceptance[low + 1]
    return float(freq[low] - b0 * (freq[low + 1] - freq[low]) / (b1 - b0))
