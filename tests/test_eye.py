import math

import numpy
import pytest

from measure.eye import (conditioned_eye, conditioned_height, pooled_height, pooled_span, sampling_skew,
                         threshold_span)
from measure.prbs import prbs7

UI = 100e-12
A = 0.060
H1 = 0.016


def lane(main, h1, gain=0.0, bits=400, ui=UI):
    """y[k] = (A + gain s[k-1]) s[k] + h1 s[k-1], linear between bit centres."""
    decisions = prbs7(bits)
    s = 2.0 * decisions - 1
    previous = numpy.r_[-1.0, s[:-1]]
    level = (main + gain * previous) * s + h1 * previous
    centres = (numpy.arange(bits) + 0.5) * ui
    time = numpy.arange(20 * bits + 1) * ui / 20
    return time, numpy.interp(time, centres, level), centres, decisions


def slicers(h1_mv, even_offset_mv=0.0, odd_offset_mv=0.0):
    return {"ep": h1_mv + even_offset_mv, "em": -h1_mv + even_offset_mv,
            "op": h1_mv + odd_offset_mv, "om": -h1_mv + odd_offset_mv}


def parity(count):
    return numpy.arange(count) % 2 == 0


def test_height_closed_form():
    time, signal, centres, decisions = lane(A, H1)
    # halves both 2A; unconditioned or d[k-2] would give 2A - 2H1
    eye = conditioned_height(time, signal, centres[1:-1], decisions[1:-1], UI)
    assert eye["height_mv"] == pytest.approx(120.0)
    assert eye["height_ones_prev1"] == pytest.approx(76.0)
    assert eye["height_zeros_prev0"] == pytest.approx(-76.0)


def test_width_at_the_slicers_offset():
    time, signal, centres, decisions = lane(A, H1)
    chosen = slice(10, -10)
    # the best threshold for each offset keeps both halves open from -0.5 to +0.5 UI
    for shift in (-0.5, 0.5):
        assert conditioned_height(time, signal, centres[chosen] + shift * UI, decisions[chosen], UI)["height_mv"] > 0

    # a 6 mV offset on every slicer closes a one after a one at 0.5 - 6 / 2A UI late, and a one after a zero
    # as early
    eye = threshold_span(time, signal, centres[chosen], decisions[chosen], UI, slicers(16.0, 6.0, 6.0),
                         parity(400)[chosen])
    assert eye["right_ui"] == pytest.approx(0.45, abs=0.003)
    assert eye["left_ui"] == pytest.approx(-0.45, abs=0.003)
    assert eye["width_ui"] == pytest.approx(0.90, abs=0.005)


def test_width_at_exact_thresholds():
    # at +-h1 the pattern 1-then-0 after a one crosses +h1 exactly on the boundary
    time, signal, centres, decisions = lane(A, H1)
    eye = threshold_span(time, signal, centres[10:-10], decisions[10:-10], UI, slicers(16.0), parity(400)[10:-10])
    assert eye["left_ui"] == pytest.approx(-0.5, abs=0.003)
    assert eye["right_ui"] == pytest.approx(0.5, abs=0.003)


def test_swapped_h1_sign_is_caught():
    time, signal, centres, decisions = lane(A, H1)
    chosen = slice(10, -10)
    swapped = {"ep": -16.0 + 6.0, "em": 16.0 + 6.0, "op": -16.0 + 6.0, "om": 16.0 + 6.0}
    eye = threshold_span(time, signal, centres[chosen], decisions[chosen], UI, swapped, parity(400)[chosen])
    # a one after a zero against +h1: 60 - 32 - 6 mV of margin, gone (A - 2 h1 - 6) / 2A UI early
    assert eye["left_ui"] == pytest.approx(-22 / 120, abs=0.003)
    assert eye["width_ui"] != pytest.approx(0.90, abs=0.05)


@pytest.mark.parametrize("even_first", [True, False])
def test_thresholds_follow_the_phase(even_first):
    time, signal, centres, decisions = lane(A, H1)
    chosen = slice(10, -10)
    even = parity(400)[chosen]
    # odd bits sampled 0.1 UI late, the even slicers 6 mV high
    samples = centres[chosen] + numpy.where(even, 0.0, 0.1) * UI
    thresholds = slicers(16.0, 6.0, 0.0) if even_first else slicers(16.0, 0.0, 6.0)
    eye = threshold_span(time, signal, samples, decisions[chosen], UI, thresholds, even)
    if even_first:
        # even bits close at -0.45 and +0.45, odd bits at -0.6 and +0.4
        assert (eye["left_ui"], eye["right_ui"]) == (pytest.approx(-0.45, abs=0.003), pytest.approx(0.40, abs=0.003))
    else:
        # even bits close at -0.5 and +0.5, odd bits at -0.55 and +0.35
        assert (eye["left_ui"], eye["right_ui"]) == (pytest.approx(-0.50, abs=0.003), pytest.approx(0.35, abs=0.003))


@pytest.mark.parametrize("shift, end", [(0.8, "left"), (-0.8, "right")])
def test_span_reaching_a_scan_end_raises(shift, end):
    # bits three UI long stay open 1.5 UI either side of their centre
    time, signal, centres, decisions = lane(A, H1, ui=3 * UI)
    chosen = slice(10, -10)
    with pytest.raises(ValueError, match="end of the scan") as raised:
        threshold_span(time, signal, centres[chosen] + shift * UI, decisions[chosen], UI, slicers(16.0),
                       parity(400)[chosen])
    assert ("-1.00" if end == "left" else "+1.00") in str(raised.value)


def test_closed_eye_reported_as_is():
    time, signal, centres, decisions = lane(A, H1, gain=-0.07)
    eye = conditioned_eye(time, signal, centres[1:-1], decisions[1:-1], UI, slicers(16.0), parity(400)[1:-1])
    assert eye["height_mv"] == pytest.approx(-20.0)
    assert eye["width_ui"] == 0.0
    assert math.isnan(eye["left_ui"]) and math.isnan(eye["right_ui"])


def test_eye_joins_height_and_width():
    time, signal, centres, decisions = lane(A, H1)
    eye = conditioned_eye(time, signal, centres[10:-10], decisions[10:-10], UI, slicers(16.0, 6.0, 6.0),
                          parity(400)[10:-10])
    assert eye["height_mv"] == pytest.approx(120.0)
    assert eye["width_ui"] == pytest.approx(0.90, abs=0.005)


@pytest.mark.parametrize("gain, smaller", [(0.01, "height_prev0_mv"), (-0.01, "height_prev1_mv")])
def test_smaller_half_taken(gain, smaller):
    time, signal, centres, decisions = lane(A, H1, gain)
    eye = conditioned_height(time, signal, centres[1:-1], decisions[1:-1], UI)
    assert eye[smaller] == pytest.approx(100.0)
    assert eye["height_mv"] == pytest.approx(100.0)
    assert max(eye["height_prev0_mv"], eye["height_prev1_mv"]) == pytest.approx(140.0)


def test_bad_input_raises():
    time, signal, centres, decisions = lane(A, H1)
    chosen = slice(10, -10)
    even = parity(400)[chosen]
    good = slicers(16.0)

    def span(*, time=time, signal=signal, samples=centres[chosen], bits=decisions[chosen], thresholds=good,
             even=even):
        return threshold_span(time, signal, samples, bits, UI, thresholds, even)

    span()
    garbled = signal.copy()
    garbled[1000] = numpy.nan
    late = centres[chosen].copy()
    late[5] = numpy.nan
    cases = [
        dict(signal=garbled),
        dict(time=time[:-1]),
        dict(samples=late),
        dict(samples=centres[chosen][:-1]),
        dict(bits=decisions[chosen] * 2),
        dict(even=even[:-1]),
        dict(even=even.astype(int)),
        dict(thresholds=None),
        dict(thresholds={"ep": 16.0, "em": -16.0, "op": 16.0}),
        dict(thresholds={**good, "om": math.nan}),
        dict(samples=[], bits=[]),
        # the scan of -1 to +1 UI leaves the waveform
        dict(samples=centres[:-1], bits=decisions[:-1], even=parity(399)),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            span(**case)
    with pytest.raises(ValueError):
        conditioned_height(time, garbled, centres[chosen], decisions[chosen], UI)


def test_missing_pattern_raises():
    # 1010 has no one after a one and no zero after a zero
    bits = numpy.arange(200) % 2
    time = numpy.arange(4001) * UI / 20
    centres = (numpy.arange(200) + 0.5) * UI
    signal = numpy.interp(time, centres, 0.06 * (2.0 * bits - 1))
    for measure in (lambda: conditioned_height(time, signal, centres[10:-10], bits[10:-10], UI),
                    lambda: threshold_span(time, signal, centres[10:-10], bits[10:-10], UI, slicers(16.0),
                                           parity(200)[10:-10])):
        with pytest.raises(ValueError, match="no bit of pattern"):
            measure()


@pytest.mark.parametrize("left, right, skew", [(-0.3, 0.5, -10e-12), (-0.5, 0.3, 10e-12), (-0.45, 0.45, 0.0)])
def test_skew_from_span_ends(left, right, skew):
    assert sampling_skew({"left_ui": left, "right_ui": right, "width_ui": right - left}, UI) == \
        pytest.approx(skew, abs=1e-15)


@pytest.mark.parametrize("shift", [0.12, -0.07])
def test_skew_follows_the_sampling_instant(shift):
    # a late sample reads late against the span's centre, by exactly its shift
    time, signal, centres, decisions = lane(A, H1)
    chosen = slice(10, -10)
    span = threshold_span(time, signal, centres[chosen] + shift * UI, decisions[chosen], UI,
                          slicers(16.0, 6.0, 6.0), parity(400)[chosen])
    assert sampling_skew(span, UI) == pytest.approx(shift * UI, abs=0.3e-12)


def test_skew_without_an_open_span_raises():
    for span in [{"width_ui": 0.0, "left_ui": math.nan, "right_ui": math.nan},
                 {"left_ui": 0.4, "right_ui": -0.4},
                 {"left_ui": 0.1, "right_ui": 0.4},
                 {"left_ui": -0.4},
                 {"left_ui": "early", "right_ui": 0.4},
                 None]:
        with pytest.raises(ValueError):
            sampling_skew(span, UI)
    with pytest.raises(ValueError):
        sampling_skew({"left_ui": -0.4, "right_ui": 0.4}, 0.0)


def run_of(main, shift=0.0, late=0.0, chosen=slice(10, -10)):
    """One run's waveform for pooling: main cursor in V, every level moved by shift, sampled late UI."""
    time, signal, centres, decisions = lane(main, H1)
    return time, signal + shift, centres[chosen] + late * UI, decisions[chosen]


@pytest.mark.parametrize("mains", [(A, 0.050), (0.050, A)])
def test_pooled_height_is_the_worse_run(mains):
    runs = [run_of(main) for main in mains]
    eye = pooled_height(runs, UI)
    # 2A of each run: 120 and 100 mV
    assert eye["height_mv"] == pytest.approx(100.0)
    assert eye["bits"] == 2 * (400 - 20 - 1)
    assert conditioned_height(*runs[0], UI)["height_mv"] == pytest.approx(2e3 * mains[0])


@pytest.mark.parametrize("shifts", [(0.010, -0.010), (-0.010, 0.010)])
def test_pooled_height_takes_the_edges_over_all_runs(shifts):
    # each run alone is 120 mV open, but the lowest one of one run and the highest zero of the other leave 100
    runs = [run_of(A, shift) for shift in shifts]
    for run in runs:
        assert conditioned_height(*run, UI)["height_mv"] == pytest.approx(120.0)
    assert pooled_height(runs, UI)["height_mv"] == pytest.approx(100.0)


@pytest.mark.parametrize("lates", [(0.0, 0.1), (0.1, 0.0)])
def test_pooled_span_holds_for_every_run(lates):
    runs = [(*run_of(A, late=late), parity(400)[10:-10]) for late in lates]
    alone = [threshold_span(*run[:4], UI, slicers(16.0, 6.0, 6.0), run[4]) for run in runs]
    # on time -0.45 to +0.45 UI, 0.1 UI late -0.55 to +0.35 UI
    assert sorted(span["right_ui"] for span in alone) == [pytest.approx(0.35, abs=0.003),
                                                         pytest.approx(0.45, abs=0.003)]
    span = pooled_span(runs, UI, slicers(16.0, 6.0, 6.0))
    assert span["left_ui"] == pytest.approx(-0.45, abs=0.003)
    assert span["right_ui"] == pytest.approx(0.35, abs=0.003)
    assert span["width_ui"] == pytest.approx(0.80, abs=0.005)


def test_pooled_bad_input_raises():
    good = run_of(A)
    garbled = (good[0], numpy.where(good[0] > 5e-9, numpy.nan, good[1]), good[2], good[3])
    for runs in [[], [good[:3]], [good, garbled], [good, (good[0], good[1], good[2][:-1], good[3])]]:
        with pytest.raises(ValueError):
            pooled_height(runs, UI)
    even = parity(400)[10:-10]
    for runs in [[], [good], [(*good, even), (*good, even[:-1])], [(*good, even), (*good, even.astype(int))]]:
        with pytest.raises(ValueError):
            pooled_span(runs, UI, slicers(16.0))
