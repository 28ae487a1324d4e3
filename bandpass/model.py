"""Fits of the OTA model's parameters and the noise figures of the model filter."""

import math

import numpy as np

from .measure import MeasureError, _vector, _scalar, _same_length, _increasing

# order of the .model cards, as in model/ota.va
PARAMETERS = ("gm", "gm3", "go", "vo", "cinp", "cinn", "cout", "fp", "sw", "sf", "af")
REFERENCE_PARAMETERS = ("vdc", "r", "c", "sw", "sf", "af", "ft")
MODULES = {"ota": PARAMETERS, "reference": REFERENCE_PARAMETERS}

# grid of the shaped noise fit: exponent of the low-frequency part, and pole points per decade
EXPONENTS = np.round(np.arange(0.2, 2.0001, 0.02), 2)
POLES_PER_DECADE = 40


class ModelError(MeasureError):
    pass


def odd_fit(voltage, current, order=3):
    """Offset and odd coefficients [a1, a3, ...] of current = c0 + a1 v + a3 v^3 + ..."""
    voltage = _vector("voltage", voltage, minimum=2)
    current = _vector("current", current, minimum=2)
    _same_length("voltage", voltage, "current", current)
    if isinstance(order, bool) or not isinstance(order, int) or order < 1 or order % 2 == 0:
        raise ModelError(f"order must be an odd whole number, got {order!r}")
    powers = list(range(1, order + 1, 2))
    if voltage.size < len(powers) + 3:
        raise ModelError(f"{voltage.size} points for {len(powers) + 1} terms")
    # a sweep on one side of zero cannot tell odd terms from even ones
    if not (voltage.min() < 0 < voltage.max()):
        raise ModelError(f"sweep {voltage.min():.3g} to {voltage.max():.3g} V does not straddle zero")
    basis = np.column_stack([np.ones_like(voltage)] + [voltage ** power for power in powers])
    solution, _, rank, _ = np.linalg.lstsq(basis, current, rcond=None)
    if rank < basis.shape[1]:
        raise ModelError("the sweep does not determine every term")
    return float(solution[0]), [float(value) for value in solution[1:]]


def excess_pole(phase_deg, frequency):
    """Frequency of the one pole that lags by -phase_deg at frequency."""
    phase_deg = _scalar("phase_deg", phase_deg)
    frequency = _scalar("frequency", frequency)
    if frequency <= 0:
        raise ModelError(f"frequency must be positive, got {frequency!r}")
    if not -90.0 < phase_deg < 0.0:
        raise ModelError(f"phase {phase_deg:.4g} deg is no lag of one pole")
    return frequency / math.tan(math.radians(-phase_deg))


def pole_magnitude(frequency, pole):
    """|1/(1 + j f/fp)|, the share of the DC transconductance left at frequency."""
    return 1.0 / math.hypot(1.0, _scalar("frequency", frequency) / _scalar("pole", pole))


def capacitance(frequency, current, voltage=1.0):
    """Capacitance from the AC current into a node driven with the AC voltage."""
    frequency = _scalar("frequency", frequency)
    voltage = _scalar("voltage", voltage)
    if frequency <= 0 or voltage == 0:
        raise ModelError("frequency and voltage must be non-zero")
    if not isinstance(current, complex) and not np.iscomplexobj(current):
        raise ModelError("the current is real; an AC result is complex")
    current = complex(current)
    if not (math.isfinite(current.real) and math.isfinite(current.imag)):
        raise ModelError("NaN or infinite current")
    value = current.imag / (2.0 * math.pi * frequency * voltage)
    # a negative value means the current was read out of the node, not into it
    if value < 0:
        raise ModelError(f"negative capacitance {value:.4g} F: current read with the wrong sign")
    return value


def white_flicker_fit(frequency, density):
    """White level sw (A^2/Hz) and flicker sf (A^2) of density^2 = sw + sf/f, fitted in relative error.

    density is an amplitude spectral density (A/rtHz), as .noise writes it.
    """
    frequency, density = _spectrum(frequency, density)
    if frequency.size < 4:
        raise ModelError(f"{frequency.size} points, need at least 4")
    power = density ** 2
    if np.any(power <= 0):
        raise ModelError("zero noise density")
    basis = np.column_stack([1.0 / power, 1.0 / (frequency * power)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
    if flicker < 0:
        # no flicker in the band: the white level alone, in the same relative error
        flicker = 0.0
        white = float(np.sum(1.0 / power) / np.sum(1.0 / power ** 2))
    if white <= 0:
        raise ModelError(f"white level {white:.4g} A^2/Hz is not positive")
    return float(white), float(flicker)


def integrated_noise(frequency, density, low, high):
    """RMS over [low, high] of an amplitude spectral density, trapezoidal in power."""
    frequency, density = _spectrum(frequency, density)
    low, high = _scalar("low", low), _scalar("high", high)
    if not 0 < low < high:
        raise ModelError(f"band {low:g} to {high:g} Hz is empty")
    slack = 1e-6
    if frequency[0] > low * (1 + slack) or frequency[-1] < high * (1 - slack):
        raise ModelError(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - slack)) & (frequency <= high * (1 + slack))
    power = density[inside] ** 2
    band = frequency[inside]
    return math.sqrt(float(np.sum(np.diff(band) * (power[1:] + power[:-1]) / 2.0)))


def spot_density(frequency, density, at):
    """Density at one frequency inside the sweep, interpolated in log f and log density."""
    frequency, density = _spectrum(frequency, density)
    at = _scalar("at", at)
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"{at:g} Hz is outside the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    if np.any(density <= 0):
        raise ModelError("zero noise density")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def noise_bandwidth(frequency, response, peak):
    """Equivalent noise bandwidth: the integral of |H|^2 over the sweep divided by |H_peak|^2."""
    frequency, response = _spectrum(frequency, response, complex_ok=True)
    peak = abs(_scalar("peak", abs(peak)))
    if peak == 0:
        raise ModelError("zero peak")
    power = np.abs(response) ** 2
    if power.max() > peak ** 2 * (1 + 1e-3):
        raise ModelError("the sweep rises above the given peak")
    return float(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2.0)) / peak ** 2


def dynamic_range_db(signal_peak, noise_rms):
    signal_peak, noise_rms = _scalar("signal_peak", signal_peak), _scalar("noise_rms", noise_rms)
    if signal_peak <= 0 or noise_rms <= 0:
        raise ModelError("signal and noise must be positive")
    return 20.0 * math.log10(signal_peak / noise_rms)


def card(name, parameters, module="ota"):
    """A .model line for a Verilog-A module of model/ota.va, every parameter named."""
    if module not in MODULES:
        raise ModelError(f"no module {module!r} in the model")
    names = MODULES[module]
    missing = [key for key in names if key not in parameters]
    unknown = [key for key in parameters if key not in names]
    if missing or unknown:
        raise ModelError(f"model {name}: missing {missing}, unknown {unknown}")
    values = [f"{key}={_scalar(key, parameters[key]):.9g}" for key in names]
    return f".model {name} {module} " + " ".join(values)


def shaped_noise_fit(frequency, density):
    """sw, sf, af and ft of density^2 = sw + sf f^-af / (1 + (f/ft)^2), fitted in relative error.

    af is taken from a grid of 0.02 steps and ft from a grid of 40 points a decade, from a decade
    under the sweep to a decade over it; sw and sf are then a linear fit. Returns the four values
    and the largest error of the fitted density, as a fraction.
    """
    frequency, density = _spectrum(frequency, density)
    if frequency.size < 6:
        raise ModelError(f"{frequency.size} points, need at least 6")
    power = density ** 2
    if np.any(power <= 0):
        raise ModelError("zero noise density")
    decades = math.log10(frequency[-1]) - math.log10(frequency[0]) + 2
    poles = np.logspace(math.log10(frequency[0]) - 1, math.log10(frequency[-1]) + 1,
                        int(round(decades * POLES_PER_DECADE)) + 1)

    best = None
    for exponent in EXPONENTS:
        for pole in poles:
            shape = frequency ** -exponent / (1.0 + (frequency / pole) ** 2)
            basis = np.column_stack([1.0 / power, shape / power])
            (white, low), *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
            if white <= 0 or low < 0:
                continue
            error = float(np.max(np.abs(np.sqrt((white + low * shape) / power) - 1.0)))
            if best is None or error < best[0]:
                best = (error, float(white), float(low), float(exponent), float(pole))
    if best is None:
        raise ModelError("no positive white and low-frequency parts fit the spectrum")
    error, white, low, exponent, pole = best
    return white, low, exponent, pole, error


def _spectrum(frequency, values, complex_ok=False):
    frequency = _vector("frequency", frequency, minimum=2)
    values = _vector("values", values, complex_ok=complex_ok, minimum=2)
    _same_length("frequency", frequency, "values", values)
    _increasing("frequency", frequency)
    if frequency[0] <= 0:
        raise ModelError("frequency must be positive")
    if not complex_ok and np.any(values < 0):
        raise ModelError("negative spectral density")
    return frequency, values
