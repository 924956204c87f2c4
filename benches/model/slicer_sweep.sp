model slicer thresholds, slow triangles through the ctle at dac codes 0, +63 and -63
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iiref 0 iref 100u
xbias iref vbn vcm vcas vcc vdd 0 bias
* bias block guesses: its diode stack stopped the operating point at cold and fast
.nodeset v(vbn)=0.57 v(vcas)={vcc-0.29} v(vcm)={vcc-0.56} v(xbias.bin)=0.58 v(xbias.cin)=0.31 v(xbias.cout)=0.31 v(xbias.pg)={vdd-0.57} v(xbias.drive)={vcc-0.69} v(xbias.q)=1.47 v(xbias.r)={vcc-0.29}
.nodeset v(xbias.top)=1.48 v(xbias.mid)=0.74 v(xbias.eb)=0.815 v(xbias.ec)=0.815 v(xbias.eg)=0.815 v(xbias.comp)={vcc}

* ctle inputs around vcm, a triangle about each threshold, 4 ns a side after 1 ns of settling; a faster
* and wider triangle read 3 mV of offset at code 0 from the preamp's saturation recovery
vd vd 0 pwl(0 -0.015 1n -0.015 5n 0.015 9n -0.015 9.5n 0.035 10n 0.035 14n 0.1 18n 0.035
+ 18.5n -0.035 19n -0.035 23n -0.1 27n -0.035)
edp acp vcm vd 0 0.5
edn acn vcm vd 0 -0.5
vb0 boost0 0 0
vb1 boost1 0 0
vb2 boost2 0 0
xctle acp acn sinp sinn boost0 boost1 boost2 vcc vdd 0 vbn ctle
xwp sinp 0 cparasitic c=20f
xwn sinn 0 cparasitic c=20f

* slicer under test and four more as ctle load, clocks static with the master tracking
vckp ckp 0 {vcc-1.15}
vckn ckn 0 {vcc-0.85}
xs sinp sinn ckp ckn qp qn trimp trimn vcc 0 vbn vcas slicer
xd trimp trimn c0 c1 c2 c3 c4 c5 c6 vcc vdd 0 vbn slicer_dac
xs2 sinp sinn ckp ckn q2p q2n t2p t2n vcc 0 vbn vcas slicer
xs3 sinp sinn ckn ckp q3p q3n t3p t3n vcc 0 vbn vcas slicer
xs4 sinp sinn ckn ckp q4p q4n t4p t4n vcc 0 vbn vcas slicer
xs5 sinp sinn ckp ckn q5p q5n t5p t5n vcc 0 vbn vcas slicer
vlo lo 0 0
xd2 t2p t2n lo lo lo lo lo lo lo vcc vdd 0 vbn slicer_dac
xd3 t3p t3n lo lo lo lo lo lo lo vcc vdd 0 vbn slicer_dac
xd4 t4p t4n lo lo lo lo lo lo lo vcc vdd 0 vbn slicer_dac
xd5 t5p t5n lo lo lo lo lo lo lo vcc vdd 0 vbn slicer_dac

* codes: 0 until 9 ns, +63 until 18 ns, then -63
vc0 c0 0 pwl(0 0 9n 0 9.05n {vdd})
vc1 c1 0 pwl(0 0 9n 0 9.05n {vdd})
vc2 c2 0 pwl(0 0 9n 0 9.05n {vdd})
vc3 c3 0 pwl(0 0 9n 0 9.05n {vdd})
vc4 c4 0 pwl(0 0 9n 0 9.05n {vdd})
vc5 c5 0 pwl(0 0 9n 0 9.05n {vdd})
vc6 c6 0 pwl(0 0 18n 0 18.05n {vdd})

* slicer load, the dfe_mux with its select static
vsel selp 0 {vcc-0.85}
vseln seln 0 {vcc-1.15}
xmux qp qn q2p q2n selp seln ckn ckp mp mn lp ln vcc 0 vbn dfe_mux

* every holding latch starts on one side, since a balanced latch left gmin and source stepping
* without an operating point
.nodeset v(qp)={vcc} v(qn)={vcc-0.3} v(q2p)={vcc} v(q2n)={vcc-0.3} v(q5p)={vcc} v(q5n)={vcc-0.3}
.nodeset v(xs3.mp)={vcc} v(xs3.mn)={vcc-0.25} v(xs4.mp)={vcc} v(xs4.mn)={vcc-0.25}

.control
set num_threads=1
tran 1p 27n 0 2p
let slicer_input = v(sinp)-v(sinn)
let preamp = v(trimp)-v(trimn)
wrdata slicer_sweep slicer_input preamp
.endc
.end
