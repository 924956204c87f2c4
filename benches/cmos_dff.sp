cmos_dff bench: divider, data flop, set-up and hold, toggle rate
.param fdiv=1.25g
.param fflop=625meg
.param tedge=2.4n
.param tset=400p
.param thold=1n
.param dsign=1

vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}
vflop vflop 0 {vdd}
vrst rst 0 pwl(0 0 0.5n 0 0.55n {vdd})

* divider clock, pulse into a bench inverter pair
vckd ckd0 0 pulse(0 {vdd} 1n 20p 20p {0.5/fdiv-20p} {1/fdiv})
xd1p ckd1 ckd0 vdd vdd sg13_lv_pmos w=4u l=0.13u
xd1n ckd1 ckd0 0 0 sg13_lv_nmos w=2u l=0.13u
xd2p ckd ckd1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xd2n ckd ckd1 0 0 sg13_lv_nmos w=2u l=0.13u

* divider under test, two flop inputs as load
xdiv divb ckd rst div vdiv 0 divb cmos_dff
xld1 div ckd vdd ld1 vdd 0 ld1b cmos_dff
xld2 div ckd vdd ld2 vdd 0 ld2b cmos_dff

* data flop clock, rising edges at tedge + k/fflop
vckf ckf0 0 pulse({vdd} 0 {tedge-1/fflop-20p} 40p 40p {0.5/fflop-40p} {1/fflop})
xf1p ckf ckf0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xf1n ckf ckf0 0 0 sg13_lv_nmos w=1u l=0.13u

* data: one edge near tedge (sign dsign) and a return 1/fflop later
vdat dat0 0 pwl(0 {vdd*dsign} {tedge-tset} {vdd*dsign} {tedge-tset+40p} {vdd*(1-dsign)}
+ {tedge+thold} {vdd*(1-dsign)} {tedge+thold+40p} {vdd*dsign})
xt1p dat dat0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xt1n dat dat0 0 0 sg13_lv_nmos w=0.5u l=0.13u

* data flop under test, one flop input as load
xff dat ckf vdd qf vflop 0 qfb cmos_dff
xld3 qf ckf vdd ld3 vdd 0 ld3b cmos_dff

* second flop with data toggling every cycle, for clock-to-q and current
vtog tog0 0 pulse(0 {vdd} {tedge-0.5/fflop} 40p 40p {1/fflop-40p} {2/fflop})
xt2p tog tog0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xt2n tog tog0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xtog tog ckf vdd qt vtog 0 qtb cmos_dff
xld4 qt ckf vdd ld4 vdd 0 ld4b cmos_dff
vtogs vtog 0 {vdd}

* flop holding a low output, for the precharge glitch on q
xzero 0 ckf vdd qz vdd 0 qzb cmos_dff
xld5 qz ckf vdd ld5 vdd 0 ld5b cmos_dff

.csparam vsupply={vdd}
.csparam fdiv0={fdiv}
.csparam fflop0={fflop}

.control
set num_threads=1
let vh = 0.5*vsupply
let fmax = 0
let failed = 0
let k = 0
let ckq_nom = 0
let setup_worst = -1
let hold_worst = -1
let pass = 0
let sign = 0
let s = 0
let lo = 0
let hi = 0

* nominal run: divider at 1.25 GHz, flop at 625 MHz with data toggling every cycle
tran 5p 14n
let t_ck1 = -1
let t_divr = -1
let t_divf = -1
meas tran t_ck1 when v(ckd)=$&vh rise=1
meas tran t_divr when v(div)=$&vh rise=3
meas tran t_divf when v(div)=$&vh fall=3
let p_div = -1
meas tran p_div trig v(div) val=$&vh rise=3 targ v(div) val=$&vh rise=5
let hi_div = -1
meas tran hi_div trig v(div) val=$&vh rise=3 targ v(div) val=$&vh fall=3
let i_div = 0
meas tran i_div avg i(vdiv) from=6.4n to=12.8n
let ckq_r = ((t_divr - t_ck1) - floor((t_divr - t_ck1)*fdiv0)/fdiv0)*1e12
let ckq_f = ((t_divf - t_ck1) - floor((t_divf - t_ck1)*fdiv0)/fdiv0)*1e12
let period_ratio = p_div*fdiv0/4
let duty_div = 200*hi_div/p_div
let idiv_ua = -i_div*1e6
echo "div_ckq_rise_ps = $&ckq_r"
echo "div_ckq_fall_ps = $&ckq_f"
echo "div_period_ratio = $&period_ratio"
echo "div_duty_pct = $&duty_div"
echo "div_current_ua = $&idiv_ua"

let t_ckf1 = -1
let t_qr = -1
let t_qf = -1
meas tran t_ckf1 when v(ckf)=$&vh rise=1
meas tran t_qr when v(qt)=$&vh rise=2
meas tran t_qf when v(qt)=$&vh fall=2
let i_tog = 0
meas tran i_tog avg i(vtogs) from=4n to=10.4n
let flop_ckq_r = ((t_qr - t_ckf1) - floor((t_qr - t_ckf1)*fflop0)/fflop0)*1e12
let flop_ckq_f = ((t_qf - t_ckf1) - floor((t_qf - t_ckf1)*fflop0)/fflop0)*1e12
let itog_ua = -i_tog*1e6
echo "flop_ckq_rise_ps = $&flop_ckq_r"
echo "flop_ckq_fall_ps = $&flop_ckq_f"
echo "flop_current_ua = $&itog_ua"
let qz_max = 0
let qzb_min = 0
meas tran qz_max max v(qz) from=2n to=14n
meas tran qzb_min min v(qzb) from=2n to=14n
let glitch_mv = qz_max*1e3
let glitch_qb_mv = (vsupply - qzb_min)*1e3
echo "flop_glitch_q_mv = $&glitch_mv"
echo "flop_glitch_qb_mv = $&glitch_qb_mv"
destroy all

* toggle rate of the divider, 1.5 to 7 GHz in ascending order
repeat 12
  let f = 1.5e9 + 0.5e9*k
  alterparam fdiv = $&f
  reset
  let tstop = 2n + 12/f
  tran 2p $&tstop
  let p = -1
  let vlow = 1
  let vhigh = 0
  meas tran p trig v(div) val=$&vh rise=3 targ v(div) val=$&vh rise=5
  meas tran vlow min v(div) from=2n
  meas tran vhigh max v(div) from=2n
  let ratio = p*f/4
  if ratio > 0.97 & ratio < 1.03 & vlow < 0.2*vsupply & vhigh > 0.8*vsupply & failed = 0
    let const.fmax = f
  else
    let const.failed = 1
  end
  let const.k = k + 1
  destroy all
end
let fmax_ghz = fmax/1e9
let fmax_margin = fmax/1.25e9
echo "div_fmax_ghz = $&fmax_ghz"
echo "div_fmax_over_1g25 = $&fmax_margin"

* clock-to-q reference for the set-up search, both data senses, divider idle
alterparam fdiv=1meg
alterparam thold=1n
alterparam tset=400p
alterparam dsign=1
reset
tran 5p 3.2n
let t0 = -1
let tc = -1
meas tran tc when v(ckf)=$&vh rise=2
meas tran t0 when v(qf)=$&vh rise=1
let const.ckq_nom = t0 - tc
destroy all
alterparam dsign=0
reset
tran 5p 3.2n
let t0 = -1
let tc = -1
meas tran tc when v(ckf)=$&vh rise=2
meas tran t0 when v(qf)=$&vh fall=1
if t0 - tc > ckq_nom
  let const.ckq_nom = t0 - tc
end
destroy all

* set-up: bisection on the data edge, pass while capture is within 10 % of the reference clock-to-q
let const.sign = 0
repeat 2
  alterparam dsign = $&sign
  let const.lo = -100e-12
  let const.hi = 300e-12
  let const.pass = 1
  repeat 9
    let const.s = 0.5*(lo + hi)
    alterparam tset = $&s
    reset
    tran 5p 3.2n
    let tc = -1
    let td = -1
    let tq = -1
    meas tran tc when v(ckf)=$&vh rise=2
    if sign = 1
      meas tran td when v(dat)=$&vh rise=1
      meas tran tq when v(qf)=$&vh rise=1
    else
      meas tran td when v(dat)=$&vh fall=1
      meas tran tq when v(qf)=$&vh fall=1
    end
    if tq > tc & tq - tc < 1.1*ckq_nom & td > 0
      let const.hi = s
      let const.pass = tc - td
    else
      let const.lo = s
    end
    destroy all
  end
  if pass > setup_worst
    let const.setup_worst = pass
  end
  let const.sign = sign + 1
end
let setup_ps = setup_worst*1e12
echo "flop_setup_ps = $&setup_ps"

* hold: bisection on the return edge, pass while the captured value holds
alterparam tset=400p
let const.sign = 0
repeat 2
  alterparam dsign = $&sign
  let const.lo = -300e-12
  let const.hi = 300e-12
  let const.pass = 1
  repeat 9
    let const.s = 0.5*(lo + hi)
    alterparam thold = $&s
    reset
    tran 5p 3.2n
    let tc = -1
    let td = -1
    let vq = -1
    meas tran tc when v(ckf)=$&vh rise=2
    if sign = 1
      meas tran td when v(dat)=$&vh fall=1
    else
      meas tran td when v(dat)=$&vh rise=1
    end
    let tsense = tc + 0.6e-9
    meas tran vq find v(qf) at=$&tsense
    let good = 0
    if sign = 1
      if vq > 0.8*vsupply
        let good = 1
      end
    else
      if vq < 0.2*vsupply & vq > -0.5
        let good = 1
      end
    end
    if good = 1 & td > 0
      let const.hi = s
      let const.pass = td - tc
    else
      let const.lo = s
    end
    destroy all
  end
  if pass > hold_worst
    let const.hold_worst = pass
  end
  let const.sign = sign + 1
end
let hold_ps = hold_worst*1e12
echo "flop_hold_ps = $&hold_ps"
.endc
.end
