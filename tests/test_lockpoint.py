# ============================================================================
# test_lockpoint.py  --  q(theta) samples, lock point and slope
# ============================================================================
import numpy as np
import pytest

from ilot import lockpoint, prbs, waves

UI = 800e-12
ICP = 20e-6
PERIOD = UI / 1.01
STEP = 1e-12
LEAD = 150e-12
LAG = 120e-12


def sawtooth(theta, zero, slope, wrap):
    """q(theta) rising through zero at zero, falling by slope * 1 UI at wrap."""
    base = wrap if zero >= wrap else wrap - 1.0
    unwrapped = np.mod(np.asarray(theta) - base, 1.0) + base
    return slope * (unwrapped - zero)


# ----------------------------------------------------------------------------
# Charge per transition from waves
# ----------------------------------------------------------------------------

def synthetic_run(bits, phase, idle=3e-9, up=ICP, dn=ICP, slip=True, lag=LAG):
    """Data and clock at the latch and the pump current of an ideal Hogge detector.

    Each transition drives UP from its edge plus LEAD to the sampling edge plus
    LEAD, and DN from there to the falling clock edge plus LAG.
    """
    period = PERIOD if slip else UI
    start = 2e-9
    stop = start + (len(bits) + 3) * UI
    time = np.arange(0.0, stop, STEP)
    bits = np.asarray(bits)
    edges = start + (np.nonzero(bits[1:] != bits[:-1])[0] + 1) * UI
    level = np.where(np.searchsorted(edges, time, side="right") % 2 == 1, 0.3, -0.3)
    data = level if bits[0] == 0 else -level
    clock_rises = start + phase * UI + np.arange(-2, int(stop / period) + 2) * period
    clock = np.where(np.mod(time - clock_rises[0], period) < period / 2, 0.3, -0.3)
    current = np.full(time.size, idle)
    thetas, charges = [], []
    for edge in edges:
        sample = clock_rises[np.searchsorted(clock_rises, edge, side="right")]
        fall = sample + period / 2
        current[(time >= edge + LEAD) & (time < sample + LEAD)] += up
        current[(time >= sample + LEAD) & (time < fall + lag)] -= dn
        thetas.append((sample - edge) / UI)
        charges.append(up * (sample - edge) - dn * (fall + lag - sample - LEAD))
    return time, data, clock, current, period, np.array(thetas), np.array(charges), edges


def test_charges_of_an_ideal_detector():
    bits = prbs.prbs7(130)
    time, data, clock, current, period, thetas, charges, edges = synthetic_run(bits, 0.37)
    found = lockpoint.transition_charges(time, data, clock, current, period, start=1e-9, pump=ICP)
    assert found["idle"] == pytest.approx(3e-9, rel=1e-3)
    assert found["lead"] == pytest.approx(LEAD, abs=2 * STEP)
    assert found["lag"] == pytest.approx(LAG, abs=2 * STEP)
    assert found["charge"].size > 0.8 * thetas.size
    index = np.searchsorted(edges, found["edges"] - UI / 2)
    assert np.allclose(found["edges"], edges[index], atol=2 * STEP)
    assert found["theta"] == pytest.approx(thetas[index], abs=3 * STEP / UI)
    assert found["charge"] == pytest.approx(charges[index], abs=0.01 * ICP * UI)


def test_back_to_back_transitions_keep_their_own_charge():
    # 1010 runs late in the UI, where DN overlaps the next UP
    bits = [0, 0, 0] + [1, 0] * 20 + [0] * 4 + [1, 1, 1, 0, 0, 0] * 8
    time, data, clock, current, period, thetas, charges, _ = synthetic_run(bits, 0.7, slip=False)
    found = lockpoint.transition_charges(time, data, clock, current, period, start=1e-9, pump=ICP)
    assert np.all(found["theta"] > 0.6)
    assert found["charge"] == pytest.approx(np.full(found["charge"].size, charges[0]), abs=0.02 * ICP * UI)


def test_unequal_currents_in_both_orders():
    bits = prbs.prbs7(130)
    results = []
    for up, dn in ((1.1 * ICP, ICP), (ICP, 1.1 * ICP)):
        time, data, clock, current, period, thetas, charges, _ = synthetic_run(bits, 0.2, up=up, dn=dn)
        found = lockpoint.transition_charges(time, data, clock, current, period, start=1e-9, pump=ICP)
        results.append(np.mean(found["charge"]))
    assert results[0] > results[1] + 0.1 * ICP * 0.3 * UI


def test_dn_correction_known_answer():
    # 1% fast: DN is 3.96 ps short, 79 aC at 20 uA
    assert lockpoint.dn_correction(UI / 1.01) == pytest.approx(-79.2e-18, rel=1e-3)
    assert lockpoint.dn_correction(UI) == 0
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.dn_correction(1.1 * UI)


def test_missing_or_garbled_waves_fail():
    bits = prbs.prbs7(130)
    time, data, clock, current, period, *_ = synthetic_run(bits, 0.4)
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.transition_charges(time, data, clock, current[:-1], period)
    bad = current.copy()
    bad[100] = np.nan
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.transition_charges(time, data, clock, bad, period)
    with pytest.raises((lockpoint.LockPointError, ValueError)):
        lockpoint.transition_charges(time, np.zeros_like(data), clock, current, period)
    with pytest.raises((lockpoint.LockPointError, ValueError)):
        lockpoint.transition_charges(time, data, clock, np.zeros_like(current), period)


# ----------------------------------------------------------------------------
# DAC currents from the operating-point log
# ----------------------------------------------------------------------------

def test_dac_log_known_answer():
    log = "Circuit: dac\niup_0 = 1.78348E-05\nnoise line\niup_16 = 1.93733E-05\niup_31 = 2.0815E-05\n"
    currents = lockpoint.parse_dac_log(log, [0, 16, 31])
    assert currents == {0: pytest.approx(17.8348e-6), 16: pytest.approx(19.3733e-6), 31: pytest.approx(20.815e-6)}


@pytest.mark.parametrize("log", [
    "iup_0 = 1.7E-05\n",
    "iup_0 = 1.7E-05\niup_16 = garbled\n",
    "iup_0 = 1.7E-05\niup_16 = -1.9E-05\n",
    "iup_0 = 1.7E-05\niup_16 = nan\n",
    "",
])
def test_dac_log_missing_or_garbled_fails(log):
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.parse_dac_log(log, [0, 16])


# ----------------------------------------------------------------------------
# Placing edges and the decision point
# ----------------------------------------------------------------------------

def square(time, edges, first=-0.3):
    """A +-0.3 V wave that starts at first and toggles at each of edges."""
    count = np.searchsorted(np.sort(edges), time, side="right")
    return np.where(count % 2 == 0, first, -first)


def latch_run(phases, decision, clock_to_q=60e-12, start=2e-9):
    """Data edges at phases before a clock of one UI, and FF1's output.

    Each edge is captured by the first rising clock edge whose decision
    point (decision UI after it) comes after the edge.
    """
    rises = start + np.arange(0, 4 * len(phases) + 8) * UI
    targets = rises[2 + 2 * np.arange(len(phases))] - np.asarray(phases) * UI
    captures = np.array([rises[rises + decision * UI > edge][0] for edge in targets])
    time = np.arange(0.0, rises[-1], STEP)
    clock = np.where(np.mod(time - start, UI) < UI / 2, 0.3, -0.3)
    return time, square(time, targets), clock, square(time, captures + clock_to_q), targets, captures


@pytest.mark.parametrize("decision", [0.02, -0.02])
def test_capture_on_both_sides_of_the_decision_point(decision):
    wrap = np.mod(-decision, 1.0)
    phases = [wrap - 0.006, wrap - 0.0015, wrap + 0.0015, wrap + 0.006, 0.3]
    time, data, clock, retimed, targets, captures = latch_run(phases, decision)
    found = lockpoint.capture_phases(time, data, clock, retimed)
    assert found["edges"] == pytest.approx(targets, abs=2 * STEP)
    assert list(found["kinds"]) == ["rise", "fall", "rise", "fall", "rise"]
    assert found["theta"] == pytest.approx(np.mod(phases, 1.0), abs=3 * STEP / UI)
    assert found["captured"] == pytest.approx((captures - targets) / UI, abs=3 * STEP / UI)
    assert list(found["captured"] > 0.5) == [True, True, False, False, False]


def test_capture_without_a_toggle_fails():
    time, data, clock, retimed, *_ = latch_run([0.3, 0.4, 0.5], 0.02)
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.capture_phases(time, data, clock, np.full(time.size, 0.3))
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.capture_phases(time, np.full(time.size, -0.3), clock, retimed)


def test_path_delays_and_placement_known_answer():
    # data 70 ps and clock 130 ps from their sources to the latch
    bits = prbs.prbs7(40)
    sources = lockpoint.source_edges(bits, 3e-9)
    period = PERIOD
    time = np.arange(0.0, 40e-9, STEP)
    data = square(time, sources + 70e-12)
    clock_rises = lockpoint.clock_sources(period, time[-1]) + 130e-12
    clock = square(time, np.sort(np.concatenate((clock_rises, clock_rises + period / 2))))
    delays = lockpoint.path_delays(time, data, clock, sources, period)
    assert delays == pytest.approx((70e-12, 130e-12), abs=2 * STEP)

    start = lockpoint.placed_start(0.73, bits, period, delays)
    first = lockpoint.source_edges(bits, start)[0] + delays[0]
    following = lockpoint.latch_rises(period, delays, first + period)
    assert lockpoint.FIRST_EDGE <= first - delays[0] < lockpoint.FIRST_EDGE + period
    assert (following[following > first][0] - first) / UI == pytest.approx(0.73, abs=1e-9)


def test_placement_needs_delays():
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.placed_start(0.5, prbs.prbs7(40), PERIOD, None)
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.placed_start(0.5, np.zeros(20, dtype=int), PERIOD, (50e-12, 100e-12))


def test_edge_pwl_crosses_at_each_edge():
    din_p, din_n = lockpoint.edge_pwl(1.2, [1e-9, 2.5e-9, 3.1e-9])
    time = np.arange(0.0, 4e-9, STEP)
    wave = np.interp(time, *zip(*din_p)) - np.interp(time, *zip(*din_n))
    assert waves.crossings(time, wave, 0.0, "rise") == pytest.approx([1e-9, 3.1e-9], abs=STEP)
    assert waves.crossings(time, wave, 0.0, "fall") == pytest.approx([2.5e-9], abs=STEP)


def test_charges_with_timing_from_another_run():
    # a run whose phases never let UP onset be measured, windows placed from another
    bits = prbs.prbs7(30)
    time, data, clock, current, period, thetas, charges, edges = synthetic_run(bits, 0.25)
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.transition_charges(time, data, clock, current, period, start=1e-9, pump=ICP)
    found = lockpoint.transition_charges(time, data, clock, current, period, start=1e-9, pump=ICP,
                                         timing=(LEAD, LAG))
    index = np.searchsorted(edges, found["edges"] - UI / 2)
    assert found["charge"].size > 0.6 * thetas.size
    assert found["charge"] == pytest.approx(charges[index], abs=0.01 * ICP * UI)
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.transition_charges(time, data, clock, current, period, start=1e-9, timing=(np.nan, LAG))


# ----------------------------------------------------------------------------
# Mean charge at exactly one UI
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.6, 0.4, 0.53])
def test_period_charge_of_an_ideal_detector(phase):
    bits = prbs.prbs7(16 + 127 + 3)
    time, data, clock, current, *_ = synthetic_run(bits, phase, slip=False, lag=LEAD)
    start = 2e-9 + 15.9 * UI
    found = lockpoint.period_charge(time, data, clock, current, start, start + 127 * UI)
    assert found["transitions"] == 64
    assert found["offset_ui"] == pytest.approx(phase - 0.5, abs=0.002)
    idle_share = 3e-9 * 127 * UI / 64
    assert found["charge"] == pytest.approx(ICP * UI * (phase - 0.5) + idle_share, abs=0.005 * ICP * UI)


def test_period_charge_follows_unequal_currents_in_both_orders():
    bits = prbs.prbs7(16 + 127 + 3)
    start = 2e-9 + 15.9 * UI
    found = []
    for up, dn in ((1.1 * ICP, ICP), (ICP, 1.1 * ICP)):
        time, data, clock, current, *_ = synthetic_run(bits, 0.5, up=up, dn=dn, slip=False, lag=LEAD)
        found.append(lockpoint.period_charge(time, data, clock, current, start, start + 127 * UI)["charge"])
    assert found[0] == pytest.approx(0.05 * ICP * UI, abs=0.005 * ICP * UI)
    assert found[1] == pytest.approx(-0.05 * ICP * UI, abs=0.005 * ICP * UI)


def test_period_charge_without_transitions_fails():
    bits = prbs.prbs7(16 + 127 + 3)
    time, data, clock, current, *_ = synthetic_run(bits, 0.5, slip=False)
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.period_charge(time, np.full(time.size, 0.3), clock, current, 3e-9, 50e-9)
    with pytest.raises((lockpoint.LockPointError, waves.WaveError)):
        lockpoint.period_charge(time, data, clock, current, 3e-9, time[-1] + 1e-9)


@pytest.mark.parametrize("points", [[(-0.1, -2e-15), (0.1, 2e-15)], [(0.1, 2e-15), (-0.1, -2e-15)]])
def test_secant_lock_known_answer_in_both_orders(points):
    lock, slope = lockpoint.secant_lock(points)
    assert lock == pytest.approx(0.0, abs=1e-9)
    assert slope == pytest.approx(20e-15, rel=1e-9)


def test_secant_lock_takes_the_nearest_runs_on_each_side():
    lock, slope = lockpoint.secant_lock([(0.3, 9e-15), (0.0, -1e-15), (0.1, 3e-15), (-0.2, -5e-15)])
    assert lock == pytest.approx(0.025, abs=1e-9)
    assert slope == pytest.approx(40e-15, rel=1e-9)


def test_secant_lock_across_a_kink():
    # flat below -0.02 UI, steep above: the last two runs alone would give +0.003 UI
    points = [(0.0063, 0.714e-15), (-0.0386, -0.361e-15), (-0.0234, -0.230e-15)]
    lock, _ = lockpoint.secant_lock(points)
    assert -0.0234 < lock < 0.0063
    assert lock == pytest.approx(-0.0234 + 0.230 * 0.0297 / 0.944, abs=1e-6)


def test_secant_lock_on_one_side_takes_the_smallest_charges():
    lock, slope = lockpoint.secant_lock([(0.0, 4e-15), (0.05, 6e-15), (-0.05, 2e-15)])
    assert lock == pytest.approx(-0.1, abs=1e-9)
    assert slope == pytest.approx(40e-15, rel=1e-9)


@pytest.mark.parametrize("points", [
    [(0.0, 1e-15)],
    [(0.0, -1e-15), (0.0, 1e-15)],
    [(-0.1, 2e-15), (0.1, -2e-15)],
    [(-0.1, float("nan")), (0.1, 2e-15)],
])
def test_secant_lock_garbled_points_fail(points):
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.secant_lock(points)


@pytest.mark.parametrize("length, position", [(32, 26), (40, 85), (64, 58)])
def test_quiet_window_known_positions(length, position):
    assert lockpoint.quiet_window(length) == position
    bits = prbs.prbs7(3 * 127)
    for end in (127 + position, 127 + position + length):
        assert len(set(bits[end - 2:end + 2])) == 1


@pytest.mark.parametrize("length", [0, 127, 200])
def test_quiet_window_outside_one_period_fails(length):
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.quiet_window(length)


# ----------------------------------------------------------------------------
# Clock source from the ring's own output
# ----------------------------------------------------------------------------

def ring_pair(period=UI, stop=20e-9, step=1e-12, offset=0.0):
    """Ring-like pair whose difference rises through zero at whole periods where offset is 0."""
    time = np.arange(0.0, stop, step)
    x = 2 * np.pi * time / period
    positive = 1.0 + 0.15 * np.sin(x) + 0.01 * np.sin(3 * x)
    negative = 1.0 - offset - 0.15 * np.sin(x) - 0.01 * np.sin(3 * x) + 0.01 * np.sin(2 * x)
    return time, positive, negative


def source_values(text, side, time):
    """Value of one side of clock_source's series sources at the given times."""
    value = np.zeros_like(time)
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith(f"vck{side}"):
            continue
        if words[3] == "dc":
            value += float(words[4])
        else:
            _, amplitude, frequency, _, _, degrees = line[line.index("sin(") + 4:-1].split()
            value += float(amplitude) * np.sin(2 * np.pi * float(frequency) * time + np.radians(float(degrees)))
    return value


def test_ring_shape_known_harmonics_on_each_side():
    time, positive, negative = ring_pair()
    shape = lockpoint.ring_shape(time, positive, negative, start=2e-9)
    mean, terms = shape["p"]
    assert mean == pytest.approx(1.0, abs=1e-4)
    assert terms[0][0] == pytest.approx(0.15, abs=1e-3)
    assert terms[0][1] == pytest.approx(-np.pi / 2, abs=0.01)
    assert terms[2][0] == pytest.approx(0.01, abs=1e-3)
    assert terms[1][0] < 1e-3
    assert shape["n"][0] == pytest.approx(1.0, abs=1e-4)
    assert shape["n"][1][0][1] == pytest.approx(np.pi / 2, abs=0.01)
    assert shape["n"][1][1][0] == pytest.approx(0.01, abs=1e-3)


@pytest.mark.parametrize("period", [UI, UI / 1.01])
def test_clock_source_rises_where_the_placement_expects(period):
    time, positive, negative = ring_pair(offset=0.02)
    shape = lockpoint.ring_shape(time, positive, negative, start=2e-9)
    text = lockpoint.clock_source(shape, period, 1.2)
    grid = np.arange(0.0, 12 * period, 0.2e-12)
    difference = source_values(text, "p", grid) - source_values(text, "n", grid)
    rises = waves.crossings(grid, difference, 0.0, "rise", 0.05)
    expected = lockpoint.clock_sources(period, 10e-9)
    assert rises.size >= 10
    assert rises[:10] == pytest.approx(expected[:10], abs=0.5e-12)
    assert source_values(text, "n", grid).mean() == pytest.approx(0.98, abs=2e-3)


def test_ring_shape_missing_or_garbled_fails():
    time, positive, negative = ring_pair()
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.ring_shape(time, positive, negative, start=19e-9)
    bad = positive.copy()
    bad[100] = np.nan
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.ring_shape(time, bad, negative, start=2e-9)
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.ring_shape(time, positive[:-1], negative, start=2e-9)


def test_next_offset_stays_inside_the_middle_of_a_bracket():
    points = [(-0.12, -5e-15), (0.0, 1.2e-15)]
    assert lockpoint.next_offset(points, -0.023) == pytest.approx(-0.03)
    assert lockpoint.next_offset(points, -0.06) == pytest.approx(-0.06)
    assert lockpoint.next_offset(points[::-1], -0.11) == pytest.approx(-0.09)


def test_next_offset_without_a_bracket_limits_the_step():
    assert lockpoint.next_offset([(0.0, 1e-15), (-0.02, 0.5e-15)], -0.2, max_step=0.06) == pytest.approx(-0.08)
    assert lockpoint.next_offset([(0.0, -1e-15)], 0.03, max_step=0.06) == pytest.approx(0.03)


def test_next_offset_garbled_fails():
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.next_offset([], 0.0)
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.next_offset([(0.0, 1e-15)], float("nan"))
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.next_offset([(0.1, -1e-15), (0.0, 1e-15)], 0.05)


def test_secant_pair_in_both_orders():
    points = [(0.0, 1e-15), (-0.05, -2e-15), (0.03, 2e-15), (-0.1, -4e-15)]
    assert lockpoint.secant_pair(points) == ((-0.05, -2e-15), (0.0, 1e-15))
    assert lockpoint.secant_pair(points[::-1]) == ((-0.05, -2e-15), (0.0, 1e-15))
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.secant_pair(points[:1])


def test_past_a_bump_steps_towards_the_sign_change():
    assert lockpoint.past_a_bump([(0.0008, 1.259e-15), (-0.0596, 1.383e-15)], 0.06) == pytest.approx(-0.1196)
    assert lockpoint.past_a_bump([(-0.0596, 1.383e-15), (0.0008, 1.259e-15)], 0.06) == pytest.approx(-0.1196)
    assert lockpoint.past_a_bump([(0.0, -1.2e-15), (0.05, -1.4e-15)], 0.06) == pytest.approx(0.11)
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.past_a_bump([(0.0, 1e-15), (0.05, -1e-15)])
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.past_a_bump([])


# ----------------------------------------------------------------------------
# First step of the secant
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("charge_fc, step", [
    (-0.48, 0.05), (0.48, -0.05), (-2.0, 0.06), (2.0, -0.06), (0.0, -0.005), (-1e-6, 0.005), (1e-6, -0.005),
])
def test_first_step_known_answers(charge_fc, step):
    assert lockpoint.first_step(charge_fc * 1e-15) == pytest.approx(step, rel=1e-9, abs=1e-12)


def test_first_step_garbled_charge_fails():
    with pytest.raises(lockpoint.LockPointError):
        lockpoint.first_step(float("nan"))
