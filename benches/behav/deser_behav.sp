.subckt deser dep den dop don dmp dmn ck5p ck5n rst_n
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15 line16 line17 line18 line19 line20 line21 line22 line23 line24 line25 line26 line27 line28 line29 line30 line31
+ mon clk_word vcc vdd vss vbn
* stand-in for circuits/deser.sp while it is designed: ideal comparators and flops

eeven even vss dep den 1
eodd odd vss dop don 1
emon moni vss dmp dmn 1
eck ck vss ck5p ck5n 1
eckb ckb vss ck5n ck5p 1
aslice [even odd moni ck ckb] [even_d odd_d mon_d ck_d ckb_d] threshold
arst [rst_n] [rst_n_d] cmos_in
arst_inv rst_n_d rst_d inverter

* even line changes after the rising edge, so it is read on the falling one, and the odd line on the rising one

ase0 even_d ckb_d null null se0 null flop
ase1 se0 ckb_d null null se1 null flop
ase2 se1 ckb_d null null se2 null flop
ase3 se2 ckb_d null null se3 null flop
ase4 se3 ckb_d null null se4 null flop
ase5 se4 ckb_d null null se5 null flop
ase6 se5 ckb_d null null se6 null flop
ase7 se6 ckb_d null null se7 null flop
ase8 se7 ckb_d null null se8 null flop
ase9 se8 ckb_d null null se9 null flop
ase10 se9 ckb_d null null se10 null flop
ase11 se10 ckb_d null null se11 null flop
ase12 se11 ckb_d null null se12 null flop
ase13 se12 ckb_d null null se13 null flop
ase14 se13 ckb_d null null se14 null flop
ase15 se14 ckb_d null null se15 null flop
aso0 odd_d ck_d null null so0 null flop
aso1 so0 ck_d null null so1 null flop
aso2 so1 ck_d null null so2 null flop
aso3 so2 ck_d null null so3 null flop
aso4 so3 ck_d null null so4 null flop
aso5 so4 ck_d null null so5 null flop
aso6 so5 ck_d null null so6 null flop
aso7 so6 ck_d null null so7 null flop
aso8 so7 ck_d null null so8 null flop
aso9 so8 ck_d null null so9 null flop
aso10 so9 ck_d null null so10 null flop
aso11 so10 ck_d null null so11 null flop
aso12 so11 ck_d null null so12 null flop
aso13 so12 ck_d null null so13 null flop
aso14 so13 ck_d null null so14 null flop
aso15 so14 ck_d null null so15 null flop
asm0 mon_d ckb_d null null sm0 null flop
asm1 sm0 ckb_d null null sm1 null flop
asm2 sm1 ckb_d null null sm2 null flop
asm3 sm2 ckb_d null null sm3 null flop
asm4 sm3 ckb_d null null sm4 null flop
asm5 sm4 ckb_d null null sm5 null flop
asm6 sm5 ckb_d null null sm6 null flop
asm7 sm6 ckb_d null null sm7 null flop
asm8 sm7 ckb_d null null sm8 null flop
asm9 sm8 ckb_d null null sm9 null flop
asm10 sm9 ckb_d null null sm10 null flop
asm11 sm10 ckb_d null null sm11 null flop
asm12 sm11 ckb_d null null sm12 null flop
asm13 sm12 ckb_d null null sm13 null flop
asm14 sm13 ckb_d null null sm14 null flop
asm15 sm14 ckb_d null null sm15 null flop

adivide ck_d word_d divide16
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

.model threshold adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model cmos_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model divide16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=40p fall_delay=40p)
.model cmos_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.ends deser
