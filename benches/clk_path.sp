clk_rx and two 5 GHz clk_buf, each loaded by seven latch clock pairs
.param tr=37.5p
.param amp=0.05

vcc vcc 0 {vcc}
vmrx vcc vcc_rx 0
vmbuf vcc vcc_buf 0
ibias 0 vbn 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=4u l=1u
vvcm vcm 0 {vcc-0.6}

* 200 mVppd open circuit, 50 ohm a side, zero differential until 40 ps
vsp sp 0 pwl(0 0 40p 0 {40p+tr/2} {amp} 100p {amp} {140p-tr/2} {amp} {140p+tr/2} {-amp} {240p-tr/2} {-amp} {240p+tr/2} {amp} 300p {amp}) r=100p
vsn sn 0 pwl(0 0 40p 0 {40p+tr/2} {-amp} 100p {-amp} {140p-tr/2} {-amp} {140p+tr/2} {amp} {240p-tr/2} {amp} {240p+tr/2} {-amp} 300p {-amp}) r=100p
rsp sp pinp 50
rsn sn pinn 50

* pins: ideal stand-ins for pad, termination and ac_couple (60 kohm to vcm)
cpadp pinp 0 200f
cpadn pinn 0 200f
rtp pinp tap 50
rtn pinn tap 50
ctap tap 0 10p
cacp pinp ckacp 2p
cacn pinn ckacn 2p
rbp ckacp vcm 60k
rbn ckacn vcm 60k

xrx ckacp ckacn rxp rxn vcc_rx 0 vbn clk_rx
xbuf1 rxp rxn k1p k1n vcc_buf 0 vbn clk_buf units=10
xbuf2 rxp rxn k2p k2n vcc_buf 0 vbn clk_buf units=10

* clock route to the slicers
xwr1 k1p 0 cparasitic c=20f
xwr2 k1n 0 cparasitic c=20f
xwr3 k2p 0 cparasitic c=20f
xwr4 k2n 0 cparasitic c=20f

* loads: seven latch clock pairs on each buffer
vdlp dlp 0 {vcc}
vdln dln 0 {vcc-0.3}
xl1 dlp dln k1p k1n l1p l1n vcc 0 vbn cml_latch
xl2 dlp dln k1p k1n l2p l2n vcc 0 vbn cml_latch
xl3 dlp dln k1p k1n l3p l3n vcc 0 vbn cml_latch
xl4 dlp dln k1p k1n l4p l4n vcc 0 vbn cml_latch
xl5 dlp dln k1p k1n l5p l5n vcc 0 vbn cml_latch
xl6 dlp dln k1p k1n l6p l6n vcc 0 vbn cml_latch
xl7 dlp dln k1p k1n l7p l7n vcc 0 vbn cml_latch
xl8 dlp dln k2p k2n l8p l8n vcc 0 vbn cml_latch
xl9 dlp dln k2p k2n l9p l9n vcc 0 vbn cml_latch
xl10 dlp dln k2p k2n l10p l10n vcc 0 vbn cml_latch
xl11 dlp dln k2p k2n l11p l11n vcc 0 vbn cml_latch
xl12 dlp dln k2p k2n l12p l12n vcc 0 vbn cml_latch
xl13 dlp dln k2p k2n l13p l13n vcc 0 vbn cml_latch
xl14 dlp dln k2p k2n l14p l14n vcc 0 vbn cml_latch

* divided clock: units=4 buffer at 2.5 GHz on ten latch clock pairs
vdivp sdivp 0 pulse({vcc} {vcc-0.3} {100p-tr/2} {tr} {tr} {200p-tr} 400p)
vdivn sdivn 0 pulse({vcc-0.3} {vcc} {100p-tr/2} {tr} {tr} {200p-tr} 400p)
rdivp sdivp divp 50
rdivn sdivn divn 50
vmdiv vcc vcc_div 0
xbufdiv divp divn k3p k3n vcc_div 0 vbn clk_buf units=4
xwr5 k3p 0 cparasitic c=30f
xwr6 k3n 0 cparasitic c=30f
xd1 dlp dln k3p k3n d1p d1n vcc 0 vbn cml_latch
xd2 dlp dln k3p k3n d2p d2n vcc 0 vbn cml_latch
xd3 dlp dln k3p k3n d3p d3n vcc 0 vbn cml_latch
xd4 dlp dln k3p k3n d4p d4n vcc 0 vbn cml_latch
xd5 dlp dln k3p k3n d5p d5n vcc 0 vbn cml_latch
xd6 dlp dln k3p k3n d6p d6n vcc 0 vbn cml_latch
xd7 dlp dln k3p k3n d7p d7n vcc 0 vbn cml_latch
xd8 dlp dln k3p k3n d8p d8n vcc 0 vbn cml_latch
xd9 dlp dln k3p k3n d9p d9n vcc 0 vbn cml_latch
xd10 dlp dln k3p k3n d10p d10n vcc 0 vbn cml_latch

.control
set num_threads=1
tran 0.5p 2400p
let pind = v(pinp)-v(pinn)
let outd = v(k1p)-v(k1n)
meas tran tpin when pind=0 rise=1 td=1400p
meas tran tout when outd=0 rise=1 td=tpin
let delay_ps = (tout-tpin)*1e12
meas tran tfall when outd=0 fall=1 td=tout
meas tran tnext when outd=0 rise=1 td=tfall
let duty_pct = 100*(tfall-tout)/(tnext-tout)
meas tran khigh max v(k1p) from=1800p to=2400p
meas tran klow min v(k1p) from=1800p to=2400p
let swing_mv = (khigh-klow)*1e3
meas tran pinhigh max pind from=1800p to=2400p
meas tran pinlow min pind from=1800p to=2400p
let input_mvppd = (pinhigh-pinlow)*1e3
meas tran irx avg i(vmrx) from=1800p to=2400p
meas tran ibuf avg i(vmbuf) from=1800p to=2400p
let icc_rx_ma = irx*1e3
let icc_buf_ma = ibuf*1e3
meas tran k_mid avg v(k1p) from=1800p to=2400p
meas tran vcm_in avg v(ckacp) from=1800p to=2400p
meas tran rx_tail_max max v(xrx.t1p)
meas tran rx_tail2_max max v(xrx.t2p)
meas tran buf_tail_max max v(xbuf1.t)
meas tran buf_sink_max max v(xbuf1.sp)
meas tran rx_tail_min min v(xrx.t1p) from=1800p
meas tran rx_tail2_min min v(xrx.t2p) from=1800p
meas tran buf_tail_min min v(xbuf1.t) from=1800p
meas tran buf_sink_min min v(xbuf1.sp) from=1800p
meas tran latch_tail_min min v(xl1.tail) from=1800p
let vce_rx1 = v(xrx.mn)-v(xrx.e1p)
let vce_rx2 = v(rxn)-v(xrx.e2p)
let vce_buf = v(xbuf1.an)-v(xbuf1.e)
let vce_ef = v(vcc)-v(k1p)
meas tran vce_rx1_max max vce_rx1
meas tran vce_rx2_max max vce_rx2
meas tran vce_buf_max max vce_buf
meas tran vce_ef_max max vce_ef
print delay_ps swing_mv duty_pct input_mvppd icc_rx_ma icc_buf_ma
meas tran k3high max v(k3p) from=1200p to=2400p
meas tran k3low min v(k3p) from=1200p to=2400p
let swing_mv_2g5 = (k3high-k3low)*1e3
let k3d = v(k3p)-v(k3n)
meas tran t3r when k3d=0 rise=1 td=1200p
meas tran t3f when k3d=0 fall=1 td=t3r
meas tran t3n when k3d=0 rise=1 td=t3f
let duty_pct_2g5 = 100*(t3f-t3r)/(t3n-t3r)
meas tran idiv avg i(vmdiv) from=1200p to=2000p
let icc_ma_2g5 = idiv*1e3
meas tran div_sink_max max v(xbufdiv.sp)
meas tran div_tail_max max v(xbufdiv.t)
meas tran vbn_v avg v(vbn) from=1200p to=2000p
print swing_mv_2g5 duty_pct_2g5 icc_ma_2g5
.endc
.end
