* behavioural stand-ins for the cells of benches/slicer_offset.sp, to test its searches on known answers.
* the slicer decides sign(in - trim - offset + hysteresis (q - 1/2)) at each rising clock crossing,
* and the dac puts step times the signed code between trimp and trimn
.param vcc=2.5 vdd=1.2

.subckt cparasitic a b c=1f
c1 a b {c}
.ends

.subckt bias iref vbn vcm vcas vcc vdd vss
rin iref vss 8k
rbn vdd vbn 1k
rbn2 vbn vss 1k
rcm vcc vcm 1k
rcm2 vcm vss 3k
rcas vcc vcas 1k
rcas2 vcas vss 7k
.ends

.subckt ctle inp inn outp outn boost0 boost1 boost2 vcc vdd vss vbn
rp vcc outp 1k
rp2 outp vss 1.27k
rn vcc outn 1k
rn2 outn vss 1.27k
.ends

.subckt slicer_dac trimp trimn code0 code1 code2 code3 code4 code5 code6 vcc vdd vss vbn
btrim trimp trimn v = {step_mv}*1e-3*(1 - 2*(v(code6) > 0.6))*((v(code0) > 0.6) + 2*(v(code1) > 0.6)
+ + 4*(v(code2) > 0.6) + 8*(v(code3) > 0.6) + 16*(v(code4) > 0.6) + 32*(v(code5) > 0.6))
.ends

.subckt slicer inp inn ckp ckn outp outn trimp trimn vcc vss vbn vcas
rtrim trimn vss 1k
bcompare compare vss v = v(inp, inn) - v(trimp, trimn) - {offset_mv}*1e-3 + {hysteresis_mv}*1e-3*(v(q) - 0.5)
bclock clock vss v = v(ckp, ckn)
aconvert [compare clock] [decision edge] convert
adff decision edge NULL NULL qd NULL flop
aback [qd] [q] back
boutp outp vss v = {vcc} - 0.3*(1 - v(q))
boutn outn vss v = {vcc} - 0.3*v(q)
rq q vss 1meg
.model convert adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model back dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=5e-12 t_fall=5e-12)
.ends

.subckt dfe_mux ap an bp bn selp seln ckp ckn qp qn lp ln vcc vss vbn
rqp vcc qp 1k
rqn vcc qn 1k
rlp lp vss 1meg
rln ln vss 1meg
.ends
