# kadri-eye

kadri-eye is the high-speed receive path of one data lane of a camera bridge chip, in the style of a D-PHY
high-speed receiver with equalisation, in IHP SG13G2. It takes 10 Gb/s NRZ from a lossy flex and board trace with
a 5 GHz forwarded DDR clock, equalises it with one CTLE stage and a loop-unrolled one-tap DFE, and hands 32 lines
at 312.5 MHz to the logic. The fast path is npn13G2 current-mode logic on the 2.5 V supply (vcc). Bias, trim, the
deserialiser below 1.25 GHz and the logic are sg13_lv CMOS on the 1.2 V supply (vdd). Everything above 312.5 MHz is
transistors. The channel is the project's own model, and no compliance with a standard is claimed.

## Block diagram

```
rxp,rxn -> rx_pad -> rx_term -> ac_couple -> ctle -+-> dfe_half e (slicer ep, slicer em, dfe_mux) --+
                                                   +-> dfe_half o (slicer op, slicer om, dfe_mux) --+-> deser -> line[31:0] -> lane_ctrl
                                                   +-> slicer mon ----------------------------------+-> deser -> mon
ckp,ckn -> rx_pad -> rx_term -> ac_couple -> clk_rx -+-> clk_buf -> slicers
                                                     +-> clk_buf -> dfe_mux, deser -> clk_word
iref -> bias -> every block            slicer_dac (x5, one per slicer) <- codes
```

Each leaf block is one hand-written SPICE subcircuit in `circuits/`. The levels above, `circuits/deser.sp` and
`circuits/lane.sp`, are included by the benches and are not cells. dfe_half, one phase's two slicers and its
select mux, is drawn by `layout/dfe_half.py` from the kit's device cells (`make gds`), checked by DRC and LVS in
`signoff/dfe_half.toml`, and simulated in the lane from its extracted netlist (capacitance only); every other
block is simulated from its schematic. `doc/dfe_half.rst` describes the layout and its loop bench.

![dfe_half as drawn](doc/plots/dfe_half.png)

## Results

Every figure in the first table comes from one `.ci/run` on a clean clone at commit 4422dd6 (`signoff run
signoff/lane.toml`, empty HOME, 8 cores), which ended SIGNOFF OPEN with 20 of 26 rows met and only the six flow
rows open, beside `signoff run signoff/dfe_half.toml`, which ended SIGNOFF PASS. The lane figures are from the
transistor netlists with the drawn dfe_half extracted (capacitance only) and every other block from its schematic
with estimated wire loads, unless the source says model. At each corner the lane bench runs the model's block
decks, builds the bit-by-bit model, lets the logic (`rtl/`, cocotb on Icarus) train every code on it, and runs the
transistor lane with those codes and the neighbour at the model's worst alignment. Each corner's 1024 compared
PRBS7 bits are 2 x 512 bits from one settled start, two transients side by side, each with its own 64 settling
bits and tail, the victim's and the neighbour's PRBS7 advanced by 512 bits in the second. The energy is read over
the compared bits of each run, 7.43 to 58.63 ns after the data start at the sources. ngspice's devices are
noiseless in transient, so the count of bits is stated and no error rate is claimed. Rows not met stand in
`signoff/pending`, and only a last line of SIGNOFF PASS from `signoff` is signed off.

| Figure | tt | slow | cold | fast | Limit | Source |
|---|---|---|---|---|---|---|
| PRBS7 errors at 10 Gb/s, aggressor active | 0 in 1024 bits | 0 in 1024 bits | 0 in 1024 bits | 0 in 1024 bits | 0 | dfe_half extracted, lane bench |
| Data rate from the clock pins (Gb/s) | 10.000 | 10.000 | 10.000 | 10.000 | at least 10 | dfe_half extracted, lane bench |
| DFE-conditioned eye height at the slicer input (mVppd) | 104.4 | 104.7 | 125.2 | 93.06 | at least 30 | dfe_half extracted, lane bench |
| Eye width at the slicers' thresholds (UI, ends) | 0.883 (-0.424, +0.460) | 0.852 (-0.408, +0.444) | 0.854 (-0.402, +0.452) | 0.867 (-0.339, +0.528) | at least 0.35 | dfe_half extracted, lane bench |
| Model eye height against the lane's | 1.21 % | 4.32 % | 4.24 % | 5.27 % | at most 20 | model and dfe_half extracted, lane bench |
| Energy per bit, both supplies (pJ/bit) | 11.71 | 10.59 | 10.24 | 13.04 | at most 12, at tt | dfe_half extracted, lane bench |
| npn13G2 safe-operating-area warnings | 0 | 0 | 0 | 0 | 0 | dfe_half extracted, lane bench |
| Trained codes: boost, slicer thresholds (DAC steps) | 3, ±10 | 1, ±9 | 0, ±11 | 4, ±11 | | logic on the model, lane bench |
| Neighbour's worst alignment (bits ahead, UI late) | 75, 0.4 | 69, 0.5 | 75, 0.5 | 75, 0.3 | | model |
| Coupling capacitor drift over the first compared PRBS period (mV) | 0.20 | 0.23 | 0.20 | 0.22 | at most 2 | dfe_half extracted, lane bench |
| Supply current change across each run's compared bits (vcc, vdd) | -0.20 %, +0.38 % | -0.16 %, +0.15 % | -0.30 %, -0.32 % | -0.20 %, +0.39 % | within 0.4286 % a 512-bit run | dfe_half extracted, lane bench |
| Largest voltage across an sg13_lv device at the settled start (V) | 1.200 | 1.140 | 1.140 | 1.260 | at most 1.32 | dfe_half extracted, lane bench |
| Lane maximum step (ps) | 10, one run again at 5 | 5 | 10 | 10 | | lane bench |
| CPU time of the lane bench's simulations (s a simulated bit) | 3.80 | 2.98 | 3.08 | 3.07 | plan: 1 | lane bench, one core a run, cores shared with other runs |
| Model eye height, aggressor at its worst alignment (mVppd) | 105.7 | 109.2 | 130.5 | 88.16 | at least 30 | model, model bench |
| Eye height lost to the aggressor | 20.34 % | 18.72 % | 19.15 % | 23.19 % | at most 25 | model, model bench |
| Margin-scan step at the slicer input (mV, stretch) | 2.21 | 2.36 | 2.23 | 2.08 | at most 2 | model, model bench |
| Model eye width at the slicers' thresholds (UI) | 0.894 | 0.872 | 0.861 | 0.873 | | model, model bench |
| Preamp delay, em's clock held (ps) | 2.60 | 3.79 | 2.92 | 1.61 | | schematic, model bench's slicer_clock deck |
| vbn within 1 % after power-up from zero (ns) | 95.5 | 112.3 | 98.0 | 84.5 | at most 115 | schematic, bias_start bench |
| Residual slicer offset after trim, worst of 20 samples (mV) | 3.375, over 80 samples of the four corners | | | | at most 6 | schematic, slicer_offset bench |
| Unrolled tap loop of the drawn dfe_half (ps) | 71.1 | 86.3 | 80.5 | 58.9 | at most 100 (plan 60 at slow) | extracted layout, dfe_loop bench |
| dfe_half DRC errors, LVS, area | 0, match, 15243 um2 | | | | 0, match | layout |
| Logic bench failures | 0 | | | | 0 | logic on the model at tt |
| Unknown outputs after reset | 0 | | | | 0 | Icarus |
| Channel loss at 5 GHz | 14.63 dB | | | | at least 14 | channel bench |
| Far-end crosstalk at 5 GHz | -28.32 dB | | | | at least -30 | channel bench |
| Differential termination | 91.6 to 108.3 ohm, every corner at -20 and 85 C | | | | 80 to 125 | termination bench |
| Pad capacitance | 218.0 to 259.4 fF, every corner at -20 and 85 C | | | | at least 200 | termination bench |

The typical corner's first run stopped at 28.6 ns with "timestep too small" at the bias block's xd1 at a 10 ps
step and ran again at 5 ps, as the bench allows. That run took 58.8 wall minutes (`.ci/run`'s own count, 275.9
CPU minutes of its shell's children, 425.3 busy CPU minutes of the machine) with other lane and deserialiser runs
sharing the cores, and dfe_half's configuration took 25.2 of them beside the lane. The logic fault and the layout
fault were caught. A second clean-clone run at 8343d47, with the typical lane at 8 ps and nothing else on the
cores, ended the same way in 35.8 wall minutes (252.4 CPU minutes of its shell's children, 253.0 busy CPU minutes
of the machine). Its typical lane read 0 errors in 1024 bits, eye 104.2 mVppd, width 0.885 UI, 11.71 pJ/bit and
1.37 % against the model, and its other corners gave the figures above, at 2.21 (tt), 2.32 (slow), 2.34 (cold)
and 2.42 (fast) CPU s a simulated bit. `doc/ci_time.rst` gives each bench's time from earlier runs. The plan's 1 CPU second a bit
stands in the pending list.

Figures from runs of their own, outside CI:

| Figure | Value | Limit | Source |
|---|---|---|---|
| Error-rate estimate, tt | 1.9e-224, with 1.43 mV rms input noise and 1 ps rms clock jitter | | model, `make ber`, before the static flop |
| Clock-to-data skew at the slicer | -7.8 (tt), -1.1 (slow), -5.9 (cold), -16.8 (fast) ps | within 10 | schematic, `signoff sim benches/design.toml clk_path`, 254 bits a corner (doc/clock_path.rst) |
| Deserialiser set-up and hold, worst boundary | 21.3 % of the bit period (b0 set-up, slow) | at least 20 % | schematic with the slicers and mux before they were drawn, `signoff sim benches/design.toml deser` at four corners (doc/deserialiser.rst); on the drawn dfe_half the first boundary is open (signoff/pending, deser-first-boundary) |

![Training of the logic on the model at tt](doc/plots/training_tt.png)

The training trace is drawn by `python3 tools/plots.py training` from the logic bench's normal_training case,
the logic on the bit-by-bit model at tt with offsets put on each slicer.

![Eye at the slicer input, typical corner](doc/plots/eye_tt.png)

The eyes at the four corners (`doc/plots/eye_tt.png`, `eye_slow.png`, `eye_cold.png`, `eye_fast.png`) are drawn
by `python3 tools/plots.py eye RUN_DIR OUT TITLE` from the lane folders of the clean-clone run at 4422dd6, with
dfe_half extracted, with 0 UI at the sampling instant (the slicer clock crossing less the preamp delay) and the
width's two ends dashed.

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
| `make signoff` | `signoff run signoff/lane.toml`, every row at every corner (`CONFIG=signoff/dfe_half.toml` for the drawn cell's DRC, LVS, extraction and loop bench) |
| `make gds` | builds `build/gds/dfe_half.gds` from `layout/dfe_half.py` and the kit's cells; the GDS is never committed |
| `make clk_path` | the clock path bench at every corner (skew against the data eye, and a 20 ns clock stop), outside CI |
| `make deser_timing` | the deserialiser timing bench at every corner, outside CI |
| `make reset_release` | the dividers' reset-release deck (k1 held high, held low, running at four release phases) at slow and fast, outside CI; results in `doc/deserialiser.rst` |
| `make channel_length` | the model and a trained 256-bit lane at tt on the channel at 0.8 and 1.2 of its length, outside CI; results in `doc/lane_step.rst` |
| `make ber` | the model's error-rate estimate at typical, with the noise and jitter it assumes, outside CI |
| `make crossed` | every block bench at the crossed corners (about 2 hours), outside CI; results in `doc/crossed_corners.rst` |
| `make tables` | regenerates the device tables in `doc/tables/` |
| `make plots` | regenerates the channel loss and the training trace in `doc/plots/`; an eye comes from `python3 tools/plots.py eye RUN_DIR OUT TITLE` on a lane run folder |

CI (`.ci/run`) installs what it uses, builds the GDS, runs `make test`, runs `signoff run` on each configuration
in `signoff/` side by side (the lane with every core, dfe_half with two), and prints the run's wall and CPU
minutes. `benches/design.toml` holds the benches that run by make outside CI.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | One leaf block a file, and the levels above (deser, lane) |
| channel/ | The coupled RLGC channel model |
| benches/ | ngspice decks, the lane, model and clock path benches, and the behavioural stand-ins in `benches/behav/` |
| model/ | The bit-by-bit model, its equations only |
| measure/ | The eye, error, rate, energy and coupling measurements shared by the model and the lane bench |
| rtl/, tb/ | The logic (top lane_ctrl) and its Icarus reset test and cocotb bench |
| layout/ | The gdstk script of dfe_half |
| tools/ | Device-table, plot, layout-plot, error-rate and crossed-corner tools |
| signoff/ | The lane and dfe_half configurations, the locked limits and the pending list |
| doc/ | Datasheet, design review, design failures, device tables and plots |
| tests/ | Unit tests, cases/ and fixtures/, and faults/ for planted patches |
