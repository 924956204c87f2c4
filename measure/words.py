import numpy

from measure.crossings import crossings, waveform


def sample_words(time, lines, clk_word, vdd):
    """Bit stream of line[31:0], word by word with line 0 first, each word read just before the next clk_word edge."""
    if len(lines) != 32:
        raise ValueError(f"{len(lines)} lines, need 32")
    time, clk_word = waveform(time, clk_word)
    lines = [waveform(time, line)[1] for line in lines]
    edges = crossings(time, clk_word, vdd / 2, "rising")
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising clk_word edges, need 3 for 2 words")
    # lines are launched by one edge and read 5 % of a period before the next
    instants = edges[1:] - 0.05 * numpy.diff(edges)
    levels = numpy.array([numpy.interp(instants, time, line) for line in lines])
    unresolved = numpy.argwhere((levels > 0.3 * vdd) & (levels < 0.7 * vdd))
    if unresolved.size:
        line, word = unresolved[0]
        raise ValueError(
            f"line{line} at {levels[line, word]:.3f} V at {instants[word]:.4e} s, unresolved")
    return (levels > vdd / 2).T.astype(numpy.uint8).reshape(-1)
