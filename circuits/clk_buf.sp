.subckt clk_buf inp inn outp outn vcc vss vbn params: units=10 stage=0.5
* loads, 0.33 V at units*stage of 53 uA, so the followers keep 0.3 V under load
xrp vcc ap vss rppd w=1u l={(6.2e3/(units*stage)-70)/2.57e8}
xrn vcc an vss rppd w=1u l={(6.2e3/(units*stage)-70)/2.57e8}

* switching pair, Nx=1 below peak-fT current
xq1 an inp e vss npn13G2 Nx=1
xq2 ap inn e vss npn13G2 Nx=1
* 0.65 V drop keeps the tail drain under 1.32 V at fast
xrt e t vss rppd w=1u l={(12.3e3/(units*stage)-70)/2.57e8}
* stage current as a share of one follower's; the slicers' 5 GHz buffer takes stage=1, as the 0.5 share
* left its stage the slowest and most corner-dependent delay of the clock path; the mux and deser buffer
* takes 0.5 for its lag (lane.sp)
xmt t vbn vss vss sg13_lv_nmos w=4u l=1u m={units*stage}

* followers to K level, units of 50 uA each
xq3 vcc ap outp vss npn13G2 Nx=1
xq4 vcc an outn vss npn13G2 Nx=1
* same 0.65 V drop ahead of each sink
xrsp outp sp vss rppd w=1u l={(12.3e3/units-70)/2.57e8}
xrsn outn sn vss rppd w=1u l={(12.3e3/units-70)/2.57e8}
xmsp sp vbn vss vss sg13_lv_nmos w=4u l=1u m={units}
xmsn sn vbn vss vss sg13_lv_nmos w=4u l=1u m={units}

* wire loads inside the cell, the clock route belongs to the level above
xw1 ap vss cparasitic c=2f
xw2 an vss cparasitic c=2f
xw3 outp vss cparasitic c=10f
xw4 outn vss cparasitic c=10f
.ends
