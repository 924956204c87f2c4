DFE half
========

dfe_half (``circuits/dfe_half.sp``) holds one phase of the loop-unrolled tap: the slicer at +h1, the slicer at
-h1 and the dfe_mux that picks one of them by the other phase's last decision. The lane has two, even and odd,
each select driven from the other's l outputs and each mux latch open in its own half of the 5 GHz clock. It is
the lane's one drawn cell. ``layout/dfe_half.py`` draws it with gdstk from the kit's own device cells, and the
lane simulates its extracted netlist at every corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - inp, inn
     - in
     - CTLE output, both slicers' preamps
   * - ckp, ckn
     - in
     - 5 GHz slicer clock (ck5, swapped on the odd half)
   * - ckdp, ckdn
     - in
     - 5 GHz mux clock (ckd, swapped on the odd half)
   * - selp, seln
     - in
     - the other half's l outputs
   * - qp, qn
     - out
     - the mux latch, to the deserialiser
   * - lp, ln
     - out
     - emitter followers of q, to the other half's select
   * - trim_pp, trim_pn, trim_mp, trim_mn
     - in
     - the slicer DACs' currents, +h1 slicer then -h1 slicer
   * - vcc, vss, vbn, vcas
     - supply, bias
     - 2.5 V, ground, tail bias, preamp cascode bases

Layout
------

The cell is three bands, the +h1 slicer above the mux and the -h1 slicer below it, mirrored, so the two slicers
sit symmetric about the mux and the shared data and clock inputs. Each band has an upper row of npn13G2 and
rppd, a channel, and a lower row of npn13G2, nmos tails and the band's vss rail with its ptap1 substrate ties.
Pins of the upper row come down on Metal5 and those of the lower row come up on Metal3, each to one horizontal
Metal4 track a net in the channel. The script names every track in order, nets of the lower row first, nets of
both rows next and nets of the upper row last, and two nets share a track only where the script checks that
their spans part. Nets that leave a band run on Metal5 straps in a corridor at the cell's left edge, where every
port is labelled on Metal5 in the top cell.

npn13G2 and ptap1 are the kit's cells from sg13g2_pr.gds. The nmos tails (4 um fingers, 1 um long) and the
rppd resistors, turned a quarter so that their terminals lie left and right, are the kit's PCells, drawn by
KLayout's Python ($PYTHON_EXE) into ``build/gds/dfe_half_pcells.gds`` and placed by the script. ``make gds``
writes ``build/gds/dfe_half.gds``, and .ci/run calls it before the sign-off runs. The GDS is never committed.

In each slicer band the output latch lies by the corridor, where its outputs leave for the mux, and the preamp at
the far end. The mux's loop lies by the corridor: the l followers and their level shifts first, then the q loads, the select
pair and the input pairs in the upper row, and the mux latch and its clock pair in the lower row under the input
pairs, so that the select, l and q wires to the ports stay short. p and n tracks of the resistive mux nodes lie a
track apart, so that their coupling is not doubled by the differential swing.

.. figure:: plots/dfe_half.png

   dfe_half as drawn at 4422dd6, from ``$PYTHON_EXE tools/plot_layout.py build/gds/dfe_half.gds
   doc/plots/dfe_half.png`` (the GDS of ``make gds``, kit layer colours, the kit cells' annotation text hidden).

Checks
------

From ``signoff run signoff/dfe_half.toml --only drc,lvs,pex`` at 4422dd6.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - 0 errors (density and antenna rules not run, as signoff states)
   * - LVS, Magic and netgen
     - match, 106 devices and 62 nets on both sides
   * - extraction
     - capacitance only, 692 capacitors, 747.6 fF in all
   * - area
     - 15243 um2 (145.2 by 104.8 um)

Extracted wiring of the nets that set the lane's timing, summed over every capacitor on the net (to ground and to
other nets), from ``signoff extract signoff/dfe_half.toml dfe_half`` at 4422dd6, against the estimates that the
schematic carried before.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Former estimate (fF)
   * - inp, inn
     - 55.4, 56.9
     - none in the cell (20 between blocks)
   * - ckp, ckn
     - 30.5, 30.8
     - none in the cell (30 between blocks)
   * - slicer outputs to the mux (app, amn and their pairs)
     - 30.8 to 33.3
     - 5
   * - slicer master outputs (xsp.mp, xsp.mn)
     - 22.5, 22.3
     - 4
   * - mux select stage outputs (xmux.mp, xmux.mn)
     - 13.2, 14.9
     - 2
   * - qp, qn
     - 14.4, 13.5
     - 4
   * - lp, ln
     - 6.5, 7.4
     - 4
   * - selp, seln
     - 7.5, 5.9
     - none in the cell

Over the lane's two cells the data inputs gain about 110 fF a side and the slicer clock about 60 fF, where the
lane still adds its own estimates between blocks. The mux clock gains 15 fF.

Loop bench
----------

``benches/dfe_loop.sp`` holds two dfe_half, a and b, wired as in the lane, with a's l outputs on b's select and
b's on a's. Each q carries the even line's first deserialiser latch (cml_latch at 14 units on the mux's own
clock) and the lane's 10 fF route, and each l the lane's 8 fF route. vbn and vcas come from the lane's bias block
(``circuits/bias.sp`` on vdd and vcc, 100 uA into iref). The clocks are K-level, 0.3 V single-ended with 30 ps
source edges (10 to 90 %) behind emitter followers, as in the dfe_mux bench, and a's and b's mux clocks come from
separate sources.

b's slicers are held apart by 200 uA out of their trim nodes, +h1 at one and -h1 at zero, so b's q follows a's
decision through b's select. a's slicers both decide a one 100 ps before a's mux latch opens, with a zero held
in that latch until then. b's latch is open from the start and closes a chosen offset after a's opening edge.
The deck checks that a 0 ps offset misses and a 200 ps one captures, bisects between them in 9 steps (0.39 ps),
checks the start and end states at the captured end, and prints nothing for loop_ps when any check fails.

loop_ps is the offset from a's opening clock crossing to b's closing crossing, both read at the cell's ports, at
the captured end of the search. clk_to_l_ps runs from a's opening crossing to a's l crossing, and sel_to_m_ps
from that crossing to the crossing at the input of b's mux latch (``xb.xmux.mp``, ``xb.xmux.mn``). The rest of
loop_ps, the latch's set-up, is not measured on its own.

The row's limit is 100 ps at every corner, and the plan's budget is 60 ps at slow. Runs, one ngspice each:
``signoff sim signoff/dfe_half.toml dfe_loop --corner C`` on the extracted cell (``--schematic`` for the
schematic column), and for 4422dd6 the clean-clone .ci/run's ``signoff run signoff/dfe_half.toml``.

.. list-table:: Unrolled tap loop, loop_ps (clk_to_l_ps, sel_to_m_ps) in ps
   :header-rows: 1

   * - Corner
     - schematic, f1bd5f5
     - extracted, 04f3887
     - extracted, b4d4f01
     - extracted, 4422dd6
   * - tt
     - 46.4
     - 83.9 (41.2, 22.0)
     - 71.1 (27.5, 25.2)
     - 71.1 (27.4, 25.3)
   * - slow
     - 57.7
     - 101.5 (51.1, 27.2)
     - 86.7 (35.2, 30.6)
     - 86.3 (34.9, 30.7)
   * - cold
     - 54.2
     - 98.8 (45.2, 29.4)
     - 75.4 (30.4, 21.9)
     - 80.5 (30.1, 28.1)
   * - fast
     - 37.0
     - 69.5 (33.1, 18.1)
     - 58.5 (21.7, 20.7)
     - 58.9 (21.6, 20.8)

The schematic column has no wiring inside the cell and takes vbn from an ideal 50 uA into one tail unit and vcas
at vcc - 0.3 V (the deck of f1bd5f5). The extracted columns take both from the bias block. The drawn cell of
04f3887 missed the row at slow. Its l followers sank 3 units into about 35 fF (the drawn l and select wires, the
other half's select pair and the lane's 8 fF), so clock to l nearly doubled, and the mux's tracks ran the width of
the cell. At b4d4f01 the followers sink 6 units with their level-shift resistors halved (94.5 ps at slow on the
04f3887 layout), and the mux's loop is packed by the corridor (86.7 ps, 86.3 ps at 4422dd6 with the slicers' output latches moved). The row holds at every corner. The plan's
60 ps at slow is missed by 26.3 ps at 4422dd6 after these three recorded attempts, and stands in signoff/pending
(dfe-loop-budget). The operating point of each run needs gmin stepping, as in the other decks with a slicer.

Lane on the drawn cell
----------------------

The lane simulates the extracted cell at every corner (``signoff sim signoff/lane.toml lane --corner C``, 2 x
512 bits from one settled start). At b4d4f01 the fast lane ran 1024 bits with no error (eye 100.7 mVppd, width
0.869 UI, model against lane 12.43 %), but at slow the checker found no lock: 74 of 288 bits wrong at the best
offset, every wrong bit on an even line. A window of the same slow deck (16 ns from its held start) showed why.
ck5 rises 9 ps after ckd, because the drawn slicers load ck5 with about 80 fF more than ckd. The even slicers'
outputs cross 38 to 50 ps after ckd rises, the mux's q (dep) 83 to 87 ps after, and the deserialiser's first
latch xeven_a passes it on just as ckd falls (97 to 102 ps), after xeven_b has closed. The even line slips by
one bit period, at slow only.

.. list-table:: Attempts at slow, each a lane bench run of 2 x 512 bits unless stated
   :header-rows: 1

   * - Attempt
     - Change
     - Result at slow
   * - 1
     - ckd's clk_buf at stage=0.5, ck5's at 1
     - no lock, 74 of 288 even bits wrong as before; in the window ck5 now rises 2 ps after ckd, dep crosses 75
       to 78 ps and xeven_a's output 88 to 92 ps after ckd rises, still after xeven_b closes
   * - 2
     - attempt 1, and each slicer's output latch by the corridor (slicer outputs 42 to 31 fF, ckp 38 to 31 fF,
       inp 28 to 55 fF)
     - 0 errors in 1024 bits, eye 104.7 mVppd, width 0.852 UI, 10.59 pJ/bit, model against lane 4.32 %
   * - 3
     - attempt 2, and the mux's select stage and latch at 12 units with their loads at 1.65 um
     - 0 errors in 1024 bits, eye 104.7 mVppd, width 0.852 UI, 10.79 pJ/bit, model against lane 4.30 %; not on
       main, since it spends 0.2 pJ/bit of what is left under the typical corner's 12 pJ/bit, and the lane
       shows no margin that it buys

Attempt 2 is on main (4422dd6). The fast lane with attempt 1 ran 1024 bits with no error (eye 100.7 mVppd, width
0.869 UI). The lag of ckd that attempt 1 buys was reviewed (doc/design_review.rst, Drawn dfe_half): 4.8 to 7.6
ps over the corners, which leaves the set-up of xeven_b near zero at slow against the plan's 20 % of the bit
period, so the first boundary stands in signoff/pending (deser-first-boundary) with the monitor path's set-up
(monitor-setup-slow).

Layout fault
------------

``tests/faults/dfe_half_pad_off_terminal.patch`` moves the via pad of each rppd's second terminal from its
terminal onto the resistor body, a slip in the pad's offset. signoff applies it to a copy, rebuilds the GDS with
the script and expects LVS to fail. By hand on a copy at 27174bf it failed LVS with 86 nets in the layout against
62, each resistor's second end left open, and DRC still passed.
