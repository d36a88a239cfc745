# ============================================================================
# test_stimulus.py  --  data pattern, data start and static pins
# ============================================================================
import numpy as np
import pytest

from ilot import stimulus, waves

UI = stimulus.UI


def as_wave(points, step=1e-12):
    times, values = zip(*points)
    t = np.arange(0.0, times[-1] + 1e-9, step)
    return t, np.interp(t, times, values)


def test_data_crossings_fall_on_the_bit_grid():
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1]
    start = 3.3e-9
    positive, negative = stimulus.data_pwl(1.2, start, bits)
    t, p = as_wave(positive)
    _, n = as_wave(negative)
    edges = waves.crossings(t, p - n, 0.0, "both")
    expected = start + np.array([1, 3, 4, 5, 8]) * UI
    assert np.allclose(edges, expected, atol=0.05e-12)
    assert max(p) == pytest.approx(1.2) and min(p) == pytest.approx(0.9)


def test_idle_data_stays_low():
    positive, negative = stimulus.data_pwl(1.08)
    assert positive == [(0.0, pytest.approx(0.78))]
    assert negative == [(0.0, pytest.approx(1.08))]


def test_data_start_is_half_a_ui_before_the_sampling_edge():
    period = 801e-12
    clock = 2e-9 + np.arange(20) * period
    start = stimulus.data_start(clock, 30e-12, 20e-9)
    sample = start + 0.5 * UI + 30e-12
    phase = ((sample - 2e-9) / period) % 1.0
    assert min(phase, 1 - phase) < 1e-6
    assert sample >= 20e-9
    later = stimulus.data_start(clock, 30e-12, 20e-9, lock_phase=0.1)
    assert start - later == pytest.approx(0.1 * UI)


def test_bits_of_code_msb_first():
    assert stimulus.bits_of(16, 5) == [1, 0, 0, 0, 0]
    assert stimulus.bits_of(1, 5) == [0, 0, 0, 0, 1]
    assert stimulus.bits_of(6, 3) == [1, 1, 0]
    with pytest.raises(ValueError):
        stimulus.bits_of(8, 3)
    with pytest.raises(ValueError):
        stimulus.bits_of(-1, 3)


def test_static_pins_follow_the_code():
    assert stimulus.static_pins(("band2", "band1", "band0"), 4) == (
        "rband2 band2 vdd 1k\nrband1 band1 0 1k\nrband0 band0 0 1k")
    assert stimulus.static_pins(("band2", "band1", "band0"), 1).endswith("rband0 band0 vdd 1k")
