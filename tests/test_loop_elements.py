# ============================================================================
# test_loop_elements.py  --  loop model from the measured elements
# ============================================================================
import pytest

from ilot import loop_elements

ELEMENTS = {"kpd": 1.6e-6, "kvco": 1.6e9, "r": 2.2e3, "c1": 150e-12, "c2": 1e-12}


def test_one_loop_per_pin_load():
    loops = loop_elements.loops(ELEMENTS)
    assert sorted(loops) == ["max", "min"]
    assert loops["min"].c_pin == pytest.approx(0.5e-12)
    assert loops["max"].c_pin == pytest.approx(4e-12)
    for loop in loops.values():
        assert loop.crossover_hz() == pytest.approx(1.6e-6 * 2.2e3 * 1.6e9)
        assert (loop.c1, loop.c2) == (150e-12, 1e-12)


def test_missing_element_fails():
    partial = dict(ELEMENTS)
    del partial["kvco"]
    with pytest.raises(KeyError):
        loop_elements.loops(partial)
