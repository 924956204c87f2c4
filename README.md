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
model. The newest figures come from `.ci/run` on a clean clone at commit 0954175 (`signoff run
signoff/lane.toml`), which ended in SIGNOFF FAIL after about two hours: its cold and fast lanes ran past the lane
bench's 110 minutes. That commit carried a slicer DAC fix that has since been backed out, so its tt and slow lane
rows and its model rows are those of a DAC that the repository no longer holds. The fix moved the DAC step by at
most 0.25 % and the model eyes by at most 0.1 mV at tt and fast. Cold and fast lane figures are from the run at
caf8005, whose eye width was read by the earlier method. The landing run of commit c6c6dff passed in 98 minutes,
and its figures were not kept. Since 0237e33 the slicer's neutralisation devices reach their bases through 0.65
kohm, which removed the front end deck's gmin stepping at tt and cold and left the model figures at tt unchanged to the printed
digit (model bench through `signoff sim`). The lane tables below predate that change. At each corner the lane bench runs the model bench's block decks, builds the
bit-by-bit model, lets the logic (`rtl/`, cocotb on Icarus) train every code on it, and then runs the transistor
lane with those codes and with the neighbour at the model's worst alignment, comparing 1024 PRBS7 bits after 64
bits of settling with each npn13G2 held at its settled temperature, at a 10 ps maximum step and at 5 ps at slow.
ngspice's devices are noiseless in transient, so the count of bits is stated and no error rate is claimed. The
error-rate estimate below is the model's, with the noise and jitter that it assumes. Rows not met stand in
`signoff/pending`, and only a last line of SIGNOFF PASS from `signoff` is signed off.

| Figure | tt | slow | cold | fast | Limit | Source |
|---|---|---|---|---|---|---|
| PRBS7 errors at 10 Gb/s, aggressor active | 0 in 1024 bits | 0 in 1024 bits | 0 in 1024 bits (caf8005) | 0 in 1024 bits (caf8005) | 0 | schematic, lane bench, tt and slow at 0954175 |
| Data rate from the clock pins (Gb/s) | 10.000 | 10.000 | 10.000 | 10.000 | at least 10 | schematic, lane bench |
| DFE-conditioned eye height at the slicer input (mVppd) | 100.7 | 107.9 | 127.5 (caf8005) | 90.5 (caf8005) | at least 30 | schematic, lane bench, tt and slow at 0954175 |
| DFE-conditioned eye width at the slicers' thresholds (UI, ends) | 0.884 (-0.355, +0.529) | 0.858 (-0.419, +0.438) | not run | 0.867 (-0.285, +0.582) | at least 0.35 | schematic, lane bench at 0954175; fast by `signoff sim` lane at 9dedb6d, before the dc term |
| Model eye height against the lane's | 3.7 % | 1.6 % | 2.5 % (caf8005) | 2.0 % (caf8005) | at most 20 | model and schematic, lane bench, tt and slow at 0954175 |
| Energy per bit, both supplies (pJ/bit) | 11.08 | 10.02 | 9.67 (caf8005) | 12.34 (caf8005) | at most 12, at tt | schematic, lane bench, tt and slow at 0954175 |
| npn13G2 safe-operating-area warnings | 0 | 0 | 0 | 0 | 0 | schematic, lane bench |
| Trained codes: boost, slicer thresholds (DAC steps) | 3, ±10 | 1, ±10 | 0, ±12 | 4, ±11 | | logic on the model, model bench at 0954175 |
| Neighbour's worst alignment (bits ahead, UI late) | 75, 0.4 | 69, 0.5 | 75, 0.4 | 75, 0.3 | | model, model bench at 0954175 |
| Coupling capacitor drift over the first compared PRBS period (mV) | 0.20 | 0.23 | 0.19 (caf8005) | 0.22 (caf8005) | at most 2 | schematic, lane bench, tt and slow at 0954175 |
| Supply current change across the compared bits (vcc, vdd) | -0.23 %, -0.03 % | -0.19 %, +0.12 % | -0.33 %, -0.17 % (caf8005) | -0.23 %, -0.04 % (caf8005) | within 1 % | schematic, lane bench, tt and slow at 0954175 |
| Largest voltage across an sg13_lv device at the settled start (V) | 1.200 | 1.140 | 1.140 | 1.260 | at most 1.32 | schematic, lane bench |
| Lane maximum step (ps) | 10 | 5 | 10 | 10 | | lane bench |
| CPU time of the lane bench's simulations (s a simulated bit) | 3.65 | 4.31 | 2.56 (caf8005) | 2.99 (caf8005) | plan: 1 | lane bench, one core each, 8 cores shared, tt and slow at 0954175 |
| Model eye height, aggressor at its worst alignment (mVppd) | 104.4 | 109.7 | 130.0 | 86.24 | at least 30 | model, model bench at 0954175 |
| Eye height lost to the aggressor | 20.4 % | 18.7 % | 19.2 % | 23.6 % | at most 25 | model, model bench at 0954175 |
| Margin-scan step at the slicer input (mV, stretch) | 2.21 | 2.36 | 2.23 | 2.08 | at most 2 | model, model bench at 0954175 |
| Model eye width at the slicers' thresholds (UI) | 0.894 | 0.871 | 0.856 | 0.873 | | model, model bench at 0954175 |
| Model peak-distortion eye, every cursor but h1 at its worst sign (mVppd) | 84.8 | 83.3 | 98.0 | 68.3 | gates nothing | model, model bench at 0954175 |
| Preamp delay, em's clock held (ps) | 4.15 | 5.62 | 4.70 | 2.88 | | schematic, model bench's slicer_clock deck at 0954175 |
| vbn within 1 % after power-up from zero (ns) | 95.5 | 112.3 | 98.0 | 84.5 | at most 115 | schematic, bias_start bench at 0954175 |
| Residual slicer offset after trim, worst of 20 samples (mV) | 3.875, over 80 samples of the four corners | | | | at most 6 | schematic, slicer_offset bench, every corner, at dbda456 (the backed-out DAC fix read 4.125 at 0954175) |
| Logic bench failures | 0 of 23 cases | | | | 0 | logic on the model at tt, sign-off run at 0954175 |
| Unknown outputs after reset | 0 | | | | 0 | Icarus, sign-off run at 0954175 |

| Figure | Value | Limit | Source |
|---|---|---|---|
| Error-rate estimate, tt | 1.9e-224, with 1.43 mV rms input noise and 1 ps rms clock jitter | | model, `make ber`, before the static flop |
| Clock-to-data skew at the slicer | -7.8 (tt), -1.1 (slow), -5.9 (cold), -16.8 (fast) ps | within 10 | schematic, clock path bench through `signoff sim benches/design.toml clk_path`, 254 bits a corner (doc/clock_path.rst) |
| Channel loss at 5 GHz | 14.63 dB | at least 14 | channel bench |
| Far-end crosstalk at 5 GHz | -28.32 dB | at least -30 | channel bench |
| Differential termination | 91.6 to 108.3 ohm | 80 to 125 | termination bench, every corner at -20 and 85 C |
| Pad capacitance | 218.0 to 259.4 fF | at least 200 | termination bench, every corner at -20 and 85 C |

The slow lane runs at a 5 ps step, because at 10 ps it stopped with "timestep too small" in two sign-off
runs (at 5.87 ns on the deserialiser's flops and at 32.77 ns on its latch stages), each time naming a
diode-connected npn13G2 of the bias block, whose cause is not found. A cap on that reference and a run without
KLU both stopped again. The lane bench also runs a lane once more at half its step after such a stop, which no
corner needed in the runs above. The plan asks for 1 CPU second a simulated bit and a CI run of at most 45
minutes. The deserialiser's latch stages cut the lane from 2249 to 1629 sg13_lv devices and the run at caf8005
to 66 minutes, but the run at 0954175 took 119.9 minutes and 445.5 CPU minutes, and both stand in the pending
list. `doc/lane_step.rst` gives the records.

![Training of the logic on the model at tt](doc/plots/training_tt.png)

The training trace is drawn by `python3 tools/plots.py training` from the logic bench's normal_training case,
the logic on the bit-by-bit model at tt with offsets put on each slicer.

![Eye at the slicer input, typical corner](doc/plots/eye_tt.png)

The eyes at tt and slow (`doc/plots/eye_slow.png`) come from the lane runs of the sign-off run at 0954175,
with the DAC fix since backed out, drawn by `python3 tools/plots.py eye` from their run folders, with 0 UI at the
sampling instant (the slicer clock crossing less the preamp delay) and the width's two ends dashed. The eyes at
cold (`doc/plots/eye_cold.png`) and fast (`doc/plots/eye_fast.png`) are from the run at caf8005, drawn with the
plot code of that revision, whose 0 UI is the slicer clock crossing.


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
| `make channel_length` | the model and a trained 256-bit lane at tt on the channel at 0.8 and 1.2 of its length, outside CI; results in `doc/lane_step.rst` |
| `make ber` | the model's error-rate estimate at typical, with the noise and jitter it assumes, outside CI |
| `make crossed` | every block bench at the crossed corners (about 2 hours), outside CI; results in `doc/crossed_corners.rst` |
| `make tables` | regenerates the device tables in `doc/tables/` |
| `make plots` | regenerates the channel loss and the training trace in `doc/plots/`; an eye comes from `python3 tools/plots.py eye RUN_DIR OUT TITLE` on a lane run folder |

CI (`.ci/run`) installs what it uses, runs `make test`, runs `signoff run` on each configuration in
`signoff/`, and prints the run's wall and CPU minutes. `benches/design.toml` holds the benches that run by make outside CI.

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
