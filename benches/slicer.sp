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

* differential data: dc threshold, overdrive on the sampled bits, neighbours
vthr thr 0 0
vovr ovr 0 0
vamp amp 0 0
vpat1 pat1 0 pwl(0p 0 210p 0 247.5p -1 310p -1 347.5p 0 410p 0 447.5p 1 510p 1 547.5p 0 610p 0 647.5p -1
+ 710p -1 747.5p 0 810p 0 847.5p 1 910p 1 947.5p 0 1010p 0 1047.5p -1 1110p -1 1147.5p 0 1210p 0 1247.5p 1
+ 1310p 1 1347.5p 0 1410p 0 1447.5p -1 1510p -1 1547.5p 0 1610p 0 1647.5p 1 1710p 1 1747.5p 0 1810p 0
+ 1847.5p -1 1910p -1 1947.5p 0)
vpat2 pat2 0 pwl(0p 0 310p 0 347.5p -1 410p -1 447.5p 0 510p 0 547.5p 1 610p 1 647.5p 0 710p 0 747.5p -1
+ 810p -1 847.5p 0 910p 0 947.5p 1 1010p 1 1047.5p 0 1110p 0 1147.5p -1 1210p -1 1247.5p 0 1310p 0
+ 1347.5p 1 1410p 1 1447.5p 0 1510p 0 1547.5p -1 1610p -1 1647.5p 0 1710p 0 1747.5p 1 1810p 1 1847.5p 0
+ 1910p 0 1947.5p -1)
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
op
let t = v(vdd)
set vddv = "$&t"
set vcemax = 0
set lvmax = 0
* npn collector and emitter nets
set cl = ( xs.c1 xs.c2 trimn trimp xs.mn xs.mp xs.mn xs.mp xs.mt xs.mh outn outp outn outp xs.st xs.sh trimp trimn )
set el = ( xs.e1 xs.e2 xs.c1 xs.c2 xs.mt xs.mt xs.mh xs.mh xs.mtail xs.mtail xs.st xs.st xs.sh xs.sh xs.stail xs.stail xd.ep xd.en )
* highest sg13_lv drain or source nets, bulk at vss
set ll = ( xs.e1 xs.e2 xs.mtail xs.stail xd.ep xd.en xd.x xd.d5 vdd )

set codes = ( 0 10 -10 63 -63 )
set names = ( vth_code0_mv vth_p10_mv vth_m10_mv vth_p63_mv vth_m63_mv )
set vths = ( )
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
  set lo = -0.16
  set hi = 0.16
  repeat 13
    let mid = ($lo+$hi)/2
    set mid = "$&mid"
    alter vthr dc = $mid
    tran 1p 0.85n
    let dd = v(outp)-v(outn)
    let last = dd[length(dd)-1]
    if last > 0
      set hi = $mid
    else
      set lo = $mid
    end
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
    foreach n $ll
      let t = vecmax(v($n))
      if t > $lvmax
        set lvmax = "$&t"
      end
    end
    destroy all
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
echo "npn_vce_max_v = $vcemax"
echo "lv_node_max_v = $lvmax"
.endc
.end
