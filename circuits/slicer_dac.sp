.subckt slicer_dac trimp trimn code0 code1 code2 code3 code4 code5 code6 vcc vdd vss vbn
* cascode base at 0.74 vcc, 15 uA
xrd1 vcc vbase vss rhigh w=0.5u l=14u
xrd2 vbase vss vss rhigh w=0.5u l=40u
* divider decoupling against kickback
xcd vbase vss cap_cmim w=8u l=8u

* cascodes keep the 2.5 V nodes off the nmos
xqp trimp vbase ep vss npn13G2 Nx=1
xqn trimn vbase en vss npn13G2 Nx=1

* bleed, balanced, stops an idle emitter rising past 1.3 V
xmbp ep vbn vss vss sg13_lv_nmos w=0.5u l=1u
xmbn en vbn vss vss sg13_lv_nmos w=0.5u l=1u

* sign steering, 400 uA at full scale
xmsp ep sign_n x vss sg13_lv_nmos w=8u l=0.13u
xmsn en code6 x vss sg13_lv_nmos w=8u l=0.13u

* sign inverter, minimum size
xmip sign_n code6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmin sign_n code6 vss vss sg13_lv_nmos w=0.15u l=0.13u

* bit switches, one 0.5 um finger a stack
xmw0 x code0 d0 vss sg13_lv_nmos w=0.5u l=0.13u m=1
xmw1 x code1 d1 vss sg13_lv_nmos w=0.5u l=0.13u m=2
xmw2 x code2 d2 vss sg13_lv_nmos w=0.5u l=0.13u m=4
xmw3 x code3 d3 vss sg13_lv_nmos w=0.5u l=0.13u m=8
xmw4 x code4 d4 vss sg13_lv_nmos w=0.5u l=0.13u m=16
xmw5 x code5 d5 vss sg13_lv_nmos w=0.5u l=0.13u m=32

* binary units, stacks of eight 4 um tail units (6 uA), which track the tail unit where a narrow device does not
xmu0_1 d0 vbn s0_1 vss sg13_lv_nmos w=4u l=1u m=1
xmu0_2 s0_1 vbn s0_2 vss sg13_lv_nmos w=4u l=1u m=1
xmu0_3 s0_2 vbn s0_3 vss sg13_lv_nmos w=4u l=1u m=1
xmu0_4 s0_3 vbn s0_4 vss sg13_lv_nmos w=4u l=1u m=1
xmu0_5 s0_4 vbn s0_5 vss sg13_lv_nmos w=4u l=1u m=1
xmu0_6 s0_5 vbn s0_6 vss sg13_lv_nmos w=4u l=1u m=1
xmu0_7 s0_6 vbn s0_7 vss sg13_lv_nmos w=4u l=1u m=1
xmu0_8 s0_7 vbn vss vss sg13_lv_nmos w=4u l=1u m=1
xmu1_1 d1 vbn s1_1 vss sg13_lv_nmos w=4u l=1u m=2
xmu1_2 s1_1 vbn s1_2 vss sg13_lv_nmos w=4u l=1u m=2
xmu1_3 s1_2 vbn s1_3 vss sg13_lv_nmos w=4u l=1u m=2
xmu1_4 s1_3 vbn s1_4 vss sg13_lv_nmos w=4u l=1u m=2
xmu1_5 s1_4 vbn s1_5 vss sg13_lv_nmos w=4u l=1u m=2
xmu1_6 s1_5 vbn s1_6 vss sg13_lv_nmos w=4u l=1u m=2
xmu1_7 s1_6 vbn s1_7 vss sg13_lv_nmos w=4u l=1u m=2
xmu1_8 s1_7 vbn vss vss sg13_lv_nmos w=4u l=1u m=2
xmu2_1 d2 vbn s2_1 vss sg13_lv_nmos w=4u l=1u m=4
xmu2_2 s2_1 vbn s2_2 vss sg13_lv_nmos w=4u l=1u m=4
xmu2_3 s2_2 vbn s2_3 vss sg13_lv_nmos w=4u l=1u m=4
xmu2_4 s2_3 vbn s2_4 vss sg13_lv_nmos w=4u l=1u m=4
xmu2_5 s2_4 vbn s2_5 vss sg13_lv_nmos w=4u l=1u m=4
xmu2_6 s2_5 vbn s2_6 vss sg13_lv_nmos w=4u l=1u m=4
xmu2_7 s2_6 vbn s2_7 vss sg13_lv_nmos w=4u l=1u m=4
xmu2_8 s2_7 vbn vss vss sg13_lv_nmos w=4u l=1u m=4
xmu3_1 d3 vbn s3_1 vss sg13_lv_nmos w=4u l=1u m=8
xmu3_2 s3_1 vbn s3_2 vss sg13_lv_nmos w=4u l=1u m=8
xmu3_3 s3_2 vbn s3_3 vss sg13_lv_nmos w=4u l=1u m=8
xmu3_4 s3_3 vbn s3_4 vss sg13_lv_nmos w=4u l=1u m=8
xmu3_5 s3_4 vbn s3_5 vss sg13_lv_nmos w=4u l=1u m=8
xmu3_6 s3_5 vbn s3_6 vss sg13_lv_nmos w=4u l=1u m=8
xmu3_7 s3_6 vbn s3_7 vss sg13_lv_nmos w=4u l=1u m=8
xmu3_8 s3_7 vbn vss vss sg13_lv_nmos w=4u l=1u m=8
xmu4_1 d4 vbn s4_1 vss sg13_lv_nmos w=4u l=1u m=16
xmu4_2 s4_1 vbn s4_2 vss sg13_lv_nmos w=4u l=1u m=16
xmu4_3 s4_2 vbn s4_3 vss sg13_lv_nmos w=4u l=1u m=16
xmu4_4 s4_3 vbn s4_4 vss sg13_lv_nmos w=4u l=1u m=16
xmu4_5 s4_4 vbn s4_5 vss sg13_lv_nmos w=4u l=1u m=16
xmu4_6 s4_5 vbn s4_6 vss sg13_lv_nmos w=4u l=1u m=16
xmu4_7 s4_6 vbn s4_7 vss sg13_lv_nmos w=4u l=1u m=16
xmu4_8 s4_7 vbn vss vss sg13_lv_nmos w=4u l=1u m=16
xmu5_1 d5 vbn s5_1 vss sg13_lv_nmos w=4u l=1u m=32
xmu5_2 s5_1 vbn s5_2 vss sg13_lv_nmos w=4u l=1u m=32
xmu5_3 s5_2 vbn s5_3 vss sg13_lv_nmos w=4u l=1u m=32
xmu5_4 s5_3 vbn s5_4 vss sg13_lv_nmos w=4u l=1u m=32
xmu5_5 s5_4 vbn s5_5 vss sg13_lv_nmos w=4u l=1u m=32
xmu5_6 s5_5 vbn s5_6 vss sg13_lv_nmos w=4u l=1u m=32
xmu5_7 s5_6 vbn s5_7 vss sg13_lv_nmos w=4u l=1u m=32
xmu5_8 s5_7 vbn vss vss sg13_lv_nmos w=4u l=1u m=32

* wire loads
xw1 ep vss cparasitic c=2f
xw2 en vss cparasitic c=2f
xw3 x vss cparasitic c=3f
.ends
