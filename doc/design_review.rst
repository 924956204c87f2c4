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
     - Row ``hbt_soa`` (ngspice's warnings over the lane run). The lane bench's check of the largest voltage
       across any sg13_lv device, at every corner.
   * - 3
     - high
     - Registers and the calibration time-out on clk_word never act while the far end sends no clock.
     - Registers and time-out on pclk, handshake into clk_word, clk_word_alive status.
     - Logic bench cases registers_before_clock, clock_stopped_in_calibration and
       calibration_times_out_with_clock_running.
   * - 4
     - high
     - An upward margin scan that records the first disagreeing code for every pattern reads both zero edges at
       the bottom of the range.
     - First disagreeing code for the ones, last for the zeros, scan_edge_missing for an edge out of range.
     - Logic bench cases scan_edges_match_eye (the four edges against the model's conditioned levels within one
       step) and scan_edge_outside_range.
   * - 5
     - high
     - A self-synchronising PRBS7 checker counts one flipped bit three times.
     - Self-synchronising form only to gain lock, then a local generator.
     - Logic bench cases one_error_counted and five_errors_counted. The lane bench's own comparison
       (``measure/prbs.py``) counts bit by bit, tested with one and five flipped bits.
   * - 6
     - high
     - The budget took 200 mVppd as the launched swing, which halves every signal term.
     - 200 mVppd is the open-circuit swing, the CTLE has a DC gain of about 2, and the budget gives a slow figure.
     - Channel bench prints ``launch_mvppd``. The CTLE's DC gain and peaking are in the datasheet from its bench.
       The model bench's eye at slow is printed by the model bench, whose decks at slow still fail their
       operating points (pending list).
   * - 7
     - high
     - A calibration time-out leaves the other phase forced to full scale, so PRBS never locks again.
     - Every slicer not under test returns to its previous code on cal_fail or time-out.
     - Logic bench case offset_beyond_range: cal_fail, every code restored, then PRBS lock without a new
       calibration.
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
     - Stretch row ``margin_step`` at every corner, printed by the model bench (2.08 to 2.36 mV, missed).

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
     - Logic bench case constant_zero_never_locks, and the planted fault ``tests/faults/logic_lock_on_zero.patch``.
       The lane bench's comparison refuses a dead lane (``tests/test_prbs.py``).
   * - R3
     - Multi-bit counters read torn through per-bit synchronisers.
     - Holding register on clk_word, handshake to pclk, last complete copy while clk_word is stopped.
     - Logic bench case counter_read_not_torn (PRBS_ERRORS stepping from 0x00FF to 0x0100).
   * - R4
     - A failed or timed-out calibration leaves the slicer under test at a trial code.
     - Restore the previous code of the slicer under test too, on return of clk_word if it was stopped.
     - Logic bench cases offset_beyond_range and clock_stopped_in_calibration, each checking all five codes.

Review of the typical lane and the revised plan
-----------------------------------------------

The lane that closed at the typical corner was read as at a design review and run in short windows of its own
typical deck, and the revised plan (clock tracking, deserialiser without its retiming rank, logic, model,
layout, flow, faults, CI time) was then worked through by hand by a reviewer with no part in it. No requirement
was eased. Each case below gives the test or run that covers it. Where that part is not built yet, the row says
so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 22 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 12
     - critical
     - The lane's start-up is fragile. At slow the first point fails in the bias block, at tt the power-up stops
       with "timestep too small" at 10 and 20 ps steps, and at fast every safe-operating-area warning and a
       2.42 mV coupling drift come from the power-up alone.
     - The lane starts from its settled operating point and runs to its end whatever the data. Each stop is
       found and removed in the circuit or the bench, never by a tolerance.
     - The lane bench at four corners in CI, which fails on any stop before its end time. It starts from the settled operating point, and an operating point that fails from zero runs again from the same deck's levels without self-heating (doc/lane_step.rst). In the clean-clone sign-off run at caf8005 every corner compared 1024 bits without error, the slow corner at a 5 ps step, because at 10 ps the slow lane stopped twice (5.87 ns on the flops, 32.77 ns on the latch stages), each time naming a diode-connected npn13G2 of the bias block, a cause not yet found. The 20 ps step stands in the pending list (lane-step-range).
   * - 13
     - critical
     - The lane costs 3.0 CPU s a simulated bit, so four corners with the model bench pass the CI bound.
     - At most 1 CPU s a bit: KLU, no retiming rank, and the largest step that keeps the eye within 2 mV and
       every decision the same as a 2 ps run.
     - cpu_s_per_bit printed by the lane bench at each corner, and the step check of doc/lane_step.rst (10 ps with held temperatures against a 2 ps run with self-heating at tt over 200 bits: -1.4 mV, every decision the same). Device loading takes 85 % of the lane's CPU. With the deserialiser's latch stages the lane costs 2.17 (tt), 2.45 (slow, 5 ps), 2.56 (cold) and 2.99 (fast) CPU s a bit in the clean-clone sign-off run at caf8005 (3.07 at tt on the flops), over the 1 s of the plan, and that run of .ci/run took 66 minutes (pending list, lane-cost) In the clean-clone run at 0954175 the typical and slow lanes cost 3.65 and 4.31 CPU s a bit and the cold and fast lanes ran past the bench's 110 minutes. Tolerances, Gear and sources without breakpoints were tried on a 4 ns window and left the time points as they were or doubled the iterations a point (doc/lane_step.rst).
   * - 14
     - high
     - The clock path moves from -23 ps (fast) to +6 ps (slow) against the data, so the lane samples a quarter of
       the UI early at fast.
     - The sampling instant stays within 10 ps of the conditioned eye's centre at every corner.
     - Clock path bench ``benches/clk_path.py`` at four corners (``signoff sim benches/design.toml clk_path``, 254 bits a corner after 64, at the lane's sampling instant and the slicers' thresholds, doc/clock_path.rst): -7.8 ps at tt, -1.1 at slow, -5.9 at cold, -16.8 at fast. Fast stands in the pending list (clock-data-match) with its attempts. The lane bench prints the eye width and its two ends at each corner.
   * - 15
     - high
     - The revised slicer, DAC and offset bench were on a branch that never landed, and the binding offset row
       had no bench.
     - The bench is rebuilt on main.
     - ``benches/slicer_offset.sp`` in the lane configuration, 20 mismatch samples at each of four corners: 3.125 mV worst.
   * - 16
     - medium
     - A final rank of 33 TSPC flip-flops relaunches what the last 1:2 stage already launches.
     - No retiming rank. clk_word is the last stage's 312.5 MHz clock behind its own buffer.
     - ``circuits/deser.sp`` has no retiming rank. Deserialiser timing bench at tt, slow and fast (doc/lane_step.rst), and the lane at four corners.
   * - 17
     - medium
     - The sg13_lv voltage check ran block by block, and the deserialiser's margins at slow and fast were not
       recorded.
     - As planned.
     - The lane bench's sg13_lv check over every device of the lane at its settled start, and the deserialiser's margins at slow and fast, both in doc/lane_step.rst. With the static flop the settled start reads vdd at every corner, but a clocked run at fast reads 1.368 V (finding D1), and two holds miss 20 % (b0, the mux latch's race into xeven, and b3 at slow). All stand in the pending list.
   * - 18
     - low
     - ``make plots`` failed on a fresh machine, because matplotlib was not in the requirements, and the plot
       tool also required a plot name that the make target did not give.
     - matplotlib added. With no argument the tool draws the channel loss and the training trace.
     - ``tests/test_plots.py`` imports the plot tool and checks its failures on missing input. ``python3
       tools/plots.py`` with no argument ran at tt and wrote both plots. ``.ci/run`` installs the requirements.
   * - 19
     - low
     - The measurements lived in model/, where the model's equations must go.
     - model/ holds the equations, measure/ the measurements.
     - Structure: the lane bench, the model and the tests import the measurements from measure/.
   * - 20
     - critical
     - The clock passes stages that the data does not, the model had no clock path, and the eye was read at the
       clock crossing rather than at the instant whose input the latch holds.
     - Skew within 10 ps, the eye sampled at the clock crossing less the preamp's measured delay, and the model
       sampling at the measured instant of its corner.
     - Clock path bench at four corners. The model samples at the clock crossing less the preamp's delay, both measured by its own decks at the corner (``benches/model.py``). The lane bench still reads its eye at the clock crossing, which the pending list states.
   * - 21
     - high
     - Without a retiming rank, line and mon change 50 to 150 ps after the internal edge, and logic capturing on
       the same edge of clk_word is torn at fast.
     - The logic captures line and mon on the falling edge of clk_word, and the SDC gives them input delays from
       the deserialiser's launch at slow and fast.
     - The logic captures line and mon on the falling edge of clk_word (``rtl/lane_engine.sv``). The deserialiser timing bench prints the launch delays after the rising edge of clk_word (static flop: slow 312 to 418 ps, fast 151 to 197 ps) for the flow's input delays. The flow is not built yet.
   * - 22
     - high
     - A DAC or follower sink of sg13_lv devices on the slicer's 2.5 V nodes would pass twice the 1.32 V rating.
     - npn13G2 cascodes on the DAC outputs and rppd sinks under the followers.
     - The lane bench's sg13_lv check (above) and hbt_soa at every corner.
   * - 23
     - high
     - With the forwarded clock stopped, the CML dividers can free-run, so clk_word need not stop and a
       calibration or adaptation would run on a dead lane.
     - clk_word_alive only while clk_word's rate against pclk is within 10 % of 312.5 MHz. Calibration ends as on
       a time-out, a margin scan ends and adaptation freezes when it drops.
     - Logic bench cases clock_stopped_in_calibration, clock_fast_clears_alive and scan_ends_on_clock_loss. Clock path bench with a 20 ns stop: clk_word stopped at tt and fast at 87dd3cd and at slow on this revision (three edges at 311.1 MHz before, none during, two after), so no clock-loss detector is built. At cold the stop deck's clock never ran before the stop, and that reading is open (pending, clk-path-in-ci).
   * - 24
     - medium
     - Victim and aggressor share PRBS7's period, so a fixed offset exercises one alignment of 127.
     - The model sweeps all 127 offsets and the UI in 0.1 UI steps, reports the worst, and the lane runs there.
     - The model bench sweeps 127 offsets and ten phases and prints the worst with xtalk_loss_pct (met at every corner, 18.7 to 22.4 %). The lane bench runs the model and the logic's training at its corner and puts the neighbour at the model's worst alignment (tt 99 bits and 0.4 UI, cold 75 and 0.5).
   * - 25
     - medium
     - The lane's bias was still settling while bits were compared (vcc current up 3 mA across the window).
     - The lane starts from its settled operating point.
     - The lane bench fails if either supply current moves more than 1 % between the first and last tenth of the compared bits (``measure/settling.py``, ``tests/test_settling.py`` with a synthetic drifting current).

Deserialiser flop review
------------------------

The deserialiser's CMOS flop (cell tspc_dff, name kept) became a static master-slave flop of 22 devices,
because the single-phase flop's stacked and precharged nodes passed the rails by about 0.2 V at each clock edge
and floated while the clock was held (1.393 V across an sg13_lv device at cold). Three clock drivers moved with
it: c2 at full stage current, k625n off k625x, and div312 on k625x. A reviewer with no part in the design read
only the specification and the changed plan, sized a flop of that description by hand and ran it in ngspice
at ss, tt and ff. The findings are against that hand-sized flop, not the project's cell.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 22 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - The static flop still passes the 1.32 V rating in clocked operation at ff, -20 C and 625 MHz: 1.45 V
       across a keeper's clock device, 1.39 V at a forward gate's output. Any sg13_lv gate overshoots by more
       than the 60 mV between vdd and the rating at fast.
     - Open. The rule needs to say whether it bounds a peak or a sustained voltage before the flop is chosen
       again.
     - The lane bench's sg13_lv check reads the settled start only (tt 1.200, slow 1.140, cold 1.140, fast
       1.260 V in the sign-off run). A clocked run of the project's deserialiser at fast read 1.368 V
       (master node of div625). Pending list, lv-clocked.
   * - D2
     - medium
     - Master and slave reset to opposite values, so q falls at the release of rst_n with no clock edge when
       the clock is held high, and a running clock can give div625 a runt at release.
     - Open. Master and slave to reset to the same value.
     - Not covered yet: a reset-release deck with the clock held high, held low and running. Pending list,
       deser-flop-reset.
   * - D3
     - medium
     - At the 1.25 Gb/s to 625 MHz boundary the sampling edge depends on which edge div625 toggles on, which
       the plan does not state. On the wrong edge the sample lands more than 578 ps after the data change at
       ss.
     - The deserialiser timing bench reads the margin at each boundary.
     - ``make deser_timing`` at slow and fast on the new flop (doc/lane_step.rst): b2 hold 28.3 % slow,
       36.6 % fast; every line matched the sent PRBS7 at both divider phases.
   * - D4
     - medium
     - Which k625x edge clocks div312 is not stated; on the launch edge the 312.5 MHz sample falls a few tens
       of ps after the data change.
     - div312 on k625x with the 312.5 MHz edges mid-bit of the 625 Mb/s lines.
     - ``make deser_timing``: b4 hold 24.2 % slow, 37.4 % fast.
   * - D5
     - medium
     - The plan's Verification table has no deserialiser timing bench, though the 20 % rule and the SDC's input
       delays depend on one.
     - The bench exists outside CI (``benches/deser.sp`` with ``benches/deser_check.py``).
     - ``make deser_timing``. b3 hold 15.5 % at slow, and b0 stand in the pending list (deser-timing). With the lane's own slicers and mux pair driving the bench (97d35da), b0's hold is the race of the mux latch into xeven, 13.6 % at fast (xmon_even 10.7 %), so it is the circuit's, not the bench's.
   * - D6
     - high
     - 2249 sg13_lv devices in the lane against 1546 raise the cost of a lane bit by about 1.45 times,
       against the 1 CPU s a bit of the plan.
     - Open. Reset only in the dividers would save four devices a data flop.
     - cpu_s_per_bit printed by the lane bench at each corner (lane-cost in the pending list).

Deserialiser latch review
-------------------------

The deserialiser's 625 MHz and 312.5 MHz 1:2 stages were rebuilt from a new cell, cmos_latch, a static D latch
of 8 devices on shared true and complement clocks without reset, in place of the 76 data flops of 22 devices.
The earlier bit passes three latches and the later two, as the plan's deserialiser paragraph states, and the
two dividers stay reset flops. A reviewer with no part in the design read only the specification and the
changed plan, sized a latch of that description by hand and ran it in ngspice at ss, tt and ff. The findings
are against that hand-sized latch, not the project's cell.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 22 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D7
     - high
     - The change cuts the device evaluation a Newton iteration by about 26 %, so the lane still costs about
       1.9 to 3 CPU s a simulated bit against 1, and about 35 to 57 minutes a corner.
     - Open. The deserialiser fell from 2013 to 1393 sg13_lv devices and the lane from 2249 to 1629.
     - cpu_s_per_bit printed by the lane bench at each corner (lane-cost in the pending list).
   * - D8
     - high
     - The specification asks for TSPC CMOS below 1.25 GHz, and the latch is a static two-phase latch.
     - Open. The single-phase flop's nodes passed the sg13_lv rating at every clock edge and floated with the
       clock held (doc/failures.rst), so the static latch stays until a single-phase design meets the rating.
     - Pending list, deser-tspc.
   * - D9
     - high
     - At the 625 Mb/s to 312.5 MHz boundary neither plain choice of k312 edge keeps 20 % set-up and hold at
       both slow and fast with the reviewer's sizes.
     - div312 stays on k625x, and the k312 chain was matched.
     - ``make deser_timing`` at every corner and both divider start phases (doc/lane_step.rst): b4 61.3 %
       set-up and 28.7 % hold at slow, 56.3 % and 39.4 % at fast.
   * - D10
     - medium
     - Inside a stage one latch opens on the edge its neighbour closes, so the only hold there is one latch's
       clock-to-output, and the 20 % rule of the stage's input period cannot apply.
     - The timing check prints these races (r3, r4) apart from the boundaries.
     - ``make deser_timing``: r3 184 ps and r4 208 ps at slow, 81 and 93 ps at fast, against clock skews
       of -10 to +10 ps between a stage's true and complement clocks.
   * - D11
     - high
     - The latch's output overshoots to 1.32 to 1.33 V at ff, -20 C, and its storage node reaches 1.345 V with
       120 ps of clock skew.
     - Forward and output inverters and pass gates resized; the data delay built of minimum-length inverters.
     - A clocked deserialiser run at fast (4 to 40 ns): every latch, clock driver and delay inverter at or
       below 1.310 V; div625 1.368 V and div312 1.350 V, both on the unchanged reset flop (D1, lv-clocked).
   * - D12
     - medium
     - The data latches have no reset, so line and mon carry no defined value until the first words have
       passed; an unknown on them in a logic simulation would poison the checker's counters.
     - None in the circuit. The PRBS checker takes lock only on a 64-bit word whose every bit obeys the PRBS7
       recurrence with the word before, and in the lane bench every latch starts from its settled state.
     - Not covered yet: a reset test that drives unknowns on line and mon for the first words.
   * - D13
     - low
     - At the 1.25 Gb/s to 625 MHz boundary the set-up at slow is 25 %, which a 5 % cml2cmos duty error would
       use up.
     - A tracking data delay on each 1.25 Gb/s line, which moved the margins.
     - ``make deser_timing``: b3 51.0 % set-up and 24.8 % hold at slow, 35.5 % and 51.4 % at fast.

Review of the trained lane
--------------------------

The lane trained by the logic on the model and closed at the four corners was reviewed from a clean-clone CI
run, its netlists, benches and records, hand cases through the changed blocks, an independent recomputation of
the model's pulses and eyes, logic cases outside the logic bench, a run on a channel other than the project's
own, and timed windows of the typical lane deck. Each finding gives the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 22 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 26
     - high
     - The eye width was read with the best threshold at each offset over -0.5 to +0.5 UI, so the lane and the
       model read 1.0 UI, the scan's own width, at every corner.
     - The width is read at the data slicers' own thresholds (code times DAC step plus the slicer's offset),
       +h1 after a one and -h1 after a zero, over -1 to +1 UI, and a span that reaches a scan end fails.
     - ``tests/test_eye.py`` (a linear pulse that the earlier reading leaves open at ±0.5 UI and the new one
       closes at ±0.45 UI, both scan ends, a swapped h1 sign, garbled input). eye_width and its two ends at
       every corner in the lane bench (doc/eye.rst).
   * - 27
     - medium
     - The preamp delay was read while the clocked latch kicked back into the preamp output, -0.37 ps at fast,
       and the lane never took it off the clock crossing.
     - The delay is read on slicer em with its clock held (4.16 ps tt, 5.63 slow, 4.70 cold, 2.88 fast), and
       the lane and the model sample at the crossing less that delay. It agrees with a .ac of the preamp at tt
       (4.29 ps) and is half the hand figure of 9.3 ps, which is open (pending, preamp-delay).
     - ``tests/test_model_timing.py`` (a single pole with a known delay, a delayed copy in both orders,
       garbled input); the model bench's preamp_delay_ps at every corner.
   * - 28
     - medium
     - The model's pulse lost its zero-frequency term, so every cursor sat 0.9 mV low at tt.
     - The pulse's dc coefficient is extrapolated from the first two harmonics, the gain a bit sees within one
       period. At tt main, h1, h2 and h3 moved from 73.90, 20.87, -0.50, 0.37 to 74.85, 21.71, 0.40, 1.27 mV.
     - ``tests/test_model_channel.py``, a flat channel with main 100 and h1 25 mV, every cursor within 0.1 mV
       (the earlier code gave 99.01, 24.02, -0.98 and -0.99 mV on the same grid).
   * - 29
     - high
     - The dividers' flop took rst_n asynchronously with k1 running, and a k1 edge in the release window could
       make a runt on k625, k625n and div312.
     - Open. TSPC dividers with reset (tspc_dff_r), released through a two-flop synchroniser on k1, were built
       and backed out, because the slow lane's deserialiser settling failed with them in a sign-off run. D2 is
       corrected below.
     - Pending, deser-flop-reset. With the TSPC dividers a reset-release deck (k1 held high, held low and
       running at four release phases) made no runt at slow and fast (doc/lane_step.rst).
   * - 30
     - medium
     - The bias block's start-up branch was never driven in CI.
     - A power-up deck ramps vcc and vdd from zero in 100 ns with iref present.
     - bias_start at every corner in the lane configuration, rows bias_start_settle (at most 115 ns) and
       bias_start_vbn (within 1 % of the operating point).
   * - 31
     - high
     - A TRIM write during calibration was lost under its result, a running scan took a later SCAN write, and
       a sample count of zero ran a scan for about 27 ms.
     - Each engine keeps its settings from its start. Writes to registers that a running engine owns, and
       settings out of range, are refused with pslverr and the sticky STATUS bit write_refused.
     - Logic bench cases calibration_owns_codes, adaptation_owns_codes, scan_owns_settings,
       scan_settings_out_of_range, codes_out_of_range, writes_kept_after_timeout and
       calibration_withdrawn_in_crossing (23 cases in all).
   * - 32
     - medium
     - The PRBS7 eye is optimistic against longer patterns.
     - The model bench prints its peak-distortion eye, every cursor other than h1 at its worst sign and the
       neighbour at its worst phase, as a figure that gates nothing.
     - model.peak_distortion_mv at every corner (84.3, 82.6, 98.5 and 74.5 mVppd at tt, slow, cold and fast,
       doc/datasheet.rst), and a unit test on a pulse with known cursors.
   * - 33
     - high
     - On a channel other than the project's own the slicer_clock deck's operating point failed after an
       npn13G2 self-heating node went to NaN, so neither the model nor the lane ran.
     - Open. Operating points without the thermal node, each device held at power times rth from two passes,
       removed the NaN, but at tt and slow the front end's .ac deck then needed gmin stepping at every boost,
       so that start was backed out (doc/failures.rst).
     - Pending, model-deck-start and channel-length. With the first held start the model and a 256-bit lane at
       tt ran without error on the channel at 0.8 and 1.2 of its length (eyes 122.0 and 79.1 mVppd, schematic).
       A second held start with 72 to 106 nodesets (7dafd5c to edde61c) removed the NaN at four corners, but
       every operating point still needed gmin stepping and the model bench's decks cost more than main's, so it
       was backed out too (41ec0a6, doc/lane_step.rst). The gmin stepping of every deck with a slicer came from
       the slicer's neutralisation devices, whose base and emitter shared a node. With their emitters on their
       bases through 0.65 kohm (0237e33) the front end's deck runs without gmin stepping or NaN at tt and cold, and at slow and fast still needs it. The slicer_clock
       and slicer_sweep decks and the lane's start still print the NaN once (doc/lane_step.rst, Newton start).
       With that fix ``make channel_length`` (9b38a4e) ran the model and a trained 256-bit lane at tt on the
       channel at 0.8 and 1.2 of its length: no errors, lane eyes 115.1 and 78.97 mVppd, model against lane
       4.58 and 1.59 % (schematic, doc/lane_step.rst, Channel length). model-deck-start stays pending.
   * - 34
     - high
     - The 625 and 312.5 MHz stages were static latches, not the TSPC that the specification asks for.
     - Open. Split-output TSPC flops with 3 to 6 fF on every floating node were built in three attempts, and
       the data flops peaked at 1.338 V in the deserialiser at fast, so the data stages stay static latches. The
       TSPC dividers were backed out with finding 29.
     - Pending, deser-tspc. The flop stress deck at fast and cold, clocked and with the clock held high and low
       for 50 ns, and a lane at tt with TSPC stages (2.93 CPU s a bit with other simulations sharing the cores),
       recorded in doc/lane_step.rst.

The record of D2 in the deserialiser flop review did not match the netlist. The static divider flop reset master
and slave to the same value (mb and s high, q low), so q did not move at the release of rst_n with k1 held high
or low. With k1 running it could: with k1 low the master is open and mb falls 30 to 50 ps after rst_n rises, and a
rising k1 edge inside that window passes a mid-level to the slave. Finding 29 covers that case.

Review of the repairs
---------------------

The repairs of the trained lane were reviewed against the clean-clone CI run at 76d5285, the deserialiser bench
driven by the lane's slicers and mux pair, the supply check's windows and the records. Each finding gives the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 22 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 35
     - high
     - CI's critical path was one lane transient of 1088 bits a corner, 32 to 46 minutes, and .ci/run ran its
       configurations one after another.
     - Each corner's 1024 bits in two transients of 512 side by side from one settled start, and .ci/run starts
       each configuration with its share of the cores. The model's block decks run once a corner for the model
       and lane benches (6029fb0).
     - Clean-clone .ci/run at 60c5727: 37.9 wall minutes, SIGNOFF OPEN with only the flow rows open. Per-bench times in doc/ci_time.rst. The lane's cost a bit stays pending
       (lane-cost).
   * - 36
     - high
     - The static divider flop took rst_n asynchronously with k1 running.
     - A two-flop synchroniser on k1 of cmos_latch and cmos_latch_r releases div625 and div312 (470fcf2).
     - ``make reset_release`` at slow and fast (470fcf2): no runt or mid-level in any of the six cases
       (doc/deserialiser.rst). The lane ran 1024 bits without error at four corners with it (clean-clone runs at 8ed150c and 60c5727).
   * - 37
     - medium
     - The first re-timing boundary held 13.6 % on xeven and 10.7 % on xmon_even at fast.
     - Two CML latches ahead of xeven and two on the monitor path (470fcf2).
     - ``signoff sim benches/design.toml deser`` at tt, slow, cold and fast, 0.9 ps step: every boundary at
       21.3 % or more (doc/deserialiser.rst). Energy at tt 11.62 pJ/bit in the clean-clone run at 8ed150c.
       On the extracted dfe_half, the same bench at fast, slow and tt (a28d34f) misses: b0's set-up on xeven_b
       reads 9.5 % at slow, with 15 of 96 bits wrong in each start phase, and 17.2 % at tt; fast keeps every
       boundary at 22.1 % or more. Cold not run (Deserialiser, section Drawn dfe_half).
   * - 38
     - low
     - The model bench failed on a channel without the length parameter that the lane accepted.
     - Both benches pass length alike, and a channel without it stops both with an error that names it.
     - ``tests/test_channel_length.py`` on ``tests/cases/channel_no_length.sp``.
   * - 39
     - medium
     - The README's results mixed four commits.
     - The README's results and the datasheet come from one clean-clone run, named once.
     - README and doc/datasheet.rst, from the clean-clone run at 8ed150c.
   * - 40
     - low
     - The cell tspc_dff was a static master-slave flop.
     - Renamed cmos_dff, with its bench ``benches/cmos_dff.sp``.
     - No cell is named tspc_dff. TSPC stays pending (deser-tspc).
   * - 41
     - high
     - Four runs of 256 bits a corner would simulate 178 ns against 121 ns and overload the cores.
     - Two runs of 512 bits, one ngspice thread each, and each configuration with its share of the cores.
     - The lane bench prints runs, each run's errors and bits and CPU; clean-clone .ci/run at 60c5727 in 37.9 wall minutes.
   * - 42
     - high
     - The supply check's windows in a short run lay too close to see finding 25's drift, and its guard sat on
       equality.
     - Each run is held to one 1024-bit run's drift rate (0.4286 % over 512 bits), with a tolerance on the guard.
       The energy window is stated.
     - Unit tests in ``tests/test_settling.py``: finding 25's drift on a 512-bit window fails, the settled lane's
       passes, and the guard's edge holds.
   * - 43
     - medium
     - One more CML stage ahead of xeven would not reach 20 % hold at fast.
     - Two stages, xeven_a at 14 units and xeven_b at 6, as on the monitor path.
     - The deserialiser timing bench at four corners, as for finding 37. On the extracted dfe_half it misses
       at slow and tt, as for finding 37.
   * - 44
     - medium
     - A synchroniser of the static flop would hold its master node at vdd and float it at every k1 edge.
     - The synchroniser is built of cmos_latch pairs on one k1 pair from one driver chain.
     - ``make reset_release`` at fast: the synchroniser's nodes peak at 1.314 V clocked. The dividers' own
       1.357 V stays pending (lv-clocked).
   * - 45
     - low
     - prbs_bits counted bits in each transistor lane run, and a transient now compares 512.
     - A lane run at a corner is the bench's two transients from one settled start.
     - The lane bench prints runs and each run's bits; the datasheet states 2 x 512 bits from one settled start.
   * - 46
     - medium
     - Found after this review: the datasheet gave no pclk rate, quiet calibration input or far-end idle level,
       and a 2 mV DAC step against 2.08 to 2.36 mV.
     - Stated in Lane ports and Control registers.
     - doc/datasheet.rst

Drawn dfe_half
--------------

dfe_half was drawn and the lane was put on its extracted netlist. At slow the even line then slipped by one bit
(doc/dfe_half.rst, Lane on the drawn cell), and the first repair proposed was a change of the plan's clocking:
ckd's clk_buf at stage=0.5 against ck5's at 1, so that ckd lags ck5. A reviewer with no part in the design read
only the specification, the plan and the change, worked the cases below by hand and in small ngspice decks of
its own (a stand-in clk_rx, stand-in slicer clock loads, the real clk_buf, cml_latch and deserialiser front at
slow, cold and fast), and ran none of the project's benches. Its findings and the cases that held:

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Finding
     - Resolution
     - Test or run
   * - R1
     - critical
     - Halving ckd's stage current delays ckd by only 7.6 ps at slow (6.6 cold, 5.9 tt, 4.8 fast), so ckd still
       leads ck5 by 2.3 ps and the even bit still slips; 20 % of set-up at the xeven_a to xeven_b boundary would
       need about 48 ps of lag.
     - The lag alone is not enough (attempt 1). With each slicer's output latch moved by the corridor as well
       (attempt 2, 4422dd6) the slow lane runs clean, but the boundary's 20 % is not shown and stands in
       signoff/pending (deser-first-boundary).
     - The lane bench at slow with attempt 1 (no lock) and attempt 2 (0 errors in 1024 bits); the lane rows in
       the clean-clone .ci/run.
   * - R2
     - major
     - The monitor path's set-up at slow stays under 20 % however fast the monitor slicer is: xmon_mux at 3 units
       takes 38 to 46 ps, and the lane's checker does not compare mon.
     - Open, signoff/pending (monitor-setup-slow).
     - None yet on the drawn cell.
   * - R3
     - minor
     - The change's reason is not borne out: the added delay spreads only 2.8 ps over the corners, the change gave
       no figure for the lag, and clk_buf's comment still said that both 5 GHz buffers take stage=1.
     - The lag's figures are recorded (doc/dfe_half.rst), and clk_buf's comment names the two stages (4422dd6).
     - None needed.

Cases that held in the review: the hold of xeven and of xmon_even at fast (both ends of the race are on ckd;
e5b crosses 16.4 ps and m5c 47.4 ps after ckd rises), the odd line (its set-up gains the lag, hold unchanged,
by hand), headroom of clk_buf at stage=0.5 at cold and fast (sink drain 0.790 and 1.131 V against 1.32 V,
collector to emitter at most 1.22 V), the sampling instant on ck5 (moved by under 0.1 ps), the DFE loop (all on
ckd, by hand), start-up and clk_word (by hand), energy (0.27 mA less) and CPU time (by hand, not run).

Findings of the plan reviews that touch the drawn cell, and the runs that now cover them on it:

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - No.
     - Finding
     - Run on the drawn cell
   * - 6
     - The slow corner's eye was budgeted before extraction.
     - eye_height and eye_width at slow in the lane bench on the extracted cell (doc/dfe_half.rst and the
       clean-clone .ci/run).
   * - 26
     - The eye width is read at the slicers' own thresholds.
     - eye_width at four corners on the extracted cell, in the clean-clone .ci/run.
   * - 35
     - CI's critical path with the drawn block's configuration and an extracted lane.
     - .ci/run starts signoff/dfe_half.toml beside the lane with two cores; its time is in the clean-clone run.
   * - 37, 43
     - The first re-timing boundary after the dfe_mux latch.
     - The lane at slow on the extracted cell slipped (attempts above); the deserialiser timing bench driven by
       the extracted cells is recorded in doc/deserialiser.rst, and the boundary stands in signoff/pending.
