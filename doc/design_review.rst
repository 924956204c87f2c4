Design review
=============

The lane plan was reviewed before design work by reviewers who had no part in it and read only the
requirements and the plan. Each finding below gives the failing case, its severity, the fix taken into the plan,
and the test or run that covers it. A second review of the plan (cases R1 to R4) was read against the design as
built. Where the covering part is not built yet, the row says so, and the part stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 22 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - critical
     - Coupling capacitors start charged to the first bit and the clock's low level, because the operating
       point takes every source at t = 0. About 54 mV of offset is left at the slicer input at bit 150.
     - Every source holds zero differential for the operating point and starts its edges after t = 0.
     - Lane bench: fails if any coupling capacitor has moved more than 2 mV at the first compared bit
       (``cap_drift_mv``). Unit test ``tests/test_coupling.py`` on a synthetic 5 mV drift, which must fail.
   * - 2
     - critical
     - An uncascoded slicer preamp sees about 1.8 V collector to emitter at cold, over the model's 1.6 V, and the
       CTLE pair reaches 1.65 V at fast with vcm one Vbe below vcc.
     - Cascoded preamp with bases at vcc - 0.3 V, vcm at vcc - 0.6 V.
     - Row ``hbt_soa`` (ngspice's warnings over the lane run). Operating-point test of the largest voltage across
       any sg13_lv device at the fast corner.
   * - 3
     - high
     - Registers and the calibration time-out on clk_word never act while the far end sends no clock.
     - Registers and time-out on pclk, handshake into clk_word, clk_word_alive status.
     - Logic bench cases (registers written before clk_word starts, clk_word stopped in calibration). Not built
       yet.
   * - 4
     - high
     - An upward margin scan that records the first disagreeing code for every pattern reads both zero edges at
       the bottom of the range.
     - First disagreeing code for the ones, last for the zeros, scan_edge_missing for an edge out of range.
     - Logic bench cases against the model's conditioned eye. Not built yet.
   * - 5
     - high
     - A self-synchronising PRBS7 checker counts one flipped bit three times.
     - Self-synchronising form only to gain lock, then a local generator.
     - Logic bench cases with one and five isolated errors. Not built yet. The lane bench's own comparison
       (``measure/prbs.py``) counts bit by bit, tested with one and five flipped bits.
   * - 6
     - high
     - The budget took 200 mVppd as the launched swing, which halves every signal term.
     - 200 mVppd is the open-circuit swing, the CTLE has a DC gain of about 2, and the budget gives a slow figure.
     - Channel bench prints ``launch_mvppd``. The CTLE's DC gain and peaking are in the datasheet from its bench.
       The model bench's slow eye is not built yet.
   * - 7
     - high
     - A calibration time-out leaves the other phase forced to full scale, so PRBS never locks again.
     - Every slicer not under test returns to its previous code on cal_fail or time-out.
     - Logic bench case. Not built yet.
   * - 8
     - medium
     - An exact 5 GHz clock read through interpolated crossings fails a rate minimum of 10 at random.
     - The rate is printed to 0.001 Gb/s.
     - ``tests/test_rate.py``: 4.999 GHz reads 9.998, 5 GHz reads 10.000.
   * - 9
     - medium
     - A 625 MHz capture clock that passes a converter, divider and buffer that the data does not cannot hold a
       margin of 20 % of the receiving clock period.
     - 20 % of the incoming bit period, and the 1.25 GHz clock passes an identical cml2cmos.
     - Deserialiser timing bench ``benches/deser.sp`` at slow and fast, printing every boundary's margins.
   * - 10
     - medium
     - The power budget counted 26 latches where the structure needs 34, and no divided-clock followers.
     - 34 latches at most, 1.25 GHz latches at 0.25 mA, divided-clock buffers counted.
     - Row ``energy`` at typical, and the datasheet's current table from the block benches.
   * - 11
     - low
     - The DAC step referred to the slicer input grows to about 2.3 mV at slow.
     - DAC unit current from a replica of the preamp.
     - Stretch row ``margin_step`` at every corner. Not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R1
     - Staggered deserialiser lines leave a window of 20 to 80 ps at each boundary, and no row measures it.
     - Every 1:2 split re-times its earlier output by one more latch, so both outputs change together and the
       next stage samples mid-bit. The even 5 Gb/s line is re-timed onto the odd line's phase first.
     - Deserialiser timing bench at slow and fast, every boundary against 20 % of its incoming bit period.
   * - R2
     - The PRBS checker locks to a dead lane that puts out only zeros.
     - Lock is refused or dropped on an all-zero word.
     - Logic bench case with a constant-zero input. Not built yet. The lane bench's comparison refuses a dead
       lane (``tests/test_prbs.py``).
   * - R3
     - Multi-bit counters read torn through per-bit synchronisers.
     - Holding register on clk_word, handshake to pclk, last complete copy while clk_word is stopped.
     - Logic bench. Not built yet.
   * - R4
     - A failed or timed-out calibration leaves the slicer under test at a trial code.
     - Restore the previous code of the slicer under test too, on return of clk_word if it was stopped.
     - Logic bench checking all five codes. Not built yet.
