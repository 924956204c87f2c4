import random

import pytest

from model.slicer import check_code, decide, threshold_mv


class Never:
    def random(self):
        raise AssertionError("a decision outside the band drew a random number")


def test_decision_against_threshold_and_offset():
    assert threshold_mv(10, 2.0) == 20.0
    assert threshold_mv(-10, 2.0) == -20.0
    assert decide(21.0, 10, 2.0, 0.0, 0.0, Never()) == 1
    assert decide(19.0, 10, 2.0, 0.0, 0.0, Never()) == 0
    # a positive offset raises the threshold, a negative one lowers it
    assert decide(21.0, 10, 2.0, 2.0, 0.0, Never()) == 0
    assert decide(19.0, 10, 2.0, -2.0, 0.0, Never()) == 1


def test_metastable_band_decides_at_random_from_the_seed():
    draws = [decide(0.1, 0, 2.0, 0.0, 0.5, random.Random(7)) for _ in range(3)]
    assert len(set(draws)) == 1
    generator = random.Random(1)
    many = [decide(0.1, 0, 2.0, 0.0, 0.5, generator) for _ in range(400)]
    assert 120 < sum(many) < 280
    assert decide(0.3, 0, 2.0, 0.0, 0.5, Never()) == 1
    assert decide(-0.3, 0, 2.0, 0.0, 0.5, Never()) == 0


@pytest.mark.parametrize("code", [64, -64, 1.5, True, "3", None])
def test_codes_outside_the_dac_fail(code):
    with pytest.raises(ValueError):
        check_code(code)
