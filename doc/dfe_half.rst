DFE half
========

dfe_half (``circuits/dfe_half.sp``) holds one phase of the loop-unrolled tap: the slicer at +h1, the slicer at
-h1 and the dfe_mux that picks one of them by the other phase's last decision. The lane has two, even and odd,
each select driven from the other's l outputs and each mux latch open in its own half of the 5 GHz clock.
It is drawn by ``layout/dfe_half.py``, and its schematic no longer carries estimated wire loads.

Loop bench
----------

``benches/dfe_loop.sp`` holds two dfe_half, a and b, wired as in the lane, with a's l outputs on b's select and
b's on a's. Each q carries the even line's first deserialiser latch (cml_latch at 14 units on the mux's own
clock) and the lane's 10 fF route, and each l the lane's 8 fF route. Bias is 50 uA into one tail unit and vcas
sits at vcc - 0.3 V, as in the block benches. The clocks are K-level, 0.3 V single-ended with 30 ps source edges
(10 to 90 %) behind emitter followers, as in the dfe_mux bench, and a's and b's mux clocks come from separate
sources.

b's slicers are held apart by 200 uA out of their trim nodes, +h1 at one and -h1 at zero, so b's q follows a's
decision through b's select. a's slicers both decide a one 100 ps before a's mux latch opens, with a zero held
in that latch until then. b's latch is open from the start and closes a chosen offset after a's opening edge.
The deck checks that a 0 ps offset misses and a 200 ps one captures, bisects between them in 9 steps (0.39 ps),
checks the start and end states at the captured end, and prints nothing for loop_ps when any check fails.

loop_ps is the offset from a's opening clock crossing to b's closing crossing, both read at the cell's ports, at
the captured end of the search. clk_to_l_ps runs from a's opening crossing to a's l crossing, and sel_to_m_ps
from that crossing to the crossing at the input of b's mux latch (``xb.xmux.mp``, ``xb.xmux.mn``). The rest of
loop_ps, the latch's set-up, is not measured on its own.

Each corner was run alone, on the schematic with
``signoff sim signoff/dfe_half.toml dfe_loop --corner C --schematic --out /work/runs/loop_C`` and on the
extracted cell (``make gds`` first) with ``signoff sim signoff/dfe_half.toml dfe_loop --corner C --out
/work/runs/loop_ext_C``, both at commit f1bd5f5.

.. list-table:: Unrolled tap loop (limit 100 ps, plan 60 ps at slow)
   :header-rows: 1

   * - Corner
     - Netlist
     - clk_to_l_ps
     - sel_to_m_ps
     - loop_ps
   * - tt
     - schematic
     - 20.6
     - 10.2
     - 46.4
   * - slow
     - schematic
     - 26.5
     - 13.0
     - 57.7
   * - cold
     - schematic
     - 23.1
     - 11.1
     - 54.2
   * - fast
     - schematic
     - 15.7
     - 8.5
     - 37.0
   * - tt
     - extracted
     - 41.3
     - 22.1
     - 83.9
   * - slow
     - extracted
     - 51.2
     - 27.2
     - 101.5
   * - cold
     - extracted
     - 45.4
     - 23.3
     - 93.0
   * - fast
     - extracted
     - 33.2
     - 17.7
     - 69.5

The schematic, without wire loads, meets the 60 ps plan at slow. The extracted cell misses the row at slow by
1.5 ps and takes about 1.8 times the schematic's loop at every corner, its clock to l and select to latch input
both about doubled. Its mux nets carry far more than the estimates did: about 16 to 19 fF on mp, mn, qp and qn,
against 2 and 4 fF, and 12 to 15 fF on the latch's track and tail nodes and the select pair's emitters. Before
the wire loads left the schematic (commit 635affb), the schematic read 52.6, 65.5, 60.9 and 41.7 ps at tt, slow,
cold and fast.

The operating point of each run needs gmin stepping, as in the other decks with a slicer. At cold it needed
source stepping until the deck set a start for vbn.
