model clock path and slicers, clock delay to the slicer clock inputs, preamp delay and metastable band
.include $ROOT/channel/channel.sp
.param tr=37.5p
.param amp=0.05

vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iiref 0 iref 100u
xbias iref vbn vcm vcas vcc vdd 0 bias
* bias block guesses: its diode stack stopped the operating point at cold and fast
.nodeset v(vbn)=0.57 v(vcas)={vcc-0.29} v(vcm)={vcc-0.56} v(xbias.bin)=0.58 v(xbias.cin)=0.31 v(xbias.cout)=0.31 v(xbias.pg)={vdd-0.57} v(xbias.drive)={vcc-0.69} v(xbias.q)=1.47 v(xbias.r)={vcc-0.29}
.nodeset v(xbias.top)=1.48 v(xbias.mid)=0.74 v(xbias.eb)=0.815 v(xbias.ec)=0.815 v(xbias.eg)=0.815 v(xbias.comp)={vcc}

* forwarded clock, 200 mVppd open circuit behind 2 x 50 ohm, zero differential until 40 ps
vcsp csp 0 pwl(0 0.2 40p 0.2 {40p+tr/2} {0.2+amp} 100p {0.2+amp} {140p-tr/2} {0.2+amp} {140p+tr/2} {0.2-amp} {240p-tr/2} {0.2-amp} {240p+tr/2} {0.2+amp} 300p {0.2+amp}) r=100p
vcsn csn 0 pwl(0 0.2 40p 0.2 {40p+tr/2} {0.2-amp} 100p {0.2-amp} {140p-tr/2} {0.2-amp} {140p+tr/2} {0.2+amp} {240p-tr/2} {0.2+amp} {240p+tr/2} {0.2-amp} 300p {0.2-amp}) r=100p
rcsp csp ckp 50
rcsn csn ckn 50
xpad_ckp ckp vcc 0 rx_pad
xpad_ckn ckn vcc 0 rx_pad
xterm_ck ckp ckn 0 rx_term
xac_ck ckp ckn ckacp ckacn vcm 0 ac_couple
xclk_rx ckacp ckacn ckrxp ckrxn vcc 0 vbn clk_rx
xclk_buf_s ckrxp ckrxn ck5p ck5n vcc 0 vbn clk_buf stage=1
xclk_buf_d ckrxp ckrxn ckdp ckdn vcc 0 vbn clk_buf stage=1
xw_ck5p ck5p 0 cparasitic c=30f
xw_ck5n ck5n 0 cparasitic c=30f
xw_ckdp ckdp 0 cparasitic c=30f
xw_ckdn ckdn 0 cparasitic c=30f

* data: twenty bits of 1010 from 1 ns, zero from 3 ns, then a ramp from 4 ns to 20 ns up to 11 mV open circuit
vdsp dsp 0 pwl(
+ 0p 0.2 1000p 0.2 1018.75p 0.25 1081.25p 0.25 1118.75p 0.15 1181.25p 0.15 1218.75p 0.25
+ 1281.25p 0.25 1318.75p 0.15 1381.25p 0.15 1418.75p 0.25 1481.25p 0.25 1518.75p 0.15 1581.25p 0.15 1618.75p 0.25
+ 1681.25p 0.25 1718.75p 0.15 1781.25p 0.15 1818.75p 0.25 1881.25p 0.25 1918.75p 0.15 1981.25p 0.15 2018.75p 0.25
+ 2081.25p 0.25 2118.75p 0.15 2181.25p 0.15 2218.75p 0.25 2281.25p 0.25 2318.75p 0.15 2381.25p 0.15 2418.75p 0.25
+ 2481.25p 0.25 2518.75p 0.15 2581.25p 0.15 2618.75p 0.25 2681.25p 0.25 2718.75p 0.15 2781.25p 0.15 2818.75p 0.25
+ 2881.25p 0.25 2918.75p 0.15 2981.25p 0.15 3018.75p 0.2 4000p 0.2 20000p 0.2055 21000p 0.2055
+ )
vdsn dsn 0 pwl(
+ 0p 0.2 1000p 0.2 1018.75p 0.15 1081.25p 0.15 1118.75p 0.25 1181.25p 0.25 1218.75p 0.15
+ 1281.25p 0.15 1318.75p 0.25 1381.25p 0.25 1418.75p 0.15 1481.25p 0.15 1518.75p 0.25 1581.25p 0.25 1618.75p 0.15
+ 1681.25p 0.15 1718.75p 0.25 1781.25p 0.25 1818.75p 0.15 1881.25p 0.15 1918.75p 0.25 1981.25p 0.25 2018.75p 0.15
+ 2081.25p 0.15 2118.75p 0.25 2181.25p 0.25 2218.75p 0.15 2281.25p 0.15 2318.75p 0.25 2381.25p 0.25 2418.75p 0.15
+ 2481.25p 0.15 2518.75p 0.25 2581.25p 0.25 2618.75p 0.15 2681.25p 0.15 2718.75p 0.25 2781.25p 0.25 2818.75p 0.15
+ 2881.25p 0.15 2918.75p 0.25 2981.25p 0.25 3018.75p 0.2 4000p 0.2 20000p 0.1945 21000p 0.1945
+ )
rdsp dsp vp_in 50
rdsn dsn vn_in 50
xchannel vp_in vn_in ap_in an_in rxp rxn ap_out an_out 0 channel length={channel_length}
rap_in ap_in 0 50
ran_in an_in 0 50
rap_out ap_out 0 50
ran_out an_out 0 50
xpad_rxp rxp vcc 0 rx_pad
xpad_rxn rxn vcc 0 rx_pad
xterm_rx rxp rxn 0 rx_term
xac_rx rxp rxn acp acn vcm 0 ac_couple
vb0 boost0 0 0
vb1 boost1 0 0
vb2 boost2 0 0
xctle acp acn sinp sinn boost0 boost1 boost2 vcc vdd 0 vbn ctle
xw_sinp sinp 0 cparasitic c=20f
xw_sinn sinn 0 cparasitic c=20f

* slicers as in the lane: em at code 0 for the preamp delay, the other four at code +2 for the band
xep sinp sinn ck5p ck5n epp epn trim_epp trim_epn vcc 0 vbn vcas slicer
xem sinp sinn ckhp ckhn emp emn trim_emp trim_emn vcc 0 vbn vcas slicer
xop sinp sinn ck5n ck5p opp opn trim_opp trim_opn vcc 0 vbn vcas slicer
xom sinp sinn ck5n ck5p omp omn trim_omp trim_omn vcc 0 vbn vcas slicer
xmon sinp sinn ck5p ck5n dmp dmn trim_monp trim_monn vcc 0 vbn vcas slicer
vhi hi 0 {vdd}
vlo lo 0 0
xdac_ep trim_epp trim_epn lo hi lo lo lo lo lo vcc vdd 0 vbn slicer_dac
xdac_em trim_emp trim_emn lo lo lo lo lo lo lo vcc vdd 0 vbn slicer_dac
xdac_op trim_opp trim_opn lo hi lo lo lo lo lo vcc vdd 0 vbn slicer_dac
xdac_om trim_omp trim_omn lo hi lo lo lo lo lo vcc vdd 0 vbn slicer_dac
xdac_mon trim_monp trim_monn lo hi lo lo lo lo lo vcc vdd 0 vbn slicer_dac

* em's clock held with its master tracking, so that no kickback from the latch reaches its preamp output.
* ck5 then drives four slicers, not five, which moves its delay 1.6 ps earlier at tt.
vckhp ckhp 0 {vcc-1.15}
vckhn ckhn 0 {vcc-0.85}

* the dfe_mux pair and the deser's first latches as the slicers' and the clock's loads; the selects are
* static, as the closed tap loop at a balanced clock left the operating point without a solution
vsel_a sel_a 0 {vcc-0.85}
vsel_b sel_b 0 {vcc-1.15}
xmux_e epp epn emp emn sel_a sel_b ckdp ckdn dep den lep len vcc 0 vbn dfe_mux
xmux_o opp opn omp omn sel_b sel_a ckdn ckdp dop don lop lon vcc 0 vbn dfe_mux
xeven dep den ckdn ckdp e5p e5n vcc 0 vbn cml_latch
xodd dop don ckdp ckdn o5p o5n vcc 0 vbn cml_latch
xmon_mux dmp dmn ckdp ckdn m5ap m5an vcc 0 vbn cml_latch units=3
xmon_even m5ap m5an ckdn ckdp m5p m5n vcc 0 vbn cml_latch
xdiv1a e5p e5n ckdp ckdn div1ap div1an vcc 0 vbn cml_latch
xdiv1b o5p o5n ckdn ckdp div1bp div1bn vcc 0 vbn cml_latch
xw_dep dep 0 cparasitic c=10f
xw_den den 0 cparasitic c=10f
xw_dop dop 0 cparasitic c=10f
xw_don don 0 cparasitic c=10f
xw_lep lep 0 cparasitic c=8f
xw_len len 0 cparasitic c=8f
xw_lop lop 0 cparasitic c=8f
xw_lon lon 0 cparasitic c=8f

.control
set num_threads=1
tran 1p 21n 0 2p
let pins_clock = v(ckp)-v(ckn)
let slicer_clock = v(ck5p)-v(ck5n)
let slicer_input = v(sinp)-v(sinn)
let preamp_em = v(trim_emp)-v(trim_emn)
let out_ep = v(epp)-v(epn)
let out_op = v(opp)-v(opn)
let out_om = v(omp)-v(omn)
let out_mon = v(dmp)-v(dmn)
wrdata slicer_clock pins_clock slicer_clock slicer_input preamp_em out_ep out_op out_om out_mon
.endc
.end
