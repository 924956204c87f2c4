.subckt clk_rx inp inn outp outn vcc vss vbn
* input stage with a phase lead
* degeneration zero near 1.3 GHz and pole near 20 GHz, so the lead peaks near 5 GHz; pole-zero ratios
* of 16 here and 20 in the second stage (8 and 7 before) move the sampling instant earlier, onto the
* dfe-conditioned eye's centre, which lies ahead of the plain eye's
* 305 ohm loads, 0.29 V at 0.95 mA
xr1p vcc mp vss rppd w=2u l=2.1u
xr1n vcc mn vss rppd w=2u l=2.1u
* Nx=1 keeps the base current into the vcm bias resistors small
xq1 mn inp e1p vss npn13G2 Nx=1
xq2 mp inn e1n vss npn13G2 Nx=1
* 1.6 kohm and 78 fF, zero at 1.3 GHz
xre e1p e1n vss rppd w=1u l=5.95u
xce e1p e1n cap_cmim w=7.2u l=7.2u
* split tails, 0.2 V drop each keeps the drains under 1.32 V at fast
xr1tp e1p t1p vss rppd w=1u l=1.36u
xr1tn e1n t1n vss rppd w=1u l=1.36u
* 9 units a side, 0.95 mA in all
xm1p t1p vbn vss vss sg13_lv_nmos w=4u l=1u m=9
xm1n t1n vbn vss vss sg13_lv_nmos w=4u l=1u m=9

* limiting stage with a second lead, D level into the clock buffers
* 215 ohm loads, 0.3 V at 1.4 mA
xr2p vcc outp vss rppd w=2u l=1.4u
xr2n vcc outn vss rppd w=2u l=1.4u
* Nx=1, 270 GHz fT at 0.7 mA a side
xq3 outn mp e2p vss npn13G2 Nx=1
xq4 outp mn e2n vss npn13G2 Nx=1
* 1.5 kohm and 94 fF, zero at 1.1 GHz and pole near 22 GHz
xre2 e2p e2n vss rppd w=1u l=5.56u
xce2 e2p e2n cap_cmim w=7.9u l=7.9u
* 0.65 V drop each, D-level bases put the emitters near 1.8 V at fast
xr2tp e2p t2p vss rppd w=1u l=3.34u
xr2tn e2n t2n vss rppd w=1u l=3.34u
* 13 units a side, 1.3 mA in all
xm2p t2p vbn vss vss sg13_lv_nmos w=4u l=1u m=13
xm2n t2n vbn vss vss sg13_lv_nmos w=4u l=1u m=13

* wire loads, outputs run to both 5 GHz buffers
xw1 mp vss cparasitic c=2f
xw2 mn vss cparasitic c=2f
xw3 outp vss cparasitic c=6f
xw4 outn vss cparasitic c=6f
.ends
