DFE half
========

dfe_half (``circuits/dfe_half.sp``) holds one phase of the loop-unrolled tap: the slicer at +h1, the slicer at
-h1 and the dfe_mux that picks one of them by the other phase's last decision. The lane has two, even and odd,
each select driven from the other's l outputs and each mux latch open in its own half of the 5 GHz clock.
The cell is not drawn yet, so every figure here comes from the schematic with its estimated wire loads.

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

Each corner was run alone on the schematic with
``signoff sim signoff/dfe_half.toml dfe_loop --corner C --schematic --out /work/runs/loop_C``.

.. list-table:: Unrolled tap loop, schematic figures (limit 100 ps, plan 60 ps at slow)
   :header-rows: 1

   * - Corner
     - clk_to_l_ps
     - sel_to_m_ps
     - loop_ps
   * - tt
     - 24.0
     - 10.9
     - 52.6
   * - slow
     - 30.8
     - 14.4
     - 65.5
   * - cold
     - 27.1
     - 12.0
     - 60.9
   * - fast
     - 18.6
     - 8.5
     - 41.7

The loop meets the row's 100 ps at every corner on the schematic, but slow is 5.5 ps over the 60 ps that the
timing budget plans there. The operating point of each run needs gmin stepping, as in the other decks with a
slicer, and at cold it needed source stepping until the deck set a start for vbn.
