import numpy
import pytest

from measure.prbs import align, prbs7


def test_prbs7_sequence():
    bits = prbs7(254)
    assert bits.dtype == numpy.uint8
    assert bits[:127].sum() == 64
    assert numpy.array_equal(bits[:127], bits[127:])
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 254))
    # no shorter period
    assert not any(numpy.array_equal(bits[:127], numpy.roll(bits[:127], p)) for p in range(1, 127))


def test_known_offset():
    sent = prbs7(600)
    assert align(sent[37:437], sent) == (37, 0)


@pytest.mark.parametrize("flips", [[5], [3, 50, 100, 150, 399]])
def test_flipped_bits_counted_once(flips):
    sent = prbs7(600)
    received = sent[90:490].copy()
    received[flips] ^= 1
    assert align(received, sent) == (90, len(flips))


def test_dead_lane_raises():
    with pytest.raises(ValueError, match="no lock"):
        align(numpy.zeros(400, dtype=numpy.uint8), prbs7(600))


def test_unequal_lengths():
    sent = prbs7(300)
    assert align(sent[:300], sent) == (0, 0)
    with pytest.raises(ValueError, match="longer"):
        align(prbs7(301), sent)
    with pytest.raises(ValueError, match="empty"):
        align([], sent)
