cml_latch at 2.5 GHz, loaded by a second latch
.param tr=37.5p
.param lead=30p
.param period=400p
.param units=7

vcc vcc 0 {vcc}
vmeter vcc vcc_dut 0
ibias 0 vbn 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=4u l=1u

* data at D level through 50 ohm, rises at 200p, falls at 900p-lead
vdp sdp 0 pwl(0 {vcc-0.3} {200p-tr/2} {vcc-0.3} {200p+tr/2} {vcc} {900p-lead-tr/2} {vcc} {900p-lead+tr/2} {vcc-0.3})
vdn sdn 0 pwl(0 {vcc} {200p-tr/2} {vcc} {200p+tr/2} {vcc-0.3} {900p-lead-tr/2} {vcc-0.3} {900p-lead+tr/2} {vcc})
rdp sdp dp 50
rdn sdn dn 50

* clock at D level through 50 ohm, then emitter followers to K level
vckp sckp 0 pulse({vcc} {vcc-0.3} {100p-tr/2} {tr} {tr} {period/2-tr} {period})
vckn sckn 0 pulse({vcc-0.3} {vcc} {100p-tr/2} {tr} {tr} {period/2-tr} {period})
rckp sckp bckp 50
rckn sckn bckn 50
xfp vcc bckp ckp 0 npn13G2 Nx=2
xfn vcc bckn ckn 0 npn13G2 Nx=2
rfp ckp 0 2.5k
rfn ckn 0 2.5k

xdut dp dn ckp ckn qp qn vcc_dut 0 vbn cml_latch units={units}
xload qp qn ckn ckp lp ln vcc 0 vbn cml_latch units={units}

.control
set num_threads=1
tran 0.5p 1100p
let ckd = v(ckp)-v(ckn)
let qd = v(qp)-v(qn)
let dd = v(dp)-v(dn)
meas tran tck when ckd=0 rise=1
meas tran tq when qd=0 rise=1 td=250p
let clk_to_q_ps = (tq-tck)*1e12
meas tran qlow find v(qp) at=280p
meas tran qhigh find v(qp) at=680p
let swing_mv = (qhigh-qlow)*1e3
meas tran iavg avg i(vmeter) from=300p to=700p
let icc_ma = iavg*1e3
let vce1 = v(qn)-v(xdut.track)
let vce2 = v(qp)-v(xdut.track)
let vce3 = v(qn)-v(xdut.hold)
let vce4 = v(qp)-v(xdut.hold)
let vce5 = v(xdut.track)-v(xdut.tail)
let vce6 = v(xdut.hold)-v(xdut.tail)
meas tran m1 max vce1
meas tran m2 max vce2
meas tran m3 max vce3
meas tran m4 max vce4
meas tran m5 max vce5
meas tran m6 max vce6
let vce_max_v = m1
if m2 > vce_max_v
  let vce_max_v = m2
end
if m3 > vce_max_v
  let vce_max_v = m3
end
if m4 > vce_max_v
  let vce_max_v = m4
end
if m5 > vce_max_v
  let vce_max_v = m5
end
if m6 > vce_max_v
  let vce_max_v = m6
end
meas tran tail_max_v max v(xdut.tail)
meas tran tail_min_v min v(xdut.tail) from=50p
meas tran ck_high_v max v(ckp)
print clk_to_q_ps swing_mv icc_ma vce_max_v tail_max_v tail_min_v ck_high_v

* setup: binary search for the smallest captured lead
set lo = -20e-12
set hi = 80e-12
repeat 9
  let mid = ($lo + $hi)/2
  set mid = $&mid
  alterparam lead = $mid
  reset
  tran 0.5p 1100p
  let qd = v(qp)-v(qn)
  meas tran qend find qd at=1060p
  if qend < 0
    set hi = $mid
  else
    set lo = $mid
  end
end
alterparam lead = $hi
reset
tran 0.5p 1100p
let ckd = v(ckp)-v(ckn)
let dd = v(dp)-v(dn)
meas tran tckf when ckd=0 fall=3
meas tran tdf when dd=0 fall=1
let setup_ps = (tckf-tdf)*1e12

print setup_ps

* units=5 at 1.25 GHz: the clock rises at 500p, data is already high
alterparam units = 5
alterparam period = 800p
alterparam lead = 30p
reset
tran 0.5p 1100p
let ckd = v(ckp)-v(ckn)
let qd = v(qp)-v(qn)
meas tran tck5 when ckd=0 rise=1
meas tran tq5 when qd=0 rise=1 td=250p
let clk_to_q_ps_units5 = (tq5-tck5)*1e12
meas tran qlow5 find v(qp) at=480p
meas tran qhigh5 find v(qp) at=830p
let swing_mv_units5 = (qhigh5-qlow5)*1e3
meas tran iavg5 avg i(vmeter) from=100p to=900p
let icc_ma_units5 = iavg5*1e3
print clk_to_q_ps_units5 swing_mv_units5 icc_ma_units5
.endc
.end
