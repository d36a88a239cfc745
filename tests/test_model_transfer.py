# ============================================================================
# test_model_transfer.py  --  loop filter, jitter transfer and worst value
# ============================================================================
import math

import numpy as np
import pytest

from model import transfer

UI = 800e-12
ICP = 20e-6
D = 64 / 127

# Nominal loop of the architecture, section 4
R, C1, C2, KVCO = 2.2e3, 150e-12, 3e-12, 1.6e9


def nominal(c2=C2, c_pin=0.0, gain=1.0):
    kpd = transfer.detector_gain(gain * ICP * UI, UI)
    return transfer.Loop(kpd, KVCO, R, C1, c2, c_pin)


# ----------------------------------------------------------------------------
# Filter and detector gain
# ----------------------------------------------------------------------------

def test_filter_ends():
    low = 2j * math.pi * 1e3
    high = 2j * math.pi * 1e10
    assert abs(transfer.filter_impedance(low, R, C1, C2)) == pytest.approx(1 / abs(low * (C1 + C2)), rel=1e-3)
    assert abs(transfer.filter_impedance(high, R, C1, C2)) == pytest.approx(1 / abs(high * C2), rel=1e-3)


def test_pin_load_adds_to_c2():
    s = 2j * math.pi * 50e6
    with_pin = transfer.filter_impedance(s, R, C1, 1e-12, c_pin=2e-12)
    assert with_pin == pytest.approx(transfer.filter_impedance(s, R, C1, 3e-12), rel=1e-12)
    assert abs(with_pin) < abs(transfer.filter_impedance(s, R, C1, 1e-12))


def test_detector_gain_of_an_ideal_hogge_detector():
    # slope Icp x UI per UI: the mean current moves by D Icp per UI, one UI being 2 pi
    assert transfer.detector_gain(ICP * UI, UI) == pytest.approx(D * ICP / (2 * math.pi), rel=1e-12)
    assert transfer.detector_gain(2 * ICP * UI, UI) == pytest.approx(2 * D * ICP / (2 * math.pi), rel=1e-12)


@pytest.mark.parametrize("slope, ui", [(0.0, UI), (-ICP * UI, UI), (float("nan"), UI), (ICP * UI, 0.0)])
def test_detector_gain_refuses_bad_input(slope, ui):
    with pytest.raises(transfer.TransferError):
        transfer.detector_gain(slope, ui)


@pytest.mark.parametrize("values", [(0.0, KVCO, R, C1, C2), (1e-6, -KVCO, R, C1, C2), (1e-6, KVCO, R, 0.0, C2),
                                    (1e-6, KVCO, float("inf"), C1, C2)])
def test_loop_refuses_bad_values(values):
    with pytest.raises(transfer.TransferError):
        transfer.Loop(*values)


def test_negative_pin_load_is_refused():
    with pytest.raises(transfer.TransferError):
        nominal(c_pin=-1e-12)


# ----------------------------------------------------------------------------
# Jitter transfer
# ----------------------------------------------------------------------------

def test_transfer_passes_low_and_stops_high():
    loop = nominal()
    assert abs(loop.transfer(1e3)) == pytest.approx(1.0, abs=1e-4)
    assert abs(loop.transfer(1e9)) < 0.01
    assert abs(loop.error_transfer(1e3)) < 1e-3


def second_order(frequency, kpd, kvco, r, c1):
    """Textbook H of the loop without C2: (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    wn2 = kpd * 2 * math.pi * kvco / c1
    two_zeta_wn = kpd * 2 * math.pi * kvco * r
    s = 2j * math.pi * np.asarray(frequency)
    return (two_zeta_wn * s + wn2) / (s ** 2 + two_zeta_wn * s + wn2)


def test_bandwidth_and_peaking_match_the_second_order_loop():
    loop = nominal(c2=1e-18)
    wn = math.sqrt(loop.kpd * 2 * math.pi * KVCO / C1)
    zeta = loop.kpd * 2 * math.pi * KVCO * R / (2 * wn)
    b = 1 + 2 * zeta ** 2
    expected_bw = wn * math.sqrt(b + math.sqrt(b ** 2 + 1)) / (2 * math.pi)
    assert transfer.bandwidth_hz(loop) == pytest.approx(expected_bw, rel=1e-4)
    grid = np.logspace(5, 9, 200001)
    expected_peak = 20 * np.log10(np.abs(second_order(grid, loop.kpd, KVCO, R, C1)).max())
    assert transfer.peaking_db(loop) == pytest.approx(expected_peak, abs=1e-4)


def test_nominal_loop_of_the_architecture():
    loop = nominal()
    assert transfer.bandwidth_hz(loop) / 1e6 == pytest.approx(7.5, abs=0.05)
    assert transfer.peaking_db(loop) == pytest.approx(0.59, abs=0.01)


def test_gain_moves_bandwidth_up_and_peaking_down():
    low, high = nominal(gain=0.5), nominal(gain=2.0)
    assert transfer.bandwidth_hz(high) > 1.6 * transfer.bandwidth_hz(low)
    assert transfer.peaking_db(high) < transfer.peaking_db(low)


def test_large_c2_raises_peaking_over_one_db():
    # the planted fault: 22 pF moves the ripple pole to about 3 MHz
    assert transfer.peaking_db(nominal(c2=22e-12)) > 1.0


def test_pin_load_raises_peaking():
    assert transfer.peaking_db(nominal(c_pin=4e-12)) > transfer.peaking_db(nominal(c_pin=0.5e-12))


# ----------------------------------------------------------------------------
# Worst value against a window
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [((13.0, 9.0), 13.0), ((9.0, 13.0), 13.0),
                                              ((4.5, 11.0), 4.5), ((11.0, 4.5), 4.5),
                                              ((3.0, 12.5), 3.0), ((12.5, 3.0), 3.0)])
def test_worst_in_window_both_orders(values, expected):
    assert transfer.worst_in_window(values, low=4.0, high=12.0) == expected


@pytest.mark.parametrize("values", [(0.7, 0.9), (0.9, 0.7)])
def test_worst_against_a_maximum(values):
    assert transfer.worst_in_window(values, high=1.0) == 0.9


@pytest.mark.parametrize("values", [(5.0, 6.0), (6.0, 5.0)])
def test_worst_against_a_minimum(values):
    assert transfer.worst_in_window(values, low=4.0) == 5.0


@pytest.mark.parametrize("values, edges", [((), {"high": 1.0}), ((1.0, float("nan")), {"high": 1.0}),
                                           ((1.0, "x"), {"high": 1.0}), ((1.0,), {})])
def test_worst_refuses_bad_input(values, edges):
    with pytest.raises(transfer.TransferError):
        transfer.worst_in_window(values, **edges)


# ----------------------------------------------------------------------------
# Filter fit
# ----------------------------------------------------------------------------

FIT_FREQUENCY = np.logspace(4, 8.5, 91)


def test_fit_recovers_the_filter():
    s = 2j * math.pi * FIT_FREQUENCY
    r, c1, c2, error = transfer.fit_filter(FIT_FREQUENCY, transfer.filter_impedance(s, 1.3e3, 220e-12, 1.2e-12))
    assert r == pytest.approx(1.3e3, rel=1e-6)
    assert c1 == pytest.approx(220e-12, rel=1e-6)
    assert c2 == pytest.approx(1.2e-12, rel=1e-6)
    assert error < 1e-6


def test_fit_keeps_c1_and_c2_apart():
    # swapped capacitors give another zero and pole, not the same fit
    s = 2j * math.pi * FIT_FREQUENCY
    r, c1, c2, _ = transfer.fit_filter(FIT_FREQUENCY, transfer.filter_impedance(s, R, C2, C1))
    assert c1 == pytest.approx(C2, rel=1e-6) and c2 == pytest.approx(C1, rel=1e-6)


def test_fit_refuses_a_plain_resistor():
    with pytest.raises(transfer.TransferError):
        transfer.fit_filter(FIT_FREQUENCY, np.full(FIT_FREQUENCY.size, 1e3 + 0j))


@pytest.mark.parametrize("frequency, impedance", [
    (np.array([1e4, 1e5, 1e6]), np.array([1, 1, 1], dtype=complex)),
    (FIT_FREQUENCY, np.ones(FIT_FREQUENCY.size - 1, dtype=complex)),
    (FIT_FREQUENCY, np.where(FIT_FREQUENCY > 1e6, np.nan, 1.0).astype(complex)),
    (-FIT_FREQUENCY, np.ones(FIT_FREQUENCY.size, dtype=complex)),
])
def test_fit_refuses_garbled_input(frequency, impedance):
    with pytest.raises(transfer.TransferError):
        transfer.fit_filter(frequency, impedance)
