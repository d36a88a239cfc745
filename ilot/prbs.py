# ============================================================================
# prbs.py  --  PRBS7 pattern, alignment and bit errors
# ============================================================================
import numpy as np

PERIOD = 127


def prbs7(count, state=0x7F):
    """PRBS7 bits of x^7 + x^6 + 1 from a nonzero 7-bit state."""
    if not 0 < state < 128:
        raise ValueError("PRBS7 state must be 1 to 127")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def align(received, reference=None):
    """Rotation of one PRBS7 period that best matches the last 127 received bits.

    Returns (errors, rotation). With fewer than 127 bits no alignment exists and
    the errors are the whole period.
    """
    received = np.asarray(received)
    if received.ndim != 1 or not np.isin(received, (0, 1)).all():
        raise ValueError("received bits must be a flat sequence of 0 and 1")
    if received.size < PERIOD:
        return PERIOD, None
    if reference is None:
        reference = prbs7(PERIOD)
    window = received[-PERIOD:]
    best = (PERIOD + 1, None)
    for rotation in range(PERIOD):
        errors = int(np.count_nonzero(np.roll(reference, -rotation) != window))
        if errors < best[0]:
            best = (errors, rotation)
    return best


def bit_errors(received):
    return align(received)[0]
