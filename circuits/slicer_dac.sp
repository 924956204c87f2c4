.subckt slicer_dac trimp trimn code0 code1 code2 code3 code4 code5 code6 vcc vdd vss vbn
* cascode base at 0.75 vcc, 15 uA: emitters 0.9 V at cold, idle emitter under 1.25 V at fast
xrd1 vcc vbase vss rhigh w=0.5u l=13.4u
xrd2 vbase vss vss rhigh w=0.5u l=40.5u
* divider decoupling against kickback
xcd vbase vss cap_cmim w=8u l=8u

* cascodes keep the 2.5 V nodes off the nmos
xqp trimp vbase ep vss npn13G2 Nx=1
xqn trimn vbase en vss npn13G2 Nx=1

* bleed, balanced, stops an idle emitter rising past 1.3 V
xmbp ep vbn vss vss sg13_lv_nmos w=0.5u l=1u
xmbn en vbn vss vss sg13_lv_nmos w=0.5u l=1u

* sign steering, 0.1 V overdrive at 420 uA so x moves little with code
xmsp ep sign_n x vss sg13_lv_nmos w=24u l=0.13u
xmsn en code6 x vss sg13_lv_nmos w=24u l=0.13u

* emitter caps absorb the steering gate charge, which lifted an idle emitter to 1.6 V
xcp ep vss cap_cmim w=10u l=6u
xcn en vss cap_cmim w=10u l=6u

* sign inverter, minimum size
xmip sign_n code6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmin sign_n code6 vss vss sg13_lv_nmos w=0.15u l=0.13u

* bit switches, one 0.5 um finger a unit
xmw0 x code0 d0 vss sg13_lv_nmos w=0.5u l=0.13u m=1
xmw1 x code1 d1 vss sg13_lv_nmos w=0.5u l=0.13u m=2
xmw2 x code2 d2 vss sg13_lv_nmos w=0.5u l=0.13u m=4
xmw3 x code3 d3 vss sg13_lv_nmos w=0.5u l=0.13u m=8
xmw4 x code4 d4 vss sg13_lv_nmos w=0.5u l=0.13u m=16
xmw5 x code5 d5 vss sg13_lv_nmos w=0.5u l=0.13u m=32

* dump switches: an unused unit keeps flowing, into vdd, since a unit switched off
* kicked vbn through its gate-drain capacitance and disturbed every tail for ns
xmd0 vdd code0_n d0 vss sg13_lv_nmos w=0.5u l=0.13u m=1
xmd1 vdd code1_n d1 vss sg13_lv_nmos w=0.5u l=0.13u m=2
xmd2 vdd code2_n d2 vss sg13_lv_nmos w=0.5u l=0.13u m=4
xmd3 vdd code3_n d3 vss sg13_lv_nmos w=0.5u l=0.13u m=8
xmd4 vdd code4_n d4 vss sg13_lv_nmos w=0.5u l=0.13u m=16
xmd5 vdd code5_n d5 vss sg13_lv_nmos w=0.5u l=0.13u m=32

* code inverters, minimum size
xmip0 code0_n code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmin0 code0_n code0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmip1 code1_n code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmin1 code1_n code1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmip2 code2_n code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmin2 code2_n code2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmip3 code3_n code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmin3 code3_n code3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmip4 code4_n code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmin4 code4_n code4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmip5 code5_n code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmin5 code5_n code5 vss vss sg13_lv_nmos w=0.15u l=0.13u

* binary units, one w=1u l=2u device each (6.7 uA): tracks the tail unit within 4 % over corners,
* where w=0.5u l=1u loses 17 % at cold to narrow-width effects
xmu0 d0 vbn vss vss sg13_lv_nmos w=1u l=2u m=1
xmu1 d1 vbn vss vss sg13_lv_nmos w=1u l=2u m=2
xmu2 d2 vbn vss vss sg13_lv_nmos w=1u l=2u m=4
xmu3 d3 vbn vss vss sg13_lv_nmos w=1u l=2u m=8
xmu4 d4 vbn vss vss sg13_lv_nmos w=1u l=2u m=16
xmu5 d5 vbn vss vss sg13_lv_nmos w=1u l=2u m=32

* wire loads
xw1 ep vss cparasitic c=2f
xw2 en vss cparasitic c=2f
xw3 x vss cparasitic c=3f
.ends
