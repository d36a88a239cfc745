# ============================================================================
# waves.py  --  waveform reading, crossings and frequency
# ============================================================================
import math

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise WaveError(f"{path}: empty file")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: unreadable row ({error})") from None
    if data.size == 0 or data.shape[1] != len(header):
        raise WaveError(f"{path}: {len(header)} names but rows of {data.shape[1] if data.size else 0}")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite sample")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def crossings(time, value, level=0.0, direction="rise", hysteresis=0.0):
    """Times where value crosses level, linearly interpolated between samples.

    With hysteresis, a crossing counts only where the value swings from below
    level - hysteresis to above level + hysteresis (or back), so noise around
    the level of a stopped ring gives no edges.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal arrays of two samples or more")
    if np.any(np.diff(time) <= 0):
        raise WaveError("time is not increasing")
    if direction not in ("rise", "fall", "both"):
        raise WaveError(f"direction {direction!r}")
    result = []
    for sense in (("rise", "fall") if direction == "both" else (direction,)):
        signed = value if sense == "rise" else -value
        index = np.nonzero((signed[:-1] < 0) & (signed[1:] >= 0))[0]
        if hysteresis > 0 and index.size:
            index = _armed(signed, index, hysteresis)
        v0 = signed[index]
        v1 = signed[index + 1]
        result.append(time[index] + (time[index + 1] - time[index]) * (-v0) / (v1 - v0))
    return np.sort(np.concatenate(result))


def _armed(signed, index, hysteresis):
    """Keep the last rising crossing before each swing from below -h to above +h."""
    state = np.where(signed > hysteresis, 1, np.where(signed < -hysteresis, -1, 0))
    known = np.nonzero(state)[0]
    if known.size < 2:
        return index[:0]
    steps = known[1:][(state[known[1:]] == 1) & (state[known[:-1]] == -1)]
    last = np.searchsorted(index, steps, side="right") - 1
    return np.unique(index[last[last >= 0]])


def frequency(time, value, start, stop, level=0.0, hysteresis=0.0):
    """Mean frequency from the rising crossings between start and stop."""
    edges = crossings(time, value, level, "rise", hysteresis)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise WaveError(f"{edges.size} rising crossings between {start:g} and {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def sample(time, value, at):
    """Values at the given times, linearly interpolated."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveError("sample time outside the waveform")
    return np.interp(at, time, value)


def window_mean(time, value, start, stop):
    """Time average of value between start and stop (trapezoidal)."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:g} to {stop:g} s outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.trapezoid(v, t) / (stop - start))


def settle_time(time, value, tolerance, final=0.0):
    """Time after which value stays within tolerance of final, interpolated at its last exit.

    A wave that ends outside the band has not settled and fails.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise WaveError("time and value must be equal arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise WaveError("time must rise")
    if not tolerance > 0:
        raise WaveError("tolerance must be positive")
    distance = np.abs(value - final) - tolerance
    if distance[-1] > 0:
        raise WaveError(f"still {distance[-1] + tolerance:.3g} from its final value at {time[-1]:g} s")
    outside = np.nonzero(distance > 0)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    fraction = distance[last] / (distance[last] - distance[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def finite(x, name):
    if x is None or not math.isfinite(x):
        raise WaveError(f"{name} is not a finite number")
    return x
