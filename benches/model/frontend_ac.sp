model front end ac, victim and neighbour paths through channel, pins, ac coupling and ctle
.include $ROOT/channel/channel.sp

vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vlo lo 0 0

* boost bits, cmos levels
.param b0=0 b1=0 b2=0
vb0 boost0 0 {b0*vdd}
vb1 boost1 0 {b1*vdd}
vb2 boost2 0 {b2*vdd}

* slicer clocks static, master tracking
vckp ckp 0 {vcc-1.15}
vckn ckn 0 {vcc-0.85}

* victim copy: victim driven, 1 V open circuit differential behind 2 x 50 ohm, neighbour quiet
vvsp vsp 0 dc 0 ac 0.5
vvsn vsn 0 dc 0 ac 0.5 180
rvsp vsp v_vp_in 50
rvsn vsn v_vn_in 50
rvap v_ap_in 0 50
rvan v_an_in 0 50
xvch v_vp_in v_vn_in v_ap_in v_an_in v_rxp v_rxn v_ap_out v_an_out 0 channel length={channel_length}
rvapo v_ap_out 0 50
rvano v_an_out 0 50
iviref 0 v_iref 100u
xvbias v_iref v_vbn v_vcm v_vcas vcc vdd 0 bias
* bias block guesses: its diode stack stopped the operating point at cold and fast
.nodeset v(v_vbn)=0.57 v(v_vcas)={vcc-0.29} v(v_vcm)={vcc-0.56} v(xvbias.bin)=0.58 v(xvbias.cin)=0.31 v(xvbias.cout)=0.31 v(xvbias.pg)={vdd-0.57} v(xvbias.drive)={vcc-0.69} v(xvbias.q)=1.47 v(xvbias.r)={vcc-0.29}
.nodeset v(xvbias.top)=1.48 v(xvbias.mid)=0.74 v(xvbias.eb)=0.815 v(xvbias.ec)=0.815 v(xvbias.eg)=0.815 v(xvbias.comp)={vcc}
xvpadp v_rxp vcc 0 rx_pad
xvpadn v_rxn vcc 0 rx_pad
xvterm v_rxp v_rxn 0 rx_term
xvac v_rxp v_rxn v_acp v_acn v_vcm 0 ac_couple
xvctle v_acp v_acn v_sinp v_sinn boost0 boost1 boost2 vcc vdd 0 v_vbn ctle
xvwp v_sinp 0 cparasitic c=20f
xvwn v_sinn 0 cparasitic c=20f
xvs1 v_sinp v_sinn ckp ckn v_q1p v_q1n v_t1p v_t1n vcc 0 v_vbn v_vcas slicer
xvs2 v_sinp v_sinn ckp ckn v_q2p v_q2n v_t2p v_t2n vcc 0 v_vbn v_vcas slicer
xvs3 v_sinp v_sinn ckn ckp v_q3p v_q3n v_t3p v_t3n vcc 0 v_vbn v_vcas slicer
xvs4 v_sinp v_sinn ckn ckp v_q4p v_q4n v_t4p v_t4n vcc 0 v_vbn v_vcas slicer
xvs5 v_sinp v_sinn ckp ckn v_q5p v_q5n v_t5p v_t5n vcc 0 v_vbn v_vcas slicer
xvd1 v_t1p v_t1n lo lo lo lo lo lo lo vcc vdd 0 v_vbn slicer_dac
xvd2 v_t2p v_t2n lo lo lo lo lo lo lo vcc vdd 0 v_vbn slicer_dac
xvd3 v_t3p v_t3n lo lo lo lo lo lo lo vcc vdd 0 v_vbn slicer_dac
xvd4 v_t4p v_t4n lo lo lo lo lo lo lo vcc vdd 0 v_vbn slicer_dac
xvd5 v_t5p v_t5n lo lo lo lo lo lo lo vcc vdd 0 v_vbn slicer_dac

* neighbour copy: neighbour driven the same way, victim quiet
vasp asp 0 dc 0 ac 0.5
vasn asn 0 dc 0 ac 0.5 180
rasp asp a_ap_in 50
rasn asn a_an_in 50
ravp a_vp_in 0 50
ravn a_vn_in 0 50
xach a_vp_in a_vn_in a_ap_in a_an_in a_rxp a_rxn a_ap_out a_an_out 0 channel length={channel_length}
raapo a_ap_out 0 50
raano a_an_out 0 50
iairef 0 a_iref 100u
xabias a_iref a_vbn a_vcm a_vcas vcc vdd 0 bias
* bias block guesses: its diode stack stopped the operating point at cold and fast
.nodeset v(a_vbn)=0.57 v(a_vcas)={vcc-0.29} v(a_vcm)={vcc-0.56} v(xabias.bin)=0.58 v(xabias.cin)=0.31 v(xabias.cout)=0.31 v(xabias.pg)={vdd-0.57} v(xabias.drive)={vcc-0.69} v(xabias.q)=1.47 v(xabias.r)={vcc-0.29}
.nodeset v(xabias.top)=1.48 v(xabias.mid)=0.74 v(xabias.eb)=0.815 v(xabias.ec)=0.815 v(xabias.eg)=0.815 v(xabias.comp)={vcc}
xapadp a_rxp vcc 0 rx_pad
xapadn a_rxn vcc 0 rx_pad
xaterm a_rxp a_rxn 0 rx_term
xaac a_rxp a_rxn a_acp a_acn a_vcm 0 ac_couple
xactle a_acp a_acn a_sinp a_sinn boost0 boost1 boost2 vcc vdd 0 a_vbn ctle
xawp a_sinp 0 cparasitic c=20f
xawn a_sinn 0 cparasitic c=20f
xas1 a_sinp a_sinn ckp ckn a_q1p a_q1n a_t1p a_t1n vcc 0 a_vbn a_vcas slicer
xas2 a_sinp a_sinn ckp ckn a_q2p a_q2n a_t2p a_t2n vcc 0 a_vbn a_vcas slicer
xas3 a_sinp a_sinn ckn ckp a_q3p a_q3n a_t3p a_t3n vcc 0 a_vbn a_vcas slicer
xas4 a_sinp a_sinn ckn ckp a_q4p a_q4n a_t4p a_t4n vcc 0 a_vbn a_vcas slicer
xas5 a_sinp a_sinn ckp ckn a_q5p a_q5n a_t5p a_t5n vcc 0 a_vbn a_vcas slicer
xad1 a_t1p a_t1n lo lo lo lo lo lo lo vcc vdd 0 a_vbn slicer_dac
xad2 a_t2p a_t2n lo lo lo lo lo lo lo vcc vdd 0 a_vbn slicer_dac
xad3 a_t3p a_t3n lo lo lo lo lo lo lo vcc vdd 0 a_vbn slicer_dac
xad4 a_t4p a_t4n lo lo lo lo lo lo lo vcc vdd 0 a_vbn slicer_dac
xad5 a_t5p a_t5n lo lo lo lo lo lo lo vcc vdd 0 a_vbn slicer_dac

* every holding latch starts on one side, since a balanced latch left gmin and source stepping
* without an operating point at fast; the reset in the loop applies them again for every code
.nodeset v(v_q1p)={vcc} v(v_q1n)={vcc-0.3} v(v_q2p)={vcc} v(v_q2n)={vcc-0.3} v(v_q5p)={vcc} v(v_q5n)={vcc-0.3}
.nodeset v(xvs3.mp)={vcc} v(xvs3.mn)={vcc-0.25} v(xvs4.mp)={vcc} v(xvs4.mn)={vcc-0.25}
.nodeset v(a_q1p)={vcc} v(a_q1n)={vcc-0.3} v(a_q2p)={vcc} v(a_q2n)={vcc-0.3} v(a_q5p)={vcc} v(a_q5n)={vcc-0.3}
.nodeset v(xas3.mp)={vcc} v(xas3.mn)={vcc-0.25} v(xas4.mp)={vcc} v(xas4.mn)={vcc-0.25}

* the harmonics of the 127-bit PRBS7 period (12.7 ns) up to 30 GHz, so the model's periodic
* responses need no interpolation; the 30 ps source edge leaves nothing above 30 GHz
.control
set num_threads=1
op
let t = (v(v_sinp)+v(v_sinn))/2
echo "slicer_input_cm_v = $&t"
let t = v(v_vcm)
echo "vcm_v = $&t"
foreach k 0 1 2 3 4 5 6 7
  let bit0 = $k - 2*floor($k/2)
  let bit1 = floor($k/2) - 2*floor($k/4)
  let bit2 = floor($k/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  reset
  ac lin 381 78.74015748031496meg 30g
  let pins = v(v_rxp)-v(v_rxn)
  let victim = v(v_acp)-v(v_acn)
  let neighbour = v(a_acp)-v(a_acn)
  let slicer_input = v(v_sinp)-v(v_sinn)
  wrdata frontend_b_$k pins victim neighbour slicer_input
  echo "written_boost = $k"
end
.endc
.end
