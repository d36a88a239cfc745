# ============================================================================
# test_model_trim.py  --  slip current per code and the code choice
# ============================================================================
import numpy as np
import pytest

from model import slip, trim
from test_model_slip import SLOPE, UI, sawtooth, slip_phases

DENSITY = 64 / 127
LSB = 100e-9


def linear_dac(lsb=LSB, middle=20e-6):
    return {code: middle + (code - trim.MIDDLE_CODE) * lsb for code in range(trim.CODES)}


# ----------------------------------------------------------------------------
# UP width and slip current per code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("theta, wrap, width", [
    (0.5, 0.98, 0.5), (0.97, 0.98, 0.97), (0.99, 0.98, 0.0), (0.01, 0.02, 1.01), (0.03, 0.02, 0.03),
])
def test_up_width_follows_the_capturing_edge(theta, wrap, width):
    assert trim.up_width(np.array([theta]), wrap)[0] == pytest.approx(width * UI, abs=1e-18)


@pytest.mark.parametrize("wrap, per_code", [(0.0, 25.20e-9), (0.98, 24.19e-9), (0.03, 26.71e-9)])
def test_slip_current_per_code_known_answer(wrap, per_code):
    # 100 nA of UP for half a UI per transition, 64/127 transitions a bit
    theta = slip_phases(0.42)
    currents = trim.code_currents(theta, sawtooth(theta, 0.52, wrap), wrap, 40e-9, linear_dac())
    steps = np.diff([currents[code] for code in range(trim.CODES)])
    assert steps == pytest.approx(np.full(trim.CODES - 1, per_code), rel=2e-3)
    assert currents[trim.MIDDLE_CODE] == pytest.approx(
        slip.slip_current(theta, sawtooth(theta, 0.52, wrap), wrap, 40e-9), rel=1e-12)


def test_slip_current_follows_the_dac_sign():
    theta = slip_phases(0.42)
    dac = linear_dac()
    dac[3] = dac[trim.MIDDLE_CODE] + 500e-9
    currents = trim.code_currents(theta, sawtooth(theta, 0.52, 0.0), 0.0, 0.0, dac)
    assert currents[3] > currents[trim.MIDDLE_CODE] > currents[15]


@pytest.mark.parametrize("dac", [
    {code: 20e-6 for code in range(15)},
    {trim.MIDDLE_CODE: 20e-6, 3: -1e-6},
    {trim.MIDDLE_CODE: 20e-6, 3: np.nan},
    {trim.MIDDLE_CODE: 20e-6, 40: 20e-6},
    {trim.MIDDLE_CODE: 20e-6, "3": 20e-6},
])
def test_garbled_dac_currents_fail(dac):
    theta = slip_phases(0.42)
    with pytest.raises(trim.TrimError):
        trim.code_currents(theta, sawtooth(theta, 0.5, 0.0), 0.0, 0.0, dac)


# ----------------------------------------------------------------------------
# Code choice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("currents, target, code", [
    ({15: -30e-9, 16: 10e-9, 17: 40e-9}, 0.0, 16),
    ({15: 40e-9, 16: 10e-9, 17: -30e-9}, 0.0, 16),
    ({15: -30e-9, 16: 10e-9, 17: 40e-9}, 30e-9, 17),
    ({15: 40e-9, 16: 10e-9, 17: -30e-9}, -20e-9, 17),
    ({20: 5e-9, 12: -5e-9}, 0.0, 12),
    ({12: -5e-9, 20: 5e-9}, 0.0, 12),
])
def test_nearest_code_in_both_orders(currents, target, code):
    assert trim.choose_code(currents, target) == code


@pytest.mark.parametrize("currents, target", [
    ({}, 0.0),
    ({16: np.nan, 17: 1e-9}, 0.0),
    ({16: 1e-9, 32: 1e-9}, 0.0),
    ({16: 1e-9}, np.nan),
    ({16: "1e-9"}, 0.0),
])
def test_garbled_code_choice_fails(currents, target):
    with pytest.raises(trim.TrimError):
        trim.choose_code(currents, target)


# ----------------------------------------------------------------------------
# Centring and the target
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("zero", [0.54, 0.46])
def test_centring_step_moves_the_crossing_to_the_centre(zero):
    theta = slip_phases(0.2)
    charge = sawtooth(theta, zero, 0.98)
    step = trim.centring_step(zero, SLOPE)
    assert np.sign(step) == np.sign(zero - 0.5)
    crossing, _ = slip.zero_crossing(theta, trim.code_charge(theta, charge, 0.98, step), 0.98)
    assert crossing == pytest.approx(0.5, abs=1e-6)


def test_centred_current_of_an_ideal_part():
    # a centred part with its wrap at the clock edge draws nothing over a slip
    theta = slip_phases(0.2)
    charge = sawtooth(theta, 0.5, 0.0)
    assert trim.centred_current(theta, charge, 0.0, 0.0, 0.5, SLOPE) == pytest.approx(0.0, abs=1e-12)


def test_centred_current_with_an_early_decision_point():
    # A wrap 0.02 UI early leaves a centred part 0.02 UI of its own slope
    # down, and the step that centres it raises the slope by 2 * 0.03.
    theta = slip_phases(0.2)
    charge = sawtooth(theta, 0.53, 0.98)
    expected = DENSITY * SLOPE * (1 + 2 * 0.03) * -0.02 / UI
    assert trim.centred_current(theta, charge, 0.98, 0.0, 0.53, SLOPE) == pytest.approx(expected, rel=2e-3)


def test_centred_current_from_another_code():
    # a part centred at the corner on a code 1 uA above the slip's needs that
    # code's slip current, and a late one 0.03 UI needs more UP current still
    theta = slip_phases(0.2)
    charge = sawtooth(theta, 0.5, 0.0)
    kept = slip.slip_current(theta, trim.code_charge(theta, charge, 0.0, 1e-6), 0.0)
    assert trim.centred_current(theta, charge, 0.0, 0.0, 0.5, SLOPE, 1e-6) == pytest.approx(kept, rel=1e-9)
    moved = 1e-6 + 2 * SLOPE * 0.03 / UI
    late = slip.slip_current(theta, trim.code_charge(theta, charge, 0.0, moved), 0.0)
    assert trim.centred_current(theta, charge, 0.0, 0.0, 0.53, SLOPE, 1e-6) == pytest.approx(late, rel=1e-9)
    assert late > kept


@pytest.mark.parametrize("lock", [0.035, -0.035])
def test_kept_code_centres_the_part(lock):
    # the target of a centred nominal part picks the code nearest the centre
    theta = slip_phases(0.66)
    dac = linear_dac()
    target = trim.centred_current(theta, sawtooth(theta, 0.5, 0.99), 0.99, 0.0, 0.5, SLOPE)
    charge = sawtooth(theta, 0.5 + lock, 0.99)
    code = trim.choose_code(trim.code_currents(theta, charge, 0.99, 0.0, dac), target)
    assert np.sign(code - trim.MIDDLE_CODE) == np.sign(lock)
    step = dac[code] - dac[trim.MIDDLE_CODE]
    crossing, _ = slip.zero_crossing(theta, trim.code_charge(theta, charge, 0.99, step), 0.99)
    assert abs(slip.static_offset(crossing)) <= 0.0026


def test_centring_step_garbled_input_fails():
    with pytest.raises(trim.TrimError):
        trim.centring_step(0.5, -SLOPE)
    with pytest.raises(trim.TrimError):
        trim.centring_step(np.nan, SLOPE)
    with pytest.raises(trim.TrimError):
        trim.code_charge(slip_phases(0.2), sawtooth(slip_phases(0.2), 0.5, 0.0), 0.0, np.inf)


# ----------------------------------------------------------------------------
# DAC step at one UI
# ----------------------------------------------------------------------------

def test_locked_code_charge_known_answer_and_sign():
    # 1 uA more UP for 0.6 UI at +0.1 UI
    assert trim.locked_code_charge(0.1, 2e-15, 1e-6) == pytest.approx(2e-15 + 1e-6 * 0.6 * 800e-12)
    assert trim.locked_code_charge(-0.1, 2e-15, -1e-6) == pytest.approx(2e-15 - 1e-6 * 0.4 * 800e-12)
    assert trim.locked_code_charge(0.1, 2e-15, 1e-6) > trim.locked_code_charge(-0.1, 2e-15, 1e-6)


@pytest.mark.parametrize("args", [(0.6, 0.0, 1e-6), (0.0, float("nan"), 1e-6), (0.0, 0.0, float("inf"))])
def test_locked_code_charge_garbled_fails(args):
    with pytest.raises(trim.TrimError):
        trim.locked_code_charge(*args)


# ----------------------------------------------------------------------------
# One slip at a time
# ----------------------------------------------------------------------------

def three_slips(zeros, wrap=0.98, length=80e-9):
    """Three slips of a sawtooth, each with its own zero, laid end to end."""
    theta, charge, before, edges = [], [], [], []
    for index, zero in enumerate(zeros):
        phases = slip_phases(0.3)
        theta.append(phases)
        charge.append(sawtooth(phases, zero, wrap))
        before.append(1 + np.arange(phases.size) % 2)
        edges.append(index * length + np.linspace(0.0, length, phases.size, endpoint=False))
    return [np.concatenate(part) for part in (theta, charge, before, edges)]


def test_slip_by_slip_known_answers_in_order():
    zeros = (0.45, 0.55, 0.5)
    theta, charge, before, edges = three_slips(zeros)
    currents = trim.slip_by_slip(theta, charge, before, edges, 0.98, 30e-9, 0.0, 240e-9, 3)
    expected = [30e-9 + DENSITY * SLOPE * (slip.centred(0.98) + 0.5 - zero) / UI for zero in zeros]
    assert currents == pytest.approx(expected, abs=0.02 * DENSITY * SLOPE / UI)
    assert currents[0] > currents[2] > currents[1]


def test_slip_by_slip_gives_nan_for_a_slip_it_cannot_cover():
    theta, charge, before, edges = three_slips((0.45, 0.55, 0.5))
    thin = (edges >= 80e-9) & (edges < 160e-9) & (np.arange(edges.size) % 4 != 0)
    keep = ~thin
    currents = trim.slip_by_slip(theta[keep], charge[keep], before[keep], edges[keep], 0.98, 0.0, 0.0, 240e-9, 3)
    assert np.isnan(currents[1])
    assert currents[0] > currents[2]


def test_slip_by_slip_window_sets_the_slips():
    theta, charge, before, edges = three_slips((0.55, 0.45, 0.5))
    first_two = trim.slip_by_slip(theta, charge, before, edges, 0.98, 0.0, 0.0, 160e-9, 2)
    assert first_two[0] < first_two[1]


@pytest.mark.parametrize("change", [
    {"slips": 0}, {"slips": 1.5}, {"start": 1e-7, "stop": 0.0}, {"stop": float("nan")}, {"edges": [0.0]},
    {"wrap": float("nan")}, {"idle": float("inf")},
])
def test_slip_by_slip_garbled_input_fails(change):
    theta, charge, before, edges = three_slips((0.5, 0.5, 0.5))
    arguments = {"theta": theta, "charge": charge, "before": before, "edges": edges, "wrap": 0.98,
                 "idle": 0.0, "start": 0.0, "stop": 240e-9, "slips": 3}
    arguments.update(change)
    with pytest.raises((trim.TrimError, slip.SlipError)):
        trim.slip_by_slip(**arguments)
