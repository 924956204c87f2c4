Clock path and its skew against the data eye
============================================

Design
------

The forwarded 5 GHz clock enters at ckp and ckn through the same pad, termination and coupling cells as the
data. clk_rx has two degenerated CML stages on the shared tail bias vbn. Each stage puts an RC lead in its
emitter degeneration, with the zero near 1.1 to 1.3 GHz and the pole near 20 GHz, and the second stage drives
both 5 GHz clk_buf instances. One clk_buf drives the slicer clock inputs (ck5) and the other the DFE muxes and
the deserialiser's first rank (ckd). Both buffers run at stage=1.

The bench centres the clock on the data eye at the pins, so the clock path must match the data path's delay
from the pins to the slicer input. The leads cancel the delay that the two clk_rx stages and clk_buf add over
the ctle. The clock path uses the ctle's resistor and capacitor kinds (rppd and cap_cmim) and its tail bias, so
both paths move in the same direction over corners, but not by the same amount. The skew is the sampling
instant less the centre of the eye's span at the slicer input, positive when late. The lane's timing budget
allows 10 ps at every corner.

Bench
-----

benches/clk_path.py (``make clk_path``, schematic) holds the lane's own pads, termination, coupling, CTLE with
its five slicers, DACs and DFE muxes, bias, clk_rx and both 5 GHz clk_buf, each clock block on its own vcc
branch, with the deserialiser's first rank on ckd. It first runs the model bench's block decks and the logic's
training at the corner, as the lane bench does, and takes from them the boost, the trained codes, the
neighbour's worst alignment, the data slicers' thresholds and the preamp delay read on slicer em with its clock
held. The lane bench's centring run then places the clock on the data at the pins. PRBS7 passes the channel
with the neighbour active, and 254 bits are read after 64 bits of settling at a 2 ps maximum step.

Each bit is sampled where the lane bench samples it, at the clock crossing at the slicer clock inputs less the
held preamp delay. The eye's span is read at the slicers' own thresholds with the lane bench's code (Eye
reading and the preamp delay, section Eye reading), and the skew is the sampling instant less the centre of
that span. The bench prints the model's figure for the same instant beside it (model_sample_ps).

The stop run powers vdd up from zero with the real deserialiser and the same codes. The clock starts at
1.5 ns, holds zero differential behind the same source impedance from 12 ns for 20 ns, and runs again for
6 ns. clk_word's rising edges are counted over the 8 ns before the stop, from 2 ns after the last clock edge
to the restart, and from 2 ns after the restart to the end. In this run the npn13G2 have no self-heating node,
because from vdd at zero the first Newton step turned that node to NaN at tt and neither gmin nor source
stepping recovered.

Results
-------

Each run is ``signoff sim benches/design.toml clk_path --corner C --out DIR`` on the schematic, with 254 bits
read. The eye's ends are in UI from the sampling instant, and the delay is that from the clock pins to the
slicer clock inputs.

.. list-table:: Skew at the lane's sampling instant
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - cold
     - fast
   * - Commit
     - 2170091
     - 0621061
     - 0621061
     - 8f39c5d
   * - Boost, trained thresholds (DAC steps)
     - 3, ±10
     - 1, ±10
     - 0, ±12
     - 4, ±11
   * - Held preamp delay (ps)
     - 4.16
     - 5.63
     - 4.70
     - 2.88
   * - Clock delay, pins to ck5 (ps)
     - -29.6
     - -11.6
     - -21.3
     - -45.8
   * - Skew (ps)
     - -7.8
     - -1.1
     - -5.9
     - -16.8
   * - Model's figure for the same instant (ps)
     - -7.0
     - +1.4
     - -4.2
     - -16.3
   * - Eye ends (UI)
     - -0.367, +0.522
     - -0.422, +0.443
     - -0.371, +0.488
     - -0.269, +0.605
   * - Eye width (UI), height (mVppd)
     - 0.889, 103.8
     - 0.865, 109.9
     - 0.859, 129.3
     - 0.874, 85.7
   * - Swing at the slicer clock inputs (mVppd)
     - 586
     - 547
     - 626
     - 596
   * - clk_word in the 20 ns stop
     - not read
     - 3 edges (311.1 MHz) before, none in, 2 after
     - not read
     - not run

At slow clk_word runs at 311.1 MHz before the stop, shows no edge from 2 ns after the clock's last edge to its
restart, and runs again after it, so it stops with the forwarded clock, as it did at tt and fast with attempt 1
at commit 87dd3cd. At cold the stop run reached its end, but ckd carried less than 1 uVppd in the 8 ns before
the stop and 516 mVppd only after the restart, so clk_word never ran and the run says nothing of the stop. The
cause was not separated, because the deck saves neither vbn nor the clock receiver's nodes, and the bench now
fails in that case. At tt the stop deck's operating point failed at 2170091 (the NaN above), and the stop was
not run again at tt. At fast the run was ended after its skew part, and the stop was not run.

Where the spread sits
---------------------

The stage delays below come from a 9 ns cut of the clock path bench's skew deck for the first attempt, each
corner with its own held operating point, read from 5 to 8.8 ns (19 clock periods). Each figure is the mean
delay between matching clock crossings of a stage's input and output. The data path's figure is the median
delay of matching data crossings from the pins to the slicer input. A negative delay is a lead.

.. list-table:: Stage delays of the first attempt, ps
   :header-rows: 1

   * - Corner
     - clk_rx stage 1
     - clk_rx stage 2
     - clk_buf
     - Clock path
     - Data path
   * - slow
     - -13.5
     - -21.8
     - 29.9
     - -5.4
     - -13.4
   * - tt
     - -16.2
     - -35.0
     - 26.8
     - -24.5
     - -17.7
   * - cold
     - -15.2
     - -28.3
     - 29.1
     - -14.3
     - -15.7
   * - fast
     - -17.5
     - -44.2
     - 19.9
     - -41.9
     - -21.2

From slow to fast the clock path gains 36.5 ps and the data path 7.8 ps. The second clk_rx stage holds 22.4
ps of that, clk_buf 10.0 ps and the first stage 4.0 ps. Process moves it most. Cold and fast share the
temperature, and the second stage gains 15.9 ps between them while the data path gains 5.5 ps. The fast
corner lowers every rppd by 10 % and every cap_cmim and wire load by 10 %, so each RC falls by about 19 %. The
second stage's zero lies far below 5 GHz, where its lead hardly changes with RC, so nothing in the clock
path offsets its stages' faster edges. Replacing the degeneration rppd with rhigh, whose corner and
temperature shifts are larger, moved cold 2 to 4 ps earlier and fast by less than 1 ps in the same cut.

Attempts
--------

Every skew below comes from ``signoff sim CONFIG clk_path_skew --corner C --out DIR``, attempt 1 at commit
87dd3cd and attempts 2 and 3 with their clk_rx changes on the same bench, which ran ``python3 benches/clk_path.py --part skew`` with boost 2 and h1 at 7 DAC steps,
254 PRBS7 bits read after 150 settling bits and a 2 ps maximum step. That bench took the preamp delay of the
monitor slicer with its clock running and the centre of the eye's span at the best threshold for each offset,
so its figures are not those of the lane's sampling instant. The vcc current is that of clk_rx and both 5 GHz buffers at tt. The clock stop part of the
bench was not run for attempts 2 and 3.

.. list-table:: Skew, ps (positive is late)
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - slow
     - cold
     - fast
     - vcc current at tt, mA
   * - 1 (commit 87dd3cd)
     - lead ratios 16 and 20, 5 GHz buffers at stage=1
     - -2.9
     - 7.7
     - 4.9
     - -12.7
     - 2.384 + 3.259
   * - 2
     - second stage's degeneration from 1.5 kohm and 94 fF to 1.25 kohm and 113 fF, same zero, ratio 17
     - -0.2
     - 10.0
     - 7.6
     - -11.0
     - 2.385 + 3.260
   * - 3
     - from attempt 1, second stage's degeneration on rhigh at 0.75 kohm and 86 fF (zero at 2.5 GHz, ratio 10), first stage's at 3.2 kohm and 39 fF (same zero, ratio 30)
     - -0.3
     - 7.5
     - 3.2
     - -7.4
     - 2.383 + 3.256

Attempt 2 moves every corner about 2 ps later and splits the spread between fast and slow, but slow sits at
9.98 ps and the spread over corners is still 21 ps. Its second stage is 1.25 kohm and 113 fF (rppd, cap_cmim),
against attempt 1's 1.5 kohm and 94 fF. It is not in ``circuits/clk_rx.sp``, because a typical hand run of the lane bench
with it and with new starting guesses stopped in the deserialiser's settling, and the lane has not run
with it alone. Main holds attempt 1.

Attempt 3 moves the second stage's zero up to 2.5 GHz, where the lead grows with RC. By its model's sheet
resistance and temperature coefficient the rhigh resistor falls by about 17 % at fast and rises by about 38 %
at cold, so the lead now shrinks at fast and grows at slow and
cold, against the stages' own speed. The first stage's higher ratio restores the lead lost at tt. It brings
every corner within 10 ps and cuts the spread to 14.9 ps at no more vcc current, but the swing at the slicer
clock inputs falls from 601 to 464 mVppd at tt (419 at slow, 483 at fast), because halving the first stage's
capacitor doubled its degeneration's impedance at 5 GHz and so about halved that stage's gain. It is therefore
not kept, and limiting from 100 mVppd was not run for it.

.. list-table:: Swing at the slicer clock inputs, mVppd
   :header-rows: 1

   * - Attempt
     - tt
     - slow
     - cold
     - fast
   * - 1
     - 584
     -
     -
     -
   * - 2
     - 601
     - 561
     - 632
     - 612
   * - 3
     - 464
     - 419
     - 542
     - 483

Open
----

At the lane's sampling instant and with the eye read at the slicers' thresholds, the skew is -7.8 ps at tt,
-1.1 ps at slow and -5.9 ps at cold, within 10 ps, and fast misses by 6.8 ps at -16.8 ps, in line with the
model's -16.3 ps. With the earlier reading of commit 87dd3cd, attempt 1, which main holds, missed at fast by
2.7 ps, and attempt 2 by 1.0 ps with slow at its edge. The spread lies in the second
clk_rx stage and clk_buf, whose delays scale with process RC while the lead in front of them does not. A lead
zero near 2.5 GHz on rhigh closes the skew, as attempt 3 shows, and what remains is to find the lead that
attempt 3 took from the first stage's ratio without halving that stage's 5 GHz gain, within the first attempt's
vcc current. The clock stop has a reading at slow only on this revision, and the cold run's clock path
carried no clock before the stop.
