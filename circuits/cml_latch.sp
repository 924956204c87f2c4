.subckt cml_latch dp dn ckp ckn qp qn vcc vss vbn params: units=7
* loads, 0.3 V swing at 53 uA a unit (tail near 0.8 V)
xrp vcc qp vss rppd w=1u l={(5.7e3/units-70)/2.57e8}
xrn vcc qn vss rppd w=1u l={(5.7e3/units-70)/2.57e8}

* track pair, Nx=1 at a seventh of peak-fT current
xq1 qn dp track vss npn13G2 Nx=1
xq2 qp dn track vss npn13G2 Nx=1

* hold pair, same size for symmetric loading
xq3 qn qp hold vss npn13G2 Nx=1
xq4 qp qn hold vss npn13G2 Nx=1

* clock pair, K-level bases
xq5 track ckp tail vss npn13G2 Nx=1
xq6 hold ckn tail vss npn13G2 Nx=1

* tail, units of 50 uA, 0.35 mA at units=7
xm1 tail vbn vss vss sg13_lv_nmos w=4u l=1u m={units}

* wire loads, outputs to the next latch
xw1 qp vss cparasitic c=4f
xw2 qn vss cparasitic c=4f
xw3 track vss cparasitic c=1f
xw4 hold vss cparasitic c=1f
xw5 tail vss cparasitic c=1f
.ends
