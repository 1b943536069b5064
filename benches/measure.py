# ==============================================================================
# measure.py : filter, transient and counter measurements
# ==============================================================================

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(ValueError):
    pass


HALF_POWER_DB = 10 * math.log10(2)


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _axis(x, name, minimum=3):
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if x.ndim != 1 or x.size < minimum:
        raise MeasureError(f"{name} needs at least {minimum} samples in one dimension")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name} holds non-finite values")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return x


def _values(y, x, name):
    try:
        y = np.asarray(y)
        if not np.iscomplexobj(y):
            y = y.astype(float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if y.shape != x.shape:
        raise MeasureError(f"{name} has shape {y.shape}, expected {x.shape}")
    if not np.all(np.isfinite(y)):
        raise MeasureError(f"{name} holds non-finite values")
    return y


def _complex(freq, h, name):
    freq = _axis(freq, "frequency")
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive")
    h = _values(h, freq, name)
    if not np.iscomplexobj(h):
        raise MeasureError(f"{name} must be complex")
    return freq, h


def _response(freq, h):
    freq = _axis(freq, "frequency")
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive")
    h = _values(h, freq, "response")
    return freq, _db(h)


def _db(h):
    return 20 * np.log10(np.maximum(np.abs(h), 1e-300))


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} must be finite, got {value!r}")
    return number


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, got {value}")
    return value


# Linear in dB against log frequency between neighbouring samples
def _db_at(freq, db, f):
    f = _positive(f, "frequency point")
    if f < freq[0] or f > freq[-1]:
        raise MeasureError(f"{f:.6g} Hz lies outside the data ({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    return float(np.interp(math.log(f), np.log(freq), db))


def _crossing(freq, db, level, inside, outside):
    x0, x1 = math.log(freq[inside]), math.log(freq[outside])
    y0, y1 = db[inside], db[outside]
    return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns=None):
    """Columns of an ngspice wrdata file as a list of arrays.

    AC vectors come as frequency, real, imaginary and transient vectors as
    time, value, each vector with its own scale column unless
    wr_singlescale is set. A wr_vecnames header line is skipped.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    rows = [line.split() for line in lines if line.strip()]
    if rows and not any(_is_number(item) for item in rows[0]):
        rows = rows[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two data rows")

    width = len(rows[0])
    if columns is not None and width != columns:
        raise MeasureError(f"{path} has {width} columns, expected {columns}")
    try:
        data = np.array([[float(item) for item in row] for row in rows if len(row) == width])
    except ValueError as error:
        raise MeasureError(f"{path} holds a non-numeric entry: {error}") from None
    if data.shape[0] != len(rows):
        raise MeasureError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds non-finite values")
    return [data[:, index] for index in range(width)]


def read_ac(path, vectors=1):
    """Frequency and one complex array a vector from an AC wrdata file."""
    data = read_wrdata(path, columns=3 * vectors)
    freq = _axis(data[0], f"frequency in {path}")
    result = []
    for index in range(vectors):
        if not np.array_equal(data[3 * index], data[0]):
            raise MeasureError(f"{path}: scale of vector {index + 1} differs from the first")
        result.append(data[3 * index + 1] + 1j * data[3 * index + 2])
    return freq, result


def read_tran(path, vectors=1):
    """Time and one array a vector from a transient wrdata file."""
    data = read_wrdata(path, columns=2 * vectors)
    time = _axis(data[0], f"time in {path}")
    result = []
    for index in range(vectors):
        if not np.array_equal(data[2 * index], data[0]):
            raise MeasureError(f"{path}: scale of vector {index + 1} differs from the first")
        result.append(data[2 * index + 1])
    return time, result


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

def passband_peak_db(freq, h):
    freq, db = _response(freq, h)
    return float(db.max())


def _edges(freq, db):
    level = db.max() - HALF_POWER_DB
    above = np.flatnonzero(db >= level)
    low, high = above[0], above[-1]
    if low == 0:
        raise MeasureError("no lower -3 dB edge in the data")
    if high == freq.size - 1:
        raise MeasureError("no upper -3 dB edge in the data")
    return (_crossing(freq, db, level, low, low - 1),
            _crossing(freq, db, level, high, high + 1))


def band_edges(freq, h):
    """Lower and upper -3 dB edges, half power below the passband peak.

    The lower edge is searched downward from the lowest sample above that
    level and the upper edge upward from the highest, so a dip inside the
    passband never moves them.
    """
    freq, db = _response(freq, h)
    return _edges(freq, db)


def centre_frequency(freq, h):
    """Geometric mean of the -3 dB edges of the whole response."""
    low, high = band_edges(freq, h)
    return math.sqrt(low * high)


def ripple_db(freq, h, fc, width=0.2e6):
    freq, db = _response(freq, h)
    fc = _positive(fc, "centre frequency")
    width = _positive(width, "window width")
    start, stop = fc - width / 2, fc + width / 2
    if start <= 0:
        raise MeasureError("ripple window reaches zero frequency")
    inside = db[(freq > start) & (freq < stop)]
    window = np.concatenate(([_db_at(freq, db, start), _db_at(freq, db, stop)], inside))
    return float(window.max() - window.min())


def attenuation_db(freq, h, f_stop=0.6e6):
    """Passband peak minus the gain at f_stop, positive for attenuation."""
    freq, db = _response(freq, h)
    return float(db.max() - _db_at(freq, db, f_stop))


def gain_at_db(freq, h, f):
    freq, db = _response(freq, h)
    return _db_at(freq, db, f)


def phase_at(freq, h, f):
    """Unwrapped phase in radians at f, continued from the lowest frequency.

    The start is taken in -pi to pi, so an integrator reads near -pi/2.
    """
    freq, h = _complex(freq, h, "response")
    if np.any(h == 0):
        raise MeasureError("the response is zero somewhere, so it has no phase")
    f = _positive(f, "frequency point")
    if f < freq[0] or f > freq[-1]:
        raise MeasureError(f"{f:.6g} Hz lies outside the data ({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    phase = np.unwrap(np.angle(h))
    return float(np.interp(math.log(f), np.log(freq), phase))


def magnitude_at(freq, h, f):
    """|h| at f, linear in log frequency between samples."""
    freq, h = _complex(freq, h, "response")
    f = _positive(f, "frequency point")
    if f < freq[0] or f > freq[-1]:
        raise MeasureError(f"{f:.6g} Hz lies outside the data ({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    return float(np.interp(math.log(f), np.log(freq), np.abs(h)))


def transconductor_figures(freq, g, reference, k, f0):
    """Gm at f0 against k times the reference's, and the lag from the lowest point.

    g and reference are short-circuit output currents per volt of input. The
    lag is in mrad and positive for a lag.
    """
    freq = _axis(freq, "frequency")
    g = _values(g, freq, "transconductance")
    reference = _values(reference, freq, "reference transconductance")
    k = _positive(k, "design ratio")
    if not (freq[0] < f0 <= freq[-1]):
        raise MeasureError(f"{f0:.6g} Hz must lie above the lowest point and within the data")
    if np.any(np.abs(reference) == 0):
        raise MeasureError("the reference transconductance is zero somewhere")
    at = lambda h: float(np.interp(math.log(f0), np.log(freq), np.abs(h)))
    ratio = at(g) / (k * at(reference))
    lag = 1e3 * (phase_at(freq, g, freq[0]) - phase_at(freq, g, f0))
    return ratio, lag


def resonance(freq, h):
    """Peak frequency and Q of a single bandpass resonance."""
    freq, db = _response(freq, h)
    peak = int(np.argmax(db))
    if peak == 0 or peak == freq.size - 1:
        raise MeasureError("resonance peak lies at the edge of the data")

    # Parabola through the top three samples in log frequency
    x = np.log(freq[peak - 1:peak + 2])
    y = db[peak - 1:peak + 2]
    curve = np.polyfit(x - x[1], y, 2)
    offset = -curve[1] / (2 * curve[0]) if curve[0] < 0 else 0.0
    f_peak = float(freq[peak] * math.exp(min(max(offset, x[0] - x[1]), x[2] - x[1])))

    low, high = _edges(freq, db)
    return f_peak, f_peak / (high - low)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def read_noise(path, vectors=1):
    """Frequency and one density a vector from a wrdata file of noise1.

    Densities are in V/rtHz, as ngspice's onoise_spectrum and
    inoise_spectrum are.
    """
    freq, densities = read_tran(path, vectors)
    if freq[0] <= 0:
        raise MeasureError(f"{path}: frequency must be positive")
    return freq, [_density(freq, density) for density in densities]


def _density(freq, density):
    density = _values(density, freq, "noise density")
    if np.iscomplexobj(density) or np.any(density <= 0):
        raise MeasureError("a noise density must be real and positive")
    return density


def _noise_data(freq, density):
    freq = _axis(freq, "frequency", minimum=2)
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive")
    return freq, _density(freq, density)


def noise_gain(output, referred):
    """Transfer magnitude from the noise input, output over input-referred density."""
    try:
        output, referred = np.asarray(output, dtype=float), np.asarray(referred, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"noise densities are not numeric: {error}") from None
    if output.shape != referred.shape or output.ndim != 1:
        raise MeasureError("the two noise densities need one equal length")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(referred))):
        raise MeasureError("noise densities hold non-finite values")
    if np.any(output <= 0) or np.any(referred <= 0):
        raise MeasureError("a noise density must be real and positive")
    return output / referred


def density_at(freq, density, f):
    """Density at f, straight in log density against log frequency."""
    freq, density = _noise_data(freq, density)
    f = _positive(f, "frequency point")
    if f < freq[0] or f > freq[-1]:
        raise MeasureError(f"{f:.6g} Hz lies outside the data ({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    return float(math.exp(np.interp(math.log(f), np.log(freq), np.log(density))))


def integrated_noise(freq, density, start, stop):
    """RMS of a noise density from start to stop, in the density's volts.

    The power density is taken as a power of f between neighbouring points,
    so a flat, 1/f or single-pole roll-off is integrated exactly at its ends
    and closely in between, whatever the spacing of the sweep.
    """
    freq, density = _noise_data(freq, density)
    start, stop = _positive(start, "band start"), _positive(stop, "band stop")
    if not stop > start:
        raise MeasureError(f"band {start:.6g} to {stop:.6g} Hz is empty or reversed")
    if start < freq[0] or stop > freq[-1]:
        raise MeasureError(f"band {start:.6g} to {stop:.6g} Hz lies outside the data "
                           f"({freq[0]:.6g} to {freq[-1]:.6g} Hz)")

    # band edges as points of their own
    inside = (freq > start) & (freq < stop)
    points = np.concatenate(([start], freq[inside], [stop]))
    power = np.array([density_at(freq, density, f) ** 2 for f in (start, stop)])
    power = np.concatenate((power[:1], density[inside] ** 2, power[1:]))

    # exact integral of S0 (f / f0)^a over each segment
    ratio = points[1:] / points[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    exponent = slope + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    pieces = np.where(flat, power[:-1] * points[:-1] * np.log(ratio),
                      power[:-1] * points[:-1] * (ratio ** safe - 1) / safe)
    return float(math.sqrt(pieces.sum()))


# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

def _trace(t, v, name="signal"):
    t = _axis(t, "time")
    return t, _values(v, t, name).real


def _window(t, v, t_from, t_to):
    t_from, t_to = _number(t_from, "window start"), _number(t_to, "window end")
    if not t_to > t_from:
        raise MeasureError(f"empty window {t_from:.6g} to {t_to:.6g} s")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError(f"window {t_from:.6g} to {t_to:.6g} s lies outside the data")
    mask = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"fewer than two samples in {t_from:.6g} to {t_to:.6g} s")
    return v[mask]


def _tones(t, signals, f0, periods, harmonics):
    f0 = _positive(f0, "fundamental frequency")
    if _positive(periods, "periods") != int(periods):
        raise MeasureError(f"periods must be a whole number, got {periods}")
    periods = int(periods)
    t_start = t[-1] - periods / f0
    if t_start < t[0]:
        raise MeasureError(f"{periods} periods at {f0:.6g} Hz are longer than the data")

    # Too few raw samples make the resample itself add harmonics.
    raw = np.count_nonzero(t >= t_start)
    if raw < 20 * periods:
        raise MeasureError(f"only {raw} samples in {periods} periods, at least 20 a period needed")

    count = 128 * periods
    grid = t_start + np.arange(count) * (periods / f0 / count)
    result = []
    for v in signals:
        sampled = CubicSpline(t, v)(grid)
        sampled = sampled - sampled.mean()
        amplitudes = []
        for order in range(1, harmonics + 1):
            phasor = np.exp(-2j * np.pi * order * periods * np.arange(count) / count)
            amplitudes.append(2 * abs(np.dot(sampled, phasor)) / count)
        result.append(np.array(amplitudes))
    return result


def thd_db(t, v, f0, periods, harmonics=9):
    """THD in dB over the last whole periods, and the fundamental amplitude."""
    t, v = _trace(t, v)
    amplitudes = _tones(t, [v], f0, periods, harmonics)[0]
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental in the signal")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    return 20 * math.log10(max(distortion, 1e-300) / amplitudes[0]), float(amplitudes[0])


def tone_gain_db(t, vin, vout, f0, periods):
    t, vin = _trace(t, vin, "input")
    vout = _values(vout, t, "output").real
    inp, out = _tones(t, [vin, vout], f0, periods, 1)
    if inp[0] <= 0 or out[0] <= 0:
        raise MeasureError("no fundamental at the input or output")
    return 20 * math.log10(out[0] / inp[0])


def settled_amplitude(t, v, t_from, t_to):
    """Half the peak-to-peak value in a window."""
    t, v = _trace(t, v)
    part = _window(t, v, t_from, t_to)
    return float(part.max() - part.min()) / 2


def start_time(t, v, t_start, fraction=0.9, settle_window=10e-6):
    """Time from t_start until a peak first reaches fraction of the settled amplitude.

    The settled amplitude, centre and period are taken over the last
    settle_window of the data.
    """
    t, v = _trace(t, v)
    settle_window = _positive(settle_window, "settle window")
    t_start = _number(t_start, "start time")
    fraction = _number(fraction, "fraction")
    if not 0 < fraction < 1:
        raise MeasureError(f"fraction must lie between 0 and 1, got {fraction}")
    if not t[0] <= t_start < t[-1] - settle_window:
        raise MeasureError(f"start {t_start:.6g} s leaves no settle window in the data")

    # Settled oscillation
    tail = t >= t[-1] - settle_window
    settled = v[tail]
    centre = (settled.max() + settled.min()) / 2
    amplitude = (settled.max() - settled.min()) / 2
    flips = np.flatnonzero(np.diff(settled >= centre))
    if amplitude <= 0 or flips.size < 4:
        raise MeasureError("no oscillation in the settle window")
    times = t[tail]
    period = 2 * (times[flips[-1]] - times[flips[0]]) / (flips.size - 1)

    # First peak at the threshold
    excursion = np.abs(v - centre)
    threshold = fraction * amplitude
    after = np.flatnonzero(t >= t_start)
    first = after[t[after] <= t_start + period]
    if first.size < 2:
        raise MeasureError("fewer than two samples in the first period")
    if excursion[first].max() >= threshold:
        raise MeasureError("the signal is at amplitude within a period of the start, so it never grows")
    index = after[excursion[after] >= threshold][0]

    e0, e1 = excursion[index - 1], excursion[index]
    crossing = t[index - 1] + (threshold - e0) * (t[index] - t[index - 1]) / (e1 - e0)
    return float(crossing - t_start)


def settle_time(t, y, target, t_from, t_to, tolerance=0.02):
    """Time from t_from until y last enters target +- tolerance before t_to.

    The target is the designed value, not the trace's own end, so a trace
    that never starts (or settles elsewhere) raises instead of reading as
    fast.
    """
    t, y = _trace(t, y)
    target = _number(target, "target")
    if target == 0:
        raise MeasureError("the target must not be zero")
    tolerance = _positive(tolerance, "tolerance")
    part = _window(t, y, t_from, t_to)
    times = t[(t >= t_from) & (t <= t_to)]
    error = np.abs(part / target - 1)
    if error[-1] > tolerance:
        raise MeasureError(f"the trace ends {100 * error[-1]:.1f}% from the target, "
                           f"outside {100 * tolerance:g}%: it never settles there")
    outside = np.flatnonzero(error > tolerance)
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    e0, e1 = error[index], error[index + 1]
    crossing = times[index] + (e0 - tolerance) * (times[index + 1] - times[index]) / (e0 - e1)
    return float(crossing - t_from)


def growth_q(t, v, f0, low=0.1, high=0.5):
    """Q of a growing oscillation from its envelope, negative for growth.

    The envelope is the peak excursion each half period about the settled
    centre; its rate sigma between low and high of the settled amplitude gives
    Q = -pi f0 / sigma.
    """
    t, v = _trace(t, v)
    f0 = _positive(f0, "oscillation frequency")
    if not 0 < low < high < 1:
        raise MeasureError(f"envelope window {low} to {high} is not inside 0 to 1")
    tail = t >= t[-1] - 10 / f0
    centre = (v[tail].max() + v[tail].min()) / 2
    amplitude = (v[tail].max() - v[tail].min()) / 2
    if amplitude <= 0:
        raise MeasureError("no oscillation at the end of the data")

    half = 0.5 / f0
    edges = np.arange(t[0], t[-1], half)
    times, peaks = [], []
    for start in edges[:-1]:
        part = (t >= start) & (t < start + half)
        if np.count_nonzero(part) < 3:
            continue
        index = np.flatnonzero(part)[np.argmax(np.abs(v[part] - centre))]
        times.append(t[index])
        peaks.append(abs(v[index] - centre))
    times, peaks = np.array(times), np.array(peaks)
    inside = (peaks > low * amplitude) & (peaks < high * amplitude)
    first = np.flatnonzero(inside)
    if first.size < 4:
        raise MeasureError("too few envelope peaks inside the growth window")
    span = slice(first[0], first[-1] + 1)
    sigma = np.polyfit(times[span], np.log(peaks[span]), 1)[0]
    if sigma <= 0:
        raise MeasureError("the envelope does not grow")
    return float(-math.pi * f0 / sigma)


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

def describing_gain(v, i, amplitude, harmonics=False):
    """Fundamental gain of a static transfer i(v) for a sine of the amplitude.

    Returned against the slope at v = 0, with the third harmonic's share of
    the fundamental (HD3) when harmonics is set. The sweep must be symmetric
    enough to hold the whole sine.
    """
    v = _axis(v, "input sweep")
    i = _values(i, v, "output").real
    amplitude = _positive(amplitude, "amplitude")
    if v[0] > -amplitude or v[-1] < amplitude:
        raise MeasureError(f"the sweep {v[0]:.4g} to {v[-1]:.4g} does not hold +-{amplitude:.4g}")
    if not v[0] < 0 < v[-1]:
        raise MeasureError("the sweep does not cross zero")
    slope = CubicSpline(v, i)(0.0, 1)
    if slope == 0:
        raise MeasureError("the transfer is flat at zero")
    phase = np.linspace(0, 2 * np.pi, 1024, endpoint=False)
    out = CubicSpline(v, i)(amplitude * np.sin(phase))
    first = 2 * np.mean(out * np.sin(phase))
    third = 2 * np.mean(out * np.sin(3 * phase))
    ratio = float(first / amplitude / slope)
    if harmonics:
        return ratio, float(abs(third / first))
    return ratio


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def _loop(freq, loop_gain):
    freq, loop_gain = _complex(freq, loop_gain, "loop gain")

    # A loop that is positive feedback at low frequency fails here, so a
    # sign slip can never read as a large margin.
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain phase is {phase[0]:.1f} deg at the lowest frequency, "
                           "not negative feedback")
    return freq, _db(loop_gain), phase


def middlebrook(returned, forward, through):
    """Loop gain at a break from Middlebrook's voltage and current injections.

    A voltage source in series with the loop (its + node on the driving
    side) gives returned and forward, the voltages on its two sides; a current
    injected into its forward node gives through, the source's branch current
    from the driving side. T_v = -returned / forward and T_i = -through /
    (1 + through) combine as (T_v T_i - 1) / (T_v + T_i + 2), whatever the
    impedances on either side of the break.
    """
    try:
        returned, forward, through = (np.asarray(x, dtype=complex) for x in (returned, forward, through))
    except (TypeError, ValueError) as error:
        raise MeasureError(f"injection data are not numeric: {error}") from None
    if not (returned.shape == forward.shape == through.shape) or returned.ndim != 1 or returned.size < 3:
        raise MeasureError("the three injection vectors need one equal length of at least 3")
    if not all(np.all(np.isfinite(x)) for x in (returned, forward, through)):
        raise MeasureError("injection data hold non-finite values")
    if np.any(forward == 0) or np.any(through == -1):
        raise MeasureError("an injection gave no forward signal, so the loop was not broken there")
    voltage = -returned / forward
    current = -through / (1 + through)
    return (voltage * current - 1) / (voltage + current + 2)


def port_hybrid(s, z0, voltage):
    """Hybrid matrices of an N-port from its S matrices.

    s holds one N x N matrix a frequency, in ngspice's waves on the real
    references z0, with the port current flowing into the network at the
    port's + node. A port marked in voltage is driven by its voltage and
    gives its current; the others are driven by their current and give their
    voltage. With the voltage ports shorted and the current ports open the
    hybrid describes the circuit as built, so the ports can stay in place
    without moving the operating point.
    """
    try:
        s = np.asarray(s, dtype=complex)
        z0 = np.asarray(z0, dtype=float)
        voltage = np.asarray(voltage, dtype=bool)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"port data are not numeric: {error}") from None
    if s.ndim != 3 or s.shape[1] != s.shape[2] or s.shape[0] < 3:
        raise MeasureError(f"S has shape {s.shape}, expected (frequencies >= 3, N, N)")
    size = s.shape[1]
    if z0.shape != (size,) or voltage.shape != (size,):
        raise MeasureError(f"{size} ports need {size} references and {size} port kinds")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(z0))):
        raise MeasureError("port data hold non-finite values")
    if np.any(z0 <= 0):
        raise MeasureError("every port reference must be positive")

    # v = sqrt(z0) (a + b) and i = (a - b) / sqrt(z0), with b = S a
    root = np.sqrt(z0)[None, :, None]
    unit = np.eye(size)
    volts = root * (unit + s)
    amps = (unit - s) / root
    given = np.where(voltage[None, :, None], volts, amps)
    found = np.where(voltage[None, :, None], amps, volts)
    try:
        return np.linalg.solve(given.transpose(0, 2, 1), found.transpose(0, 2, 1)).transpose(0, 2, 1)
    except np.linalg.LinAlgError:
        raise MeasureError("the port excitations are singular at some frequency") from None


def port_loop_gain(hybrid, series, shunt, held=()):
    """Middlebrook's loop gain at a break made of a series and a shunt port.

    The series port sits in the loop with its + node on the driving side and
    is a voltage port of the hybrid; the shunt port injects current into the
    driven side from ground and is a current port. Current ports in held are
    shorted, which holds those nodes at their operating point (an ideal AC
    short to ground that the operating point never sees); every other port
    keeps the circuit as built.
    """
    try:
        hybrid = np.asarray(hybrid, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"hybrid is not numeric: {error}") from None
    if hybrid.ndim != 3 or hybrid.shape[1] != hybrid.shape[2]:
        raise MeasureError(f"hybrid has shape {hybrid.shape}, expected (frequencies, N, N)")
    size = hybrid.shape[1]
    ports = [series, shunt, *held]
    if not all(isinstance(port, (int, np.integer)) and 0 <= port < size for port in ports):
        raise MeasureError(f"ports {ports} are not all indices below {size}")
    if len(set(ports)) != len(ports):
        raise MeasureError(f"ports {ports} repeat")

    outer, inner = [series, shunt], list(held)
    reduced = hybrid[:, outer][:, :, outer]
    if inner:
        try:
            reduced = reduced - hybrid[:, outer][:, :, inner] @ np.linalg.solve(
                hybrid[:, inner][:, :, inner], hybrid[:, inner][:, :, outer])
        except np.linalg.LinAlgError:
            raise MeasureError("the held ports are singular at some frequency") from None

    # voltage injection: driven side h21, driving side 1 + h21; current
    # injection: -h12 through the series port from the driving side
    forward = reduced[:, 1, 0]
    return middlebrook(1 + forward, forward, -reduced[:, 0, 1])


def unity_crossings(freq, loop_gain):
    """Frequency and phase in degrees at every crossing of |T| = 1.

    The phase is unwrapped from the lowest frequency, where it is taken in
    -270 to 90 degrees. No sign is checked, so a loop whose open-loop
    plant has a right-half-plane pole can be described; it gives no margin.
    """
    freq, loop_gain = _complex(freq, loop_gain, "loop gain")
    db = _db(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * math.ceil((phase[0] - 90) / 360)
    above = db >= 0
    crossings = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        x = np.log(freq[index:index + 2])
        rising = db[index] < db[index + 1]
        crossing = np.interp(0.0, sorted(db[index:index + 2]), x if rising else x[::-1])
        crossings.append((float(math.exp(crossing)), float(np.interp(crossing, x, phase[index:index + 2]))))
    return crossings


def unity_margins(freq, loop_gain):
    """180 plus the phase at every crossing of |T| = 1, in frequency order."""
    _loop(freq, loop_gain)
    return [180 + phase for _, phase in unity_crossings(freq, loop_gain)]


def cmfb_margin(freq, alone, combined):
    """Phase margin of one common-mode loop on a node that several loops share.

    alone is the loop with the node's other loops held and combined with
    them closed. The figure is the lowest margin at any unity crossing of
    either. The loop alone must start above unity and cross, or the OTA has
    no working loop of its own; a combined loop that stays under unity has no margin to give, and
    its peak in dB is returned instead of a crossing.
    """
    alone_margins = unity_margins(freq, alone)
    if abs(np.asarray(alone)[0]) < 1:
        raise MeasureError("the loop alone starts under unity gain, so its CMFB does not hold the node")
    if not alone_margins:
        raise MeasureError("the loop alone never crosses unity gain")
    combined_margins = unity_margins(freq, combined)
    peak = float(_db(np.asarray(combined)).max())
    if combined_margins:
        return min(alone_margins + combined_margins), min(alone_margins), min(combined_margins), peak
    return min(alone_margins), min(alone_margins), None, peak


def phase_margin_deg(freq, loop_gain):
    """180 plus the phase where |T| first falls through 1.

    loop_gain is the return ratio, positive at low frequency for negative
    feedback.
    """
    freq, db, phase = _loop(freq, loop_gain)
    if db[0] < 0:
        raise MeasureError("loop gain starts below 1")
    below = np.flatnonzero(db < 0)
    if below.size == 0:
        raise MeasureError("loop gain never falls through 1")
    index = below[0]
    x = np.log(freq[index - 1:index + 1])
    crossing = np.interp(0.0, [db[index], db[index - 1]], [x[1], x[0]])
    return float(180 + np.interp(crossing, x, phase[index - 1:index + 1]))


def gain_margin_db(freq, loop_gain):
    """Minus the gain in dB where the phase first reaches -180 degrees."""
    freq, db, phase = _loop(freq, loop_gain)
    past = np.flatnonzero(phase <= -180)
    if past.size == 0:
        raise MeasureError("loop gain phase never reaches -180 deg")
    index = past[0]
    x = np.log(freq[index - 1:index + 1])
    crossing = np.interp(-180.0, [phase[index], phase[index - 1]], [x[1], x[0]])
    return float(-np.interp(crossing, x, db[index - 1:index + 1]))


# ------------------------------------------------------------------------------
# Test counter
# ------------------------------------------------------------------------------

COUNT_LIMIT = 65535


def count_frequency(count, window_cycles=800, f_ref=16e6):
    """Slicer frequency from a count of both edges over the window."""
    value = _number(count, "count")
    if value != int(value) or value < 0:
        raise MeasureError(f"count must be a whole number of at least 0, got {count!r}")
    if value >= COUNT_LIMIT:
        raise MeasureError(f"count {int(value)} is saturated")
    window = _positive(window_cycles, "window cycles") / _positive(f_ref, "reference frequency")
    return value / 2 / window


def count_error_pct(count, fc, window_cycles=800, f_ref=16e6):
    fc = _positive(fc, "centre frequency")
    return 100 * (count_frequency(count, window_cycles, f_ref) - fc) / fc


# ------------------------------------------------------------------------------
# Corner figures
# ------------------------------------------------------------------------------

def worst(values, kind="min"):
    """Lowest or highest of several cases."""
    if kind not in ("min", "max"):
        raise MeasureError(f"kind must be 'min' or 'max', got {kind!r}")
    try:
        values = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"values are not numeric: {error}") from None
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no values to compare")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold non-finite entries")
    return float(values.min() if kind == "min" else values.max())


# ------------------------------------------------------------------------------
# Sample sets and level sweeps
# ------------------------------------------------------------------------------

def passing_samples(samples, limits):
    """Indices of the samples whose every limited figure lies inside its limit.

    limits maps a figure to (low, high), either of which may be None. A
    sample that lacks a limited figure, or holds a non-finite one, raises,
    so that a failed sample is never counted as a pass or left out.
    """
    if not limits:
        raise MeasureError("no limits to judge the samples against")
    samples = list(samples)
    if not samples:
        raise MeasureError("no samples to judge")
    passing = []
    for index, sample in enumerate(samples):
        inside = True
        for name, (low, high) in limits.items():
            if name not in sample:
                raise MeasureError(f"sample {index} has no {name}")
            value = _number(sample[name], f"{name} of sample {index}")
            if low is not None and value < low or high is not None and value > high:
                inside = False
        if inside:
            passing.append(index)
    return passing


def compression_point(levels, gains_db, drop_db=1.0):
    """Input level where the gain first falls drop_db below its value at the lowest level.

    Linear in dB against log level between neighbouring points. A gain that
    never falls that far inside the sweep raises, because the point then
    lies beyond the data.
    """
    levels = _axis(levels, "input levels", minimum=2)
    if levels[0] <= 0:
        raise MeasureError("input levels must be positive")
    gains_db = _values(gains_db, levels, "gain").real
    drop_db = _positive(drop_db, "gain drop")
    target = gains_db[0] - drop_db
    below = np.flatnonzero(gains_db <= target)
    if below.size == 0:
        raise MeasureError(f"the gain falls by at most {gains_db[0] - gains_db.min():.3g} dB in the sweep, "
                           f"not {drop_db:g} dB")
    index = below[0]
    x0, x1 = math.log(levels[index - 1]), math.log(levels[index])
    y0, y1 = gains_db[index - 1], gains_db[index]
    return float(math.exp(x0 + (target - y0) * (x1 - x0) / (y1 - y0)))
