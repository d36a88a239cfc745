# ============================================================================
# lockin.py  --  lock-in range and cycle slips of the loop
# ============================================================================
import math

# The Hogge detector's q(theta) wraps half a UI either side of lock
PHASE_RANGE = math.pi


class LockInError(ValueError):
    pass


def lock_in_range_hz(loop, phase_range=PHASE_RANGE):
    """Largest data frequency offset that the loop takes without a cycle slip.

    The proportional path alone moves the ring by Kpd theta R Kvco, so an
    offset the ring cannot follow within the detector's range slips. C2
    filters the step, so this is the usual first-order figure for the
    datasheet, and cycle_slips checks it in time.
    """
    if not (math.isfinite(phase_range) and phase_range > 0):
        raise LockInError(f"phase range {phase_range!r}")
    return phase_range * loop.kpd * loop.r * loop.kvco


def cycle_slips(loop, offset_hz, duration, step=None, phase_range=PHASE_RANGE):
    """Cycle slips of the loop after data arrives offset_hz away from the ring.

    The phase error starts at zero and the filter is discharged. The
    detector gives Kpd times the phase error wrapped into +-phase_range,
    and the filter and ring are integrated with a fixed step (by default a
    fiftieth of the faster filter time constant or of 1 / (2 pi fc)).
    Returns the number of wraps and the last phase error in rad.
    """
    if not (math.isfinite(offset_hz) and math.isfinite(duration) and duration > 0):
        raise LockInError(f"offset {offset_hz!r} Hz over {duration!r} s")
    c2 = loop.c2 + loop.c_pin
    if step is None:
        fastest = min(loop.r * c2, 1 / (2 * math.pi * loop.crossover_hz()))
        step = fastest / 50
    if not (math.isfinite(step) and 0 < step < duration):
        raise LockInError(f"step {step!r} s")
    count = int(math.ceil(duration / step))
    if count > 5_000_000:
        raise LockInError(f"{count} steps, too many")

    theta = 0.0
    v_c1 = 0.0
    v_ctrl = 0.0
    slips = 0
    gain = 2 * math.pi * loop.kvco
    for _ in range(count):
        current = loop.kpd * theta
        through_r = (v_ctrl - v_c1) / loop.r
        v_ctrl += step * (current - through_r) / c2
        v_c1 += step * through_r / loop.c1
        theta += step * (2 * math.pi * offset_hz - gain * v_ctrl)
        if theta >= phase_range:
            theta -= 2 * phase_range
            slips += 1
        elif theta < -phase_range:
            theta += 2 * phase_range
            slips += 1
    return slips, theta


def simulated_lock_in_hz(loop, duration=20e-6, tolerance=0.01, phase_range=PHASE_RANGE):
    """Largest offset with no cycle slip, by bisection on cycle_slips."""
    estimate = lock_in_range_hz(loop, phase_range)
    low, high = 0.0, 4 * estimate
    if cycle_slips(loop, high, duration, phase_range=phase_range)[0] == 0:
        raise LockInError(f"no slip even at {high / 1e6:.3g} MHz")
    while high - low > tolerance * estimate:
        middle = (low + high) / 2
        if cycle_slips(loop, middle, duration, phase_range=phase_range)[0] == 0:
            low = middle
        else:
            high = middle
    return low
