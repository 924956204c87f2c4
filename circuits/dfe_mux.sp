.subckt dfe_mux ap an bp bn selp seln ckp ckn qp qn lp ln vcc vss vbn
* select stage loads, 0.3 V at 8 units
xrmp vcc mp vss rppd w=1u l=2.4u
xrmn vcc mn vss rppd w=1u l=2.4u

* a and b pairs, Nx=1 at 0.42 mA
xq1 mn ap ea vss npn13G2 Nx=1
xq2 mp an ea vss npn13G2 Nx=1
xq3 mn bp eb vss npn13G2 Nx=1
xq4 mp bn eb vss npn13G2 Nx=1

* select pair, K-level bases
xq5 ea selp tm vss npn13G2 Nx=1
xq6 eb seln tm vss npn13G2 Nx=1
* 8 units, 0.42 mA
xmm tm vbn vss vss sg13_lv_nmos w=4u l=1u m=8

* latch loads, 0.3 V at 8 units
xrqp vcc qp vss rppd w=1u l=2.4u
xrqn vcc qn vss rppd w=1u l=2.4u

* track and hold pairs, Nx=1 as in cml_latch
xq7 qn mp track vss npn13G2 Nx=1
xq8 qp mn track vss npn13G2 Nx=1
xq9 qn qp hold vss npn13G2 Nx=1
xq10 qp qn hold vss npn13G2 Nx=1

* clock pair, K-level bases
xq11 track ckp tl vss npn13G2 Nx=1
xq12 hold ckn tl vss npn13G2 Nx=1
* 8 units, 0.42 mA
xml tl vbn vss vss sg13_lv_nmos w=4u l=1u m=8

* followers for the other phase's select
xq13 vcc qp lp vss npn13G2 Nx=1
xq14 vcc qn ln vss npn13G2 Nx=1
* 0.65 V drop keeps the sink drain under 1.32 V at fast
xrsp lp sp vss rppd w=0.5u l=3.85u
xrsn ln sn vss rppd w=0.5u l=3.85u
* 6 units: l's falling edge is the sink's current into the drawn route, the other
* phase's select pair and the lane's wire, about 35 fF
xmsp sp vbn vss vss sg13_lv_nmos w=4u l=1u m=6
xmsn sn vbn vss vss sg13_lv_nmos w=4u l=1u m=6

.ends
