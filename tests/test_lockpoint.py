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
# Lock point from samples
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("zero, wrap", [(0.5, 0.0), (0.52, 0.03), (0.47, 0.97), (0.6, 0.1)])
def test_known_zero_and_slope(zero, wrap):
    slope = 0.8 * ICP * UI
    theta = np.mod(np.arange(120) * 0.0093 + 0.004, 1.0)
    lock, fitted, found = lockpoint.lock_point(theta, sawtooth(theta, zero, slope, wrap))
    assert lock == pytest.approx(zero - 0.5, abs=1e-9)
    assert fitted == pytest.approx(slope, rel=1e-9)
    assert min(abs(found - wrap), 1 - abs(found - wrap)) < 0.01


def test_wrap_near_one_with_late_lock():
    # wrap at 0.99 UI: samples just above it belong to the bottom of the ramp
    theta = np.linspace(0.001, 0.999, 90)
    charge = sawtooth(theta, 0.48, ICP * UI, 0.99)
    assert charge[theta > 0.99].max() < 0
    lock, _, wrap = lockpoint.lock_point(theta, charge)
    assert lock == pytest.approx(-0.02, abs=1e-9)
    assert wrap == pytest.approx(0.99, abs=0.01)


def test_lock_follows_the_sign_of_the_offset():
    theta = np.linspace(0.01, 0.99, 80)
    early, _, _ = lockpoint.lock_point(theta, sawtooth(theta, 0.45, ICP * UI, 0.0))
    late, _, _ = lockpoint.lock_point(theta, sawtooth(theta, 0.55, ICP * UI, 0.0))
    assert early == pytest.approx(-0.05, abs=1e-9)
    assert late == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("big, small", [(0.03, 0.8), (0.8, 0.03)])
def test_wrap_is_the_larger_fall(big, small):
    # a full-UI fall at big and a third of one at small
    theta = np.linspace(0.005, 0.995, 100)
    charge = sawtooth(theta, np.mod(big + 0.5, 1.0), ICP * UI, big)
    charge = charge - ICP * UI / 3 * (np.mod(theta - small, 1.0) < np.mod(big - small, 1.0))
    _, _, wrap = lockpoint.lock_point(theta, charge)
    assert min(abs(wrap - big), 1 - abs(wrap - big)) < 0.01


def test_lock_error_grows_with_the_scatter():
    rng = np.random.default_rng(3)
    theta = np.linspace(0.005, 0.995, 100)
    clean = sawtooth(theta, 0.52, ICP * UI, 0.02)
    errors = []
    for scatter in (0.0, 0.02, 0.08):
        charge = clean + scatter * ICP * UI * rng.standard_normal(theta.size)
        lock, slope, wrap = lockpoint.lock_point(theta, charge)
        errors.append(lockpoint.lock_error(theta, charge, lock, slope, wrap))
    assert errors[0] < 1e-9
    assert 0.001 < errors[1] < errors[2] < 0.05


def test_order_of_samples_does_not_matter():
    rng = np.random.default_rng(7)
    theta = rng.uniform(0, 1, 100)
    charge = sawtooth(theta, 0.53, ICP * UI, 0.02)
    first = lockpoint.lock_point(theta, charge)
    order = rng.permutation(theta.size)
    second = lockpoint.lock_point(theta[order], charge[order])
    assert first == pytest.approx(second, abs=1e-12)


def test_slope_is_local_to_the_lock_point():
    # steeper away from the lock point, as near the narrow pulses
    theta = np.linspace(0.005, 0.995, 100)
    charge = ICP * UI * (theta - 0.5) + 3 * ICP * UI * np.clip(np.abs(theta - 0.5) - 0.3, 0, None) * np.sign(theta - 0.5)
    lock, slope, _ = lockpoint.lock_point(theta, charge)
    assert lock == pytest.approx(0.0, abs=1e-9)
    assert slope == pytest.approx(ICP * UI, rel=1e-6)


@pytest.mark.parametrize("theta, charge", [
    ([], []),
    (np.linspace(0, 1, 5), np.linspace(-1, 1, 5) * 1e-15),
    (np.linspace(0, 1, 50), np.linspace(-1, 1, 49) * 1e-15),
    (np.linspace(0, 1, 50), np.r_[np.nan, np.linspace(-1, 1, 49)] * 1e-15),
    (np.linspace(0, 1, 50), -np.ones(50) * 1e-15),
    (np.linspace(0, 1, 50), np.linspace(1, -1, 50) * 1e-15),
    ("garbled", "input"),
])
def test_garbled_or_missing_samples_fail(theta, charge):
    with pytest.raises((lockpoint.LockPointError, ValueError)):
        lockpoint.lock_point(theta, charge)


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


def test_lock_point_of_an_ideal_detector_at_the_eye_centre():
    # a 1% fast clock over 1.25 slips; the DN correction puts the lock at 0
    bits = prbs.prbs7(127)
    time, data, clock, current, period, *_ = synthetic_run(bits, 0.93, lag=LEAD)
    found = lockpoint.transition_charges(time, data, clock, current, period, start=1e-9, pump=ICP)
    charge = found["charge"] + lockpoint.dn_correction(period)
    lock, slope, _ = lockpoint.lock_point(found["theta"], charge)
    assert lock == pytest.approx(0.0, abs=0.0005)
    assert slope / (ICP * UI) == pytest.approx(1.0, abs=0.02)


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
