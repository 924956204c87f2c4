Design failures
===============

Each entry is a failure met while the lane was designed, with its cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Block
     - Failure and cause
     - Fix
   * - channel
     - The channel deck aborted, because ngspice knows no ``pi`` in parameter expressions without a
       compatibility mode.
     - The constant is written out.
   * - termination
     - The bench printed no figures, because ``meas ... find at=`` fails with "out of interval" on a one-point
       ``.ac`` sweep.
     - The values are printed with ``echo`` from the one point.
   * - channel
     - The first ladder rolled off far too fast above 5 GHz (-59 dB at 15 GHz). The loss branches' extra
       inductance and capacitance at low frequency pulled each section's cut-off down to about 13 GHz.
     - Base L and C were cut to 0.8 and 0.6 of nominal, and the ladder shortened to 16 sections of 0.15 ns.
   * - bias
     - In a plain NMOS to PMOS mirror the output drain sat at vdd - Vsg, and the sg13_lv NMOS output
       conductance (about 25 %/V even at L = 4 um) moved the diode units to 53 to 56 uA. A long-L version went
       into triode at slow.
     - A cascode mirror holds both sides at the same Vds.
   * - bias
     - A wide single-finger sg13_lv PMOS (w = 48 um, ng = 1) showed a higher Vsg than a narrower one.
     - The device is split into 8 fingers.
   * - bias
     - vcm taken as iref times an rppd left its window at slow and fast through the resistor corner.
     - The drop is a resistor ratio times (Vbe + Vt ln 10), set by a current of that voltage over an rppd.
   * - bias
     - The first vcas follower rang, with a 2.6 kohm impedance peak at 35 MHz.
     - 6 kohm and 2.4 pF from the pass device's gate to vcc.
   * - lane bench
     - No slicer sampling instants were found, because before its first edge the clock sits at zero differential
       and crosses zero on rounding noise.
     - Only crossings after the clock first swings past 25 % of its peak are used.
   * - clk_buf
     - A 0.5 mA divided-clock buffer driving 14 latch clock pairs at 2.5 GHz gave only 0.28 V of swing at slow,
       because the followers' sink current limits the falling edge. Moving current from the stage to the
       followers made it worse.
     - A 0.5 mA buffer drives at most 10 clock pairs, which keeps 0.33 V or more.
   * - clock path bench
     - The first slow run read a delay of 1.5 ps and a duty cycle of 27 %, because crossings were counted from
       t = 0, where the source holds zero differential and solver noise crosses zero.
     - The measurement starts after 1.4 ns.
   * - ctle
     - An Nx=1 pair at 1 mA gave only about 9 dB at 5 GHz. Its extrinsic emitter resistance (about 45 ohm)
       acts as degeneration that the emitter capacitor cannot bypass.
     - An Nx=8 pair at 0.8 mA with 300 ohm loads gives 15 to 16 dB at 5 GHz.
   * - ctle
     - Boost codes 3 and 4 were out of order at cold, because single-finger PMOS switches 44 and 88 um wide
       read 3 to 7 times their expected on-resistance in the model.
     - Switches of 5.5 um fingers.
   * - ctle
     - The lower Vbe of the Nx=8 pair put the emitters at 1.20 V at fast, over the 1.15 V tail limit.
     - 150 ohm between each emitter and its tail, giving 1.075 V.
   * - lane (clock path)
     - The first lane run with transistor front-end blocks read an eye of -10 mV at the slicer clock crossing,
       with no bit errors. The clock reached the slicers 33 ps after its pins, while the CTLE's peaking put the
       data 18 ps ahead of its pins, so the crossing sat 55 ps after the eye centre.
     - clk_rx's input stage was given split tails with an RC degeneration (zero near 1.75 GHz), which leads the
       5 GHz clock by 17 ps. The eye read at the crossing rose to 51 mV at typical.
   * - lane bench
     - ngspice could not solve the whole lane's operating point. With every source at zero differential the CML
       and TSPC stages sit balanced, and gmin stepping, source stepping and the transient fallback all failed,
       also with nodesets taken from the front end alone.
     - The lane bench starts with vdd at zero, where the operating point converges, and powers vdd up in the
       first nanosecond. The coupling capacitors' inner nodes start, by .ic, at the levels of a powered front
       end that is solved first with an ideal deserialiser, so the capacitors hold their start while the tails
       come up.
   * - slicer_dac
     - A w=0.5 um, l=1 um DAC unit lost 17 % of its current at cold against the tail unit, so the step spread
       from 1.65 to 1.92 mV.
     - Units of w=1 um, l=2 um, which stay within 4 % of the tail unit.
   * - slicer_dac
     - Switching units off and on kicked vbn through their gate-drain capacitance, and every tail moved, so
       thresholds drifted by about 20 mV for 10 ns after a code change.
     - Every unit always conducts, and an unused unit is steered to vdd.
   * - slicer_dac
     - A shared steering node floated at code 0, and on a sign change gate charge lifted an idle cascode emitter
       until the cascode saw 1.65 V collector to emitter.
     - Per-bit steering straight to the cascode emitters, each with 90 fF.
   * - slicer
     - The master recovered too slowly from a 150 mV neighbouring bit, giving 13.8 mV sensitivity at tt.
     - Master at 0.8 mA with a 0.25 V swing, slave at 0.6 mA.
   * - slicer
     - The slave track pair's base-collector capacitance pushed its swing back into the master, giving 3.6 to
       5.4 mV of hysteresis towards the last decision.
     - Cross-coupled Nx=1 neutralisation devices, which leave 0.16 mV or less.
