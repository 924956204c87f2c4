cml2cmos bench: delay, duty cycle, currents, gate levels
.param fck=1.25g
.param tr=60p

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccd vccd 0 {vcc}
vddd vddd 0 {vdd}

* tail bias, one unit at 50 uA
ibias 0 vbn 50u
xbias vbn vbn 0 0 sg13_lv_nmos w=4u l=1u

* source: a transparent 1.25 GHz latch, as in the deserialiser
vsp sp 0 pulse({vcc-0.3} {vcc} 0.2n {tr} {tr} {0.5/fck-tr} {1/fck})
vsn sn 0 pulse({vcc} {vcc-0.3} 0.2n {tr} {tr} {0.5/fck-tr} {1/fck})
rsp sp dp 50
rsn sn dn 50
vckp ckp 0 {vcc-0.8}
vckn ckn 0 {vcc-1.2}
xsrc dp dn ckp ckn inp inn vcc 0 vbn cml_latch units=5
.nodeset v(inp)={vcc-0.3} v(inn)={vcc}

* converter under test
xdut inp inn out vccd vddd 0 vbn cml2cmos

* load: a divider clock input and a flop data input
xld1 ld1b out vdd ld1 vdd 0 ld1b cmos_dff
xld2 out out vdd ld2 vdd 0 ld2b cmos_dff

.csparam vsupply={vdd}
.csparam fck0={fck}

.control
set num_threads=1
let vh = 0.5*vsupply
let fmax = 0
let failed = 0
let k = 0
tran 2p 12n
let t1 = -1
let t2 = -1
let t3 = -1
let ti1 = -1
let ti2 = -1
let vid = v(inp) - v(inn)
meas tran ti1 when vid=0 rise=5
meas tran ti2 when vid=0 fall=5
meas tran t1 when v(out)=$&vh rise=1 from=$&ti1
meas tran t2 when v(out)=$&vh fall=1 from=$&ti2
meas tran t3 when v(out)=$&vh rise=2 from=$&ti1
let duty = 100*((t2 - t1) - floor((t2 - t1)*fck0)/fck0)/(t3 - t1)
let period_ratio = (t3 - t1)*fck0
let dly_r = (t1 - ti1)*1e12
let dly_f = (t2 - ti2)*1e12
let icc = 0
let idd = 0
meas tran icc avg i(vccd) from=4n to=11.2n
meas tran idd avg i(vddd) from=4n to=11.2n
let icc_ua = -icc*1e6
let idd_ua = -idd*1e6
let gate_max = 0
let gate_min = 0
let lpmax = 0
let lnmax = 0
let lpmin = 0
let lnmin = 0
meas tran lpmax max v(xdut.lp) from=2n to=12n
meas tran lnmax max v(xdut.ln) from=2n to=12n
meas tran lpmin min v(xdut.lp) from=2n to=12n
meas tran lnmin min v(xdut.ln) from=2n to=12n
let tailmin = 0
meas tran tailmin min v(xdut.taila) from=2n to=12n
echo "duty_pct = $&duty"
echo "period_ratio = $&period_ratio"
echo "delay_rise_ps = $&dly_r"
echo "delay_fall_ps = $&dly_f"
echo "icc_ua = $&icc_ua"
echo "idd_ua = $&idd_ua"
echo "gate_max_v = $&lpmax"
echo "gate_min_v = $&lpmin"
echo "gate_max_n_v = $&lnmax"
echo "tail_min_v = $&tailmin"
destroy all

* highest clock rate with full swing and the duty cycle inside 40 to 60 %, 1.25 to 5 GHz ascending
let fmax = 0
let failed = 0
let k = 0
repeat 7
  let f = 1.25e9 + 0.625e9*k
  alterparam fck = $&f
  reset
  let tstop = 4n + 8/f
  tran 1p $&tstop
  let u1 = -1
  let u2 = -1
  let u3 = -1
  let vlow = 1
  let vhigh = 0
  meas tran u1 when v(out)=$&vh rise=1 from=4n
  meas tran u2 when v(out)=$&vh fall=1 from=$&u1
  meas tran u3 when v(out)=$&vh rise=2 from=4n
  meas tran vlow min v(out) from=4n
  meas tran vhigh max v(out) from=4n
  let ratio = (u3 - u1)*f
  let high = (u2 - u1)*f
  if ratio > 0.97 & ratio < 1.03 & high > 0.4 & high < 0.6 & vlow < 0.1*vsupply & vhigh > 0.9*vsupply & failed = 0
    let const.fmax = f
  else
    let const.failed = 1
  end
  let const.k = k + 1
  destroy all
end
let fmax_ghz = fmax/1e9
let fmax_margin = fmax/1.25e9
echo "fmax_ghz = $&fmax_ghz"
echo "fmax_over_1g25 = $&fmax_margin"
.endc
.end
