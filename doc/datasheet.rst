kadri-eye datasheet
===================

kadri-eye is a 10 Gb/s forwarded-clock receiver data lane in IHP SG13G2. Figures below name the run that made
them and say whether they come from the schematic (transistor-level netlists with estimated wire loads, no layout),
the model or an extracted layout. One block is drawn, dfe_half (one phase's two slicers and its select mux): the
lane benches simulate its extracted netlist (capacitance only) with every other block from the schematic, and a
figure from such a run says "schematic, dfe_half extracted". Figures from earlier runs, before the cell was drawn,
are marked as schematic with the run that made them. A transistor run in ngspice is noiseless, so a count of
errors states only the bits that were simulated, never an error rate.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vcc (V)
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 2.5
     - 1.2
     - 27
     - typical
   * - slow
     - ss
     - 2.375
     - 1.14
     - 85
     - wcs
   * - cold
     - ss
     - 2.375
     - 1.14
     - -20
     - wcs
   * - fast
     - ff
     - 2.625
     - 1.26
     - -20
     - bcs

Lane ports
----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - rxp, rxn
     - in
     - analog
     - Data pins, 100 ohm differential
   * - ckp, ckn
     - in
     - analog
     - 5 GHz forwarded clock pins
   * - iref
     - in
     - 100 uA
     - Reference current into the lane
   * - vcc, vdd, vss
     - supply
     - 2.5 V, 1.2 V, 0 V
     - Supplies, each +-5 %
   * - rst_n
     - in
     - vdd CMOS
     - Holds the CMOS dividers
   * - boost0 to boost2
     - in
     - vdd CMOS
     - CTLE boost code
   * - code_ep, code_em, code_op, code_om, code_mon (7 bits each)
     - in
     - vdd CMOS
     - Slicer DAC codes, bit 6 the sign, 2.08 to 2.36 mV a step at the slicer input over the four corners (model,
       model bench, clean-clone run at 4422dd6)
   * - line0 to line31
     - out
     - vdd CMOS
     - Deserialised data, launched by the rising edge of clk_word
   * - mon
     - out
     - vdd CMOS
     - Monitor decision on the bit that line0 carries
   * - clk_word
     - out
     - vdd CMOS
     - 312.5 MHz word clock

The data and clock pins are ac coupled (``ac_couple``, 3.7 pF into 31.5 kohm, about 115 ns at tt). The far end
idles at zero differential on the data and clock pins before the data and the clock start. A level held at the
pins before the start shifts the slicer input for several coupling time constants, during which bits are in error.

Control registers
-----------------

The lane's logic (top ``lane_ctrl``) is an APB slave on pclk, which runs at 100 MHz. clk_word_alive is set only
while clk_word lies within 10 % of 312.5 MHz measured against pclk. Codes are 7-bit sign-magnitude with bit 6 the
sign, and bits not listed read as zero. While calibration, adaptation or a margin scan runs, it owns the registers
that set what it measures. A write to an owned register, or a value outside a register's range, is refused. The
transfer ends with pslverr, the register keeps its value, and write_refused in STATUS is set. write_refused stays
set until a one is written to its bit, because a host that polls STATUS would otherwise clear it unseen. A write
to an address outside the table is refused, and a read of one ends with pslverr and leaves write_refused as it
is.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Owned while running by
     - Refused values
   * - 0x00
     - CTRL
     - 0 cal_start, 1 adapt_en, 2 scan_start, 3 prbs_clear (strobes except adapt_en)
     - cal_start by calibration, adaptation and a scan, scan_start by calibration and a scan
     - cal_start with scan_start, bits above 3
   * - 0x04
     - STATUS
     - 0 clk_word_alive, 1 cal_busy, 2 cal_done, 3 cal_timeout, 8:4 cal_fail (ep, em, op, om, mon), 9
       adapt_locked, 10 scan_done, 14:11 scan_edge_missing (all four set by a scan that clk_word_alive ended), 15
       prbs_lock, 16 write_refused, 17 scan_busy
     - none
     - none (a one in bit 16 clears write_refused, and the other bits are ignored)
   * - 0x08
     - BOOST
     - 2:0 CTLE boost, reset value 3 (the typical model's boost)
     - calibration, adaptation, scan
     - bits above 2
   * - 0x0C to 0x1C
     - TRIM0 to TRIM4
     - 6:0 trim code of ep, em, op, om and mon
     - calibration, adaptation, scan
     - bits above 6
   * - 0x20
     - H1
     - 6:0 h1 in DAC steps
     - calibration, adaptation, scan
     - bits above 6
   * - 0x24
     - SCAN
     - 6:0 low code, 14:8 high code, 31:16 samples a step (reset -63, 63, 256)
     - scan
     - zero samples, a low code above the high code, bit 7 or 15
   * - 0x28
     - SCAN_EDGES
     - One code a byte from bit 0 (ones after one, ones after zero, zeros after one, zeros after zero)
     - none
     - every write
   * - 0x2C, 0x30
     - PRBS_ERRORS, PRBS_BITS
     - 32-bit saturating counters
     - none
     - every write

Calibration runs while cal_busy is set, a scan while scan_busy is set, and adaptation while adapt_en is high. The
far end holds zero differential on the data pins while cal_busy is set. Each of the three takes its settings when
it starts, so a SCAN write taken between scans is used by the next scan. Adaptation enabled during a calibration
or a scan starts when that run ends, and each rise of adapt_en starts it from reset medians. A scan may start
while adaptation runs, and adaptation holds until the scan ends. When clk_word_alive drops, a calibration ends as
on a time-out, adaptation freezes and a scan ends at once. STATUS then shows scan_done with all four
scan_edge_missing bits set, SCAN_EDGES reads zero, and SCAN is writable again. The deserialiser's latches have no
reset, so the logic offers no word (word_valid stays low) for the first 15 clk_word cycles after its reset.

In the clean-clone sign-off run at 0954175 the logic bench (``python3 tb/run_logic.py``, a logic simulation in
Icarus around the bit-by-bit model at tt) passed all 23 of its cases, among them the ten that check these rules, and its reset
test found no unknown output or status. The cases are listed under Cases in Logic testbenches.

Channel and input network
-------------------------

From ``signoff run signoff/lane.toml`` (benches channel and termination), schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Where
   * - Sdd21 loss at 5 GHz
     - 14.63 dB
     - at least 14 dB
     - channel bench, tt
   * - Far-end crosstalk at 5 GHz
     - -28.32 dB
     - at least -30 dB
     - channel bench, tt
   * - Launched amplitude of the 200 mVppd, 100 ohm source
     - 103.0 mVppd
     -
     - channel bench, tt
   * - Differential termination
     - 91.55 to 108.31 ohm
     - 80 to 125 ohm
     - termination bench, every corner at -20 and 85 C
   * - Pad capacitance
     - 218.0 to 259.4 fF
     - at least 200 fF
     - termination bench, every corner at -20 and 85 C

.. image:: plots/channel_loss.png

The plot comes from ``python3 tools/plots.py channel``, an ngspice .ac run of ``channel/channel.sp`` alone.

CTLE
----

From ``benches/ctle.sp`` (.ac, the five slicers as load), schematic. Boost 0 peaks least.

.. list-table::
   :header-rows: 1

   * - Boost
     - DC gain tt (dB)
     - Peaking tt (dB)
     - DC gain slow (dB)
     - Peaking slow (dB)
     - DC gain fast (dB)
     - Peaking fast (dB)
   * - 0
     - 8.64
     - 7.07
     - 8.13
     - 6.69
     - 9.07
     - 7.11
   * - 2
     - 7.52
     - 8.32
     - 7.06
     - 7.86
     - 7.92
     - 8.45
   * - 4
     - 6.06
     - 9.94
     - 5.65
     - 9.37
     - 6.41
     - 10.15
   * - 7
     - 2.55
     - 13.69
     - 2.25
     - 12.92
     - 2.80
     - 14.11

Through the channel (``benches/ctle_pulse.sp``, schematic) the best code at tt is boost 2, with a main cursor of
76.7 mV, h1 of 13.9 mV and 7.9 mV of other ISI at the slicer input. The best codes at slow, cold and fast are 1, 1
and 3.

DFE half
--------

dfe_half is drawn by ``layout/dfe_half.py`` from the kit's npn13G2, ptap1, nmos and rppd cells
(``doc/dfe_half.rst``). From ``signoff run signoff/dfe_half.toml`` at 4422dd6 (DRC, LVS and extraction) and the
loop bench on the extracted cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - Area
     - 15243 um2 (145.2 by 104.8 um)
     -
     - layout, signoff lvs
   * - DRC errors, the kit's KLayout deck
     - 0
     - 0
     - layout
   * - LVS
     - match, 106 devices, 62 nets
     - match
     - layout
   * - Extracted wiring
     - 747.6 fF in 692 capacitors
     -
     - extracted layout
   * - Unrolled tap loop, tt, slow, cold, fast (ps)
     - 71.1, 86.3, 80.5, 58.9
     - at most 100 (plan 60 at slow)
     - extracted layout, ``benches/dfe_loop.sp`` in the clean-clone run at 4422dd6

The loop misses the plan's 60 ps at slow, which the pending list states (dfe-loop-budget).

.. figure:: plots/dfe_half.png

   dfe_half as drawn at 4422dd6 (``$PYTHON_EXE tools/plot_layout.py``), layout.

Clock path
----------

From ``benches/clk_path.py`` (``signoff sim benches/design.toml clk_path`` at each corner), schematic: the
lane's own pads, termination, coupling, CTLE with its slicer loads, bias, clk_rx and the two 5 GHz clk_buf, with
PRBS7 through the channel and the codes that the logic trained on the model at that corner, 254 bits after 64
bits of settling at a 2 ps step. The skew is the sampling instant (the clock crossing at the slicer clock inputs
less the held preamp delay, as in the lane bench) less the centre of the eye span at the slicers' thresholds, so a
positive skew samples late. The fast corner misses the 10 ps window and stands in ``signoff/pending``.
doc/clock_path.rst gives the commits of these runs and records the attempts.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - cold
     - fast
   * - Skew at the slicer (ps)
     - -7.8
     - -1.1
     - -5.9
     - -16.8
   * - Eye ends from the sampling instant (UI)
     - -0.367, +0.522
     - -0.422, +0.443
     - -0.371, +0.488
     - -0.269, +0.605
   * - Pins to slicer clock inputs (ps)
     - -29.6
     - -11.6
     - -21.3
     - -45.8
   * - Swing at the slicer clock inputs (mVppd)
     - 586
     - 547
     - 626
     - 596

With the forwarded clock stopped for 20 ns (its source at zero differential behind the same impedance), the
divider chain stops and clk_word shows no edge. This was read at tt and fast on an earlier revision (87dd3cd)
and at slow on this one. At cold the stop deck's clock did not run before the stop, and that reading is open.

Supply currents
---------------

Currents at tt from each block's own bench (schematic), against the plan's budget.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - vcc (mA)
     - vdd (mA)
     - Budget (mA)
   * - ctle
     - ``benches/ctle.sp``
     - 3.62
     -
     - 4.5
   * - slicer with its DAC, code +10
     - ``benches/slicer.sp``
     - 2.57
     - 0.35
     - 2.6 + 0.25
   * - dfe_mux, l followers at 6 units
     - ``benches/dfe_mux.sp``
     - 1.49
     -
     - 1.2
   * - cml_latch, 2.5 GHz
     - ``benches/cml_latch.sp``
     - 0.372
     -
     - 0.35
   * - cml_latch, 1.25 GHz
     - ``benches/cml_latch.sp``
     - 0.267
     -
     - 0.25
   * - clk_rx
     - ``benches/clk_path.py``
     - 2.38
     -
     - 2.5
   * - clk_buf, 5 GHz, two instances at stage=1
     - ``benches/clk_path.py``
     - 3.26
     -
     - 3.0
   * - bias, with its start-up branch
     - ``benches/bias.sp``
     - 0.345
     - 0.255
     - 0.5 + 0.3
   * - deserialiser latch stages and divider flops, at slow and fast
     - ``benches/deser.sp``
     -
     - 1.82 and 2.08, the whole deserialiser
     - 2.0 for the CMOS stages

The slicer's DAC steers unused units to vdd, about 0.35 mA a DAC, which the plan's vdd budget did not count.
Each dfe_mux runs over its budget since its l followers sink 6 units into the drawn select wiring (b4d4f01,
``doc/dfe_half.rst``), which the pending list states. The two 5 GHz clock buffers run over their budget since the clock path was retuned for tracking, which the
pending list states. The deserialiser's vdd current covers its latches, divider flops, clock drivers, data
delays and cml2cmos converters together, so it does not show the CMOS stages' share alone. The whole lane's energy at tt is in the next section.

Lane over corners
-----------------

From ``.ci/run`` on a clean clone at commit 4422dd6 (``signoff run signoff/lane.toml``, SIGNOFF OPEN with only
the six flow rows open), schematic, dfe_half extracted. At each corner the lane bench runs the model's block decks, builds the
bit-by-bit model, lets the logic train its codes on it, and runs the transistor lane with those codes and the
neighbour at the model's worst alignment. The 1024 compared bits are 2 x 512 bits from one settled start, two
transients side by side, each after its own 64 settling bits, with each npn13G2 held at its settled temperature,
at a 10 ps maximum step and at 5 ps at slow. The typical corner's first run stopped at 28.6 ns at 10 ps ("timestep
too small" at the bias block's xd1) and ran again at 5 ps. The energy is read over the compared bits of each run, 7.43 to
58.63 ns after the data start at the sources, and the supply-current check holds each run to 0.4286 %, one
1024-bit run's drift rate. The count of bits is all that a run shows: its devices are noiseless. The runs before
the cell was drawn (8ed150c and 60c5727, schematic) are in doc/lane_step.rst and doc/ci_time.rst.

The eye is read on the slicer input at each compared bit's sampling instant, which is the clock crossing at the
slicer clock inputs less the preamp delay that the model bench's block decks measure at the same corner. The
width is read at the data slicers' own thresholds, each the trained code times the DAC step plus that slicer's
offset. It is the span of sampling offsets around the sampling instant over which every bit stays on its side of
the threshold of the slicer that decides it (the +h1 slicer of its phase after a one, the -h1 slicer after a
zero). The scan covers -1 to +1 UI, and a span that reaches either end fails the bench. doc/eye.rst describes
the reading and the preamp delay. The eyes below are drawn from the lane folders of the run at 4422dd6.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - cold
     - fast
   * - Boost, slicer thresholds (DAC steps)
     - 3, ±10
     - 1, ±9
     - 0, ±11
     - 4, ±11
   * - Neighbour's alignment (bits ahead, UI late)
     - 75, 0.4
     - 69, 0.5
     - 75, 0.5
     - 75, 0.3
   * - Bits compared, errors
     - 2 x 512, 0
     - 2 x 512, 0
     - 2 x 512, 0
     - 2 x 512, 0
   * - DFE-conditioned eye height at the slicer input (mVppd)
     - 104.4
     - 104.7
     - 125.2
     - 93.06
   * - Eye width at the slicers' thresholds (UI, ends)
     - 0.883 (-0.424, +0.460)
     - 0.852 (-0.408, +0.444)
     - 0.854 (-0.402, +0.452)
     - 0.867 (-0.339, +0.528)
   * - Model eye, and its difference from the lane's
     - 105.7 mVppd, 1.21 %
     - 109.2 mVppd, 4.32 %
     - 130.5 mVppd, 4.24 %
     - 88.16 mVppd, 5.27 %
   * - Energy, both supplies (pJ/bit)
     - 11.71
     - 10.59
     - 10.24
     - 13.04
   * - Supply current change across each run (vcc, vdd)
     - -0.20 %, +0.38 %
     - -0.16 %, +0.15 %
     - -0.30 %, -0.32 %
     - -0.20 %, +0.39 %
   * - Largest voltage across an sg13_lv device at the settled start (V)
     - 1.200
     - 1.140
     - 1.140
     - 1.260
   * - Maximum step (ps)
     - 10, one run again at 5
     - 5
     - 10
     - 10
   * - CPU of the lane bench's simulations (s a simulated bit), cores shared with other runs
     - 3.80
     - 2.98
     - 3.08
     - 3.07

.. image:: plots/eye_tt.png

.. image:: plots/eye_slow.png

.. image:: plots/eye_cold.png

.. image:: plots/eye_fast.png

The lane bench starts the lane from its settled operating point. The front end is solved with an ideal
deserialiser in place of the real one, the deserialiser is settled alone while the model trains, and every
lane node but the kit cells' inner ones is held at these levels by .ic for the lane's operating point, so the
transient starts with both supplies at their full value. An operating point that fails from zero (the
npn13G2 self-heating node turns to NaN in ngspice's first Newton step) runs again from the levels of the same
deck without self-heating, and the deserialiser's settling, if it fails from those too, runs held at them. At
slow the 10 ps step stopped twice with "timestep too small" (at 5.87 ns and at 32.77 ns), so the slow corner
runs at 5 ps. The energy row is the specification's at tt. The sg13_lv peak of the dividers' flops in clocked
operation at fast (1.368 V) stands in ``signoff/pending``.


Model eye against longer patterns
---------------------------------

From ``signoff sim signoff/lane.toml model --corner C`` at each corner at commit 0712bfa, model. The PRBS7 eye is
the model bench's DFE-conditioned eye with the neighbour at its worst alignment, the figure that the model eye
height row gates. The peak-distortion eye is the same conditioned eye with every cursor of the victim's pulse
other than main and h1 at its worst sign, counted once round the 127-bit period so that the pre-cursors are
included, and with every bit of the neighbour at its worst sign at the worst of the sweep's ten phases. It gates
nothing. PRBS7's runs never build that pattern, so the peak-distortion eye lies 18 to 32 mVppd lower.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - cold
     - fast
   * - PRBS7 eye, neighbour at its worst alignment (mVppd)
     - 107.8
     - 109.1
     - 130.6
     - 92.25
   * - Peak-distortion eye (mVppd)
     - 84.29
     - 82.64
     - 98.53
     - 74.52
   * - Boost, main cursor, h1 (mV)
     - 2, 74.85, 21.71
     - 1, 77.80, 20.96
     - 0, 91.64, 24.61
     - 4, 66.39, 19.44
   * - Victim's cursors from h2 on, summed (mV)
     - 19.1
     - 23.3
     - 26.4
     - 15.5
   * - Neighbour's cursors at its worst phase, summed (mV)
     - 13.6
     - 13.1
     - 16.0
     - 13.6

The victim's sum splits into 13.2, 13.3, 17.4 and 11.8 mV from h2 to h20, 4.3, 4.9, 5.4 and 3.4 mV from h21 round
to the second pre-cursor, and a first pre-cursor of 1.6, 5.2, 3.6 and 0.3 mV at tt, slow, cold and fast (split
by hand from the pulses of the same runs' block decks). The middle part is made of cursors of 0.03 to 0.05 mV on
average. That is the size of the ac coupling's tail, which the periodic pulse spreads over the period (about
0.1 mV at its start by hand, from the coupling's 115 ns at tt), and the peak-distortion eye counts each of those
cursors at its worst sign.

The pulses keep their zero-frequency term, taken by a straight line through the first two harmonics of the
period in magnitude and in phase, because the ac coupling's own zero lies far below the first harmonic. On the
block decks' results of the same runs the model without that term (commit 7e65156) gave main to h3 0.72 to 1.19
mV lower. At tt it gave main 73.90, h1 20.87, h2 -0.50 and h3 0.37 mV, against 74.85, 21.71, 0.40 and 1.27 mV
now. The quiet PRBS7 eyes moved by 0.1 mV at most, because the pattern is balanced to one bit.
