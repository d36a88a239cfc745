# ============================================================================
# trim.py  --  balance code from the tester's slip current
# ============================================================================
import math

import numpy as np

from . import slip

MIDDLE_CODE = 16
CODES = 32

# Slip current, in nA, that centres the nominal part at tt, with the slip's
# transitions weighed as the tester weighs them, from "make tester-check"
# on the extracted pump: code 10 put the lock point of the runs at one UI
# at +0.015 UI, and the bench's centred current is -1751 nA, near code 13
# (-1743 nA at 24.2 nA a code). A straight ramp of q(theta) would give about
# +120 nA from the idle current and the DN pulses that the 1% fast clock
# shortens; the pump's charge per transition lies well below that ramp
# over the first half of the UI after the wrap, which takes the figure far
# below zero.
TARGET_NA = -1751.0


class TrimError(ValueError):
    pass


def up_width(theta, wrap, ui=slip.UI):
    """Time for which UP steers the DAC's current into VCTRL, per transition.

    UP runs from the replica's copy of the data edge to FF1's output, so it
    lasts the phase to the capturing clock edge. The replica matches FF1's
    clock-to-Q, so no constant is added.
    """
    return np.maximum(slip.captured_phase(theta, wrap), 0.0) * ui


def code_charge(theta, charge, wrap, step):
    """q(theta) with the UP current moved by step amperes for each transition's UP width."""
    if not math.isfinite(step):
        raise TrimError(f"DAC step {step!r}")
    theta, charge = slip.samples(theta, charge)
    return charge + step * up_width(theta, wrap)


def locked_code_charge(offset, charge, step, ui=slip.UI):
    """Mean charge per transition at a fixed offset with the UP current moved by step amperes.

    Every transition sits at the same phase, so UP lasts half a UI plus the
    offset for each.
    """
    if not all(math.isfinite(x) for x in (offset, charge, step)):
        raise TrimError(f"offset {offset!r}, charge {charge!r} and step {step!r}")
    if not -0.5 < offset < 0.5:
        raise TrimError(f"offset {offset!r} UI is not within half a UI of the eye centre")
    return charge + step * (0.5 + offset) * ui


def dac_steps(up_currents, code=MIDDLE_CODE):
    """UP current of every code less that of code, from {code: amperes}."""
    if code not in up_currents:
        raise TrimError(f"no UP current for code {code}")
    for key, value in up_currents.items():
        if not (isinstance(key, int) and 0 <= key < CODES):
            raise TrimError(f"code {key!r}")
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise TrimError(f"code {key}: UP current {value!r}")
    return {key: value - up_currents[code] for key, value in up_currents.items()}


def code_currents(theta, charge, wrap, idle, up_currents, code=MIDDLE_CODE, before=None):
    """Tester's slip current at every code, from one slip at code."""
    return {key: slip.slip_current(theta, code_charge(theta, charge, wrap, step), wrap, idle, before=before)
            for key, step in sorted(dac_steps(up_currents, code).items())}


def choose_code(currents, target):
    """Code whose slip current is nearest the target; a tie goes to the lower code."""
    if not currents:
        raise TrimError("no slip currents")
    if not (isinstance(target, (int, float)) and math.isfinite(target)):
        raise TrimError(f"target {target!r}")
    for key, value in currents.items():
        if not (isinstance(key, int) and 0 <= key < CODES):
            raise TrimError(f"code {key!r}")
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise TrimError(f"code {key}: slip current {value!r}")
    return min(sorted(currents), key=lambda key: abs(currents[key] - target))


def centring_step(crossing, slope, ui=slip.UI):
    """UP current step that moves the zero crossing to the eye centre.

    At the centre UP lasts half a UI, so the step adds step * ui / 2 to q
    there, which must cancel q's own value on the line through the crossing.
    """
    if not (math.isfinite(crossing) and math.isfinite(slope) and slope > 0):
        raise TrimError(f"crossing {crossing!r} and slope {slope!r}")
    return 2 * slope * slip.static_offset(crossing) / ui


def centred_current(theta, charge, wrap, idle, crossing, slope, step=0.0, before=None):
    """Slip current of this part with its UP current set so that it locks centred.

    charge is q as the slip gives it at one code. crossing and slope are
    those of the mean charge per transition at exactly one UI for the code
    step amperes of UP current away from it. The tester's target is this
    figure at tt.
    """
    moved = step + centring_step(crossing, slope)
    return slip.slip_current(theta, code_charge(theta, charge, wrap, moved), wrap, idle, before=before)


def slip_by_slip(theta, charge, before, edges, wrap, idle, start, stop, slips):
    """The model's slip current from each whole slip of a long run on its own.

    The window from start to stop holds slips whole slips of equal length,
    and each transition falls in the slip that holds its edge. The spread
    of these figures is the error of a trim made from one slip. A slip
    whose transitions of one class leave too much of the UI uncovered for
    slip_current gives NaN.
    """
    if not (isinstance(slips, int) and slips >= 1):
        raise TrimError(f"{slips!r} slips")
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise TrimError(f"window {start!r} to {stop!r} s")
    if not (math.isfinite(wrap) and math.isfinite(idle)):
        raise TrimError(f"wrap {wrap!r} and idle current {idle!r}")
    edges = np.asarray(edges, dtype=float)
    theta, charge = slip.samples(theta, charge)
    before = np.asarray(before)
    if edges.shape != theta.shape or before.shape != theta.shape:
        raise TrimError("one edge time and one run length for each sample")
    bounds = start + (stop - start) * np.arange(slips + 1) / slips
    currents = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        inside = (edges >= first) & (edges < last)
        try:
            currents.append(slip.slip_current(theta[inside], charge[inside], wrap, idle, before=before[inside]))
        except slip.SlipError:
            currents.append(math.nan)
    return np.array(currents)
