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
meas tran tck when ckd=0 rise=1
meas tran tq when qd=0 rise=1 td=250p
let clk_to_q_ps = (tq-tck)*1e12
meas tran qlow find v(qp) at=280p
meas tran qhigh find v(qp) at=680p
let swing_mv = (qhigh-qlow)*1e3
meas tran iavg avg i(vmeter) from=300p to=700p
let icc_ma = iavg*1e3
let vce_track_n = v(qn)-v(xdut.track)
let vce_track_p = v(qp)-v(xdut.track)
let vce_hold_n = v(qn)-v(xdut.hold)
let vce_hold_p = v(qp)-v(xdut.hold)
let vce_clock_p = v(xdut.track)-v(xdut.tail)
let vce_clock_n = v(xdut.hold)-v(xdut.tail)
meas tran track_n max vce_track_n
meas tran track_p max vce_track_p
meas tran hold_n max vce_hold_n
meas tran hold_p max vce_hold_p
meas tran clock_p max vce_clock_p
meas tran clock_n max vce_clock_n
compose vce_all values $&track_n $&track_p $&hold_n $&hold_p $&clock_p $&clock_n
let vce_max_v = vecmax(vce_all)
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
let qd = v(qp)-v(qn)
meas tran tckf when ckd=0 fall=3
meas tran tdf when dd=0 fall=1
meas tran qcheck find qd at=1060p
let setup_ps = (tckf-tdf)*1e12
if qcheck < 0
  print setup_ps
else
  echo "setup search: no captured lead in range, setup_ps not measured"
end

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
