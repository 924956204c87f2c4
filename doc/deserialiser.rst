Deserialiser
============

The deserialiser (``circuits/deser.sp``) takes the 5 Gb/s decisions of the even and odd dfe_mux latches and
of the monitor slicer. It splits them twice in CML, at 2.5 and 1.25 GHz, converts the eight 1.25 Gb/s lines to
CMOS, and splits them twice more in static latches at 625 and 312.5 MHz. The last stage launches line[31:0]
and mon on the rising edge of k312, and clk_word rises with that edge. Its clock part, the subcircuit
deser_clock, holds the reset synchroniser, the two divider flops and the drivers of the 625 and 312.5 MHz
clocks.

Every figure in this chapter comes from simulation with the kit's models on schematics, except in the section
Drawn dfe_half, where the data slicers and their mux are the extracted dfe_half.

Boundaries
----------

At every 1:2 boundary the earlier bit passes one more latch than the later one, so both outputs change on the
same clock edge and the next stage samples them mid-bit.

.. list-table::
   :header-rows: 1

   * - Boundary
     - Bit period
     - Receiving latches
   * - b0, 5 Gb/s into the deserialiser
     - 200 ps
     - xeven_a and xeven_b open while ck5 is high, xeven while it is low; xmon_mux, xmon_a, xmon_b and
       xmon_even in the same way
   * - b1, 2.5 GHz 1:2
     - 200 ps
     - cml_latch on c2 and c2b
   * - b2, 1.25 GHz 1:2
     - 400 ps
     - cml_latch at 0.25 mA on c1 and c1b
   * - b3, 625 MHz 1:2
     - 800 ps
     - cmos_latch on k625 and k625n
   * - b4, 312.5 MHz 1:2
     - 1.6 ns
     - cmos_latch on k312 and k312n
   * - b5, line and mon into the logic
     - 3.2 ns
     - the logic's flops on the falling edge of clk_word

Inside each stage a latch opens on the edge that closes the one before it. The hold there is one latch's
clock-to-output, to which the 20 % rule does not apply, and the timing check prints these races (r1 to r4) in
picoseconds apart from the boundaries.

.. list-table:: Device counts, by a flattening of the netlist
   :header-rows: 1

   * - Count
     - Before (78632bb)
     - Now
   * - cml_latch
     - 43
     - 47
   * - npn13G2
     - 294
     - 318
   * - sg13_lv instances
     - 1393
     - 1449, of which 52 in the reset synchroniser and 4 in the tails of the added latches

First re-timing boundary
------------------------

The dfe_mux latch is open while ckd is high and xeven while it is low, so xeven closes on the edge that opens
the mux latch. Its hold is the time the bit takes from that edge to xeven's input, and its set-up is the rest of
the 200 ps bit. With the mux latch straight into xeven that was one clock-to-output, 13.6 % of the bit at fast.
Two cml_latch stages open in the mux latch's phase, xeven_a and xeven_b, now sit between the two. They are
transparent when the bit arrives, so they add their data-to-output delay to xeven's hold and no latency, and the
bit order of line[0], line[31] and mon is unchanged. The monitor path has the same two stages, xmon_a and
xmon_b, between xmon_mux and xmon_even.

The added stages close on the falling edge of ck5, so the bit must reach xeven_b's input before that edge. That
set-up is the half period less the mux latch's delay and xeven_a's, and it is the tightest window at slow.
xeven_a therefore runs at 14 units (0.7 mA) for a short delay, and xeven_b at 6 units (0.3 mA) for a long one,
because xeven_b's delay adds to xeven's hold but not to its own set-up. The monitor path is sized alike.

.. list-table:: Sizing runs of the added stages, units of 50 uA
   :header-rows: 1

   * - xeven_a and xmon_a, xeven_b and xmon_b
     - Hold of xeven and xmon_even at fast
     - Set-up of xeven_b and xmon_b at slow
     - Result
   * - 7, 7
     - 25.6 %, 23.9 %
     - 17.6 %, 17.9 %
     - set-up misses at slow
   * - 10, 5
     - 25.9 %, 24.3 %
     - 19.8 %, 20.2 %
     - set-up misses at slow
   * - 14, 5
     - 25.0 %, 23.4 %
     - 21.4 %, 21.9 %
     - the slow lane's deserialiser settling found no operating point in any of its starts
   * - 10, 3 and 14, 3
     - 30.0 %, 28.2 % (10, 3)
     - 19.9 % and 21.5 %
     - xeven_b's output came so late that xeven held only 14.1 % (10, 3) and 10.3 % (14, 3) at slow
   * - 14, 7
     - 23.2 %, 21.7 %
     - not run
     - less hold than 14, 5
   * - 14, 6
     - see the timing bench below
     -
     - kept

The 7, 7 row comes from the timing bench cut to its first 6 ns (first divider phase, PRBS7 at 100 mVppd, 1 ps
step) and the slow column of the other rows from the same bench cut to 4 ns, run by hand with the corner
headers of ``signoff sim`` on copies of 55b168a. The fast column of the other rows comes from a 4 ns hand deck
of the bench's slicers and mux pair, the seven b0 latches, the 2.5 GHz divider and the first b1 latches, which
gave the bench's own 25.5 % for 7, 7. The slow set-up moves with xeven_a's current alone, and the fast hold
falls as xeven_b gets faster.

The added latches draw 2 x (14 + 6) units, 2.0 mA from vcc at tt, which is 5.0 mW or 0.50 pJ/bit at 10 Gb/s,
against the 0.35 pJ/bit that four latches of 7 units would draw.

Reset synchroniser
------------------

The dividers div625 and div312 are the static flop cmos_dff with an asynchronous reset. A release of their reset
while k1 is low lets the master's node mb fall some tens of picoseconds later, and a rising edge of k1 inside
that fall passes a mid-level to the slave, so to k625, k625n and div312. Their reset is therefore taken from
rst_sync, the output of a two-flop synchroniser on k1. Released with k1 high, the dividers' masters are closed
and nothing moves until k1 falls.

The synchroniser is four latches on one complementary pair, k1t and k1c. The pair comes from one driver chain,
as k625 and k625n do: a pre-driver k1x, then a pass gate that is always open into k1t and an inverter into k1c,
with a small cross-coupled pair between the two. The masters are open while k1 is low and the slaves while it
is high. The first master is a cmos_latch whose data is vdd. The other three are cmos_latch_r, a cmos_latch
whose forward inverter is a nand of its storage node and rst_n. A buffer of two inverters drives the dividers'
reset inputs.

rst_n clears the synchroniser asynchronously, through the nand in each latch, in the same way as the cmos_dff's
reset acts at the foot of its forward gate. The dividers must be held with k1 running, held at either level or
stopped with the forwarded clock, and the lane's settling run holds rst_n low with a static clock. A reset that
waited for clock edges would leave the synchroniser, and so the dividers, in whatever state the operating point
found. With the nand, rst_n low defines every node after the first master whatever the clock does, and the
lane's start needs no new node set. The release is then taken in step with k1. Released while k1 is high, the
first slave passes the master's vdd at once, and the second flop takes it on the next rising edge. Released
while k1 is low, the first slave takes it on the next rising edge and the second flop one period later.

.. list-table:: Sizes of the synchroniser
   :header-rows: 1

   * - Devices
     - Size (W/L in um)
     - Reason
   * - pre-driver k1x
     - 1.2 / 0.6 over 0.13
     - keeps the synchroniser's load off k1, which moves k625 by 9 ps at slow (518 against 509 ps after k1);
       at 0.8 / 0.4 it alone took 106 ps at slow
   * - pass gate into k1t, inverter into k1c
     - 0.6 n, 0.9 p; 1.2 / 0.6
     - the pass gate matched to the inverter's delay into four latches' clock inputs
   * - cross-coupled pair
     - 0.3 / 0.15, the kit's minimum
     - pulls k1t and k1c to cross together
   * - cmos_latch_r
     - as cmos_latch, the nand's two nmos at 0.3 in series, its reset pmos at 0.15
     - the series pair pulls down as the latch's single 0.15 device; the reset pmos only holds qb up, and at 0.3 it
       coupled rst_n's edge into qb up to 1.314 V at fast
   * - buffer into the dividers
     - 0.3 / 0.15, then 1.2 / 0.6
     - the latch's own output took 108 ps from 20 % to 80 % at fast into the dividers' 3.4 um of reset gates
       and route

The release reaches the dividers a fixed delay after a rising edge of k1, 282 ps at fast and 600 ps at slow,
whatever the phase of rst_n. At fast that falls in the high phase of k1. At slow it falls 200 ps before the
next rising edge, and div625's master node has settled 80 ps after the release. A faster chain was run and
left out: with the pre-driver and inverter at 1.6 / 0.8 the delay at slow fell to 573 ps, but k1c rose to
1.308 V at fast, 48 mV above vdd. Without the pre-driver the delay was 587 ps, but k625 moved 38 ps later at
slow, against the clock part without a synchroniser. These were hand runs of one running case of the
reset-release deck at slow and fast, on the clock part of 2a03110 with the chain's sizes changed.

Reset release
-------------

``benches/reset_release.sp`` (``make reset_release``) runs six copies of the deserialiser's clock part side
by side: ck5 through 50 ohm a side into the CML dividers and their clock buffers, the 1.25 GHz cml2cmos, and
deser_clock, with the wire and latch loads of the deserialiser's clock nets as capacitors. vdd powers up in
the first nanosecond with rst_n low. In two copies ck5 stops after 20 and 22 periods, which leaves k1 held
high and held low, rst_n rises at 5.55 ns and ck5 starts again at 7.1 ns. In the other four k1 runs, and a first
run of the deck finds a rising edge of k1 and sets the release on it and a quarter, a half and three quarters
of a period later.

``benches/reset_check.py`` reads every node of the synchronisers, dividers and drivers. For each case it counts
the crossings of vdd/2 on sync1, sync2, rst_sync, div625, k625, k625n, div312, k312, k312n and clk_word after the
release that do not reach the far rail within 10 % of vdd, and the stays between 20 % and 80 % of vdd longer
than 200 ps, which lies above the slowest clean edge of these nets (143.5 ps, div312 at slow). It checks that
k1 is held through the release in the held cases, and that div625 does not move while rst_sync is low. It
prints the peak voltage across any two terminals of every sg13_lv device of the synchroniser, the dividers and
the drivers over the whole run, clocked, with the clock held and through the release.

``signoff sim benches/design.toml reset_release --corner slow,fast -j 2`` at 470fcf2 (its clock part is that
of 2a03110) gave the figures below. The six cases are alike in every figure but the peaks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Release phases of the running cases, share of the k1 period
     - 0.000, 0.250, 0.500, 0.750
     - 0.000, 0.250, 0.500, 0.750
   * - Partial swings, all cases and nets
     - 0
     - 0
   * - Stays between 20 % and 80 % over 200 ps
     - 0
     - 0
   * - Longest stay on sync1, sync2, rst_sync
     - 75.5, 70.0, 76.5 ps
     - 33.5, 35.5, 40.5 ps
   * - Moves of div625 while rst_sync is low
     - 0
     - 0
   * - Rising edge of k1 to rst_sync
     - 600.4 ps
     - 281.9 ps
   * - Peak across an sg13_lv device, synchroniser
     - 1.203 V
     - 1.314 V (xsync_m2's pass gate, k1c against sync1)
   * - Peak, div625 and div312
     - 1.217 V, 1.228 V
     - 1.357 V, 1.350 V (the master node m against vss)
   * - Peak, the k625, k312 and clk_word drivers
     - 1.168 V
     - 1.287 V

The synchroniser holds the 1.32 V rating at fast, by 6 mV. The dividers' static flop does not: its master
node reaches 1.357 V in div625 and 1.350 V in div312, as in the earlier clocked run (1.368 V), because the cell
is unchanged (signoff/pending, lv-clocked). Each signoff run took 7.1 minutes of wall time and 842 CPU seconds
for both corners.

Timing bench
------------

The runs of this section are those of the bench before it took the drawn dfe_half (next section).
``benches/deser.sp`` then drove the deserialiser from the lane's own four data slicers, the monitor slicer and
the dfe_mux pair, all on the bench's ck5, at 100 mVppd at the slicers' inputs, inside the lane's 83 to 126 mVppd.
``benches/deser_check.py`` checks the bit order and prints every boundary's set-up and hold, the races, the
delays of dep, dop and dm after their ck5 crossing, and the launch delay of line and mon after clk_word.

A first window of the bench at 1 ps (6 ns, 583 CPU s at fast) put the bench's whole 40 ns at about 65 minutes
a phase, two hours a corner. The bench was therefore shortened. The source now repeats a word of PRBS7 and its
complement (64 bits), so every line and mon change at every word, and each boundary is timed at every clock
edge of a few words. rst_n rises at 1.55 ns, three words after the dividers start are left to settle, and the
next three words (96 bits) are checked, in each divider start phase, in 24 ns (240 bits) a phase. Every
boundary is timed from the launch of the word ahead of the first one checked, about 11 ns.

At a 1 ps step both start phases stopped with "timestep too small" at a source breakpoint, 8.53 ns at fast and
7.82 ns at slow, with a step of 1.25e-24 s. The same stop came at the same time with every npn13G2's
self-heating off, so it is not the self-heating NaN of earlier stops. KLU failed the operating point. At 0.9 ps
the fast window ran through that point, and the bench steps at 0.9 ps at most. The cause is not found.

``signoff sim benches/design.toml deser --corner C -j 1`` at each corner, on the deserialiser of 470fcf2
(unchanged at 8ed150c), one ngspice run a corner, both divider start phases, 0.9 ps step, schematic. Every line
and mon matched the sent PRBS7 in both phases at every corner, and every boundary keeps 21.3 % or more of its
incoming bit period, the least being b0's set-up at slow on xeven_b. Each cell gives set-up, hold and the worst
element of each.

.. list-table:: Set-up and hold, share of the incoming bit period, worst of both start phases
   :header-rows: 1

   * - Boundary
     - Tt
     - Slow
     - Cold
     - Fast
   * - b0, 200 ps
     - 27.3 %, 29.1 % (xeven_b, xmon_even)
     - 21.3 %, 37.4 % (xeven_b, xmon_even)
     - 23.5 %, 33.7 % (xeven_b, xmon_even)
     - 32.6 %, 22.4 % (xeven_b, xmon_even)
   * - b1, 200 ps
     - 61.1 %, 34.0 % (s2o_l1, s2m_e1)
     - 64.6 %, 29.8 % (s2o_e1, s2m_e1)
     - 61.8 %, 32.0 % (s2o_e1, s2m_e1)
     - 58.8 %, 37.6 % (s2o_l1, s2m_e1)
   * - b2, 400 ps
     - 61.5 %, 33.1 % (s1_3_l1, s1m_e1)
     - 64.8 %, 28.6 % (s1_3_e1, s1m_e1)
     - 63.0 %, 30.8 % (s1_3_e1, s1m_e1)
     - 59.0 %, 36.8 % (s1_3_l1, s1m_e1)
   * - b3, 800 ps
     - 43.6 %, 40.4 % (t6_5_l1, t6_7_e1)
     - 54.2 %, 24.1 % (t6_5_l1, t6_6_e1)
     - 54.2 %, 24.6 % (t6_5_l1, t6_6_e1)
     - 37.1 %, 50.3 % (t6_4_l1, t6m_e1)
   * - b4, 1.6 ns
     - 58.4 %, 35.7 % (t3_13_l1, t3_12_e1)
     - 61.5 %, 29.8 % (t3_13_l1, t3_12_e1)
     - 61.4 %, 29.4 % (t3_13_l1, t3_12_e1)
     - 56.4 %, 40.0 % (t3_14_l1, t3_12_e1)
   * - b5, 3.2 ns
     - 45.7 %, 54.0 % (line17, line4)
     - 43.6 %, 56.2 % (line17, line4)
     - 44.0 %, 55.7 % (line17, line4)
     - 47.1 %, 52.9 % (line23, line4)
   * - Errors in line and mon, words checked
     - 0, 3 a phase
     - 0, 3 a phase
     - 0, 3 a phase
     - 0, 3 a phase
   * - vcc and vdd current (phase 0)
     - 21.975 mA, 2.1094 mA
     - 21.056 mA, 1.9886 mA
     - 20.199 mA, 1.9251 mA
     - 23.239 mA, 2.2535 mA


The runs at tt and cold took 2736 and 3011 ngspice CPU seconds for both phases, at slow 4389 and at fast 5168,
each on one core with three to five other simulations sharing the machine. The first boundary's two latches
draw 2.0 mA from vcc at tt, and the clean-clone lane at 8ed150c read 11.62 pJ/bit at tt against 12.

Drawn dfe_half
--------------

The timing bench now drives the deserialiser from two dfe_half, xhalf_e and xhalf_o, wired as in the lane, each
select from the other phase's l outputs. It carries the lane's wire loads between blocks, and its monitor
slicer, DACs, sources and loads are as before. One ck5 still stands for the lane's ck5 and ckd, so each
dfe_half takes it on both clock pairs and ck5 carries one buffer's 30 fF.

.. list-table:: Wire loads of the bench, as in the lane
   :header-rows: 1

   * - Nets
     - Load
   * - sinp, sinn
     - 20 fF
   * - ck5p, ck5n
     - 30 fF
   * - dep, den, dop, don
     - 10 fF
   * - lep, len, lop, lon
     - 8 fF
   * - dmp, dmn, trim_monp, trim_monn
     - 5 fF

``benches/design.toml`` lists dfe_half with its layout and capacitance-only parasitics, as the lane's
configuration does, so ``signoff sim`` extracts ``build/gds/dfe_half.gds`` (``make gds``) and simulates that
netlist. The slicers and mux are the extracted dfe_half; the monitor slicer and the deserialiser are schematic.
The check reads no net inside the slicers or the mux, so its probes are unchanged.

The runs were ``signoff sim benches/design.toml deser --corner C --out /work/runs/deserx_C`` at a28d34f, one
ngspice each, fast and slow side by side and then tt, both divider start phases, 0.9 ps step. Cold was not run.
Each cell gives set-up and hold as a share of the incoming bit period, and the worst element of each.

.. list-table:: Set-up and hold on the extracted dfe_half, worst of both start phases
   :header-rows: 1

   * - Boundary
     - Fast
     - Slow
     - Tt
   * - b0, 200 ps
     - 23.1 %, 22.1 % (xeven_b, xmon_even)
     - 9.5 %, 10.0 % (xeven_b, xeven), a miss
     - 17.2 %, 29.0 % (xeven_b, xmon_even), a miss
   * - b1, 200 ps
     - 49.7 %, 37.2 % (s2o_l1, s2m_e1)
     - 53.9 %, 29.3 % (s2o_e1, s2m_e1)
     - 51.4 %, 33.5 % (s2o_l1, s2m_e1)
   * - b2, 400 ps
     - 59.0 %, 36.8 % (s1_3_l1, s1m_e1)
     - 64.8 %, 28.7 % (s1_3_e1, s1m_e1)
     - 61.5 %, 33.2 % (s1_3_e1, s1m_e1)
   * - b3, 800 ps
     - 37.1 %, 50.3 % (t6_4_l1, t6m_e1)
     - 54.2 %, 24.1 % (t6_5_l1, t6_7_e1)
     - 43.6 %, 40.4 % (t6_5_l1, t6_7_e1)
   * - b4, 1.6 ns
     - 56.4 %, 40.0 % (t3_10_l1, t3_12_e1)
     - 61.5 %, 29.8 % (t3_13_l1, t3_14_e1)
     - 58.4 %, 35.7 % (t3_13_l1, t3_12_e1)
   * - b5, 3.2 ns
     - 47.1 %, 52.9 % (line23, line4)
     - 43.6 %, 56.2 % (line16, line11)
     - 45.7 %, 54.0 % (line23, line4)
   * - Errors in line and mon, words checked
     - 0, 3 a phase
     - 15 in line, 0 in mon, in each phase of 3 words
     - 0, 3 a phase
   * - dep and dop after ck5
     - 45.1 to 48.2 ps
     - 66.7 to 71.0 ps
     - 54.8 to 58.5 ps
   * - vcc and vdd current (phase 0)
     - 23.186 mA, 2.2516 mA
     - 20.994 mA, 1.9336 mA
     - 21.909 mA, 2.1066 mA
   * - ngspice CPU, both phases
     - 3727 s
     - 3442 s
     - 3761 s

Slow misses the first boundary. dep comes 66.7 to 68.8 ps after the rising ck5 crossing, against 36.9 to 37.2 ps
on the schematic dfe_half, so the bit reaches xeven_b's input only 19.0 ps before xeven_b closes. xeven_b does
not resolve it: e5b crosses 20 ps after the next rising crossing and back about 110 ps after it, or not at all,
and 15 of the 96 bits in line are wrong in each start phase. xeven's 10.0 % hold is that late move. The monitor
path has no dfe_half in it and holds 22.0 % set-up on xmon_b at slow.

Tt misses the first boundary too, without a bit error: b0's set-up on xeven_b is 17.2 %, against 27.3 % on the
schematic slicers and mux. Fast keeps every boundary over 20 %, but b0's set-up on xeven_b falls from 32.6 % to
23.1 % with the drawn cell, and b0's hold stays on the monitor path, 22.1 % on xmon_even against 22.4 %. b1's
set-up, where dop enters the deserialiser on s2o, fell by 9.1 to 10.7 points at the three corners and keeps
49.7 % or more. b2 to b5 moved by at most 0.5 points.

Two hand runs on copies of the slow deck, cut to its first 14 ns and the first start phase, place the delay in
the extracted wiring and not in the bench's added loads. They were run with ngspice on the deck and cell netlist
that ``signoff sim`` wrote for slow at a28d34f, one with the extracted dfe_half replaced by its schematic
(``circuits/dfe_half.sp`` and ``circuits/dfe_mux.sp``, no wire loads inside), one with the extracted cell but
without the loads on sinp, sinn, ck5, dm and the monitor's trim nodes that this bench added. The third row is
the first start phase of the slow run above. b0 is timed from 8 ns in all three.

.. list-table:: b0 at slow, first start phase
   :header-rows: 1

   * - dfe_half
     - Bench loads
     - dep after ck5
     - xeven_b set-up
     - xeven hold
     - b0, worst set-up and hold
   * - schematic
     - as the lane
     - 36.9 to 37.2 ps
     - 25.1 %
     - 34.8 %
     - 21.9 %, 34.8 % (xmon_b, xeven)
   * - extracted
     - without the added ones
     - 66.8 to 68.7 ps
     - 9.7 %
     - 9.9 %
     - 9.7 %, 9.9 % (xeven_b, xeven)
   * - extracted
     - as the lane
     - 66.7 to 68.8 ps
     - 9.5 %
     - 10.0 %
     - 9.5 %, 10.0 % (xeven_b, xeven)

The extracted cell puts about 30 ps on the slicer and mux path at slow, where xeven_b's 50.2 ps of set-up on
the schematic cell had 10.2 ps over 20 % to give. Findings 37 and 43 stay open at slow and tt on the drawn dfe_half.
