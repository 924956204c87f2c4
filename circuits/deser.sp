.subckt deser_clock k1 rst_n k625 k625n k312 k312n clk_word vdd vss
* reset synchroniser on k1, two flops of cmos_latch pairs; rst_n clears it at once, and the dividers see
* its release a fixed delay after a rising edge of k1: 0.3 ns at fast, in the high phase where their masters
* are closed, and 0.6 ns at slow, where the master's node settles 80 ps later and 0.2 ns before the next edge
* k1x keeps the sync's load off k1, which then moves k625 by 10 ps at slow; at 0.8 um it alone took 106 ps
* at slow, and larger than 1.2 um sharpens k1t and k1c until they overshoot vdd by 48 mV at fast
xmk1ap k1x k1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmk1an k1x k1 vss vss sg13_lv_nmos w=0.6u l=0.13u
* k1t takes k1x through a pass gate that is always open, k1c through an inverter, as k625 and k625n; the
* pass gate is sized for the inverter's delay into four latches' clock inputs
xmk1tn k1x vdd k1t vss sg13_lv_nmos w=0.6u l=0.13u
xmk1tp k1x vss k1t vdd sg13_lv_pmos w=0.9u l=0.13u
xmk1cp k1c k1x vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmk1cn k1c k1x vss vss sg13_lv_nmos w=0.6u l=0.13u
* cross-coupled pair at the kit's minimum, pulls k1t and k1c to cross together
xmk1fp k1t k1c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmk1fn k1t k1c vss vss sg13_lv_nmos w=0.15u l=0.13u
xmk1gp k1c k1t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmk1gn k1c k1t vss vss sg13_lv_nmos w=0.15u l=0.13u
* masters open while k1 is low (k1t high), slaves while it is high; the first master's data is vdd, and
* the other three latches clear with rst_n, so no state of the synchroniser lasts through a reset
xsync_m1 vdd k1t k1c sync_m1 vdd vss cmos_latch
xsync_s1 sync_m1 k1c k1t rst_n sync1 vdd vss cmos_latch_r
xsync_m2 sync1 k1t k1c rst_n sync_m2 vdd vss cmos_latch_r
xsync_s2 sync_m2 k1c k1t rst_n sync2 vdd vss cmos_latch_r
* buffer into the dividers' reset inputs (3.4 um of gate and the route): the latch's own output inverter
* took 108 ps from 20 % to 80 % at fast into them; the first inverter at the minimum loads sync2 as a latch does
xmrsap rst_b sync2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmrsan rst_b sync2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmrsbp rst_sync rst_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmrsbn rst_sync rst_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xw_k1t k1t vss cparasitic c=3f
xw_k1c k1c vss cparasitic c=3f
xw_rst_sync rst_sync vss cparasitic c=5f

* 1.25 GHz to 625 MHz divider and its clock drivers
xdiv625 div625_b k1 rst_sync div625 vdd vss div625_b cmos_dff
* k625x feeds both drivers and clocks div312, fanout near 4
xmk625ap k625x div625 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmk625an k625x div625 vss vss sg13_lv_nmos w=1.5u l=0.13u
* k625 takes k625x through a pass gate that is always open, k625n through an inverter, so that neither is a
* stage behind; the pass gate is sized for the inverter's delay, within 8 ps at slow and fast
xmk625tn k625x vdd k625t vss sg13_lv_nmos w=1u l=0.13u
xmk625tp k625x vss k625t vdd sg13_lv_pmos w=1.5u l=0.13u
xmk625cp k625c k625x vdd vdd sg13_lv_pmos w=2u l=0.13u
xmk625cn k625c k625x vss vss sg13_lv_nmos w=1u l=0.13u
* small cross-coupled pair, pulls k625t and k625c to cross together
xmk625fp k625t k625c vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmk625fn k625t k625c vss vss sg13_lv_nmos w=0.3u l=0.13u
xmk625gp k625c k625t vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmk625gn k625c k625t vss vss sg13_lv_nmos w=0.3u l=0.13u
* drivers, 43 latches on each
xmk625bp k625 k625t vdd vdd sg13_lv_pmos w=8u l=0.13u
xmk625bn k625 k625t vss vss sg13_lv_nmos w=4u l=0.13u
xmk625ep k625n k625c vdd vdd sg13_lv_pmos w=8u l=0.13u
xmk625en k625n k625c vss vss sg13_lv_nmos w=4u l=0.13u

* 625 to 312.5 MHz divider on k625x, two stages ahead of k625n with its sense, so the 312.5 MHz
* edges fall mid-bit of the 625 Mb/s lines after the k312 and k312n drivers
xdiv312 div312_b k625x rst_sync div312 vdd vss div312_b cmos_dff
* k312x feeds the k312, k312n and clk_word drivers, fanout near 5
xmk312ap k312x div312 vdd vdd sg13_lv_pmos w=4u l=0.13u
xmk312an k312x div312 vss vss sg13_lv_nmos w=2u l=0.13u
* pass gate for k312 and inverter for k312n, as for k625
xmk312tn k312x vdd k312t vss sg13_lv_nmos w=2u l=0.13u
xmk312tp k312x vss k312t vdd sg13_lv_pmos w=3u l=0.13u
xmk312cp k312c k312x vdd vdd sg13_lv_pmos w=2.8u l=0.13u
xmk312cn k312c k312x vss vss sg13_lv_nmos w=1.4u l=0.13u
* cross-coupled pair, as for k625
xmk312fp k312t k312c vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmk312fn k312t k312c vss vss sg13_lv_nmos w=0.4u l=0.13u
xmk312gp k312c k312t vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmk312gn k312c k312t vss vss sg13_lv_nmos w=0.4u l=0.13u
* drivers, 83 latches on each
xmk312bp k312 k312t vdd vdd sg13_lv_pmos w=12u l=0.13u
xmk312bn k312 k312t vss vss sg13_lv_nmos w=6u l=0.13u
xmk312ep k312n k312c vdd vdd sg13_lv_pmos w=12u l=0.13u
xmk312en k312n k312c vss vss sg13_lv_nmos w=6u l=0.13u

* clk_word off k312t, its driver scaled to its load against k312's, so that it rises with the launch edge
* of k312 at every corner
xmkwbp clk_word k312t vdd vdd sg13_lv_pmos w=4.8u l=0.13u
xmkwbn clk_word k312t vss vss sg13_lv_nmos w=2.4u l=0.13u

.ends
.subckt deser dep den dop don dmp dmn ck5p ck5n rst_n
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15
+ line16 line17 line18 line19 line20 line21 line22 line23 line24 line25 line26 line27 line28 line29 line30 line31
+ mon clk_word vcc vdd vss vbn

* even line re-timed on the low phase, so both lines change after the falling edge of ck5
* xeven closes on the edge that opens the mux latch, so its hold is the data's delay after that edge; two
* latches open in the mux latch's phase pass the bit on in the same half period and add their delay to it.
* xeven_b must still see the bit before ck5 falls at slow, so xeven_a runs at 14 units for a short delay and
* xeven_b at 6 for a long one: at 7 and 7 xeven_b's set-up was 17.6 % at slow, and at 3 units xeven_b's
* output came too late for xeven; at 14 and 5 the lane's deserialiser settling found no operating point at slow
xeven_a dep den ck5p ck5n e5ap e5an vcc vss vbn cml_latch units=14
xeven_b e5ap e5an ck5p ck5n e5bp e5bn vcc vss vbn cml_latch units=6
xeven e5bp e5bn ck5n ck5p e5p e5n vcc vss vbn cml_latch
* monitor: a copy of the mux latch, two latches in its phase sized as on the even line, then the even
* re-timing latch; 3 units make xmon_mux's data-to-output delay stand in for the mux select stage
xmon_mux dmp dmn ck5p ck5n m5ap m5an vcc vss vbn cml_latch units=3
xmon_a m5ap m5an ck5p ck5n m5bp m5bn vcc vss vbn cml_latch units=14
xmon_b m5bp m5bn ck5p ck5n m5cp m5cn vcc vss vbn cml_latch units=6
xmon_even m5cp m5cn ck5n ck5p m5p m5n vcc vss vbn cml_latch

* 5 to 2.5 GHz divider, c2 follows the rising edges of ck5 to sample mid-bit
xdiv1a div1bn div1bp ck5p ck5n div1ap div1an vcc vss vbn cml_latch
xdiv1b div1ap div1an ck5n ck5p div1bp div1bn vcc vss vbn cml_latch
* c2 at full stage current, which moves it 10 to 16 ps ahead of c2b and gives the e5 latches their hold
xbuf_c2a div1ap div1an c2p c2n vcc vss vbn clk_buf units=4 stage=1
xbuf_c2b div1ap div1an c2bp c2bn vcc vss vbn clk_buf units=4

* 1:2 at 2.5 GHz: the earlier bit takes three latches, the later two, both change after the rising edge of c2
xs2e_e1 e5p e5n c2p c2n s2e_e1p s2e_e1n vcc vss vbn cml_latch
xs2e_e2 s2e_e1p s2e_e1n c2n c2p s2e_e2p s2e_e2n vcc vss vbn cml_latch
xs2e_e3 s2e_e2p s2e_e2n c2p c2n l0p l0n vcc vss vbn cml_latch
xs2e_l1 e5p e5n c2n c2p s2e_l1p s2e_l1n vcc vss vbn cml_latch
xs2e_l2 s2e_l1p s2e_l1n c2p c2n l2p l2n vcc vss vbn cml_latch
xs2o_e1 dop don c2bp c2bn s2o_e1p s2o_e1n vcc vss vbn cml_latch
xs2o_e2 s2o_e1p s2o_e1n c2bn c2bp s2o_e2p s2o_e2n vcc vss vbn cml_latch
xs2o_e3 s2o_e2p s2o_e2n c2bp c2bn l1p l1n vcc vss vbn cml_latch
xs2o_l1 dop don c2bn c2bp s2o_l1p s2o_l1n vcc vss vbn cml_latch
xs2o_l2 s2o_l1p s2o_l1n c2bp c2bn l3p l3n vcc vss vbn cml_latch
* monitor: earlier-bit path only, as line0
xs2m_e1 m5p m5n c2p c2n s2m_e1p s2m_e1n vcc vss vbn cml_latch
xs2m_e2 s2m_e1p s2m_e1n c2n c2p s2m_e2p s2m_e2n vcc vss vbn cml_latch
xs2m_e3 s2m_e2p s2m_e2n c2p c2n mq2p mq2n vcc vss vbn cml_latch

* 2.5 to 1.25 GHz divider; c1 from the latch that follows the falling edges of c2, so it samples the 2.5 Gb/s lines mid-bit
xdiv2a div2bn div2bp c2bp c2bn div2ap div2an vcc vss vbn cml_latch
xdiv2b div2ap div2an c2bn c2bp div2bp div2bn vcc vss vbn cml_latch
xbuf_c1a div2bp div2bn c1p c1n vcc vss vbn clk_buf units=4
xbuf_c1b div2bp div2bn c1bp c1bn vcc vss vbn clk_buf units=4

* 1:2 at 1.25 GHz, latches at 0.25 mA
xs1_0_e1 l0p l0n c1p c1n s1_0_e1p s1_0_e1n vcc vss vbn cml_latch units=5
xs1_0_e2 s1_0_e1p s1_0_e1n c1n c1p s1_0_e2p s1_0_e2n vcc vss vbn cml_latch units=5
xs1_0_e3 s1_0_e2p s1_0_e2n c1p c1n n0p n0n vcc vss vbn cml_latch units=5
xs1_0_l1 l0p l0n c1n c1p s1_0_l1p s1_0_l1n vcc vss vbn cml_latch units=5
xs1_0_l2 s1_0_l1p s1_0_l1n c1p c1n n4p n4n vcc vss vbn cml_latch units=5
xs1_1_e1 l1p l1n c1p c1n s1_1_e1p s1_1_e1n vcc vss vbn cml_latch units=5
xs1_1_e2 s1_1_e1p s1_1_e1n c1n c1p s1_1_e2p s1_1_e2n vcc vss vbn cml_latch units=5
xs1_1_e3 s1_1_e2p s1_1_e2n c1p c1n n1p n1n vcc vss vbn cml_latch units=5
xs1_1_l1 l1p l1n c1n c1p s1_1_l1p s1_1_l1n vcc vss vbn cml_latch units=5
xs1_1_l2 s1_1_l1p s1_1_l1n c1p c1n n5p n5n vcc vss vbn cml_latch units=5
xs1_2_e1 l2p l2n c1bp c1bn s1_2_e1p s1_2_e1n vcc vss vbn cml_latch units=5
xs1_2_e2 s1_2_e1p s1_2_e1n c1bn c1bp s1_2_e2p s1_2_e2n vcc vss vbn cml_latch units=5
xs1_2_e3 s1_2_e2p s1_2_e2n c1bp c1bn n2p n2n vcc vss vbn cml_latch units=5
xs1_2_l1 l2p l2n c1bn c1bp s1_2_l1p s1_2_l1n vcc vss vbn cml_latch units=5
xs1_2_l2 s1_2_l1p s1_2_l1n c1bp c1bn n6p n6n vcc vss vbn cml_latch units=5
xs1_3_e1 l3p l3n c1bp c1bn s1_3_e1p s1_3_e1n vcc vss vbn cml_latch units=5
xs1_3_e2 s1_3_e1p s1_3_e1n c1bn c1bp s1_3_e2p s1_3_e2n vcc vss vbn cml_latch units=5
xs1_3_e3 s1_3_e2p s1_3_e2n c1bp c1bn n3p n3n vcc vss vbn cml_latch units=5
xs1_3_l1 l3p l3n c1bn c1bp s1_3_l1p s1_3_l1n vcc vss vbn cml_latch units=5
xs1_3_l2 s1_3_l1p s1_3_l1n c1bp c1bn n7p n7n vcc vss vbn cml_latch units=5
xs1m_e1 mq2p mq2n c1p c1n s1m_e1p s1m_e1n vcc vss vbn cml_latch units=5
xs1m_e2 s1m_e1p s1m_e1n c1n c1p s1m_e2p s1m_e2n vcc vss vbn cml_latch units=5
xs1m_e3 s1m_e2p s1m_e2n c1p c1n mq1p mq1n vcc vss vbn cml_latch units=5

* converters; the clock takes the quadrature divider output so that the 625 MHz edges land mid-bit
xc2c0 n0p n0n cc0 vcc vdd vss vbn cml2cmos
xc2c1 n1p n1n cc1 vcc vdd vss vbn cml2cmos
xc2c2 n2p n2n cc2 vcc vdd vss vbn cml2cmos
xc2c3 n3p n3n cc3 vcc vdd vss vbn cml2cmos
xc2c4 n4p n4n cc4 vcc vdd vss vbn cml2cmos
xc2c5 n5p n5n cc5 vcc vdd vss vbn cml2cmos
xc2c6 n6p n6n cc6 vcc vdd vss vbn cml2cmos
xc2c7 n7p n7n cc7 vcc vdd vss vbn cml2cmos
xc2cm mq1p mq1n ccm vcc vdd vss vbn cml2cmos
xc2ck div2an div2ap k1 vcc vdd vss vbn cml2cmos

* data delay on each 1.25 Gb/s line, a minimum inverter into a fanout of 12 and a second inverter; the divider
* and drivers put k625 about 150 ps later at slow than at fast, and this delay of like devices tracks them, so
* the 625 MHz edges stay near mid-bit at both corners (76 to 91 ps at fast, 160 to 173 ps at slow)
* a first stage of 0.5 um channel was kicked 0.29 V below vss at fast by the converter's edge, so keep it short
xdl0ap cd0 cc0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdl0an cd0 cc0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdl0bp cn0 cd0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdl0bn cn0 cd0 vss vss sg13_lv_nmos w=1.2u l=0.13u
xdl1ap cd1 cc1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdl1an cd1 cc1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdl1bp cn1 cd1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdl1bn cn1 cd1 vss vss sg13_lv_nmos w=1.2u l=0.13u
xdl2ap cd2 cc2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdl2an cd2 cc2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdl2bp cn2 cd2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdl2bn cn2 cd2 vss vss sg13_lv_nmos w=1.2u l=0.13u
xdl3ap cd3 cc3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdl3an cd3 cc3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdl3bp cn3 cd3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdl3bn cn3 cd3 vss vss sg13_lv_nmos w=1.2u l=0.13u
xdl4ap cd4 cc4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdl4an cd4 cc4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdl4bp cn4 cd4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdl4bn cn4 cd4 vss vss sg13_lv_nmos w=1.2u l=0.13u
xdl5ap cd5 cc5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdl5an cd5 cc5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdl5bp cn5 cd5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdl5bn cn5 cd5 vss vss sg13_lv_nmos w=1.2u l=0.13u
xdl6ap cd6 cc6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdl6an cd6 cc6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdl6bp cn6 cd6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdl6bn cn6 cd6 vss vss sg13_lv_nmos w=1.2u l=0.13u
xdl7ap cd7 cc7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdl7an cd7 cc7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdl7bp cn7 cd7 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdl7bn cn7 cd7 vss vss sg13_lv_nmos w=1.2u l=0.13u
xdlmap cdm ccm vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdlman cdm ccm vss vss sg13_lv_nmos w=0.15u l=0.13u
xdlmbp cnm cdm vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdlmbn cnm cdm vss vss sg13_lv_nmos w=1.2u l=0.13u

* dividers, their reset synchroniser and the clock drivers of the 625 and 312.5 MHz stages
xclock k1 rst_n k625 k625n k312 k312n clk_word vdd vss deser_clock

* 1:2 at 625 MHz: the earlier bit through latches open high, low, high on k625, the later bit low, high
xt6_0_e1 cn0 k625 k625n t6_0_e1 vdd vss cmos_latch
xt6_0_e2 t6_0_e1 k625n k625 t6_0_e2 vdd vss cmos_latch
xt6_0_e3 t6_0_e2 k625 k625n p0 vdd vss cmos_latch
xt6_0_l1 cn0 k625n k625 t6_0_l1 vdd vss cmos_latch
xt6_0_l2 t6_0_l1 k625 k625n p8 vdd vss cmos_latch
xt6_1_e1 cn1 k625 k625n t6_1_e1 vdd vss cmos_latch
xt6_1_e2 t6_1_e1 k625n k625 t6_1_e2 vdd vss cmos_latch
xt6_1_e3 t6_1_e2 k625 k625n p1 vdd vss cmos_latch
xt6_1_l1 cn1 k625n k625 t6_1_l1 vdd vss cmos_latch
xt6_1_l2 t6_1_l1 k625 k625n p9 vdd vss cmos_latch
xt6_2_e1 cn2 k625 k625n t6_2_e1 vdd vss cmos_latch
xt6_2_e2 t6_2_e1 k625n k625 t6_2_e2 vdd vss cmos_latch
xt6_2_e3 t6_2_e2 k625 k625n p2 vdd vss cmos_latch
xt6_2_l1 cn2 k625n k625 t6_2_l1 vdd vss cmos_latch
xt6_2_l2 t6_2_l1 k625 k625n p10 vdd vss cmos_latch
xt6_3_e1 cn3 k625 k625n t6_3_e1 vdd vss cmos_latch
xt6_3_e2 t6_3_e1 k625n k625 t6_3_e2 vdd vss cmos_latch
xt6_3_e3 t6_3_e2 k625 k625n p3 vdd vss cmos_latch
xt6_3_l1 cn3 k625n k625 t6_3_l1 vdd vss cmos_latch
xt6_3_l2 t6_3_l1 k625 k625n p11 vdd vss cmos_latch
xt6_4_e1 cn4 k625 k625n t6_4_e1 vdd vss cmos_latch
xt6_4_e2 t6_4_e1 k625n k625 t6_4_e2 vdd vss cmos_latch
xt6_4_e3 t6_4_e2 k625 k625n p4 vdd vss cmos_latch
xt6_4_l1 cn4 k625n k625 t6_4_l1 vdd vss cmos_latch
xt6_4_l2 t6_4_l1 k625 k625n p12 vdd vss cmos_latch
xt6_5_e1 cn5 k625 k625n t6_5_e1 vdd vss cmos_latch
xt6_5_e2 t6_5_e1 k625n k625 t6_5_e2 vdd vss cmos_latch
xt6_5_e3 t6_5_e2 k625 k625n p5 vdd vss cmos_latch
xt6_5_l1 cn5 k625n k625 t6_5_l1 vdd vss cmos_latch
xt6_5_l2 t6_5_l1 k625 k625n p13 vdd vss cmos_latch
xt6_6_e1 cn6 k625 k625n t6_6_e1 vdd vss cmos_latch
xt6_6_e2 t6_6_e1 k625n k625 t6_6_e2 vdd vss cmos_latch
xt6_6_e3 t6_6_e2 k625 k625n p6 vdd vss cmos_latch
xt6_6_l1 cn6 k625n k625 t6_6_l1 vdd vss cmos_latch
xt6_6_l2 t6_6_l1 k625 k625n p14 vdd vss cmos_latch
xt6_7_e1 cn7 k625 k625n t6_7_e1 vdd vss cmos_latch
xt6_7_e2 t6_7_e1 k625n k625 t6_7_e2 vdd vss cmos_latch
xt6_7_e3 t6_7_e2 k625 k625n p7 vdd vss cmos_latch
xt6_7_l1 cn7 k625n k625 t6_7_l1 vdd vss cmos_latch
xt6_7_l2 t6_7_l1 k625 k625n p15 vdd vss cmos_latch
* monitor: earlier-bit path only, as line 0
xt6m_e1 cnm k625 k625n t6m_e1 vdd vss cmos_latch
xt6m_e2 t6m_e1 k625n k625 t6m_e2 vdd vss cmos_latch
xt6m_e3 t6m_e2 k625 k625n pm vdd vss cmos_latch

* 1:2 at 312.5 MHz, the last stage; k312 rises as clk_word does and launches line[31:0] and mon
xt3_0_e1 p0 k312 k312n t3_0_e1 vdd vss cmos_latch
xt3_0_e2 t3_0_e1 k312n k312 t3_0_e2 vdd vss cmos_latch
xt3_0_e3 t3_0_e2 k312 k312n line0 vdd vss cmos_latch
xt3_0_l1 p0 k312n k312 t3_0_l1 vdd vss cmos_latch
xt3_0_l2 t3_0_l1 k312 k312n line16 vdd vss cmos_latch
xt3_1_e1 p1 k312 k312n t3_1_e1 vdd vss cmos_latch
xt3_1_e2 t3_1_e1 k312n k312 t3_1_e2 vdd vss cmos_latch
xt3_1_e3 t3_1_e2 k312 k312n line1 vdd vss cmos_latch
xt3_1_l1 p1 k312n k312 t3_1_l1 vdd vss cmos_latch
xt3_1_l2 t3_1_l1 k312 k312n line17 vdd vss cmos_latch
xt3_2_e1 p2 k312 k312n t3_2_e1 vdd vss cmos_latch
xt3_2_e2 t3_2_e1 k312n k312 t3_2_e2 vdd vss cmos_latch
xt3_2_e3 t3_2_e2 k312 k312n line2 vdd vss cmos_latch
xt3_2_l1 p2 k312n k312 t3_2_l1 vdd vss cmos_latch
xt3_2_l2 t3_2_l1 k312 k312n line18 vdd vss cmos_latch
xt3_3_e1 p3 k312 k312n t3_3_e1 vdd vss cmos_latch
xt3_3_e2 t3_3_e1 k312n k312 t3_3_e2 vdd vss cmos_latch
xt3_3_e3 t3_3_e2 k312 k312n line3 vdd vss cmos_latch
xt3_3_l1 p3 k312n k312 t3_3_l1 vdd vss cmos_latch
xt3_3_l2 t3_3_l1 k312 k312n line19 vdd vss cmos_latch
xt3_4_e1 p4 k312 k312n t3_4_e1 vdd vss cmos_latch
xt3_4_e2 t3_4_e1 k312n k312 t3_4_e2 vdd vss cmos_latch
xt3_4_e3 t3_4_e2 k312 k312n line4 vdd vss cmos_latch
xt3_4_l1 p4 k312n k312 t3_4_l1 vdd vss cmos_latch
xt3_4_l2 t3_4_l1 k312 k312n line20 vdd vss cmos_latch
xt3_5_e1 p5 k312 k312n t3_5_e1 vdd vss cmos_latch
xt3_5_e2 t3_5_e1 k312n k312 t3_5_e2 vdd vss cmos_latch
xt3_5_e3 t3_5_e2 k312 k312n line5 vdd vss cmos_latch
xt3_5_l1 p5 k312n k312 t3_5_l1 vdd vss cmos_latch
xt3_5_l2 t3_5_l1 k312 k312n line21 vdd vss cmos_latch
xt3_6_e1 p6 k312 k312n t3_6_e1 vdd vss cmos_latch
xt3_6_e2 t3_6_e1 k312n k312 t3_6_e2 vdd vss cmos_latch
xt3_6_e3 t3_6_e2 k312 k312n line6 vdd vss cmos_latch
xt3_6_l1 p6 k312n k312 t3_6_l1 vdd vss cmos_latch
xt3_6_l2 t3_6_l1 k312 k312n line22 vdd vss cmos_latch
xt3_7_e1 p7 k312 k312n t3_7_e1 vdd vss cmos_latch
xt3_7_e2 t3_7_e1 k312n k312 t3_7_e2 vdd vss cmos_latch
xt3_7_e3 t3_7_e2 k312 k312n line7 vdd vss cmos_latch
xt3_7_l1 p7 k312n k312 t3_7_l1 vdd vss cmos_latch
xt3_7_l2 t3_7_l1 k312 k312n line23 vdd vss cmos_latch
xt3_8_e1 p8 k312 k312n t3_8_e1 vdd vss cmos_latch
xt3_8_e2 t3_8_e1 k312n k312 t3_8_e2 vdd vss cmos_latch
xt3_8_e3 t3_8_e2 k312 k312n line8 vdd vss cmos_latch
xt3_8_l1 p8 k312n k312 t3_8_l1 vdd vss cmos_latch
xt3_8_l2 t3_8_l1 k312 k312n line24 vdd vss cmos_latch
xt3_9_e1 p9 k312 k312n t3_9_e1 vdd vss cmos_latch
xt3_9_e2 t3_9_e1 k312n k312 t3_9_e2 vdd vss cmos_latch
xt3_9_e3 t3_9_e2 k312 k312n line9 vdd vss cmos_latch
xt3_9_l1 p9 k312n k312 t3_9_l1 vdd vss cmos_latch
xt3_9_l2 t3_9_l1 k312 k312n line25 vdd vss cmos_latch
xt3_10_e1 p10 k312 k312n t3_10_e1 vdd vss cmos_latch
xt3_10_e2 t3_10_e1 k312n k312 t3_10_e2 vdd vss cmos_latch
xt3_10_e3 t3_10_e2 k312 k312n line10 vdd vss cmos_latch
xt3_10_l1 p10 k312n k312 t3_10_l1 vdd vss cmos_latch
xt3_10_l2 t3_10_l1 k312 k312n line26 vdd vss cmos_latch
xt3_11_e1 p11 k312 k312n t3_11_e1 vdd vss cmos_latch
xt3_11_e2 t3_11_e1 k312n k312 t3_11_e2 vdd vss cmos_latch
xt3_11_e3 t3_11_e2 k312 k312n line11 vdd vss cmos_latch
xt3_11_l1 p11 k312n k312 t3_11_l1 vdd vss cmos_latch
xt3_11_l2 t3_11_l1 k312 k312n line27 vdd vss cmos_latch
xt3_12_e1 p12 k312 k312n t3_12_e1 vdd vss cmos_latch
xt3_12_e2 t3_12_e1 k312n k312 t3_12_e2 vdd vss cmos_latch
xt3_12_e3 t3_12_e2 k312 k312n line12 vdd vss cmos_latch
xt3_12_l1 p12 k312n k312 t3_12_l1 vdd vss cmos_latch
xt3_12_l2 t3_12_l1 k312 k312n line28 vdd vss cmos_latch
xt3_13_e1 p13 k312 k312n t3_13_e1 vdd vss cmos_latch
xt3_13_e2 t3_13_e1 k312n k312 t3_13_e2 vdd vss cmos_latch
xt3_13_e3 t3_13_e2 k312 k312n line13 vdd vss cmos_latch
xt3_13_l1 p13 k312n k312 t3_13_l1 vdd vss cmos_latch
xt3_13_l2 t3_13_l1 k312 k312n line29 vdd vss cmos_latch
xt3_14_e1 p14 k312 k312n t3_14_e1 vdd vss cmos_latch
xt3_14_e2 t3_14_e1 k312n k312 t3_14_e2 vdd vss cmos_latch
xt3_14_e3 t3_14_e2 k312 k312n line14 vdd vss cmos_latch
xt3_14_l1 p14 k312n k312 t3_14_l1 vdd vss cmos_latch
xt3_14_l2 t3_14_l1 k312 k312n line30 vdd vss cmos_latch
xt3_15_e1 p15 k312 k312n t3_15_e1 vdd vss cmos_latch
xt3_15_e2 t3_15_e1 k312n k312 t3_15_e2 vdd vss cmos_latch
xt3_15_e3 t3_15_e2 k312 k312n line15 vdd vss cmos_latch
xt3_15_l1 p15 k312n k312 t3_15_l1 vdd vss cmos_latch
xt3_15_l2 t3_15_l1 k312 k312n line31 vdd vss cmos_latch
* monitor: earlier-bit path only, as line 0
xt3m_e1 pm k312 k312n t3m_e1 vdd vss cmos_latch
xt3m_e2 t3m_e1 k312n k312 t3m_e2 vdd vss cmos_latch
xt3m_e3 t3m_e2 k312 k312n mon vdd vss cmos_latch

* wire loads
xw_e5p e5p vss cparasitic c=5f
xw_e5n e5n vss cparasitic c=5f
xw_m5p m5p vss cparasitic c=5f
xw_m5n m5n vss cparasitic c=5f
xw_div1ap div1ap vss cparasitic c=5f
xw_div1an div1an vss cparasitic c=5f
xw_div2ap div2ap vss cparasitic c=5f
xw_div2an div2an vss cparasitic c=5f
xw_div2bp div2bp vss cparasitic c=5f
xw_div2bn div2bn vss cparasitic c=5f
xw_c2p c2p vss cparasitic c=30f
xw_c2n c2n vss cparasitic c=30f
xw_c2bp c2bp vss cparasitic c=30f
xw_c2bn c2bn vss cparasitic c=30f
xw_c1p c1p vss cparasitic c=30f
xw_c1n c1n vss cparasitic c=30f
xw_c1bp c1bp vss cparasitic c=30f
xw_c1bn c1bn vss cparasitic c=30f
xw_l0p l0p vss cparasitic c=5f
xw_l0n l0n vss cparasitic c=5f
xw_l1p l1p vss cparasitic c=5f
xw_l1n l1n vss cparasitic c=5f
xw_l2p l2p vss cparasitic c=5f
xw_l2n l2n vss cparasitic c=5f
xw_l3p l3p vss cparasitic c=5f
xw_l3n l3n vss cparasitic c=5f
xw_n0p n0p vss cparasitic c=10f
xw_n0n n0n vss cparasitic c=10f
xw_cn0 cn0 vss cparasitic c=5f
xw_n1p n1p vss cparasitic c=10f
xw_n1n n1n vss cparasitic c=10f
xw_cn1 cn1 vss cparasitic c=5f
xw_n2p n2p vss cparasitic c=10f
xw_n2n n2n vss cparasitic c=10f
xw_cn2 cn2 vss cparasitic c=5f
xw_n3p n3p vss cparasitic c=10f
xw_n3n n3n vss cparasitic c=10f
xw_cn3 cn3 vss cparasitic c=5f
xw_n4p n4p vss cparasitic c=10f
xw_n4n n4n vss cparasitic c=10f
xw_cn4 cn4 vss cparasitic c=5f
xw_n5p n5p vss cparasitic c=10f
xw_n5n n5n vss cparasitic c=10f
xw_cn5 cn5 vss cparasitic c=5f
xw_n6p n6p vss cparasitic c=10f
xw_n6n n6n vss cparasitic c=10f
xw_cn6 cn6 vss cparasitic c=5f
xw_n7p n7p vss cparasitic c=10f
xw_n7n n7n vss cparasitic c=10f
xw_cn7 cn7 vss cparasitic c=5f
xw_k1 k1 vss cparasitic c=5f
xw_cnm cnm vss cparasitic c=5f
xw_k625 k625 vss cparasitic c=40f
xw_k625n k625n vss cparasitic c=40f
xw_k312 k312 vss cparasitic c=40f
xw_k312n k312n vss cparasitic c=40f
xw_clk_word clk_word vss cparasitic c=40f
* outputs, route to the logic
xw_line0 line0 vss cparasitic c=10f
xw_line1 line1 vss cparasitic c=10f
xw_line2 line2 vss cparasitic c=10f
xw_line3 line3 vss cparasitic c=10f
xw_line4 line4 vss cparasitic c=10f
xw_line5 line5 vss cparasitic c=10f
xw_line6 line6 vss cparasitic c=10f
xw_line7 line7 vss cparasitic c=10f
xw_line8 line8 vss cparasitic c=10f
xw_line9 line9 vss cparasitic c=10f
xw_line10 line10 vss cparasitic c=10f
xw_line11 line11 vss cparasitic c=10f
xw_line12 line12 vss cparasitic c=10f
xw_line13 line13 vss cparasitic c=10f
xw_line14 line14 vss cparasitic c=10f
xw_line15 line15 vss cparasitic c=10f
xw_line16 line16 vss cparasitic c=10f
xw_line17 line17 vss cparasitic c=10f
xw_line18 line18 vss cparasitic c=10f
xw_line19 line19 vss cparasitic c=10f
xw_line20 line20 vss cparasitic c=10f
xw_line21 line21 vss cparasitic c=10f
xw_line22 line22 vss cparasitic c=10f
xw_line23 line23 vss cparasitic c=10f
xw_line24 line24 vss cparasitic c=10f
xw_line25 line25 vss cparasitic c=10f
xw_line26 line26 vss cparasitic c=10f
xw_line27 line27 vss cparasitic c=10f
xw_line28 line28 vss cparasitic c=10f
xw_line29 line29 vss cparasitic c=10f
xw_line30 line30 vss cparasitic c=10f
xw_line31 line31 vss cparasitic c=10f
xw_mon mon vss cparasitic c=10f
.ends
