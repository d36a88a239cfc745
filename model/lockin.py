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


# Longest run of the integrator, at about 0.4 s of CPU a million steps
MAX_STEPS = 5_000_000

# Every slip of a power-up run spans at least this many steps, and the
# loop counts as locked when the last quarter of the run holds no slip.
BEAT_STEPS = 50
SETTLED_SHARE = 0.25


def cycle_slips(loop, offset_hz, duration, step=None, phase_range=PHASE_RANGE):
    """Cycle slips of the loop after data arrives offset_hz away from the ring.

    The phase error starts at zero and the filter is discharged. The
    detector gives Kpd times the phase error wrapped into +-phase_range,
    and the filter and ring are integrated with a fixed step (by default a
    fiftieth of the faster filter time constant or of 1 / (2 pi fc)).
    Returns the number of wraps and the last phase error in rad.
    """
    slips, _, theta, _ = _integrate(loop, offset_hz, duration, step, phase_range, MAX_STEPS)
    return slips, theta


def power_up(loop, offset_hz, duration, settled_share=SETTLED_SHARE, phase_range=PHASE_RANGE,
             max_steps=8 * MAX_STEPS):
    """Cycle slips from power-up, the time of the last one, and whether the loop locks.

    As cycle_slips, with the step shortened where needed so that every slip
    at the starting offset spans BEAT_STEPS steps. The loop locks when no
    slip falls in the last settled_share of the run. vctrl_v is the move of
    VCTRL from its start at the end of the run.
    """
    if not 0 < settled_share < 1:
        raise LockInError(f"settled share {settled_share!r}")
    if not (math.isfinite(offset_hz) and math.isfinite(duration) and duration > 0):
        raise LockInError(f"offset {offset_hz!r} Hz over {duration!r} s")
    step = _default_step(loop)
    if offset_hz != 0:
        step = min(step, 1 / (BEAT_STEPS * abs(offset_hz)))
    slips, last_slip, theta, v_ctrl = _integrate(loop, offset_hz, duration, step, phase_range, max_steps)
    return {
        "slips": slips,
        "last_slip_s": last_slip,
        "locked": last_slip is None or last_slip < (1 - settled_share) * duration,
        "theta": theta,
        "vctrl_v": v_ctrl,
        "step_s": step,
    }


def _default_step(loop):
    fastest = min(loop.r * (loop.c2 + loop.c_pin), 1 / (2 * math.pi * loop.crossover_hz()))
    return fastest / 50


def _integrate(loop, offset_hz, duration, step, phase_range, max_steps):
    if not (math.isfinite(offset_hz) and math.isfinite(duration) and duration > 0):
        raise LockInError(f"offset {offset_hz!r} Hz over {duration!r} s")
    if not (math.isfinite(phase_range) and phase_range > 0):
        raise LockInError(f"phase range {phase_range!r}")
    c2 = loop.c2 + loop.c_pin
    if step is None:
        step = _default_step(loop)
    if not (math.isfinite(step) and 0 < step < duration):
        raise LockInError(f"step {step!r} s")
    count = int(math.ceil(duration / step))
    if count > max_steps:
        raise LockInError(f"{count} steps, too many")

    theta = 0.0
    v_c1 = 0.0
    v_ctrl = 0.0
    slips = 0
    last_slip = None
    gain = 2 * math.pi * loop.kvco
    for index in range(count):
        current = loop.kpd * theta
        through_r = (v_ctrl - v_c1) / loop.r
        v_ctrl += step * (current - through_r) / c2
        v_c1 += step * through_r / loop.c1
        theta += step * (2 * math.pi * offset_hz - gain * v_ctrl)
        if theta >= phase_range:
            theta -= 2 * phase_range
            slips += 1
            last_slip = index
        elif theta < -phase_range:
            theta += 2 * phase_range
            slips += 1
            last_slip = index
    return slips, None if last_slip is None else (last_slip + 1) * step, theta, v_ctrl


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
