# ============================================================================
# test_offset.py  --  windowed phase offset and pump correction
# ============================================================================
import numpy as np
import pytest

from ilot import offset, prbs

UI = 800e-12


def pattern_edges(bits, t0=1e-9):
    bits = np.asarray(bits)
    change = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    return t0 + change * UI


def clock(count, phase_ui, t0=1e-9):
    # sampling edges nominally mid-bit, moved by phase_ui
    return t0 + (np.arange(count) + 0.5 + phase_ui) * UI


@pytest.mark.parametrize("phase", [0.0, 0.1, -0.23])
def test_known_offset(phase):
    bits = prbs.prbs7(300)
    data = pattern_edges(bits)
    clk = clock(300, phase)[10:280]
    values = offset.edge_offsets(clk, data, UI)
    assert np.allclose(values, phase, atol=1e-9)


def test_late_clock_is_positive():
    data = pattern_edges(prbs.prbs7(200))
    assert offset.window_offset(clock(200, 0.05), data, UI, 10e-9, 100e-9) > 0.04
    assert offset.window_offset(clock(200, -0.05), data, UI, 10e-9, 100e-9) < -0.04


def test_long_runs_use_the_bit_grid():
    bits = np.array([0, 1] + [1] * 7 + [0, 1, 0])
    data = pattern_edges(bits)
    clk = clock(12, 0.2)[2:9]
    assert np.allclose(offset.edge_offsets(clk, data, UI), 0.2, atol=1e-9)


def test_edge_without_data_on_one_side_fails():
    data = pattern_edges(prbs.prbs7(50))
    with pytest.raises(offset.OffsetError):
        offset.edge_offsets([0.5e-9], data, UI)


def test_pump_correction_known_answer_and_sign():
    # 64 transitions, clock 0.01 UI late at 20 uA: 64 * 20u * 8 ps of charge
    charge = 64 * 20e-6 * 0.01 * UI
    assert offset.pump_correction(charge, 64, 20e-6, UI) == pytest.approx(0.01)
    assert offset.pump_correction(-charge, 64, 20e-6, UI) == pytest.approx(-0.01)


def test_bad_inputs_fail():
    with pytest.raises(offset.OffsetError):
        offset.pump_correction(1e-15, 0, 20e-6, UI)
    with pytest.raises(offset.OffsetError):
        offset.window_offset([1e-9], [0.0, 2e-9], UI, 5e-9, 6e-9)
    with pytest.raises(offset.OffsetError):
        offset.edge_offsets([1e-9], [0.5e-9], UI)


def test_settled_offset_fits_the_gain_in_a_tail():
    nominal = np.array([-0.031, -0.026, -0.022, -0.019, -0.017])
    raw = 0.0167 + 0.35 * nominal
    lock, gain = offset.settled_offset(raw, nominal)
    assert lock == pytest.approx(0.0167, abs=1e-9)
    assert gain == pytest.approx(0.35, abs=1e-9)
    lock, gain = offset.settled_offset(raw[::-1], nominal[::-1])
    assert lock == pytest.approx(0.0167, abs=1e-9)


def test_settled_offset_keeps_the_nominal_gain_when_settled():
    nominal = np.array([-0.0015, -0.0012, -0.0009])
    raw = np.array([0.0160, 0.0162, 0.0161])
    lock, gain = offset.settled_offset(raw, nominal)
    assert gain == 1.0
    assert lock == pytest.approx(np.mean(raw - nominal))


def test_settled_offset_sign():
    # a loop still pumping down with its clock early
    nominal = np.array([-0.02, -0.01, -0.005])
    lock, _ = offset.settled_offset(-0.01 + 0.5 * nominal, nominal)
    assert lock == pytest.approx(-0.01)


@pytest.mark.parametrize("raw, nominal", [([0.1, 0.2], [0.0, 0.1]), ([0.1, 0.2, 0.3], [0.0, 0.1]),
                                          ([0.1, np.nan, 0.3], [0.0, 0.1, 0.2]),
                                          ([0.03, 0.02, 0.01], [-0.03, -0.02, -0.01])])
def test_settled_offset_bad_inputs_fail(raw, nominal):
    with pytest.raises(offset.OffsetError):
        offset.settled_offset(raw, nominal)
