"""Waveform measurements: edges, frequency, envelope and start-up time."""

import math
from pathlib import Path

import numpy as np


def read_columns(path):
    """Read a whitespace-separated table of numbers, such as ngspice `wrdata` output.

    A first line of vector names (`set wr_vecnames`) is skipped when every one of its
    words is a name rather than a number.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: waveform file not found")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if lines and all(not _is_number(word) for word in lines[0]):
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: waveform file holds no data")

    width = len(lines[0])
    rows = []
    for number, words in enumerate(lines, start=1):
        if len(words) != width:
            raise ValueError(f"{path}: data line {number} has {len(words)} columns, expected {width}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}: data line {number} is not numeric: {' '.join(words)!r}") from None

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: waveform holds NaN or infinite values")
    return table


def read_wrdata(path):
    """Read `wrdata` output of real vectors: columns time value [time value ...].

    Returns the time axis and a list with one value array per vector.
    """
    table = read_columns(path)
    if table.shape[1] % 2:
        raise ValueError(f"{path}: {table.shape[1]} columns, expected time and value pairs")

    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise ValueError(f"{path}: time column {column + 1} differs from the first")

    values = [table[:, column + 1] for column in range(0, table.shape[1], 2)]
    for value in values:
        check_waveform(time, value, str(path))
    return time, values


def check_waveform(time, value, name="waveform"):
    """Return time and value as float arrays, or raise ValueError if they are unusable."""
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: time or value is not numeric") from None

    if time.ndim != 1 or value.ndim != 1:
        raise ValueError(f"{name}: time and value must be one-dimensional")
    if time.size != value.size:
        raise ValueError(f"{name}: {time.size} time points but {value.size} values")
    if time.size < 2:
        raise ValueError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError(f"{name}: NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{name}: time is not strictly increasing")
    return time, value


def rising_edges(time, value, threshold):
    """Times at which the value rises through the threshold, linearly interpolated."""
    time, value = check_waveform(time, value)

    below = value[:-1] < threshold
    above = value[1:] >= threshold
    index = np.nonzero(below & above)[0]

    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _check_window(time, start, stop):
    if not start < stop:
        raise ValueError(f"window start {start:g} is not before its stop {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(
            f"window {start:g} to {stop:g} lies outside the data ({time[0]:g} to {time[-1]:g})")


def count_rising_edges(time, value, threshold, start, stop):
    """Rising edges with start <= t < stop, as a counter gated by that window sees them."""
    time, value = check_waveform(time, value)
    _check_window(time, start, stop)

    edges = rising_edges(time, value, threshold)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def frequency(time, value, threshold, start, stop):
    """Mean frequency over a window, from the first to the last rising edge inside it."""
    time, value = check_waveform(time, value)
    _check_window(time, start, stop)

    edges = rising_edges(time, value, threshold)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising edges through {threshold:g} between "
                         f"{start:g} and {stop:g}, at least 2 needed")

    periods = edges.size - 1
    return periods / (edges[-1] - edges[0])


def _windows(time, period):
    if not period > 0:
        raise ValueError(f"envelope period {period:g} must be positive")
    count = int(math.floor((time[-1] - time[0]) / period))
    if count < 1:
        raise ValueError(f"data span {time[-1] - time[0]:g} is shorter than one period {period:g}")

    windows = []
    for window in range(count):
        start = time[0] + window * period
        first = np.searchsorted(time, start, side="left")
        last = np.searchsorted(time, start + period, side="right")
        inside = np.arange(first, last)
        if inside.size < 2:
            raise ValueError(f"fewer than two samples in the period starting at {start:g}")
        windows.append(inside)
    return windows


def envelope(time, differential, period):
    """Peak differential |TANKP - TANKN| in each window of one period.

    The period must be at least the longest period the signal can have, so that every
    window holds a whole cycle. Each point is placed at the time of its peak.
    """
    time, differential = check_waveform(time, differential)
    magnitude = np.abs(differential)

    peaks = [inside[np.argmax(magnitude[inside])] for inside in _windows(time, period)]
    return time[peaks], magnitude[peaks]


def startup_time(time, differential, threshold, enable_time, period):
    """Time from enable until the peak differential reaches the threshold and stays there.

    The envelope (see envelope()) must be at or above the threshold in every period from
    then to the end of the data. The time returned is the first crossing of |v| through
    the threshold in the first of those periods, linearly interpolated.
    """
    time, differential = check_waveform(time, differential)
    if not time[0] <= enable_time < time[-1]:
        raise ValueError(f"enable time {enable_time:g} lies outside the data ({time[0]:g} to {time[-1]:g})")

    after = time >= enable_time
    time = time[after]
    magnitude = np.abs(differential[after])
    windows = _windows(time, period)
    peaks = np.array([magnitude[inside].max() for inside in windows])

    below = np.nonzero(peaks < threshold)[0]
    if below.size and below[-1] == peaks.size - 1:
        raise ValueError(f"peak differential is below {threshold:g} at the end of the data "
                         f"(last peak {peaks[-1]:g})")
    first = below[-1] + 1 if below.size else 0

    inside = windows[first]
    index = inside[np.argmax(magnitude[inside] >= threshold)]
    if index == 0 or magnitude[index - 1] >= threshold:
        return time[index] - enable_time
    fraction = (threshold - magnitude[index - 1]) / (magnitude[index] - magnitude[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1]) - enable_time


def worst(values, direction):
    """Pick the worst of named values: direction "max" when high is bad, "min" when low is bad.

    `values` maps a name (a corner, a code) to a number. Returns (name, value).
    """
    if direction not in ("max", "min"):
        raise ValueError(f"direction must be 'max' or 'min', not {direction!r}")
    items = list(dict(values).items())
    if not items:
        raise ValueError("no values to pick the worst from")
    for name, value in items:
        if not isinstance(value, (int, float, np.number)) or not math.isfinite(value):
            raise ValueError(f"value for {name!r} is not a finite number: {value!r}")

    pick = max if direction == "max" else min
    return pick(items, key=lambda item: item[1])


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def trapezoidal_frequency(measured_hz, step_s):
    """Frequency of an oscillation that trapezoidal integration at a fixed step
    showed as measured_hz.

    The rule advances a lossless resonance by 2 atan(w h / 2) a step instead of w h,
    so the true frequency is tan(pi f h) / (pi h). It holds where the step is held at
    step_s for nearly every point, as a step limit well below the solver's own gives.
    """
    measured_hz = float(measured_hz)
    step_s = float(step_s)
    if not (math.isfinite(measured_hz) and measured_hz > 0):
        raise ValueError(f"measured frequency must be positive and finite, got {measured_hz!r}")
    if not (math.isfinite(step_s) and step_s > 0):
        raise ValueError(f"time step must be positive and finite, got {step_s!r}")
    angle = math.pi * measured_hz * step_s
    if angle >= 0.5:
        raise ValueError(f"{step_s:g} s is too coarse a step for {measured_hz:g} Hz "
                         f"({1 / (measured_hz * step_s):.1f} points a period)")
    return math.tan(angle) / (math.pi * step_s)
