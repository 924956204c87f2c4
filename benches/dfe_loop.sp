dfe_loop: unrolled tap loop of two dfe_half wired as in the lane, searched on the offset between their mux clocks
.param tr=37.5p
.param dly=200p
.include $ROOT/circuits/cml_latch.sp
.include $ROOT/circuits/bias.sp

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
* vbn and vcas from the lane's own bias block, on vdd and vcc
iiref 0 iref 100u
xbias iref vbn vcm vcas vcc vdd 0 bias
* a start for the operating point, which otherwise needed source stepping at cold
.nodeset v(vbn)=0.52

* data common mode from a ctle follower replica, vcc - 0.2 V - vbe
vfb fb 0 {vcc-0.2}
xqf vcc fb fe 0 npn13G2 Nx=1
rfe fe 0 700

* a's data, 150 mV below zero, then above from 450p, so a's slicers decide a one at 600p
vda da 0 pwl(0 -0.15 {450p-tr/2} -0.15 {450p+tr/2} 0.15)
eap sap fe da 0 0.5
ean san fe da 0 -0.5
rap sap ainp 25
ran san ainn 25
* b's data at zero
rbp fe binp 25
rbn fe binn 25

* slicer clock, 5 GHz, ckp falling at 100p + k 200p and rising at 200p + k 200p
vckp sckp 0 pulse({vcc} {vcc-0.3} {100p-tr/2} {tr} {tr} {100p-tr} 200p)
vckn sckn 0 pulse({vcc-0.3} {vcc} {100p-tr/2} {tr} {tr} {100p-tr} 200p)
rckp sckp bckp 50
rckn sckn bckn 50
xfckp vcc bckp ckp 0 npn13G2 Nx=2
xfckn vcc bckn ckn 0 npn13G2 Nx=2
rfckp ckp 0 2.5k
rfckn ckn 0 2.5k

* a's mux clock: open to 400p, holding a zero, opening again at 700p with a one at its input
vakp sakp 0 pwl(0 {vcc} {400p-tr/2} {vcc} {400p+tr/2} {vcc-0.3} {700p-tr/2} {vcc-0.3} {700p+tr/2} {vcc})
vakn sakn 0 pwl(0 {vcc-0.3} {400p-tr/2} {vcc-0.3} {400p+tr/2} {vcc} {700p-tr/2} {vcc} {700p+tr/2} {vcc-0.3})
rakp sakp bakp 50
rakn sakn bakn 50
xfakp vcc bakp akp 0 npn13G2 Nx=2
xfakn vcc bakn akn 0 npn13G2 Nx=2
rfakp akp 0 2.5k
rfakn akn 0 2.5k

* b's mux clock: open from the start, closing dly after a's opening edge
vbkp sbkp 0 pwl(0 {vcc} {700p+dly-tr/2} {vcc} {700p+dly+tr/2} {vcc-0.3})
vbkn sbkn 0 pwl(0 {vcc-0.3} {700p+dly-tr/2} {vcc-0.3} {700p+dly+tr/2} {vcc})
rbkp sbkp bbkp 50
rbkn sbkn bbkn 50
xfbkp vcc bbkp bkp 0 npn13G2 Nx=2
xfbkn vcc bbkn bkn 0 npn13G2 Nx=2
rfbkp bkp 0 2.5k
rfbkn bkn 0 2.5k

* b's slicers held apart, +h1 at one and -h1 at zero, so b's q follows a's decision
ibpn b_pn 0 200u
ibmp b_mp 0 200u

* the pair as in the lane, each select from the other's l, b on the opposite slicer phase
xa ainp ainn ckp ckn akp akn blp bln aqp aqn alp aln a_pp a_pn a_mp a_mn vcc 0 vbn vcas dfe_half
xb binp binn ckn ckp bkp bkn alp aln bqp bqn blp bln b_pp b_pn b_mp b_mn vcc 0 vbn vcas dfe_half

* lane loads: the even line's first deser latch and the route on q, the route on l
xaload aqp aqn akp akn adp adn vcc 0 vbn cml_latch units=14
xbload bqp bqn bkp bkn bdp bdn vcc 0 vbn cml_latch units=14
xwaqp aqp 0 cparasitic c=10f
xwaqn aqn 0 cparasitic c=10f
xwbqp bqp 0 cparasitic c=10f
xwbqn bqn 0 cparasitic c=10f
xwalp alp 0 cparasitic c=8f
xwaln aln 0 cparasitic c=8f
xwblp blp 0 cparasitic c=8f
xwbln bln 0 cparasitic c=8f

.control
set num_threads=1

* each run leaves b's state at the end in caught, 1 if b's q is at one
set lo = 0
set hi = 200e-12
alterparam dly = $lo
reset
tran 0.5p 1.1n
meas tran qend find v(bqp) at=1.09n
meas tran qendn find v(bqn) at=1.09n
let t = qend gt qendn
set lo_caught = "$&t"
alterparam dly = $hi
reset
tran 0.5p 1.1n
meas tran qend find v(bqp) at=1.09n
meas tran qendn find v(bqn) at=1.09n
let t = qend gt qendn
set hi_caught = "$&t"
set ok = 1
if $lo_caught = 1
  echo "dfe_loop search: b captured at the lower end of the offset range, loop_ps not measured"
  set ok = 0
end
if $hi_caught = 0
  echo "dfe_loop search: b missed at the upper end of the offset range, loop_ps not measured"
  set ok = 0
end

* bisection, 200 ps in 9 steps to 0.4 ps
if $ok = 1
  repeat 9
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alterparam dly = $mid
    reset
    tran 0.5p 1.1n
    meas tran qend find v(bqp) at=1.09n
    meas tran qendn find v(bqn) at=1.09n
    if qend > qendn
      set hi = $mid
    else
      set lo = $mid
    end
  end
end

* the captured end of the search, with its start and end states checked
if $ok = 1
  alterparam dly = $hi
  reset
  tran 0.5p 1.1n
  meas tran aq0 find v(aqp) at=690p
  meas tran aq0n find v(aqn) at=690p
  meas tran bq0 find v(bqp) at=690p
  meas tran bq0n find v(bqn) at=690p
  meas tran aq1 find v(aqp) at=1.09n
  meas tran aq1n find v(aqn) at=1.09n
  meas tran bq1 find v(bqp) at=1.09n
  meas tran bq1n find v(bqn) at=1.09n
  if aq0 > aq0n
    echo "dfe_loop search: a's q was not at zero before its opening edge, loop_ps not measured"
    set ok = 0
  end
  if bq0 > bq0n
    echo "dfe_loop search: b's q was not at zero before a's opening edge, loop_ps not measured"
    set ok = 0
  end
  if aq1 < aq1n
    echo "dfe_loop search: a's q did not turn to one, loop_ps not measured"
    set ok = 0
  end
  if bq1 < bq1n
    echo "dfe_loop search: b missed at the end of the search, loop_ps not measured"
    set ok = 0
  end
end

* loop from a's opening crossing to b's closing crossing, its parts at the ports and b's select stage
if $ok = 1
  let akd = v(akp)-v(akn)
  let bkd = v(bkp)-v(bkn)
  let ald = v(alp)-v(aln)
  let bmd = v(xb.xmux.mp)-v(xb.xmux.mn)
  meas tran tak when akd=0 rise=1 td=600p
  meas tran tbk when bkd=0 fall=1 td=600p
  meas tran tal when ald=0 rise=1 td=600p
  meas tran tbm when bmd=0 rise=1 td=600p
  let loop_ps = (tbk-tak)*1e12
  let clk_to_l_ps = (tal-tak)*1e12
  let sel_to_m_ps = (tbm-tal)*1e12
  let t = ($hi - $lo)*1e12
  echo "search_step_ps = $&t"
  print clk_to_l_ps sel_to_m_ps loop_ps
end
.endc
.end
