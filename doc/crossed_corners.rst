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
   * - slicer
     - pass
     - pass
     - fail
     - fail
     - miss
     - fail
     - miss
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
   * - cold
     - slicer
     - pass
     - 102375 SOA warnings on devices of the bench
   * - cold_high
     - slicer
     - pass
     - 102375 SOA warnings on devices of the bench
   * - fast_hot_low
     - slicer
     - fail
     - signoff sim exit 1; Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xqf:npn13g2_nx_vbic-instance q.xqf.qnpn13g2; and 18 more
   * - ss_rc_bcs
     - slicer
     - fail
     - ngspice exit 1; Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xqf:npn13g2_nx_vbic-instance q.xqf.qnpn13g2; and 46 more
   * - ff_rc_wcs
     - slicer
     - miss
     - lv_node_max_v = 1.329 (<= 1.32, sg13_lv rating); 102375 SOA warnings on devices of the bench
   * - ss_hbt_bcs
     - slicer
     - fail
     - ngspice exit 1; Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xqf:npn13g2_nx_vbic-instance q.xqf.qnpn13g2; and 46 more
   * - ss_hbt_bcs
     - deser
     - miss
     - hold_pct_b0 = 17 (>= 20, 20 % of the incoming bit); hold_pct_b3 = 18.8 (>= 20, 20 % of the incoming bit); hold_pct_b4 = 18.1 (>= 20, 20 % of the incoming bit)
   * - ff_hbt_wcs
     - slicer
     - miss
     - lv_node_max_v = 1.329 (<= 1.32, sg13_lv rating); 102375 SOA warnings on devices of the bench
   * - ff_hbt_wcs
     - deser
     - miss
     - hold_pct_b0 = 15.9 (>= 20, 20 % of the incoming bit)

Every run of termination, bias, cml_latch, ctle, clk_path, dfe_mux, cml2cmos, ctle_pulse and tspc passed, 63
runs in all.

The slicer bench fails at fast_hot_low, ss_rc_bcs and ss_hbt_bcs. In each, the operating point at the first
time point of a search step fails ("Transient op failed, timestep too small"), and every one of the 135 such
failures in these runs names the same device, ``q.xqf.qnpn13g2``. That device is the bench's own ctle follower
replica. The bench reads the data common mode from it once and then turns it off by taking its base to zero,
which leaves vcc from collector to emitter. The same device gives every safe-operating-area warning of the
slicer runs (102375 at cold, each at ``|Vce|`` = 2.375 V), and none comes from the slicer or its DAC. The same
bench at the typical corner, run by ``signoff sim`` with a configuration that lists the block benches, failed
the same way, with 52 failed operating points that all name that device. So the failure belongs to the bench,
not to the crossings. The fix for the bench is to drop the replica from the searched deck once the common mode
is read, or to leave it on. A run with failed steps goes on to print figures that cannot be right, such as
``icc_ma = 8`` and ``clk_to_q_ps = 0`` at fast_hot_low and at typical, which is why such a run counts as
failed and not as judged.

The slicer misses the sg13_lv rating at ff_rc_wcs and at ff_hbt_wcs, with ``lv_node_max_v`` = 1.329 V against
1.32 V. Both crossings keep the fast corner's -20 C, 1.26 V and 2.625 V and differ from it in the resistor and
capacitor corner or in the HBT corner, and both give the same figure. The bench prints only the highest of its
listed nodes (preamp and latch tails, DAC outputs, DAC switch nodes and vdd), so the node was not traced, and
the locked fast corner was not run here for comparison. The likeliest node is the DAC output on its idle side.
At the start of the ratings step xd.en already sat at 1.193 V, and an idle output has little but leakage to
hold it below vcas less one base-emitter drop, which at vcc = 2.625 V and -20 C is about 1.3 V.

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
   * - slicer sensitivity, mV
     - 12.5
     - 12.97
     - ..
     - ..
     - 10.62
     - ..
     - 12.5

Outside the slicer the device ratings hold with margin. The highest npn13G2 collector to emitter voltage is
1.461 V (clock receiver input stage at ff_hbt_wcs), and the lowest CML tail voltage is 0.453 V (the latches
that load the clock buffer in clk_path, at cold) against the 0.25 V that an sg13_lv tail needs.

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
and those of cml_latch and dfe_mux, in its ``may_fail`` entries. The slicer failed at tt as described above.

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
