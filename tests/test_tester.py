# ============================================================================
# test_tester.py  --  mean current over whole slips
# ============================================================================
import numpy as np
import pytest

from ilot import tester, waves

UI = 800e-12


def slipping(rate=0.01, stop=400e-9, level=-1.5e-6, swing=2e-6, step=2e-12):
    """Clock rate fast, and a current whose slip-periodic part averages to zero."""
    time = np.arange(0.0, stop, step)
    period = UI / (1 + rate)
    clock = np.sin(2 * np.pi * time / period)
    beat = 1 / period - 1 / UI
    current = level + swing * np.sin(2 * np.pi * beat * time + 0.7)
    return time, current, clock


def test_mean_over_whole_slips():
    time, current, clock = slipping()
    mean, count, frequency = tester.whole_slips_mean(time, current, clock, 10e-9)
    assert count == 4
    assert frequency == pytest.approx(1.2625e9, rel=1e-4)
    assert mean == pytest.approx(-1.5e-6, abs=5e-9)


def test_mean_follows_the_sign():
    time, current, clock = slipping(level=+0.8e-6)
    mean, _, _ = tester.whole_slips_mean(time, current, clock, 10e-9)
    assert mean == pytest.approx(0.8e-6, abs=5e-9)


def test_two_percent_slip_counts_twice_the_slips():
    time, current, clock = slipping(rate=0.02)
    mean, count, _ = tester.whole_slips_mean(time, current, clock, 10e-9)
    assert count == 9
    assert mean == pytest.approx(-1.5e-6, abs=5e-9)


def test_slow_clock_fails():
    time, current, clock = slipping(rate=-0.01)
    with pytest.raises(waves.WaveError):
        tester.whole_slips_mean(time, current, clock, 10e-9)


def test_run_shorter_than_a_slip_fails():
    time, current, clock = slipping(stop=60e-9)
    with pytest.raises(waves.WaveError):
        tester.whole_slips_mean(time, current, clock, 10e-9)


def test_flat_clock_fails():
    time, current, _ = slipping()
    with pytest.raises(waves.WaveError):
        tester.whole_slips_mean(time, current, np.zeros_like(time), 10e-9)
