dfe_mux at 5 GHz, loaded by a latch and the other phase's select pair
.param tr=37.5p
.param width=100p

vcc vcc 0 {vcc}
vmeter vcc vcc_dut 0
ibias 0 vbn 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=4u l=1u
vhigh dhigh 0 {vcc}
vlow dlow 0 {vcc-0.3}

* sequence: a rises 150p, clock rises 200p, sel to b at 430p, back at 550p, a falls 630p
vap sap 0 pwl(0 {vcc-0.3} {150p-tr/2} {vcc-0.3} {150p+tr/2} {vcc} {630p-tr/2} {vcc} {630p+tr/2} {vcc-0.3})
van san 0 pwl(0 {vcc} {150p-tr/2} {vcc} {150p+tr/2} {vcc-0.3} {630p-tr/2} {vcc-0.3} {630p+tr/2} {vcc})
rap sap ap 50
ran san an 50
vsp ssp 0 pwl(0 {vcc} {430p-tr/2} {vcc} {430p+tr/2} {vcc-0.3} {550p-tr/2} {vcc-0.3} {550p+tr/2} {vcc})
vsn ssn 0 pwl(0 {vcc-0.3} {430p-tr/2} {vcc-0.3} {430p+tr/2} {vcc} {550p-tr/2} {vcc} {550p+tr/2} {vcc-0.3})
rsp ssp bselp 50
rsn ssn bseln 50
xfsp vcc bselp selp 0 npn13G2 Nx=1
xfsn vcc bseln seln 0 npn13G2 Nx=1
rfsp selp 0 6k
rfsn seln 0 6k
vckp sckp 0 pulse({vcc} {vcc-0.3} {100p-tr/2} {tr} {tr} {100p-tr} 200p)
vckn sckn 0 pulse({vcc-0.3} {vcc} {100p-tr/2} {tr} {tr} {100p-tr} 200p)
rckp sckp bckp 50
rckn sckn bckn 50
xfcp vcc bckp ckp 0 npn13G2 Nx=2
xfcn vcc bckn ckn 0 npn13G2 Nx=2
rfcp ckp 0 2.5k
rfcn ckn 0 2.5k

xdut ap an dlow dhigh selp seln ckp ckn qp qn lp ln vcc_dut 0 vbn dfe_mux
xdeser qp qn ckn ckp dqp dqn vcc 0 vbn cml_latch
xother dhigh dlow dlow dhigh lp ln ckn ckp oqp oqn olp oln vcc 0 vbn dfe_mux

* loop: slicer stand-in latches launch a on the rising edge at 200p, the mux latch closes width later
vlap slap 0 pwl(0 {vcc-0.3} {150p-tr/2} {vcc-0.3} {150p+tr/2} {vcc})
vlan slan 0 pwl(0 {vcc} {150p-tr/2} {vcc} {150p+tr/2} {vcc-0.3})
rlap slap lap 50
rlan slan lan 50
vlsp slsp 0 pwl(0 {vcc-0.3} {150p-tr/2} {vcc-0.3} {150p+tr/2} {vcc})
vlsn slsn 0 pwl(0 {vcc} {150p-tr/2} {vcc} {150p+tr/2} {vcc-0.3})
rlsp slsp blselp 50
rlsn slsn blseln 50
xflsp vcc blselp lselp 0 npn13G2 Nx=1
xflsn vcc blseln lseln 0 npn13G2 Nx=1
rflsp lselp 0 6k
rflsn lseln 0 6k
vlckp slckp 0 pwl(0 {vcc} {100p-tr/2} {vcc} {100p+tr/2} {vcc-0.3} {200p-tr/2} {vcc-0.3} {200p+tr/2} {vcc} {200p+width-tr/2} {vcc} {200p+width+tr/2} {vcc-0.3})
vlckn slckn 0 pwl(0 {vcc-0.3} {100p-tr/2} {vcc-0.3} {100p+tr/2} {vcc} {200p-tr/2} {vcc} {200p+tr/2} {vcc-0.3} {200p+width-tr/2} {vcc-0.3} {200p+width+tr/2} {vcc})
rlckp slckp blckp 50
rlckn slckn blckn 50
xflcp vcc blckp lckp 0 npn13G2 Nx=2
xflcn vcc blckn lckn 0 npn13G2 Nx=2
rflcp lckp 0 2.5k
rflcn lckn 0 2.5k
xsa lap lan lckp lckn sap2 san2 vcc 0 vbn cml_latch
xsb dlow dhigh lckp lckn sbp2 sbn2 vcc 0 vbn cml_latch
xloop sap2 san2 sbp2 sbn2 lselp lseln lckp lckn lqp lqn llp lln vcc 0 vbn dfe_mux
xldeser lqp lqn lckn lckp ldqp ldqn vcc 0 vbn cml_latch
xlother dhigh dlow dlow dhigh llp lln lckn lckp loqp loqn lolp loln vcc 0 vbn dfe_mux

.control
set num_threads=1
tran 0.5p 750p
let ckd = v(ckp)-v(ckn)
let qd = v(qp)-v(qn)
let seld = v(selp)-v(seln)
let ad = v(ap)-v(an)
meas tran tck when ckd=0 rise=1
meas tran tq when qd=0 rise=1
let clk_to_q_ps = (tq-tck)*1e12
meas tran tsel when seld=0 fall=1
meas tran tqs when qd=0 fall=1
let sel_to_q_ps = (tqs-tsel)*1e12
meas tran ta when ad=0 fall=1 td=600p
meas tran tqa when qd=0 fall=1 td=600p
let a_to_q_ps = (tqa-ta)*1e12
meas tran qhigh find v(qp) at=370p
meas tran qlow find v(qp) at=540p
let swing_mv = (qhigh-qlow)*1e3
meas tran lhigh find v(lp) at=370p
meas tran llow find v(lp) at=540p
let l_swing_mv = (lhigh-llow)*1e3
meas tran iavg avg i(vmeter) from=200p to=600p
let icc_ma = iavg*1e3
meas tran tail_sel_min min v(xdut.tm) from=50p
meas tran tail_latch_min min v(xdut.tl) from=50p
meas tran tail_max max v(xdut.tm)
meas tran tail_latch_max max v(xdut.tl)
meas tran sink_max max v(xdut.sp)
meas tran sink_min min v(xdut.sp) from=50p
let vce_a = v(xdut.mn)-v(xdut.ea)
let vce_b = v(xdut.mp)-v(xdut.eb)
let vce_sel = v(xdut.ea)-v(xdut.tm)
let vce_ck = v(xdut.hold)-v(xdut.tl)
let vce_ef = v(vcc)-v(lp)
meas tran vce_a_max max vce_a
meas tran vce_b_max max vce_b
meas tran vce_sel_max max vce_sel
meas tran vce_ck_max max vce_ck
meas tran vce_ef_max max vce_ef
print clk_to_q_ps sel_to_q_ps a_to_q_ps swing_mv l_swing_mv icc_ma

* loop: shortest clock-high width that still captures the launched bit
set lo = 10e-12
set hi = 120e-12
repeat 8
  let mid = ($lo + $hi)/2
  set mid = $&mid
  alterparam width = $mid
  reset
  tran 0.5p 500p
  meas tran qend find v(lqp) at=480p
  meas tran qendn find v(lqn) at=480p
  if qend > qendn
    set hi = $mid
  else
    set lo = $mid
  end
end
alterparam width = $hi
reset
tran 0.5p 500p
let lckd = v(lckp)-v(lckn)
meas tran tlr when lckd=0 rise=1
meas tran tlf when lckd=0 fall=2
meas tran qcheck find v(lqp) at=480p
meas tran qcheckn find v(lqn) at=480p
let loop_ps = (tlf-tlr)*1e12
if qcheck > qcheckn
  print loop_ps
else
  echo "loop search: no captured width in range, loop_ps not measured"
end
.endc
.end
