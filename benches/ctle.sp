ctle ac

* supplies, the ctle on its own vcc source for icc
vvcc vcc 0 {vcc}
vvccd vccd 0 {vcc}
vvdd vdd 0 {vdd}
vvcas vcas 0 {vcc-0.3}

* bias stand-in, one unit at 50 uA
ibias vdd vbn 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=4u l=1u

* data at vcm through 50 ohm a side
vinp sp 0 dc {vcc-0.6} ac 0.5
vinn sn 0 dc {vcc-0.6} ac 0.5 180
rsp sp inp 50
rsn sn inn 50

* boost bits, cmos levels
.param b0=0 b1=0 b2=0
vb0 boost0 0 {b0*vdd}
vb1 boost1 0 {b1*vdd}
vb2 boost2 0 {b2*vdd}

xdut inp inn outp outn boost0 boost1 boost2 vccd vdd 0 vbn ctle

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

.control
set num_threads=1
op
let icc_ma = -1000*i(vvccd)
let out_cm_v = (v(outp)+v(outn))/2
let vce = vector(4)
let vce[0] = v(xdut.cn)-v(xdut.ep)
let vce[1] = v(xdut.cp)-v(xdut.en)
let vce[2] = v(vccd)-v(outn)
let vce[3] = v(vccd)-v(outp)
let hbt_vce_max_v = vecmax(vce)
let tail_v = max(v(xdut.tp), v(xdut.tn))
* largest sg13_lv voltage, every switch gate at 0
let lv = vector(9)
let lv[0] = v(xdut.tp)
let lv[1] = v(xdut.tn)
let lv[2] = v(xdut.s1a)
let lv[3] = v(xdut.s1b)
let lv[4] = v(xdut.s2a)
let lv[5] = v(xdut.s3a)
let lv[6] = v(xdut.s3b)
let lv[7] = v(vdd)
let lv[8] = v(xdut.s2b)
let lv_vmax_v = vecmax(lv)
let input_bias_ua = -1e6*i(vinp)
print icc_ma out_cm_v hbt_vce_max_v tail_v lv_vmax_v input_bias_ua
foreach k 0 1 2 3 4 5 6 7
  let bit0 = $k - 2*floor($k/2)
  let bit1 = floor($k/2) - 2*floor($k/4)
  let bit2 = floor($k/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  reset
  ac dec 50 10meg 20g
  let gdb = db(v(outp)-v(outn))
  meas ac dc_gain_db_b$k find gdb at=10meg
  meas ac gain_5g_db_b$k find gdb at=5g
  let peaking_db_b$k = gain_5g_db_b$k - dc_gain_db_b$k
  let peak_ghz_b$k = vecmax((gdb ge vecmax(gdb))*real(frequency))/1e9
  print peaking_db_b$k peak_ghz_b$k
end
.endc
.end
