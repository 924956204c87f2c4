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
     - On main, 10 by 6 um cmim caps on the emitters ep and en (5fb5413), which still leave the sg13_lv rating
       open at x and en (slicer-dac-rating). The revised DAC's per-bit steering, each emitter with 90 fF, is not on
       main (slicer-dac-revision).
   * - slicer
     - The master recovered too slowly from a 150 mV neighbouring bit, giving 13.8 mV sensitivity at tt.
     - Master at 0.8 mA with a 0.25 V swing, slave at 0.6 mA.
   * - slicer
     - The slave track pair's base-collector capacitance pushed its swing back into the master, giving 3.6 to
       5.4 mV of hysteresis towards the last decision. The residual offset after trim reached 6.6 mV at tt and
       8.4 mV at slow, because the quiet-input search stopped at an edge of that band.
     - Cross-coupled Nx=1 neutralisation devices, held off, on the master outputs mp and mn. The slicer_offset bench
       reads the hysteresis within its 1 mV resolution at every corner, and the worst residual is 3.125 mV over 20
       samples at every corner.
   * - lane bench
     - At slow the operating point failed ("trouble with xbias.xd1"). The whole lane's operating point, with vdd at zero and vbn held, does not converge, and xd1 is only the first npn13G2 that ngspice checks.
     - The front end is solved alone, the deserialiser is settled alone, and every lane node is held by .ic for the lane's operating point.
   * - lane bench
     - At fast 75 safe-operating-area warnings and 2.42 mV of coupling drift came from the power-up itself.
     - No power-up inside the lane run. The settled start gives no warning and 0.23 mV.
   * - bias
     - Supply currents rose while bits were compared. The PMOS mirror's gate node pg carries about 5 pF of gate on a 50 uA diode, and in a power-up from zero at tt vbn reached only 0.42 V of its 0.515 V after 80 ns.
     - The lane starts from its settled state, and the bench fails if a supply current moves more than 1 % across the compared bits.
   * - lane bench
     - Settling the lane from zero supplies put the slicer and DAC cascodes at 2.32 V collector to emitter while vcas lagged (its follower's drive node slews on 40 uA into 2.4 pF).
     - The deserialiser settles alone with vcc steady.
   * - lane bench
     - The deserialiser's settling run stopped at 1.7 to 2.1 ns with the dividers and the 1.25 GHz cml2cmos balanced.
     - vcc steady, one node of each divider set, 150 mV offsets on its inputs, 10 ps step.
   * - deser bench
     - The operating point failed at slow under KLU.
     - The deserialiser bench stays on the Sparse solver.
   * - lane bench
     - The vdd current follows the data pattern word by word (one low word in four, about 1.4 %), so a settling check over arbitrary windows failed on a steady lane.
     - The check's windows are whole four-word periods.
   * - apb_regs
     - Each transfer carried the previous command, because the command was registered on the same edge that the handshake captured it, so the last write of a burst never landed.
     - The command is formed from the pending state.
   * - margin_scan
     - scan_start and the SCAN range arrive in one transfer, and the scan read its low code on that same edge, so it swept the previous range.
     - The low code is taken from the transfer itself.
   * - reset test
     - rst_n low from its declaration gives no falling edge, so with clk_word stopped the clk_word domain stayed unknown (21 unknown outputs).
     - rst_n goes from unknown to low at 1 ns, as at power-up. The logic was not changed.
   * - logic bench
     - The lock watcher counted the change from unknown to 0 at reset as a lock drop.
     - The watcher starts after reset.
   * - model decks
     - The slicer DAC's operating point did not converge at any code but 0.
     - A slow triangle in a transient, codes stepped by PWL, threshold from the mean of the up and down crossings.
   * - model decks
     - A fast +-100 mV triangle read 3 mV of offset at code 0, from the preamp's recovery from saturation.
     - Narrow 4 ns triangles around each threshold, which read 0.4 to 0.7 mV.
   * - model decks
     - The slicer clock deck's operating point failed with supplies up. The closed dfe_mux tap loop sat balanced at a balanced clock.
     - The dfe_mux selects are static in that deck, so the pair is a load only.
   * - model decks
     - Boost 5's operating point failed at fast on balanced holding latches in the slicer loads.
     - Latch nodesets, applied again for every boost code. Operating points at slow, cold and fast still fail on the current circuits and stand in the pending list.
   * - model
     - The clock delay matcher took the next crossing and read 197.5 ps for a 2.5 ps lead.
     - The shared nearest-crossing measurement in measure/clocking.py.
   * - model
     - Four slicers pooled for the metastable band gave 0 mV, because their thresholds differ by a fraction of a step.
     - Each slicer is measured alone and the largest band is taken.
   * - slicer_offset bench
     - The operating point failed in 10 of 20 tt samples, with "temperature limiting function received NaN" from the all-zero start. Gmin and source stepping failed, and a transient-started operating point still failed in 22 of 80 runs.
     - Node guesses for every node, generated by benches/slicer_offset_nodeset.py, and one transient paused between the search steps.
   * - slicer_offset bench
     - A disconnected slicer output still printed figures, read as an offset at the end of the range.
     - At the trim code the forced bits must decide their own way, otherwise the bench prints no figure.
   * - clk_rx, clk_buf
     - The clock path sampled 21 to 32 ps late at every corner against the conditioned eye's centre. Every added lead moved fast more than slow, and faster buffers moved all corners together, so the spread stayed near 20.4 ps.
     - Pole-zero ratios of 16 and 20 in the lead networks and stage=1 on the 5 GHz buffers: -2.9 to +7.7 ps at tt, cold and slow. Fast (-12.7 ps) stays open.
   * - clk_path bench
     - The whole deck's operating point failed at xbias.xd1, and holding the devices' thermal nodes by .ic stalled gmin stepping at slow with a NaN in the temperature limiting function.
     - Block-level nets only are held, at the levels of the front end solved with the ideal deserialiser, and the bias block gets node guesses.
   * - crossed-corner runner
     - The slicer bench's own follower replica, switched off with vcc across it, gave 102,375 warnings counted against the block.
     - Bench devices are counted apart from the block's. The replica stands in the pending list.
   * - crossed-corner runner
     - signoff sim refused --at vdd for decks that do not use vdd.
     - The runner passes --at only for the supplies that the deck uses and records which it left out.
   * - clk_rx
     - After the first retune, fast still sampled 12.7 ps early, because the second stage and clk_buf speed up with the process's RC while the low lead zero does not move.
     - A second stage of 1.25 kohm and 113 fF gives -11.0 ps at fast and +10.0 ps at slow. Still open.
   * - clk_rx
     - A rhigh lead zero near 2.5 GHz with a stage 1 ratio of 30 brought every corner within 10 ps, but halved the first stage's gain at 5 GHz and lost 21 % of the slicer clock swing.
     - Not kept. The lead must come from a place that keeps the first stage's gain.
   * - lane bench
     - In the first sign-off run after the slicer and clock path changes (clean clone of 7ec82e0), the front end's operating point stopped at slow and fast in the bias block's diode stack (xbias.xd1), as before the settled start.
     - Starting guesses for the bias block (e0677da) let slow and fast start, and left the typical front end's levels unchanged apart from the monitor latch's resting state. With them and the clock receiver's second attempt, a typical hand run's deserialiser settling stopped in its operating point (xdeser.xeven.xq1), so both were taken back out and the case stays open.
   * - lane bench
     - At fast a 256-bit hand run stopped at 46 ns with "timestep too small" in the deserialiser's 1.25 GHz cml2cmos (xdeser.xc2ck.xq2), at a 5 ps step, after the slicer and clock path changes.
     - Not found. The fast lanes of the clean-clone sign-off runs at d502fde and caf8005 compared 1024 bits without it.
   * - lane bench
     - With the thermal node simulated, "timestep too small" stopped the lane at 10 and 20 ps, in the power-up and in the settled start alike, each time after "temperature limiting function received NaN" (at tt at 2.38 ns with a 10 ps step, records of 6552cba). Sparse, Gear and 100 iterations a point gave the same stop. The settled rises are 2 K at the median npn13G2 and 7.1 K at the highest, against a thermal time constant of about 5 ns.
     - Each npn13G2 is held at its settled rise (``selft=0`` and ``dtemp`` on its line, 5983a3a). The 10 ps run then reads an eye 1.4 mV below a 2 ps run with self-heating and the same 200 decisions.
   * - lane bench
     - At a 20 ps step the lane stopped with "timestep too small" at 0.14 ns with held temperatures and at 0.70 ns with self-heating off, before the clock started and with no NaN message (circuits of f458473, tt).
     - Open (signoff/pending, lane-step-range, where doc/lane_step.rst lists the attempts). The lane bench runs at 10 ps, 5 ps at slow.
   * - lane bench
     - With ``uic`` in place of the operating point held by ``.ic`` (284 s of dynamic gmin stepping), the transient stopped at its first time point, since the devices' internal nodes start at zero.
     - Not kept. The operating point with ``.ic`` stays.
   * - lane bench
     - With 64 settling bits in place of 150, the coupling capacitor check's window, one PRBS period before the first compared bit, began before the run.
     - The window is the first PRBS period of the compared bits.
   * - bias
     - The lane's front-end operating point failed at slow and fast. ngspice's first Newton step from zero turns most nodes to NaN through the npn13G2 self-heating node (a single diode-connected npn13G2 on a resistor does the same at 85 C), and whether gmin and source stepping recover then depends on small changes, such as iref 0.2 % higher.
     - A start-up branch that pulls pg down until vbn nears 0.4 V lets the operating point converge at the four corners and at 15 of 16 slow and fast starts with iref moved by up to 0.4 %. The lane bench also runs a failed operating point again from the levels of the same deck without self-heating.
   * - bias
     - At power-up pg follows vdd, and xcout's 50 uA alone took about 100 ns to pull the PMOS mirror's gates back, so vbn settled at 136 ns at slow.
     - The same start-up branch: vbn within 5 mV from 100 ns at slow and 82 ns at fast.
   * - deser
     - With the same NaN start, the deserialiser's settling run stopped in its operating point at tt (xdeser.xeven.xq1) after the static flop and the bias start-up went in.
     - The lane bench solves the same deck with self-heating removed and gives that solution as .nodeset to the full operating point, which then converges.
   * - model bench
     - The slicer_clock deck's operating point failed at slow with the bias block guesses and at tt without them, from the same NaN start.
     - A deck that fails with the guesses runs once more without them.
   * - tb/train.py
     - Under pytest the simulator imported benches/model.py as ``model``, because the cocotb runner takes the simulator's Python path from the caller's, over the one given to it, and another test had put benches/ first.
     - The project root and tb/ head the path for the runner's calls.
   * - tb/train.py
     - A missed case under pytest came back as SystemExit, which is not an Exception, in place of a miss.
     - SystemExit is caught and the results file is read before the outcome is decided.
   * - lane bench
     - In the clean-clone sign-off run at d502fde, at tt the deserialiser's settling run converged only at its second start, and the bench printed ngspice's failure text of the first start in a note. signoff read that line as the run's error and took none of the run's figures, though the lane compared 1024 bits without error.
     - A failed first start leaves a note without the failure text (5c90f43), and the typical lane through signoff sim then met every row it feeds.
   * - lane bench
     - In the clean-clone sign-off run at d502fde the slow lane stopped at 5.87 ns with "timestep too small" at the 10 ps step, with held temperatures and with the thermal nodes simulated alike, and ran past that point at 5 ps.
     - Not found. ``--retry-half-step`` reruns a stopped lane at half the step (a 256-bit hand run at slow with the trained codes stopped at 5.87 ns, then compared 256 bits without error at 5 ps, 108.1 mVppd), and a 1024-bit slow lane at 5 ps through signoff sim compared every bit without error. Since caf8005 the sign-off configuration runs slow at 5 ps and retries any stop at half the step (lane-step-range).
   * - tspc_dff
     - The single-phase flop's stacked and precharged nodes went about 0.2 V past the rails at each clock edge, from charge injection and coupling, and its stack node floated while the clock was held: 1.393 V across an sg13_lv device at cold with the clock held, 1.487 V at fast while clocked.
     - A static master-slave flop whose every node is driven in both phases (75dbb68). The held state reads vdd at every corner, but a clocked run at fast still reads 1.368 V, which stays open (design review D1, lv-clocked). 1.393 V at cold is the settled start of the clean-clone sign-off run at 7ec82e0.
   * - deser, b4
     - The 312.5 MHz stage's hold was 18.1 % at slow, because div312 was clocked late, from k625n.
     - div312 on k625x: 24.2 % at slow.
   * - deser, b3
     - With the static flop the 625 MHz hold fell to 15.5 % at slow, because the flop's q falls 262 ps after k1 but rises after 178 ps while its slave keeper holds against the pass gate. A wider clock inverter with weaker keepers made it 13.3 %.
     - The latch stages with a tracking data delay (below): 24.9 % at slow.
   * - deser, b1
     - With c2 at full stage current the b1 hold rose to 27.5 % at slow, but a deserialiser settling run of a hand copy then failed its operating point at slow and stopped at 70 ps at fast (xdeser.xeven.xq1), so the change was taken out.
     - Put back after the clean-clone sign-off run at d502fde, whose lane bench settled the deserialiser at every corner with it (at tt and slow through the start without self-heating).
   * - lane bench
     - The lane's operating point took 182 to 284 CPU s, 0.62 s an iteration against 14 ms in the transient,
       because ngspice holds each of the 2528 ``.ic`` nodes in every iteration by a search over all the
       circuit's nodes.
     - The inner nodes of the kit's npn13G2 and rppd cells are left to the operating point and the direct
       iteration is skipped (6da87f9), 54 s at tt. Holding only the deserialiser's, the slicers' and the muxes'
       1223 nodes made gmin stepping run past 10 minutes, and that run was stopped.
   * - lane bench, slow
     - With the latch deserialiser the settling run's operating point failed at slow from zero and from the
       levels without self-heating as .nodeset (singular matrix at the CML dividers, then "timestep too small"
       at xdeser.xeven.xq1).
     - A third start holds every node but the kit cells' inner ones at those levels by .ic, with the dividers
       set: 116 s at slow.
   * - cmos_latch
     - q reached 1.333 V at fast: the forward inverter's fast edge kicked q through the output inverter's
       gate-drain capacitance.
     - Forward inverter 0.3/0.15 um, output inverter 0.4/0.2 um, pass gates 0.3 um: at most 1.31 V.
   * - deser, clocks
     - A pass gate alone, as the delay of the true clock against an inverter for the complement, left k312n 28
       ps ahead of k312 at slow, and clk_word was 35 to 70 ps late.
     - A small cross-coupled pair between the true and complement nets, the pass gate resized, and clk_word
       driven from k312's pre-driver.
   * - deser, b3
     - With the latch clocks three stages after div625 the 625 MHz hold fell to 7.9 % at slow.
     - A tracking delay of two inverters on each 1.25 Gb/s line: 24.9 % at slow.
   * - deser, data delay
     - A first delay stage of 0.5 um channel was kicked 0.29 V below vss at fast, 1.55 V across its devices.
     - Minimum-length inverters at a fanout of 12: at most 1.31 V.
   * - tspc_dff
     - A split-output single-phase flop with 1 fF on its stack nodes and 0.5 fF on its dynamic nodes reached
       1.494 V at fast clocked (1.403 and 1.397 V with the clock held high and low). A device turning off
       dumps its channel charge onto the floating node beside it.
     - 3 fF and 5 fF gave 1.367 V, and minimum devices with 5 to 6 fF on every inner node 1.332 V in the flop
       deck and 1.338 V in the deserialiser, where the clock drivers overshoot by about 30 mV. The data stages
       stay static latches.
   * - tspc_dff_r
     - With 8 to 12 fF on its inner nodes the divider ran at a period ratio of 1.50 from a 1.25 GHz clock at
       slow. An earlier 0.3 um sizing gave 81 % duty.
     - Devices of 0.3 to 0.8 um with 3 to 6 fF: it toggles up to 1.5 GHz at slow.
   * - tspc_dff_r, deser
     - div625's node a reaches 1.357 V at fast as it starts, because reset holds x high while d is high, so a
       floats and each clock edge kicks it.
     - None yet.
   * - tspc_dff
     - Holding a one, q glitched by 172 mV and s dipped by 0.61 V at slow, because the output latch pulled down
       before y had evaluated.
     - Output latch narrowed to 0.2 um, precharged-stage NMOS 0.4 um and output-latch PMOS 0.45 um. Not measured
       again.
   * - deser, b3
     - With the TSPC dividers the 1.25 Gb/s to 625 MHz hold fell to 8.6 % of a bit at slow.
     - 8 fF on the first stage of each data delay (cc526a6), 24.8 % at slow. ``signoff sim benches/design.toml deser`` at slow and fast on that commit was stopped after its first divider start phase for lack of time, so tt, cold and phase 1 were not run on it. The TSPC dividers went out at 5787b37.
   * - reset release check
     - A level cut off by the end of the run was read as a 0.264 V mid-level.
     - The check leaves that level out, with a unit test.
   * - bias, model and lane start
     - The operating point of the bias block alone printed "temperature limiting function received NaN" from
       its first Newton steps through the vcas loop, and recovery by gmin stepping then depended on the deck;
       on a channel other than the project's own the slicer_clock deck failed.
     - Operating points without the thermal node, each npn13G2 held at power times rth from two passes,
       removed the NaN, and were backed out (next rows).
   * - model, slicer_clock
     - At slow the second held-temperature pass failed from zero (gmin and source stepping failed, no NaN), in the model bench's first run at slow (317999e).
     - Each pass and the deck's own run start from the levels of the pass before (c6e19ac). The held start went out at f4ed711.
   * - lane, deserialiser settling
     - The held-temperature settling failed its operating point under KLU at tt on the channel at 0.8 and 1.2
       of its length (singular matrix at an sg13_lv gate node).
     - The existing .ic start at the last pass's levels converged, 64 to 77 CPU s later.
   * - model, slicer_clock
     - A sixth slicer on ck5 to replace em's clock load, a held replica beside a clocked em, and 10 fF on each
       ck5 line each stopped the deck's operating point at tt (NaN in a self-heating node, before the held
       start).
     - em alone is held, so ck5 drives four slicers and the model samples 1.6 ps early at tt.
   * - slicer bench
     - The operating point failed at every non-zero DAC code (63 of 63 runs at tt) under npn13G2 self-heating.
     - Every run starts at code 0 and steps to its code.
   * - slicer bench
     - The ratings run's code steps never reached the DAC, because ngspice reads ``@vs$bit[pwl]`` as an indexed
       variable.
     - Written ``@vs{$bit}[pwl]``. A run to 8.6 ns then stopped with "timestep too small" at 7.96 ns, so the
       ratings run ends at 7 ns.
   * - slicer_dac
     - With the code steps applied, node x reached 1.52 V at fast on a step to +63 and the idle emitter 1.355 V
       on a sign change. A bleed of 0.15/10 um on x made the code-0 operating point fail.
     - Cascode base at 0.73 vcc and an 8 by 8 um cmim on x (a207fe4) held every node within 1.298 V, but it was
       backed out at b0c1a73 (next rows). Open (slicer-dac-rating, doc/crossed_corners.rst).
   * - logic
     - X on line and mon for the first words after a reset held the PRBS lock and both status copies unknown.
     - The engine offers no word for the first 15 clk_word cycles after its reset.
   * - logic
     - A calibration start still waiting in the crossing when the calibration ended ran afterwards.
     - The register block withdraws the waiting start.
   * - logic bench
     - The first scan_settings_out_of_range case read an edge of 53.57 mV against 50.99 mV, because 64 samples
       a step do not cover all 127 PRBS7 positions.
     - 256 samples a step.
   * - model tests
     - The flat-channel test failed on the model's 30 GHz grid, whose cut leaves about 1 mV of ripple at
       mid-bit, and two channel tests expected the dc drop that was the defect.
     - The flat-channel test runs on 6000 harmonics, and the two tests expect the bit itself.
   * - deser, TSPC dividers
     - In the clean-clone sign-off run at dbda456 the slow lane's deserialiser settling failed its operating
       point from the guess and again held at it by .ic ("timestep too small" at xeven.xq1, singular matrix at
       xc2c4), with the TSPC dividers and their reset synchroniser in place.
     - The TSPC dividers were backed out (5787b37), and with them their reset synchroniser, ``benches/tspc_stress.sp``, ``benches/reset_release.sp`` and their make targets, which stay in the history at 8be4682. The cause in the settling run is not found.
   * - lane bench, clock centring
     - At tt with the neighbour 75 bits ahead and 0.4 UI late, only 0.89 of the victim's crossings at the pins
       matched the source in the centring run, so the lane bench stopped, and the delay it read was 6 ps late.
       The neighbour's crosstalk moves the victim's crossings at that alignment.
     - The centring run keeps the neighbour quiet: every crossing matched, and the delay read 25.7 ps against
       31.6 ps.
   * - lane bench, sources
     - With the sources written as B sources on the same pwl table (a trial, not kept), the centring run matched
       only 0.60 of the crossings and its pin swing grew by a quarter. The pwl function extrapolates its last
       segment, and the quiet neighbour's table ended on its first edge, so it ramped without end.
     - A flat point far past the end closes each table. The trial itself was dropped, because each time point
       took twice the iterations (c6c6dff, doc/lane_step.rst, Points and iterations), and over the whole 200 bits
       the B-source deck stopped with "timestep too small" at 9.35 ns (xlane.xbias.xd1) at a 10 ps step and at
       3.95 ns (xlane.xbias.xqg) at 20 ps.
   * - model bench, held start
     - With the first held start (4fb8954 to c6e19ac) the front end's .ac deck needed dynamic and true gmin
       stepping at tt and slow, 106 s for its first pass and 282 s for its second at tt, and again at each of its
       eight boosts, so the lane benches of the sign-off run would have passed their time. The cost came from its
       1452 nodesets, since ngspice's cost for an iteration grows with their count, and not from the boost nodes.
       Every operating point of the decks needed gmin stepping, on main as well, even from the same deck's
       converged levels.
     - The first start was backed out at f4ed711. The second (7dafd5c to edde61c) carried 72 to 106 nodesets, still
       cost more than main's decks (1039 s against 775 s at tt) and was backed out at 41ec0a6. Most of the gmin
       stepping came from the slicer's neutralisation devices (0237e33), and the rest is open (model-deck-start).
   * - model bench, held start at cold
     - The first pass of frontend_ac and slicer_sweep converged without gmin stepping, and the second, started
       from the first pass's levels, needed it.
     - Not fixed. The start went out with the second held start.
   * - slicer bench, DAC fix
     - After the cap on the steering node, the +10 threshold read 1.64 mV high at slow. The cap delays the DAC's
       current by about 0.8 ns after a step from code 0, and the bench reads 2.14 ns after the step.
     - None in the DAC. The model reads each code after 9 ns and the lane holds its codes, so neither sees it,
       but the slicer_offset bench, which reads 0.64 ns after each code change, moved its worst residual at tt from
       2.625 to 3.875 mV (a207fe4). The fix went out at b0c1a73.
   * - clock path bench, stop deck
     - At tt the stop deck's operating point from vdd at zero turned an npn13G2 self-heating node to NaN at its first
       Newton step, and neither gmin nor source stepping recovered.
     - The stop deck runs on the netlist without self-heating.
   * - clock path bench, skew deck
     - The slow skew run failed after it had finished, because the deck writes its end time rounded to 0.1 ps and
       the end check compared the unrounded time.
     - The lane bench's deck control, which both benches use, writes the end rounded up to 0.1 ps.
   * - clock path bench, stop deck at cold
     - The run reached its end, but the clock at ckd stayed below 1 uVppd for the 8 ns before the stop, so clk_word
       never ran. The deck saves neither vbn nor the clock receiver's nodes, so the cause is not found.
     - The bench fails when clk_word does not run before the stop, in place of printing zeros.
   * - slicer
     - Every deck that holds a slicer needed dynamic and then true gmin stepping for its operating point, and the
       npn13G2 thermal node printed the NaN message. The cause is the pair of neutralisation devices, whose base
       and emitter shared a node. One npn13G2 so connected, alone on two resistors, fails ngspice's Newton start
       (137 iterations, with and without self-heating), and with its emitter on the base through 1 kohm it
       converges in 9. A slicer with fixed biases took 1516 iterations against 16.
     - Each neutralisation emitter reaches its base through a 0.65 kohm rppd (0237e33). The front end's .ac deck
       then ran its nine operating points at tt without gmin stepping, and its results matched the shorted devices'
       within 1e-5.
   * - lane bench, deserialiser settling
     - On the channel at 0.8 of its length the settling's first start failed, and its retry wrote over the first
       start's log, so the cause was not kept. Run again by hand without its nodesets, that deck printed the NaN
       message, and dynamic gmin, true gmin and source stepping and ngspice's transient start all failed.
     - Not fixed. The fallback from the levels without self-heating converged (by source stepping, 335 s).
   * - channel test
     - ``ac lin 2 50meg 100meg`` wrote a single point, so the test's low-frequency delay could not be read.
     - The test sweeps three points.
   * - crossed corners, deserialiser
     - The deserialiser bench at ff_hbt_wcs ran past 40 minutes at 47d691d, against about 30 in the earlier record,
       and was stopped with its first start phase written. The runner writes run.log only when a run ends, so its
       progress could not be seen. At fb082b1 the same run had not finished its second phase when the work
       stopped, and in the first crossed run (06e33fd) a run at cold was stopped to leave time for two others.
     - Not fixed. The deserialiser needs its own slot at the start of a crossed run.
   * - deserialiser bench
     - With the lane's slicers and mux pair in the deck, the 5 ps transient stopped with "timestep too small" at
       slow at 114 ps (xep.xq3, with Gear as well) and at fast at 37.03 ns (xop.xqs2).
     - The bench steps at 2.5 ps at most, which passed the slow start in a 0.3 ns test. A whole run at 2.5 ps has
       not been made.
   * - deserialiser check
     - The check accepted a waveform cut off at 37 ns, because ngspice writes what it has after a transient stops.
     - A waveform that ends before the bench's 40 ns fails the check.
   * - model bench, slicer_clock at slow
     - In the clean-clone sign-off run at 80015cf, stopped by hand after 62 minutes, the slow lane stopped in its model: the slicer_clock deck's
       operating point failed with the bias guesses and without them (NaN, then dynamic and true gmin, source
       stepping and ngspice's transient start). With the slicer's earlier shorted neutralisation devices the deck
       fails with the guesses and converges without them (1315 iterations), so the emitter resistors moved which
       start works. Starts with the bias guesses and with latch nodesets, gminsteps 50, rshunt 1e10 or gmin
       1e-10 failed as well.
     - A third start without the guesses and with ``.option rshunt=1e12`` (1 pA a volt from every node), tried
       only after both fail, converged at slow in 1331 iterations (917d13e). Without the guesses a clock that
       starts on one side, or gmin 1e-10, converged too.
   * - model bench, front end deck at slow and fast
     - In the sign-off run at 917d13e the front end deck ran without gmin stepping at tt and cold, but at slow and
       fast it still printed the NaN message and needed gmin stepping at each boost (about 11 minutes at slow).
     - Not fixed (signoff/pending, model-deck-start).
   * - lane, sign-off run at 0954175
     - The clean-clone ``.ci/run`` at 0954175, which carried the slicer DAC's rating fix, took 119.9 minutes and
       445.5 CPU minutes and ended in SIGNOFF FAIL, because the cold and fast lane benches ran past their 110
       minutes and were stopped in their transients. The typical and slow lanes cost 3.65 and 4.31 CPU s a
       simulated bit, with a load of 12 to 16 on the 8 cores for the first 40 minutes, and the typical front end
       deck needed its second start.
     - The DAC fix was backed out (b0c1a73). Which of the DAC and the shared cores made the lanes slower is not
       settled, and the cost stays open (lane-cost).
   * - crossed-corner runner
     - Through ``signoff sim`` at tt before the crossings, cml2cmos and tspc were refused, because that
       configuration listed none of the measures that their own searches expect to fail (u1 to u3 in cml2cmos,
       tq in tspc).
     - The runner lists them, and those of cml_latch and dfe_mux, in its may_fail entries (3722612).
   * - crossed corners, deserialiser on the flops
     - On the single-phase flops (06e33fd) the deserialiser held b3 and b4 at 18.8 % and 18.1 % of the incoming bit
       at ss_hbt_bcs, only with ss MOS, which points to the CMOS ranks' capture clocks behind cml2cmos against data
       launched by the CML at bcs (not traced further). The b0 hold missed too, 17.0 % there and 15.9 % at
       ff_hbt_wcs.
     - The latch stages with a tracking data delay held b3 and b4 at 23.1 % and 28.7 % at ss_hbt_bcs (fb082b1). The
       b0 hold stays open, and the deserialiser's timing and reset records are in doc/deserialiser.rst.
   * - deser, b0
     - The first boundary's hold is the race of the lane's dfe_mux latch into xeven, and of xmon_mux into
       xmon_even, one CML clock-to-output each. With the lane's slicers and mux pair driving the deserialiser
       bench (97d35da, fast, 5 ps step, stopped at 37.03 ns) xeven held 13.6 % and xmon_even 10.7 %, and a 1 ps
       hand deck of the slicers and mux pair put them at 15.6 % and 11.5 % at fast and 24.6 % and 20.8 % at slow.
       The earlier bench's sources (35 ps and 15 ps after the ck5 crossing) had put the data 4 to 6 ps late at fast
       and 14 to 16 ps early at slow.
     - Open. The deserialiser's timing and reset records are in doc/deserialiser.rst.
   * - supply-current check, limit
     - The check passed whenever its limit was not a number, because a comparison with NaN is false.
     - A limit that is not a positive number now fails the check, with a unit test (e60c75b).
   * - slicer DAC, dummy switches on x
     - Half-size dummy switches on x, driven by the inverted codes with the cascode base at 0.73 vcc, held x to
       1.282 V at fast, but the inverted codes rose to 1.326 V and sign_n to 1.398 V, and the DAC's current took
       0.61 to 1.05 ns to settle to 1 % against the slicer_offset bench's 0.64 ns read. With minimum code inverters
       the dummies' charge arrived about 200 ps late.
     - Not taken into the DAC (third attempt of slicer-dac-rating, doc/crossed_corners.rst). One minimum inverter a
       unit brought the charge in time.
   * - slicer DAC, sign_n
     - On main the steering switch's gate sign_n is held by a 0.3 um pmos only and follows the 24 um switch's
       channel to 1.515 V at fast and 1.454 V at tt, which the slicer bench's node list did not read.
     - Open (slicer-dac-rating).
   * - slicer DAC ratings deck
     - Cut-down ratings runs planned to 11.2 ns stopped at 7.96 ns with "timestep too small" at the clock's 40th
       falling edge, as the slicer bench's own comment warns.
     - The runs stop at 7.9 ns, so the step from -63 to 0 was not run.
   * - deserialiser timing bench, 1 ps step
     - Both divider start phases stopped with "timestep too small" at a source breakpoint, 8.53 ns at fast and
       7.82 ns at slow, with the npn13G2 self-heating on or off, and KLU failed the operating point.
     - The bench steps at 0.9 ps at most (470fcf2), and runs through at all four corners. The cause is not found.
   * - first boundary latch at 5 units
     - With xeven_b and xmon_b at 5 units the slow lane's deserialiser settling found no operating point in any
       of its starts.
     - Both at 6 units (470fcf2); the slow lane's settling starts, and its 1024 bits ran without error.
   * - deserialiser timing runs at tt and cold stopped
     - The first runs at tt and cold were stopped unfinished by a kill of processes by name that was meant for
       other runs, and their restarts were stopped at the end of the session.
     - Rerun whole at 6029fb0's deserialiser (unchanged since 470fcf2); runs are now stopped by their own process
       group only.
   * - model decks run twice a corner
     - The lane bench trains on the model and so ran the model bench's block decks at its corner, while the model
       bench ran the same decks beside it: eight deck sets in a sign-off run where four were needed, on cores
       that the lane transients shared.
     - The decks run once for one set of inputs and are kept under build/model_decks by a key over header,
       netlist, channel, length and deck sources (6029fb0, unit tests in tests/test_model_bench.py).
   * - dfe_half layout, npn13G2 pitch
     - The kit's npn13G2 cells placed at 7.0 um broke pSD.b (pSD space 0.31 um) 61 times, since each cell's pSD
       is 6.7 um wide, and resistors placed right after an npn13G2 broke it again.
     - npn13G2 at 7.1 um and 0.4 um more ahead of each resistor (39e26f6).
   * - dfe_half layout, wire loads in LVS
     - LVS refused the schematic, because slicer and dfe_mux held their estimated cparasitic loads, which no
       layout draws.
     - The loads left slicer.sp and dfe_mux.sp once the cell was drawn (39e26f6). The lane keeps its estimated
       loads between blocks, and the undrawn monitor slicer keeps its output and trim estimates in lane.sp.
   * - dfe_half extracted, the DFE loop
     - The first extracted cell read loop_ps 101.5 ps at slow against 100 ps (schematic 57.7 ps). The l
       followers' 3-unit sinks slewed into the drawn l and select wires, the other phase's select pair and the
       lane's route, and the mux's tracks ran the width of the cell, with p and n side by side.
     - l followers at 6 units with their level-shift resistors halved (94.5 ps), then the mux's loop packed by
       the corridor with p and n tracks apart (86.7 ps at slow, b4d4f01). The plan's 60 ps at slow is still
       missed and stands in signoff/pending.
   * - dfe_half layout, Metal4 notch
     - Two pins of one net 0.56 um apart left a 0.16 um notch between their Metal4 pads (M4.b).
     - Pads of one net closer than 1 um are joined at full pad height (b4d4f01).
   * - lane bench on the extracted cell, deserialiser settling
     - At slow the deserialiser's settling deck and its first guess failed their operating points ("timestep too
       small" at xdeser.xeven_a.xq1) on the extracted lane's levels. The same guess converged 30 mV higher, and
       without klu at the same levels.
     - The first-guess operating points run without klu (benches/lane.py).
   * - lane bench on the extracted cell, held temperatures
     - The lane stopped on "no rise for dfe_mux.xq1": dfe_mux stays in the netlist for the schematic's sake but is
       no longer under the lane, whose dfe_half is the flat extracted cell.
     - A cell none of whose devices has a rise is left as it is (measure/self_heating.py, with a unit test); a
       missing rise in a cell under the lane still fails.
   * - lane on the extracted dfe_half at slow
     - No lock at slow, every even bit wrong: the drawn slicers load ck5 with about 80 fF more than ckd and their
       outputs and the mux's q with 30 to 40 fF, so the even bit reached xeven_a 83 to 87 ps after ckd rose and
       passed it as ckd fell, after xeven_b had closed, a slip of one bit period.
     - ckd's clk_buf at stage=0.5 and each slicer's output latch by the corridor (4422dd6): 0 errors in 1024 bits
       at slow. The first boundary's 20 % is not shown and stays pending (deser-first-boundary).
