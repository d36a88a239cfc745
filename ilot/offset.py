# ============================================================================
# offset.py  --  static phase offset of the sampling edge
# ============================================================================
import numpy as np


class OffsetError(ValueError):
    pass


def edge_offsets(clock_edges, data_edges, ui):
    """Offset of each sampling edge from the eye centre around it, in UI.

    The eye is bounded by the data crossing before the edge and the one after,
    each moved by whole UIs to the bit boundary next to the edge, so runs of
    equal bits count too. Positive means the clock samples late.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    if ui <= 0:
        raise OffsetError("UI must be positive")
    if data_edges.size < 2:
        raise OffsetError("fewer than two data crossings")
    after = np.searchsorted(data_edges, clock_edges)
    if np.any(after == 0) or np.any(after == data_edges.size):
        raise OffsetError("a sampling edge has no data crossing on one side")
    before_edge = data_edges[after - 1]
    after_edge = data_edges[after]
    left = before_edge + np.floor((clock_edges - before_edge) / ui) * ui
    right = after_edge - np.floor((after_edge - clock_edges) / ui) * ui
    return (clock_edges - 0.5 * (left + right)) / ui


def window_offset(clock_edges, data_edges, ui, start, stop):
    """Mean offset in UI of the sampling edges in [start, stop)."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    chosen = clock_edges[(clock_edges >= start) & (clock_edges < stop)]
    if chosen.size == 0:
        raise OffsetError("no sampling edge in the window")
    return float(np.mean(edge_offsets(chosen, data_edges, ui)))


def pump_correction(charge, transitions, pump_current, ui):
    """Phase in UI that the mean pump charge over a window stands for.

    A clock late by e UI leaves pump_current * e * ui of charge on the filter
    at every data transition, so a window that ends with net charge was not yet
    at its lock point. The result is subtracted from the window's offset.
    """
    if transitions <= 0:
        raise OffsetError("no data transition in the window")
    if pump_current <= 0 or ui <= 0:
        raise OffsetError("pump current and UI must be positive")
    return charge / (transitions * pump_current * ui)


def settled_offset(raw, nominal, min_spread=0.003):
    """Lock point from windows taken along the end of the settling tail.

    Each window's raw offset is the lock point plus g times its nominal
    pump correction. The loop's own detector gain differs from the nominal
    one, so g is fitted by least squares where the corrections spread by at
    least min_spread UI. A settled run leaves them too close to define g, and
    then g is 1, which errs by less than the small corrections themselves.
    Returns (lock, g).
    """
    raw = np.asarray(raw, dtype=float)
    nominal = np.asarray(nominal, dtype=float)
    if raw.shape != nominal.shape or raw.ndim != 1 or raw.size < 3:
        raise OffsetError("three windows or more, each with a raw offset and a correction, are needed")
    if not (np.all(np.isfinite(raw)) and np.all(np.isfinite(nominal))):
        raise OffsetError("a window offset is not finite")
    gain = 1.0
    if np.ptp(nominal) >= min_spread:
        design = np.vstack([np.ones(raw.size), nominal]).T
        (_, gain), *_ = np.linalg.lstsq(design, raw, rcond=None)
        if gain <= 0:
            raise OffsetError(f"fitted detector gain ratio {gain:.3f} is not positive")
    lock = float(np.mean(raw - gain * nominal))
    return lock, float(gain)
