.subckt lane rxp rxn ckp ckn iref rst_n boost0 boost1 boost2
+ code_ep0 code_ep1 code_ep2 code_ep3 code_ep4 code_ep5 code_ep6 code_em0 code_em1 code_em2 code_em3 code_em4 code_em5 code_em6 code_op0 code_op1 code_op2 code_op3 code_op4 code_op5 code_op6 code_om0 code_om1 code_om2 code_om3 code_om4 code_om5 code_om6 code_mon0 code_mon1 code_mon2 code_mon3 code_mon4 code_mon5 code_mon6
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15 line16 line17 line18 line19 line20 line21 line22 line23 line24 line25 line26 line27 line28 line29 line30 line31
+ mon clk_word vcc vdd vss

* pins and termination
xpad_rxp rxp vcc vss rx_pad
xpad_rxn rxn vcc vss rx_pad
xterm_rx rxp rxn vss rx_term
xpad_ckp ckp vcc vss rx_pad
xpad_ckn ckn vcc vss rx_pad
xterm_ck ckp ckn vss rx_term

xbias iref vbn vcm vcas vcc vdd vss bias

* data path
xac_rx rxp rxn acp acn vcm vss ac_couple
xctle acp acn sinp sinn boost0 boost1 boost2 vcc vdd vss vbn ctle

* monitor slicer, the data slicers are in dfe_half
xmon sinp sinn ck5p ck5n dmp dmn trim_monp trim_monn vcc vss vbn vcas slicer
xdac_ep trim_epp trim_epn code_ep0 code_ep1 code_ep2 code_ep3 code_ep4 code_ep5 code_ep6 vcc vdd vss vbn slicer_dac
xdac_em trim_emp trim_emn code_em0 code_em1 code_em2 code_em3 code_em4 code_em5 code_em6 vcc vdd vss vbn slicer_dac
xdac_op trim_opp trim_opn code_op0 code_op1 code_op2 code_op3 code_op4 code_op5 code_op6 vcc vdd vss vbn slicer_dac
xdac_om trim_omp trim_omn code_om0 code_om1 code_om2 code_om3 code_om4 code_om5 code_om6 vcc vdd vss vbn slicer_dac
xdac_mon trim_monp trim_monn code_mon0 code_mon1 code_mon2 code_mon3 code_mon4 code_mon5 code_mon6 vcc vdd vss vbn slicer_dac

* unrolled tap, drawn, each select from the other phase
xhalf_e sinp sinn ck5p ck5n ckdp ckdn lop lon dep den lep len trim_epp trim_epn trim_emp trim_emn vcc vss vbn vcas dfe_half
xhalf_o sinp sinn ck5n ck5p ckdn ckdp lep len dop don lop lon trim_opp trim_opn trim_omp trim_omn vcc vss vbn vcas dfe_half

* forwarded clock
xac_ck ckp ckn ckacp ckacn vcm vss ac_couple
xclk_rx ckacp ckacn ckrxp ckrxn vcc vss vbn clk_rx
* two buffers, slicers on one, muxes and deser on the other; the drawn slicers load ck5 with about
* 80 fF more than ckd, and ckd's stage at half current lags by 5 to 8 ps, so that the even bit still
* passes xeven_a and xeven_b in one half period at slow (doc/dfe_half.rst, Lane on the drawn cell)
xclk_buf_s ckrxp ckrxn ck5p ck5n vcc vss vbn clk_buf stage=1
xclk_buf_d ckrxp ckrxn ckdp ckdn vcc vss vbn clk_buf stage=0.5

* estimated wire loads between blocks
xw_sinp sinp vss cparasitic c=20f
xw_sinn sinn vss cparasitic c=20f
xw_ck5p ck5p vss cparasitic c=30f
xw_ck5n ck5n vss cparasitic c=30f
xw_ckdp ckdp vss cparasitic c=30f
xw_ckdn ckdn vss cparasitic c=30f
xw_dep dep vss cparasitic c=10f
xw_den den vss cparasitic c=10f
xw_dop dop vss cparasitic c=10f
xw_don don vss cparasitic c=10f
xw_lep lep vss cparasitic c=8f
xw_len len vss cparasitic c=8f
xw_lop lop vss cparasitic c=8f
xw_lon lon vss cparasitic c=8f
* monitor slicer, not drawn, its output and trim nodes as the slicer's estimates were
xw_dmp dmp vss cparasitic c=5f
xw_dmn dmn vss cparasitic c=5f
xw_trim_monp trim_monp vss cparasitic c=5f
xw_trim_monn trim_monn vss cparasitic c=5f

xdeser dep den dop don dmp dmn ckdp ckdn rst_n
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15 line16 line17 line18 line19 line20 line21 line22 line23 line24 line25 line26 line27 line28 line29 line30 line31
+ mon clk_word vcc vdd vss vbn deser
.ends lane
