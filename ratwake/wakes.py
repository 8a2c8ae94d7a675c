# ---------------------------------------------------------------------------
# wakes.py  Edges, pulses and wake-up counts from waveforms
# ---------------------------------------------------------------------------
import numpy as np


def load_columns(path, columns):
    """Columns of an ngspice wrdata file as (time, value) pairs, by name order."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"unreadable waveform file {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise ValueError(f"waveform file {path} has shape {data.shape}, "
                         f"expected {2 * len(columns)} columns")
    return {name: (data[:, 2 * index], data[:, 2 * index + 1])
            for index, name in enumerate(columns)}


def crossings(times, values, threshold, rising=True):
    """Times at which the signal crosses the threshold, linearly interpolated."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 2:
        raise ValueError("times and values must be equal arrays of two points or more")
    if np.any(np.diff(times) < 0):
        raise ValueError("times must not run backwards")
    above = values > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = times[index], times[index + 1]
    return list(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))


def count_in_windows(edges, windows):
    """Number of edges inside each (start, stop) window."""
    counts = []
    for start, stop in windows:
        if stop <= start:
            raise ValueError(f"window {start}..{stop} is empty")
        counts.append(sum(1 for edge in edges if start <= edge < stop))
    return counts


def first_pulse_width(times, values, threshold, after):
    """Width of the first high pulse that starts after a given time."""
    rises = [edge for edge in crossings(times, values, threshold, True) if edge >= after]
    if not rises:
        raise ValueError(f"no rising edge after {after} s")
    falls = [edge for edge in crossings(times, values, threshold, False) if edge > rises[0]]
    if not falls:
        raise ValueError(f"the pulse starting at {rises[0]} s never ends")
    return falls[0] - rises[0]
