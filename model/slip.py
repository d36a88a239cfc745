# ============================================================================
# slip.py  --  q(theta) over the tester's slip
# ============================================================================
import math

import numpy as np

UI = 800e-12
DENSITY = 64 / 127
RESOLUTION = 0.001

# PRBS7 has 64 runs, 32 of them one bit long
ONE_BIT_SHARE = 32 / 64

# widest band, 8 ps, over which a latch may decide either way
MAX_BAND = 0.01


class SlipError(ValueError):
    pass


def samples(theta, charge, minimum=2):
    """theta and charge as equal flat arrays of finite numbers."""
    try:
        theta = np.asarray(theta, dtype=float)
        charge = np.asarray(charge, dtype=float)
    except (TypeError, ValueError):
        raise SlipError("theta and charge must be numbers") from None
    if theta.ndim != 1 or theta.shape != charge.shape:
        raise SlipError("theta and charge must be flat lists of equal length")
    if theta.size < minimum:
        raise SlipError(f"{theta.size} samples of q(theta), {minimum} needed")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(charge))):
        raise SlipError("a sample of q(theta) is not finite")
    return theta, charge


def centred(phase):
    """Phase moved by whole UIs into [-0.5, 0.5)."""
    return float(np.mod(phase + 0.5, 1.0) - 0.5)


def from_wrap(theta, wrap):
    """Phase in UI after the wrap, in [0, 1)."""
    return np.mod(np.asarray(theta, dtype=float) - wrap, 1.0)


def captured_phase(theta, wrap):
    """Phase from each data edge to the clock edge that captures it, in UI.

    A transition just after the decision point is taken by the clock edge
    before, so its phase lies just above the wrap, which sits near 0 or 1.
    """
    return centred(wrap) + from_wrap(theta, wrap)


# ----------------------------------------------------------------------------
# Tester's mean over one slip
# ----------------------------------------------------------------------------

def unit_mean(theta, charge, wrap, end_width=0.1, minimum=3):
    """Mean of q over the UI that starts at the wrap, in coulombs.

    A slip samples each phase once, at no phase in particular, so q is
    integrated in phase by the trapezoid rule. The stretches between the
    wrap and the samples on either side of it are filled by a line through
    the samples within end_width of that end (at least minimum of them).
    """
    theta, charge = samples(theta, charge, 2 * minimum)
    phase = from_wrap(theta, wrap)
    order = np.argsort(phase, kind="stable")
    phase, charge = phase[order], charge[order]
    if np.ptp(phase) < 0.8:
        raise SlipError(f"the samples cover {np.ptp(phase):.3f} UI, not a whole slip")

    head = max(minimum, int(np.count_nonzero(phase <= phase[0] + end_width)))
    tail = max(minimum, int(np.count_nonzero(phase >= phase[-1] - end_width)))
    at_wrap = np.polyval(np.polyfit(phase[:head], charge[:head], 1), 0.0)
    at_next = np.polyval(np.polyfit(phase[-tail:], charge[-tail:], 1), 1.0)
    area = (np.trapezoid(charge, phase)
            + 0.5 * (at_wrap + charge[0]) * phase[0]
            + 0.5 * (charge[-1] + at_next) * (1.0 - phase[-1]))
    return float(area)


def tester_mean(theta, charge, before, wrap, share=ONE_BIT_SHARE):
    """Mean of q per transition as a tester's long mean weighs it.

    Over many slips PRBS7 meets every phase with every pattern, so each
    transition counts once. One slip meets each phase with one pattern
    only, and a transition that ends a one-bit run lies a mere slip step in
    phase from the one before it, so a phase integral of all samples
    together gives it almost no weight. The samples are therefore split by
    the run that each transition ends (one bit, or longer), each class is
    integrated in phase, and the classes are weighed by their share of the
    pattern's transitions.
    """
    theta, charge = samples(theta, charge)
    try:
        before = np.asarray(before, dtype=float)
    except (TypeError, ValueError):
        raise SlipError("run lengths must be numbers") from None
    if before.shape != theta.shape or not np.all(before >= 1):
        raise SlipError("one run length of at least 1 bit for each sample")
    if not 0 < share < 1:
        raise SlipError(f"share {share!r} of one-bit runs")
    single = before == 1
    return float(share * unit_mean(theta[single], charge[single], wrap)
                 + (1 - share) * unit_mean(theta[~single], charge[~single], wrap))


def slip_current(theta, charge, wrap, idle=0.0, ui=UI, density=DENSITY, before=None):
    """Mean current into VCTRL over many slips, the figure the tester reads.

    Every bit period brings density transitions, each with its q, on top of
    the pump's idle current. With the run length before each transition,
    q is weighed as the tester weighs it (tester_mean), else in phase.
    """
    if not (math.isfinite(idle) and ui > 0 and 0 < density <= 1):
        raise SlipError("idle current, UI and density must be finite, UI and density positive")
    if before is None:
        mean = unit_mean(theta, charge, wrap)
    else:
        mean = tester_mean(theta, charge, before, wrap)
    return idle + density * mean / ui


def idle_charge(idle, ui=UI, density=DENSITY):
    """Charge per transition that carries the idle current's share of a bit period."""
    return idle * ui / density


def sawtooth_rms(theta, charge, wrap, margin=0.05, minimum=8):
    """RMS distance of q from one straight line across the UI after the wrap, in coulombs.

    Samples within margin UI of the wrap on either side are left out, since
    the wrap's own position there is known only to the slip step.
    """
    theta, charge = samples(theta, charge)
    if not 0 <= margin < 0.25:
        raise SlipError(f"margin {margin!r} UI")
    phase = from_wrap(theta, wrap)
    inside = (phase >= margin) & (phase <= 1 - margin)
    if np.count_nonzero(inside) < minimum:
        raise SlipError(f"{np.count_nonzero(inside)} samples away from the wrap, {minimum} needed")
    line = np.polyval(np.polyfit(phase[inside], charge[inside], 1), phase[inside])
    return float(np.sqrt(np.mean((charge[inside] - line) ** 2)))


# ----------------------------------------------------------------------------
# Wrap
# ----------------------------------------------------------------------------

def wrap_bracket(theta, charge):
    """The two neighbours in phase across the largest fall of q.

    Returns (low, high) in UI, low the top of the ramp and high the bottom
    after the wrap, with high > low; high may exceed 1.
    """
    theta, charge = samples(theta, charge, 4)
    phase = np.mod(theta, 1.0)
    order = np.argsort(phase, kind="stable")
    phase, charge = phase[order], charge[order]
    falls = charge - np.roll(charge, -1)
    index = int(np.argmax(falls))
    if falls[index] <= 0:
        raise SlipError("q(theta) has no wrap")
    low = float(phase[index])
    high = float(phase[(index + 1) % phase.size])
    if high <= low:
        high += 1.0
    return low, high


def locate_wrap(decide, low, high, resolution=RESOLUTION, per_run=None, runs=5, kinds=("rise", "fall"),
                max_band=MAX_BAND):
    """Decision point of the retiming latch, searched from between low and high.

    decide(phases) places one data edge at each of phases, of each of kinds
    in turn, with the clock at exactly one UI, and returns (phase, kind,
    top) for every edge seen: the phase it really had, and whether it was
    captured on the top of the ramp (the clock edge after it) or after the
    wrap. Each kind keeps its own bracket, and every run spreads per_run
    edges of each kind over that kind's bracket, moved by the median
    placement error of the run before. The first run also tries each end
    once. A kind whose edges all fell on one side has its bracket moved on
    past them by the first bracket's width, because a pattern step in q
    can look like the wrap. By default per_run leaves room for placement
    errors and two runs. The search ends when each kind has been seen on
    both sides within twice the resolution. The wrap is the mean of the
    kinds' midpoints, since a PRBS brings as many rising edges as falling
    ones.

    In a mismatch sample the latch can decide either way over a band of a
    few ps, where the bits before an edge tip it. An edge captured on the
    top of the ramp later than another was captured after the wrap marks
    that band, and the kind's bracket becomes the band itself, from its
    first edge after the wrap to its last on the top. A band wider than
    max_band is no latch's and fails. When the runs are
    spent with every kind seen on both sides, the midpoints of the brackets
    still give the wrap, and their widths say how well.

    Returns (wrap, runs made, brackets by kind).
    """
    if not (math.isfinite(low) and math.isfinite(high) and low < high <= low + 0.5):
        raise SlipError(f"wrap bracket {low!r} to {high!r}")
    width = high - low
    if per_run is None:
        per_run = max(2, math.ceil(math.sqrt(1.5 * width / (2 * resolution))) - 1)
    brackets = {kind: (low, high) for kind in kinds}
    tops = {kind: [] for kind in kinds}
    bottoms = {kind: [] for kind in kinds}
    shift = 0.0
    banded = set()
    for run in range(runs):
        fractions = np.arange(1, per_run + 1) / (per_run + 1)
        spread = [a + (b - a) * fractions for a, b in (brackets[kind] for kind in kinds)]
        wanted = np.ravel(np.column_stack(spread))
        if run == 0:
            wanted = np.concatenate(([low], wanted, [high]))
        asked = wanted - shift
        seen = decide(asked)
        if not seen:
            raise SlipError("no decision seen")
        errors = []
        for phase, kind, top in seen:
            if not (isinstance(phase, (int, float)) and math.isfinite(phase)) or not isinstance(top, bool):
                raise SlipError(f"decision {phase!r}, {top!r}")
            if kind not in brackets:
                raise SlipError(f"edge of kind {kind!r}")
            errors.append(phase - asked[np.argmin(np.abs(asked - phase))])
            (tops if top else bottoms)[kind].append(phase)
        shift = float(np.median(errors))

        for kind in kinds:
            if tops[kind] and bottoms[kind] and max(tops[kind]) >= min(bottoms[kind]):
                if max(tops[kind]) - min(bottoms[kind]) > max_band:
                    raise SlipError(f"{kind} edges fall on both sides over more than {max_band} UI: top at "
                                    f"{max(tops[kind]):.4f} UI, after the wrap at {min(bottoms[kind]):.4f} UI")
                banded.add(kind)
                brackets[kind] = (min(bottoms[kind]), max(tops[kind]))
                continue
            if tops[kind] and bottoms[kind]:
                brackets[kind] = (max(tops[kind]), min(bottoms[kind]))
            elif tops[kind]:
                brackets[kind] = (max(tops[kind]), max(tops[kind]) + width)
            elif bottoms[kind]:
                brackets[kind] = (min(bottoms[kind]) - width, min(bottoms[kind]))
        if all(kind in banded or (tops[kind] and bottoms[kind] and b - a <= 2 * resolution)
               for kind, (a, b) in brackets.items()):
            break
    if not all(tops[kind] and bottoms[kind] for kind in kinds):
        raise SlipError(f"wrap not seen from both sides after {runs} runs: {brackets}")
    wrap = float(np.mean([(a + b) / 2 for a, b in brackets.values()]))
    return float(np.mod(wrap, 1.0)), run + 1, brackets


# ----------------------------------------------------------------------------
# Zero crossing
# ----------------------------------------------------------------------------

def zero_crossing(theta, charge, wrap=None, half_width=0.2, minimum=4, margin=0.02):
    """Phase where q rises through zero, and the slope there.

    With a wrap, the samples may cover the whole UI, and a first line
    through the middle of the ramp (0.2 to 0.8 UI after the wrap) places
    the crossing. Without one they are a partial slip that holds the
    crossing. A line is then fitted twice to the samples within half_width
    of the crossing. The crossing must lie margin inside the samples.

    Returns (crossing in [0, 1) UI, slope in C/UI).
    """
    theta, charge = samples(theta, charge, 2 * minimum)
    if wrap is None:
        phase = theta
        if np.ptp(phase) > 0.9:
            raise SlipError("a partial slip must not span the whole UI")
        first = np.ones(phase.size, dtype=bool)
    else:
        phase = from_wrap(theta, wrap)
        first = (phase > 0.2) & (phase < 0.8)

    zero = None
    for near in (first, None, None):
        if near is None:
            near = np.abs(phase - zero) <= half_width
        if np.count_nonzero(near) < minimum:
            raise SlipError(f"{np.count_nonzero(near)} samples to fit q(theta) by")
        slope, offset = np.polyfit(phase[near], charge[near], 1)
        if slope <= 0:
            raise SlipError(f"q(theta) does not rise through zero (slope {slope:.3g} C/UI)")
        zero = -offset / slope

    if not phase.min() + margin <= zero <= phase.max() - margin:
        raise SlipError(f"zero crossing at {zero:.4f} UI lies outside the samples "
                        f"({phase.min():.4f} to {phase.max():.4f} UI)")
    crossing = zero if wrap is None else zero + wrap
    return float(np.mod(crossing, 1.0)), float(slope)


def static_offset(crossing):
    """Sampling edge less the midpoint of the data crossings around it, in UI.

    Hogge's UP and DN are equal when the clock rises half a UI after the
    data edge, so q's zero crossing lies at 0.5 UI for a centred clock.
    Positive means the clock samples late.
    """
    if not math.isfinite(crossing):
        raise SlipError(f"crossing {crossing!r}")
    return centred(crossing - 0.5)
