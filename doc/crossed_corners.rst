Crossed corners of the block benches
====================================

Each block bench of the lane was run once, outside CI, at seven crossings of process, supply, temperature and
the kit's separate resistor, capacitor and HBT corners, all inside the specification's ranges (2.5 V and 1.2
V, each within 5 %, over -20 to 85 C). The runs were made by ``python3 tools/crossed.py --out
build/crossed_work/run`` with one simulation at a time, and the deserialiser by ``--bench deser`` at the
crossings that time allowed. The benches ran as they stood in the work tree. The leaf cells and every bench
except the deserialiser's were at commit 231ca7d. During some of those runs the runner saw uncommitted changes
under circuits/, and the only file there committed since is circuits/deser.sp, which none of those benches
reads. The deserialiser bench and its check ran at commit 06e33fd, the version without the retiming rank. The
runner started at commit 3722612, and the tables below were judged again from the stored logs, with the
budgets below, by the runner as committed with this document (``python3 tools/crossed.py --collect --rst
FILE`` writes them).

The deck benches ran again at commit 47d691d, after the slicer's neutralisation change. Those runs are given
in the section on the cells of 0237e33, and they take the place of the first tables for the runs they cover.

Crossings
---------

Each crossing starts from a locked corner of the lane configuration and moves some of its keys. Those that
move only supply or temperature run through ``signoff sim --corner CORNER --at``. Those that set a device
group against the MOS corner cannot be made that way, so the runner writes its own header with the kit's
library sections for each group (``cornerMOSlv`` and ``cornerMOShv`` at the MOS corner, ``cornerRES``,
``cornerCAP`` and ``cornerHBT`` at their own, ``cornerDIO`` following the MOS corner). At the typical corner
this header gave the same figures as ``signoff sim`` to the last printed digit on the bias and termination
benches.

.. list-table::
   :header-rows: 1

   * - Crossing
     - From
     - MOS
     - Resistors
     - Capacitors
     - HBT
     - Temperature
     - vdd
     - vcc
     - Run by
   * - cold
     - cold
     - ss
     - wcs
     - wcs
     - wcs
     - -20 C
     - 1.14 V
     - 2.375 V
     - signoff sim
   * - cold_high
     - cold
     - ss
     - wcs
     - wcs
     - wcs
     - -20 C
     - 1.26 V
     - 2.625 V
     - signoff sim
   * - fast_hot_low
     - fast
     - ff
     - bcs
     - bcs
     - bcs
     - 85 C
     - 1.14 V
     - 2.375 V
     - signoff sim
   * - ss_rc_bcs
     - slow
     - ss
     - bcs
     - bcs
     - wcs
     - 85 C
     - 1.14 V
     - 2.375 V
     - own header
   * - ff_rc_wcs
     - fast
     - ff
     - wcs
     - wcs
     - bcs
     - -20 C
     - 1.26 V
     - 2.625 V
     - own header
   * - ss_hbt_bcs
     - slow
     - ss
     - wcs
     - wcs
     - bcs
     - 85 C
     - 1.14 V
     - 2.375 V
     - own header
   * - ff_hbt_wcs
     - fast
     - ff
     - bcs
     - bcs
     - wcs
     - -20 C
     - 1.26 V
     - 2.625 V
     - own header

The locked corner cold is included because no block bench runs at it in CI. A deck that does not use a supply
gets no ``--at`` for it, because ``signoff sim`` refuses one (vdd for termination, cml_latch, clk_path and
dfe_mux, vcc for tspc). On the ``signoff sim`` route the termination bench runs at -20 and 85 C at cold and
cold_high, since its rows sweep temperature. On the header route every bench runs at the crossing's
temperature only.

How a run is judged
-------------------

A run fails when it could not be judged. That is so when ngspice or ``signoff sim`` exits non-zero, when a run
times out, when the log shows an ngspice error, a failed operating point, a step too small or a failed measure
outside the bench's own searches, and when a budgeted figure is missing or is no number. A run misses when it
was judged and a figure lies outside its budget. Each budget is stated by the bench, the block's file, the
specification or the lane's design budgets.

.. list-table::
   :header-rows: 1
   :widths: 16 52 32

   * - Bench
     - Figures
     - Budget
   * - every bench
     - npn13G2 safe-operating-area warnings (``warn=1``) on devices of the block
     - 0
   * - every bench with sg13_lv
     - highest node or terminal voltage that the bench prints for sg13_lv devices
     - 1.32 V at most
   * - every bench with npn13G2
     - highest collector to emitter voltage that the bench prints
     - 1.6 V at most
   * - cml_latch, dfe_mux, clk_path
     - lowest voltage on the sg13_lv tails
     - 0.25 V at least
   * - termination
     - rdiff_ohm, cpad_ff
     - 80 to 125 ohm, 200 fF at least
   * - cml2cmos
     - duty_pct at 1.25 GHz, fmax_over_1g25
     - 45 to 55 %, 1 at least
   * - dfe_mux
     - loop_ps
     - 60 ps at most
   * - tspc
     - div_fmax_over_1g25, flop_setup_ps, flop_hold_ps
     - 1 at least, measured
   * - slicer
     - sensitivity_mv
     - found by the search
   * - deser
     - errors, mon_errors_start0 and 1, words, every setup_pct and hold_pct
     - 0, 0, 1 at least, 20 % at least

Warnings on devices that the bench itself places (a two-level instance name such as ``q.xqf.qnpn13g2``) are
counted apart and listed as a note, since they are no part of the block.

Results
-------

The first table gives each run's result. The second lists every run that did not pass, with the figure against
its budget or the reason it could not be judged, and every run that carries a note.

.. list-table::
   :header-rows: 1

   * - Bench
     - cold
     - cold_high
     - fast_hot_low
     - ss_rc_bcs
     - ff_rc_wcs
     - ss_hbt_bcs
     - ff_hbt_wcs
   * - termination
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - bias
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - cml_latch
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - ctle
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - clk_path
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - dfe_mux
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - cml2cmos
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - ctle_pulse
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - tspc
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - deser
     - not run
     - not run
     - not run
     - not run
     - not run
     - miss
     - miss

.. list-table::
   :header-rows: 1
   :widths: 14 12 8 66

   * - Crossing
     - Bench
     - Result
     - Figure or reason
   * - ss_hbt_bcs
     - deser
     - miss
     - hold_pct_b0 = 17 (>= 20, 20 % of the incoming bit); hold_pct_b3 = 18.8 (>= 20, 20 % of the incoming bit); hold_pct_b4 = 18.1 (>= 20, 20 % of the incoming bit)
   * - ff_hbt_wcs
     - deser
     - miss
     - hold_pct_b0 = 15.9 (>= 20, 20 % of the incoming bit)

Every run of termination, bias, cml_latch, ctle, clk_path, dfe_mux, cml2cmos, ctle_pulse and tspc passed, 63
runs in all.

The slicer's rows of this run are replaced by the section on the slicer below, which gives the cause of its
failed operating points and of its sg13_lv miss.

The deserialiser ran at ss_hbt_bcs and ff_hbt_wcs, the crossings that set the HBT corner against the MOS
corner, where the CML dividers and latches and the CMOS ranks behind cml2cmos move apart the most. Each run
compared at least 8 words in each start phase without error, and every set-up margin was 29.9 % of the
incoming bit or more. The hold margin at the first boundary, b0, is 17.0 % (34.0 ps, worst at xeven) at
ss_hbt_bcs and 15.9 % (31.8 ps, worst at xmon_even) at ff_hbt_wcs, against 20 %. At ss_hbt_bcs b3 and b4 keep
18.8 % (150.5 ps, worst at t6m_e1) and 18.1 % (290.3 ps, worst at t3m_e1), while at ff_hbt_wcs they keep 50.5
% and 34.2 %. The misses at b3 and b4 come only with ss MOS, which points to the capture clocks of the CMOS
ranks, which pass cml2cmos and so arrive latest at ss, against data launched by the fast CML at bcs. The miss
at b0 comes at both crossings. The bench launches its data at fixed delays after the clock crossing (35 ps for
the data, 15 ps for the monitor) rather than through a slicer, so b0's hold margin may rest on those delays
more than on the corner. Neither cause was traced further, and the locked corners were not run here for
comparison.

The cml2cmos bench finds its top rate at exactly 1.25 GHz wherever the MOS corner is ss (cold, cold_high,
ss_rc_bcs and ss_hbt_bcs), since its search steps by 0.625 GHz and 1.875 GHz already fails there. The
converter meets its budget, but the margin above 1.25 GHz at ss is below one step of the search and is not
known more closely.

Figures at the crossings
------------------------

Each entry is the worst value over the runs of that crossing that were judged, so a failed run adds nothing to
it. Pairs and triples are given in the order of the row's name.

.. list-table::
   :header-rows: 1

   * - Figure
     - cold
     - cold_high
     - fast_hot_low
     - ss_rc_bcs
     - ff_rc_wcs
     - ss_hbt_bcs
     - ff_hbt_wcs
   * - highest npn13G2 Vce, V
     - 1.451
     - 1.45
     - 1.332
     - 1.418
     - 1.403
     - 1.321
     - 1.461
   * - highest sg13_lv voltage, V
     - 1.14
     - 1.297
     - 1.035
     - 1.029
     - 1.329
     - 1.013
     - 1.329
   * - lowest CML tail voltage, V
     - 0.4532
     - 0.6904
     - 0.6885
     - 0.6471
     - 0.7252
     - 0.6734
     - 0.7055
   * - termination, ohm (worst)
     - 108.3
     - 108.3
     - 91.55
     - 91.55
     - 108.3
     - 108.2
     - 91.94
   * - pad capacitance, fF (least)
     - 257.2
     - 256.3
     - 221.1
     - 221.1
     - 256.3
     - 259.4
     - 218
   * - DFE loop, ps
     - 40.83
     - 40.37
     - 29.22
     - 35.79
     - 32.59
     - 35.25
     - 33.49
   * - CML latch set-up, ps
     - 15.91
     - 15.65
     - 7.542
     - 9.144
     - 12.73
     - 12.19
     - 10.23
   * - cml2cmos duty cycle, %
     - 48.13
     - 50.69
     - 52.48
     - 50.72
     - 51.91
     - 50.65
     - 52.1
   * - cml2cmos top rate over 1.25 GHz
     - 1
     - 1
     - 1.5
     - 1
     - 1.5
     - 1
     - 1.5
   * - TSPC divider top rate over 1.25 GHz
     - 3.2
     - 4
     - 5.2
     - 3.2
     - 5.6
     - 3.2
     - 5.6
   * - TSPC set-up and hold, ps
     - 105.1 / 59.01
     - 80.25 / 42.3
     - 58.39 / 33.38
     - 101.1 / 56.12
     - 49.93 / 26.89
     - 105.1 / 57.24
     - 48.34 / 26.92
   * - CTLE pulse boost code, main cursor and h1 (mV)
     - 0 / 91.58 / 18.44
     - 1 / 93.25 / 16.65
     - 4 / 60.34 / 9.699
     - 4 / 56.85 / 10.07
     - 1 / 99.66 / 15.8
     - 1 / 80.78 / 18.11
     - 4 / 69.21 / 8.014

The sg13_lv entries of 1.329 V at ff_rc_wcs and ff_hbt_wcs come from the old slicer runs, which the slicer
section below replaces. Outside the slicer the device ratings hold with margin. The highest npn13G2 collector
to emitter voltage is 1.461 V (clock receiver input stage at ff_hbt_wcs), and the lowest CML tail voltage is
0.453 V (the latches that load the clock buffer in clk_path, at cold) against the 0.25 V that an sg13_lv tail
needs.

The CTLE pulse through the channel follows the passive corner most. With bcs resistors and capacitors the main
cursor at the best boost is 56.9 to 69.2 mV, and with wcs it is 80.8 to 99.7 mV. The best boost code moves
between 0 and 4. The model takes its parameters from these benches at its own corner, so the model bench at
the crossings would show what this does to the eye. It was not run here.

Not run
-------

The lane and the channel bench were left out, since no corner bears on the channel and the lane has its own
runs at the locked corners. The locked corners tt, slow and fast were not run by the runner, as they are not
crossings. Each run is one nominal sample, with no mismatch. The deserialiser ran at two crossings only, since
a run takes about 30 minutes (863 and 883 s of analysis for the two start phases at ss_hbt_bcs, 971 and 815 s
at ff_hbt_wcs). A run started at cold was stopped to leave time for those two, and cold, cold_high,
fast_hot_low, ss_rc_bcs and ff_rc_wcs have no deserialiser result. The run at ff_hbt_wcs started at commit
70216cf, whose changes since 06e33fd (the slicer, and a clk_buf parameter whose default keeps the old sizes)
leave the deserialiser's netlist as it was.

The clock path rows above come from its short deck, benches/clk_path.sp at commit 231ca7d, which has since been
replaced by the command bench benches/clk_path.py on the lane's real blocks. The runner drives decks only, so
``make crossed`` no longer runs the clock path, and the clock path at the crossings stays open on the pending
list until the runner can drive a command bench.

Before the crossings, ten of the benches were run once at tt with ``signoff sim`` to time them and to read the
header that it writes. The termination, bias, cml_latch, dfe_mux, ctle, clk_path and ctle_pulse runs gave
figures without error. cml2cmos and tspc were refused there because that configuration listed none of the
measures that their own searches expect to fail (u1 to u3 in cml2cmos, tq in tspc). The runner lists them,
and those of cml_latch and dfe_mux, in its ``may_fail`` entries. The slicer failed at tt in the same way as at
the crossings (see the section on the slicer below).

Rows against the present circuits
---------------------------------

The first tables ran on the leaf cells of commit 231ca7d, the deserialiser and bias section's on those of
fb082b1, and the section that follows on those of 47d691d. The table gives, for each bench, where it ran and
whether the cells that its deck places have changed since its last run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Ran at
     - Cells changed since
     - Rows
   * - termination
     - 231ca7d, 47d691d
     - none
     - current
   * - bias
     - 231ca7d, fb082b1, 47d691d
     - none since fb082b1
     - current
   * - cml_latch
     - 231ca7d, 47d691d
     - none
     - current
   * - dfe_mux
     - 231ca7d, 47d691d
     - none
     - current
   * - ctle
     - 231ca7d, 47d691d
     - none
     - current
   * - ctle_pulse
     - 231ca7d, 47d691d
     - none
     - current
   * - cml2cmos
     - 231ca7d, 47d691d
     - none
     - current
   * - tspc
     - 231ca7d, 47d691d
     - none
     - current at four crossings, older at ss_rc_bcs, ff_rc_wcs and ss_hbt_bcs
   * - clk_path
     - 231ca7d
     - the short deck is removed, clk_rx and clk_buf changed
     - older than the block
   * - deser
     - 06e33fd, fb082b1, 47d691d
     - none since fb082b1
     - current at six crossings, none at ff_hbt_wcs
   * - slicer
     - f72e9be and after, 47d691d
     - none
     - current

Runs on the cells of 0237e33
----------------------------

After the slicer's neutralisation change (0237e33), the runner ran again at commit 47d691d, whose leaf cells,
benches and deserialiser are those of 0237e33. The runs were made by ``python3 tools/crossed.py --out
build/crossed`` with ``--bench`` and ``--crossing`` selections, at most three simulations at a time. The table gives what
ran.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossings
     - Runs at once
   * - slicer
     - all seven
     - 2
   * - ctle, cml2cmos, ctle_pulse
     - all seven
     - 1
   * - termination, bias, cml_latch, dfe_mux
     - all seven
     - 1
   * - tspc
     - cold, cold_high, fast_hot_low, ff_hbt_wcs
     - 2
   * - deser
     - ff_hbt_wcs, stopped
     - 1

The tables below were written by ``python3 tools/crossed.py --out build/crossed --collect --rst FILE``. The
clock path has no row, since the runner cannot drive its command bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - cold
     - cold_high
     - fast_hot_low
     - ss_rc_bcs
     - ff_rc_wcs
     - ss_hbt_bcs
     - ff_hbt_wcs
   * - termination
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - bias
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - cml_latch
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - ctle
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - dfe_mux
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - cml2cmos
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - ctle_pulse
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - tspc
     - pass
     - pass
     - pass
     - not run
     - not run
     - not run
     - pass
   * - slicer
     - pass
     - miss
     - miss
     - miss
     - miss
     - miss
     - miss
   * - deser
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run

.. list-table::
   :header-rows: 1
   :widths: 14 12 8 66

   * - Crossing
     - Bench
     - Result
     - Figure or reason
   * - cold_high
     - slicer
     - miss
     - lv_node_max_v = 1.44 (<= 1.32, sg13_lv rating)
   * - fast_hot_low
     - slicer
     - miss
     - lv_node_max_v = 1.454 (<= 1.32, sg13_lv rating)
   * - ss_rc_bcs
     - slicer
     - miss
     - lv_node_max_v = 1.413 (<= 1.32, sg13_lv rating)
   * - ff_rc_wcs
     - slicer
     - miss
     - lv_node_max_v = 1.517 (<= 1.32, sg13_lv rating)
   * - ss_hbt_bcs
     - slicer
     - miss
     - lv_node_max_v = 1.419 (<= 1.32, sg13_lv rating)
   * - ff_hbt_wcs
     - slicer
     - miss
     - lv_node_max_v = 1.516 (<= 1.32, sg13_lv rating)

.. list-table::
   :header-rows: 1

   * - Figure
     - cold
     - cold_high
     - fast_hot_low
     - ss_rc_bcs
     - ff_rc_wcs
     - ss_hbt_bcs
     - ff_hbt_wcs
   * - highest npn13G2 Vce, V
     - 1.329
     - 1.364
     - 1.277
     - 1.272
     - 1.338
     - 1.28
     - 1.394
   * - highest sg13_lv voltage, V
     - 1.29
     - 1.44
     - 1.454
     - 1.413
     - 1.517
     - 1.419
     - 1.516
   * - lowest CML tail voltage, V
     - 0.4948
     - 0.7364
     - 0.7148
     - 0.6756
     - 0.7677
     - 0.7164
     - 0.7348
   * - termination, ohm (worst)
     - 108.3
     - 108.3
     - 91.55
     - 91.55
     - 108.3
     - 108.2
     - 91.94
   * - pad capacitance, fF (least)
     - 257.2
     - 256.3
     - 221.1
     - 221.1
     - 256.3
     - 259.4
     - 218
   * - DFE loop, ps
     - 40.83
     - 40.37
     - 29.22
     - 35.79
     - 32.59
     - 35.25
     - 33.49
   * - CML latch set-up, ps
     - 15.91
     - 15.65
     - 7.542
     - 9.144
     - 12.73
     - 12.19
     - 10.23
   * - cml2cmos duty cycle, %
     - 47.09
     - 49.88
     - 51.81
     - 49.75
     - 51.34
     - 49.68
     - 51.56
   * - cml2cmos top rate over 1.25 GHz
     - 1
     - 1
     - 1.5
     - 1
     - 1.5
     - 1
     - 1.5
   * - TSPC divider top rate over 1.25 GHz
     - 1.6
     - 2
     - 2.8
     - ..
     - ..
     - ..
     - 3.6
   * - TSPC set-up and hold, ps
     - 107.8 / -21.94
     - 80.03 / -17.76
     - 59.5 / -15.31
     - ..
     - ..
     - ..
     - 48.4 / -11.76
   * - CTLE pulse boost code, main cursor and h1 (mV)
     - 0 / 91.58 / 18.44
     - 1 / 93.25 / 16.65
     - 4 / 60.34 / 9.699
     - 4 / 56.85 / 10.07
     - 1 / 99.66 / 15.8
     - 1 / 80.77 / 18.11
     - 4 / 69.21 / 8.014
   * - slicer sensitivity, mV
     - 10.94
     - 11.56
     - 8.906
     - 9.531
     - 10.31
     - 8.75
     - 11.09

Every run of termination, bias, cml_latch, ctle, dfe_mux, cml2cmos and ctle_pulse passed, with no failed
operating point and no safe-operating-area warning. Their figures agree with those of the run at 231ca7d
above, except the cml2cmos duty cycle, which is 0.5 to 1.1 points lower at every crossing (47.09 % at cold
against 48.13 %) and still within 45 to 55 %. Its loads, the tspc_dff flops, gained their static flop at
75dbb68, after that run. The highest npn13G2 Vce and the lowest CML tail of the table above leave out the
clock path, which set both in the first run.

The slicer bench ran whole at each crossing, every transient starting at code 0, with no failed operating
point and no safe-operating-area warning. It passes at cold and misses its sg13_lv budget at the other six.
Each miss is set by the DAC's steering node x (``lv_node_max_at = xd.x``), which a code step lifts by the
gate charge of the bit switches, as described under the sg13_lv rating below. This is the pending row
slicer-dac-rating, whose fix was backed out at b0c1a73, and no new fault. Where the cut-down ratings run gave
a figure for the present DAC, the whole bench agrees with it (1.290 V at cold, 1.517 V at ff_rc_wcs).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Highest sg13_lv node, V (x)
     - Highest npn13G2 Vce, V
     - Sensitivity, mV
     - DAC step, mV
     - Clock to output, worst, ps
   * - cold
     - 1.290
     - 1.319
     - 10.94
     - 2.098
     - 15.74
   * - cold_high
     - 1.440
     - 1.364
     - 11.56
     - 2.148
     - 15.63
   * - fast_hot_low
     - 1.454
     - 1.277
     - 8.91
     - 1.989
     - 13.18
   * - ss_rc_bcs
     - 1.413
     - 1.272
     - 9.53
     - 1.976
     - 17.26
   * - ff_rc_wcs
     - 1.517
     - 1.338
     - 10.31
     - 2.192
     - 12.63
   * - ss_hbt_bcs
     - 1.419
     - 1.280
     - 8.75
     - 2.132
     - 14.82
   * - ff_hbt_wcs
     - 1.516
     - 1.394
     - 11.09
     - 2.031
     - 13.80

The node follows vcc and the MOS corner. It is lowest at cold (1.14 V vdd, 2.375 V vcc, ss) and highest at
fast with 2.625 V vcc (ff_rc_wcs and ff_hbt_wcs), where it passes the rating by about 0.2 V. The code-0
threshold lies within 0.06 mV of zero everywhere, and the hysteresis within 0.16 mV.

The tspc bench passed at the four crossings where it finished, but its figures have moved since the run at
231ca7d, which predates the static flop in tspc_dff (75dbb68). The divider's top rate over 1.25 GHz fell from
3.2 to 1.6 at cold, 4 to 2 at cold_high, 5.2 to 2.8 at fast_hot_low and 5.6 to 3.6 at ff_hbt_wcs, so at cold
the divider toggles up to 2 GHz against the 1.25 GHz it needs. The flop's set-up time is within 3 ps of the
earlier run (107.8 ps at cold), and its hold time went from 59.0 to -21.9 ps at cold and from 26.9 to -11.8
ps at ff_hbt_wcs. A tspc run took 8 to 11 minutes, against about 2 for cml2cmos.

Not run at 47d691d
~~~~~~~~~~~~~~~~~~

The tspc bench did not finish at ss_rc_bcs, ff_rc_wcs and ss_hbt_bcs, because the runs were stopped to leave
time for this record (ss_rc_bcs and ss_hbt_bcs after 3 and 7 minutes, ff_rc_wcs never started). Its rows there
are those of 231ca7d. The tspc run at ff_hbt_wcs was made in a second output folder on the third core and
copied into the runner's folder before the tables were collected. The deserialiser's run at ff_hbt_wcs was
stopped after 40 minutes, with its first start phase written and its second not, so it has no result, and
ff_hbt_wcs still has no deserialiser run on these cells. Its netlist is unchanged since fb082b1, so the six
results of that run stand. The clock path was not run, and the locked corners and the mismatch samples were
left out as before.

Latch deserialiser and bias start-up at the crossings
-----------------------------------------------------

After the deserialiser's 625 MHz and 312.5 MHz stages were rebuilt from latches and the bias block gained its
start-up branch, the deserialiser and bias benches ran again at the seven crossings, by ``python3
tools/crossed.py --bench deser --bench bias -j 3`` on a clean clone of commit fb082b1, three simulations at a
time, both divider start phases in each deserialiser run. The other benches were not run again.

.. list-table::
   :header-rows: 1

   * - Crossing
     - bias
     - Deserialiser errors
     - b0 hold
     - Lowest set-up
     - Lowest hold, b1 to b5
     - Latch race holds r3, r4
   * - cold
     - pass
     - 0
     - 16.9 %
     - 43.1 % (b0)
     - 25.5 % (b3)
     - 177, 202 ps
   * - cold_high
     - pass
     - 0
     - 16.9 %
     - 40.6 % (b3)
     - 30.8 % (b2)
     - 137, 154 ps
   * - fast_hot_low
     - pass
     - 0
     - 15.3 %
     - 40.0 % (b3)
     - 34.6 % (b2)
     - 104, 117 ps
   * - ff_rc_wcs
     - pass
     - 0
     - 17.0 %
     - 32.9 % (b3)
     - 33.2 % (b2)
     - 86, 98 ps
   * - ss_rc_bcs
     - pass
     - 0
     - 16.9 %
     - 43.1 % (b0)
     - 24.7 % (b3)
     - 172, 196 ps
   * - ss_hbt_bcs
     - pass
     - 0
     - 17.0 %
     - 43.0 % (b0)
     - 23.1 % (b3)
     - 183, 208 ps
   * - ff_hbt_wcs
     - pass
     - not finished
     -
     -
     -
     -

The deserialiser run at ff_hbt_wcs had finished its first start phase but not its second when the work
stopped, so it has no result. Every line and mon matched the sent PRBS7 at each crossing and phase that
finished, and the bias bench passed everywhere with
its start-up branch. The runner marks each deserialiser run a miss, on the b0 hold alone, which is set by the
bench's own sources as at the locked corners (pending list, deser-timing). The b3 and b4 holds that missed at
ss_hbt_bcs on the flops now hold 23.1 % and 28.7 % there.

Slicer bench and its DAC
------------------------

The slicer bench (``benches/slicer.sp``) was run again at commit f72e9be, at tt by ``signoff sim`` with the
configuration that the runner writes, and at fast_hot_low, ss_rc_bcs and ss_hbt_bcs by ``python3
tools/crossed.py --bench slicer``. A bench run holds 76 transients, each from its own operating point. The
operating point failed in 63 of them at tt, 35 at fast_hot_low, 28 at ss_rc_bcs and 7 at ss_hbt_bcs.

Every failure names ``q.xqf.qnpn13g2``, the follower replica, but only because it is the first npn13G2 of the
deck. With the replica taken out, the same operating point fails and names ``xs.xq3``. At tt the 13 runs at
code 0 converged and the 63 at other codes all failed. One operating point at code +10 failed from the zero
start, from node sets at the code-0 solution and from the converged code-0 point alike, and it converged at
once when self-heating was turned off (``selft=0``) on the two DAC cascodes alone. The failure therefore
belongs to the bench's start. It is the npn13G2 self-heating under ngspice's Newton steps at a non-zero DAC
code, neither the replica nor a fault of the block's design. The block keeps that weakness wherever its
operating point is solved at a non-zero code without guesses, which the slicer_offset bench already avoids
with one transient from code 0.

The bench was mended in commit ad9a9b4. Every run now starts at code 0, steps to its code at 10 ps and reads its
decisions 1.6 ns later, when the DAC output at the preamp load has settled to within 0.05 mV. The replica stays
on and drives the data common mode directly, so the 2.5 V across it and its safe-operating-area warnings are
gone. The ratings run's code steps had never reached the DAC, because ngspice reads ``@vs$bit[pwl]`` as an
indexed variable and leaves the source as it was. That run had held the magnitude at 63 and changed only the
sign. With the steps applied, it passes through code 0. It still stops at 7 ns, because a run to 8.6 ns
stopped with timestep too small at 7.96 ns.

The sg13_lv rating
~~~~~~~~~~~~~~~~~~

With the code steps applied, two nodes of the DAC pass 1.32 V. The steering node x floats at code 0 near the
idle emitter, about 1.2 V at fast. When the code steps from 0 to +63, the gate charge of the bit switches lifts
x to 1.52 V at fast and 1.47 V at tt. The rating is then exceeded between x and the bulk of the steering and bit
switches, and between x and the gates of the bit switches that stay off. The idle emitter (en at a positive
code) sits at the cascode base, 0.75 vcc, less one base-emitter drop at the bleed current, which is 1.20 V at
fast. When the sign changes and the steering switch xmsn turns on, its gate kicks en to 1.355 V at fast, across
the drain and bulk of xmsn and the drain and source of the bleed device xmbn. This is the 1.329 V of the
earlier runs at ff_rc_wcs and ff_hbt_wcs, whose ratings run changed only the sign. The level follows vcc and
falls with temperature through the base-emitter drop, and the resistor corner leaves the divider's ratio as it
is. In the runs of the fixed DAC, the idle level at fast is 1.141 V and the kick 158 mV. The wcs capacitors
of ff_rc_wcs leave the level within 2 mV and take 24 mV off the kick, through the larger emitter capacitor. The
wcs HBT of ff_hbt_wcs takes 15 mV off the level and 4 mV off the kick. The locked fast corner is therefore
the worst of the three, and the runner never ran it.

The fix below was in ``circuits/slicer_dac.sp`` from commit a207fe4 and was backed out at b0c1a73. In the
clean-clone ``.ci/run`` at 0954175, which carried it, the cold and fast lanes ran past the lane bench's 110
minutes and the run failed, and the typical model's front end deck needed its second start (without the bias
guesses) in the model bench and the lane bench alike, which it did not need with the present DAC. On a 4 ns
window of the typical lane deck the fixed DAC took 3450 Newton iterations against 3114, run side by side from
the present DAC's held start, so whether it made the lanes slower is not settled. The same run read slicer_offset
with it at 4.125 mV (cold, sample 12) as its worst over the four corners. It lowers the cascode base to 0.73 vcc
(xrd2 from 40.5 to 36.2 um), which lowers every DAC emitter by about 57 mV at fast, and places an 8 by 8 um
cmim capacitor on x to absorb the bit switches' gate charge. The slicer itself is unchanged. The first table
gives the highest sg13_lv node voltage of the ratings run, from a copy of the bench cut down to that run, with
each listed node's maximum printed, run with the runner's own header at each corner on a copy of the DAC
before it was committed. The whole bench's figures at tt, fast and cold agree to the last
digit. The present DAC was run by the cut-down run at fast and ff_rc_wcs, and by the whole bench at tt, fast,
slow and cold.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Present DAC, V (node)
     - Fixed DAC, V (node)
     - Fixed DAC, x and en, V
     - Fixed DAC, npn13G2 Vce, V
   * - tt
     - 1.466 (x)
     - 1.235 (x)
     - 1.235, 1.234
     - 1.343
   * - fast
     - 1.520 (x)
     - 1.298 (en)
     - 1.288, 1.298
     - 1.431
   * - slow
     - 1.410 (x)
     - 1.193 (x)
     - 1.193, 1.183
     - 1.275
   * - cold
     - 1.290 (x)
     - 1.14 (vdd)
     - 1.071, 1.066
     - 1.369
   * - cold_high
     - not run
     - 1.26 (vdd)
     - 1.230, 1.259
     - 1.419
   * - fast_hot_low
     - not run
     - 1.227 (x)
     - 1.227, 1.226
     - 1.277
   * - ss_rc_bcs
     - not run
     - 1.207 (x)
     - 1.207, 1.201
     - 1.283
   * - ff_rc_wcs
     - 1.517 (x)
     - 1.276 (en)
     - 1.272, 1.276
     - 1.395
   * - ss_hbt_bcs
     - not run
     - 1.209 (en)
     - 1.207, 1.209
     - 1.280
   * - ff_hbt_wcs
     - not run
     - 1.279 (en)
     - 1.279, 1.279
     - 1.449

The same runs also printed the steering switches' drain to gate voltage. With the fixed DAC its highest value
is 1.234 V (ep to sign_n, fast), where the present DAC gave 1.43 V at fast. Every operating point of these runs
converged at code 0. The DAC cascodes' collector to emitter voltage rises with the lower emitters, to 1.449 V at
ff_hbt_wcs, against the 1.6 V rating.

Figures at the locked corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole bench ran with the mended bench at each locked corner, before and after the fix to the DAC. The tt
run before the fix was made by ``signoff sim``, and the others with the runner's own header and the DAC file
in question. Each run had no failed operating point and no safe-operating-area warning.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - fast before
     - fast after
     - slow before
     - slow after
     - cold before
     - cold after
   * - Threshold at code 0, mV
     - -0.04
     - -0.04
     - -0.02
     - -0.02
     - -0.06
     - -0.06
     - -0.06
     - -0.06
   * - Threshold at +10, mV
     - 19.82
     - 20.00
     - 18.07
     - 18.07
     - 21.82
     - 23.46
     - 20.20
     - 20.82
   * - Threshold at -10, mV
     - -19.73
     - -19.73
     - -18.03
     - -18.03
     - -21.58
     - -21.33
     - -20.10
     - -20.10
   * - Threshold at +63, mV
     - 129.94
     - 129.86
     - 120.68
     - 120.49
     - 141.05
     - 141.15
     - 132.44
     - 132.44
   * - Threshold at -63, mV
     - -129.55
     - -129.35
     - -120.61
     - -120.19
     - -140.37
     - -140.37
     - -131.91
     - -131.84
   * - DAC step, mV
     - 2.0595
     - 2.0573
     - 1.9150
     - 1.9102
     - 2.2335
     - 2.2343
     - 2.0981
     - 2.0974
   * - Hysteresis, mV
     - 0.04
     - 0.04
     - 0.00
     - 0.00
     - 0.16
     - 0.16
     - 0.16
     - 0.16
   * - Sensitivity, mV
     - 10.00
     - 10.16
     - 10.16
     - 10.00
     - 10.62
     - 11.41
     - 10.94
     - 11.41
   * - Clock to output, worst, ps
     - 14.15
     - 14.16
     - 10.84
     - 10.83
     - 18.73
     - 18.84
     - 15.73
     - 15.77
   * - Clock to output, mean, ps
     - 13.88
     - 13.88
     - 10.71
     - 10.71
     - 18.19
     - 18.18
     - 15.48
     - 15.47
   * - vcc current at +10, mA
     - 2.561
     - 2.563
     - 2.663
     - 2.664
     - 2.477
     - 2.480
     - 2.410
     - 2.411
   * - Highest npn13G2 Vce, V
     - 1.292
     - 1.343
     - 1.375
     - 1.431
     - 1.275
     - 1.275
     - 1.319
     - 1.369
   * - Highest sg13_lv node, V
     - 1.466
     - 1.235
     - 1.520
     - 1.298
     - 1.410
     - 1.193
     - 1.290
     - 1.140

The preamp is unchanged, so its gain is too. The DAC step referred to the input moves by 0.1 % at tt and by
0.25 % at most at the other corners, the offset at code 0 not at all, and the clock to output by 0.11 ps at
most. The thresholds at small codes move more. The +10 threshold rises by 0.18 mV at tt, 0.62 mV at cold and
1.64 mV at slow, and the sensitivity, which is searched about that threshold, by 0.79 mV at slow.

Settling of the steering node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The move at +10 comes from the time at which the bench reads the threshold, and not from the DAC's step. At
code 0 no current flows through the steering switch, so x floats at the level of the emitter on its side. At a
step to a code, x has to fall by about 0.45 V to the level at which the steering switch carries the code's
current, and the units draw that charge from the cap on x before the cascode conducts. The DAC output then
starts about 0.8 ns later than without the cap, and the emitter, which falls by its own drop as the current
starts, makes it overshoot. The bench reads the threshold 2.14 and 2.52 ns after the step, which with the fix
falls on that overshoot.

This was shown at slow on a copy of the slicer bench with a 0 V source in each DAC output, the input at zero
and one transient from code 0 to +10 or to -10, run with the runner's own header at the locked slow corner
(folder ``/work/exp/dac/diag``, outside the repository), with the DAC of commit c6c6dff (before) and the
fixed DAC (after). The table gives the DAC's output current, the difference of its two sides, in uA, averaged
over 0.2 ns about each time, which is counted from the end of the code step.

.. list-table::
   :header-rows: 1

   * - Time after the code step
     - +10 before
     - +10 after
     - -10 before
     - -10 after
   * - 1.14 ns
     - 68.7
     - 1.7
     - -55.7
     - 8.4
   * - 1.54 ns
     - 63.7
     - 33.1
     - -61.4
     - -26.3
   * - 2.14 ns (first read)
     - 62.8
     - 69.0
     - -62.2
     - -61.8
   * - 2.54 ns (near the second read)
     - 62.8
     - 64.0
     - -62.5
     - -62.5
   * - 4.94 ns
     - 62.8
     - 62.8
     - -62.8
     - -62.8

At 4.94 ns the two DACs give the same current within 0.02 %, so the settled step is unchanged, and the model's
slicer sweep, which holds each code for 9 ns and reads its thresholds at 0, +63 and -63 only, takes the step
from the full-scale codes, whose thresholds move by 0.25 % at most. The overshoot at +10 explains the higher
+10 threshold at slow. At -10 the fixed DAC is still 0.6 % short at the first read, and its threshold moves by
0.25 mV towards zero. Neither is an offset of the slicer, since the code-0 threshold does not move.

In the lane the codes are set by the logic and held for at least 256 samples a step, so a code settles long
before it is used, and the delay does not matter there. It does matter to the slicer_offset bench, whose trim
search reads its decisions 0.64 ns after each code change. The current of a code of 1 is 6.3 uA, which by hand
needs about 7 ns to pull x down, so in the search the small codes have not yet reached the slicer. This is the
likely cause of the changed trim decisions below, but the search was not run with a longer wait.

The slicer_offset bench ran by ``signoff sim signoff/lane.toml slicer_offset --corner tt`` with its 20
samples before and after the fix. The worst residual offset went from 2.625 mV (sample 17) to 3.875 mV (sample
2), against 6 mV. Samples 2 and 5, whose untrimmed offset is 3.5 mV, now trim to code 0 in place of -1 and keep
3.875 and 3.625 mV, and sample 8 goes from 0.125 to 1.875 mV at the same code. The other 17 move by 0.25 mV at
most. The trim search also ends on the wrong side of 0 without the fix (sample 17, -0.5 mV untrimmed, trims to
+1 and keeps 2.625 mV), so the search's short wait costs some residual with either DAC.

The fixed DAC through signoff sim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the fix committed, the slicer bench, the slicer_offset bench and the model bench ran by ``signoff sim``
at the locked corners, one simulation a core on two cores (the model bench runs two of its decks at once). The
slicer bench ran from ``benches/design.toml``, which now lists it. Every run below exited 0.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
     - Corners
   * - slicer bench
     - ``signoff sim benches/design.toml slicer --corner C -j 1``
     - a207fe4 (tt, fast), 02366c2 (slow, cold)
     - tt, slow, cold, fast
   * - slicer_offset
     - ``signoff sim signoff/lane.toml slicer_offset --corner C -j 1``
     - a207fe4 (tt), 02366c2 (slow, fast)
     - tt, slow, fast
   * - model
     - ``signoff sim signoff/lane.toml model --corner C -j 1``
     - a207fe4
     - tt, fast

Commit 02366c2 changes only the comments of ``circuits/slicer_dac.sp``, so every run simulated the same DAC.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - cold
     - fast
   * - Highest sg13_lv node, V
     - 1.235
     - 1.193
     - 1.140
     - 1.298
   * - Highest npn13G2 Vce, V
     - 1.343
     - 1.275
     - 1.369
     - 1.431
   * - Safe-operating-area warnings
     - 0
     - 0
     - 0
     - 0
   * - Threshold at +10 and -10, mV
     - 20.00, -19.73
     - 23.46, -21.33
     - 20.82, -20.10
     - 18.07, -18.03
   * - DAC step, mV
     - 2.0573
     - 2.2343
     - 2.0974
     - 1.9102
   * - Sensitivity, mV
     - 10.16
     - 11.41
     - 11.41
     - 10.00
   * - slicer_offset worst residual, mV (sample)
     - 3.875 (2)
     - 3.875 (12)
     - not run
     - 3.375 (12)
   * - model.eye_height_mv
     - 104.4
     - not run
     - not run
     - 86.24
   * - model.xtalk_eye_loss_pct
     - 20.43
     - not run
     - not run
     - 23.55
   * - model.margin_step_mv
     - 2.21
     - not run
     - not run
     - 2.081
   * - Trained codes: boost, slicer thresholds
     - 3, ±10
     - not run
     - not run
     - 4, ±11

The worst residual offset over the 60 samples is 3.875 mV, as it was over the 80 samples of the four corners
before the fix (README, dbda456), against 6 mV. At slow, sample 12 (6 mV untrimmed) trims to -1 and keeps
3.875 mV, where by the 2.23 mV step code -3 would leave about 0.7 mV, which fits the trim search's short wait after each code
change. The slicer figures agree to the last printed digit with the fixed DAC's columns of the table above. The bench
prints ``lv_node_max_at = none`` in every run, so the node that sets the highest sg13_lv voltage comes from the
cut-down runs alone. In the model the DAC enters only through the slicer sweep and the slicer clock decks. The
model's DAC step (margin_step_mv) is 2.21 mV at tt and 2.081 mV at fast, as the last whole sign-off run gave
(2.21 and 2.08 mV at caf8005, README), and the stretch row margin_step stays missed as before. The model bench
was not run before the fix on this revision, so its eye height, crosstalk loss and codes have no before figure
here. The README's 107.7 and 92.3 mV and 19.7 and 22.4 % at tt and fast, with codes ±11 and ±10, come from
older revisions whose model pulse had no zero-frequency term.

Still open
~~~~~~~~~~

The whole slicer bench ran at the seven crossings at 47d691d with the present DAC only, and it misses the
sg13_lv rating at six of them (section on the cells of 0237e33). The fixed DAC's figures at the crossings rest
on the cut-down ratings run, on a copy of the DAC with the same devices as the one that was committed. The
model bench at slow and cold, the slicer_offset bench at cold and the lane bench have not run with the fixed
DAC, and the model has no figures before the fix on this revision. The slicer_offset trim search was not run
with a longer wait after each code change. The operating point of the DAC at a non-zero code still fails from
no guesses, which matters to any deck that starts there. The bench's ratings run checks node voltages to vss
and not every pair of terminals, and the steering switches' drain to gate voltage was read only in the cut-down
runs.
