.subckt bias iref vbn vcm vcas vcc vdd vss
* tail bias: self-biased cascode mirror, so xmin and xmout see the same vds whatever vdd does
* 0.3 v at 100 ua sets 0.28 v on xmin and xmout
xrin iref bin vss rppd w=1u l=12u
* input cascode, twice xcout
xcin bin iref cin vss sg13_lv_nmos w=4u l=1u m=2
* takes iref, 50 ua a unit
xmin cin bin vss vss sg13_lv_nmos w=4u l=1u m=2
* one unit, 50 ua
xmout cout bin vss vss sg13_lv_nmos w=4u l=1u
* output cascode, isolates cout from pg
xcout pg iref cout vss sg13_lv_nmos w=4u l=1u
* 8 fingers: vsg near 0.55 v, so pg leaves xcout in saturation
xpin pg pg vdd vdd sg13_lv_pmos w=64u l=2u ng=8
* 200 ua into the vbn diode
xpout vbn pg vdd vdd sg13_lv_pmos w=64u l=2u ng=8 m=4
* four tail units at 50 ua each, 0.5 kohm
xmbn vbn vbn vss vss sg13_lv_nmos w=4u l=1u m=4
* 3.7 pf against tail kickback
xcbn vbn vss cap_cmim w=50u l=50u

* start-up
* pg follows vdd up at power-up, and xcout's 50 ua alone takes some 100 ns to pull the gates of xpin and
* xpout back down, while vbn holds every tail in the lane off; this branch pulls pg down until vbn nears 0.4 v
* long channel, 2 to 4 ua over corners, the branch's whole current once the mirror runs
xstart_pull start vss vdd vdd sg13_lv_pmos w=1u l=10u
* one tail unit, sinks 50 ua at vbn, so start sits near vss once the mirror runs
xstart_sense start vbn vss vss sg13_lv_nmos w=4u l=1u
* 0.15 to 0.33 ma at full gate drive, three times xcout and more
xstart_drop pg start vss vss sg13_lv_nmos w=2u l=1u

* vbe reference: the followers put vbe + vt ln 10 on their emitter resistors, so every drop
* below vcc is a rppd ratio times that voltage and ignores the rppd corner
* about 100 ua into the diodes
xrd vcc top vss rppd w=1u l=35u
* 100 ua in Nx=1, ten times the follower density
xd1 top top mid vss npn13G2 Nx=1
* as xd1
xd2 mid mid vss vss npn13G2 Nx=1

* reference string, r at vcc - 0.3 v
* 0.3 v at 40 ua
xra vcc r vss rppd w=1u l=29u
* replica of xms at the same current
xmr q q r r sg13_lv_pmos w=16u l=1u
* 40 ua, 10 ua per Nx
xqg q top eg vss npn13G2 Nx=4
* 21 kohm for 40 ua
xrg eg vss vss rppd w=1u l=82u

* vcas: flipped voltage follower, sources the cascode base currents
* 0.17 to 0.28 ma at vsg 0.64 to 0.82 v, leaves xms 0.33 v
xmp vcas drive vcc vcc sg13_lv_pmos w=24u l=0.5u ng=2
* as xmr, so vcas sits at r
xms drive q vcas vcas sg13_lv_pmos w=16u l=1u
* 40 ua sink, as xqg
xqb drive top eb vss npn13G2 Nx=4
* as xrg
xrb eb vss vss rppd w=1u l=82u
* 2.4 pf, dominant pole at drive
xcc drive comp cap_cmim w=40u l=40u
* 6 kohm zero, damps the vcas load step
xrcc comp vcc vss rppd w=1u l=24u
* 3.7 pf, holds vcas at 5 ghz
xccas vcas vss cap_cmim w=50u l=50u

* vcm: tap below vcas
* 2.7 kohm, 0.3 v at 100 ua plus the vcm load
xrc vcas vcm vss rppd w=1u l=10u
* 100 ua, 10 ua per Nx
xqc vcm top ec vss npn13G2 Nx=10
* 8.6 kohm for 100 ua
xre ec vss vss rppd w=1u l=33u
* 2.4 pf
xccm vcm vss cap_cmim w=40u l=40u
.ends
