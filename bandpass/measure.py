"""Measurements on simulated AC sweeps and transients."""

import math

import numpy as np

HALF_POWER_DB = 10.0 * math.log10(2.0)
POINTS_PER_PERIOD = 64


MIN_LOOP_GAIN_DB = 20.0


class MeasureError(ValueError):
    pass


# input checks

def _vector(name, values, complex_ok=False, minimum=1):
    try:
        array = np.asarray(values)
    except Exception as error:
        raise MeasureError(f"{name}: not an array ({error})") from error
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} points, need at least {minimum}")
    if np.iscomplexobj(array):
        if not complex_ok:
            raise MeasureError(f"{name}: complex values where real ones are expected")
    else:
        try:
            array = array.astype(float)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{name}: non-numeric values ({error})") from error
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: NaN or infinite values")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a number ({value!r})") from error
    if not math.isfinite(number):
        raise MeasureError(f"{name}: not finite ({value!r})")
    return number


def _increasing(name, values):
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")


def _same_length(name_a, a, name_b, b):
    if a.size != b.size:
        raise MeasureError(f"{name_a} has {a.size} points but {name_b} has {b.size}")


def _record(t, v):
    """A transient record: equal lengths, at least two points, time rising."""
    t = _vector("t", t, minimum=2)
    v = _vector("v", v, minimum=2)
    _same_length("t", t, "v", v)
    _increasing("t", t)
    return t, v


def _sweep(freq, response, minimum=3):
    freq = _vector("freq", freq, minimum=minimum)
    response = _vector("response", response, complex_ok=True, minimum=minimum)
    _same_length("freq", freq, "response", response)
    _increasing("freq", freq)
    if freq[0] <= 0:
        raise MeasureError("freq: must be positive for a log axis")
    return freq, response


def _db(magnitude):
    magnitude = np.abs(magnitude)
    if np.any(magnitude <= 0):
        raise MeasureError("magnitude: zero values have no dB value")
    return 20.0 * np.log10(magnitude)


def _crossing(x1, y1, x2, y2, level):
    return x1 + (level - y1) * (x2 - x1) / (y2 - y1)


# AC response

def peak(freq, mag):
    """Peak frequency and linear magnitude, refined by a parabola in log f and dB."""
    freq, mag = _sweep(freq, mag)
    db = _db(mag)
    index = int(np.argmax(db))
    if index == 0 or index == db.size - 1:
        raise MeasureError(f"peak at the sweep edge ({freq[index]:.6g} Hz)")

    # Centre on the sample to keep the fit well conditioned.
    x = np.log10(freq[index - 1:index + 2]) - math.log10(freq[index])
    y = db[index - 1:index + 2]
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        return float(freq[index]), float(10.0 ** (db[index] / 20.0))
    vertex = -b / (2.0 * a)
    f_peak = 10.0 ** (math.log10(freq[index]) + vertex)
    db_peak = c - b * b / (4.0 * a)
    return float(f_peak), float(10.0 ** (db_peak / 20.0))


def q_factor(freq, mag):
    """Q from the peak and the two half-power points."""
    freq, mag = _sweep(freq, mag)
    f_peak, mag_peak = peak(freq, mag)
    db = _db(mag)
    level = 20.0 * math.log10(mag_peak) - HALF_POWER_DB
    log_f = np.log10(freq)
    index = int(np.argmax(db))

    below = np.nonzero(db[:index] < level)[0]
    if below.size == 0:
        raise MeasureError("response never falls 3 dB below the peak")
    low = below[-1]
    f_low = 10.0 ** _crossing(log_f[low], db[low], log_f[low + 1], db[low + 1], level)

    below = np.nonzero(db[index + 1:] < level)[0]
    if below.size == 0:
        raise MeasureError("response never falls 3 dB above the peak")
    high = index + 1 + below[0]
    f_high = 10.0 ** _crossing(log_f[high - 1], db[high - 1], log_f[high], db[high], level)

    return float(f_peak / (f_high - f_low))


def gain_dbohm(mag_peak):
    if np.iscomplexobj(mag_peak):
        mag_peak = abs(mag_peak)
    value = _scalar("mag_peak", mag_peak)
    if value <= 0:
        raise MeasureError(f"mag_peak: must be positive, got {value!r}")
    return 20.0 * math.log10(value)


# transient spectrum

def _harmonics(t, v, f, t_start, periods, orders):
    t, v = _record(t, v)
    f = _scalar("f", f)
    t_start = _scalar("t_start", t_start)
    if f <= 0:
        raise MeasureError(f"f: must be positive, got {f!r}")
    try:
        whole = int(periods)
    except (TypeError, ValueError):
        whole = None
    if isinstance(periods, bool) or whole is None or whole != periods or whole < 1:
        raise MeasureError(f"periods: must be a positive whole number, got {periods!r}")
    periods = whole

    t_stop = t_start + periods / f
    slack = 1e-9 / f
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(
            f"record {t[0]:.6g}..{t[-1]:.6g} s does not cover {t_start:.6g}..{t_stop:.6g} s")

    # Never resample coarser than the record itself, so no detail is dropped.
    inside = np.count_nonzero((t >= t_start) & (t <= t_stop))
    count = max(POINTS_PER_PERIOD * periods * max(orders), inside)
    grid = t_start + np.arange(count) * ((t_stop - t_start) / count)
    samples = np.interp(grid, t, v)

    amplitudes = []
    for order in orders:
        phasor = np.exp(-2j * np.pi * order * f * grid)
        amplitudes.append(complex(2.0 * np.dot(samples, phasor) / count))
    return amplitudes


def tone(t, v, f, t_start, periods):
    """Peak complex amplitude A at f, with v = Re(A exp(j 2 pi f t)) and t absolute."""
    return _harmonics(t, v, f, t_start, periods, [1])[0]


def hd3_dbc(t, v, f, t_start, periods):
    first, third = _harmonics(t, v, f, t_start, periods, [1, 3])
    if abs(first) == 0 or abs(third) == 0:
        raise MeasureError("zero amplitude at f or 3f")
    return 20.0 * math.log10(abs(third) / abs(first))


def mean(t, v, t_start, duration):
    """Time average of v over [t_start, t_start + duration], trapezoidal on the record's own points."""
    t, v = _record(t, v)
    t_start = _scalar("t_start", t_start)
    duration = _scalar("duration", duration)
    if duration <= 0:
        raise MeasureError(f"duration: must be positive, got {duration!r}")
    t_stop = t_start + duration
    slack = 1e-9 * duration
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(
            f"record {t[0]:.6g}..{t[-1]:.6g} s does not cover {t_start:.6g}..{t_stop:.6g} s")
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    samples = np.interp(grid, t, v)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2.0) / duration)


# loop stability

def phase_margin(freq, gain_complex):
    """Phase margin in degrees at the first downward unity crossing of the return ratio T.

    T is taken with the sign that gives T = A/(1 + s/p), A > 0, about 90 degrees.
    """
    freq, gain = _sweep(freq, gain_complex, minimum=2)
    db = _db(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_f = np.log10(freq)

    # A loop that is not in regulation (a clamp holding its node) shows |T| near 1 at the
    # bottom of the sweep, and its "margin" would read as a large pass.
    if db[0] < MIN_LOOP_GAIN_DB:
        raise MeasureError(f"|T| is only {db[0]:.1f} dB at {freq[0]:.3g} Hz: the loop is not in regulation")
    crossings = np.nonzero((db[:-1] >= 0) & (db[1:] < 0))[0]
    if crossings.size == 0:
        raise MeasureError("|T| never crosses 1 downwards in the sweep")
    k = crossings[0]
    log_fc = _crossing(log_f[k], db[k], log_f[k + 1], db[k + 1], 0.0)
    phase_c = np.interp(log_fc, log_f[k:k + 2], phase[k:k + 2])
    return float(180.0 + phase_c)


# settling

def settle_time(t, v, target, tolerance, t_zero=0.0):
    t, v = _record(t, v)
    target = _scalar("target", target)
    tolerance = _scalar("tolerance", tolerance)
    t_zero = _scalar("t_zero", t_zero)
    band = tolerance * abs(target)
    if band <= 0:
        raise MeasureError("tolerance band is zero (zero target or tolerance)")

    error = v - target
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return float(t[0] - t_zero)
    last = outside[-1]
    if last == v.size - 1:
        raise MeasureError(
            f"record ends at {v[-1]:.6g}, outside {target:.6g} +/- {band:.3g}")

    edge = target + band if error[last] > 0 else target - band
    t_settle = _crossing(t[last], v[last], t[last + 1], v[last + 1], edge)
    return float(t_settle - t_zero)


# worst case

def worst(values, key="min"):
    """Worst value and its index (lowest for 'min', highest for 'max'), first on a tie."""
    values = _vector("values", values)
    if key == "min":
        index = int(np.argmin(values))
    elif key == "max":
        index = int(np.argmax(values))
    else:
        raise MeasureError(f"key must be 'min' or 'max', got {key!r}")
    return float(values[index]), index
