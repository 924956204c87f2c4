import numpy
import pytest

from measure.prbs import prbs7
from measure.words import sample_words

VDD = 1.2
PERIOD = 3.2e-9
WORDS = 6


def cmos(time, changes, values):
    """CMOS level stepping to values[i] at changes[i], 50 ps edges."""
    level = numpy.full(time.size, values[0] * VDD)
    for change, before, after in zip(changes[1:], values[:-1], values[1:]):
        ramp = numpy.clip((time - change) / 50e-12, 0, 1)
        level += (after - before) * VDD * ramp
    return level


def bench(stream):
    time = numpy.linspace(0, (WORDS + 1.5) * PERIOD, 20001)
    edges = (numpy.arange(WORDS + 1) + 0.5) * PERIOD
    clock_changes = numpy.r_[0, numpy.ravel(numpy.c_[edges, edges + PERIOD / 2])]
    clock_values = numpy.r_[0, numpy.tile([1, 0], WORDS + 1)]
    clk_word = cmos(time, clock_changes, clock_values)
    # word w launched 150 ps after rising edge w
    groups = numpy.r_[numpy.zeros((1, 32)), stream.reshape(WORDS, 32)]
    changes = numpy.r_[0, edges[:WORDS] + 150e-12]
    lines = [cmos(time, changes, groups[:, i]) for i in range(32)]
    return time, lines, clk_word


def test_stream_recovered():
    stream = prbs7(32 * WORDS)
    time, lines, clk_word = bench(stream)
    assert numpy.array_equal(sample_words(time, lines, clk_word, VDD), stream)


def test_unresolved_line_raises():
    time, lines, clk_word = bench(prbs7(32 * WORDS))
    lines[7] = numpy.full(time.size, 0.5 * VDD)
    with pytest.raises(ValueError, match="line7"):
        sample_words(time, lines, clk_word, VDD)


def test_too_few_words_raises():
    time, lines, clk_word = bench(prbs7(32 * WORDS))
    short = time < 2.0 * PERIOD
    with pytest.raises(ValueError):
        sample_words(time[short], [line[short] for line in lines], clk_word[short], VDD)
    with pytest.raises(ValueError):
        sample_words(time, lines[:31], clk_word, VDD)
