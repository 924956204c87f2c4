# kadri-eye

kadri-eye is the high-speed receive path of one data lane of a camera bridge chip, in the style of a D-PHY
high-speed receiver with equalisation, in IHP SG13G2. It takes 10 Gb/s NRZ from a lossy flex and board trace with
a 5 GHz forwarded DDR clock, equalises it with one CTLE stage and a loop-unrolled one-tap DFE, and hands 32 lines
at 312.5 MHz to the logic. The fast path is npn13G2 current-mode logic on the 2.5 V supply (vcc). Bias, trim, the
deserialiser below 1.25 GHz and the logic are sg13_lv CMOS on the 1.2 V supply (vdd). Everything above 312.5 MHz is
transistors. The channel is the project's own model, and no compliance with a standard is claimed.

## Block diagram

```
rxp,rxn -> rx_pad -> rx_term -> ac_couple -> ctle -+-> slicer ep --+
                                                   +-> slicer em --+-> dfe_mux e --+
                                                   +-> slicer op --+               +-> deser -> line[31:0] -> lane_ctrl
                                                   +-> slicer om --+-> dfe_mux o --+
                                                   +-> slicer mon -----------------+-> deser -> mon
ckp,ckn -> rx_pad -> rx_term -> ac_couple -> clk_rx -+-> clk_buf -> slicers
                                                     +-> clk_buf -> dfe_mux, deser -> clk_word
iref -> bias -> every block            slicer_dac (x5, one per slicer) <- codes
```

Each leaf block is one hand-written SPICE subcircuit in `circuits/`. The levels above, `circuits/deser.sp` and
`circuits/lane.sp`, are included by the benches and are not cells.

## Results

Figures from the schematic (transistor netlists with estimated wire loads, no layout) unless the source says
model. The lane figures at tt come from the sign-off run on a clean clone, `signoff run signoff/lane.toml` at
commit 7ec82e0, which compared 1024 PRBS7 bits after 150 bits of settling with the neighbour active, with boost 2,
h1 7 DAC steps and trim 0, at a 5 ps maximum step. ngspice's devices are noiseless in transient, so the count of
bits is stated and no error rate is claimed. The error-rate estimate below is the model's, with the noise and
jitter that it assumes. Rows not met, and every corner other than tt for the lane, stand in `signoff/pending`.

| Figure | Value | Limit | Source |
|---|---|---|---|
| PRBS7 errors at 10 Gb/s, aggressor active, tt | 0 in 1024 bits | 0 | schematic, `signoff run`, tt |
| Data rate from the clock pins, tt | 10.000 Gb/s | at least 10 | schematic, `signoff run`, tt |
| DFE-conditioned eye height at the slicer input, tt | 106.6 mVppd | at least 30 (row read at slow on the extracted layout) | schematic, `signoff run`, tt |
| DFE-conditioned eye width, tt | 1.0 UI, the measurement's whole range | at least 0.35 | schematic, `signoff run`, tt |
| Energy per bit, both supplies, tt | 11.02 pJ/bit | at most 12 | schematic, `signoff run`, tt |
| npn13G2 safe-operating-area warnings, tt | 0 | 0 | schematic, `signoff run`, tt |
| Coupling capacitor drift at the first compared bit, tt | 0.22 mV | at most 2 | schematic, `signoff run`, tt |
| Supply current change across the compared bits, tt | -0.16 % (vcc), +0.16 % (vdd) | within 1 % | schematic, `signoff run`, tt |
| Largest voltage across an sg13_lv device, tt | 1.318 V | at most 1.32 | schematic, lane bench's settled start, tt |
| CPU time of the lane, tt | 2.6 s a simulated bit (3547 s for 1366 bits) | | `signoff run`, one core |
| Residual slicer offset after trim, worst of 20 samples | 3.125 mV over tt, slow, cold and fast | at most 6 | schematic, slicer_offset bench |
| Model eye height with the aggressor at its worst alignment | 107.7 (tt), 130.5 (cold), 94.0 (fast) mVppd | at least 30 | model, model bench by hand (cold and fast with the second clock receiver attempt, which main does not hold) |
| Eye height lost to the aggressor | 19.7 % (tt), 19.1 % (cold), 22.1 % (fast) | at most 25 | model, model bench by hand (as above) |
| Margin-scan step at the slicer input (stretch) | 2.08 to 2.23 mV | at most 2 | model, model bench by hand |
| Error-rate estimate, tt | 1.9e-224, with 1.43 mV rms input noise and 1 ps rms clock jitter | | model, `make ber` |
| Logic bench failures | 0 of 13 cases | 0 | logic on the model at tt, `signoff run` |
| Unknown outputs after reset | 0 | 0 | Icarus, `signoff run` |
| Clock-to-data skew at the slicer | -2.9 (tt), +7.7 (slow), +4.9 (cold), -12.7 (fast) ps | within 10 | schematic, clock path bench by hand |
| Channel loss at 5 GHz | 14.63 dB | at least 14 | channel bench, `signoff run` |
| Far-end crosstalk at 5 GHz | -28.32 dB | at least -30 | channel bench, `signoff run` |
| Differential termination | 91.6 to 108.3 ohm | 80 to 125 | termination bench, `signoff run`, every corner at -20 and 85 C |
| Pad capacitance | 218.0 to 259.4 fF | at least 200 | termination bench, `signoff run`, every corner at -20 and 85 C |

![Training of the logic on the model at tt](doc/plots/training_tt.png)

The training trace is drawn by `python3 tools/plots.py training` from the logic bench's normal_training case,
the logic (`rtl/`) on the bit-by-bit model at tt. The transistor lane does not run with the trained codes yet.

![Eye at the slicer input, typical corner](doc/plots/eye_tt.png)

The eye above is from the same sign-off run at tt, the schematic lane, drawn by `python3 tools/plots.py eye` from
its run folder. The sampling instant (0 UI) sits about a third of a UI after the plain eye's crossing, near the
centre of the DFE-conditioned eye. `doc/plots/eye_slow.png` shows a 256-bit hand run at slow with a lane
bench and clock receiver that main does not hold (its title names the commit), and `doc/lane_step.rst` gives the
lane's figures at every corner run.

## Set-up and use

The project needs the `signoff` command (sign-off of the configurations in `signoff/`), ngspice 45, Icarus
Verilog and the IHP SG13G2 kit under `$PDK_ROOT`, as the chip machine has them, and Python 3 with the packages of
`requirements.txt` (numpy, scipy, pytest, matplotlib and cocotb). Only a run of `signoff run` whose last line is
`SIGNOFF PASS` is signed off. Rows not met yet stand in `signoff/pending`, which CI prints on every run.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, then runs the unit tests of the measurements, the model, the lane bench and the logic bench's runner |
| `make lane` | the transistor lane at the typical corner (`CORNER=slow` and so on for the others), 1024 bits |
| `make bench BENCH=model CORNER=tt` | one bench of the lane configuration at one corner |
| `make logic` | the Icarus reset test and the cocotb cases of the logic around the model |
| `make signoff` | `signoff run signoff/lane.toml`, every row at every corner |
| `make clk_path` | the clock path bench at every corner (skew against the data eye, and a 20 ns clock stop), outside CI |
| `make deser_timing` | the deserialiser timing bench at every corner, outside CI |
| `make ber` | the model's error-rate estimate at typical, with the noise and jitter it assumes, outside CI |
| `make crossed` | every block bench at the crossed corners (about 2 hours), outside CI; results in `doc/crossed_corners.rst` |
| `make tables` | regenerates the device tables in `doc/tables/` |
| `make plots` | regenerates the channel loss and the training trace in `doc/plots/`; an eye comes from `python3 tools/plots.py eye RUN_DIR OUT TITLE` on a lane run folder |

CI (`.ci/run`) installs what it uses, runs `make test`, and runs `signoff run` on each configuration in
`signoff/`. `benches/design.toml` holds the benches that run by make outside CI.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | One leaf block a file, and the levels above (deser, lane) |
| channel/ | The coupled RLGC channel model |
| benches/ | ngspice decks, the lane, model and clock path benches, and the behavioural stand-ins in `benches/behav/` |
| model/ | The bit-by-bit model, its equations only |
| measure/ | The eye, error, rate, energy and coupling measurements shared by the model and the lane bench |
| rtl/, tb/ | The logic (top lane_ctrl) and its Icarus reset test and cocotb bench |
| tools/ | Device-table, plot, error-rate and crossed-corner tools |
| signoff/ | The lane configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review, design failures, device tables and plots |
| tests/ | Unit tests, cases/ and fixtures/, and faults/ for planted patches |
