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
                                                   +-> slicer op --+               +-> deser -> line[31:0]
                                                   +-> slicer om --+-> dfe_mux o --+
                                                   +-> slicer mon -----------------+-> deser -> mon
ckp,ckn -> rx_pad -> rx_term -> ac_couple -> clk_rx -+-> clk_buf -> slicers
                                                     +-> clk_buf -> dfe_mux, deser -> clk_word
iref -> bias -> every block            slicer_dac (x5, one per slicer) <- codes
```

Each leaf block is one hand-written SPICE subcircuit in `circuits/`. The levels above, `circuits/deser.sp` and
`circuits/lane.sp`, are included by the benches and are not cells.

## Results

Figures from the schematic (transistor netlists with estimated wire loads, no layout). The lane figures come
from one hand run of the lane bench at the typical corner, `python3 benches/lane.py --bits 256 --max-step 5` with
the typical header, which compared 256 PRBS7 bits with the neighbour active. ngspice's devices are noiseless in
transient, so the count of bits is stated and no error rate is claimed. The 1024-bit sign-off run at every corner
is made by `signoff run signoff/lane.toml`. Its run at tt on a clean clone compared 1024 bits with no error, an eye
of 89.7 mVppd and 0.83 UI, 10.55 pJ/bit, no safe-operating-area warning and 1.93 mV of drift, in 4117 CPU seconds
(3.0 s a simulated bit). Rows not met at the other corners stand in `signoff/pending`.

| Figure | Value | Limit | Source |
|---|---|---|---|
| PRBS7 errors at 10 Gb/s, aggressor active, tt | 0 in 1024 bits | 0 | schematic, `signoff run`, tt |
| Data rate from the clock pins | 10.000 Gb/s | at least 10 | schematic, lane hand run |
| DFE-conditioned eye height at the slicer input, tt | 89.7 mVppd | at least 30 (row read at slow on the extracted layout) | schematic, lane hand run |
| DFE-conditioned eye width, tt | 0.83 UI | at least 0.35 | schematic, lane hand run |
| Energy per bit, both supplies, tt | 10.55 pJ/bit | at most 12 | schematic, `signoff run`, tt |
| npn13G2 safe-operating-area warnings, tt | 0 | 0 | schematic, lane hand run |
| Coupling capacitor drift at the first compared bit | 1.93 mV | at most 2 | schematic, lane hand run |
| CPU time of the lane run | 3.1 s a simulated bit (1881 s for 598 bits) | | lane hand run, one core |
| Channel loss at 5 GHz | 14.63 dB | at least 14 | channel bench, `signoff run` |
| Far-end crosstalk at 5 GHz | -28.32 dB | at least -30 | channel bench, `signoff run` |
| Differential termination | 91.6 to 108.3 ohm | 80 to 125 | termination bench, `signoff run`, every corner at -20 and 85 C |
| Pad capacitance | 218.0 to 259.4 fF | at least 200 | termination bench, `signoff run`, every corner at -20 and 85 C |

![Eye at the slicer input, typical corner](doc/plots/eye_tt.png)

The eye above is from the same hand run, the schematic lane at tt, drawn by `python3 tools/plots.py eye`.
The lane costs about 3 CPU seconds a simulated bit at typical, three times the plan's one second, because of the
111 TSPC flip-flops and 43 CML latches of the deserialiser.

The codes of the typical run are fixed until the logic trains them: boost 2, h1 7 DAC steps and trim 0. They come
from the CTLE pulse bench through the channel at the typical corner (`benches/ctle_pulse.sp`), which puts the main
cursor at 76.7 mV and h1 at 13.9 mV.

## Set-up and use

The project needs the `signoff` command (sign-off of the configurations in `signoff/`), ngspice 45 and the IHP
SG13G2 kit under `$PDK_ROOT`, as the chip machine has them, and Python 3 with numpy and pytest. Only a run of
`signoff run` whose last line is `SIGNOFF PASS` is signed off. Rows not met yet stand in `signoff/pending`, which CI
prints on every run.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, then runs the transistor lane at the typical corner (`CORNER=slow` and so on for the others) |
| `make test` | installs the Python packages, then runs the unit tests of the measurements, the channel and the lane bench |
| `make bench BENCH=ctle CORNER=tt` | one block bench at one corner |
| `make signoff` | `signoff run signoff/lane.toml`, every row at every corner |
| `make tables` | regenerates the device tables in `doc/tables/` |
| `make plots` | regenerates the plots in `doc/plots/` |

CI (`.ci/run`) installs what it uses, runs `make test`, and runs `signoff run` on each configuration in
`signoff/`.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | One leaf block a file, and the levels above (deser, lane) |
| channel/ | The coupled RLGC channel model |
| benches/ | ngspice decks, the lane bench `lane.py`, and the behavioural stand-ins in `benches/behav/` |
| model/ | The bit-by-bit model, its equations only |
| measure/ | The eye, error, rate, energy and coupling measurements shared by the model and the lane bench |
| tools/ | Device-table and plot generators |
| signoff/ | The lane configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review, design failures, device tables and plots |
| tests/ | Unit tests, cases/ and fixtures/, and faults/ for planted patches |
