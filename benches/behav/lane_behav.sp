.subckt lane rxp rxn ckp ckn iref rst_n boost0 boost1 boost2
+ code_ep0 code_ep1 code_ep2 code_ep3 code_ep4 code_ep5 code_ep6 code_em0 code_em1 code_em2 code_em3 code_em4 code_em5 code_em6
+ code_op0 code_op1 code_op2 code_op3 code_op4 code_op5 code_op6 code_om0 code_om1 code_om2 code_om3 code_om4 code_om5 code_om6
+ code_mon0 code_mon1 code_mon2 code_mon3 code_mon4 code_mon5 code_mon6
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15
+ line16 line17 line18 line19 line20 line21 line22 line23 line24 line25 line26 line27 line28 line29 line30 line31
+ mon clk_word vcc vdd vss
.param fzero=1.7g fpole=10g gain=2 skew=25p
* boost and codes unused: one ctle setting, comparators at zero

* pins, 100 ohm and 200 fF each
rterm_rxp rxp tcm_rx 50
rterm_rxn rxn tcm_rx 50
ctcm_rx tcm_rx vss 10p
cpad_rxp rxp vss 200f
cpad_rxn rxn vss 200f
rterm_ckp ckp tcm_ck 50
rterm_ckn ckn tcm_ck 50
ctcm_ck tcm_ck vss 10p
cpad_ckp ckp vss 200f
cpad_ckn ckn vss 200f

* planned supply currents, 42 mA vcc and 3.4 mA vdd
rload_vcc vcc vss {vcc/42m}
rload_vdd vdd vss {vdd/3.4m}
riref iref vss 5k
vvcm vcc vcm 0.6

* ac coupling, 1.6 MHz corner
cac_acp rxp acp 2p
rac_acp acp vcm 50k
cac_acn rxn acn 2p
rac_acn acn vcm 50k
cac_ckacp ckp ckacp 2p
rac_ckacp ckacp vcm 50k
cac_ckacn ckn ckacn 2p
rac_ckacn ckacn vcm 50k

* ctle: zero at fzero, two poles at fpole, 7.9 dB over dc at 5 GHz
ectle_in ctle_in vss acp acn 1
rzero ctle_in ctle_z 1k
czero ctle_in ctle_z {1/(6.2832*1k*fzero)}
* divider sets the first pole at fpole
rpole ctle_z vss {1k/(fpole/fzero-1)}
ectle_gain ctle_g vss ctle_z vss {gain*fpole/fzero}
rpole2 ctle_g ctle_out 1k
cpole2 ctle_out vss {1/(6.2832*1k*fpole)}
* the ctle leads at low frequency, and without this delay the eye centre sat 0.25 UI before the clock
* gain 2 makes up the matched line's halving
ectle_drive ctle_drive vss ctle_out vss 2
rskew_in ctle_drive ctle_line 50
tskew ctle_line vss ctle_late vss z0=50 td={skew}
rskew_out ctle_late vss 50
vsincm sincm vss 1.4
esinp sinp sincm ctle_late vss 0.5
esinn sinn sincm ctle_late vss -0.5

* slicer clock, K level
vck5cm vcc ck5cm 1.0
eck5p ck5p ck5cm ckacp ckacn 2
eck5n ck5n ck5cm ckacp ckacn -2

* comparators: even on rising, odd on falling clock
eslice slice vss sinp sinn 1
eck ck vss ck5p ck5n 1
eckb ckb vss ck5n ck5p 1
aslice [slice ck ckb] [slice_d ck_d ckb_d] threshold
arst [rst_n] [rst_n_d] cmos_in
arst_inv rst_n_d rst_d inverter
* even, odd and monitor shift registers, newest in stage 0
ase0 slice_d ck_d null null se0 seb0 flop
ase1 se0 ck_d null null se1 null flop
ase2 se1 ck_d null null se2 null flop
ase3 se2 ck_d null null se3 null flop
ase4 se3 ck_d null null se4 null flop
ase5 se4 ck_d null null se5 null flop
ase6 se5 ck_d null null se6 null flop
ase7 se6 ck_d null null se7 null flop
ase8 se7 ck_d null null se8 null flop
ase9 se8 ck_d null null se9 null flop
ase10 se9 ck_d null null se10 null flop
ase11 se10 ck_d null null se11 null flop
ase12 se11 ck_d null null se12 null flop
ase13 se12 ck_d null null se13 null flop
ase14 se13 ck_d null null se14 null flop
ase15 se14 ck_d null null se15 null flop
aso0 slice_d ckb_d null null so0 sob0 flop
aso1 so0 ckb_d null null so1 null flop
aso2 so1 ckb_d null null so2 null flop
aso3 so2 ckb_d null null so3 null flop
aso4 so3 ckb_d null null so4 null flop
aso5 so4 ckb_d null null so5 null flop
aso6 so5 ckb_d null null so6 null flop
aso7 so6 ckb_d null null so7 null flop
aso8 so7 ckb_d null null so8 null flop
aso9 so8 ckb_d null null so9 null flop
aso10 so9 ckb_d null null so10 null flop
aso11 so10 ckb_d null null so11 null flop
aso12 so11 ckb_d null null so12 null flop
aso13 so12 ckb_d null null so13 null flop
aso14 so13 ckb_d null null so14 null flop
aso15 so14 ckb_d null null so15 null flop
asm0 slice_d ck_d null null sm0 smb0 flop
asm1 sm0 ck_d null null sm1 null flop
asm2 sm1 ck_d null null sm2 null flop
asm3 sm2 ck_d null null sm3 null flop
asm4 sm3 ck_d null null sm4 null flop
asm5 sm4 ck_d null null sm5 null flop
asm6 sm5 ck_d null null sm6 null flop
asm7 sm6 ck_d null null sm7 null flop
asm8 sm7 ck_d null null sm8 null flop
asm9 sm8 ck_d null null sm9 null flop
asm10 sm9 ck_d null null sm10 null flop
asm11 sm10 ck_d null null sm11 null flop
asm12 sm11 ck_d null null sm12 null flop
asm13 sm12 ck_d null null sm13 null flop
asm14 sm13 ck_d null null sm14 null flop
asm15 sm14 ck_d null null sm15 null flop

* word clock from the falling clock edges, after the odd stage 0 has moved
adivide ckb_d word_d divide16
* line 2m carries even stage 15-m, line 2m+1 odd stage 15-m
aw0 se15 word_d null rst_d w0 null flop
aw1 so15 word_d null rst_d w1 null flop
aw2 se14 word_d null rst_d w2 null flop
aw3 so14 word_d null rst_d w3 null flop
aw4 se13 word_d null rst_d w4 null flop
aw5 so13 word_d null rst_d w5 null flop
aw6 se12 word_d null rst_d w6 null flop
aw7 so12 word_d null rst_d w7 null flop
aw8 se11 word_d null rst_d w8 null flop
aw9 so11 word_d null rst_d w9 null flop
aw10 se10 word_d null rst_d w10 null flop
aw11 so10 word_d null rst_d w11 null flop
aw12 se9 word_d null rst_d w12 null flop
aw13 so9 word_d null rst_d w13 null flop
aw14 se8 word_d null rst_d w14 null flop
aw15 so8 word_d null rst_d w15 null flop
aw16 se7 word_d null rst_d w16 null flop
aw17 so7 word_d null rst_d w17 null flop
aw18 se6 word_d null rst_d w18 null flop
aw19 so6 word_d null rst_d w19 null flop
aw20 se5 word_d null rst_d w20 null flop
aw21 so5 word_d null rst_d w21 null flop
aw22 se4 word_d null rst_d w22 null flop
aw23 so4 word_d null rst_d w23 null flop
aw24 se3 word_d null rst_d w24 null flop
aw25 so3 word_d null rst_d w25 null flop
aw26 se2 word_d null rst_d w26 null flop
aw27 so2 word_d null rst_d w27 null flop
aw28 se1 word_d null rst_d w28 null flop
aw29 so1 word_d null rst_d w29 null flop
aw30 se0 word_d null rst_d w30 null flop
aw31 so0 word_d null rst_d w31 null flop
awmon sm15 word_d null rst_d wmon null flop
aout [w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 wmon word_d]
+ [line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15 line16 line17 line18 line19 line20 line21 line22 line23 line24 line25 line26 line27 line28 line29 line30 line31 mon clk_word] cmos_out

* mux and monitor outputs at D level
ad [se0 seb0 so0 sob0 sm0 smb0] [dep den dop don dmp dmn] cml_out

* explicit delays, the XSPICE defaults are 1 ns
.model threshold adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model cmos_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model divide16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=40p fall_delay=40p)
.model cmos_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model cml_out dac_bridge(out_low={vcc-0.3} out_high={vcc} out_undef={vcc-0.15} t_rise=20p t_fall=20p)
.ends lane
