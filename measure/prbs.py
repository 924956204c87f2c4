import numpy


def prbs7(count, seed=0x7F):
    """PRBS7, x^7 + x^6 + 1 in Fibonacci form: b[n] = b[n-6] xor b[n-7], period 127."""
    if count < 0:
        raise ValueError(f"count {count} is negative")
    state = seed & 0x7F
    if state == 0 or state != seed:
        raise ValueError(f"seed {seed:#x} is not a nonzero 7-bit state")
    bits = numpy.empty(count, dtype=numpy.uint8)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def align(received, sent):
    """Offset of received within sent with the fewest bit errors, and that error count."""
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    if received.size == 0:
        raise ValueError("received stream is empty")
    if received.size > sent.size:
        raise ValueError(f"received {received.size} bits, longer than the {sent.size} sent")
    # errors = ones(r) + ones(s window) - 2 agreements on ones, for every offset at once
    window_ones = numpy.convolve(sent, numpy.ones(received.size, dtype=numpy.int64), "valid")
    agreements = numpy.correlate(sent, received, "valid")
    errors = received.sum() + window_ones - 2 * agreements
    offset = int(numpy.argmin(errors))
    best = int(errors[offset])
    if 4 * best > received.size:
        raise ValueError(f"no lock: best offset {offset} still has {best} of {received.size} bits wrong")
    return offset, best


def _bits(stream, name):
    stream = numpy.asarray(stream)
    if stream.ndim != 1 or numpy.any((stream != 0) & (stream != 1)):
        raise ValueError(f"{name} is not a one-dimensional stream of 0 and 1")
    return stream.astype(numpy.int64)
