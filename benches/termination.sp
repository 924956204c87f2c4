termination
* pins at mid-rail, where the esd pair has its least capacitance
.param vpin={vcc/2}
vcc vcc 0 {vcc}

* both pins with pads and termination, driven by a differential current
xpadp rxp vcc 0 rx_pad
xpadn rxn vcc 0 rx_pad
xterm rxp rxn 0 rx_term
* bias the pins, 2 x 10 Mohm is 0.001 % of the reading
rbp rxp pin_bias 10meg
rbn rxn pin_bias 10meg
vbias pin_bias 0 {vpin}
idiff rxn rxp dc 0 ac 1

* one pin's pad alone
xpad pin vcc 0 rx_pad
vpin pin 0 dc {vpin} ac 1

.control
set num_threads=1
ac lin 1 10meg 10meg
let zdiff = v(rxp)-v(rxn)
let rdiff = real(zdiff)
echo "rdiff_ohm = $&rdiff"
ac lin 1 1g 1g
let cpin = -imag(i(vpin))/(6.2832e9)*1e15
echo "cpad_ff = $&cpin"
.endc
.end
