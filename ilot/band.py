# ============================================================================
# band.py  --  band code search and tuning margin
# ============================================================================
import math

import numpy as np

TARGET_HZ = 1.25e9


def choose_band(frequencies, target=TARGET_HZ):
    """Band code whose frequency at the search VCTRL is nearest the target.

    frequencies maps code to Hz. A tie goes to the lower code.
    """
    if not frequencies:
        raise ValueError("no band frequencies")
    for code, value in frequencies.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"band {code}: frequency {value!r}")
    return min(sorted(frequencies), key=lambda code: abs(frequencies[code] - target))


def search_band(measure, codes=8, target=TARGET_HZ):
    """Band code nearest the target, measuring only the codes a bisection needs.

    measure(code) returns the frequency in Hz. The frequency must rise with
    the code; the codes measured are checked for that. Returns the code and
    a dict of the frequencies measured.
    """
    frequencies = {}

    def at(code):
        if code not in frequencies:
            frequencies[code] = measure(code)
            choose_band({code: frequencies[code]}, target)
        return frequencies[code]

    # first code at or above the target, or codes when none is
    low, high = 0, codes
    while low < high:
        middle = (low + high) // 2
        if at(middle) < target:
            low = middle + 1
        else:
            high = middle
    for code in (low - 1, low):
        if 0 <= code < codes:
            at(code)

    measured = [frequencies[code] for code in sorted(frequencies)]
    if any(later <= earlier for earlier, later in zip(measured, measured[1:])):
        raise ValueError(f"band frequencies do not rise with the code: {frequencies}")
    return choose_band(frequencies, target), frequencies


def margin_pct(f_low, f_high, target=TARGET_HZ):
    """Room in percent of the target on the tighter side of the tuning range.

    f_low and f_high are the ring frequencies at the ends of the control range.
    The target must lie inside, so a range that misses it gives a negative
    figure.
    """
    for name, value in (("f_low", f_low), ("f_high", f_high)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name}: {value!r}")
    if f_high <= f_low:
        raise ValueError("frequency does not rise with the control voltage")
    return 100.0 * min(f_high / target - 1.0, 1.0 - f_low / target)


def secant_preset(points, target=TARGET_HZ):
    """Next VCTRL guess from (vctrl, frequency) pairs, by the two nearest the target."""
    if len(points) < 2:
        raise ValueError("two points are needed")
    nearest = sorted(points, key=lambda p: abs(p[1] - target))[:2]
    (v0, f0), (v1, f1) = nearest
    if f1 == f0:
        raise ValueError("flat tuning curve")
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def secant_search(measure, guess, tolerance, runs, target=TARGET_HZ, step=0.02, limits=(0.3, 0.8)):
    """VCTRL at which measure gives the target frequency within tolerance.

    measure(vctrl, index) returns (frequency, anything); the first try steps
    by step towards the target, later ones follow secant_preset, and every
    try is clipped to limits. Returns (vctrl, anything, tries).
    """
    points = []
    vctrl = guess
    for index in range(runs):
        frequency, extra = measure(vctrl, index)
        points.append((vctrl, frequency))
        if abs(frequency - target) < tolerance:
            return vctrl, extra, index + 1
        if len(points) == 1:
            vctrl += step if frequency < target else -step
        else:
            vctrl = secant_preset(points, target)
        vctrl = float(np.clip(vctrl, *limits))
    raise ValueError(f"not within {tolerance / 1e6:g} MHz of {target / 1e9:g} GHz after {runs} tries")
