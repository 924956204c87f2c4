reset release: the deserialiser's clock part, k1 held high, held low and running at four release phases
.param tstop=18n
.param tr=37.5p
* release of the running cases, moved by the first run onto a rising edge of k1 and a quarter period on
.param trel=5n
.param tk1=0.8n

* vdd powers up in the first nanosecond with rst_n low, as in benches/deser.sp: the operating point with the
* CMOS part powered did not converge
vcc vcc 0 {vcc}
vdd vdd 0 pwl(0 0 0.2n 0 1.2n {vdd})

* tail bias, one unit at 50 uA
ibias 0 vbn 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=4u l=1u
.nodeset v(vbn)=0.52

* ck5 as in benches/deser.sp, rising differential crossings at 100 ps + k x 200 ps, into 50 ohm a side
vckp sckp 0 pulse({vcc-1.2} {vcc-0.84} {100p-tr/2} {tr} {tr} {100p-tr} 200p)
vckn sckn 0 pulse({vcc-0.84} {vcc-1.2} {100p-tr/2} {tr} {tr} {100p-tr} 200p)
* the same clock stopped low after 20 and 22 periods, which leaves k1 high and low, and started again at
* 7.1 ns on the same grid
vckp_high sckp_high_a 0 pulse({vcc-1.2} {vcc-0.84} {100p-tr/2} {tr} {tr} {100p-tr} 200p 20)
vckp_high_b sckp_high sckp_high_a pulse(0 0.36 {7.1n-tr/2} {tr} {tr} {100p-tr} 200p)
vckn_high sckn_high_a 0 pulse({vcc-0.84} {vcc-1.2} {100p-tr/2} {tr} {tr} {100p-tr} 200p 20)
vckn_high_b sckn_high sckn_high_a pulse(0 -0.36 {7.1n-tr/2} {tr} {tr} {100p-tr} 200p)
vckp_low sckp_low_a 0 pulse({vcc-1.2} {vcc-0.84} {100p-tr/2} {tr} {tr} {100p-tr} 200p 22)
vckp_low_b sckp_low sckp_low_a pulse(0 0.36 {7.1n-tr/2} {tr} {tr} {100p-tr} 200p)
vckn_low sckn_low_a 0 pulse({vcc-0.84} {vcc-1.2} {100p-tr/2} {tr} {tr} {100p-tr} 200p 22)
vckn_low_b sckn_low sckn_low_a pulse(0 -0.36 {7.1n-tr/2} {tr} {tr} {100p-tr} 200p)

* k1 held high through the release
vrst_high rst_high 0 pwl(0 0 5.5n 0 5.6n {vdd})
rckp_high sckp_high ck5p_high 50
rckn_high sckn_high ck5n_high 50
xdiv1a_high div1bn_high div1bp_high ck5p_high ck5n_high div1ap_high div1an_high vcc 0 vbn cml_latch
xdiv1b_high div1ap_high div1an_high ck5n_high ck5p_high div1bp_high div1bn_high vcc 0 vbn cml_latch
xbuf_c2a_high div1ap_high div1an_high c2p_high c2n_high vcc 0 vbn clk_buf units=4 stage=1
xbuf_c2b_high div1ap_high div1an_high c2bp_high c2bn_high vcc 0 vbn clk_buf units=4
xdiv2a_high div2bn_high div2bp_high c2bp_high c2bn_high div2ap_high div2an_high vcc 0 vbn cml_latch
xdiv2b_high div2ap_high div2an_high c2bn_high c2bp_high div2bp_high div2bn_high vcc 0 vbn cml_latch
xbuf_c1a_high div2bp_high div2bn_high c1p_high c1n_high vcc 0 vbn clk_buf units=4
xbuf_c1b_high div2bp_high div2bn_high c1bp_high c1bn_high vcc 0 vbn clk_buf units=4
xc2ck_high div2an_high div2ap_high k1_high vcc vdd 0 vbn cml2cmos
xclock_high k1_high rst_high k625_high k625n_high k312_high k312n_high clk_word_high vdd 0 deser_clock
xw_div1ap_high div1ap_high 0 cparasitic c=5f
xw_div1an_high div1an_high 0 cparasitic c=5f
xw_div2ap_high div2ap_high 0 cparasitic c=5f
xw_div2an_high div2an_high 0 cparasitic c=5f
xw_div2bp_high div2bp_high 0 cparasitic c=5f
xw_div2bn_high div2bn_high 0 cparasitic c=5f
xw_c2p_high c2p_high 0 cparasitic c=30f
xw_c2n_high c2n_high 0 cparasitic c=30f
xw_c2bp_high c2bp_high 0 cparasitic c=30f
xw_c2bn_high c2bn_high 0 cparasitic c=30f
xw_c1p_high c1p_high 0 cparasitic c=30f
xw_c1n_high c1n_high 0 cparasitic c=30f
xw_c1bp_high c1bp_high 0 cparasitic c=30f
xw_c1bn_high c1bn_high 0 cparasitic c=30f
xw_k1_high k1_high 0 cparasitic c=5f
xw_k625_high k625_high 0 cparasitic c=90f
xw_k625n_high k625n_high 0 cparasitic c=90f
xw_k312_high k312_high 0 cparasitic c=140f
xw_k312n_high k312n_high 0 cparasitic c=140f
xw_clk_word_high clk_word_high 0 cparasitic c=45f
.ic v(div1ap_high)={vcc} v(div2ap_high)={vcc}

* k1 held low through the release
vrst_low rst_low 0 pwl(0 0 5.5n 0 5.6n {vdd})
rckp_low sckp_low ck5p_low 50
rckn_low sckn_low ck5n_low 50
xdiv1a_low div1bn_low div1bp_low ck5p_low ck5n_low div1ap_low div1an_low vcc 0 vbn cml_latch
xdiv1b_low div1ap_low div1an_low ck5n_low ck5p_low div1bp_low div1bn_low vcc 0 vbn cml_latch
xbuf_c2a_low div1ap_low div1an_low c2p_low c2n_low vcc 0 vbn clk_buf units=4 stage=1
xbuf_c2b_low div1ap_low div1an_low c2bp_low c2bn_low vcc 0 vbn clk_buf units=4
xdiv2a_low div2bn_low div2bp_low c2bp_low c2bn_low div2ap_low div2an_low vcc 0 vbn cml_latch
xdiv2b_low div2ap_low div2an_low c2bn_low c2bp_low div2bp_low div2bn_low vcc 0 vbn cml_latch
xbuf_c1a_low div2bp_low div2bn_low c1p_low c1n_low vcc 0 vbn clk_buf units=4
xbuf_c1b_low div2bp_low div2bn_low c1bp_low c1bn_low vcc 0 vbn clk_buf units=4
xc2ck_low div2an_low div2ap_low k1_low vcc vdd 0 vbn cml2cmos
xclock_low k1_low rst_low k625_low k625n_low k312_low k312n_low clk_word_low vdd 0 deser_clock
xw_div1ap_low div1ap_low 0 cparasitic c=5f
xw_div1an_low div1an_low 0 cparasitic c=5f
xw_div2ap_low div2ap_low 0 cparasitic c=5f
xw_div2an_low div2an_low 0 cparasitic c=5f
xw_div2bp_low div2bp_low 0 cparasitic c=5f
xw_div2bn_low div2bn_low 0 cparasitic c=5f
xw_c2p_low c2p_low 0 cparasitic c=30f
xw_c2n_low c2n_low 0 cparasitic c=30f
xw_c2bp_low c2bp_low 0 cparasitic c=30f
xw_c2bn_low c2bn_low 0 cparasitic c=30f
xw_c1p_low c1p_low 0 cparasitic c=30f
xw_c1n_low c1n_low 0 cparasitic c=30f
xw_c1bp_low c1bp_low 0 cparasitic c=30f
xw_c1bn_low c1bn_low 0 cparasitic c=30f
xw_k1_low k1_low 0 cparasitic c=5f
xw_k625_low k625_low 0 cparasitic c=90f
xw_k625n_low k625n_low 0 cparasitic c=90f
xw_k312_low k312_low 0 cparasitic c=140f
xw_k312n_low k312n_low 0 cparasitic c=140f
xw_clk_word_low clk_word_low 0 cparasitic c=45f
.ic v(div1ap_low)={vcc} v(div2ap_low)={vcc}

* k1 running, release on a rising edge of k1
vrst_run0 rst_run0 0 pwl(0 0 {trel+0*tk1/4-50p} 0 {trel+0*tk1/4+50p} {vdd})
rckp_run0 sckp ck5p_run0 50
rckn_run0 sckn ck5n_run0 50
xdiv1a_run0 div1bn_run0 div1bp_run0 ck5p_run0 ck5n_run0 div1ap_run0 div1an_run0 vcc 0 vbn cml_latch
xdiv1b_run0 div1ap_run0 div1an_run0 ck5n_run0 ck5p_run0 div1bp_run0 div1bn_run0 vcc 0 vbn cml_latch
xbuf_c2a_run0 div1ap_run0 div1an_run0 c2p_run0 c2n_run0 vcc 0 vbn clk_buf units=4 stage=1
xbuf_c2b_run0 div1ap_run0 div1an_run0 c2bp_run0 c2bn_run0 vcc 0 vbn clk_buf units=4
xdiv2a_run0 div2bn_run0 div2bp_run0 c2bp_run0 c2bn_run0 div2ap_run0 div2an_run0 vcc 0 vbn cml_latch
xdiv2b_run0 div2ap_run0 div2an_run0 c2bn_run0 c2bp_run0 div2bp_run0 div2bn_run0 vcc 0 vbn cml_latch
xbuf_c1a_run0 div2bp_run0 div2bn_run0 c1p_run0 c1n_run0 vcc 0 vbn clk_buf units=4
xbuf_c1b_run0 div2bp_run0 div2bn_run0 c1bp_run0 c1bn_run0 vcc 0 vbn clk_buf units=4
xc2ck_run0 div2an_run0 div2ap_run0 k1_run0 vcc vdd 0 vbn cml2cmos
xclock_run0 k1_run0 rst_run0 k625_run0 k625n_run0 k312_run0 k312n_run0 clk_word_run0 vdd 0 deser_clock
xw_div1ap_run0 div1ap_run0 0 cparasitic c=5f
xw_div1an_run0 div1an_run0 0 cparasitic c=5f
xw_div2ap_run0 div2ap_run0 0 cparasitic c=5f
xw_div2an_run0 div2an_run0 0 cparasitic c=5f
xw_div2bp_run0 div2bp_run0 0 cparasitic c=5f
xw_div2bn_run0 div2bn_run0 0 cparasitic c=5f
xw_c2p_run0 c2p_run0 0 cparasitic c=30f
xw_c2n_run0 c2n_run0 0 cparasitic c=30f
xw_c2bp_run0 c2bp_run0 0 cparasitic c=30f
xw_c2bn_run0 c2bn_run0 0 cparasitic c=30f
xw_c1p_run0 c1p_run0 0 cparasitic c=30f
xw_c1n_run0 c1n_run0 0 cparasitic c=30f
xw_c1bp_run0 c1bp_run0 0 cparasitic c=30f
xw_c1bn_run0 c1bn_run0 0 cparasitic c=30f
xw_k1_run0 k1_run0 0 cparasitic c=5f
xw_k625_run0 k625_run0 0 cparasitic c=90f
xw_k625n_run0 k625n_run0 0 cparasitic c=90f
xw_k312_run0 k312_run0 0 cparasitic c=140f
xw_k312n_run0 k312n_run0 0 cparasitic c=140f
xw_clk_word_run0 clk_word_run0 0 cparasitic c=45f
.ic v(div1ap_run0)={vcc} v(div2ap_run0)={vcc}

* k1 running, release 1 quarter periods after a rising edge of k1
vrst_run1 rst_run1 0 pwl(0 0 {trel+1*tk1/4-50p} 0 {trel+1*tk1/4+50p} {vdd})
rckp_run1 sckp ck5p_run1 50
rckn_run1 sckn ck5n_run1 50
xdiv1a_run1 div1bn_run1 div1bp_run1 ck5p_run1 ck5n_run1 div1ap_run1 div1an_run1 vcc 0 vbn cml_latch
xdiv1b_run1 div1ap_run1 div1an_run1 ck5n_run1 ck5p_run1 div1bp_run1 div1bn_run1 vcc 0 vbn cml_latch
xbuf_c2a_run1 div1ap_run1 div1an_run1 c2p_run1 c2n_run1 vcc 0 vbn clk_buf units=4 stage=1
xbuf_c2b_run1 div1ap_run1 div1an_run1 c2bp_run1 c2bn_run1 vcc 0 vbn clk_buf units=4
xdiv2a_run1 div2bn_run1 div2bp_run1 c2bp_run1 c2bn_run1 div2ap_run1 div2an_run1 vcc 0 vbn cml_latch
xdiv2b_run1 div2ap_run1 div2an_run1 c2bn_run1 c2bp_run1 div2bp_run1 div2bn_run1 vcc 0 vbn cml_latch
xbuf_c1a_run1 div2bp_run1 div2bn_run1 c1p_run1 c1n_run1 vcc 0 vbn clk_buf units=4
xbuf_c1b_run1 div2bp_run1 div2bn_run1 c1bp_run1 c1bn_run1 vcc 0 vbn clk_buf units=4
xc2ck_run1 div2an_run1 div2ap_run1 k1_run1 vcc vdd 0 vbn cml2cmos
xclock_run1 k1_run1 rst_run1 k625_run1 k625n_run1 k312_run1 k312n_run1 clk_word_run1 vdd 0 deser_clock
xw_div1ap_run1 div1ap_run1 0 cparasitic c=5f
xw_div1an_run1 div1an_run1 0 cparasitic c=5f
xw_div2ap_run1 div2ap_run1 0 cparasitic c=5f
xw_div2an_run1 div2an_run1 0 cparasitic c=5f
xw_div2bp_run1 div2bp_run1 0 cparasitic c=5f
xw_div2bn_run1 div2bn_run1 0 cparasitic c=5f
xw_c2p_run1 c2p_run1 0 cparasitic c=30f
xw_c2n_run1 c2n_run1 0 cparasitic c=30f
xw_c2bp_run1 c2bp_run1 0 cparasitic c=30f
xw_c2bn_run1 c2bn_run1 0 cparasitic c=30f
xw_c1p_run1 c1p_run1 0 cparasitic c=30f
xw_c1n_run1 c1n_run1 0 cparasitic c=30f
xw_c1bp_run1 c1bp_run1 0 cparasitic c=30f
xw_c1bn_run1 c1bn_run1 0 cparasitic c=30f
xw_k1_run1 k1_run1 0 cparasitic c=5f
xw_k625_run1 k625_run1 0 cparasitic c=90f
xw_k625n_run1 k625n_run1 0 cparasitic c=90f
xw_k312_run1 k312_run1 0 cparasitic c=140f
xw_k312n_run1 k312n_run1 0 cparasitic c=140f
xw_clk_word_run1 clk_word_run1 0 cparasitic c=45f
.ic v(div1ap_run1)={vcc} v(div2ap_run1)={vcc}

* k1 running, release 2 quarter periods after a rising edge of k1
vrst_run2 rst_run2 0 pwl(0 0 {trel+2*tk1/4-50p} 0 {trel+2*tk1/4+50p} {vdd})
rckp_run2 sckp ck5p_run2 50
rckn_run2 sckn ck5n_run2 50
xdiv1a_run2 div1bn_run2 div1bp_run2 ck5p_run2 ck5n_run2 div1ap_run2 div1an_run2 vcc 0 vbn cml_latch
xdiv1b_run2 div1ap_run2 div1an_run2 ck5n_run2 ck5p_run2 div1bp_run2 div1bn_run2 vcc 0 vbn cml_latch
xbuf_c2a_run2 div1ap_run2 div1an_run2 c2p_run2 c2n_run2 vcc 0 vbn clk_buf units=4 stage=1
xbuf_c2b_run2 div1ap_run2 div1an_run2 c2bp_run2 c2bn_run2 vcc 0 vbn clk_buf units=4
xdiv2a_run2 div2bn_run2 div2bp_run2 c2bp_run2 c2bn_run2 div2ap_run2 div2an_run2 vcc 0 vbn cml_latch
xdiv2b_run2 div2ap_run2 div2an_run2 c2bn_run2 c2bp_run2 div2bp_run2 div2bn_run2 vcc 0 vbn cml_latch
xbuf_c1a_run2 div2bp_run2 div2bn_run2 c1p_run2 c1n_run2 vcc 0 vbn clk_buf units=4
xbuf_c1b_run2 div2bp_run2 div2bn_run2 c1bp_run2 c1bn_run2 vcc 0 vbn clk_buf units=4
xc2ck_run2 div2an_run2 div2ap_run2 k1_run2 vcc vdd 0 vbn cml2cmos
xclock_run2 k1_run2 rst_run2 k625_run2 k625n_run2 k312_run2 k312n_run2 clk_word_run2 vdd 0 deser_clock
xw_div1ap_run2 div1ap_run2 0 cparasitic c=5f
xw_div1an_run2 div1an_run2 0 cparasitic c=5f
xw_div2ap_run2 div2ap_run2 0 cparasitic c=5f
xw_div2an_run2 div2an_run2 0 cparasitic c=5f
xw_div2bp_run2 div2bp_run2 0 cparasitic c=5f
xw_div2bn_run2 div2bn_run2 0 cparasitic c=5f
xw_c2p_run2 c2p_run2 0 cparasitic c=30f
xw_c2n_run2 c2n_run2 0 cparasitic c=30f
xw_c2bp_run2 c2bp_run2 0 cparasitic c=30f
xw_c2bn_run2 c2bn_run2 0 cparasitic c=30f
xw_c1p_run2 c1p_run2 0 cparasitic c=30f
xw_c1n_run2 c1n_run2 0 cparasitic c=30f
xw_c1bp_run2 c1bp_run2 0 cparasitic c=30f
xw_c1bn_run2 c1bn_run2 0 cparasitic c=30f
xw_k1_run2 k1_run2 0 cparasitic c=5f
xw_k625_run2 k625_run2 0 cparasitic c=90f
xw_k625n_run2 k625n_run2 0 cparasitic c=90f
xw_k312_run2 k312_run2 0 cparasitic c=140f
xw_k312n_run2 k312n_run2 0 cparasitic c=140f
xw_clk_word_run2 clk_word_run2 0 cparasitic c=45f
.ic v(div1ap_run2)={vcc} v(div2ap_run2)={vcc}

* k1 running, release 3 quarter periods after a rising edge of k1
vrst_run3 rst_run3 0 pwl(0 0 {trel+3*tk1/4-50p} 0 {trel+3*tk1/4+50p} {vdd})
rckp_run3 sckp ck5p_run3 50
rckn_run3 sckn ck5n_run3 50
xdiv1a_run3 div1bn_run3 div1bp_run3 ck5p_run3 ck5n_run3 div1ap_run3 div1an_run3 vcc 0 vbn cml_latch
xdiv1b_run3 div1ap_run3 div1an_run3 ck5n_run3 ck5p_run3 div1bp_run3 div1bn_run3 vcc 0 vbn cml_latch
xbuf_c2a_run3 div1ap_run3 div1an_run3 c2p_run3 c2n_run3 vcc 0 vbn clk_buf units=4 stage=1
xbuf_c2b_run3 div1ap_run3 div1an_run3 c2bp_run3 c2bn_run3 vcc 0 vbn clk_buf units=4
xdiv2a_run3 div2bn_run3 div2bp_run3 c2bp_run3 c2bn_run3 div2ap_run3 div2an_run3 vcc 0 vbn cml_latch
xdiv2b_run3 div2ap_run3 div2an_run3 c2bn_run3 c2bp_run3 div2bp_run3 div2bn_run3 vcc 0 vbn cml_latch
xbuf_c1a_run3 div2bp_run3 div2bn_run3 c1p_run3 c1n_run3 vcc 0 vbn clk_buf units=4
xbuf_c1b_run3 div2bp_run3 div2bn_run3 c1bp_run3 c1bn_run3 vcc 0 vbn clk_buf units=4
xc2ck_run3 div2an_run3 div2ap_run3 k1_run3 vcc vdd 0 vbn cml2cmos
xclock_run3 k1_run3 rst_run3 k625_run3 k625n_run3 k312_run3 k312n_run3 clk_word_run3 vdd 0 deser_clock
xw_div1ap_run3 div1ap_run3 0 cparasitic c=5f
xw_div1an_run3 div1an_run3 0 cparasitic c=5f
xw_div2ap_run3 div2ap_run3 0 cparasitic c=5f
xw_div2an_run3 div2an_run3 0 cparasitic c=5f
xw_div2bp_run3 div2bp_run3 0 cparasitic c=5f
xw_div2bn_run3 div2bn_run3 0 cparasitic c=5f
xw_c2p_run3 c2p_run3 0 cparasitic c=30f
xw_c2n_run3 c2n_run3 0 cparasitic c=30f
xw_c2bp_run3 c2bp_run3 0 cparasitic c=30f
xw_c2bn_run3 c2bn_run3 0 cparasitic c=30f
xw_c1p_run3 c1p_run3 0 cparasitic c=30f
xw_c1n_run3 c1n_run3 0 cparasitic c=30f
xw_c1bp_run3 c1bp_run3 0 cparasitic c=30f
xw_c1bn_run3 c1bn_run3 0 cparasitic c=30f
xw_k1_run3 k1_run3 0 cparasitic c=5f
xw_k625_run3 k625_run3 0 cparasitic c=90f
xw_k625n_run3 k625n_run3 0 cparasitic c=90f
xw_k312_run3 k312_run3 0 cparasitic c=140f
xw_k312n_run3 k312n_run3 0 cparasitic c=140f
xw_clk_word_run3 clk_word_run3 0 cparasitic c=45f
.ic v(div1ap_run3)={vcc} v(div2ap_run3)={vcc}

.include $ROOT/circuits/deser.sp

.csparam tstop_c={tstop}
.csparam half_vdd={vdd/2}
.control
set num_threads=1
set filetype=binary
save v(vdd) v(clk_word_high) v(k1_high) v(k312_high) v(k312n_high) v(k625_high) v(k625n_high) v(rst_high)
save v(xclock_high.div312) v(xclock_high.div312_b) v(xclock_high.div625) v(xclock_high.div625_b)
save v(xclock_high.k1c) v(xclock_high.k1t) v(xclock_high.k1x) v(xclock_high.k312c) v(xclock_high.k312t)
save v(xclock_high.k312x) v(xclock_high.k625c) v(xclock_high.k625t) v(xclock_high.k625x) v(xclock_high.rst_b)
save v(xclock_high.rst_sync) v(xclock_high.sync1) v(xclock_high.sync2) v(xclock_high.sync_m1)
save v(xclock_high.sync_m2) v(xclock_high.xdiv312.clkb) v(xclock_high.xdiv312.m) v(xclock_high.xdiv312.mb)
save v(xclock_high.xdiv312.mf) v(xclock_high.xdiv312.n1) v(xclock_high.xdiv312.n2) v(xclock_high.xdiv312.s)
save v(xclock_high.xdiv625.clkb) v(xclock_high.xdiv625.m) v(xclock_high.xdiv625.mb) v(xclock_high.xdiv625.mf)
save v(xclock_high.xdiv625.n1) v(xclock_high.xdiv625.n2) v(xclock_high.xdiv625.s) v(xclock_high.xsync_m1.qb)
save v(xclock_high.xsync_m1.x) v(xclock_high.xsync_m2.n1) v(xclock_high.xsync_m2.qb) v(xclock_high.xsync_m2.x)
save v(xclock_high.xsync_s1.n1) v(xclock_high.xsync_s1.qb) v(xclock_high.xsync_s1.x)
save v(xclock_high.xsync_s2.n1) v(xclock_high.xsync_s2.qb) v(xclock_high.xsync_s2.x) v(ck5p_high) v(ck5n_high)
save v(clk_word_low) v(k1_low) v(k312_low) v(k312n_low) v(k625_low) v(k625n_low) v(rst_low)
save v(xclock_low.div312) v(xclock_low.div312_b) v(xclock_low.div625) v(xclock_low.div625_b) v(xclock_low.k1c)
save v(xclock_low.k1t) v(xclock_low.k1x) v(xclock_low.k312c) v(xclock_low.k312t) v(xclock_low.k312x)
save v(xclock_low.k625c) v(xclock_low.k625t) v(xclock_low.k625x) v(xclock_low.rst_b) v(xclock_low.rst_sync)
save v(xclock_low.sync1) v(xclock_low.sync2) v(xclock_low.sync_m1) v(xclock_low.sync_m2)
save v(xclock_low.xdiv312.clkb) v(xclock_low.xdiv312.m) v(xclock_low.xdiv312.mb) v(xclock_low.xdiv312.mf)
save v(xclock_low.xdiv312.n1) v(xclock_low.xdiv312.n2) v(xclock_low.xdiv312.s) v(xclock_low.xdiv625.clkb)
save v(xclock_low.xdiv625.m) v(xclock_low.xdiv625.mb) v(xclock_low.xdiv625.mf) v(xclock_low.xdiv625.n1)
save v(xclock_low.xdiv625.n2) v(xclock_low.xdiv625.s) v(xclock_low.xsync_m1.qb) v(xclock_low.xsync_m1.x)
save v(xclock_low.xsync_m2.n1) v(xclock_low.xsync_m2.qb) v(xclock_low.xsync_m2.x) v(xclock_low.xsync_s1.n1)
save v(xclock_low.xsync_s1.qb) v(xclock_low.xsync_s1.x) v(xclock_low.xsync_s2.n1) v(xclock_low.xsync_s2.qb)
save v(xclock_low.xsync_s2.x) v(ck5p_low) v(ck5n_low) v(clk_word_run0) v(k1_run0) v(k312_run0) v(k312n_run0)
save v(k625_run0) v(k625n_run0) v(rst_run0) v(xclock_run0.div312) v(xclock_run0.div312_b)
save v(xclock_run0.div625) v(xclock_run0.div625_b) v(xclock_run0.k1c) v(xclock_run0.k1t) v(xclock_run0.k1x)
save v(xclock_run0.k312c) v(xclock_run0.k312t) v(xclock_run0.k312x) v(xclock_run0.k625c) v(xclock_run0.k625t)
save v(xclock_run0.k625x) v(xclock_run0.rst_b) v(xclock_run0.rst_sync) v(xclock_run0.sync1)
save v(xclock_run0.sync2) v(xclock_run0.sync_m1) v(xclock_run0.sync_m2) v(xclock_run0.xdiv312.clkb)
save v(xclock_run0.xdiv312.m) v(xclock_run0.xdiv312.mb) v(xclock_run0.xdiv312.mf) v(xclock_run0.xdiv312.n1)
save v(xclock_run0.xdiv312.n2) v(xclock_run0.xdiv312.s) v(xclock_run0.xdiv625.clkb) v(xclock_run0.xdiv625.m)
save v(xclock_run0.xdiv625.mb) v(xclock_run0.xdiv625.mf) v(xclock_run0.xdiv625.n1) v(xclock_run0.xdiv625.n2)
save v(xclock_run0.xdiv625.s) v(xclock_run0.xsync_m1.qb) v(xclock_run0.xsync_m1.x) v(xclock_run0.xsync_m2.n1)
save v(xclock_run0.xsync_m2.qb) v(xclock_run0.xsync_m2.x) v(xclock_run0.xsync_s1.n1)
save v(xclock_run0.xsync_s1.qb) v(xclock_run0.xsync_s1.x) v(xclock_run0.xsync_s2.n1)
save v(xclock_run0.xsync_s2.qb) v(xclock_run0.xsync_s2.x) v(ck5p_run0) v(ck5n_run0) v(clk_word_run1)
save v(k1_run1) v(k312_run1) v(k312n_run1) v(k625_run1) v(k625n_run1) v(rst_run1) v(xclock_run1.div312)
save v(xclock_run1.div312_b) v(xclock_run1.div625) v(xclock_run1.div625_b) v(xclock_run1.k1c)
save v(xclock_run1.k1t) v(xclock_run1.k1x) v(xclock_run1.k312c) v(xclock_run1.k312t) v(xclock_run1.k312x)
save v(xclock_run1.k625c) v(xclock_run1.k625t) v(xclock_run1.k625x) v(xclock_run1.rst_b)
save v(xclock_run1.rst_sync) v(xclock_run1.sync1) v(xclock_run1.sync2) v(xclock_run1.sync_m1)
save v(xclock_run1.sync_m2) v(xclock_run1.xdiv312.clkb) v(xclock_run1.xdiv312.m) v(xclock_run1.xdiv312.mb)
save v(xclock_run1.xdiv312.mf) v(xclock_run1.xdiv312.n1) v(xclock_run1.xdiv312.n2) v(xclock_run1.xdiv312.s)
save v(xclock_run1.xdiv625.clkb) v(xclock_run1.xdiv625.m) v(xclock_run1.xdiv625.mb) v(xclock_run1.xdiv625.mf)
save v(xclock_run1.xdiv625.n1) v(xclock_run1.xdiv625.n2) v(xclock_run1.xdiv625.s) v(xclock_run1.xsync_m1.qb)
save v(xclock_run1.xsync_m1.x) v(xclock_run1.xsync_m2.n1) v(xclock_run1.xsync_m2.qb) v(xclock_run1.xsync_m2.x)
save v(xclock_run1.xsync_s1.n1) v(xclock_run1.xsync_s1.qb) v(xclock_run1.xsync_s1.x)
save v(xclock_run1.xsync_s2.n1) v(xclock_run1.xsync_s2.qb) v(xclock_run1.xsync_s2.x) v(ck5p_run1) v(ck5n_run1)
save v(clk_word_run2) v(k1_run2) v(k312_run2) v(k312n_run2) v(k625_run2) v(k625n_run2) v(rst_run2)
save v(xclock_run2.div312) v(xclock_run2.div312_b) v(xclock_run2.div625) v(xclock_run2.div625_b)
save v(xclock_run2.k1c) v(xclock_run2.k1t) v(xclock_run2.k1x) v(xclock_run2.k312c) v(xclock_run2.k312t)
save v(xclock_run2.k312x) v(xclock_run2.k625c) v(xclock_run2.k625t) v(xclock_run2.k625x) v(xclock_run2.rst_b)
save v(xclock_run2.rst_sync) v(xclock_run2.sync1) v(xclock_run2.sync2) v(xclock_run2.sync_m1)
save v(xclock_run2.sync_m2) v(xclock_run2.xdiv312.clkb) v(xclock_run2.xdiv312.m) v(xclock_run2.xdiv312.mb)
save v(xclock_run2.xdiv312.mf) v(xclock_run2.xdiv312.n1) v(xclock_run2.xdiv312.n2) v(xclock_run2.xdiv312.s)
save v(xclock_run2.xdiv625.clkb) v(xclock_run2.xdiv625.m) v(xclock_run2.xdiv625.mb) v(xclock_run2.xdiv625.mf)
save v(xclock_run2.xdiv625.n1) v(xclock_run2.xdiv625.n2) v(xclock_run2.xdiv625.s) v(xclock_run2.xsync_m1.qb)
save v(xclock_run2.xsync_m1.x) v(xclock_run2.xsync_m2.n1) v(xclock_run2.xsync_m2.qb) v(xclock_run2.xsync_m2.x)
save v(xclock_run2.xsync_s1.n1) v(xclock_run2.xsync_s1.qb) v(xclock_run2.xsync_s1.x)
save v(xclock_run2.xsync_s2.n1) v(xclock_run2.xsync_s2.qb) v(xclock_run2.xsync_s2.x) v(ck5p_run2) v(ck5n_run2)
save v(clk_word_run3) v(k1_run3) v(k312_run3) v(k312n_run3) v(k625_run3) v(k625n_run3) v(rst_run3)
save v(xclock_run3.div312) v(xclock_run3.div312_b) v(xclock_run3.div625) v(xclock_run3.div625_b)
save v(xclock_run3.k1c) v(xclock_run3.k1t) v(xclock_run3.k1x) v(xclock_run3.k312c) v(xclock_run3.k312t)
save v(xclock_run3.k312x) v(xclock_run3.k625c) v(xclock_run3.k625t) v(xclock_run3.k625x) v(xclock_run3.rst_b)
save v(xclock_run3.rst_sync) v(xclock_run3.sync1) v(xclock_run3.sync2) v(xclock_run3.sync_m1)
save v(xclock_run3.sync_m2) v(xclock_run3.xdiv312.clkb) v(xclock_run3.xdiv312.m) v(xclock_run3.xdiv312.mb)
save v(xclock_run3.xdiv312.mf) v(xclock_run3.xdiv312.n1) v(xclock_run3.xdiv312.n2) v(xclock_run3.xdiv312.s)
save v(xclock_run3.xdiv625.clkb) v(xclock_run3.xdiv625.m) v(xclock_run3.xdiv625.mb) v(xclock_run3.xdiv625.mf)
save v(xclock_run3.xdiv625.n1) v(xclock_run3.xdiv625.n2) v(xclock_run3.xdiv625.s) v(xclock_run3.xsync_m1.qb)
save v(xclock_run3.xsync_m1.x) v(xclock_run3.xsync_m2.n1) v(xclock_run3.xsync_m2.qb) v(xclock_run3.xsync_m2.x)
save v(xclock_run3.xsync_s1.n1) v(xclock_run3.xsync_s1.qb) v(xclock_run3.xsync_s1.x)
save v(xclock_run3.xsync_s2.n1) v(xclock_run3.xsync_s2.qb) v(xclock_run3.xsync_s2.x) v(ck5p_run3) v(ck5n_run3)
* a first run finds a rising edge of k1 in the running cases, and the release is set on it
tran 1p 3n 0 2p
meas tran k1_rise when v(k1_run0)=$&half_vdd rise=last
let release = k1_rise + 4*0.8e-9
alterparam trel = $&release
reset
tran 1p $&tstop_c 0 2p
rusage time
write reset_release.raw
.endc
.end
