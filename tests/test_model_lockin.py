# ============================================================================
# test_model_lockin.py  --  lock-in range and cycle slips
# ============================================================================
import math

import pytest

from model import lockin, transfer

UI = 800e-12
ICP = 20e-6
D = 64 / 127


def nominal(gain=1.0):
    kpd = transfer.detector_gain(gain * ICP * UI, UI)
    return transfer.Loop(kpd, 1.6e9, 2.2e3, 150e-12, 3e-12)


def test_lock_in_range_of_the_nominal_loop():
    # D Icp R Kvco / 2: about 1.4% of 1.25 GHz
    expected = D * ICP * 2.2e3 * 1.6e9 / 2
    assert lockin.lock_in_range_hz(nominal()) == pytest.approx(expected, rel=1e-12)
    assert lockin.lock_in_range_hz(nominal()) / 1.25e9 == pytest.approx(0.0142, abs=0.0002)
    assert lockin.lock_in_range_hz(nominal(gain=2.0)) == pytest.approx(2 * expected, rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_slips_only_outside_the_range(sign):
    loop = nominal()
    edge = lockin.lock_in_range_hz(loop)
    inside, phase = lockin.cycle_slips(loop, sign * 0.5 * edge, 10e-6)
    assert inside == 0
    assert abs(phase) < 0.01
    outside, _ = lockin.cycle_slips(loop, sign * 2.0 * edge, 10e-6)
    assert outside > 0


def test_simulated_range_agrees_with_the_estimate():
    loop = nominal()
    assert lockin.simulated_lock_in_hz(loop) == pytest.approx(lockin.lock_in_range_hz(loop), rel=0.1)


@pytest.mark.parametrize("offset, duration, step", [(1e6, 0.0, None), (float("nan"), 1e-6, None),
                                                    (1e6, 1e-6, 2e-6), (1e6, 1.0, 1e-12)])
def test_cycle_slips_refuses_bad_input(offset, duration, step):
    with pytest.raises(lockin.LockInError):
        lockin.cycle_slips(nominal(), offset, duration, step)


def test_phase_range_must_be_positive():
    with pytest.raises(lockin.LockInError):
        lockin.lock_in_range_hz(nominal(), phase_range=-math.pi)


# ----------------------------------------------------------------------------
# Power-up runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_power_up_inside_the_range_moves_vctrl_to_the_offset(sign):
    loop = nominal()
    offset = sign * 0.5 * lockin.lock_in_range_hz(loop)
    record = lockin.power_up(loop, offset, 10e-6)
    assert record["slips"] == 0
    assert record["last_slip_s"] is None
    assert record["locked"]
    assert record["vctrl_v"] == pytest.approx(offset / 1.6e9, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_power_up_far_outside_slips_at_the_beat(sign):
    loop = nominal()
    offset = sign * 20 * lockin.lock_in_range_hz(loop)
    record = lockin.power_up(loop, offset, 20e-6)
    assert record["slips"] == pytest.approx(abs(offset) * 20e-6, rel=0.01)
    assert not record["locked"]
    assert record["last_slip_s"] > 19.9e-6
    assert record["step_s"] == pytest.approx(1 / (lockin.BEAT_STEPS * abs(offset)))


def test_power_up_pulls_in_after_a_few_slips():
    # twice the range: about a hundred slips in the first 4 us, then lock
    loop = nominal()
    record = lockin.power_up(loop, 2 * lockin.lock_in_range_hz(loop), 20e-6)
    assert 50 < record["slips"] < 200
    assert record["last_slip_s"] < 5e-6
    assert record["locked"]


def test_lock_needs_a_quiet_last_part():
    # the same run judged over its last 90% has slips in it
    loop = nominal()
    record = lockin.power_up(loop, 2 * lockin.lock_in_range_hz(loop), 20e-6, settled_share=0.9)
    assert not record["locked"]


@pytest.mark.parametrize("offset, duration, share", [(1e6, 0.0, 0.25), (float("nan"), 1e-6, 0.25),
                                                     (1e6, 1e-6, 0.0), (1e6, 1e-6, 1.0), (1e9, 1.0, 0.25)])
def test_power_up_refuses_bad_input(offset, duration, share):
    with pytest.raises(lockin.LockInError):
        lockin.power_up(nominal(), offset, duration, settled_share=share)
