Lane start-up, step and cost
============================

The lane bench (``benches/lane.py``) simulates the whole transistor lane at one corner, with PRBS7 on the
victim, the neighbour's PRBS7 at the model's worst alignment and the codes that the logic trained on the model.
The sign-off configuration runs ``python3 benches/lane.py --max-step 10 --step-at slow=5 --retry-half-step``. A
transient simulates 64 settling bits, the compared bits and a 96-bit tail, so 1024 compared bits simulate 1088.
The records below come from runs of one transient a corner. Every figure is from the schematic unless marked as
the model's, and none is from an extracted layout.

Settled start
-------------

ngspice does not solve the whole lane's operating point, so the bench builds the start from parts. The front
end is solved first (``op_start``) with the stand-in deserialiser of ``benches/behav/deser_behav.sp``, which
holds the bias block, the coupling capacitors and every front-end node at their DC levels. The deserialiser is
then settled alone for 25 ns with its inputs and vbn at those levels, a static offset of 150 mV on each input
pair so that no latch settles balanced, one node of each CML divider set, and vdd ramped up after an operating
point at vdd = 0. If that operating point fails, the deck runs again from its own levels without self-heating,
first as ``.nodeset`` and then held by ``.ic``. These levels do not depend on the codes, so the settling runs
while the model trains, and only the second front-end operating point (``op_front``) waits for the codes.

The lane's operating point holds every node at these levels by ``.ic``, except the inner nodes of the kit's
npn13G2 and rppd cells, and skips the direct iteration (``.option noopiter``), which never converged from the
held levels. Both supplies stand at their full value from t = 0. The clock source holds zero differential until
1.5 ns and the data until 2 ns, and rst_n rises at 2 ns. The transient runs under KLU with every npn13G2 held at
its settled temperature. Before all this, a centring run of 200 bits with the neighbour quiet reads the delays
to the loaded pins, and the clock source is placed so that its rising crossings there fall on the centres of
the even bits.

The bench flattens the lane's netlist and prints the largest voltage across two terminals of any of its sg13_lv
devices (1629 on today's cells) at the start state, and fails above 1.32 V. In the clean-clone sign-off run at
d502fde (1024 bits a corner) it read 1.200 V at tt, 1.140 V at slow and cold and 1.260 V at fast, which is vdd,
and in the one at caf8005 vdd at every corner again. Clocked peaks are under "Clocked sg13_lv voltages".

Bias power-up
~~~~~~~~~~~~~

Since the lane starts settled, only ``benches/bias_start.sp`` drives the bias block's start-up branch. It ramps
vcc and vdd from zero in 100 ns with iref present, loads vbn with 60 tail units, vcm with four latch bias
resistors and vcas with ten cascode bases, and prints the last time at which vbn lies outside 1 % of its final
value (rows bias_start_settle, 115 ns, and bias_start_vbn, 1 %). The figures come from ``signoff sim
signoff/lane.toml bias_start --corner C`` at commit ac39950, one 800 ns transient a corner.

.. csv-table::
   :header: "Corner", "vbn within 1 %", "Final vbn", "Against an operating point at full supply"

   tt, 95.5 ns, 0.5151 V, +0.000002 %
   slow, 112.3 ns, 0.5672 V, -0.00007 %
   cold, 98.0 ns, 0.5572 V, +0.00005 %
   fast, 84.5 ns, 0.4679 V, +0.0001 %

Newton start
~~~~~~~~~~~~

Every deck that held a slicer needed dynamic and then true gmin stepping for its operating point and printed
ngspice's message that the npn13G2 temperature limiting function received NaN. Op-only decks on the cells of
0237e33's parent at tt, with fixed biases in place of the bias block, traced it to the slicer's two
neutralisation devices, whose base and emitter shared a node. The iteration counts include the failed direct
iteration.

.. csv-table::
   :header: "Deck", "Iterations", "gmin stepping"

   "one npn13G2, base on emitter, two resistors", 137, dynamic
   "the same, emitter on base through 1 kohm", 9, none
   "slicer, fixed vbn and vcas, neutralisation as before", 1516, "dynamic, then true"
   "slicer, neutralisation emitters on their bases through 0.65 kohm rppd", 16, none

Since 0237e33 each neutralisation emitter reaches its base through 0.65 kohm of rppd, which carries no signal
current. The bias block alone without its nodesets still needs dynamic gmin stepping once the vcm tap is in (147
iterations without self-heating), and so does a cml2cmos on fixed inputs once its cross-coupled pair is in (153
against 11).

Start of the model decks
^^^^^^^^^^^^^^^^^^^^^^^^

This item is open (pending row model-deck-start). In the sign-off run at 917d13e the model bench's front end deck
ran without gmin stepping at tt and cold, but at slow and fast it printed the NaN message and needed gmin stepping
at every boost (about 11 minutes at slow). The slicer_clock and slicer_sweep decks, whose clocks sit static with
latches balanced, and the lane's ``op_start`` still need it and print the NaN message once. A start that rests on
gmin stepping after a NaN can fail on a changed channel or corner, as at slow at 80015cf. Five attempts are
recorded.

1. A deck that fails with the bias guesses runs once more without them (4a6c5c1). After the emitter resistors the
   slicer_clock deck failed both starts at slow in the clean-clone sign-off run at 80015cf.
2. Every npn13G2 held at its settled temperature in the operating points too (4fb8954 to c6e19ac). The model bench
   through ``signoff sim`` (4fb8954 at tt, 317999e at cold and fast) printed no NaN, but the front end's deck
   needed gmin stepping, 106 s and 282 s for its two passes at tt, from its 1452 nodesets. Backed out at f4ed711.
3. The same with 72 to 106 nodesets (7dafd5c to edde61c, ``signoff sim signoff/lane.toml model`` at four corners).
   No NaN, but every operating point still needed gmin stepping, and the decks took 1039 s against main's 775 s at
   tt and 1334 s against 918 s at fast. Backed out at 41ec0a6.
4. The neutralisation emitters through 0.65 kohm (0237e33, the model bench at tt). The front end's deck ran its
   nine operating points without gmin stepping, in about 40 s against about 8 minutes, its transfer functions
   within 1e-5. At slow and fast it still needs it (917d13e).
5. A third start without the guesses and with ``.option rshunt=1e12`` after both fail (917d13e). It converged at
   slow in 1331 iterations.

Held temperatures at the start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The front end's operating points and the deserialiser's settling solve the kit's npn13G2 thermal node, and the
lane's own operating point and transient do not. ``measure/self_heating.py`` reads each device's rise from the
thermal nodes of the settled start, and the lane runs with ``selft=0`` and ``dtemp`` at that rise on every npn13G2
instance line, the mean over the instances of a line in a cell used more than once. The thermal time constant is
about 5 ns. On the circuits of f458473 the rises were 2.0 K at the median device and 7.1 K at the highest
(clk_rx.xq1), and the widest spread within a line 4.2 K (clk_buf.xq3). ``--self-heating full`` keeps the node. The
two starts that held the temperatures in the operating points too were backed out (doc/failures.rst).

Channel length
~~~~~~~~~~~~~~

The channel subcircuit takes ``length`` (1 by default), which scales every section and the bulk delay, and at 1
``signoff sim signoff/lane.toml channel --corner tt`` still reads 14.63 dB of loss and -28.32 dB of far-end
crosstalk at 5 GHz. ``make channel_length`` runs the model bench and a trained lane of 256 compared bits (416
simulated, 10 ps step) at tt on the trace at 0.8 and 1.2 of its length. The figures come from that target at
commit 9b38a4e. Both lanes ran at 10.000 Gb/s with no safe-operating-area warning, 1.200 V of sg13_lv stress,
about 0.2 mV of coupling drift and supply changes within 0.4 %.

.. csv-table::
   :header: "Figure", "Length 0.8", "Length 1.2", "Source"

   Boost and codes from the training, "0, ±13", "4, ±10", model
   Worst aggressor alignment, "99 bits ahead, 0.3 UI late", "75 bits ahead, 0.4 UI late", model
   "Eye with the aggressor, quiet eye", "120.4, 148.2 mVppd", "80.22, 105.1 mVppd", model
   Lane errors, 0 in 256 bits, 0 in 256 bits, schematic
   Lane eye and width, "115.1 mVppd, 0.874 UI", "78.97 mVppd, 0.835 UI", schematic
   Model against lane, 4.58 %, 1.59 %, both
   Energy, 11.10 pJ/bit, 11.09 pJ/bit, schematic
   CPU a simulated bit, 3.94 s, 3.81 s, schematic

Clock centring and the sampling instant
---------------------------------------

The lane samples each bit at the clock crossing at the slicer clock inputs less the preamp delay that the model
bench reads on slicer em with its clock held. Centred at the pins, the clock lands on the eye's centre at the
slicers only as far as the clock path matches the data path.

Clock-to-data match
~~~~~~~~~~~~~~~~~~~

This item is open (pending row clock-data-match). Through ``signoff sim benches/design.toml clk_path --corner
fast`` at 8f39c5d (254 bits), the sampling instant lies -16.8 ps from the centre of the eye at the slicers'
thresholds, against 10 ps. The same bench read -7.8 ps at tt (2170091), -1.1 ps at slow and -5.9 ps at cold
(0621061). The spread sits in the second clk_rx stage and clk_buf, whose delays scale with process RC while the
lead ahead of them does not. doc/clock_path.rst (Attempts) records three attempts on the clock path bench of
87dd3cd (254 bits).

1. Lead ratios of 16 and 20 and the 5 GHz buffers at stage=1 (87dd3cd, on main). Fast -12.7 ps, slow +7.7 ps.
2. The second stage's degeneration at 1.25 kohm and 113 fF in place of 1.5 kohm and 94 fF. Fast -11.0 ps, slow
   +10.0 ps. A typical hand run of the lane with it and new starting guesses stopped in the deserialiser's
   settling, so it is not on main.
3. A lead zero near 2.5 GHz on rhigh in the second stage and a first-stage ratio of 30. Every corner within 10 ps
   (fast -7.4 ps), but the slicer clock swing fell from 601 to 464 mVppd at tt, so it was not kept.

Maximum step
------------

The step is the largest at which the eye height stays within 2 mV, and every decision the same, of a 2 ps run
over 200 bits. The runs below were made at tt on the circuits of f458473 by ``python3 benches/lane.py --bits
200 --max-step S`` with fixed codes (boost 2, h1 7, trim 0, the neighbour 64 bits ahead and 0.4 UI late).

.. csv-table::
   :header: "Step", "npn13G2 temperature", "Eye height", "Against 2 ps", "Decisions", "CPU of the lane run"

   2 ps, simulated, 108.3 mVppd, reference, reference, 2274 s
   5 ps, simulated, 107.5 mVppd, -0.8 mV, 200 of 200 the same, 1518 s
   10 ps, held, 106.9 mVppd, -1.4 mV, 200 of 200 the same, 1276 s
   10 ps, no self-heating, 106.9 mVppd, -1.4 mV, 200 of 200 the same, 1314 s
   20 ps, held, stopped at 0.14 ns, , ,
   20 ps, no self-heating, stopped at 0.70 ns, , ,

The lane therefore runs at 10 ps with held temperatures and at 5 ps at slow. After a "timestep too small" stop
it runs once more at half the step, prints ``step_ps`` and counts both runs' CPU. In the clean-clone sign-off
run at caf8005 no corner needed that.

Step range
~~~~~~~~~~

This item is open (pending row lane-step-range). The lane must start at any maximum step from 2 to 20 ps and run to
its end. On the cells of 0237e33 the fixed-code lane of 200 bits (``python3 benches/lane.py --bits 200 --no-model``
through ``signoff sim``) ran at 20 ps at tt to 15.11 ns and then stopped with "timestep too small" at
xlane.xbias.xd1, and at 10 ps at slow it stopped at 7.766 ns at xlane.xctle.xq1. At each stop the step falls to
about 1e-23 s and ngspice names the first npn13G2 that it checks, so the cause is not found. Eight attempts are
recorded.

1. ``selft=0`` on every npn13G2 (records of 6552cba, tt, 20 ps). The deck reached 3.4 ns without a stop and was not
   run further. Off in one group of blocks, or with Sparse, Gear or 100 iterations a point, it stopped.
2. Each npn13G2 held at its settled rise (5983a3a, circuits of f458473, tt, 200 bits, 20 ps). Stopped at 0.14 ns
   held and 0.70 ns without self-heating, before the clock started, with no NaN message.
3. The held-temperature operating point (typical deck of the 0.8 channel-length run at 4fb8954, by hand to 6 ns at
   20 ps). Stopped at 0.178 ns (xlane.xbias.xd1), and with Gear at 0.659 ns (xlane.xctle.xq1).
4. The kit cells' inner nodes left to the operating point (slow deck of d502fde, by hand to 6.2 ns at 10 ps). The
   stop at 5.86581 ns (xlane.xbias.xd1) went, where 40 iterations a point had not moved it. The bench starts so
   since 6da87f9, and on the latch deserialiser (9eca81d) the slow lane at 10 ps through ``signoff sim`` stopped
   again at 32.77 ns (xlane.xbias.xd2).
5. 0.6 pF of cap_cmim on the vbe reference nodes (182d75d, ``python3 benches/lane.py --bits 256`` through ``signoff
   sim``). Slow at 10 ps stopped at 7.37 ns (xlane.xbias.xd1), tt at 20 ps at 0.27 ns (xlane.xctle.xq1). Not kept.
6. No ``.option klu`` (182d75d, same runs). Slow stopped at 5.866 ns (xlane.xbias.xd1), tt at 20 ps ran past 1 ns.
7. The slicer's neutralisation emitters through 0.65 kohm (0237e33). This gave the figures that stand.
8. The base of each diode-connected device of the vbe reference (xd1, xd2) through 0.65 kohm from its collector
   (records of d6dc677, tt, 20 ps). Stopped at 0.237 ns (xlane.xbias.xqg), so the diode connection is not the
   cause.

Cost
----

The lane bench prints ``cpu_s_per_bit``, ngspice's analysis time summed over the bench's own runs (centring,
both front-end operating points, the deserialiser's settling with any second start, a stopped first transient
and the lane) and divided by the simulated bits. The model's decks are not counted. The figures that stand come
from ``.ci/run`` on a clean clone at commit 60c5727 with HOME empty, 2 x 512 compared bits a corner from one
settled start (1152 simulated), one other ngspice run sharing the cores. That run took 37.9 wall minutes, and
each lane bench 26.4 to 35.5 of them (doc/ci_time.rst). The run at 8ed150c, with two or three other runs on the
cores, read 2.84, 2.97, 3.39 and 3.55 CPU s a bit on the same circuits.

.. csv-table::
   :header: "Corner", "tt", "slow", "cold", "fast"

   Maximum step, 10 ps, 5 ps, 10 ps, 10 ps
   CPU a simulated bit, 1.97 s, 2.12 s, 2.58 s, 2.65 s

Points and iterations
~~~~~~~~~~~~~~~~~~~~~

The lane deck of a 200-bit typical run (commit c6c6dff, fixed codes, ``--no-model``) was cut to a 4 ns window
and run by hand with ``rusage all`` at a 10 ps step, each variant once, with six to nine other simulations on
the cores, so the CPU carries about 15 % of noise. The held operating point (about 216 CPU s) is left out.

.. csv-table::
   :header: "Variant", "Time points", "Newton iterations", "Rejected points", "Transient CPU"

   "PWL sources, trapezoidal (the bench)", 746, 3114, 5, 154 s
   reltol 2e-3, 747, 3382, 5, 142 s
   trtol 14, 736, 3067, 2, 129 s
   reltol 2e-3 and trtol 14, 755, 3699, 7, 146 s
   "Gear, order 2", 799, 3599, 25, 183 s
   sources as B sources on the same table, 522, 4870, 34, 212 s
   "B sources, Gear", 559, 4586, 55, 191 s

The time points follow the sources' PWL breakpoints, and without them the step runs across the latches'
regeneration and each point takes more iterations. On an idle machine at commit 4819541 the window took 746
points, 3114 iterations and 87.7 s, and a profile of it (``perf record`` at 200 Hz) put 44 % of the time in the
PSP model's evaluation, 17 % in the maths library that it calls, 7 % in its loading and 1 % in rppd. Two thirds
of the transient therefore go to the 1629 sg13_lv transistors, 1008 of them in the 126 cmos_latch cells of the
625 and 312.5 MHz stages. At 24 ms an iteration and 78 iterations a bit, a bit costs 1.9 s on an idle core, so 1
CPU s a bit needs half the iterations or half the devices.

Cost a bit
~~~~~~~~~~

This item is open (pending row lane-cost). The lane costs 1.97 to 2.65 CPU s a simulated bit at 60c5727 against the
plan's 1, and its transients set CI's critical path (37.9 minutes in all). Seven attempts are recorded.

1. A longer step with held temperatures (5983a3a, circuits of f458473, tt, 200 bits). 10 ps took 1276 s against
   1518 s at 5 ps, 16 % less, and 20 ps stops (lane-step-range).
2. ``uic`` in place of the held operating point (5 ns deck, circuits of f458473), whose gmin stepping took 284 s.
   The transient stopped at its first time point.
3. The kit cells' inner nodes left to the operating point, no direct iteration, and the deserialiser settled while
   the model trains (6da87f9). The typical operating point fell from 182 to 54 CPU s, and a 256-bit typical run
   reached its transient after 6.6 minutes against about 13 (2.97 CPU s a simulated bit).
4. 8-device latches in the 625 and 312.5 MHz stages (c731a71), 1629 sg13_lv devices in place of 2249. ``signoff sim
   signoff/lane.toml lane --corner tt`` on a clean clone of 17dc15d (1024 bits) gave 1.91 CPU s a simulated bit
   against 2.75 on the flops at 5c90f43.
5. TSPC data stages and dividers (f94326b, 1473 sg13_lv devices, the same command, 1024 bits, six to nine other
   simulations on the cores). 2.93 CPU s a simulated bit against 2.17 for the latch stages at caf8005.
6. Tolerances, Gear and B sources on the 4 ns window above (c6c6dff). None cut the time points without raising the
   iterations a point.
7. The forwarded clock as two sine sources on the same window (4819541, idle machine). 644 points, 4555 iterations
   (7.1 a point) and 125.4 s against 746, 3114 and 87.7 s.

Deserialiser timing
-------------------

The deserialiser's timing and reset records are in doc/deserialiser.rst. The last run recorded here is ``signoff
sim benches/design.toml deser --corner fast`` at commit 97d35da, with the lane's slicers and mux pair driving the
bench at a step of at most 5 ps. Divider start phase 0 stopped at 37.03 ns ("timestep too small" at xop.xqs2), and
up to there every line and mon matched the sent PRBS7 (7 words). Each figure is the window to the closing clock
edge as a share of the boundary's incoming bit period. At b0 xeven held 13.6 % and xmon_even 10.7 %.

.. csv-table::
   :header: "Boundary", "Bit period", "Set-up and hold, fast, phase 0", "Worst element (set-up, hold)"

   b0, 200 ps, "45.5 %, 10.7 %", "xmon_mux, xmon_even"
   b1, 200 ps, "57.7 %, 37.3 %", "s2o_l1, s2m_e1"
   b2, 400 ps, "59.0 %, 36.7 %", "s1_3_e1, s1m_e1"
   b3, 800 ps, "35.9 %, 51.3 %", "t6_0_l1, t6m_e1"
   b4, 1.6 ns, "56.3 %, 39.4 %", "t3_12_l1, t3m_e1"
   b5, 3.2 ns, "47.1 %, 52.9 %", "line27, line15"

Single-phase flops
------------------

This item is open (pending row deser-tspc). The specification asks for TSPC CMOS below 1.25 GHz, and the 625 and
312.5 MHz stages are static latches (cmos_latch) and the dividers the static master-slave flop cmos_dff. A
single-phase flop's inner nodes float in one clock phase, and a device that turns off beside one leaves part of its
channel charge there, so with 60 mV between vdd and the rating at fast every recorded single-phase flop passed
1.32 V, the best at 1.332 V in the flop deck and 1.338 V in the deserialiser. The stress deck of attempts 2 to 4
(``benches/tspc_stress.sp``, 16 ns clocked at 1.25 GHz, then the clock held high and low for 50 ns each) went out
at 5787b37 and stays in the history at 8be4682. Four attempts are recorded.

1. The first single-phase flop, in the deserialiser until 75dbb68. The lane's settled start read 1.393 V at cold in
   the clean-clone sign-off run at 7ec82e0 (1024 bits), and a clocked deserialiser alone 1.487 V at fast.
2. A split-output flop of 0.3 to 0.8 um devices, 1 fF on its stack nodes and 0.5 fF on x, y and s (hand run of the
   stress deck at fast, records of 8be4682). 1.494 V clocked, 1.403 V and 1.397 V held.
3. The same devices with 3 fF and 5 fF (same deck and corner). 1.367, 1.349 and 1.342 V.
4. Minimum devices with 5 to 6 fF on every inner node, the divider flop with 3 to 6 fF (5340d10, in the
   deserialiser at 1ea604b). The flop deck at fast read 1.332 V in a data flop and 1.352 V in the divider, and the
   deserialiser at fast (4 to 24 ns, every node saved) 1.338 V and 1.335 V in the 625 and 312.5 MHz flops. The data
   stages went back to latches (6e137ee), and the TSPC dividers out at 5787b37 after the slow lane's deserialiser
   settling failed with them (dbda456). A typical lane with the TSPC stages had compared 1024 bits without error at
   2.93 CPU s a simulated bit (f94326b).

Clocked sg13_lv voltages
------------------------

This item is open (pending row lv-clocked). In a clocked run of the deserialiser at fast (4 to 40 ns, every node
saved, records of caf8005) every latch, clock driver and delay inverter of the latch stages stays at or below
1.310 V, but the dividers' static flop reaches 1.368 V on div625's master node and 1.350 V in div312, from charge
injection at the pass gates and overshoot in the keepers. The lane bench's check reads the settled start only.
Three attempts are recorded.

1. The single-phase flop (until 75dbb68). Its floating nodes went about 0.2 V past the rails, 1.487 V clocked at
   fast.
2. The static master-slave flop (75dbb68). The settled start reads vdd at every corner, and the clocked run at fast
   1.368 V (records of 9e75f68), with 1.350 V in div312 once the latch stages were in (caf8005).
3. TSPC dividers behind a reset synchroniser (1ea604b, the deserialiser at fast, 4 to 24 ns, every node saved).
   div625 reached 1.355 V (its stack node, kicked while reset holds x high) and div312 1.341 V, and the divider
   flop 1.352 V in the flop deck. Backed out at 5787b37.

Typical step on the drawn dfe_half
----------------------------------

With dfe_half extracted, the typical lane's first run (2 x 512 bits, the clean-clone run at 4422dd6) stopped at
28.6 ns at a 10 ps step with "timestep too small" at xlane.xbias.xd1, and the bench ran it again at 5 ps, which
doubled that corner's time. Both runs' decks from that run were rerun alone at other steps (ngspice -b, the same
held start and netlist, only the step changed).

.. list-table::
   :header-rows: 1

   * - Step (ps)
     - First run
     - Second run
   * - 12
     - stopped at 8.17 ns (xlane.xbias.xd1), 31 ns window
     - not run
   * - 10
     - stopped at 28.57 ns (xlane.xbias.xd1)
     - ran to 70.23 ns in the clean-clone run
   * - 9
     - ran to 70.23 ns
     - ran to 70.23 ns
   * - 8
     - ran to 70.23 ns, 1066 s of analysis with three other runs on the cores
     - ran to 70.23 ns

The typical lane now runs at 8 ps (``--step-at tt=8`` in signoff/lane.toml). The cause of the stop is not found,
as for lane-step-range.

