# ============================================================================
# test_band.py  --  band choice, tuning margin and preset search
# ============================================================================
import math

import pytest

from ilot import band


def test_nearest_band_in_both_orders():
    up = {0: 1.00e9, 1: 1.10e9, 2: 1.24e9, 3: 1.27e9}
    down = dict(reversed(list(up.items())))
    assert band.choose_band(up) == 2
    assert band.choose_band(down) == 2


def test_nearest_band_above_target():
    assert band.choose_band({5: 1.30e9, 4: 1.255e9, 3: 1.23e9}) == 4


@pytest.mark.parametrize("bad", [{}, {0: math.nan}, {0: -1.0}, {0: "1e9"}])
def test_bad_band_table_fails(bad):
    with pytest.raises(ValueError):
        band.choose_band(bad)


def test_margin_takes_the_tighter_side_either_way():
    # 10 % of room below and 20 % above
    assert band.margin_pct(1.125e9, 1.5e9) == pytest.approx(10.0)
    # 20 % below and 10 % above
    assert band.margin_pct(1.0e9, 1.375e9) == pytest.approx(10.0)


def test_margin_is_negative_when_the_target_is_outside():
    assert band.margin_pct(1.3e9, 1.5e9) == pytest.approx(-4.0)


@pytest.mark.parametrize("low, high", [(1.5e9, 1.0e9), (math.inf, 2e9), (None, 2e9)])
def test_bad_margin_inputs_fail(low, high):
    with pytest.raises((ValueError, TypeError)):
        band.margin_pct(low, high)


def test_secant_preset_on_a_line():
    # 1.6 GHz/V through 1.25 GHz at 0.55 V
    line = lambda v: 1.25e9 + 1.6e9 * (v - 0.55)
    points = [(0.50, line(0.50)), (0.60, line(0.60)), (0.3, line(0.3))]
    assert band.secant_preset(points) == pytest.approx(0.55, abs=1e-9)
    with pytest.raises(ValueError):
        band.secant_preset(points[:1])


def counted(table):
    calls = []

    def measure(code):
        calls.append(code)
        return table[code]
    return measure, calls


@pytest.mark.parametrize("target", [0.9e9, 1.04e9, 1.25e9, 1.26e9, 1.61e9, 2.0e9])
def test_search_matches_the_full_table(target):
    table = {code: 1.0e9 + 0.08e9 * code for code in range(8)}
    measure, calls = counted(table)
    code, measured = band.search_band(measure, target=target)
    assert code == band.choose_band(table, target)
    assert len(calls) <= 4 and len(set(calls)) == len(calls)
    assert all(measured[c] == table[c] for c in calls)


def test_search_takes_the_nearer_neighbour_either_side():
    # target just above code 3, and just below code 4
    table = {code: 1.0e9 + 0.1e9 * code for code in range(8)}
    assert band.search_band(counted(table)[0], target=1.31e9)[0] == 3
    assert band.search_band(counted(table)[0], target=1.39e9)[0] == 4


def test_search_refuses_a_falling_curve():
    table = {code: 2.0e9 - 0.1e9 * code for code in range(8)}
    with pytest.raises(ValueError):
        band.search_band(counted(table)[0], target=1.25e9)


def test_search_refuses_a_garbled_frequency():
    table = {code: 1.0e9 + 0.08e9 * code for code in range(8)}
    table[4] = math.nan
    with pytest.raises(ValueError):
        band.search_band(counted(table)[0])


def test_secant_search_finds_a_line_and_steps_the_right_way():
    # 1.6 GHz/V through 1.25 GHz at 0.58 V
    line = lambda v: 1.25e9 + 1.6e9 * (v - 0.58)
    tried = []

    def measure(vctrl, index):
        tried.append(vctrl)
        return line(vctrl), index

    vctrl, extra, tries = band.secant_search(measure, 0.55, 0.25e6, 6)
    assert vctrl == pytest.approx(0.58, abs=1e-3)
    assert tried[1] == pytest.approx(0.57)
    assert extra == tries - 1 and tries == len(tried)


def test_secant_search_steps_down_from_a_fast_guess():
    line = lambda v: 1.25e9 + 1.6e9 * (v - 0.50)
    tried = []

    def measure(vctrl, index):
        tried.append(vctrl)
        return line(vctrl), None

    band.secant_search(measure, 0.55, 0.25e6, 6)
    assert tried[1] == pytest.approx(0.53)


def test_secant_search_fails_when_the_target_is_out_of_range():
    with pytest.raises(ValueError):
        band.secant_search(lambda v, i: (1.0e9 + 0.1e9 * v, None), 0.55, 0.25e6, 4)
