Crossed corners of the block benches
====================================

Each deck bench of the lane runs once, outside CI, at seven crossings of process, supply, temperature and the
kit's separate resistor, capacitor and HBT corners, all inside the specification's ranges (2.5 V and 1.2 V each
within 5 %, -20 to 85 C). ``make crossed`` runs ``python3 tools/crossed.py``, one nominal sample a crossing with
no mismatch, and ``python3 tools/crossed.py --collect --rst FILE`` writes the tables from the stored logs.
Every figure is from the schematic. The results that stand are those of the runs at commit 47d691d, whose leaf
cells, benches and deserialiser are those of 0237e33, and the deserialiser's at fb082b1, whose netlist has not
changed since.

Crossings
---------

Each crossing starts from a locked corner of the lane configuration and moves some of its keys. Those that move
only supply or temperature run through ``signoff sim --corner CORNER --at``. Those that set a device group
against the MOS corner get a header that the runner writes with the kit's library sections for each group
(``cornerMOSlv`` and ``cornerMOShv`` at the MOS corner, ``cornerRES``, ``cornerCAP`` and ``cornerHBT`` at
their own, ``cornerDIO`` with the MOS corner). At tt that header gave the same figures as ``signoff sim`` to the
last printed digit on the bias and termination benches.

.. csv-table::
   :header: "Crossing", "From", "MOS", "vdd", "vcc", "Temperature", "Resistors", "Capacitors", "HBT", "Run by"

   cold, cold, ss, 1.14 V, 2.375 V, -20 C, wcs, wcs, wcs, signoff sim
   cold_high, cold, ss, 1.26 V, 2.625 V, -20 C, wcs, wcs, wcs, signoff sim
   fast_hot_low, fast, ff, 1.14 V, 2.375 V, 85 C, bcs, bcs, bcs, signoff sim
   ss_rc_bcs, slow, ss, 1.14 V, 2.375 V, 85 C, bcs, bcs, wcs, own header
   ff_rc_wcs, fast, ff, 1.26 V, 2.625 V, -20 C, wcs, wcs, bcs, own header
   ss_hbt_bcs, slow, ss, 1.14 V, 2.375 V, 85 C, wcs, wcs, bcs, own header
   ff_hbt_wcs, fast, ff, 1.26 V, 2.625 V, -20 C, bcs, bcs, wcs, own header

The locked corner cold is included because no block bench runs at it in CI. A deck gets ``--at`` only for the
supplies that it uses, since ``signoff sim`` refuses the others. On the ``signoff sim`` route the termination
bench runs at -20 and 85 C at cold and cold_high, as its rows sweep temperature, and on the header route every
bench runs at the crossing's temperature only.

How a run is judged
-------------------

A run fails when it could not be judged, that is when ngspice or ``signoff sim`` exits non-zero, the run times
out, the log shows an ngspice error, a failed operating point, a step too small or a failed measure outside the
bench's own searches, or a budgeted figure is missing or no number. A run misses when it was judged and a figure lies
outside its budget. Warnings on devices that the bench itself places (a two-level instance name such as
``q.xqf.qnpn13g2``) are counted apart and listed as a note.

.. csv-table::
   :header: "Bench", "Figures", "Budget"

   every bench, npn13G2 safe-operating-area warnings (``warn=1``) on devices of the block, 0
   every bench with sg13_lv, highest node or terminal voltage printed for sg13_lv devices, 1.32 V at most
   every bench with npn13G2, highest collector to emitter voltage printed, 1.6 V at most
   "cml_latch, dfe_mux, clk_path", lowest voltage on the sg13_lv tails, 0.25 V at least
   termination, "rdiff_ohm, cpad_ff", "80 to 125 ohm, 200 fF at least"
   cml2cmos, "duty_pct at 1.25 GHz, fmax_over_1g25", "45 to 55 %, 1 at least"
   dfe_mux, loop_ps, 60 ps at most
   cmos_dff, "div_fmax_over_1g25, flop_setup_ps, flop_hold_ps", "1 at least, measured"
   slicer, sensitivity_mv, found by the search
   deser, "errors, mon_errors_start0 and 1, words, every setup_pct and hold_pct", "0, 0, 1 at least, 20 % at least"

Results on today's cells
------------------------

The runs at 47d691d were made by ``python3 tools/crossed.py --out build/crossed`` with ``--bench`` and
``--crossing`` selections, at most three simulations at a time. The divider flop's bench was then named tspc
(``benches/tspc.sp``) and is now cmos_dff (``benches/cmos_dff.sp``), with the same static flop. Its three
missing crossings ran at b356132 (same flop netlist) by ``python3 tools/crossed.py --bench cmos_dff --crossing
ss_rc_bcs --crossing ff_rc_wcs --crossing ss_hbt_bcs -j 1``, 12 minutes on one core.

.. csv-table::
   :header: "Bench", "cold", "cold_high", "fast_hot_low", "ss_rc_bcs", "ff_rc_wcs", "ss_hbt_bcs", "ff_hbt_wcs"

   "termination, bias, cml_latch, ctle, dfe_mux, cml2cmos, ctle_pulse", pass, pass, pass, pass, pass, pass, pass
   cmos_dff, pass, pass, pass, pass, pass, pass, pass
   slicer, pass, miss, miss, miss, miss, miss, miss
   deser, see below, , , , , , pass

The seven passing benches had no failed operating point and no safe-operating-area warning at any crossing.
The slicer ran whole at each crossing, every transient starting at code 0 (89a04e7), with no failed operating
point and no safe-operating-area warning. Each of its six misses is the sg13_lv rating, set by slicer_dac's
steering node x (``lv_node_max_at = xd.x``), which is the open item below. The clock path has no row, since the
runner drives decks only and the clock path is now the command bench ``benches/clk_path.py``.

.. csv-table::
   :header: "Figure", "cold", "cold_high", "fast_hot_low", "ss_rc_bcs", "ff_rc_wcs", "ss_hbt_bcs", "ff_hbt_wcs"

   "highest npn13G2 Vce, V", 1.329, 1.364, 1.277, 1.272, 1.338, 1.28, 1.394
   "highest sg13_lv voltage, V", 1.29, 1.44, 1.454, 1.413, 1.517, 1.419, 1.516
   "lowest CML tail voltage, V", 0.4948, 0.7364, 0.7148, 0.6756, 0.7677, 0.7164, 0.7348
   "termination, ohm (worst)", 108.3, 108.3, 91.55, 91.55, 108.3, 108.2, 91.94
   "pad capacitance, fF (least)", 257.2, 256.3, 221.1, 221.1, 256.3, 259.4, 218
   "DFE loop, ps", 40.83, 40.37, 29.22, 35.79, 32.59, 35.25, 33.49
   "CML latch set-up, ps", 15.91, 15.65, 7.542, 9.144, 12.73, 12.19, 10.23
   "cml2cmos duty cycle, %", 47.09, 49.88, 51.81, 49.75, 51.34, 49.68, 51.56
   cml2cmos top rate over 1.25 GHz, 1, 1, 1.5, 1, 1.5, 1, 1.5
   divider flop top rate over 1.25 GHz, 1.6, 2, 2.8, 1.6, 3.2, 1.6, 3.6
   "divider flop set-up and hold, ps", 107.8 / -21.94, 80.03 / -17.76, 59.5 / -15.31, 101.9 / -24, 49.16 / -11.75, 104.3 / -24.03, 48.4 / -11.76
   "CTLE pulse boost code, main cursor and h1 (mV)", 0 / 91.58 / 18.44, 1 / 93.25 / 16.65, 4 / 60.34 / 9.699, 4 / 56.85 / 10.07, 1 / 99.66 / 15.8, 1 / 80.77 / 18.11, 4 / 69.21 / 8.014

Outside the slicer the device ratings hold with margin. The cml2cmos search steps by 0.625 GHz, so where the MOS
corner is ss its top rate reads exactly 1.25 GHz and the margin above it is below one step. The divider flop
toggles up to 2 GHz at cold against the 1.25 GHz it needs. The CTLE pulse follows the passive corner most, with
a main cursor of 56.85 to 69.21 mV at bcs and 80.77 to 99.66 mV at wcs.

.. csv-table::
   :header: "Crossing", "Slicer's highest sg13_lv node (x), V", "Highest npn13G2 Vce, V", "Sensitivity, mV", "DAC step, mV", "Clock to output, worst, ps"

   cold, 1.290, 1.319, 10.94, 2.098, 15.74
   cold_high, 1.440, 1.364, 11.56, 2.148, 15.63
   fast_hot_low, 1.454, 1.277, 8.91, 1.989, 13.18
   ss_rc_bcs, 1.413, 1.272, 9.53, 1.976, 17.26
   ff_rc_wcs, 1.517, 1.338, 10.31, 2.192, 12.63
   ss_hbt_bcs, 1.419, 1.280, 8.75, 2.132, 14.82
   ff_hbt_wcs, 1.516, 1.394, 11.09, 2.031, 13.80

The deserialiser's timing and reset records are in doc/deserialiser.rst. Its crossed runs that stand were made by
``python3 tools/crossed.py --bench deser --bench bias -j 3`` on a clean clone of fb082b1, both divider start phases
a run, with the bench's own sources in place of the lane's slicers. Every line and mon matched the sent PRBS7 in
each run that finished, and the bias bench passed at every crossing. The runner marks each of these runs a miss on
the b0 hold alone.

.. csv-table::
   :header: "Crossing", "Errors", "b0 hold", "Lowest set-up", "Lowest hold, b1 to b5", "Latch race holds r3, r4"

   cold, 0, 16.9 %, 43.1 % (b0), 25.5 % (b3), "177, 202 ps"
   cold_high, 0, 16.9 %, 40.6 % (b3), 30.8 % (b2), "137, 154 ps"
   fast_hot_low, 0, 15.3 %, 40.0 % (b3), 34.6 % (b2), "104, 117 ps"
   ff_rc_wcs, 0, 17.0 %, 32.9 % (b3), 33.2 % (b2), "86, 98 ps"
   ss_rc_bcs, 0, 16.9 %, 43.1 % (b0), 24.7 % (b3), "172, 196 ps"
   ss_hbt_bcs, 0, 17.0 %, 43.0 % (b0), 23.1 % (b3), "183, 208 ps"

The deserialiser of 470fcf2, with its two first-boundary latches and its reset synchroniser, ran at ff_hbt_wcs
by ``python3 tools/crossed.py --crossing ff_hbt_wcs --bench deser`` at 8ed150c, driven by the lane's own slicers
and mux pair at a 0.9 ps step, both start phases (4370 ngspice CPU seconds on one core). Every line and mon matched
the sent PRBS7, and it passed: b0 set-up 28.4 % and hold 27.9 %, the lowest set-up 35.8 % (b3) and the lowest hold
of b1 to b5 34.6 % (b2). The six crossings above were not rerun on that deserialiser.

Not run
-------

.. csv-table::
   :header: "Bench", "Crossings", "Why"

   deser, "cold, cold_high, fast_hot_low, ss_rc_bcs, ff_rc_wcs, ss_hbt_bcs", "not rerun on the deserialiser of 470fcf2 for lack of time; their runs above are of fb082b1"
   clk_path, all, "the runner drives decks only, and the short deck of the earlier crossed runs (231ca7d) is removed"
   "lane, channel", all, no corner bears on the channel and the lane runs at the locked corners
   every bench, "tt, slow, fast", these are not crossings

Slicer DAC rating
-----------------

This item is open (pending row slicer-dac-rating). With the code steps applied, a step from code 0 to +63 lifts
slicer_dac's steering node x by the gate charge of the bit switches to 1.466 V at tt and 1.520 V at fast, and a
sign change kicks the idle emitter en to 1.355 V at fast, against 1.32 V on sg13_lv. These are the whole slicer
bench's figures at the locked corners before the fix below (records of 61caa10 and dc57d6f, tt by ``signoff sim``,
the others with the runner's header), with 1.410 V at slow and 1.290 V at cold. At the crossings but cold x reads
1.413 to 1.517 V at 47d691d (table above). The node follows vcc and the MOS corner.

Of fast, ff_rc_wcs and ff_hbt_wcs, the kick on en is largest at the locked fast corner, which the runner does not
run. In the runs of the fixed DAC, whose kick at fast is 158 mV, the wcs capacitors of ff_rc_wcs take 24 mV off it
and the wcs HBT of ff_hbt_wcs 4 mV. The bench's ratings run reads node voltages to vss, not every pair of
terminals, and the steering switches' drain to gate voltage (1.43 V at fast with the present DAC, 1.234 V with the
fixed one) was read in the cut-down runs only.

Three attempts at the rating are recorded, and none of them is on main. An earlier change against the same kick,
the emitter caps on ep and en in the DAC on main (5fb5413), was made for the cascode's collector to emitter
rating.

1. A bleed of 0.15/10 um on x (a copy of the DAC, failure record of 9bf78b0). The code-0 operating point failed.
2. The cascode base at 0.73 vcc (xrd2 from 40.5 to 36.2 um, every DAC emitter about 57 mV lower at fast) and an 8
   by 8 um cmim on x to absorb the gate charge (a207fe4). It held the rating, but was backed out at b0c1a73. The
   record follows.
3. Dummy switches on x, one a bit at half the bit switch's width (0.25 by 0.13 um at the bit's multiplicity) with
   drain and source on x and the gate on the bit's inverted code, no cap on x, the code inverters at one minimum
   inverter a unit, and the cascode base at 0.73 vcc as in attempt 2 (copies of the DAC at d1d5ed5). It held x to
   1.282 V at fast, but the inverted codes reached 1.326 V and sign_n 1.398 V at fast, and the DAC's current did
   not settle to 1 % within 0.64 ns, so it is not on the branch. Its record follows that of attempt 2.

In a cut-down copy of the slicer bench's ratings run on a copy of the fixed DAC (records of 61caa10), and in
``signoff sim benches/design.toml slicer --corner C -j 1`` at a207fe4 (tt, fast) and 02366c2 (slow, cold,
comments only), the fixed DAC gave these highest sg13_lv node voltages, with no failed operating point and no
safe-operating-area warning.

.. csv-table::
   :header: "Corner or crossing", "Present DAC, V (node)", "Fixed DAC, V (node)", "Fixed DAC, npn13G2 Vce, V"

   tt, 1.466 (x), 1.235 (x), 1.343
   fast, 1.520 (x), 1.298 (en), 1.431
   slow, 1.410 (x), 1.193 (x), 1.275
   cold, 1.290 (x), 1.14 (vdd), 1.369
   cold_high, , 1.26 (vdd), 1.419
   fast_hot_low, , 1.227 (x), 1.277
   ss_rc_bcs, , 1.207 (x), 1.283
   ff_rc_wcs, 1.517 (x), 1.276 (en), 1.395
   ss_hbt_bcs, , 1.209 (en), 1.280
   ff_hbt_wcs, , 1.279 (en), 1.449

The cap on x delays the DAC's current by about 0.8 ns after a step from code 0, so the bench's read 2.14 ns after
the step fell on an overshoot, and the +10 threshold at slow read 23.46 mV against 21.82 mV. The slicer_offset
bench, which reads its decisions 0.64 ns after each code change, went from 2.625 mV (sample 17) to 3.875 mV
(sample 2) worst residual at tt through ``signoff sim signoff/lane.toml slicer_offset --corner tt`` at a207fe4
(20 samples), against 6 mV. In the clean-clone ``.ci/run`` at 0954175, which carried the fix, the cold and fast
lanes ran past the lane bench's 110 minutes and the run failed, and the typical model's front end deck needed
its second start. On a 4 ns window of the typical lane deck the fixed DAC took 3450 Newton iterations against
3114, so whether it made the lanes slower is not settled.

The third attempt was sized on the charge that the bit side puts on x. A deck of the DAC's bit switches, dummies,
dump switches, units and code inverters alone holds x at 1.164 V, its level at code 0 at fast, with the units
off, at the fast corner (17 runs of ``ngspice -b``, 2 ns each). A step of all six bits from 0 to 1.26 V in 50 ps
pushed 23.3 fC into x through the bit switches, and half-width dummies took it back within 0.2 fC by the end of the
edge. The dummies act only once the inverters switch. With the minimum inverters of main, bit 5's inverted code
fell 200 ps late and 22.2 fC stood on x at the end of the edge. With one minimum inverter a unit, 13.4 fC stood on
x 33 ps into the edge. Skewing the inverters towards a wider nmos or pmos, or widening the dummies, left that early
charge between 13.0 and 15.5 fC, and a wider nmos raised the inverted code's overshoot above vdd.

Five cut-down copies of the slicer bench's ratings run then compared the DAC of main with the dummies. Each holds
one slicer and its DAC, fed and loaded as in the bench, and runs ``ngspice -b`` with ``num_threads=1`` and
``tran 1p`` on the kit's sections of a locked corner. The code steps from 0 to +63 at 10 ps, to -63 at 1.6 ns,
back to +63 at 3.2 ns, to 0 at 4.8 ns and to -63 at 6.4 ns, each in 50 ps, and the runs are read to 7.9 ns (79
input bits). The three that were planned to 11.2 ns (main at tt and fast, the dummies with main's base at fast)
stopped at 7.96 ns with timestep too small, as the bench's own ratings run does, so a step from -63 to 0 was not
run. The runs read the peak of every node of an sg13_lv device and of each terminal pair of every DAC device, and
the time from each step until the DAC's differential output current stays within 1 % of its final value. Since
the input and clock repeat every 400 ps, the final value is the current's last 400 ps before the next step,
repeated back over the window, and at code 0 the band is 1 % of full scale. Three earlier runs of main's DAC on
the same deck with 1 ns windows showed that the slicer's input and clock ripple that current by about 45 uA peak
to peak, ten times the band, which is why the final value repeats. Every figure is from the schematic, at d1d5ed5
with the DAC file replaced.

.. csv-table::
   :header: "Figure", "Main, tt", "Main, fast", "Dummies, base 0.75 vcc, fast", "Attempt 3, tt", "Attempt 3, fast"

   "x, V", 1.466, 1.558, 1.310, 1.262, 1.282
   "en, V", 1.293, 1.362, 1.362, 1.241, 1.307
   "ep, V", 1.191, 1.250, 1.253, 1.139, 1.197
   "sign_n, V", 1.454, 1.515, 1.398, 1.343, 1.398
   "code0_n to code5_n, V", 1.276, 1.316, 1.326, 1.292, 1.326
   "Settling from 0 to +63, ps", 808, 643, 801, 782, 801
   "Settling from +63 to -63, ps", 1011, 849, 849, 1011, 849
   "Settling from -63 to +63, ps", 1034, 889, 1049, over 1100, 1049
   "Settling from +63 to 0, ps", 784, 651, 612, 661, 612
   "Settling from 0 to -63, ps", 849, 849, 849, 849, 849

The dummies take x from 1.558 to 1.310 V at fast, and to 1.282 V with the 0.73 vcc base, which takes en from
1.362 to 1.307 V. Two nodes that the bench does not read pass 1.32 V. As a code rises, the inverted code
overshoots vdd through the gate overlap of its inverter and of the dummy, by 66 mV at fast against 56 mV on main.
sign_n, the gate of the 24 um steering switch xmsp, is held only by the 0.3 um pmos of the sign inverter, so it
follows the switch's channel when x and ep move, to 1.515 V at fast on main and 1.398 V with the dummies. The
settling misses 0.64 ns on main as well. After a sign change from -63 to +63 the DAC's current stops for about 300 ps while that pmos
raises sign_n, which takes 600 ps at fast, and then overshoots to about twice its final value. That sign inverter
is as on main in attempt 3. After the other steps at fast the current comes within 2 % in 0.25 to 0.62 ns but
stays outside 1 % for 0.61 to 0.85 ns, on main and with the dummies alike, and the cause of that tail was not
traced. The slicer bench by ``signoff sim`` and the slicer_offset bench were not run on attempt 3.
