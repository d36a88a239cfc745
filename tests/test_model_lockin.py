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
