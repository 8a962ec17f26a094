"""Transient waveforms written by ngspice's wrdata, and the timing measurements made on them."""

import numpy as np


class WaveformError(Exception):
    pass


def load_wrdata(path, names):
    """Reads a wrdata file of len(names) vectors (time and value pairs) into {name: (time, value)}."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip() and not line.lstrip().startswith(("#", "*"))]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise WaveformError(f"{path} holds no samples")
    width = 2 * len(names)
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise WaveformError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != width:
        raise WaveformError(f"{path} has {data.shape[1] if data.ndim == 2 else '?'} columns, expected {width}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path} has time running backwards")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(names)}


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise WaveformError(f"{when:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, value))


def crossings(time, value, level, direction=0, start=None, stop=None):
    """Times at which value crosses level (direction +1 rising, -1 falling, 0 either), by linear interpolation."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for k in index:
        rising = above[k + 1]
        if direction > 0 and not rising or direction < 0 and rising:
            continue
        fraction = (level - value[k]) / (value[k + 1] - value[k])
        when = time[k] + fraction * (time[k + 1] - time[k])
        if (start is None or when >= start) and (stop is None or when <= stop):
            result.append(float(when))
    return result


def first_crossing(time, value, level, direction, start, stop):
    found = crossings(time, value, level, direction, start, stop)
    if not found:
        raise WaveformError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.3g} V "
                            f"between {start:.4g} and {stop:.4g} s")
    return found[0]


def settle_time(time, value, level, final_high, start, stop):
    """Last crossing of level between start and stop, toward the final level; start itself if none."""
    found = crossings(time, value, level, +1 if final_high else -1, start, stop)
    return found[-1] if found else None


def split_at(time, strobe, first, second, level, start, stop):
    """Difference first - second at the first rising crossing of strobe through level in [start, stop]."""
    when = first_crossing(time, strobe, level, +1, start, stop)
    return when, value_at(time, first, when) - value_at(time, second, when)
