Lane start-up, simulation step and deserialiser timing
=======================================================

Start-up
--------

The lane bench (``benches/lane.py``) starts the transistor lane from its settled operating point. ngspice does
not solve the whole lane's operating point, so the bench builds it from two parts. The front end is solved by
an operating point with the ideal deserialiser of ``benches/behav/deser_behav.sp`` in place of the real one,
which holds the bias block, the coupling capacitors and every front-end node at their DC levels. The
deserialiser is then run alone for 25 ns with its inputs and vbn at the front end's levels. Each input pair
carries a static offset of 150 mV so that no CML or CMOS latch settles balanced, and one node of each CML
divider is set for its operating point, which converges with vdd at zero before vdd ramps up. Every lane node
is then held at these levels by ``.ic`` for the lane's operating point, so the transient starts with both
supplies at their full value and no power-up. The sources hold zero differential until the clock starts at 1.5
ns and the data at 2 ns, and rst_n rises at 2 ns.

The earlier bench powered vdd up in the first nanosecond from an operating point with vdd at zero, and that
operating point failed at slow. The bias block is also slow to start. Its PMOS mirror's gate node pg carries
about 5 pF of gate, by the devices' area, on a 50 uA diode, and in a power-up run from zero supplies at tt vbn
had reached only 0.42 V of its settled 0.515 V after 80 ns. A lane run that powers up inside its own transient
therefore compares bits while the tail currents still move.

The runs below used ``python3 benches/lane.py --bits N --max-step S`` with the header and netlist of ``signoff
sim`` at each corner, the default codes (boost 2, h1 7, trim 0) and the aggressor 64 bits ahead and 0.4 UI
late. Every figure is from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - Bits
     - Result
     - Eye
     - Energy
     - SOA warnings
     - Coupling drift
   * - tt
     - 2 ps
     - 200
     - no error
     - 95.63 mVppd, 0.83 UI
     - 10.92 pJ/bit
     - 0
     - 0.23 mV
   * - tt
     - 5 ps
     - 200
     - no error
     - 96.05 mVppd, 0.83 UI
     - 10.92 pJ/bit
     - 0
     - 0.23 mV
   * - slow
     - 5 ps
     - 120
     - no error
     - 82.67 mVppd, 0.77 UI
     - 9.88 pJ/bit
     - 0
     - 0.27 mV
   * - fast
     - 5 ps
     - 120
     - no error
     - 93.54 mVppd, 0.87 UI
     - 12.17 pJ/bit
     - 0
     - 0.23 mV
   * - slow
     - 2 ps
     - 100
     - no error
     - 85.39 mVppd, 0.77 UI
     - 9.88 pJ/bit
     - 0
     - 0.27 mV
   * - fast
     - 2 ps
     - 100
     - no error
     - 106.0 mVppd, 0.88 UI
     - 12.17 pJ/bit
     - 0
     - 0.23 mV
   * - cold
     - 5 ps
     - 120
     - no error
     - 102.8 mVppd, 0.79 UI
     - 9.53 pJ/bit
     - 0
     - 0.19 mV

At tt the transient stopped with "timestep too small" at 2.38 ns with a 10 ps step and at 0.14 ns with a 20 ps
step, and with a 20 ps step it stopped at 0.16 ns at slow and at 0.23 ns at fast. Each stop follows ngspice's
message that the temperature limiting function received NaN, so an npn13G2 self-heating node has gone to NaN
in a Newton step. The instance that ngspice names in the stop is only the first npn13G2 that it checks. It
moved from ``xc2ck.xq2`` to ``xs1m_e3.xq6`` when the cml2cmos devices had self-heating switched off in a copy
of the deck. With ``selft=0`` on every npn13G2 the 20 ps deck reached 3.4 ns without a stop and was not run
further, while switching it off in one group of blocks (cml2cmos, clk_buf, cml_latch, or the front end) did
not remove the stop. The same stop came with Sparse in place of KLU, with Gear integration and with 100
iterations a time point. The cause is not removed, and the lane bench keeps a 5 ps step.

The vcc current read word by word from 3 ns to 48 ns moved from 39.84 to 39.70 mA at slow and from 44.44 to
44.22 mA at fast. The vdd current follows the data pattern, with one low word in four, and its mean over four
words (one PRBS7 period to a bit) is steady. The bench now fails if either supply's mean moves by more than 1
% between the first and the last tenth of the compared bits, each tenth rounded to whole four-word periods.
The check needs at least 256 compared bits, so the short runs above print it as not measured. In the
1024-bit sign-off run at tt at commit 7ec82e0 the two supplies moved by -0.16 % and +0.16 %.

Bias power-up
~~~~~~~~~~~~~

The lane bench starts from the operating point, so the bias block's start-up branch is driven only by
``benches/bias_start.sp``. It ramps vcc and vdd from zero to the corner's values in 100 ns with iref present
from the start, loads vbn with 60 tail units, vcm with the four latch bias resistors and vcas with ten cascode
bases, and runs 800 ns. It prints the last time at which vbn lies outside 1 % of its final value
(``settle_ns``, from the start of the ramp), the final vbn and its difference from an operating point of the
same circuit at full supply (``vbn_error_pct``). The row bias_start_settle allows 115 ns, which is the ramp and
the 150 bits that the plan gives the lane to settle before its first compared bit. The row bias_start_vbn
allows 1 %, the band of the settling time and of the lane bench's supply-current check. Both rows are in
``signoff/lane.toml``. The figures below come from ``signoff sim signoff/lane.toml bias_start --corner C`` on
the schematic at commit ac39950.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns
     - Final vbn
     - Against the operating point
   * - tt
     - 95.5 ns
     - 0.5151 V
     - +0.000002 %
   * - slow
     - 112.3 ns
     - 0.5672 V
     - -0.00007 %
   * - cold
     - 98.0 ns
     - 0.5572 V
     - +0.00005 %
   * - fast
     - 84.5 ns
     - 0.4679 V
     - +0.0001 %

vbn follows the ramp and comes within 1 % of its final value before the ramp ends at tt, cold and fast, and
12.3 ns after it at slow, which leaves 2.7 ns to the limit. At every corner the power-up ends on the operating
point's level, so no second state was met. The reference operating point at full supply still prints the NaN
message of the thermal node and recovers by gmin stepping, because the deck solves the thermal node, and its
vbn matches the end of the power-up to the figures above.


Held temperatures at the start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start below was built a second time (commits 7dafd5c to edde61c) and backed out at 41ec0a6, because it made
the model bench dearer and every operating point still needed gmin stepping. The benches on main solve the
thermal node in their operating points and keep their retries (signoff/pending, model-deck-start).

In that start every operating point of the model bench's block decks and of the lane bench ran with each npn13G2
held at its settled temperature, so ngspice never solved the kit's thermal node there. With the node solved, ngspice's first
Newton steps from zero can turn it to NaN through the bias block's vcas loop ("temperature limiting function
received NaN"), and gmin or source stepping then recovers or fails by chance. The slicer_clock deck's failure on
a changed channel followed that message.

``benches/thermal.py`` runs each deck's operating point twice without the thermal node (``selft=0`` on every
npn13G2 instance line). The first pass holds every device at the ambient. The second raises each device line
(``dtemp``) by the mean over its instances of the device's power, which ngspice reports as the VBIC device's
``p``, times the kit's rth for its Nx (3260 K/W times (4/Nx)^0.9, from the kit's HBT model file). The deck then
runs with the rises of the second pass, operating point and transient alike. In the lane bench the front end's
operating point and the deserialiser's settling each take their own two passes, and the lane holds every device
line at the mean of both. A log that carries the NaN message fails both benches. The deserialiser's settling
keeps one fallback, a second run with every node held by ``.ic`` at the levels of its last power pass.

The second pass and the deck's own run start from a ``.nodeset`` at the levels of the pass before, in place of
the deck's own guesses. It covers the deck's top-level nets and the nodes that the deck's own guesses name, and
leaves out every other node inside a subcircuit and every node at a voltage source's terminal. The start that
was backed out in f4ed711 carried every level of the first pass, and the front end's .ac deck then took 106 to
282 s for each of its nine operating points. ngspice's cost for an iteration grows with the count of nodesets,
and all of them, the boost nodes included, were held again in the operating point of every boost. The runs below
are op-only copies of the front end's deck at tt on the cells of the second pass (held at the first pass's
rises), from ``signoff sim`` at tt, at 31f0efa and edde61c. CPU times are ngspice's analysis time, on cores shared
with other simulations, where two identical runs differed by up to 40 %.

.. list-table::
   :header-rows: 1

   * - Start
     - Nodesets
     - Iterations
     - CPU
   * - deck as on main, thermal node solved (NaN, then gmin stepping)
     - 52
     - 1323
     - 36.9 s
   * - deck's own guesses only
     - 52
     - 2574
     - 44.9 s
   * - every first-pass level but device-internal nodes (the backed-out start)
     - 1452
     - 1571
     - 91.9 s
   * - the same, on the first pass's own cells and temperatures
     - 1452
     - 640
     - 92.5 s
   * - deck's guesses and the first pass's top-level nets (04bf3fb)
     - 106
     - 1519
     - 60.8 s
   * - first-pass levels in place of the deck's guesses (edde61c)
     - 106
     - 1912
     - 39.9 s
   * - the first pass's top-level nets alone, boost 0 and boost 5
     - 72
     - 1912
     - 32.7 s, 34.6 s

Every one of these operating points needed gmin stepping (dynamic, then true), including the one that started
from the converged levels of the same deck at the same temperatures, with 500 iterations allowed before it
(1040 iterations, 285 s). On main the decks' operating points need it as well, after the NaN. Why Newton's
method does not converge from those levels is not found, so the gmin stepping is not removed, only its cost.

The model bench ran with the held start through ``signoff sim signoff/lane.toml model --corner
tt,slow,cold,fast -j 2`` at commit edde61c, with the model command given ``--jobs 1`` in a copy of the
configuration so that the two corners used two cores. No log carried the NaN message, and no deck was rerun. The
figures are from the model, with main's model bench at c6c6dff in parentheses (at tt through ``signoff sim``, at
fast by its ``run`` function on the same header and netlist with one deck at a time). Main was not rerun at slow
and cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye with the aggressor
     - Quiet eye
     - Eye lost to the aggressor
     - Eye width
     - Margin step
     - Boost, codes
     - Preamp delay
   * - tt
     - 104.4 mVppd (104.4)
     - 131.1 mVppd (131.3)
     - 20.41 % (20.43)
     - 0.892 UI (0.894)
     - 2.215 mV (2.21)
     - 3, ±10 (3, ±10)
     - 4.16 ps (4.16)
   * - slow
     - 109.7 mVppd
     - 134.9 mVppd
     - 18.67 %
     - 0.870 UI
     - 2.365 mV
     - 1, ±10
     - 5.63 ps
   * - cold
     - 129.9 mVppd
     - 160.8 mVppd
     - 19.25 %
     - 0.853 UI
     - 2.234 mV
     - 0, ±12
     - 4.71 ps
   * - fast
     - 86.2 mVppd (86.2)
     - 112.7 mVppd (112.8)
     - 23.54 % (23.55)
     - 0.870 UI (0.873)
     - 2.087 mV (2.081)
     - 4, ±11 (4, ±11)
     - 2.89 ps (2.88)

Each deck's time, from the deck's start to the end of its log on cores shared with other simulations, is below
with the second power pass's operating point (ngspice's analysis time) in parentheses. The front end's deck
holds nine operating points. Main's decks at tt took 368 s (frontend_ac), 253 s (slicer_clock) and 154 s
(slicer_sweep), and at fast 315 s, 414 s and 189 s. An op-only copy of main's frontend_ac deck at tt took 36.9 s
for its operating point.

.. list-table::
   :header-rows: 1

   * - Corner
     - frontend_ac, two passes and deck
     - slicer_clock, two passes and deck
     - slicer_sweep, two passes and deck
   * - tt
     - 37 + 42 + 442 s (39.6 s)
     - 31 + 39 + 289 s (38.2 s)
     - 11 + 13 + 135 s (11.9 s)
   * - slow
     - 20 + 32 + 329 s (30.0 s)
     - 29 + 40 + 279 s (38.2 s)
     - 12 + 10 + 128 s (9.8 s)
   * - cold
     - 4 + 13 + 84 s (10.2 s)
     - 9 + 38 + 330 s (36.7 s)
     - 1 + 11 + 155 s (10.2 s)
   * - fast
     - 38 + 58 + 660 s (55.6 s)
     - 32 + 45 + 355 s (43.6 s)
     - 9 + 6 + 131 s (4.8 s)

The held decks took 1039 s against main's 775 s at tt and 1334 s against 918 s at fast, where the front end's deck
took 756 s against 315 s. At cold the first pass of frontend_ac and of slicer_sweep converged without gmin stepping
(0.9 and 0.2 s), but their second passes, which start from the first pass's levels, needed it, and so did each of
the nine operating points of the front end's deck. The start from the pass before therefore costs more than it
saves. A start from the deck's own guesses in every pass, with the levels of the pass before only after a pass
that fails, has not been run.

Channel length
~~~~~~~~~~~~~~

The channel subcircuit takes a parameter ``length`` (1 by default) that scales every section's series and shunt
elements and the bulk delay, so 0.8 and 1.2 give the same trace 20 % shorter and longer. At 1 the trace is
unchanged, and ``signoff sim signoff/lane.toml channel --corner tt`` still reads 14.63 dB of loss and -28.32 dB of
far-end crosstalk at 5 GHz. The model bench passes ``--channel-length`` to its decks as ``.param channel_length``.
The lane bench passes it to its own channel instances and to its model run, so the logic's codes are trained on the
scaled channel. ``make channel_length`` runs ``signoff sim benches/design.toml model_short model_long lane_short
lane_long --corner tt -j 2``, two benches at a time. Each lane compares 256 bits after 64 settling bits at a 10 ps
step and runs its model decks one at a time, so that the two benches running together use four cores.

The figures below are from ``make channel_length`` at commit 9b38a4e (43 minutes wall, on cores shared with
other simulations). The model bench and the lane's own model run gave the same figures at each length, and the
training's PRBS check found no error in 63936 bits at either. Both lanes ran at 10.000 Gb/s with no
safe-operating-area warning, 1.200 V as the largest sg13_lv stress, about 0.2 mV of coupling drift and supply
changes within 0.4 %. CPU seconds are ngspice's analysis time for every deck of the lane bench, its model decks
excepted, over the 416 simulated bits.

.. list-table::
   :header-rows: 1

   * - Figure
     - Length 0.8
     - Length 1.2
   * - Data delay to the pins
     - 817.7 ps
     - 1235.3 ps
   * - Boost and codes from the training
     - 0, ±13
     - 4, ±10
   * - Worst aggressor alignment
     - 99 bits ahead, 0.3 UI late
     - 75 bits ahead, 0.4 UI late
   * - Model eye with the aggressor
     - 120.4 mVppd
     - 80.22 mVppd
   * - Model quiet eye
     - 148.2 mVppd
     - 105.1 mVppd
   * - Model eye width
     - 0.881 UI
     - 0.847 UI
   * - Lane errors
     - 0 in 256 bits
     - 0 in 256 bits
   * - Lane eye
     - 115.1 mVppd
     - 78.97 mVppd
   * - Lane eye width
     - 0.874 UI (-0.260, +0.614)
     - 0.835 UI (-0.418, +0.417)
   * - Model against lane
     - 4.58 %
     - 1.59 %
   * - Energy
     - 11.10 pJ/bit
     - 11.09 pJ/bit
   * - CPU a simulated bit
     - 3.94 s (1637 s, the lane's transient 1252 s)
     - 3.81 s (1585 s, the lane's transient 1203 s)

The front end's deck of the model bench ran its eight boosts without gmin stepping or the NaN message at both
lengths, in 35 and 36 s. The slicer_clock and slicer_sweep decks, in the model benches and in the lanes' model runs
alike, printed the NaN message of the thermal node ("temperature limiting function received NaN") once, and their
operating points converged by true gmin stepping after dynamic gmin stepping failed. slicer_sweep has no channel.
In the lane bench the front end's two operating points (op_start and op_front) printed the NaN message and
converged by dynamic gmin stepping, and the lane's own operating point from the held levels needed dynamic gmin
stepping without the NaN message. The deserialiser's settling, which sees the channel only through the front end's
DC levels, failed its first start at both lengths and ran again from the levels without self-heating. The retry
overwrites the first start's log, so the 0.8 deck was run once more without its nodesets, where it printed the NaN
message, and dynamic gmin stepping, true gmin stepping and source stepping all failed ("Transient op failed,
timestep too small"). The guess's own operating point needed true gmin stepping after dynamic gmin stepping failed,
and the second start printed the NaN message and converged by source stepping after both kinds of gmin stepping
failed (335 s). No deck was run again for a time step, and no bench failed.

Maximum step
------------

The step is the largest at which the eye height stays within 2 mV of a 2 ps run over 200 bits and every
decision is the same. The runs below were made at tt on the circuits of commit f458473, before the
deserialiser's static flop, with ``python3 benches/lane.py --bits 200 --max-step S`` and the fixed codes
(boost 2, h1 7, trim 0, aggressor 64 bits ahead and 0.4 UI late), the header and netlist of ``signoff sim``,
and 64 settling bits and a 3-word tail. With every npn13G2 held at its settled temperature (below), the 10 ps
run reads an eye 1.4 mV below the 2 ps run, and its 200 decisions are the same, so the lane bench runs at 10
ps with held temperatures.

.. list-table::
   :header-rows: 1

   * - Step
     - npn13G2 temperature
     - Eye height
     - Difference
     - Decisions
     - CPU of the lane run
   * - 2 ps
     - simulated
     - 108.3 mVppd
     - reference
     - reference
     - 2274 s
   * - 5 ps
     - simulated
     - 107.5 mVppd
     - -0.8 mV
     - 200 of 200 the same
     - 1518 s
   * - 10 ps
     - held
     - 106.9 mVppd
     - -1.4 mV
     - 200 of 200 the same
     - 1276 s
   * - 10 ps
     - no self-heating
     - 106.9 mVppd
     - -1.4 mV
     - 200 of 200 the same
     - 1314 s
   * - 20 ps
     - held
     - stopped at 0.14 ns
     -
     -
     -
   * - 20 ps
     - no self-heating
     - stopped at 0.70 ns
     -
     -
     -

With the thermal node simulated, the 10 ps run stopped at 2.38 ns after ngspice's message that the
temperature limiting function received NaN. The npn13G2 thermal time constant, from the kit's rth and cth, is
about 5 ns (fifty bits), and the settled rises are small: 2.0 K at the median device and 7.1 K at the
highest (clk_rx.xq1). The bench therefore takes each device's rise from the settled start (the front end's
operating point and the deserialiser's settling) and runs the lane with ``selft=0`` and ``dtemp`` set to that
rise on every npn13G2 instance line (``measure/self_heating.py``). A device line in a cell used more than once
gets the mean rise of its instances; the widest spread is 4.2 K, on clk_buf.xq3, where the 5 GHz buffers run
at stage=1 and the deserialiser's at the default. ``--self-heating full`` keeps the thermal node.

The 20 ps runs stopped with "timestep too small" before the clock started, with no NaN message, whether the
temperatures were held or self-heating was off, so that stop has another cause, which is not found. 10 ps is
the step.

In the clean-clone sign-off run at d502fde, on the static deserialiser flop, the slow lane stopped at 5.87 ns
with "timestep too small" at the 10 ps step. The same deck stopped at the same instant with the thermal nodes
simulated (after the NaN message), and ran past 8 ns at a 5 ps step with held temperatures. With ``--retry-half-step`` the lane bench runs the transient once more at half the step after such a
stop, prints the step it used (``step_ps``) and counts both runs' CPU.

The stopped deck was run again by hand to 6.2 ns with every node saved. It stopped at the same time point,
5.86581 ns, with ngspice naming ``xlane.xbias.xd1``, the first npn13G2 that it checks. Every bias node was
steady to 0.1 mV over the last points, and the largest moves were the ordinary edges of k1 and the div312
clocks. With 40 Newton iterations a time point in place of 10 it stopped at the same instant, so the
iteration limit is not the cause. The same deck, with the inner nodes of the kit's npn13G2 and rppd cells
(thermal, substrate and resistor self-heating nodes) left to the operating point instead of held by ``.ic``,
ran to 6.2 ns without a stop, whether each npn13G2's floating thermal node was kept or tied to its substrate
terminal. Those nodes differ by microvolts between the two starts, so the stop hangs on the start state at that
level, and its cause is still not found. The lane bench now starts that way (below).

With the latch deserialiser (commit 9eca81d) and that start, the slow lane through ``signoff sim`` stopped
again at the 10 ps step, at 32.77 ns, with ngspice naming ``xlane.xbias.xd2``. The two slow stops name the
two diode-connected npn13G2 of the bias block's vbe reference, whose base and collector share a node, and no
other device; that is a lead, not a cause found. The sign-off configuration therefore runs the slow corner at a
5 ps maximum step (``--step-at slow=5``), at which the slow lane on the flops compared 1024 bits without error
through ``signoff sim`` (d502fde), and halves the step after any "timestep too small" stop at any corner
(``--retry-half-step``). The other corners stay at 10 ps.

Two leads on these stops were tried at commit 182d75d, each from the lane bench's own held start (``python3
benches/lane.py --bits 256`` through ``signoff sim``, with the model). With 0.6 pF cap_cmim on the bias block's
vbe reference nodes top and mid, whose only capacitance was the devices', the slow lane at 10 ps stopped at
7.37 ns (xlane.xbias.xd1), and the typical lane at 20 ps at 0.27 ns (xlane.xctle.xq1). Without ``.option klu``
the same slow deck stopped at 5.866 ns (xlane.xbias.xd1), the instant of the earlier hand run, while the typical
deck at 20 ps ran past 1 ns. At each stop the step falls to about 1e-23 s at one instant, and ngspice names the
first npn13G2 that it checks in the bias block or the ctle, so the named device need not be the cause. Neither
the reference nodes' capacitance nor KLU is the cause, and the cap was not kept.

With the slicer's neutralisation fix below (0237e33), the fixed-code lane of 200 bits (``python3 benches/lane.py
--bits 200 --no-model``, through ``signoff sim``) ran at a 20 ps step at tt to 15.11 ns, against 0.14 ns before,
and then stopped with "timestep too small" at xlane.xbias.xd1. At slow and a 10 ps step it stopped at 7.766 ns,
at xlane.xctle.xq1. The same 20 ps deck with the base of each diode-connected device of the vbe reference (xd1,
xd2) reached through 0.65 kohm from its collector stopped at 0.237 ns, at xlane.xbias.xqg, so the diode
connection is not the cause. Both stops keep their open row (signoff/pending, lane-step-range), and the steps
stay as they were.

Newton start
~~~~~~~~~~~~

Every deck that held a slicer needed dynamic and then true gmin stepping for its operating point, and printed
the NaN message of the npn13G2 thermal node. Small op-only decks on the cells of 0237e33's parent at tt, with
fixed biases in place of the bias block, found the cause in the slicer's two neutralisation devices, whose base
and emitter shared a node. An npn13G2 so connected, on two resistors and nothing else, fails ngspice's direct
Newton iteration, with self-heating and without it, and the same device with its emitter on the base through 1
kohm converges in 9 iterations. The iteration counts below include the failed direct iteration.

.. list-table::
   :header-rows: 1

   * - Deck
     - Iterations
     - gmin stepping
   * - one npn13G2, base on emitter, two resistors
     - 137
     - dynamic
   * - the same, emitter on base through 1 kohm
     - 9
     - none
   * - the same, emitter open
     - 27
     - none
   * - slicer, fixed vbn and vcas, as on main
     - 1516
     - dynamic, then true
   * - slicer without the two neutralisation devices
     - 15
     - none
   * - slicer, neutralisation emitters on their bases through 0.65 kohm rppd
     - 16
     - none

The emitter's only other connections are its junction and overlap capacitances to the same base, so the
resistor carries no signal current and leaves the device a base-collector capacitance as before. The slicer now
holds each emitter on its base through 0.65 kohm of rppd (w 0.5 um, l 1 um). The model bench's front end deck at
tt (``signoff sim signoff/lane.toml model --corner tt``) then ran its nine operating points without gmin
stepping, and its eight boosts in about 40 s against about 8 minutes, with its transfer functions equal to the
earlier ones within 1e-5. The model figures at tt were unchanged to the printed digit (104.4 mVppd, 0.894 UI,
xtalk loss 20.43 %, margin_step 2.21 mV), except the preamp delay (4.154 against 4.157 ps). The bench took 7.6
minutes against 13.1, each with two to four other simulations on the cores.

In the sign-off run at 917d13e the front end deck ran without gmin stepping at tt and cold, but at slow and fast
it still printed the NaN message and needed gmin stepping at every boost, about 11 minutes at slow. The
slicer_clock and slicer_sweep decks and the lane's operating points still need gmin stepping and still print
the NaN message once, so the retries stay (signoff/pending, model-deck-start). At slow the slicer_clock deck
failed both its starts in the sign-off run at 80015cf, and the model bench now gives a deck a third start,
without the bias guesses and with 1e12 ohm from every node to ground, after both fail (917d13e). That start
converged at slow in the run at 917d13e. In those decks the clock sits
static and many latches start balanced. The bias block alone, without its nodesets, needs dynamic gmin stepping
(147 iterations without self-heating) once the vcm tap is in, and converges in 15 with them. A cml2cmos alone on
fixed inputs needs it once its cross-coupled pair is in (153 against 11 iterations).

Operating point of the lane
---------------------------

ngspice holds each ``.ic`` node in every iteration of the operating point by a search over all the circuit's
nodes, so the operating point's cost grows with the held nodes times the circuit's size. With 2528 held nodes
the typical lane's operating point took 182 CPU s (292 iterations at 0.62 s each, in dynamic gmin stepping
after the direct iteration failed) against 14 ms an iteration in the transient. The bench now leaves the 1144
inner nodes of the kit's npn13G2 and rppd cells to the operating point (101 s) and skips the direct iteration,
which never converged from the held levels (``.option noopiter``, 54 s). Holding only the deserialiser's,
the slicers' and the muxes' nodes (1223) made gmin stepping run past 10 minutes, and that run was stopped.

The deserialiser's settling does not depend on the codes, because its levels are the common mode of its
inputs, the clock buffer's and vbn. The bench therefore settles it behind a front end at the default codes
(``op_start``) while the model trains, and only the front end's operating point waits for the trained codes.
A 256-bit typical run with the model (commit 6da87f9, the static flop) reached the lane's transient 6.6
minutes after its start, against about 13 before, and compared its bits without error: 104.9 mVppd, 1.0 UI,
model 107.7 mVppd (2.7 %), 11.11 pJ/bit, 2.97 CPU s a simulated bit over all its runs.

Cost
----

The plan's 1 CPU second a simulated bit is not reached. ngspice's ``rusage all`` over the first 5 ns of the
5 ps deck at tt (the circuits of f458473) counts 12231 equations, 1406 time points, 3.7 Newton iterations a
point and one rejected point. Of the 138 s of transient analysis, 118 s went to loading the devices and 10 s
to factoring and solving the matrix. A larger step therefore gains little. In the 1024-bit sign-off run at
tt at 5 ps, 41 % of the time points sat at the maximum step and the rest were shorter, set by the edges, and
the 10 ps run above saved 16 % of the lane's CPU against 5 ps. The device load is mostly the sg13_lv
transistors, 1546 of them against 443 npn13G2 in that run, and the deserialiser held 1014 of the transistors
in its flops. The static flop (22 devices against 13) raised the lane to 2249 sg13_lv devices. The operating point with every node held by ``.ic`` took a further 284 s of that 5 ns run, in dynamic
gmin stepping. A transient with ``uic`` in its place stopped at its first time point.

Two 5 ns decks at fast, with a 10 ps step, put the cost of a device in a Newton iteration at about 4.8 us for
an sg13_lv PSP transistor (64 static flops, 1408 devices, 6.7 ms an iteration) and about 3 us for an npn13G2
with its temperature held (64 CML latches, 1.64 ms an iteration). The 78 flops of the deserialiser therefore
carried about 70 % of the lane's device loading. The 625 MHz and 312.5 MHz stages are now built of 8-device
latches (below), and the lane holds 1629 sg13_lv devices in place of 2249. Through ``signoff sim
signoff/lane.toml lane --corner tt`` on a clean clone of commit 17dc15d (the latch stages before their data
delay), with three to five other simulations on the 8 cores, the typical lane compared 1024 bits without
error, 103.9 mVppd and 1.0 UI, model 107.7 mVppd (3.7 %), 11.07 pJ/bit, and cost 1.91 CPU s a simulated bit
over all the bench's own runs, against 2.75 in the same command on the flops at commit 5c90f43; the bench took
41 minutes against 63.

Points and iterations
~~~~~~~~~~~~~~~~~~~~~

The lane deck of a 200-bit typical run (commit c6c6dff, fixed codes, ``--no-model``, held start) was cut to a
4 ns window and run by hand with ngspice's ``rusage all``, each variant once, with six to nine other simulations
on the 8 cores, so the CPU figures carry about 15 % of noise and the counts do not. The window starts from the
held operating point, whose cost (about 216 CPU s here, 144 iterations in gmin stepping at 1.5 s each) is left
out of the table.

.. list-table::
   :header-rows: 1

   * - Variant, 10 ps maximum step
     - Time points
     - Newton iterations
     - Rejected points
     - Transient CPU
   * - PWL sources, trapezoidal (the bench as it is)
     - 746
     - 3114
     - 5
     - 154 s
   * - reltol 2e-3
     - 747
     - 3382
     - 5
     - 142 s
   * - trtol 14
     - 736
     - 3067
     - 2
     - 129 s
   * - reltol 2e-3 and trtol 14
     - 755
     - 3699
     - 7
     - 146 s
   * - Gear, order 2
     - 799
     - 3599
     - 25
     - 183 s
   * - sources as B sources with the same pwl table
     - 522
     - 4870
     - 34
     - 212 s
   * - B sources, Gear
     - 559
     - 4586
     - 55
     - 191 s

Neither tolerance moves the time points, because they follow the sources' corners. ngspice cuts the step to a
tenth of the gap at each breakpoint of a PWL source and restarts there at first order, and the victim, the
neighbour and the clock put four to six corners in every 100 ps. A B source with the same table sets no
breakpoints, and the points fell by 30 %, but each point then took 9.3 iterations against 4.2, so the window
cost more. Over the whole 200 bits that deck stopped with "timestep too small" at 9.35 ns (xlane.xbias.xd1), and
at a 20 ps step at 3.95 ns (xlane.xbias.xqg). Note that the pwl function of a B source extrapolates its last
segment, so a table must end on a flat point (doc/failures.rst). None of these variants is in the bench.

The window before the first clock edge is not quiet either. The held start is a snapshot of the clocked lane,
and the clock source holds zero differential until 1.5 ns, so with their clocks balanced the CML latches of the
muxes and the deserialiser relax from the held levels, and 1332 nodes move by more than 10 mV from them before
the first edge (a 1.8 ns run with every node saved). Between 0.7 and 1.2 ns the 1.25 GHz clock's cml2cmos outputs
(cc0 to cc6, cn0 to cn6) and the 625 MHz stage's first latches (t6_0_l1 to t6_6_l1) fall from 1.2 V to 0 V. That
run took 4.7 iterations a point (989 in 209 points).

The same window was run again on an idle machine (commit 4819541), once as it is and once with the forwarded
clock as a sum of two sine sources, its fundamental (60.05 mV) and third harmonic (11.78 mV), which is the
trapezoid's Fourier series to within 1 mV with the same crossings and no breakpoints. As it is, the window took
746 points, 3114 iterations and 87.7 s. With the sine clock it took 644 points, 4555 iterations (7.1 a point),
29 rejected points and 125.4 s. Like the B sources, a source without breakpoints lets the step run across the
latches' regeneration, and Newton's method then needs more iterations at each point than the points saved.

A profile of that window (``perf record`` at 200 Hz over the whole ngspice run, the transient's share read from
the last 40 % of the samples) puts 44 % of the time in the PSP model's evaluation, 17 % in the maths library's
pow, log and exp that it calls, 7 % in its loading of the matrix and right-hand side, and 1 % in the rppd model.
Two thirds of the transient therefore go to the 1629 sg13_lv transistors, and 1008 of them are the 126
cmos_latch cells of the deserialiser's 625 and 312.5 MHz stages, which switch once in 16 or 32 bits but are
evaluated at every iteration. At 24 ms an iteration and 78
iterations a bit, a bit costs 1.9 s on an idle core, and 1 CPU s a bit needs either half the iterations or half
the devices.

Deserialiser timing
-------------------

The deserialiser has no retiming rank. Its 625 MHz and 312.5 MHz 1:2 stages are built of cmos_latch, a static D
latch of 8 devices on shared true and complement clocks: the earlier bit passes three latches (open high, low,
high) and the later two (open low, high), so both change after the rising edge. The true and complement clock
of each stage come from one driver chain, split by a pass gate against an inverter with a small cross-coupled
pair between the two nets. Each 1.25 Gb/s line passes a tracking delay of two minimum-length inverters ahead of
the 625 MHz latches. div625 and div312 are the static master-slave flop of ``circuits/tspc_dff.sp`` with
their reset taken directly (signoff/pending, deser-flop-reset); the TSPC dividers and their reset synchroniser
described below were backed out. The last stage launches line[31:0] and mon on the rising edge of k312, and
clk_word is driven from k312's pre-driver, so it rises with the launch edge. The logic captures line and mon on
the falling edge of clk_word. The deserialiser holds 1393 sg13_lv devices (1409 with the TSPC dividers and
their synchroniser, 2013 with static flops throughout).

``benches/deser.sp`` with ``benches/deser_check.py`` ran over 40 ns with a 5 ps step at both divider start
phases and at all four corners, through ``make deser_timing`` on a clean clone of commit fb082b1 (the latch
stages of e4964a5). In that revision of the bench, sources changed the even data 35 ps and the monitor 15 ps
after the rising crossing of ck5, and the odd data 35 ps after the falling one. Every line and mon matched
the sent PRBS7 at every corner and phase. The table gives
slow and fast, the worse of the two phases. The check times each latch on both of its clock nets, so the skew between
them counts against the window. Each window is the time from the nearest data edge to the closing clock edge,
without the element's own set-up or hold time, as a share of the boundary's incoming bit period.

.. list-table::
   :header-rows: 1

   * - Boundary
     - Bit period
     - Set-up and hold, slow
     - Set-up and hold, fast
   * - b0, 5 Gb/s into the deserialiser
     - 200 ps
     - 43.1 %, 16.9 %
     - 43.0 %, 14.5 %
   * - b1, 2.5 GHz 1:2
     - 200 ps
     - 71.5 %, 27.5 %
     - 56.5 %, 36.9 %
   * - b2, 1.25 GHz 1:2
     - 400 ps
     - 65.1 %, 28.3 %
     - 59.2 %, 36.6 %
   * - b3, 625 MHz 1:2
     - 800 ps
     - 51.0 %, 24.8 %
     - 35.5 %, 51.4 %
   * - b4, 312.5 MHz 1:2
     - 1.6 ns
     - 61.3 %, 28.7 %
     - 56.3 %, 39.4 %
   * - b5, line and mon into the logic
     - 3.2 ns
     - 43.6 %, 56.2 %
     - 47.1 %, 52.9 %

The table above is from the static divider flops. With the TSPC dividers the b3 hold at slow fell to 8.6 % of
a bit (69 ps, divider start phase 0, commit 6e137ee), because the dividers put k625 about 130 ps later at slow.
8 fF on the first stage of each data delay moved the data about 170 ps at slow and 65 ps at fast (commit cc526a6).
``signoff sim benches/design.toml deser`` at slow and at fast on a copy of that commit was stopped after its
first divider start phase, for lack of time, so the table below has phase 0 only, and tt, cold and phase 1 were
not run on this revision. Every line and mon matched the sent PRBS7 (7 words) at both corners.

.. list-table::
   :header-rows: 1

   * - Boundary
     - Set-up and hold, slow
     - Set-up and hold, fast
   * - b0
     - 43.1 %, 16.9 %
     - 43.0 %, 14.5 %
   * - b1
     - 71.5 %, 27.5 %
     - 56.5 %, 37.0 %
   * - b2
     - 65.1 %, 28.3 %
     - 59.3 %, 36.6 %
   * - b3
     - 51.8 %, 24.8 %
     - 37.8 %, 49.4 %
   * - b4
     - 69.1 %, 24.4 %
     - 60.2 %, 37.2 %
   * - b5
     - 41.8 %, 58.0 %
     - 46.2 %, 53.7 %

The launch delay of line[31:0] after clk_word's rising edge was 341.8 to 348.3 ps at slow and 151.5 to 154.1
ps at fast in those runs, as before.

Inside each
stage a latch opens on the edge that closes its neighbour, so the hold there is one latch's clock-to-output:
184 ps (r3) and 208 ps (r4) at slow, 81 and 93 ps at fast, against -10 to +10 ps between a stage's true and
complement clocks at slow and about 5 ps at fast (measured by the design's own runs on c731a71). At tt every
hold but b0 is at least 32.8 % and at cold at least 25.5 %. The deserialiser's vdd current is 1.82 mA at slow
and 2.08 mA at fast (2.25 mA with the flops, same bench).

The b0 hold is set by the circuit, not by the bench. In the lane the dfe_mux latch is open while ckd is high
and xeven while it is low, so the two form a master-slave pair on one clock, and xeven closes on the edge that
opens the mux latch. Its hold is therefore the slicer's and the mux's clock-to-output, a race of the kind that
r1 to r4 report, while its set-up is the rest of the 200 ps. The monitor path has the same pair in xmon_mux
and xmon_even, with the monitor slicer's clock-to-output alone in front of xmon_mux.

The bench now takes dep, dop and dm from the lane's own slicers (DAC code 0) and dfe_mux pair, clocked by the
bench's ck5, which stands for both ck5 and ckd. The slicers take PRBS7 at 10 Gb/s, 0.3 V differential, with
every bit centred on a ck5 crossing, and the check prints the delay of dep, dop and dm after their ck5
crossing. A short deck of the slicers and the mux pair loaded by the deserialiser's first latches, run by hand
at a step of at most 1 ps and kept outside the repository, put dep 30.4 to 30.9 ps, dop 30.4 to 31.4 ps and dm
9.4 ps after their crossing at fast, and 48.6 to 49.0, 50.9 to 51.2 and 14.8 to 15.1 ps at slow. With 96 mVppd
at the slicers the fast delays were about 1 ps shorter. The earlier sources were thus 4 to 6 ps late at fast
and 14 to 16 ps early at slow. With xmon_mux and xmon_even added to that deck, m5a changed 22.9 ps after the
rising crossing at fast and 41.6 ps at slow, and dep 31.1 and 49.2 ps, so in the lane xeven holds about 15.6 %
at fast and 24.6 % at slow, and xmon_even 11.5 % and 20.8 %.

``signoff sim benches/design.toml deser --corner fast`` at commit 97d35da, with the slicers and mux pair in the
bench and a step of at most 5 ps, stopped at 37.03 ns of divider start phase 0 ("timestep too small" at
xop.xqs2, a slicer's slave pair). The table gives that phase up to the stop, 7 words, in which every line and
mon matched the sent PRBS7. dep changed 27.2 to 27.4 ps, dop 30.5 to 31.3 ps and dm 8.8 to 8.9 ps after their
ck5 crossing, so the 5 ps step put dep about 3 ps earlier than the short deck did. At slow the same bench
stopped at 114 ps in both phases (xep.xq3, at the first clock edge), and passed that point with a step of at
most 2.5 ps, which the bench now uses (commit e085a6b). Phase 1 at fast stopped at the same time and device,
and up to there every line and mon matched and its figures were within 0.1 % of phase 0's (b3 hold 51.2 %).
Slow has not run to the end with the lane's inputs, and no corner has run at the 2.5 ps step.

.. list-table::
   :header-rows: 1

   * - Boundary
     - Bit period
     - Set-up and hold, fast, phase 0
     - Worst element (set-up, hold)
   * - b0
     - 200 ps
     - 45.5 %, 10.7 %
     - xmon_mux, xmon_even
   * - b1
     - 200 ps
     - 57.7 %, 37.3 %
     - s2o_l1, s2m_e1
   * - b2
     - 400 ps
     - 59.0 %, 36.7 %
     - s1_3_e1, s1m_e1
   * - b3
     - 800 ps
     - 35.9 %, 51.3 %
     - t6_0_l1, t6m_e1
   * - b4
     - 1.6 ns
     - 56.3 %, 39.4 %
     - t3_12_l1, t3m_e1
   * - b5
     - 3.2 ns
     - 47.1 %, 52.9 %
     - line27, line15

At b0 xeven held 27.2 ps (13.6 %) with 172.5 ps of set-up, xmon_even 21.5 ps (10.7 %) and xmon_mux 108.8 ps.
The monitor's hold is the shorter because its three-unit xmon_mux passes dm faster than the mux's select stage
and latch pass the slicer's decision.

The launch delay of line and mon after the rising edge of clk_word, at the deserialiser's outputs with a logic
input and 10 fF on each, is the input delay that the logic's constraints need.

.. list-table::
   :header-rows: 1

   * - Corner
     - line[31:0]
     - mon
   * - slow
     - 341.6 to 348.3 ps
     - 341.8 to 348.1 ps
   * - fast
     - 151.5 to 154.2 ps
     - 151.6 to 154.1 ps

sg13_lv voltage check
---------------------

The lane bench flattens the lane's netlist, finds its sg13_lv devices (1629 with the latch stages) and reports
the largest voltage across any two terminals of any of them at the state that starts the transient, with a
limit of 1.32 V. With the single-phase flop it read 1.393 V at cold and 1.357 V at fast, across the PMOS
between a flop's dynamic node and its stack node, which floated while the clocks stood still and had been
pushed past the rails by the input's edges. A clocked run of the deserialiser alone showed the same push at
every clock edge, 1.487 V at fast, so the flop became a static master-slave flop whose every node is driven
in both phases. The settled start then reads vdd at every corner: 1.200 V at tt, 1.140 V at slow and cold and
1.260 V at fast. In clocked operation at fast the static divider flops reached 1.368 V, on the master node of
div625, and 1.350 V in div312, from charge injection at the pass gates and overshoot in their keepers, which
the lane bench's check does not see. Every latch, clock driver and delay inverter of the latch stages stays at
or below 1.310 V in that run (fast, 4 to 40 ns, every node saved). The TSPC dividers reached 1.355 V in div625
(its stack node a, kicked while reset holds x high) and 1.341 V in div312 (y against k625x) in the TSPC
deserialiser at fast (commit 1ea604b, 4 to 24 ns, every node saved), and 1.352 V in the flop deck. The
deserialiser with latch stages and TSPC dividers was not run with every node saved. The dividers stand in the
pending list (lv-clocked) with the review's finding D1.

Single-phase flops
------------------

The TSPC cells, the deserialiser with TSPC dividers behind a reset synchroniser, and the decks named in this
section and the next two (``benches/tspc_stress.sp``, ``benches/reset_release.sp`` and their make targets) were
backed out at commit 5787b37, because in the clean-clone sign-off run at dbda456 the slow lane's deserialiser
settling failed with them from its guess and again held at it ("timestep too small" at xeven.xq1). They stay in
the history at commit 8be4682, on which the records below were made, and the deserialiser on main is the latch
deserialiser with its static divider flop.

tspc_dff is a true single-phase clocked flop of 11 devices without reset. Its input stage follows the
complement of d while the clock is low, its precharged stage evaluates while the clock is high, its output
latch is transparent while the clock is high, and an output inverter drives q. tspc_dff_r (15 devices) adds a
reset for the dividers and their synchroniser. With rst_n low it holds x high, so the precharged stage
discharges y whenever the clock is high, and it holds qb high, where the output latch is closed with the clock
low. Master and slave therefore hold the same value (q low), and the release of rst_n moves no node at either
clock level.

Every inner node of a single-phase flop floats in one clock phase, or while d moves with the clock held. A
device that turns off against such a node leaves part of its channel charge there, on top of the coupling
through its overlap capacitance, so the kick is not confined to the last threshold voltage of the edge. The
devices are therefore minimum where the speed allows, and every inner node carries 3 to 6 fF of cparasitic.
The divider flop cannot carry more load per device: with 5 to 12 fF on its inner nodes it divided by three
in places at slow (``benches/tspc.sp``, period ratio 1.50 at 1.25 GHz), and with 3 to 6 fF it toggles up to
1.5 GHz at slow with clock-to-q of 256 ps (q rising) and 320 ps (q falling).

``benches/tspc_stress.sp`` clocks a divider and three data flops at 1.25 GHz for 16 ns, holds the clock high
for 50 ns and low for 50 ns while the data keep moving, and clocks them again. The clock has k625's driver
size and 75 fF of load. ``tools/lv_stress.py`` reads every node of the run and prints the peak voltage across
any two terminals of each sg13_lv device, and each inner node's range. The three attempts below were run by
hand with that deck, the cells of each attempt and the header of ``signoff sim`` at fast. The third was also
run in the deserialiser (``benches/deser.sp`` at fast with every node saved, 4 to 24 ns, at commit 1ea604b).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Built
     - Peak at fast (clocked, held high, held low)
     - Why it fails
   * - 1
     - Devices of 0.3 to 0.8 um, 1 fF on the stack nodes (a, b, c) and 0.5 fF on x, y and s; clock on 40 fF
     - 1.494, 1.403, 1.397 V; x swings from -0.20 to 1.37 V and b reaches -0.24 V
     - The channel charge of the clock and data devices lands on nodes of about 2 fF.
   * - 2
     - The same devices, 3 fF on the stack nodes and 5 fF on x, y and s
     - 1.367, 1.349, 1.342 V
     - The kicks fall by about 60 %, and a, x and s still pass the rails by 50 to 90 mV.
   * - 3
     - Data flop of 0.15 to 0.45 um with 5 to 6 fF on every inner node, divider flop of 0.15 to 0.8 um with 3
       to 6 fF; clock on 75 fF
     - Flop deck 1.332 V in a data flop (s at -0.025 V against the clock at 1.307 V), 1.352 V in the divider,
       1.311 and 1.310 V held. In the deserialiser 1.355 V in div625 as it starts, 1.338 V in the 625 MHz
       flops on k625n (y at -0.05 V against k625n at 1.289 V) and 1.335 V in the 312.5 MHz flops on k312n
     - The clock drivers overshoot by about 30 mV at fast, and the nodes that a clock edge leaves floating
       undershoot by 25 to 50 mV. More load would slow the divider below 1.25 GHz at slow.

The peaks of the third attempt's cells in the flop deck at fast are below, as the lowest and highest level of
each inner node over the flops of each cell (hand run of ``benches/tspc_stress.sp`` with the cells of commit
1ea604b). qb of tspc_dff_r is the divider's feedback net, divb.

.. list-table::
   :header-rows: 1

   * - Node
     - Clocked
     - Clock held high
     - Clock held low
   * - tspc_dff a
     - 0.565 to 1.303 V
     - 0.588 to 1.306 V
     - 0.349 to 1.279 V
   * - tspc_dff b
     - -0.060 to 0.738 V
     - -0.014 to 0.164 V
     - -0.041 to 0.921 V
   * - tspc_dff c
     - -0.011 to 0.707 V
     - 0.000 to 0.912 V
     - 0.000 to 0.000 V
   * - tspc_dff x
     - -0.041 to 1.292 V
     - -0.022 to 1.221 V
     - -0.015 to 1.268 V
   * - tspc_dff y
     - -0.022 to 1.273 V
     - -0.051 to 1.254 V
     - 1.238 to 1.267 V
   * - tspc_dff s
     - -0.030 to 1.302 V
     - 0.000 to 1.260 V
     - -0.026 to 1.293 V
   * - tspc_dff, largest across a device
     - 1.332 V (xm8, s against the clock)
     - 1.311 V (xm4, y against the clock)
     - 1.310 V (xm3, the deck's data net)
   * - tspc_dff_r a
     - 0.504 to 1.333 V
     - 0.834 to 1.260 V
     - 1.260 to 1.260 V
   * - tspc_dff_r b
     - -0.084 to 0.800 V
     - 0.000 to 0.000 V
     - 0.767 to 0.941 V
   * - tspc_dff_r x
     - -0.070 to 1.313 V
     - -0.047 to -0.029 V
     - 1.260 to 1.261 V
   * - tspc_dff_r y
     - -0.047 to 1.306 V
     - 1.234 to 1.276 V
     - 1.256 to 1.260 V
   * - tspc_dff_r qb
     - -0.051 to 1.308 V
     - 0.000 to 0.385 V
     - -0.021 to -0.020 V
   * - tspc_dff_r, largest across a device
     - 1.352 V (xm2, x against the clock)
     - 1.307 V (xm2)
     - 1.281 V (xm3)

At cold the same cells stay well inside the rating (``signoff sim benches/design.toml tspc_stress --corner
cold``, ``make tspc_stress``). The largest voltage across a device is 1.199 V clocked, 1.197 V with the clock held
high and 1.197 V held low in tspc_dff (the last two on the deck's own data net), and 1.230, 1.177 and 1.141 V
in tspc_dff_r. The inner nodes range from -0.110 V (b of the divider) to 1.190 V (a of the divider).

The 625 and 312.5 MHz stages therefore stay static latches (cmos_latch), which stay at or below 1.310 V at fast.
The TSPC data stages held 1237 sg13_lv devices in the deserialiser against 1393. The dividers are TSPC, because
their static flop reached 1.368 V at fast and released its reset without regard to k1.

Reset release
-------------

rst_n resets both synchroniser flops at once, and the synchroniser passes its release to div625 and div312
one k1 rising edge after it sees it, shortly after a rising edge of k1. At that point div625's precharged
stage has already evaluated with x held high, so y stays low and nothing moves until the next rising edge.
div312's clock k625x is held high while div625 is reset, so its release also falls in a high clock phase.
``benches/reset_release.sp`` (``make reset_release``) runs deser_clock six times side by side, with the clock
loads of the latch stages: k1 held high through the release, k1 held low through it (each starting 5 ns
later), and k1 running with the release on a falling edge, 200 ps before a rising edge, on a rising edge and
200 ps before a falling edge. ``benches/reset_check.py`` reads every synchroniser, divider and clock net after
the release. A pulse shorter than 90 % of its half period counts as a runt, and a level that stays more than a
quarter of vdd from its rail counts as a mid-level.

``make reset_release`` ran at commit 8be4682, with the latch stages' clock loads. Every case released the
dividers cleanly, and no net made a runt or a mid-level. An earlier run of the deck at f94326b, with the
lighter clock loads of TSPC data stages, gave the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Runts and mid-levels
     - Shortest pulse, share of its half period
     - Largest departure from a rail
   * - slow
     - 0
     - 0.907 (k625, every case)
     - 0.046 V
   * - fast
     - 0
     - 0.958 (k625, every case)
     - 0.050 V

Every case gives the same shortest pulse on each net, because the synchroniser takes the release to the same k1
edge whatever the phase of rst_n. In the earlier run at slow the check first read 0.264 V on k625, from the
last level, which the run's end cut inside an edge. The check now leaves that level out.

Lane with TSPC stages
---------------------

The lane ran once with the TSPC data stages and dividers (commit f94326b, 1473 sg13_lv devices), through
``signoff sim signoff/lane.toml lane --corner tt`` on a copy of that commit, with six to nine other simulations
on the 8 cores. It compared 1024 bits without error and met every row it feeds: eye 103.9 mVppd and 1.0 UI,
model 107.7 mVppd (3.7 %), 11.12 pJ/bit, no SOA warning, 10.000 Gb/s, 0.21 mV coupling drift, -0.23 % and
-0.39 % supply change, 1.209 V on sg13_lv at the settled start (x of a 625 MHz flop). It cost 2.93 CPU s a
simulated bit (3471 s over all its runs, 3145 s in the lane's transient), against 2.17 for the latch stages in
the clean-clone sign-off run at caf8005. The single-phase stages switch their precharged node and output latch
on every clock edge, where a latch moves only with its data. That is the likely reason that 11 % fewer devices
did not make the lane cheaper, but it was not measured.

Sign-off run at 80015cf
-----------------------

``.ci/run`` on a clean clone at commit 80015cf, with HOME empty and nothing else on the cores, was stopped by
hand after 62 minutes, because the slow lane had already failed: its model's slicer_clock deck failed both of
its starts at slow (doc/failures.rst), so that run could not pass. It was the first run with the slicer's emitter
resistors, and the lane benches' own model runs ended early. The typical, cold and fast lanes started their
transients 17, 20 and 22 minutes after the run began, against about 44 minutes at 0954175, and were in their
transients when the run was stopped. No lane figure of that run is kept. The run at 917d13e carries the third
start of the block decks.

Sign-off run at 0954175
-----------------------

``.ci/run`` on a clean clone at commit 0954175, with HOME empty, took 119.9 minutes and 445.5 CPU minutes and ended in SIGNOFF FAIL. In its last hour the training plot (3 minutes), two 4 ns
lane windows (8 minutes) and the unit tests (3 minutes) shared the cores with it. That commit carried the
slicer DAC's rating fix, which was backed out after the run (b0c1a73). The cold and fast lane benches had not
finished after the bench's 110 minutes and were stopped by signoff, each still in its transient (80 and 75 CPU
minutes into it). Every other row was met, or stands in the pending list, and the logic fault was caught. The
typical and slow lanes finished.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Eye and its ends, model eye
     - Energy
     - Supply change (vcc, vdd)
     - CPU a simulated bit
   * - tt
     - 0 in 1024
     - 100.7 mVppd, 0.884 UI (-0.355, +0.529), 104.4 mVppd (3.7 %)
     - 11.08 pJ/bit
     - -0.23 %, -0.03 %
     - 3.65 s
   * - slow, 5 ps
     - 0 in 1024
     - 107.9 mVppd, 0.858 UI (-0.419, +0.438), 109.7 mVppd (1.6 %)
     - 10.02 pJ/bit
     - -0.19 %, +0.12 %
     - 4.31 s

Both had no safe-operating-area warning and at most 0.23 mV of coupling drift. The typical lane took 3594 CPU s in
its transient and the slow lane 4347 s, against about 2570 s and 2900 s for the whole benches at caf8005. For
about the first 40 minutes the model benches, slicer_offset and the lane benches' own block decks ran beside the
four transients, with a load of 12 to 16 on the 8 cores, and the typical front end deck ran twice in the model
bench and in the lane bench, because its first start failed with the fixed DAC. Which of these made the lanes
slower is not settled. The landing run of commit c6c6dff, with the present DAC, passed in 98 minutes.

Sign-off run at caf8005
-----------------------

``.ci/run`` on a clean clone at commit caf8005, with HOME empty and nothing else on the 8 cores, took 66
minutes (18199 CPU s) and exited with status 0. ``signoff run signoff/lane.toml`` ended in SIGNOFF OPEN: 18 of
its 24 spec items passed, and the six that failed are the flow rows, all in the pending list. The logic fault
was caught. The lane bench ran the latch deserialiser at a 10 ps step at tt, cold and fast and at 5 ps at slow
(``--step-at slow=5``), and no corner needed the half-step retry.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Eye, model eye
     - Energy
     - Supply change (vcc, vdd)
     - CPU a simulated bit
   * - tt
     - 0 in 1024
     - 103.9 mVppd 1.0 UI, 107.7 mVppd (3.7 %)
     - 11.08 pJ/bit
     - -0.23 %, -0.02 %
     - 2.17 s
   * - slow
     - 0 in 1024
     - 106.7 mVppd 1.0 UI, 109.0 mVppd (2.1 %)
     - 10.01 pJ/bit
     - -0.19 %, +0.10 %
     - 2.45 s
   * - cold
     - 0 in 1024
     - 127.5 mVppd 1.0 UI, 130.6 mVppd (2.5 %)
     - 9.67 pJ/bit
     - -0.33 %, -0.17 %
     - 2.56 s
   * - fast
     - 0 in 1024
     - 90.5 mVppd 1.0 UI, 92.3 mVppd (2.0 %)
     - 12.34 pJ/bit
     - -0.23 %, -0.04 %
     - 2.99 s

Every run had no safe-operating-area warning and at most 0.23 mV of coupling drift, and the settled start read
vdd on every sg13_lv device. The lane benches took 47 (tt), 51 (slow), 55 (cold) and 63 minutes (fast), and
the fast one set the run's length. The run stays above the plan's 45 minutes, and the lane above 1 CPU second a bit.

Sign-off run at d502fde
-----------------------

``.ci/run`` on a clean clone at commit d502fde, with HOME empty, took 97 minutes on 8 cores and ended in
SIGNOFF FAIL. The lane bench ran the model and the logic's training at each corner and then the transistor lane
with the trained codes and the neighbour at the model's worst alignment, 1024 compared bits after 64 settling
bits, at a 10 ps step with held temperatures. At tt the deserialiser's settling run needed its second start
(from the levels without self-heating), and the bench printed ngspice's failure text of the first start in a
note. ``signoff`` read that line as the run's error and took none of the tt figures, so prbs_errors_typical and
energy failed there although the run itself compared its bits without error. The note no longer carries that
text (commit 5c90f43). The lane bench at tt through ``signoff sim signoff/lane.toml lane --corner tt`` on a
clean clone of 5c90f43 then gave the same figures, and every row it feeds was met there. At slow the settling
run also needed its second start, and the lane stopped at 5.87 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes (boost, thresholds)
     - Errors
     - Eye, model eye
     - Energy
     - Supply change (vcc, vdd)
     - sg13_lv at start
     - CPU a simulated bit
   * - tt
     - 2, ±11
     - 0 in 1024
     - 103.9 mVppd 1.0 UI, 107.7 mVppd (3.7 %)
     - 11.10 pJ/bit
     - -0.23 %, +0.05 %
     - 1.200 V
     - 3.07 s
   * - slow
     - 1, ±9
     - stopped at 5.87 ns
     - none, 109.0 mVppd
     -
     -
     - 1.140 V
     -
   * - cold
     - 0, ±11
     - 0 in 1024
     - 127.5 mVppd 1.0 UI, 130.6 mVppd (2.5 %)
     - 9.68 pJ/bit
     - -0.33 %, -0.05 %
     - 1.140 V
     - 3.50 s
   * - fast
     - 4, ±10
     - 0 in 1024
     - 90.8 mVppd 1.0 UI, 92.3 mVppd (1.7 %)
     - 12.36 pJ/bit
     - -0.23 %, -0.27 %
     - 1.260 V
     - 3.96 s

Every run had no safe-operating-area warning and at most 0.22 mV of coupling drift. An eye width of 1.0 UI
means that the conditioned eye stays open over the whole -0.5 to 0.5 UI of offsets that the measurement scans.
The CPU figure counts the lane bench's own ngspice runs (centring, operating points, settling and the lane),
not the model's decks.

After the sign-off run, the same bench at slow with ``--max-step 5`` (``signoff sim`` at d502fde, 1024 bits)
compared every bit without error: 106.8 mVppd and 1.0 UI against the model's 109.0 mVppd (2.1 %), 10.03
pJ/bit, no SOA warning, -0.20 % and +0.06 % supply change, 0.23 mV coupling drift, 3.06 CPU s a simulated
bit. ``signoff sim`` took none of its figures, for the note described above. A 256-bit hand run with
``--retry-half-step`` stopped at 5.87 ns at 10 ps and then compared its bits without error at 5 ps (108.1
mVppd). The sign-off configuration keeps the 10 ps step without the retry, so the slow rows stay open.
