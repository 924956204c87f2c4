slicer offset after a trim search, one mismatch sample
.param vclock = {vcc-1.0}

* supplies and reference current
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref 0 iref 100u
xbias iref vbn vcm vcas vcc vdd 0 bias

* ctle at zero differential, at the lane's boost code 2, for the slicer's input common mode
vboost0 boost0 0 0
vboost1 boost1 0 {vdd}
vboost2 boost2 0 0
xctle vcm vcm ctlep ctlen boost0 boost1 boost2 vcc vdd 0 vbn ctle

* data at the ctle's output common mode, copied into vcommon after the first operating point.
* 25 ohm a side is about the output resistance of a ctle follower at 1 mA.
* bits last 100 ps with 30 ps 10-90 edges, centred on 78.75 ps + n 100 ps, and the slicer samples the even ones.
* pattern: bit 0 forced to level + force, bits 1 to 3 at level + split, bit 4 forced to level - force,
* bits 5 to 7 at level - split, so bit 2 is decided after a one and bit 6 after a zero
vcommon common 0 {vcc-1.1}
vlevel level 0 0
vsplit split 0 0
vforce force 0 0
vhalves halves 0 pwl(0 -1 10p -1 47.5p 0 110p 0 147.5p 1 410p 1 447.5p 0 510p 0 547.5p -1 800p -1) r=0
vforced forced 0 pwl(0 0 10p 0 47.5p 1 110p 1 147.5p 0 410p 0 447.5p -1 510p -1 547.5p 0 800p 0) r=0
bdiff diff 0 v = v(level) + v(split)*v(halves) + v(force)*v(forced)
edatap datap common diff 0 0.5
edatan datan common diff 0 -0.5
rdatap datap inp 25
rdatan datan inn 25

* 5 GHz clock at the clock buffer's K level, 0.3 V differential, rising crossings at 78.75 ps + k 200 ps
vclockp clockp 0 pulse({vclock-0.15} {vclock+0.15} 60p 37.5p 37.5p 62.5p 200p)
vclockn clockn 0 pulse({vclock+0.15} {vclock-0.15} 60p 37.5p 37.5p 62.5p 200p)
rclockp clockp ckp 50
rclockn clockn ckn 50
xwckp ckp 0 cparasitic c=30f
xwckn ckn 0 cparasitic c=30f

* slicer and its trim dac
xslicer inp inn ckp ckn outp outn trimp trimn vcc 0 vbn vcas slicer
xdac trimp trimn code0 code1 code2 code3 code4 code5 code6 vcc vdd 0 vbn slicer_dac
vcode0 drive0 0 0
vcode1 drive1 0 0
vcode2 drive2 0 0
vcode3 drive3 0 0
vcode4 drive4 0 0
vcode5 drive5 0 0
vcode6 drive6 0 0
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k
rcode4 drive4 code4 1k
rcode5 drive5 code5 1k
rcode6 drive6 code6 1k

* next stage, a dfe_mux with this slicer selected and the other input held at a cml zero
votherp otherp 0 {vcc-0.3}
vothern othern 0 {vcc}
vselectp selectp 0 {vcc-0.85}
vselectn selectn 0 {vcc-1.15}
rselectp selectp selp 50
rselectn selectn seln 50
xmux outp outn otherp othern selp seln ckp ckn muxp muxn lp ln vcc 0 vbn dfe_mux
xwoutp outp 0 cparasitic c=10f
xwoutn outn 0 cparasitic c=10f

* guesses for every node, because from ngspice's all-zero start the npn13G2 self-heating returns NaN and
* the operating point fails for about half the mismatch samples
.include $ROOT/benches/slicer_offset.nodeset

.control
set num_threads=1
let value = @vdd[dc]
set vddv = "$&value"

* input common mode
set failed = 0
op
let value = 0
let value = (v(ctlep) + v(ctlen))/2
if value = 0
  set failed = 1
end
set common = "$&value"
echo "input_cm_v = $common"
destroy all
alter vcommon dc = $common

* one transient from one operating point at code 0, paused between windows to set the next step,
* because operating points at other codes often failed to converge and one a step cost twice the time.
* windows of 0.8 ns for the thresholds at code 0 (8 steps over +-128 mV), of 1.2 ns for the trim search
* with a quiet input (7 steps, decisions from 0.64 ns after the code change), and of 0.8 ns for the
* thresholds at the trim code (7 steps over +-16 mV), the first after 1.16 ns for the dac to settle
set untrimmed_steps = 8
set search_steps = 7
set residual_steps = 7
let value = $untrimmed_steps + $search_steps
set search_end = "$&value"
let value = $search_end + $residual_steps
set total = "$&value"
let search_start = 0.8e-9*$untrimmed_steps
let residual_start = search_start + 1.2e-9*$search_steps
let residual_base = 0.8e-9*(ceil(residual_start/0.8e-9) + 1)
let stop_time = residual_base + 0.8e-9*($residual_steps - 1) + 0.84e-9

set code = 0
set codelow = -64
set codehigh = 64
set lowa = -0.128
set higha = 0.128
set lowb = -0.128
set highb = 0.128
set level = 0
set split = 0
set force = 0.1
alter vforce dc = $force
stop when time > 0.84e-9
tran 2p $&stop_time

set phase = 0
set count = 0
repeat $total
  let value = $count + 1
  set count = "$&value"

  * window times
  if $phase = 0
    let base = 0.8e-9*($count - 1)
    let next = base + 0.84e-9
  end
  if $phase = 1
    let base = search_start + 1.2e-9*($count - 1 - $untrimmed_steps)
    let next = base + 1.24e-9
  end
  if $phase = 2
    let base = residual_base + 0.8e-9*($count - 1 - $search_end)
    let next = base + 0.84e-9
  end

  * stimulus of this window, already set for the first
  if $count > 1
    let magnitude = abs($code)
    foreach bit 0 1 2 3 4 5
      let value = $vddv*(floor(magnitude/2^$bit) - 2*floor(magnitude/2^($bit+1)))
      alter vcode$bit dc = $&value
    end
    if $code < 0
      alter vcode6 dc = $vddv
    else
      alter vcode6 dc = 0
    end
    alter vlevel dc = $level
    alter vsplit dc = $split
    alter vforce dc = $force
    delete all
    if $count < $total
      stop when time > $&next
    end
    resume
  end

  * decisions, 150 ps after each sampling edge
  let dd = v(outp) - v(outn)
  if $phase = 1
    let first = 0
    let second = 0
    let third = 0
    let at = base + 0.82875e-9
    meas tran first find dd at=$&at
    let at = base + 1.02875e-9
    meas tran second find dd at=$&at
    let at = base + 1.22875e-9
    meas tran third find dd at=$&at
    if first*second*third = 0
      set failed = 1
    end
    let votes = (first gt 0) + (second gt 0) + (third gt 0)
    if votes > 1
      set codelow = $code
    else
      set codehigh = $code
    end
  else
    let decisiona = 0
    let decisionb = 0
    let at = base + 0.42875e-9
    meas tran decisiona find dd at=$&at
    let at = base + 0.82875e-9
    meas tran decisionb find dd at=$&at

    if decisiona*decisionb = 0
      set failed = 1
    end

    * at the trim code the forced bits must decide their own way, or the slicer is not deciding at all
    if $phase = 2
      let forcedone = 0
      let forcedzero = 0
      let at = base + 0.22875e-9
      meas tran forcedone find dd at=$&at
      let at = base + 0.62875e-9
      meas tran forcedzero find dd at=$&at
      let healthy = (forcedone gt 0)*(forcedzero lt 0)
      if healthy = 0
        set failed = 1
      end
    end
    let value = ($lowa + $higha)/2
    if decisiona > 0
      set higha = "$&value"
    else
      set lowa = "$&value"
    end
    let value = ($lowb + $highb)/2
    if decisionb > 0
      set highb = "$&value"
    else
      set lowb = "$&value"
    end
  end

  * next window
  if $count = $untrimmed_steps
    let value = 250*($lowa + $higha + $lowb + $highb)
    set untrimmed = "$&value"
    let value = 500*($lowa + $higha - $lowb - $highb)
    set untrimmed_hysteresis = "$&value"
    set phase = 1
  end
  if $count = $search_end
    set code = $codehigh
    if $codehigh > 63
      set code = 63
    end
    set lowa = -0.016
    set higha = 0.016
    set lowb = -0.016
    set highb = 0.016
    set phase = 2
  end
  if $phase = 1
    let value = floor(($codelow + $codehigh)/2)
    set code = "$&value"
    set level = 0
    set split = 0
    set force = 0
  else
    let value = ($lowa + $higha + $lowb + $highb)/4
    set level = "$&value"
    let value = ($lowa + $higha - $lowb - $highb)/4
    set split = "$&value"
    set force = 0.1
  end
end

* thresholds at the trim code, in mV at the slicer input
let after_one = 500*($lowa + $higha)
let after_zero = 500*($lowb + $highb)
let worst = abs(after_one)
if abs(after_zero) > worst
  let worst = abs(after_zero)
end
if worst > 15.5
  echo "note: a threshold reached the end of its +-16 mV search, so the residual reads as that end"
  let worst = 16
end
* a failed measure keeps its last value, so a run with one prints no figures
if $failed = 1
  echo "error: a simulation or a decision failed, so no figures are printed"
else
  echo "untrimmed_offset_mv = $untrimmed"
  echo "untrimmed_hysteresis_mv = $untrimmed_hysteresis"
  echo "trim_code = $code"
  echo "threshold_after_one_mv = $&after_one"
  echo "threshold_after_zero_mv = $&after_zero"
  echo "residual_mv = $&worst"
end
.endc
.end
