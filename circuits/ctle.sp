.subckt ctle inp inn outp outn boost0 boost1 boost2 vcc vdd vss vbn
* input pair, 0.8 mA at Nx=8 so the emitter resistance leaves 15 dB of high-frequency gain
xq1 cn inp ep vss npn13G2 Nx=8
xq2 cp inn en vss npn13G2 Nx=8

* collector loads, 300 ohm for a 0.25 V drop
xrc1 vcc cn vss rppd w=2u l=2.06u
xrc2 vcc cp vss rppd w=2u l=2.06u

* split tails, 15 units each
xmt1 tp vbn vss vss sg13_lv_nmos w=4u l=1u m=15
xmt2 tn vbn vss vss sg13_lv_nmos w=4u l=1u m=15

* 150 ohm drops 0.12 V, keeps the tails below 1.15 V at fast
xrt1 ep tp vss rppd w=2u l=0.9u
xrt2 en tn vss rppd w=2u l=0.9u

* fixed degeneration, 364 ohm sets the least gain at code 7
xre ep en vss rppd w=2u l=2.56u

* degeneration capacitor, 0.79 pF puts the peak near 5.5 GHz
xce ep en cap_cmim w=23u l=23u

* switched degeneration, binary 0.63, 1.27 and 2.5 mS, on while its bit is low
* switches sit mid-segment, an ac ground when on, near 1 V so a 0 V gate stays below 1.32 V
* each switch about 7 % of its segment at tt, 10 % at cold
* 5.5 um fingers, as one wide finger reads up to 7 times the on-resistance in the model
xr1a ep s1a vss rppd w=1u l=2.6u
xs1 s1a boost0 s1b vdd sg13_lv_pmos w=22u l=0.13u ng=4
xr1b s1b en vss rppd w=1u l=2.6u
xr2a ep s2a vss rppd w=1u l=1.16u
xs2 s2a boost1 s2b vdd sg13_lv_pmos w=44u l=0.13u ng=8
xr2b s2b en vss rppd w=1u l=1.16u
xr3a ep s3a vss rppd w=2u l=1.16u
xs3 s3a boost2 s3b vdd sg13_lv_pmos w=88u l=0.13u ng=16
xr3b s3b en vss rppd w=2u l=1.16u

* followers, 1 mA at Nx=2 for the five slicer inputs
xqf1 vcc cn outn vss npn13G2 Nx=2
xqf2 vcc cp outp vss npn13G2 Nx=2

* follower sinks, resistors because the outputs reach 1.5 V at fast
xrf1 outn vss vss rppd w=1u l=5.3u
xrf2 outp vss vss rppd w=1u l=5.3u

* wire loads
xw1 cn vss cparasitic c=3f
xw2 cp vss cparasitic c=3f
xw3 ep vss cparasitic c=5f
xw4 en vss cparasitic c=5f
xw5 outn vss cparasitic c=10f
xw6 outp vss cparasitic c=10f
.ends
