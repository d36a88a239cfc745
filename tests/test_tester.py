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


def whole_slips_mean(time, current, clock, start):
    stop, count, frequency = tester.whole_slips(time, clock, start)
    return waves.window_mean(time, current, start, stop), count, frequency


def test_mean_over_whole_slips():
    time, current, clock = slipping()
    mean, count, frequency = whole_slips_mean(time, current, clock, 10e-9)
    assert count == 4
    assert frequency == pytest.approx(1.2625e9, rel=1e-4)
    assert mean == pytest.approx(-1.5e-6, abs=5e-9)


def test_mean_follows_the_sign():
    time, current, clock = slipping(level=+0.8e-6)
    mean, _, _ = whole_slips_mean(time, current, clock, 10e-9)
    assert mean == pytest.approx(0.8e-6, abs=5e-9)


def test_two_percent_slip_counts_twice_the_slips():
    time, current, clock = slipping(rate=0.02)
    mean, count, _ = whole_slips_mean(time, current, clock, 10e-9)
    assert count == 9
    assert mean == pytest.approx(-1.5e-6, abs=5e-9)


def test_slow_clock_fails():
    time, current, clock = slipping(rate=-0.01)
    with pytest.raises(waves.WaveError):
        whole_slips_mean(time, current, clock, 10e-9)


def test_run_shorter_than_a_slip_fails():
    time, current, clock = slipping(stop=60e-9)
    with pytest.raises(waves.WaveError):
        whole_slips_mean(time, current, clock, 10e-9)


def test_flat_clock_fails():
    time, current, _ = slipping()
    with pytest.raises(waves.WaveError):
        whole_slips_mean(time, current, np.zeros_like(time), 10e-9)


# ----------------------------------------------------------------------------
# Ring running or at rest
# ----------------------------------------------------------------------------

def ring(frequency, stop=20e-9, step=2e-12, amplitude=0.3, until=None):
    time = np.arange(0.0, stop, step)
    difference = amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
    if until is not None:
        difference[time > until] = 0.0
    return time, difference


@pytest.mark.parametrize("frequency", [0.9e9, 0.45e9])
def test_running_ring_gives_its_frequency(frequency):
    assert tester.frequency_or_rest(*ring(frequency)) == pytest.approx(frequency, rel=1e-3)


def test_ring_that_stopped_rests():
    assert tester.frequency_or_rest(*ring(0.9e9, until=9e-9)) == 0.0
    time, _ = ring(0.9e9)
    assert tester.frequency_or_rest(time, np.full_like(time, 0.02)) == 0.0


def test_ring_that_still_moves_without_edges_fails():
    # crossings stop at 9 ns, then the pair drifts apart by 0.2 V
    time, difference = ring(0.9e9, until=9e-9)
    difference[time > 9e-9] = 0.2 * (time[time > 9e-9] - 9e-9) / 11e-9
    with pytest.raises(waves.WaveError):
        tester.frequency_or_rest(time, difference)


def test_garbled_ring_wave_fails():
    time, difference = ring(0.9e9)
    with pytest.raises(waves.WaveError):
        tester.frequency_or_rest(time, difference[:-5])
    with pytest.raises(waves.WaveError):
        tester.frequency_or_rest(time, difference, start=25e-9)


def test_condition_moves_supply_and_temperature_only():
    header = ".lib models mos_ss\n.temp -40\n.param vdd=1.08"
    moved = tester.at_condition(header, 85, 1.32)
    assert moved.startswith(header)
    assert moved.rstrip().splitlines()[-2:] == [".temp 85", ".param vdd=1.32"]
    assert tester.at_trim_condition(header) == header + "\n.temp 27\n.param vdd=1.2\n"
