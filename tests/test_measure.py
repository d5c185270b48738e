import math
from pathlib import Path

import numpy as np
import pytest

from nartune import measure

CASES = Path(__file__).parent / "cases"


def trapezoid_train(rises, falls, edge=10e-12, low=0.0, high=1.2, stop=None):
    """Piecewise-linear pulses with given rise and fall starts, in seconds."""
    time = [0.0]
    value = [low]
    for rise, fall in zip(rises, falls):
        time += [rise, rise + edge, fall, fall + edge]
        value += [low, high, high, low]
    time.append(stop if stop is not None else time[-1] + 1e-9)
    value.append(low)
    return np.array(time), np.array(value)


def growing_sine(frequency, start_amplitude, tau, final_amplitude, enable, stop, points_per_period=60):
    time = np.arange(0.0, stop, 1 / (frequency * points_per_period))
    amplitude = np.where(time < enable, start_amplitude,
                         np.minimum(start_amplitude * np.exp((time - enable) / tau), final_amplitude))
    return time, amplitude * np.sin(2 * math.pi * frequency * time)


# reading

def test_two_vectors_read_in_order():
    time, values = measure.read_wrdata(CASES / "measure_two_vectors.txt")
    assert list(time) == [0.0, 1e-9, 2e-9, 3e-9]
    assert list(values[0]) == [0.0, 1.0, 0.0, 1.0]
    assert list(values[1]) == [1.0, 2.0, 3.0, 4.0]


def test_vector_name_line_skipped():
    time, values = measure.read_wrdata(CASES / "measure_with_names.txt")
    assert list(values[0]) == [0.1, 0.2, 0.3]


@pytest.mark.parametrize("name, message", [
    ("measure_missing.txt", "not found"),
    ("measure_empty.txt", "no data"),
    ("measure_text_value.txt", "not numeric"),
    ("measure_nan.txt", "NaN"),
    ("measure_backwards_time.txt", "not strictly increasing"),
    ("measure_ragged.txt", "columns"),
    ("measure_time_mismatch.txt", "differs"),
])
def test_bad_files_raise(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / name)


@pytest.mark.parametrize("time, value, message", [
    ([0, 1, 2], [0, 1], "time points"),
    ([0], [0], "fewer than two"),
    ([0, 1, 1], [0, 1, 0], "not strictly increasing"),
    ([0, 1, 2], [0, float("nan"), 0], "NaN"),
    ([0, 1, 2], ["a", "b", "c"], "not numeric"),
])
def test_bad_arrays_raise(time, value, message):
    with pytest.raises(ValueError, match=message):
        measure.check_waveform(time, value)


# edges and frequency

def test_rising_edges_are_interpolated_midpoints():
    rises = [0.1e-9, 1.1e-9, 2.1e-9]
    falls = [0.4e-9, 1.4e-9, 2.4e-9]
    time, value = trapezoid_train(rises, falls, edge=20e-12)
    edges = measure.rising_edges(time, value, 0.6)
    assert np.allclose(edges, np.array(rises) + 10e-12, rtol=0, atol=1e-15)


def test_inverted_signal_gives_falling_times():
    rises = [0.1e-9, 1.1e-9]
    falls = [0.4e-9, 1.4e-9]
    time, value = trapezoid_train(rises, falls, edge=20e-12)
    edges = measure.rising_edges(time, 1.2 - value, 0.6)
    assert np.allclose(edges, np.array(falls) + 10e-12, rtol=0, atol=1e-15)


def test_count_sees_rising_edges_only():
    # the window holds two rising edges and three falling ones
    time, value = trapezoid_train([0.1e-9, 1.1e-9, 2.1e-9], [0.4e-9, 1.4e-9, 2.4e-9], stop=3.5e-9)
    assert measure.count_rising_edges(time, value, 0.6, 0.3e-9, 3.2e-9) == 2


def test_count_window_is_half_open():
    time, value = trapezoid_train([1.0e-9, 2.0e-9], [1.5e-9, 2.5e-9], edge=20e-12, stop=4e-9)
    assert measure.count_rising_edges(time, value, 0.6, 1.01e-9, 2.01e-9) == 1
    assert measure.count_rising_edges(time, value, 0.6, 1.01e-9, 2.02e-9) == 2


def test_frequency_of_sine():
    frequency = 2.4e9
    time = np.arange(0, 20e-9, 1 / (60 * frequency))
    value = 0.6 + 0.4 * np.sin(2 * math.pi * frequency * time + 0.3)
    assert measure.frequency(time, value, 0.6, 2e-9, 19e-9) == pytest.approx(frequency, rel=1e-4)


def test_frequency_uses_rising_edges():
    # rising edges 1 ns apart, falling edges 1.0 and 1.4 ns apart
    time, value = trapezoid_train([0.1e-9, 1.1e-9, 2.1e-9, 3.1e-9], [0.5e-9, 1.5e-9, 2.9e-9, 3.5e-9])
    assert measure.frequency(time, value, 0.6, 0.3e-9, 3.0e-9) == pytest.approx(1e9, rel=1e-9)


def test_frequency_over_a_changing_signal_is_the_window_mean():
    # two periods of 1 ns and two of 0.5 ns give 4 periods in 3 ns
    rises = [0.0e-9 + 0.1e-9, 1.1e-9, 2.1e-9, 2.6e-9, 3.1e-9]
    falls = [rise + 0.2e-9 for rise in rises]
    time, value = trapezoid_train(rises, falls)
    assert measure.frequency(time, value, 0.6, 0.05e-9, 3.2e-9) == pytest.approx(4 / 3e-9, rel=1e-9)


def test_too_few_edges_raise():
    time, value = trapezoid_train([1e-9], [1.5e-9], stop=3e-9)
    with pytest.raises(ValueError, match="rising edges"):
        measure.frequency(time, value, 0.6, 0.5e-9, 2.5e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (1e-9, 9e-9), (2e-9, 1e-9)])
def test_window_outside_data_raises(start, stop):
    time, value = trapezoid_train([1e-9, 2e-9], [1.5e-9, 2.5e-9], stop=4e-9)
    with pytest.raises(ValueError, match="window"):
        measure.frequency(time, value, 0.6, start, stop)
    with pytest.raises(ValueError, match="window"):
        measure.count_rising_edges(time, value, 0.6, start, stop)


# envelope and start-up

def test_envelope_is_peak_not_peak_to_peak():
    frequency = 2.4e9
    time = np.arange(0, 10e-9, 1 / (60 * frequency))
    value = 0.5 * np.sin(2 * math.pi * frequency * time)
    times, peaks = measure.envelope(time, value, 1 / 2e9)
    assert np.allclose(peaks, 0.5, rtol=2e-3)
    assert np.all(np.diff(times) > 0)


def test_envelope_sees_negative_peaks():
    frequency = 2.4e9
    time = np.arange(0, 10e-9, 1 / (60 * frequency))
    value = np.minimum(0.5 * np.sin(2 * math.pi * frequency * time), 0.1)
    times, peaks = measure.envelope(time, value, 1 / 2e9)
    assert np.allclose(peaks, 0.5, rtol=2e-3)


def test_startup_time_of_growing_sine():
    # 1 mV grows with a 2 ns time constant, so 300 mV is reached 2 ns * ln(300) after enable
    enable = 10e-9
    time, value = growing_sine(2.4e9, 1e-3, 2e-9, 0.8, enable, 60e-9)
    expected = 2e-9 * math.log(300)
    measured = measure.startup_time(time, value, 0.3, enable, 1 / 2e9)
    # the first peak above 300 mV comes at most half a period after the envelope crosses
    assert expected <= measured <= expected + 0.5 / 2.4e9


def test_startup_waits_until_envelope_stays_above():
    frequency = 2.4e9
    time = np.arange(0, 60e-9, 1 / (60 * frequency))
    amplitude = np.interp(time, [0, 5e-9, 10e-9, 15e-9, 30e-9, 35e-9, 60e-9],
                          [0.0, 0.0, 0.4, 0.1, 0.1, 0.5, 0.5])
    value = amplitude * np.sin(2 * math.pi * frequency * time)
    # the first burst passes 300 mV at 8.75 ns and falls back, the second passes it at 32.5 ns
    measured = measure.startup_time(time, value, 0.3, 5e-9, 1 / 2e9)
    assert 27.5e-9 <= measured <= 27.5e-9 + 0.5 / 2.4e9


def test_startup_that_never_arrives_raises():
    time, value = growing_sine(2.4e9, 1e-3, 2e-9, 0.25, 10e-9, 60e-9)
    with pytest.raises(ValueError, match="below"):
        measure.startup_time(time, value, 0.3, 10e-9, 1 / 2e9)


def test_startup_enable_outside_data_raises():
    time, value = growing_sine(2.4e9, 1e-3, 2e-9, 0.8, 10e-9, 60e-9)
    with pytest.raises(ValueError, match="enable time"):
        measure.startup_time(time, value, 0.3, 70e-9, 1 / 2e9)


def test_envelope_period_longer_than_data_raises():
    time, value = growing_sine(2.4e9, 1e-3, 2e-9, 0.8, 0.0, 1e-9)
    with pytest.raises(ValueError, match="shorter than one period"):
        measure.envelope(time, value, 2e-9)


# worst of

@pytest.mark.parametrize("values", [{"tt": 12.0, "ss_hot": 31.5}, {"ss_hot": 31.5, "tt": 12.0}])
def test_worst_high(values):
    assert measure.worst(values, "max") == ("ss_hot", 31.5)


@pytest.mark.parametrize("values", [{"code 0": -4.0, "code 15": 7.0}, {"code 15": 7.0, "code 0": -4.0}])
def test_worst_low(values):
    assert measure.worst(values, "min") == ("code 0", -4.0)


@pytest.mark.parametrize("values, direction, message", [
    ({}, "max", "no values"),
    ({"tt": float("nan"), "ss_hot": 1.0}, "max", "not a finite"),
    ({"tt": None}, "min", "not a finite"),
    ({"tt": 1.0}, "largest", "direction"),
])
def test_worst_bad_input_raises(values, direction, message):
    with pytest.raises(ValueError, match=message):
        measure.worst(values, direction)


# trapezoidal correction, against the rule's own phase advance and a kit run
def test_trapezoidal_frequency_inverts_the_rule():
    true_hz, step = 2.4e9, 10e-12
    shown_hz = 2 * math.atan(math.pi * true_hz * step) / (2 * math.pi * step)
    assert shown_hz < true_hz * 0.999
    assert measure.trapezoidal_frequency(shown_hz, step) == pytest.approx(true_hz, rel=1e-12)


def test_trapezoidal_frequency_of_the_whole_ip():
    # code 0 at 0.9 V, tt: 2728.75 MHz at a 10 ps step against 2735.75 MHz at 0.5 ps
    assert measure.trapezoidal_frequency(2728.75e6, 10e-12) == pytest.approx(2735.75e6, rel=2e-4)
    assert measure.trapezoidal_frequency(2728.75e6, 20e-12) > 2.75e9


@pytest.mark.parametrize("measured, step", [(0, 1e-11), (-1e9, 1e-11), (2.4e9, 0), (math.nan, 1e-11),
                                            (2.4e9, 1e-10)])
def test_trapezoidal_frequency_refuses_bad_input(measured, step):
    with pytest.raises(ValueError):
        measure.trapezoidal_frequency(measured, step)
