# ============================================================================
# test_model_slip.py  --  tester's slip mean, wrap search and zero crossing
# ============================================================================
import numpy as np
import pytest

from ilot import lockpoint, prbs
from model import slip
from test_lockpoint import synthetic_run

UI = 800e-12
ICP = 20e-6
SLOPE = ICP * UI


def slip_phases(start, bits=100, rate=0.01):
    """Phase of every PRBS7 transition over a 1% slip that starts at start."""
    pattern = prbs.prbs7(bits)
    index = np.nonzero(pattern[1:] != pattern[:-1])[0] + 1
    return np.mod(start - rate * index, 1.0)


def sawtooth(theta, zero, wrap, slope=SLOPE):
    """q of an ideal detector: slope times the captured phase less zero."""
    return slope * (slip.captured_phase(theta, wrap) - zero)


def exact_mean(zero, wrap, slope=SLOPE):
    return slope * (slip.centred(wrap) + 0.5 - zero)


# ----------------------------------------------------------------------------
# Mean over one slip
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("zero, wrap", [(0.5, 0.0), (0.54, 0.981), (0.47, 0.02)])
def test_unit_mean_of_a_sawtooth(zero, wrap):
    theta = slip_phases(0.37)
    mean = slip.unit_mean(theta, sawtooth(theta, zero, wrap), wrap)
    assert mean == pytest.approx(exact_mean(zero, wrap), abs=1e-6 * SLOPE)


def test_slip_current_known_answer():
    # lock 0.05 UI late: the mean is -0.05 UI of pump charge, -0.8 fC, so
    # 64/127 of it per 800 ps is -0.504 uA, on top of 30 nA idle
    theta = slip_phases(0.6)
    current = slip.slip_current(theta, sawtooth(theta, 0.55, 0.0), 0.0, idle=30e-9)
    assert current == pytest.approx(30e-9 - 0.504e-6, rel=1e-3)


def slip_runs(bits=100):
    """Length of the run that each transition of slip_phases ends."""
    pattern = prbs.prbs7(bits)
    index = np.nonzero(pattern[1:] != pattern[:-1])[0] + 1
    return np.diff(index, prepend=0)


def test_tester_mean_weighs_each_transition_once():
    # ramp plus 2 fC more negative after a one-bit run; half the
    # transitions of PRBS7 end one, so the mean moves by -1 fC
    theta = slip_phases(0.41)
    before = slip_runs()
    extra = np.where(before == 1, -2e-15, 0.0)
    charge = sawtooth(theta, 0.5, 0.0) + extra
    mean = slip.tester_mean(theta, charge, before, 0.0)
    assert mean == pytest.approx(exact_mean(0.5, 0.0) - 1e-15, abs=0.02e-15)

    # the phase integral of all samples together misses most of it
    assert slip.unit_mean(theta, charge, 0.0) > mean + 0.3e-15


@pytest.mark.parametrize("single, longer", [(-2e-15, 0.0), (0.0, -2e-15)])
def test_tester_mean_both_classes(single, longer):
    theta = slip_phases(0.73)
    before = slip_runs()
    charge = sawtooth(theta, 0.5, 0.0) + np.where(before == 1, single, longer)
    mean = slip.tester_mean(theta, charge, before, 0.0)
    assert mean == pytest.approx(exact_mean(0.5, 0.0) + 0.5 * single + 0.5 * longer, abs=0.02e-15)


def test_slip_current_with_run_lengths():
    theta = slip_phases(0.6)
    before = slip_runs()
    current = slip.slip_current(theta, sawtooth(theta, 0.55, 0.0), 0.0, idle=30e-9, before=before)
    assert current == pytest.approx(30e-9 - 0.504e-6, rel=2e-3)


@pytest.mark.parametrize("before", [None, [1, 2], "x", np.zeros(44)])
def test_tester_mean_garbled_runs_fail(before):
    theta = slip_phases(0.6)
    with pytest.raises(slip.SlipError):
        slip.tester_mean(theta, sawtooth(theta, 0.5, 0.0), before, 0.0)


def test_sawtooth_rms_of_a_straight_ramp_is_zero():
    theta = slip_phases(0.3)
    assert slip.sawtooth_rms(theta, sawtooth(theta, 0.5, 0.98), 0.98) < 1e-20


def test_sawtooth_rms_known_scatter():
    # every other sample 1 fC off: 0.5 fC about the line
    theta = slip_phases(0.3)
    scatter = np.where(np.arange(theta.size) % 2, 1e-15, 0.0)
    rms = slip.sawtooth_rms(theta, sawtooth(theta, 0.5, 0.0) + scatter, 0.0)
    assert rms == pytest.approx(0.5e-15, rel=0.05)


def test_sawtooth_rms_needs_samples():
    theta = slip_phases(0.3)[:5]
    with pytest.raises(slip.SlipError):
        slip.sawtooth_rms(theta, sawtooth(theta, 0.5, 0.0), 0.0)


def test_idle_charge_known_answer():
    assert slip.idle_charge(61.6e-9) == pytest.approx(97.8e-18, rel=1e-3)


@pytest.mark.parametrize("wrap", [0.981, 0.016])
def test_known_wrap_start_swept_r2(wrap):
    # start phase swept in 0.005 UI steps over a whole UI
    errors = []
    for start in np.arange(0.0, 1.0, 0.005):
        theta = slip_phases(start)
        mean = slip.unit_mean(theta, sawtooth(theta, 0.52, wrap), wrap)
        errors.append((mean - exact_mean(0.52, wrap)) / SLOPE)
    assert np.max(np.abs(errors)) < 0.001


def test_wrap_from_the_gap_alone_misses_r2():
    # the midpoint of the slip's gap round the wrap is not good enough
    wrap = 0.981
    errors = []
    for start in np.arange(0.0, 1.0, 0.005):
        theta = slip_phases(start)
        charge = sawtooth(theta, 0.52, wrap)
        low, high = slip.wrap_bracket(theta, charge)
        mean = slip.unit_mean(theta, charge, np.mod((low + high) / 2, 1.0))
        errors.append((mean - exact_mean(0.52, wrap)) / SLOPE)
    assert np.max(np.abs(errors)) > 0.003


def test_located_wrap_start_swept_r2():
    wrap = 0.9817
    oracle = Oracle({"rise": wrap, "fall": wrap})
    errors = []
    for start in np.arange(0.0, 1.0, 0.005):
        theta = slip_phases(start)
        charge = sawtooth(theta, 0.52, wrap)
        found, _, _ = slip.locate_wrap(oracle, *slip.wrap_bracket(theta, charge))
        mean = slip.unit_mean(theta, charge, found)
        errors.append((mean - exact_mean(0.52, wrap)) / SLOPE)
    assert np.max(np.abs(errors)) < 0.001


@pytest.mark.parametrize("theta, charge, wrap", [
    ([], [], 0.0),
    (np.linspace(0, 0.3, 20), np.linspace(-1, 1, 20) * 1e-15, 0.0),
    (np.linspace(0.2, 0.9, 20), np.linspace(-1, 1, 20) * 1e-15, 0.0),
    (np.linspace(0, 1, 20), np.linspace(-1, 1, 19) * 1e-15, 0.0),
    (np.linspace(0, 1, 20), np.r_[np.inf, np.linspace(-1, 1, 19)] * 1e-15, 0.0),
    ("garbled", "input", 0.0),
])
def test_unit_mean_garbled_input_fails(theta, charge, wrap):
    with pytest.raises(slip.SlipError):
        slip.unit_mean(theta, charge, wrap)


def test_slip_current_garbled_constants_fail():
    theta = slip_phases(0.6)
    charge = sawtooth(theta, 0.5, 0.0)
    for keywords in ({"idle": np.nan}, {"ui": 0.0}, {"density": 1.5}):
        with pytest.raises(slip.SlipError):
            slip.slip_current(theta, charge, 0.0, **keywords)


# ----------------------------------------------------------------------------
# Wrap
# ----------------------------------------------------------------------------

class Oracle:
    """Ideal latch: an edge is captured on the top of the ramp below its kind's wrap.

    Edges rise and fall in turn, one at each phase asked for.
    """

    def __init__(self, wraps, placement=0.0):
        self.wraps = wraps
        self.placement = placement
        self.calls = 0

    def __call__(self, phases):
        self.calls += 1
        seen = []
        for index, phase in enumerate(phases):
            kind = "rise" if index % 2 == 0 else "fall"
            wrap = self.wraps.get(kind, self.wraps.get("rise"))
            actual = phase + self.placement
            below = actual < wrap + np.round(actual - wrap)
            seen.append((float(actual), kind, bool(below)))
        return seen


@pytest.mark.parametrize("wrap", [0.9817, 0.0123])
def test_wrap_bracket_holds_the_wrap(wrap):
    theta = slip_phases(0.3)
    low, high = slip.wrap_bracket(theta, sawtooth(theta, 0.5, wrap))
    assert low < wrap + np.round(low - wrap) < high
    assert high - low < 0.1


@pytest.mark.parametrize("big, small", [(0.03, 0.6), (0.6, 0.03)])
def test_wrap_bracket_takes_the_larger_fall(big, small):
    # a full ramp's fall at big and a third of one at small
    theta = slip_phases(0.3)
    charge = sawtooth(theta, np.mod(big + 0.5, 1.0), big)
    charge = charge - SLOPE / 3 * (np.mod(theta - small, 1.0) < np.mod(big - small, 1.0))
    low, high = slip.wrap_bracket(theta, charge)
    assert low < big + np.round(low - big) < high


def test_wrap_bracket_of_a_flat_q_fails():
    with pytest.raises(slip.SlipError):
        slip.wrap_bracket(np.linspace(0, 0.9, 10), np.zeros(10))


@pytest.mark.parametrize("rise, fall", [(0.9805, 0.9830), (0.9830, 0.9805)])
def test_located_wrap_of_unequal_kinds(rise, fall):
    oracle = Oracle({"rise": rise, "fall": fall})
    wrap, runs, brackets = slip.locate_wrap(oracle, 0.95, 1.01)
    assert wrap == pytest.approx((rise + fall) / 2, abs=0.001)
    assert runs == oracle.calls <= 3
    assert brackets["rise"][0] < rise < brackets["rise"][1]
    assert brackets["fall"][0] < fall < brackets["fall"][1]


def test_located_wrap_of_kinds_far_apart():
    # a mismatch sample whose falling edges decide 10 ps after its rising ones
    oracle = Oracle({"rise": 0.9930, "fall": 1.0060})
    wrap, runs, _ = slip.locate_wrap(oracle, 0.96, 1.02)
    assert wrap == pytest.approx(0.9995, abs=0.001)
    assert runs <= 3


def test_located_wrap_with_misplaced_edges():
    oracle = Oracle({"rise": 1.004, "fall": 1.004}, placement=0.003)
    wrap, _, _ = slip.locate_wrap(oracle, 0.99, 1.03)
    assert wrap == pytest.approx(0.004, abs=0.001)


@pytest.mark.parametrize("wrap, low, high", [(0.9995, 0.9433, 0.9654), (0.9300, 0.9433, 0.9654)])
def test_wrap_search_moves_off_a_pattern_step(wrap, low, high):
    # the slip's largest fall was a pattern step beside the wrap
    found, runs, _ = slip.locate_wrap(Oracle({"rise": wrap, "fall": wrap}, placement=-0.0008), low, high)
    assert found == pytest.approx(wrap, abs=0.001)
    assert runs <= 5


class SteppedOracle(Oracle):
    """Latch whose measured phase steps near the clock edge, the other way for each kind.

    Rising edges are measured late by before until step UI from their
    wrap and by after from there on, falling edges early by the same.
    """

    def __init__(self, wraps, before, after, step):
        super().__init__(wraps)
        self.before, self.after, self.step = before, after, step

    def __call__(self, phases):
        seen = super().__call__(phases)
        out = []
        for asked, (phase, kind, below) in zip(phases, seen):
            sign = 1 if kind == "rise" else -1
            error = self.before if asked < self.wraps[kind] + self.step else self.after
            out.append((float(asked + sign * error), kind, below))
        return out


@pytest.mark.parametrize("step", [-0.001, 0.0, 0.003])
def test_wrap_search_closes_across_a_step_in_the_measured_phase(step):
    # a shift taken from both kinds together leaves each 0.002 UI off
    oracle = SteppedOracle({"rise": 0.9930, "fall": 1.0070}, 0.0005, 0.0020, step)
    wrap, runs, brackets = slip.locate_wrap(oracle, 0.95, 0.98)
    for kind in ("rise", "fall"):
        low, high = brackets[kind]
        assert high - low <= 2 * slip.RESOLUTION
    assert brackets["rise"][1] < brackets["fall"][0]
    assert abs(slip.centred(wrap - 1.0)) <= 0.0015
    assert runs <= 4


@pytest.mark.parametrize("rise, fall", [(0.0300, 0.0450), (0.0450, 0.0300), (0.8400, 0.8250), (0.8250, 0.8400)])
def test_wrap_search_reaches_past_a_pattern_step(rise, fall):
    # decision points 0.08 to 0.11 UI from the slip's largest fall, either side
    oracle = Oracle({"rise": rise, "fall": fall})
    wrap, runs, brackets = slip.locate_wrap(oracle, 0.935, 0.96)
    for kind, point in (("rise", rise), ("fall", fall)):
        low, high = brackets[kind]
        point += np.round(low - point)
        assert low < point <= high
    assert abs(slip.centred(wrap - (rise + fall) / 2)) <= slip.RESOLUTION
    assert runs <= 4


@pytest.mark.parametrize("rise, fall", [(0.9800, 1.0150), (1.0150, 0.9800)])
def test_wrap_search_finds_a_kind_past_the_other(rise, fall):
    # one kind inside the first run, the other 0.02 UI past its end
    wrap, runs, brackets = slip.locate_wrap(Oracle({"rise": rise, "fall": fall}), 0.925, 0.95)
    assert brackets["rise"][0] < rise <= brackets["rise"][1]
    assert brackets["fall"][0] < fall <= brackets["fall"][1]
    assert wrap == pytest.approx(0.9975, abs=slip.RESOLUTION)
    assert runs <= 3


@pytest.mark.parametrize("wrap", [0.6200, 0.2800])
def test_wrap_search_fails_past_its_reach(wrap):
    with pytest.raises(slip.SlipError):
        slip.locate_wrap(Oracle({"rise": wrap, "fall": wrap}), 0.93, 0.96)


def test_wrap_search_fails_on_misplaced_answers():
    oracle = Oracle({"rise": 0.98, "fall": 0.98})
    with pytest.raises(slip.SlipError):
        slip.locate_wrap(lambda phases: oracle(phases)[:-1], 0.95, 1.01)
    with pytest.raises(slip.SlipError):
        slip.locate_wrap(lambda phases: oracle(phases)[::-1], 0.95, 1.01)
    with pytest.raises(slip.SlipError):
        slip.locate_wrap(lambda phases: [(p, k) for p, k, _ in oracle(phases)], 0.95, 1.01)
    with pytest.raises(slip.SlipError):
        slip.locate_wrap(oracle, 0.95, 1.01, runs=0)


def test_wrap_search_rejects_a_wrong_bracket():
    with pytest.raises(slip.SlipError):
        slip.locate_wrap(Oracle({"rise": 0.60}), 0.95, 1.01)
    with pytest.raises(slip.SlipError):
        slip.locate_wrap(Oracle({"rise": 0.98}), 1.01, 0.95)


def test_wrap_search_fails_on_bad_decisions():
    with pytest.raises(slip.SlipError):
        slip.locate_wrap(lambda phases: [], 0.95, 1.01)
    with pytest.raises(slip.SlipError):
        slip.locate_wrap(lambda phases: [(np.nan, "rise", True)], 0.95, 1.01)
    with pytest.raises(slip.SlipError):
        slip.locate_wrap(lambda phases: [(0.97, "rise", "yes")], 0.95, 1.01)
    with pytest.raises(slip.SlipError):
        slip.locate_wrap(Oracle({"rise": 0.60}), 0.95, 1.01, runs=1, per_run=2)


def test_wrap_search_out_of_runs_gives_the_bracket_midpoint():
    wrap, runs, brackets = slip.locate_wrap(Oracle({"rise": 0.98}), 0.95, 1.01, runs=1, per_run=2)
    assert runs == 1
    for low, high in brackets.values():
        assert low < 0.98 < high
        assert high - low > 2 * slip.RESOLUTION
    assert wrap == pytest.approx(np.mean([(a + b) / 2 for a, b in brackets.values()]), abs=1e-12)


class BandOracle(Oracle):
    """Latch that decides either way within band of its wrap, by the edge's place in the run."""

    def __init__(self, wrap, band):
        super().__init__({"rise": wrap})
        self.band = band

    def __call__(self, phases):
        seen = super().__call__(phases)
        wrap = self.wraps["rise"]
        out = []
        for index, (phase, kind, below) in enumerate(seen):
            if abs(phase - wrap) < self.band / 2:
                below = index % 3 == 0
            out.append((phase, kind, below))
        return out


@pytest.mark.parametrize("wrap", [0.9950, 1.0030])
def test_wrap_search_takes_the_middle_of_a_decision_band(wrap):
    found, _, brackets = slip.locate_wrap(BandOracle(wrap, 0.006), 0.96, 1.02)
    assert found == pytest.approx(np.mod(wrap, 1.0), abs=0.003)
    for low, high in brackets.values():
        assert high - low <= 0.006 + 1e-9


def test_wrap_search_fails_on_a_latch_that_flips_back():
    def flipping(phases):
        return [(float(p), "rise", bool(abs(p - 0.98) > 0.01)) for p in phases]

    with pytest.raises(slip.SlipError):
        slip.locate_wrap(flipping, 0.95, 1.01, per_run=7)


# ----------------------------------------------------------------------------
# Zero crossing and offset
# ----------------------------------------------------------------------------

def test_zero_crossing_of_a_partial_slip():
    theta = slip_phases(0.73, bits=40)
    crossing, slope = slip.zero_crossing(theta, sawtooth(theta, 0.53, 0.98, 2 * SLOPE))
    assert crossing == pytest.approx(0.53, abs=1e-9)
    assert slope == pytest.approx(2 * SLOPE, rel=1e-9)


@pytest.mark.parametrize("zero, wrap", [(0.47, 0.02), (0.53, 0.98), (0.99, 0.49)])
def test_zero_crossing_of_a_whole_slip(zero, wrap):
    theta = slip_phases(0.1)
    crossing, _ = slip.zero_crossing(theta, sawtooth(theta, zero, wrap), wrap)
    assert crossing == pytest.approx(zero, abs=1e-9)


def test_zero_crossing_outside_a_partial_slip_fails():
    theta = slip_phases(0.45, bits=30)
    with pytest.raises(slip.SlipError):
        slip.zero_crossing(theta, sawtooth(theta, 0.55, 0.0))


@pytest.mark.parametrize("theta, charge", [
    (np.linspace(0.3, 0.7, 20), np.linspace(1, -1, 20) * 1e-15),
    (np.linspace(0.3, 0.7, 5), np.linspace(-1, 1, 5) * 1e-15),
    (np.linspace(0.0, 0.99, 50), np.linspace(-1, 1, 50) * 1e-15),
    (np.linspace(0.3, 0.7, 20), np.r_[np.nan, np.linspace(-1, 1, 19)] * 1e-15),
])
def test_zero_crossing_garbled_input_fails(theta, charge):
    with pytest.raises(slip.SlipError):
        slip.zero_crossing(theta, charge)


@pytest.mark.parametrize("crossing, offset", [(0.5, 0.0), (0.53, 0.03), (0.47, -0.03), (0.98, 0.48), (0.02, -0.48)])
def test_static_offset_sign(crossing, offset):
    assert slip.static_offset(crossing) == pytest.approx(offset, abs=1e-12)


def test_static_offset_of_nan_fails():
    with pytest.raises(slip.SlipError):
        slip.static_offset(float("nan"))


def test_ideal_detector_partial_slip_at_the_eye_centre_r1():
    # a partial slip round the lock point of an ideal detector, DN corrected
    bits = prbs.prbs7(60)
    time, data, clock, current, period, *_ = synthetic_run(bits, 0.76, idle=0.0, lag=150e-12)
    found = lockpoint.transition_charges(time, data, clock, current, period, start=1e-9, pump=ICP)
    charge = found["charge"] + lockpoint.dn_correction(period) + slip.idle_charge(found["idle"])
    crossing, slope = slip.zero_crossing(found["theta"], charge)
    assert slip.static_offset(crossing) == pytest.approx(0.0, abs=0.0005)
    assert slope == pytest.approx(SLOPE, rel=0.02)
