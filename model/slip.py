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

# Wrap search. In the recorded sweep the latch's decision point lay within
# 0.045 UI of the slip's largest fall, or 0.08 UI and more from it where
# that fall was a pattern step, and rising and falling edges decided up to
# 0.03 UI apart.
MARGIN = 0.045
REACH = 0.15
MAX_REACH = 0.25
MAX_SPLIT = 0.04
MAX_EDGES = 6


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
                max_band=MAX_BAND, margin=MARGIN, reach=REACH, max_reach=MAX_REACH, max_split=MAX_SPLIT):
    """Decision point of the retiming latch, searched from between low and high.

    decide(phases) places one data edge at each of phases, of each of kinds
    in turn, with the clock at exactly one UI, and returns (phase, kind,
    top) for every edge in the same order: the phase it really had, and
    whether it was captured on the top of the ramp (the clock edge after
    it) or after the wrap. Each kind keeps its own bracket. The first run
    spreads each kind's edges from margin below low to margin above high,
    both ends included, and later runs spread them inside that kind's
    bracket.

    Edges are placed by the phase asked for, not the phase measured. Near
    the clock edge the measured phase leaves the asked one by up to
    0.003 UI, in steps that differ for rising and falling edges, while the
    decision follows the asked phase in order. A bracket is closed when its
    measured ends lie within twice the resolution, or when the asked phases
    across it lie closer than a quarter of the spacing, since no further
    edge can then narrow it. Where the measured bracket is wider than the
    asked one, its edges are asked for closer together by as much.

    A kind seen on one side only has its decision point beyond its last
    edge, since the slip's largest fall can be a pattern step. Its next
    edges go out to reach UI past that edge, or to max_split past a kind
    already bracketed, as rising and falling edges decide within max_split
    of each other. A decision point more than max_reach from low to high
    fails.

    In a mismatch sample the latch can decide either way over a band of a
    few ps, where the bits before an edge tip it. An edge captured on the
    top of the ramp later than another was captured after the wrap marks
    that band, and the kind's bracket becomes the band itself. A band
    wider than max_band is no latch's and fails. When the runs are spent
    with every kind seen on both sides, the midpoints of the brackets still
    give the wrap, and their widths say how well. The wrap is the mean of
    the kinds' midpoints, since a PRBS brings as many rising edges as
    falling ones.

    per_run fixes the edges of each kind in every run (two more in the
    first, at its ends). By default a run takes as many as bring the
    widest open search down to the spacing in the fewest runs of at most
    MAX_EDGES a kind, spread evenly over those runs.

    Returns (wrap, runs made, brackets by kind).
    """
    if not (math.isfinite(low) and math.isfinite(high) and low < high <= low + 0.5):
        raise SlipError(f"wrap bracket {low!r} to {high!r}")
    if not kinds or len(set(kinds)) != len(kinds):
        raise SlipError(f"edge kinds {kinds!r}")
    if runs < 1 or (per_run is not None and per_run < 1):
        raise SlipError(f"{runs!r} runs of {per_run!r} edges a kind")
    spacing = 2 * resolution / 1.5
    seen = {kind: [] for kind in kinds}
    searches = {kind: (low - margin, high + margin, "ends", spacing) for kind in kinds}
    brackets = {kind: (low, high) for kind in kinds}
    done = set()
    for run in range(runs):
        open_searches = [searches[kind] for kind in kinds if kind not in done]
        if per_run is not None:
            count = per_run + 2 if run == 0 else per_run
        else:
            count = max(_edges_for(search) for search in open_searches)
        asked = np.ravel(np.column_stack([_spread(searches[kind], count) for kind in kinds]))
        answers = decide(asked)
        if not isinstance(answers, (list, tuple)) or len(answers) != asked.size:
            raise SlipError(f"{len(answers) if isinstance(answers, (list, tuple)) else 'no'} decisions "
                            f"for {asked.size} edges")
        for index, answer in enumerate(answers):
            try:
                phase, kind, top = answer
            except (TypeError, ValueError):
                raise SlipError(f"decision {answer!r}") from None
            if not (isinstance(phase, (int, float)) and math.isfinite(phase)) or not isinstance(top, bool):
                raise SlipError(f"decision {phase!r}, {top!r}")
            if kind != kinds[index % len(kinds)]:
                raise SlipError(f"edge {index} of kind {kind!r}, {kinds[index % len(kinds)]!r} placed")
            seen[kind].append((float(asked[index]), float(phase), top))

        # brackets of the kinds seen on both sides first, since the others lean on them
        sided = {}
        for kind in kinds:
            tops = [(a, m) for a, m, top in seen[kind] if top]
            bottoms = [(a, m) for a, m, top in seen[kind] if not top]
            if not (tops and bottoms):
                continue
            top_asked, top_seen = max(a for a, _ in tops), max(m for _, m in tops)
            bottom_asked, bottom_seen = min(a for a, _ in bottoms), min(m for _, m in bottoms)
            sided[kind] = (top_asked, bottom_asked)
            if top_asked >= bottom_asked or top_seen >= bottom_seen:
                if top_seen - bottom_seen > max_band or bottom_asked - top_asked > max_band:
                    raise SlipError(f"{kind} edges fall on both sides over more than {max_band} UI: top at "
                                    f"{top_seen:.4f} UI, after the wrap at {bottom_seen:.4f} UI")
                brackets[kind] = tuple(sorted((bottom_seen, top_seen)))
                searches[kind] = tuple(sorted((top_asked, bottom_asked))) + ("inside", spacing)
                done.add(kind)
                continue
            # a step in the measured phase across the bracket needs closer edges
            brackets[kind] = (top_seen, bottom_seen)
            step = (bottom_seen - top_seen) - (bottom_asked - top_asked)
            closer = max(spacing / 4, min(spacing, (2 * resolution - step) / 1.5))
            searches[kind] = (top_asked, bottom_asked, "inside", closer)
            if bottom_seen - top_seen <= 2 * resolution or bottom_asked - top_asked < spacing / 4:
                done.add(kind)

        for kind in kinds:
            if kind in sided:
                continue
            later = any(top for _, _, top in seen[kind])
            edge = (max if later else min)(a for a, _, _ in seen[kind])
            sign = 1 if later else -1
            limit = edge + sign * reach
            near = [bottom if later else top for top, bottom in sided.values()]
            if near:
                guess = (max(near) + max_split) if later else (min(near) - max_split)
                if sign * (guess - edge) > spacing:
                    limit = (min if later else max)(limit, guess)
            limit = min(limit, high + max_reach) if later else max(limit, low - max_reach)
            if sign * (limit - edge) <= spacing:
                raise SlipError(f"{kind} edges fall on one side only out to {edge:.4f} UI, more than "
                                f"{max_reach} UI past the slip's wrap at {low:.4f} to {high:.4f} UI")
            searches[kind] = (edge, limit, "beyond", spacing)
            brackets[kind] = tuple(sorted((edge, limit)))

        if all(kind in done for kind in kinds):
            break
    if not all(kind in done or any(t for _, _, t in seen[kind]) and not all(t for _, _, t in seen[kind])
               for kind in kinds):
        raise SlipError(f"wrap not seen from both sides after {runs} runs: {brackets}")
    wrap = float(np.mean([(a + b) / 2 for a, b in brackets.values()]))
    return float(np.mod(wrap, 1.0)), run + 1, brackets


def _spread(search, count):
    """Asked phases of one kind over its search: both ends, inside a bracket, or out past an edge."""
    start, stop, how, _ = search
    if how == "ends":
        return start + (stop - start) * np.arange(count) / max(count - 1, 1)
    if how == "inside":
        return start + (stop - start) * np.arange(1, count + 1) / (count + 1)
    return start + (stop - start) * np.arange(1, count + 1) / count


def _edges_for(search):
    """Edges of one kind for its next run: the fewest runs down to its spacing that MAX_EDGES allow."""
    start, stop, how, spacing = search
    ratio = max(abs(stop - start) / spacing, 1.0)
    pieces = {"ends": MAX_EDGES - 1, "inside": MAX_EDGES + 1, "beyond": MAX_EDGES}[how]
    runs = max(1, math.ceil(math.log(ratio) / math.log(pieces) - 1e-9))
    steps = math.ceil(ratio ** (1 / runs) - 1e-9)
    return max(1, min(MAX_EDGES, steps + {"ends": 1, "inside": -1, "beyond": 0}[how]))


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
