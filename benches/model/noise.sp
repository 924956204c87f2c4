model input noise, ctle and slicer preamp from the terminated pins
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iiref 0 iref 100u
xbias iref vbn vcm vcas vcc vdd 0 bias
* bias block guesses: its diode stack stopped the operating point at cold and fast
.nodeset v(vbn)=0.57 v(vcas)={vcc-0.29} v(vcm)={vcc-0.56} v(xbias.bin)=0.58 v(xbias.cin)=0.31 v(xbias.cout)=0.31 v(xbias.pg)={vdd-0.57} v(xbias.drive)={vcc-0.69} v(xbias.q)=1.47 v(xbias.r)={vcc-0.29}
.nodeset v(xbias.top)=1.48 v(xbias.mid)=0.74 v(xbias.eb)=0.815 v(xbias.ec)=0.815 v(xbias.eg)=0.815 v(xbias.comp)={vcc}
vlo lo 0 0

* boost bits, cmos levels
.param b0=0 b1=0 b2=0
vb0 boost0 0 {b0*vdd}
vb1 boost1 0 {b1*vdd}
vb2 boost2 0 {b2*vdd}

* the channel's far end as 50 ohm a side, driven on one side only for the noise input
vsp sp 0 dc 0 ac 1
rsp sp rxp 50
rsn rxn 0 50
xpadp rxp vcc 0 rx_pad
xpadn rxn vcc 0 rx_pad
xterm rxp rxn 0 rx_term
xac rxp rxn acp acn vcm 0 ac_couple
xctle acp acn sinp sinn boost0 boost1 boost2 vcc vdd 0 vbn ctle
xwp sinp 0 cparasitic c=20f
xwn sinn 0 cparasitic c=20f

* slicer under test and four more as ctle load, clocks static with the master tracking
vckp ckp 0 {vcc-1.15}
vckn ckn 0 {vcc-0.85}
xs sinp sinn ckp ckn qp qn trimp trimn vcc 0 vbn vcas slicer
xs2 sinp sinn ckp ckn q2p q2n t2p t2n vcc 0 vbn vcas slicer
xs3 sinp sinn ckn ckp q3p q3n t3p t3n vcc 0 vbn vcas slicer
xs4 sinp sinn ckn ckp q4p q4n t4p t4n vcc 0 vbn vcas slicer
xs5 sinp sinn ckp ckn q5p q5n t5p t5n vcc 0 vbn vcas slicer
xd1 trimp trimn lo lo lo lo lo lo lo vcc vdd 0 vbn slicer_dac
xd2 t2p t2n lo lo lo lo lo lo lo vcc vdd 0 vbn slicer_dac
xd3 t3p t3n lo lo lo lo lo lo lo vcc vdd 0 vbn slicer_dac
xd4 t4p t4n lo lo lo lo lo lo lo vcc vdd 0 vbn slicer_dac
xd5 t5p t5n lo lo lo lo lo lo lo vcc vdd 0 vbn slicer_dac
vsel selp 0 {vcc-0.85}
vseln seln 0 {vcc-1.15}
xmux qp qn q2p q2n selp seln ckn ckp mp mn lp ln vcc 0 vbn dfe_mux

.nodeset v(qp)={vcc} v(qn)={vcc-0.3} v(q2p)={vcc} v(q2n)={vcc-0.3} v(q5p)={vcc} v(q5n)={vcc-0.3}
.nodeset v(xs3.mp)={vcc} v(xs3.mn)={vcc-0.25} v(xs4.mp)={vcc} v(xs4.mn)={vcc-0.25}

* preamp output noise, and the preamp gain from the slicer input to refer it there
.control
set num_threads=1
ac dec 20 10meg 30g
let preamp = mag((v(trimp)-v(trimn))/(v(sinp)-v(sinn)))
meas ac preamp_gain find preamp at=1g
echo "preamp_gain = $&preamp_gain"
noise v(trimp,trimn) vsp dec 20 10meg 30g
setplot noise2
let t = onoise_total
echo "preamp_noise_v = $&t"
.endc
.end
