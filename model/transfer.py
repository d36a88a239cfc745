# ============================================================================
# transfer.py  --  loop filter, open loop and jitter transfer
# ============================================================================
import math

import numpy as np

# PRBS7 has 64 transitions in its 127 bits
TRANSITION_DENSITY = 64 / 127


class TransferError(ValueError):
    pass


def _positive(name, value):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
        raise TransferError(f"{name} must be a positive number, not {value!r}")
    return float(value)


# ----------------------------------------------------------------------------
# Loop elements
# ----------------------------------------------------------------------------

def filter_impedance(s, r, c1, c2, c_pin=0.0):
    """Z(s) of R in series with C1, in parallel with C2 and the VCTRL pin load."""
    for name, value in (("r", r), ("c1", c1), ("c2", c2)):
        _positive(name, value)
    if not (math.isfinite(c_pin) and c_pin >= 0):
        raise TransferError(f"pin load must be zero or positive, not {c_pin!r}")
    s = np.asarray(s, dtype=complex)
    zero_branch = 1 / (r + 1 / (s * c1))
    return 1 / (s * (c2 + c_pin) + zero_branch)


def detector_gain(slope, ui, density=TRANSITION_DENSITY):
    """Kpd in A/rad from the slope of q(theta) in coulombs per UI.

    Each UI carries density transitions on average, each giving q(theta),
    so the mean pump current is density * q / ui and one UI is 2 pi rad.
    """
    for name, value in (("slope", slope), ("ui", ui), ("density", density)):
        _positive(name, value)
    return density * slope / ui / (2 * math.pi)


def open_loop(s, kpd, kvco, impedance):
    """L(s) = Kpd Z(s) 2 pi Kvco / s, with Kvco in Hz/V."""
    _positive("kpd", kpd)
    _positive("kvco", kvco)
    s = np.asarray(s, dtype=complex)
    return kpd * np.asarray(impedance) * 2 * math.pi * kvco / s


def jitter_transfer(loop_gain):
    loop_gain = np.asarray(loop_gain, dtype=complex)
    return loop_gain / (1 + loop_gain)


# ----------------------------------------------------------------------------
# Loop as a whole
# ----------------------------------------------------------------------------

class Loop:
    """Linear loop at one corner and one pin load."""

    def __init__(self, kpd, kvco, r, c1, c2, c_pin=0.0):
        self.kpd = _positive("kpd", kpd)
        self.kvco = _positive("kvco", kvco)
        self.r, self.c1, self.c2 = _positive("r", r), _positive("c1", c1), _positive("c2", c2)
        self.c_pin = float(c_pin)
        filter_impedance(1j, self.r, self.c1, self.c2, self.c_pin)

    def open_loop(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return open_loop(s, self.kpd, self.kvco, filter_impedance(s, self.r, self.c1, self.c2, self.c_pin))

    def transfer(self, frequency):
        return jitter_transfer(self.open_loop(frequency))

    def error_transfer(self, frequency):
        return 1 - self.transfer(frequency)

    def gain_db(self, frequency):
        return 20 * np.log10(np.abs(self.transfer(frequency)))

    def crossover_hz(self):
        """The textbook fc = Kpd R 2 pi Kvco / 2 pi, for scale only."""
        return self.kpd * self.r * self.kvco


# Scan wide enough for any loop the benches meet
SCAN = (1e3, 1e10)
POINTS_PER_DECADE = 400


def _scan(loop):
    decades = math.log10(SCAN[1] / SCAN[0])
    frequency = np.logspace(math.log10(SCAN[0]), math.log10(SCAN[1]), int(decades * POINTS_PER_DECADE) + 1)
    return frequency, loop.gain_db(frequency)


def peaking_db(loop):
    """Largest gain of H over frequency, in dB; zero when H never rises above 1."""
    frequency, gain = _scan(loop)
    index = int(np.argmax(gain))
    if 0 < index < frequency.size - 1:
        low, high = math.log10(frequency[index - 1]), math.log10(frequency[index + 1])
        for _ in range(60):
            a = low + (high - low) * 0.382
            b = low + (high - low) * 0.618
            if loop.gain_db(10 ** a) > loop.gain_db(10 ** b):
                high = b
            else:
                low = a
        best = float(loop.gain_db(10 ** ((low + high) / 2)))
    else:
        best = float(gain[index])
    return max(best, 0.0)


def bandwidth_hz(loop):
    """Frequency where |H| last falls through -3 dB."""
    frequency, gain = _scan(loop)
    level = 20 * math.log10(1 / math.sqrt(2))
    above = np.nonzero(gain >= level)[0]
    if above.size == 0:
        raise TransferError("|H| never reaches -3 dB in the scan")
    index = int(above[-1])
    if index == frequency.size - 1:
        raise TransferError("|H| is still above -3 dB at the top of the scan")
    low, high = math.log10(frequency[index]), math.log10(frequency[index + 1])
    for _ in range(60):
        middle = (low + high) / 2
        if loop.gain_db(10 ** middle) >= level:
            low = middle
        else:
            high = middle
    return 10 ** ((low + high) / 2)


# ----------------------------------------------------------------------------
# Worst of several values
# ----------------------------------------------------------------------------

def worst_in_window(values, low=None, high=None):
    """The value nearest to, or furthest past, an edge of the window [low, high].

    Either edge may be left open. A tie goes to the first value.
    """
    if low is None and high is None:
        raise TransferError("a window needs at least one edge")
    values = list(values)
    if not values:
        raise TransferError("no values")
    for value in values:
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
            raise TransferError(f"value {value!r} is not a finite number")

    def margin(value):
        room = []
        if low is not None:
            room.append(value - low)
        if high is not None:
            room.append(high - value)
        return min(room)

    return float(min(values, key=margin))


# ----------------------------------------------------------------------------
# Filter values from an AC run
# ----------------------------------------------------------------------------

def fit_filter(frequency, impedance):
    """R, C1 and C2 of the filter from its impedance at several frequencies.

    Y = 1/Z = s C2 + s C1 / (1 + s R C1) is rearranged to
    Y = s (C1 + C2) + s^2 R C1 C2 - s R C1 Y, which is linear in
    (C1 + C2, R C1 C2, R C1), and solved by least squares with every
    point weighted by 1/|Y|. Returns (r, c1, c2, worst relative error of
    the fitted Z).
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 4:
        raise TransferError("the fit needs four or more frequencies, each with one impedance")
    if not (np.all(np.isfinite(frequency)) and np.all(frequency > 0) and np.all(np.isfinite(impedance))):
        raise TransferError("frequencies and impedances must be finite, frequencies positive")
    if np.any(impedance == 0):
        raise TransferError("an impedance of zero")
    s = 2j * math.pi * frequency
    admittance = 1 / impedance
    weight = 1 / np.abs(admittance)
    columns = np.stack([s, s ** 2, -s * admittance], axis=1) * weight[:, None]
    target = admittance * weight
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    scale = np.abs(matrix).max(axis=0)
    if np.any(scale == 0):
        raise TransferError("the impedance carries no information on one term")
    solution, *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
    total, product, time_constant = solution / scale
    if total <= 0 or product <= 0 or time_constant <= 0:
        raise TransferError("the impedance does not fit R in series with C1, in parallel with C2")
    c2 = product / time_constant
    c1 = total - c2
    if c1 <= 0:
        raise TransferError("the fit gives C2 above the total capacitance")
    r = time_constant / c1
    fitted = filter_impedance(s, r, c1, c2)
    error = float(np.max(np.abs(fitted - impedance) / np.abs(impedance)))
    return r, c1, c2, error
