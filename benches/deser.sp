deserialiser bench: a PRBS7 word and its complement at 10 Gb/s in, 32 lines and mon out, both divider start phases
.param tstop=24n
.param start=0
.param trst=1.5n
.param tr=37.5p

* vdd powers up in the first nanosecond: the operating point of the CMOS part with its dynamic
* nodes does not converge together with the latches, while both start cleanly from vdd = 0
vcc vcc 0 {vcc}
vdd vdd 0 pwl(0 0 0.2n 0 1.2n {vdd})
vccm vcc vcc_deser 0
vddm vdd vdd_deser 0

* tail bias, one unit at 50 uA
ibias 0 vbn 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=4u l=1u
* a start for the operating point, as in the slicer bench, whose operating point otherwise diverged now and then
.nodeset v(vbn)=0.52

* ck5 at K level, rising differential crossings at 100 ps + k x 200 ps
vckp sckp 0 pulse({vcc-1.2} {vcc-0.84} {100p-tr/2} {tr} {tr} {100p-tr} 200p)
vckn sckn 0 pulse({vcc-0.84} {vcc-1.2} {100p-tr/2} {tr} {tr} {100p-tr} 200p)
rckp sckp ck5p 50
rckn sckn ck5n 50

* a word of PRBS7 and its complement at 10 Gb/s into the lane's slicers, each bit centred on a ck5 crossing
* (even bits on the rising ones), 100 mVppd at the ctle output's common mode, inside the lane's 83 to 126
* mVppd; every line changes at every word, so three words after the dividers start time every boundary; from
* python3 benches/deser_check.py --sources
vpat pat 0 pwl(0.00p 1 31.25p 1 68.75p -1 131.25p -1 168.75p -1 231.25p -1 268.75p -1 331.25p -1 368.75p -1 431.25p -1 468.75p -1 531.25p -1
+ 568.75p -1 631.25p -1 668.75p 1 731.25p 1 768.75p -1 831.25p -1 868.75p -1 931.25p -1 968.75p -1 1031.25p -1 1068.75p -1 1131.25p -1
+ 1168.75p -1 1231.25p -1 1268.75p 1 1331.25p 1 1368.75p 1 1431.25p 1 1468.75p -1 1531.25p -1 1568.75p -1 1631.25p -1 1668.75p -1 1731.25p -1
+ 1768.75p -1 1831.25p -1 1868.75p 1 1931.25p 1 1968.75p -1 2031.25p -1 2068.75p 1 2131.25p 1 2168.75p -1 2231.25p -1 2268.75p -1 2331.25p -1
+ 2368.75p -1 2431.25p -1 2468.75p 1 2531.25p 1 2568.75p 1 2631.25p 1 2668.75p 1 2731.25p 1 2768.75p 1 2831.25p 1 2868.75p -1 2931.25p -1
+ 2968.75p -1 3031.25p -1 3068.75p 1 3131.25p 1 3168.75p -1 3231.25p -1 3268.75p 1 3331.25p 1 3368.75p 1 3431.25p 1 3468.75p 1 3531.25p 1
+ 3568.75p 1 3631.25p 1 3668.75p 1 3731.25p 1 3768.75p 1 3831.25p 1 3868.75p -1 3931.25p -1 3968.75p 1 4031.25p 1 4068.75p 1 4131.25p 1
+ 4168.75p 1 4231.25p 1 4268.75p 1 4331.25p 1 4368.75p 1 4431.25p 1 4468.75p -1 4531.25p -1 4568.75p -1 4631.25p -1 4668.75p 1 4731.25p 1
+ 4768.75p 1 4831.25p 1 4868.75p 1 4931.25p 1 4968.75p 1 5031.25p 1 5068.75p -1 5131.25p -1 5168.75p 1 5231.25p 1 5268.75p -1 5331.25p -1
+ 5368.75p 1 5431.25p 1 5468.75p 1 5531.25p 1 5568.75p 1 5631.25p 1 5668.75p -1 5731.25p -1 5768.75p -1 5831.25p -1 5868.75p -1 5931.25p -1
+ 5968.75p -1 6031.25p -1 6068.75p 1 6131.25p 1 6168.75p 1 6231.25p 1 6268.75p -1 6331.25p -1 6368.75p 1 6400.00p 1
+ ) r=0
bsp sp 0 v={vcc-1.08}+0.025*v(pat)
bsn sn 0 v={vcc-1.08}-0.025*v(pat)
rsp sp sinp 25
rsn sn sinn 25

* dep, dop and dm come from the lane's own two dfe_half and monitor slicer on ck5, so that they change when
* the lane's do at every corner (the check prints their delay after ck5); one ck5 stands for the lane's ck5 and
* ckd, whose two buffers are matched
vcasd vcas 0 {vcc-0.3}
xhalf_e sinp sinn ck5p ck5n ck5p ck5n lop lon dep den lep len trim_epp trim_epn trim_emp trim_emn vcc 0 vbn vcas dfe_half
xhalf_o sinp sinn ck5n ck5p ck5n ck5p lep len dop don lop lon trim_opp trim_opn trim_omp trim_omn vcc 0 vbn vcas dfe_half
* monitor on swapped inputs, so that mon carries the even bits inverted and a swap with line0 shows
xmon sinn sinp ck5p ck5n dmp dmn trim_monp trim_monn vcc 0 vbn vcas slicer
xdac_ep trim_epp trim_epn 0 0 0 0 0 0 0 vcc vdd 0 vbn slicer_dac
xdac_em trim_emp trim_emn 0 0 0 0 0 0 0 vcc vdd 0 vbn slicer_dac
xdac_op trim_opp trim_opn 0 0 0 0 0 0 0 vcc vdd 0 vbn slicer_dac
xdac_om trim_omp trim_omn 0 0 0 0 0 0 0 vcc vdd 0 vbn slicer_dac
xdac_mon trim_monp trim_monn 0 0 0 0 0 0 0 vcc vdd 0 vbn slicer_dac

* wire loads between blocks, as in the lane; ck5 carries one buffer's
xw_sinp sinp 0 cparasitic c=20f
xw_sinn sinn 0 cparasitic c=20f
xw_ck5p ck5p 0 cparasitic c=30f
xw_ck5n ck5n 0 cparasitic c=30f
xw_dep dep 0 cparasitic c=10f
xw_den den 0 cparasitic c=10f
xw_dop dop 0 cparasitic c=10f
xw_don don 0 cparasitic c=10f
xw_lep lep 0 cparasitic c=8f
xw_len len 0 cparasitic c=8f
xw_lop lop 0 cparasitic c=8f
xw_lon lon 0 cparasitic c=8f
xw_dmp dmp 0 cparasitic c=5f
xw_dmn dmn 0 cparasitic c=5f
xw_trim_monp trim_monp 0 cparasitic c=5f
xw_trim_monn trim_monn 0 cparasitic c=5f

vrst rst_n 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})

xdeser dep den dop don dmp dmn ck5p ck5n rst_n
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15
+ line16 line17 line18 line19 line20 line21 line22 line23 line24 line25 line26 line27 line28 line29 line30 line31
+ mon clk_word vcc_deser vdd_deser 0 vbn deser

* loads: a logic input on every line, four on clk_word
xlp0 ld0 line0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln0 ld0 line0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp1 ld1 line1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln1 ld1 line1 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp2 ld2 line2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln2 ld2 line2 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp3 ld3 line3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln3 ld3 line3 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp4 ld4 line4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln4 ld4 line4 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp5 ld5 line5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln5 ld5 line5 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp6 ld6 line6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln6 ld6 line6 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp7 ld7 line7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln7 ld7 line7 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp8 ld8 line8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln8 ld8 line8 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp9 ld9 line9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln9 ld9 line9 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp10 ld10 line10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln10 ld10 line10 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp11 ld11 line11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln11 ld11 line11 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp12 ld12 line12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln12 ld12 line12 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp13 ld13 line13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln13 ld13 line13 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp14 ld14 line14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln14 ld14 line14 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp15 ld15 line15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln15 ld15 line15 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp16 ld16 line16 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln16 ld16 line16 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp17 ld17 line17 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln17 ld17 line17 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp18 ld18 line18 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln18 ld18 line18 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp19 ld19 line19 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln19 ld19 line19 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp20 ld20 line20 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln20 ld20 line20 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp21 ld21 line21 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln21 ld21 line21 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp22 ld22 line22 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln22 ld22 line22 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp23 ld23 line23 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln23 ld23 line23 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp24 ld24 line24 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln24 ld24 line24 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp25 ld25 line25 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln25 ld25 line25 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp26 ld26 line26 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln26 ld26 line26 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp27 ld27 line27 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln27 ld27 line27 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp28 ld28 line28 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln28 ld28 line28 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp29 ld29 line29 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln29 ld29 line29 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp30 ld30 line30 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln30 ld30 line30 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp31 ld31 line31 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln31 ld31 line31 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlpm ldm mon vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlnm ldm mon 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlpw ldw clk_word vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xlnw ldw clk_word 0 0 sg13_lv_nmos w=1.2u l=0.13u

* the CML dividers have no reset; start selects their phase
.if (start == 0)
.ic v(xdeser.div1ap)={vcc} v(xdeser.div2ap)={vcc}
.else
.ic v(xdeser.div1an)={vcc} v(xdeser.div2an)={vcc}
.endif

.include $ROOT/circuits/deser.sp

.csparam tstop_c={tstop}
.csparam tmeas_c={tstop-4*3.2n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8
save v(line0) v(line1) v(line2) v(line3) v(line4) v(line5) v(line6) v(line7) v(line8) v(line9)
save v(line10) v(line11) v(line12) v(line13) v(line14) v(line15) v(line16) v(line17) v(line18) v(line19)
save v(line20) v(line21) v(line22) v(line23) v(line24) v(line25) v(line26) v(line27) v(line28) v(line29)
save v(line30) v(line31) v(mon) v(clk_word) v(dep) v(den) v(dop) v(don) v(dmp) v(dmn)
save v(ck5p) v(ck5n) v(xdeser.m5ap) v(xdeser.m5an) v(xdeser.e5p) v(xdeser.e5n) v(xdeser.m5p) v(xdeser.m5n) v(xdeser.c2p) v(xdeser.c2n)
save v(xdeser.c2bp) v(xdeser.c2bn) v(xdeser.c1p) v(xdeser.c1n) v(xdeser.c1bp) v(xdeser.c1bn) v(xdeser.mq2p) v(xdeser.mq2n) v(xdeser.k1) v(xdeser.xclock.div625)
save v(xdeser.xclock.div312) v(xdeser.k625) v(xdeser.k625n) v(xdeser.k312) v(xdeser.k312n) v(xdeser.cnm) v(xdeser.t6m_e1) v(xdeser.pm) v(xdeser.t3m_e1)
save v(xdeser.l0p) v(xdeser.l0n) v(xdeser.l1p) v(xdeser.l1n) v(xdeser.l2p) v(xdeser.l2n) v(xdeser.l3p) v(xdeser.l3n) v(xdeser.s2e_e1p) v(xdeser.s2e_e1n)
save v(xdeser.s2o_e1p) v(xdeser.s2o_e1n) v(xdeser.s2m_e1p) v(xdeser.s2m_e1n) v(xdeser.s1_0_e1p) v(xdeser.s1_0_e1n) v(xdeser.s1_1_e1p) v(xdeser.s1_1_e1n) v(xdeser.s1_2_e1p) v(xdeser.s1_2_e1n)
save v(xdeser.s1_3_e1p) v(xdeser.s1_3_e1n) v(xdeser.s1m_e1p) v(xdeser.s1m_e1n) v(xdeser.cn0) v(xdeser.cn1) v(xdeser.cn2) v(xdeser.cn3) v(xdeser.cn4) v(xdeser.cn5)
save v(xdeser.cn6) v(xdeser.cn7) v(xdeser.t6_0_e1) v(xdeser.t6_1_e1) v(xdeser.t6_2_e1) v(xdeser.t6_3_e1) v(xdeser.t6_4_e1) v(xdeser.t6_5_e1) v(xdeser.t6_6_e1) v(xdeser.t6_7_e1)
save v(xdeser.p0) v(xdeser.p1) v(xdeser.p2) v(xdeser.p3) v(xdeser.p4) v(xdeser.p5) v(xdeser.p6) v(xdeser.p7) v(xdeser.p8) v(xdeser.p9)
save v(xdeser.p10) v(xdeser.p11) v(xdeser.p12) v(xdeser.p13) v(xdeser.p14) v(xdeser.p15) v(xdeser.t3_0_e1) v(xdeser.t3_1_e1) v(xdeser.t3_2_e1) v(xdeser.t3_3_e1)
save v(xdeser.t3_4_e1) v(xdeser.t3_5_e1) v(xdeser.t3_6_e1) v(xdeser.t3_7_e1) v(xdeser.t3_8_e1) v(xdeser.t3_9_e1) v(xdeser.t3_10_e1) v(xdeser.t3_11_e1) v(xdeser.t3_12_e1) v(xdeser.t3_13_e1)
save v(xdeser.t3_14_e1) v(xdeser.t3_15_e1)
save v(xdeser.e5ap) v(xdeser.e5an) v(xdeser.e5bp) v(xdeser.e5bn) v(xdeser.m5bp) v(xdeser.m5bn) v(xdeser.m5cp) v(xdeser.m5cn) v(xdeser.xclock.sync1) v(xdeser.xclock.rst_sync)
save v(xdeser.t6_0_e2) v(xdeser.t6_1_e2) v(xdeser.t6_2_e2) v(xdeser.t6_3_e2) v(xdeser.t6_4_e2) v(xdeser.t6_5_e2) v(xdeser.t6_6_e2) v(xdeser.t6_7_e2) v(xdeser.t6_0_l1) v(xdeser.t6_1_l1)
save v(xdeser.t6_2_l1) v(xdeser.t6_3_l1) v(xdeser.t6_4_l1) v(xdeser.t6_5_l1) v(xdeser.t6_6_l1) v(xdeser.t6_7_l1) v(xdeser.t6m_e2) v(xdeser.t3_0_e2) v(xdeser.t3_1_e2) v(xdeser.t3_2_e2)
save v(xdeser.t3_3_e2) v(xdeser.t3_4_e2) v(xdeser.t3_5_e2) v(xdeser.t3_6_e2) v(xdeser.t3_7_e2) v(xdeser.t3_8_e2) v(xdeser.t3_9_e2) v(xdeser.t3_10_e2) v(xdeser.t3_11_e2) v(xdeser.t3_12_e2)
save v(xdeser.t3_13_e2) v(xdeser.t3_14_e2) v(xdeser.t3_15_e2) v(xdeser.t3_0_l1) v(xdeser.t3_1_l1) v(xdeser.t3_2_l1) v(xdeser.t3_3_l1) v(xdeser.t3_4_l1) v(xdeser.t3_5_l1) v(xdeser.t3_6_l1)
save v(xdeser.t3_7_l1) v(xdeser.t3_8_l1) v(xdeser.t3_9_l1) v(xdeser.t3_10_l1) v(xdeser.t3_11_l1) v(xdeser.t3_12_l1) v(xdeser.t3_13_l1) v(xdeser.t3_14_l1) v(xdeser.t3_15_l1) v(xdeser.t3m_e2)
save i(vccm) i(vddm)
* at most 0.9 ps a step, as the first boundary's race is a few tens of ps; at 1 ps both start phases stopped
* with timestep too small at a source breakpoint (8.53 ns at fast, 7.82 ns at slow, a step of 1.25e-24 s),
* with the npn13G2 self-heating off as well, and at 5 ps the slow corner stopped at the slicers' first edge
tran 1p $&tstop_c 0 0.9p
rusage time
wrdata deser_start0.txt v(line0) v(line1) v(line2) v(line3) v(line4) v(line5) v(line6) v(line7) v(line8) v(line9) v(line10) v(line11) v(line12) v(line13) v(line14) v(line15) v(line16) v(line17) v(line18) v(line19) v(line20) v(line21) v(line22) v(line23) v(line24) v(line25) v(line26) v(line27) v(line28) v(line29) v(line30) v(line31) v(mon) v(clk_word) v(dep) v(den) v(dop) v(don) v(dmp) v(dmn) v(ck5p) v(ck5n) v(xdeser.m5ap) v(xdeser.m5an) v(xdeser.e5p) v(xdeser.e5n) v(xdeser.m5p) v(xdeser.m5n) v(xdeser.c2p) v(xdeser.c2n) v(xdeser.c2bp) v(xdeser.c2bn) v(xdeser.c1p) v(xdeser.c1n) v(xdeser.c1bp) v(xdeser.c1bn) v(xdeser.mq2p) v(xdeser.mq2n) v(xdeser.k1) v(xdeser.xclock.div625) v(xdeser.xclock.div312) v(xdeser.k625) v(xdeser.k625n) v(xdeser.k312) v(xdeser.k312n) v(xdeser.cnm) v(xdeser.t6m_e1) v(xdeser.pm) v(xdeser.t3m_e1) v(xdeser.l0p) v(xdeser.l0n) v(xdeser.l1p) v(xdeser.l1n) v(xdeser.l2p) v(xdeser.l2n) v(xdeser.l3p) v(xdeser.l3n) v(xdeser.s2e_e1p) v(xdeser.s2e_e1n) v(xdeser.s2o_e1p) v(xdeser.s2o_e1n) v(xdeser.s2m_e1p) v(xdeser.s2m_e1n) v(xdeser.s1_0_e1p) v(xdeser.s1_0_e1n) v(xdeser.s1_1_e1p) v(xdeser.s1_1_e1n) v(xdeser.s1_2_e1p) v(xdeser.s1_2_e1n) v(xdeser.s1_3_e1p) v(xdeser.s1_3_e1n) v(xdeser.s1m_e1p) v(xdeser.s1m_e1n) v(xdeser.cn0) v(xdeser.cn1) v(xdeser.cn2) v(xdeser.cn3) v(xdeser.cn4) v(xdeser.cn5) v(xdeser.cn6) v(xdeser.cn7) v(xdeser.t6_0_e1) v(xdeser.t6_1_e1) v(xdeser.t6_2_e1) v(xdeser.t6_3_e1) v(xdeser.t6_4_e1) v(xdeser.t6_5_e1) v(xdeser.t6_6_e1) v(xdeser.t6_7_e1) v(xdeser.p0) v(xdeser.p1) v(xdeser.p2) v(xdeser.p3) v(xdeser.p4) v(xdeser.p5) v(xdeser.p6) v(xdeser.p7) v(xdeser.p8) v(xdeser.p9) v(xdeser.p10) v(xdeser.p11) v(xdeser.p12) v(xdeser.p13) v(xdeser.p14) v(xdeser.p15) v(xdeser.t3_0_e1) v(xdeser.t3_1_e1) v(xdeser.t3_2_e1) v(xdeser.t3_3_e1) v(xdeser.t3_4_e1) v(xdeser.t3_5_e1) v(xdeser.t3_6_e1) v(xdeser.t3_7_e1) v(xdeser.t3_8_e1) v(xdeser.t3_9_e1) v(xdeser.t3_10_e1) v(xdeser.t3_11_e1) v(xdeser.t3_12_e1) v(xdeser.t3_13_e1) v(xdeser.t3_14_e1) v(xdeser.t3_15_e1) v(xdeser.t6_0_e2) v(xdeser.t6_1_e2) v(xdeser.t6_2_e2) v(xdeser.t6_3_e2) v(xdeser.t6_4_e2) v(xdeser.t6_5_e2) v(xdeser.t6_6_e2) v(xdeser.t6_7_e2) v(xdeser.t6_0_l1) v(xdeser.t6_1_l1) v(xdeser.t6_2_l1) v(xdeser.t6_3_l1) v(xdeser.t6_4_l1) v(xdeser.t6_5_l1) v(xdeser.t6_6_l1) v(xdeser.t6_7_l1) v(xdeser.t6m_e2) v(xdeser.t3_0_e2) v(xdeser.t3_1_e2) v(xdeser.t3_2_e2) v(xdeser.t3_3_e2) v(xdeser.t3_4_e2) v(xdeser.t3_5_e2) v(xdeser.t3_6_e2) v(xdeser.t3_7_e2) v(xdeser.t3_8_e2) v(xdeser.t3_9_e2) v(xdeser.t3_10_e2) v(xdeser.t3_11_e2) v(xdeser.t3_12_e2) v(xdeser.t3_13_e2) v(xdeser.t3_14_e2) v(xdeser.t3_15_e2) v(xdeser.t3_0_l1) v(xdeser.t3_1_l1) v(xdeser.t3_2_l1) v(xdeser.t3_3_l1) v(xdeser.t3_4_l1) v(xdeser.t3_5_l1) v(xdeser.t3_6_l1) v(xdeser.t3_7_l1) v(xdeser.t3_8_l1) v(xdeser.t3_9_l1) v(xdeser.t3_10_l1) v(xdeser.t3_11_l1) v(xdeser.t3_12_l1) v(xdeser.t3_13_l1) v(xdeser.t3_14_l1) v(xdeser.t3_15_l1) v(xdeser.t3m_e2) v(xdeser.e5ap) v(xdeser.e5an) v(xdeser.e5bp) v(xdeser.e5bn) v(xdeser.m5bp) v(xdeser.m5bn) v(xdeser.m5cp) v(xdeser.m5cn) v(xdeser.xclock.sync1) v(xdeser.xclock.rst_sync)
let icc = 0
let idd = 0
meas tran icc avg i(vccm) from=$&tmeas_c to=$&tstop_c
meas tran idd avg i(vddm) from=$&tmeas_c to=$&tstop_c
let icc_ma = icc*1e3
let idd_ma = idd*1e3
echo "icc_ma = $&icc_ma"
echo "idd_ma = $&idd_ma"
destroy all
alterparam start=1
reset
tran 1p $&tstop_c 0 0.9p
rusage time
wrdata deser_start1.txt v(line0) v(line1) v(line2) v(line3) v(line4) v(line5) v(line6) v(line7) v(line8) v(line9) v(line10) v(line11) v(line12) v(line13) v(line14) v(line15) v(line16) v(line17) v(line18) v(line19) v(line20) v(line21) v(line22) v(line23) v(line24) v(line25) v(line26) v(line27) v(line28) v(line29) v(line30) v(line31) v(mon) v(clk_word) v(dep) v(den) v(dop) v(don) v(dmp) v(dmn) v(ck5p) v(ck5n) v(xdeser.m5ap) v(xdeser.m5an) v(xdeser.e5p) v(xdeser.e5n) v(xdeser.m5p) v(xdeser.m5n) v(xdeser.c2p) v(xdeser.c2n) v(xdeser.c2bp) v(xdeser.c2bn) v(xdeser.c1p) v(xdeser.c1n) v(xdeser.c1bp) v(xdeser.c1bn) v(xdeser.mq2p) v(xdeser.mq2n) v(xdeser.k1) v(xdeser.xclock.div625) v(xdeser.xclock.div312) v(xdeser.k625) v(xdeser.k625n) v(xdeser.k312) v(xdeser.k312n) v(xdeser.cnm) v(xdeser.t6m_e1) v(xdeser.pm) v(xdeser.t3m_e1) v(xdeser.l0p) v(xdeser.l0n) v(xdeser.l1p) v(xdeser.l1n) v(xdeser.l2p) v(xdeser.l2n) v(xdeser.l3p) v(xdeser.l3n) v(xdeser.s2e_e1p) v(xdeser.s2e_e1n) v(xdeser.s2o_e1p) v(xdeser.s2o_e1n) v(xdeser.s2m_e1p) v(xdeser.s2m_e1n) v(xdeser.s1_0_e1p) v(xdeser.s1_0_e1n) v(xdeser.s1_1_e1p) v(xdeser.s1_1_e1n) v(xdeser.s1_2_e1p) v(xdeser.s1_2_e1n) v(xdeser.s1_3_e1p) v(xdeser.s1_3_e1n) v(xdeser.s1m_e1p) v(xdeser.s1m_e1n) v(xdeser.cn0) v(xdeser.cn1) v(xdeser.cn2) v(xdeser.cn3) v(xdeser.cn4) v(xdeser.cn5) v(xdeser.cn6) v(xdeser.cn7) v(xdeser.t6_0_e1) v(xdeser.t6_1_e1) v(xdeser.t6_2_e1) v(xdeser.t6_3_e1) v(xdeser.t6_4_e1) v(xdeser.t6_5_e1) v(xdeser.t6_6_e1) v(xdeser.t6_7_e1) v(xdeser.p0) v(xdeser.p1) v(xdeser.p2) v(xdeser.p3) v(xdeser.p4) v(xdeser.p5) v(xdeser.p6) v(xdeser.p7) v(xdeser.p8) v(xdeser.p9) v(xdeser.p10) v(xdeser.p11) v(xdeser.p12) v(xdeser.p13) v(xdeser.p14) v(xdeser.p15) v(xdeser.t3_0_e1) v(xdeser.t3_1_e1) v(xdeser.t3_2_e1) v(xdeser.t3_3_e1) v(xdeser.t3_4_e1) v(xdeser.t3_5_e1) v(xdeser.t3_6_e1) v(xdeser.t3_7_e1) v(xdeser.t3_8_e1) v(xdeser.t3_9_e1) v(xdeser.t3_10_e1) v(xdeser.t3_11_e1) v(xdeser.t3_12_e1) v(xdeser.t3_13_e1) v(xdeser.t3_14_e1) v(xdeser.t3_15_e1) v(xdeser.t6_0_e2) v(xdeser.t6_1_e2) v(xdeser.t6_2_e2) v(xdeser.t6_3_e2) v(xdeser.t6_4_e2) v(xdeser.t6_5_e2) v(xdeser.t6_6_e2) v(xdeser.t6_7_e2) v(xdeser.t6_0_l1) v(xdeser.t6_1_l1) v(xdeser.t6_2_l1) v(xdeser.t6_3_l1) v(xdeser.t6_4_l1) v(xdeser.t6_5_l1) v(xdeser.t6_6_l1) v(xdeser.t6_7_l1) v(xdeser.t6m_e2) v(xdeser.t3_0_e2) v(xdeser.t3_1_e2) v(xdeser.t3_2_e2) v(xdeser.t3_3_e2) v(xdeser.t3_4_e2) v(xdeser.t3_5_e2) v(xdeser.t3_6_e2) v(xdeser.t3_7_e2) v(xdeser.t3_8_e2) v(xdeser.t3_9_e2) v(xdeser.t3_10_e2) v(xdeser.t3_11_e2) v(xdeser.t3_12_e2) v(xdeser.t3_13_e2) v(xdeser.t3_14_e2) v(xdeser.t3_15_e2) v(xdeser.t3_0_l1) v(xdeser.t3_1_l1) v(xdeser.t3_2_l1) v(xdeser.t3_3_l1) v(xdeser.t3_4_l1) v(xdeser.t3_5_l1) v(xdeser.t3_6_l1) v(xdeser.t3_7_l1) v(xdeser.t3_8_l1) v(xdeser.t3_9_l1) v(xdeser.t3_10_l1) v(xdeser.t3_11_l1) v(xdeser.t3_12_l1) v(xdeser.t3_13_l1) v(xdeser.t3_14_l1) v(xdeser.t3_15_l1) v(xdeser.t3m_e2) v(xdeser.e5ap) v(xdeser.e5an) v(xdeser.e5bp) v(xdeser.e5bn) v(xdeser.m5bp) v(xdeser.m5bn) v(xdeser.m5cp) v(xdeser.m5cn) v(xdeser.xclock.sync1) v(xdeser.xclock.rst_sync)
.endc
.end
