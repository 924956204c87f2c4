Eye reading and the preamp delay
================================

Eye reading
-----------

The lane bench and the model read the eye with the same code (measure/eye.py) on the slicer input, the
differential output of the ctle. Each bit is sampled at the clock crossing at the slicer clock inputs less the
preamp delay, because the master latch holds the input that its preamp delivered one preamp delay earlier. The
lane bench takes the crossings from its own transient and the delay from the model bench's block decks, which
it runs at its own corner before the lane. The model places its instants by the clock delay and the preamp
delay of the same decks.

The height is the DFE-conditioned height. The samples are split by the previous bit, each half gives its lowest
one less its highest zero, and the smaller half is the height.

The width is read at the data slicers' own thresholds. Each threshold is the slicer's trained code times the
DAC step plus that slicer's own offset, both from the model bench's DC sweep at the corner. A bit after a one is
read against the +h1 slicer of its phase (ep for even bits, op for odd bits) and a bit after a zero against the
-h1 slicer (em or om). In the lane the even slicers are those that sample on the rising crossing of ck5p less
ck5n. The sampling offset is scanned from -1 to +1 UI in 0.01 UI steps, and the width is the span around offset
0 over which every one stays above its threshold and every zero below it, with its ends interpolated to the zero
of the smallest margin. A span that reaches either end of the scan raises, so the bench fails rather than
report the scan's width. An eye that is closed at the sampling instant reads 0 UI and has no ends. Both
benches print the ends as eye_left_ui and eye_right_ui, in UI from the sampling instant.

The earlier reading took the best threshold at each offset over -0.5 to +0.5 UI. In the linear test signal of
tests/test_eye.py (main cursor 60 mV, h1 16 mV, every slicer 6 mV high) that reading stays open over the whole
scan, while the slicers' own thresholds close at -0.45 and +0.45 UI.

Preamp delay
------------

The preamp delay is read in the model bench's slicer_clock deck on slicer em, whose clock inputs are held at
the static levels of the front-end .ac deck (vcc - 1.15 V and vcc - 0.85 V), so that its master tracks
throughout and no kickback from the latch reaches the preamp output. The delay is the mean of the crossing
delays from the slicer input to em's preamp output (its trim nodes) over 16 bits of 1010, both edges. A delay
that is not positive fails the bench.

The hand figure is about 370 ohm of preamp load on about 25 fF, a 9.3 ps time constant, which delays the
pattern's 5 GHz fundamental by 9.0 ps.

At tt the held slicer reads 4.15 ps on rising and 4.16 ps on falling crossings (4.16 ps together), where the
same deck with em clocked read 3.50 and 0.53 ps (2.02 ps together, the figure of the sign-off run at 7e65156).
The front-end .ac deck at tt (boost 2, every slicer's clock static with its master tracking), with the preamp
output of one slicer written out, gives a phase delay of 4.29 ps at 5 GHz and a group delay of 4.6 ps at
1 GHz and 3.7 ps at 5 GHz, so the held crossing and the small-signal transfer agree within 0.15 ps. Both are
about half the hand figure. These runs are ngspice runs of the schematic decks in a scratch folder, not a
bench of the repository.

The two parts were then separated in a scratch .ac deck at tt (commit 0237e33): the bias block, one slicer with
its DAC at code 0, the clock static with the master tracking, and the input at the CTLE's output common mode of
1.407 V. From the slicer input to the preamp output it gives a gain of 1.19 at 10 MHz and 1.18 at 5 GHz, with a
phase delay of 4.28 ps at 5 GHz. A differential current into the preamp output with the input held gives the
load itself, 390 ohm and 23.4 fF a side at 5 GHz, a time constant of 9.1 ps, as the hand figure has it. The load
therefore lags the 5 GHz fundamental by 8.9 ps, and the input pair's transconductance leads it by 4.6 ps: the
capacitance on the pair's emitters, across its degeneration resistor, puts a zero near the load's pole and
keeps the gain flat to 5 GHz. The hand figure left that zero out, and the measured delay stands.

Holding em's clock takes one slicer's clock inputs off ck5, which moves the deck's clock delay from -29.91 ps
to -31.49 ps at tt, so the model samples 1.6 ps earlier than it would with all five slicers on the clock. A
sixth slicer on ck5 with its data inputs at the data's common mode, a held replica beside a clocked em, and
10 fF on each ck5 line in place of em's clock inputs were each tried at tt, and each stopped the deck's
operating point, because the npn13G2 self-heating node turned to NaN. The first was run with and without the
bias guesses, the other two with them only. After the slicer's neutralisation fix (0237e33), a clocked replica
of em on ck5, its data inputs on a source at the slicer input's common mode and its DAC at code 0 and then +2,
stopped the operating point again at tt (NaN, then gmin stepping, source stepping and ngspice's transient start
all failed).

Results
-------

The model figures come from ``signoff sim signoff/lane.toml model --corner C`` at each corner, from the
schematic. The eye figures are at the neighbour's worst alignment, and the ends are in UI from the sampling
instant.

.. list-table:: Model bench
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - cold
     - fast
   * - Preamp delay, em held (ps)
     - 4.16
     - 5.63
     - 4.70
     - 2.88
   * - Preamp delay, em clocked, sign-off run at 7e65156 (ps)
     - 2.02
     - 4.83
     - 3.79
     - -0.37
   * - Clock delay from the pins to ck5, rising (ps)
     - -31.49
     - -13.19
     - -23.25
     - -47.22
   * - Boost, trained thresholds (DAC steps)
     - 3, ±10
     - 1, ±10
     - 0, ±12
     - 4, ±11
   * - Eye height (mVppd)
     - 104.4
     - 109.6
     - 130.1
     - 86.3
   * - Eye width (UI)
     - 0.885
     - 0.871
     - 0.845
     - 0.864
   * - Eye ends (UI)
     - -0.371, +0.514
     - -0.456, +0.414
     - -0.381, +0.463
     - -0.270, +0.595
   * - Sampling instant less the span's centre (ps)
     - -7.1
     - +2.1
     - -4.1
     - -16.3

The lane bench ran with ``signoff sim signoff/lane.toml lane --corner C`` at slow (5 ps step) and fast
(10 ps step), 1024 compared bits after 64 settling bits each, with the codes that the logic trained on the
model at that corner.

.. list-table:: Lane bench
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Errors in the compared bits
     - 0 in 1024
     - 0 in 1024
   * - Eye height (mVppd)
     - 107.7
     - 86.8
   * - Eye width (UI)
     - 0.859
     - 0.867
   * - Eye ends (UI)
     - -0.417, +0.442
     - -0.285, +0.582
   * - Preamp delay taken off the clock crossing (ps)
     - 5.63
     - 2.88
   * - Model eye height, and its difference from the lane's
     - 109.6 mVppd, 1.8 %
     - 86.3 mVppd, 0.6 %

The eye_width row asks for at least 0.35 UI, which both lane runs meet. At fast the sampling instant sits
0.15 UI before the centre of the span, in line with the clock path's lead at that corner. The lane was not run
at tt and cold with this reading.
