ctle pulse
.include $ROOT/channel/channel.sp

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvcas vcas 0 {vcc-0.3}
vvcm vcm 0 {vcc-0.6}

* bias stand-in, one unit at 50 uA
ibias vdd vbn 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=4u l=1u

* one bit, -100 to +100 mV open circuit a side pair, 30 ps 10-90 edges
vsp sp 0 pulse(-0.05 0.05 0.2n 37.5p 37.5p 62.5p 100n)
vsn sn 0 pulse(0.05 -0.05 0.2n 37.5p 37.5p 62.5p 100n)
rsp sp vp_in 50
rsn sn vn_in 50

* channel, neighbour quiet and terminated at both ends
xch vp_in vn_in ap_in an_in rxp rxn ap_out an_out 0 channel
rapi ap_in 0 50
rani an_in 0 50
rapo ap_out 0 50
rano an_out 0 50

* receiver front end
xpadp rxp vcc 0 rx_pad
xpadn rxn vcc 0 rx_pad
xterm rxp rxn 0 rx_term
xac rxp rxn acp acn vcm 0 ac_couple

* boost bits, cmos levels
.param b0=0 b1=0 b2=0
vb0 boost0 0 {b0*vdd}
vb1 boost1 0 {b1*vdd}
vb2 boost2 0 {b2*vdd}

xdut acp acn outp outn boost0 boost1 boost2 vcc vdd 0 vbn ctle

* five slicers, clocks static at k level, trim ports on rppd
vckp ckp 0 {vcc-0.85}
vckn ckn 0 {vcc-1.15}
xs1 outp outn ckp ckn q1p q1n t1p t1n vcc 0 vbn vcas slicer
xs2 outp outn ckp ckn q2p q2n t2p t2n vcc 0 vbn vcas slicer
xs3 outp outn ckp ckn q3p q3n t3p t3n vcc 0 vbn vcas slicer
xs4 outp outn ckp ckn q4p q4n t4p t4n vcc 0 vbn vcas slicer
xs5 outp outn ckp ckn q5p q5n t5p t5n vcc 0 vbn vcas slicer
xt1p t1p vcc 0 rppd w=1u l=20u
xt1n t1n vcc 0 rppd w=1u l=20u
xt2p t2p vcc 0 rppd w=1u l=20u
xt2n t2n vcc 0 rppd w=1u l=20u
xt3p t3p vcc 0 rppd w=1u l=20u
xt3n t3n vcc 0 rppd w=1u l=20u
xt4p t4p vcc 0 rppd w=1u l=20u
xt4n t4n vcc 0 rppd w=1u l=20u
xt5p t5p vcc 0 rppd w=1u l=20u
xt5n t5n vcc 0 rppd w=1u l=20u

* lane wire from the ctle to the slicers
xwp outp 0 cparasitic c=20f
xwn outn 0 cparasitic c=20f

* cursors per symbol: half the response to the -100 to +100 mV bit, in mV
.control
set num_threads=1
op
let tail_v = max(v(xdut.tp), v(xdut.tn))
let out_cm_v = (v(outp)+v(outn))/2
let input_cm_v = (v(acp)+v(acn))/2
print tail_v out_cm_v input_cm_v
set best_merit = -1e3
foreach k 0 1 2 3 4 5 6 7
  let bit0 = $k - 2*floor($k/2)
  let bit1 = floor($k/2) - 2*floor($k/4)
  let bit2 = floor($k/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  reset
  tran 1p 2.8n 0 1p
  let vd = v(outp)-v(outn)
  meas tran base_b$k find vd at=0.15n
  let y = 500*(vd - base_b$k)
  let main = vecmax(y)
  let tpk = vecmax((y ge main)*time)
  let tc = tpk - 300p
  meas tran pre3_mv_b$k find y at=$&tc
  let tc = tpk - 200p
  meas tran pre2_mv_b$k find y at=$&tc
  let tc = tpk - 100p
  meas tran pre1_mv_b$k find y at=$&tc
  let tc = tpk + 100p
  meas tran h1_mv_b$k find y at=$&tc
  let tc = tpk + 200p
  meas tran post2_mv_b$k find y at=$&tc
  let tc = tpk + 300p
  meas tran post3_mv_b$k find y at=$&tc
  let h1 = h1_mv_b$k
  let isi = abs(pre3_mv_b$k)+abs(pre2_mv_b$k)+abs(pre1_mv_b$k)+abs(post2_mv_b$k)+abs(post3_mv_b$k)
  let merit = main - isi
  let main_mv_b$k = main
  let peak_ns_b$k = tpk*1e9
  let isi_mv_b$k = isi
  let merit_mv_b$k = merit
  print main_mv_b$k peak_ns_b$k isi_mv_b$k merit_mv_b$k
  * keep the code with the largest main less residual isi, h1 left to the dfe
  if merit > $best_merit
    set best_merit = "$&merit"
    set best_code = $k
    set best_main = "$&main"
    set best_h1 = "$&h1"
  end
end
let boost = $best_code
let boost_main_mv = $best_main
let boost_h1_mv = $best_h1
let boost_merit_mv = $best_merit
print boost boost_main_mv boost_h1_mv boost_merit_mv
.endc
.end
