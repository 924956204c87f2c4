slicer with its trim dac, threshold, sensitivity and clock to output
.param vckcm = {vcc-1.0}

* supplies, the slicer and dac alone on vccd
vccd vccd 0 {vcc}
vccb vccb 0 {vcc}
vddd vdd 0 {vdd}

* bias stand-ins: vcas, and 50 uA into one diode-connected tail unit
vcasd vcas 0 {vcc-0.3}
ibn vccb vbn 50u
xbn vbn vbn 0 0 sg13_lv_nmos w=4u l=1u

* data common mode from a ctle follower replica, vcc - 0.2 V - vbe
vfb fb 0 {vcc-0.2}
xqf vccb fb fe 0 npn13G2 Nx=1
ife fe 0 2m

* differential data: dc threshold, overdrive on the sampled bits, opposite neighbours,
* 100 ps bits, sampled bits centred on the rising clock crossings
vthr thr 0 0
vovr ovr 0 0
vamp amp 0 0
vpat1 pat1 0 pwl(0 0 10p 0 47.5p 1 110p 1 147.5p 0 210p 0 247.5p -1 310p -1 347.5p 0 400p 0) r=0
vpat2 pat2 0 pwl(0 -1 10p -1 47.5p 0 110p 0 147.5p 1 210p 1 247.5p 0 310p 0 347.5p -1 400p -1) r=0
bvd vd 0 v = v(thr) + v(ovr)*v(pat1) + v(amp)*v(pat2)
ecm dcm 0 fe 0 1
edp sp dcm vd 0 0.5
edn sn dcm vd 0 -0.5
rsp sp inp 25
rsn sn inn 25

* 5 GHz clock at K level, 30 ps 10-90 edges, rising crossings at 78.75 ps + k 200 ps
vckp ckpi 0 pulse({vckcm-0.15} {vckcm+0.15} 60p 37.5p 37.5p 62.5p 200p)
vckn ckni 0 pulse({vckcm+0.15} {vckcm-0.15} 60p 37.5p 37.5p 62.5p 200p)
rckp ckpi ckp 50
rckn ckni ckn 50

xs inp inn ckp ckn outp outn trimp trimn vccd 0 vbn vcas slicer
xd trimp trimn c0 c1 c2 c3 c4 c5 c6 vccd vdd 0 vbn slicer_dac
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0

* load: dfe_mux input pair copy with its select on
xlq1 lc1 outp lt 0 npn13G2 Nx=1
xlq2 lc2 outn lt 0 npn13G2 Nx=1
xlq3 lt lsel ltail 0 npn13G2 Nx=1
xlm ltail vbn 0 0 sg13_lv_nmos w=4u l=1u m=12
rl1 vccb lc1 500
rl2 vccb lc2 500
vsel lsel 0 {vcc-0.85}
xlw1 outp 0 cparasitic c=10f
xlw2 outn 0 cparasitic c=10f

.control
set num_threads=1
let t = @vddd[dc]
set vddv = "$&t"

* thresholds: one transient, each bisection step 400 ps with the decision read at 380 ps mod 400 ps
set codes = ( 0 10 -10 63 -63 )
set names = ( vth_code0_mv vth_p10_mv vth_m10_mv vth_p63_mv vth_m63_mv )
set vths = ( )
set tnow = 0.78
stop when time = 0.78n
tran 1p 60n
foreach code $codes
  let mag = abs($code)
  foreach bit 0 1 2 3 4 5
    let bv = $vddv*(floor(mag/2^$bit) - 2*floor(mag/2^($bit+1)))
    alter vc$bit dc = $&bv
  end
  if $code < 0
    alter vc6 dc = $vddv
  else
    alter vc6 dc = 0
  end
  let t = $tnow + 0.4
  set tnow = "$&t"
  delete all
  let ts = $tnow*1e-9
  stop when time ge $&ts
  resume
  set lo = -0.16
  set hi = 0.16
  repeat 13
    let mid = ($lo+$hi)/2
    set mid = "$&mid"
    alter vthr dc = $mid
    let t = $tnow + 0.4
    set tnow = "$&t"
    delete all
    let ts = $tnow*1e-9
    stop when time ge $&ts
    resume
    let dd = v(outp)-v(outn)
    let last = dd[length(dd)-1]
    if last > 0
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let t = 500*($lo+$hi)
  set vths = ( $vths "$&t" )
end
set k = 1
foreach n $names
  echo "$n = $vths[$k]"
  let t = $k + 1
  set k = "$&t"
end
let step = ($vths[4]-$vths[5])/126
echo "dac_step_mv = $&step"

* pattern segments of 2 ns at code +10 around its threshold, sampled edges at tnow + 98.75 ps + i 200 ps
alter vc0 dc = 0
alter vc1 dc = $vddv
alter vc2 dc = 0
alter vc3 dc = $vddv
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
let t = $vths[2]/1000
alter vthr dc = $&t
alter vamp dc = 0.15
let t = $tnow + 0.4
set tnow = "$&t"
delete all
let ts = $tnow*1e-9
stop when time ge $&ts
resume

* sensitivity: smallest overdrive whose decisions reach 0.15 V by the end of the phase
set lo = 0
set hi = 0.04
set ovtry = 0.04
set sens = ( )
repeat 9
  alter vovr dc = $ovtry
  set t0 = $tnow
  let t = $tnow + 2
  set tnow = "$&t"
  delete all
  let ts = $tnow*1e-9
  stop when time ge $&ts
  resume
  let dd = v(outp)-v(outn)
  set ok = 1
  foreach i 2 3 4 5 6 7 8 9
    let tc = ($t0 + 0.19875 + 0.2*$i)*1e-9
    meas tran dck find dd at=$&tc
    let sg = 1 - 2*($i - 2*floor($i/2))
    if sg*dck < 0.15
      set ok = 0
    end
  end
  if $ovtry = 0.04
    set top = $ok
  else
    if $ok = 1
      set hi = $ovtry
    else
      set lo = $ovtry
    end
  end
  let t = ($lo+$hi)/2
  set ovtry = "$&t"
end
if $top = 1
  let t = 1000*$hi
  echo "sensitivity_mv = $&t"
else
  echo "sensitivity_mv = 1000"
end

* clock to output at the half-eye overdrive, and supply current at code +10
alter vovr dc = 0.035
set t0 = $tnow
let t = $tnow + 2
set tnow = "$&t"
delete all
let ts = $tnow*1e-9
stop when time ge $&ts
resume
let dd = v(outp)-v(outn)
let ckd = v(ckp)-v(ckn)
set tqmax = 0
set tqsum = 0
foreach i 2 3 4 5 6 7 8 9
  let tc = ($t0 + 0.05 + 0.2*$i)*1e-9
  meas tran tck when ckd=0 rise=1 td=$&tc
  meas tran tout when dd=0 cross=1 td=$&tck
  let tq = (tout - tck)*1e12
  if tq > $tqmax
    set tqmax = "$&tq"
  end
  let t = $tqsum + tq
  set tqsum = "$&t"
end
let t0s = $t0*1e-9
let t1s = $tnow*1e-9
meas tran iavg avg i(vccd) from=$&t0s to=$&t1s
let t = -1000*iavg
echo "icc_ma = $&t"
echo "clk_to_q_ps = $tqmax"
let t = $tqsum/8
echo "clk_to_q_mean_ps = $&t"

* stress for the ratings: code +63 with the input swinging 150 mV to either side
alter vc0 dc = $vddv
alter vc1 dc = $vddv
alter vc2 dc = $vddv
alter vc3 dc = $vddv
alter vc4 dc = $vddv
alter vc5 dc = $vddv
alter vthr dc = 0
alter vovr dc = 0.15
let t = $tnow + 2
set tnow = "$&t"
delete all
let ts = $tnow*1e-9
stop when time ge $&ts
resume

* npn collector to emitter, and the highest sg13_lv node (bulks at vss)
set cl = ( xs.c1 xs.c2 trimn trimp xs.mn xs.mp xs.mn xs.mp xs.mt xs.mh outn outp outn outp xs.st xs.sh trimp trimn )
set el = ( xs.e1 xs.e2 xs.c1 xs.c2 xs.mt xs.mt xs.mh xs.mh xs.mtail xs.mtail xs.st xs.st xs.sh xs.sh xs.stail xs.stail xd.ep xd.en )
set ll = ( xs.e1 xs.e2 xs.mtail xs.stail xd.ep xd.en xd.x xd.d5 vdd )
set vcemax = 0
set k = 1
foreach c $cl
  set e = $el[$k]
  let t = vecmax(v($c)-v($e))
  if t > $vcemax
    set vcemax = "$&t"
  end
  let t = $k + 1
  set k = "$&t"
end
set lvmax = 0
foreach n $ll
  let t = vecmax(v($n))
  if t > $lvmax
    set lvmax = "$&t"
  end
end
echo "npn_vce_max_v = $vcemax"
echo "lv_node_max_v = $lvmax"
.endc
.end
