# ============================================================================
# test_prbs.py  --  PRBS7 generator and error counter
# ============================================================================
import numpy as np
import pytest

from ilot import prbs


def test_prbs7_is_maximal_length():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_transition_density():
    bits = prbs.prbs7(127)
    assert int(np.count_nonzero(bits != np.roll(bits, 1))) == 64


def test_clean_stream_at_any_rotation_has_no_errors():
    bits = prbs.prbs7(400)
    for start in (0, 5, 77):
        assert prbs.bit_errors(bits[start:start + 200]) == 0


def test_errors_are_counted():
    bits = prbs.prbs7(300)[30:200].copy()
    bits[-1] ^= 1
    bits[-50] ^= 1
    bits[-126] ^= 1
    assert prbs.bit_errors(bits) == 3


def test_inverted_stream_is_not_aligned():
    bits = 1 - prbs.prbs7(200)
    assert prbs.bit_errors(bits) > 30


def test_short_record_counts_as_a_whole_period_of_errors():
    assert prbs.bit_errors(prbs.prbs7(126)) == 127


@pytest.mark.parametrize("bad", [[0, 1, 2] * 50, [[0, 1]] * 130])
def test_garbled_bits_fail(bad):
    with pytest.raises(ValueError):
        prbs.align(bad)
