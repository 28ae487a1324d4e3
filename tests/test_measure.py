import math

import numpy as np
import pytest

from bandpass import measure
from bandpass.measure import MeasureError

C1 = C2 = 32.8e-12
G1 = 53.9e-6
G2 = G3 = 206e-6


def rlc_bandpass(freq):
    s = 2j * np.pi * freq
    return (1.0 / C1) * s / (s * s + s * G1 / C1 + G2 * G3 / (C1 * C2))


def log_sweep(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def jittered_time(stop, mean_step, seed=7):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.5, 1.5, int(1.2 * stop / mean_step))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


# band-pass response

@pytest.mark.parametrize("per_decade", [200, 40])
def test_rlc_bandpass_figures(per_decade):
    freq = log_sweep(300e3, 3e6, per_decade)
    z = rlc_bandpass(freq)
    f_peak, z_peak = measure.peak(freq, np.abs(z))
    assert f_peak == pytest.approx(999.6e3, rel=1e-3)
    assert measure.q_factor(freq, np.abs(z)) == pytest.approx(3.822, rel=5e-3)
    assert measure.gain_dbohm(z_peak) == pytest.approx(85.37, abs=0.05)


def test_peak_accepts_complex_response():
    freq = log_sweep(300e3, 3e6, 100)
    f_peak, z_peak = measure.peak(freq, rlc_bandpass(freq))
    assert f_peak == pytest.approx(999.6e3, rel=1e-3)
    assert z_peak == pytest.approx(1.0 / G1, rel=1e-3)


def test_peak_on_sweep_edge_raises():
    freq = log_sweep(1.2e6, 3e6, 100)
    with pytest.raises(MeasureError):
        measure.peak(freq, np.abs(rlc_bandpass(freq)))
    freq = log_sweep(100e3, 0.8e6, 100)
    with pytest.raises(MeasureError):
        measure.peak(freq, np.abs(rlc_bandpass(freq)))


@pytest.mark.parametrize("start, stop", [(0.9e6, 1.1e6), (0.5e6, 1.1e6), (0.9e6, 2e6)])
def test_q_without_both_half_power_points_raises(start, stop):
    freq = log_sweep(start, stop, 200)
    with pytest.raises(MeasureError):
        measure.q_factor(freq, np.abs(rlc_bandpass(freq)))


def test_gain_dbohm():
    assert measure.gain_dbohm(18553.0) == pytest.approx(85.368, abs=1e-3)
    assert measure.gain_dbohm(1.0) == 0.0
    for bad in (0.0, -18553.0, float("nan"), "x", None):
        with pytest.raises(ValueError):
            measure.gain_dbohm(bad)


@pytest.mark.parametrize("freq, mag", [
    ([], []),
    ([1e6, 2e6, 3e6], [1.0, 2.0]),
    ([1e6, 2e6, 3e6, 4e6], [1.0, 2.0, float("nan"), 1.0]),
    ([1e6, 3e6, 2e6, 4e6], [1.0, 2.0, 3.0, 1.0]),
    ([1e6, 1e6, 2e6, 4e6], [1.0, 2.0, 3.0, 1.0]),
    ([0.0, 1e6, 2e6, 4e6], [1.0, 2.0, 3.0, 1.0]),
    ([1e6, 2e6, 3e6, 4e6], [1.0, "x", 3.0, 1.0]),
    ([1e6, 2e6, 3e6, 4e6], [1.0, 0.0, 3.0, 1.0]),
    (None, None),
    ([[1e6, 2e6, 3e6]], [[1.0, 2.0, 1.0]]),
])
def test_bad_sweeps_raise(freq, mag):
    with pytest.raises(ValueError):
        measure.peak(freq, mag)
    with pytest.raises(ValueError):
        measure.q_factor(freq, mag)


# transient spectrum

def test_tone_amplitude_and_phase():
    f = 1e6
    t = jittered_time(10e-6, 1e-9)
    v = 0.2 + 0.5 * np.cos(2 * np.pi * f * t + math.radians(30))
    amplitude = measure.tone(t, v, f, 2e-6, 5)
    assert abs(amplitude) == pytest.approx(0.5, rel=1e-4)
    assert math.degrees(np.angle(amplitude)) == pytest.approx(30.0, abs=0.05)

    v = np.sin(2 * np.pi * f * t)
    amplitude = measure.tone(t, v, f, 3e-6, 4)
    assert abs(amplitude) == pytest.approx(1.0, rel=1e-4)
    assert math.degrees(np.angle(amplitude)) == pytest.approx(-90.0, abs=0.05)


def test_hd3_on_nonuniform_grid():
    f = 1e6
    t = jittered_time(10e-6, 1e-9)
    third = 10 ** (-55 / 20)
    v = 1.5 + 0.8 * np.sin(2 * np.pi * f * t) + 0.8 * third * np.sin(6 * np.pi * f * t + 0.7)
    assert measure.hd3_dbc(t, v, f, 2e-6, 6) == pytest.approx(-55.0, abs=0.1)


def test_hd3_ignores_second_harmonic():
    f = 1e6
    t = jittered_time(8e-6, 1e-9, seed=3)
    v = np.sin(2 * np.pi * f * t) + 0.1 * np.sin(4 * np.pi * f * t) \
        + 0.01 * np.cos(6 * np.pi * f * t)
    assert measure.hd3_dbc(t, v, f, 1e-6, 5) == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("t_start, periods", [
    (6e-6, 5),
    (-1e-6, 3),
    (2e-6, 0),
    (2e-6, 2.5),
    (2e-6, None),
    (2e-6, "5"),
])
def test_tone_window_outside_record_or_bad_count_raises(t_start, periods):
    t = np.linspace(0, 10e-6, 5001)
    v = np.sin(2 * np.pi * 1e6 * t)
    with pytest.raises(MeasureError):
        measure.tone(t, v, 1e6, t_start, periods)
    with pytest.raises(MeasureError):
        measure.hd3_dbc(t, v, 1e6, t_start, periods)


def test_tone_bad_records_raise():
    t = np.linspace(0, 10e-6, 5001)
    v = np.sin(2 * np.pi * 1e6 * t)
    with pytest.raises(MeasureError):
        measure.tone(t[::-1], v, 1e6, 1e-6, 2)
    with pytest.raises(MeasureError):
        measure.tone(t, v[:-1], 1e6, 1e-6, 2)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        measure.tone(t, broken, 1e6, 1e-6, 2)
    with pytest.raises(MeasureError):
        measure.tone([], [], 1e6, 0, 1)
    with pytest.raises(MeasureError):
        measure.tone(t, v, 0.0, 1e-6, 2)
    with pytest.raises(MeasureError):
        measure.hd3_dbc(t, np.zeros_like(t), 1e6, 1e-6, 2)


# loop stability

def test_phase_margin_single_pole():
    freq = log_sweep(10, 100e6, 50)
    gain = 1000 / (1 + 1j * freq / 1e3)
    expected = 180 - math.degrees(math.atan(math.sqrt(1000 ** 2 - 1)))
    assert measure.phase_margin(freq, gain) == pytest.approx(expected, abs=0.1)
    assert expected == pytest.approx(90.0, abs=0.1)


def test_phase_margin_two_poles():
    def loop(f):
        return 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6))

    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    expected = 180 + math.degrees(np.angle(loop(low)))

    freq = log_sweep(10, 100e6, 50)
    margin = measure.phase_margin(freq, loop(freq))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 50 < margin < 54


def test_phase_margin_unwraps_beyond_minus_180():
    freq = log_sweep(10, 10e6, 100)
    gain = 1000 / (1 + 1j * freq / 1e4) ** 3
    x = math.sqrt(1000 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(x))
    assert measure.phase_margin(freq, gain) == pytest.approx(expected, abs=0.3)
    assert expected < 0


@pytest.mark.parametrize("dc_gain", [0.5, 1e9])
def test_phase_margin_without_crossing_raises(dc_gain):
    freq = log_sweep(10, 1e6, 20)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, dc_gain / (1 + 1j * freq / 1e3))


def test_phase_margin_of_a_loop_out_of_regulation_raises():
    # a clamped loop: |T| starts at 0 dB and falls, which would otherwise read as about 178 degrees
    freq = log_sweep(100, 1e8, 40)
    with pytest.raises(MeasureError, match="not in regulation"):
        measure.phase_margin(freq, 1.0 / (1 + 1j * freq / 5e3))
    assert measure.phase_margin(freq, 20.0 / (1 + 1j * freq / 5e3)) > 90


def test_phase_margin_bad_input_raises():
    with pytest.raises(MeasureError):
        measure.phase_margin([], [])
    with pytest.raises(MeasureError):
        measure.phase_margin([1e3, 1e2, 1e4], [10, 1, 0.1])
    with pytest.raises(MeasureError):
        measure.phase_margin([1e2, 1e3, 1e4], [10, np.nan, 0.1])


# settling

def test_settle_time_exponential():
    tau = 1e-6
    t = jittered_time(20e-6, 5e-9)
    v = 1 - np.exp(-t / tau)
    assert measure.settle_time(t, v, 1.0, 0.01) == pytest.approx(tau * math.log(100), rel=5e-3)


def test_settle_time_from_t_zero_and_negative_target():
    tau = 1e-6
    t = jittered_time(20e-6, 5e-9, seed=11)
    v = np.where(t < 2e-6, 0.0, -2.0 * (1 - np.exp(-(t - 2e-6) / tau)))
    settle = measure.settle_time(t, v, -2.0, 0.01, t_zero=2e-6)
    assert settle == pytest.approx(tau * math.log(100), rel=5e-3)


def test_settle_time_ringing_takes_last_exit():
    t = np.linspace(0, 50e-6, 50001)
    v = 1 - np.exp(-t / 5e-6) * np.cos(2 * np.pi * 1e6 * t)
    settle = measure.settle_time(t, v, 1.0, 0.02)
    assert np.all(np.abs(v[t > settle + 1e-9] - 1) <= 0.02)
    assert np.abs(v[t < settle - 1e-9] - 1).max() > 0.02
    assert settle > 5e-6 * math.log(50) - 1e-6


def test_settle_time_wrong_target_raises():
    t = np.linspace(0, 20e-6, 2001)
    v = 1 - np.exp(-t / 1e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(t, v, 1.1, 0.01)
    with pytest.raises(MeasureError):
        measure.settle_time(t, v, 0.0, 0.01)
    with pytest.raises(MeasureError):
        measure.settle_time(t, v, 1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.settle_time(t[::-1], v, 1.0, 0.01)
    with pytest.raises(MeasureError):
        measure.settle_time([], [], 1.0, 0.01)


# worst case

def test_worst_both_orders():
    assert measure.worst([3.0, 1.0, 2.0], "min") == (1.0, 1)
    assert measure.worst([1.0, 2.0, 3.0], "min") == (1.0, 0)
    assert measure.worst([3.0, 2.0, 1.0], "min") == (1.0, 2)
    assert measure.worst([1.0, 2.0, 3.0], "max") == (3.0, 2)
    assert measure.worst([3.0, 2.0, 1.0], "max") == (3.0, 0)
    assert measure.worst([-5.0, 4.0, -6.0, 4.5], "min") == (-6.0, 2)
    assert measure.worst([-5.0, 4.0, -6.0, 4.5], "max") == (4.5, 3)


def test_worst_bad_input_raises():
    for values in ([], [1.0, float("nan")], ["a", "b"], None):
        with pytest.raises(MeasureError):
            measure.worst(values, "min")
    with pytest.raises(MeasureError):
        measure.worst([1.0, 2.0], "mean")


# mean

def test_mean_of_offset_sine_over_whole_periods():
    t = np.sort(np.random.default_rng(3).uniform(0, 20e-6, 4000))
    t = np.concatenate(([0.0], t, [20e-6]))
    v = 250e-6 + 40e-6 * np.sin(2 * np.pi * 1e6 * t)
    assert measure.mean(t, v, 5e-6, 10e-6) == pytest.approx(250e-6, rel=1e-3)


def test_mean_follows_sign_and_window():
    t = np.linspace(0, 10, 1001)
    v = np.where(t < 5, -2.0, 4.0)
    assert measure.mean(t, v, 0, 4) == pytest.approx(-2.0, rel=1e-9)
    assert measure.mean(t, v, 6, 4) == pytest.approx(4.0, rel=1e-9)
    assert measure.mean(t, v, 0, 10) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("t_start, duration", [(-1, 2), (9, 2), (2, 0), (2, -1)])
def test_mean_window_outside_record_raises(t_start, duration):
    t = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError):
        measure.mean(t, np.ones_like(t), t_start, duration)


def test_mean_bad_record_raises():
    with pytest.raises(MeasureError):
        measure.mean([0, 1, 2], [1.0, float("nan"), 1.0], 0, 1)
    with pytest.raises(MeasureError):
        measure.mean([0, 2, 1], [1.0, 1.0, 1.0], 0, 1)
    with pytest.raises(MeasureError):
        measure.mean([], [], 0, 1)
