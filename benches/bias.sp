bias
* supplies; the loads run from vccl so that icc is the block's own
vcc vcc 0 dc {vcc} pwl(0 0 1u {vcc})
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vccl vccl 0 dc {vcc} pwl(0 0 1u {vcc})
iiref 0 iref dc 100u pwl(0 0 1u 100u)
xbias iref vbn vcm vcas vcc vdd 0 bias

* 60 tail units on vbn, one of them measured at vds = 0.3 v
xtail tail vbn 0 0 sg13_lv_nmos w=4u l=1u m=59
vtail tail 0 0.5
xunit unit vbn 0 0 sg13_lv_nmos w=4u l=1u
vunit unit 0 0.3

* four rhigh of 80 kohm to vcm, 3 ua each
xr1 vcm b1 0 rhigh w=0.5u l=27u
ib1 b1 0 dc 3u pwl(0 0 1u 0 2u 3u)
xr2 vcm b2 0 rhigh w=0.5u l=27u
ib2 b2 0 dc 3u pwl(0 0 1u 0 2u 3u)
xr3 vcm b3 0 rhigh w=0.5u l=27u
ib3 b3 0 dc 3u pwl(0 0 1u 0 2u 3u)
xr4 vcm b4 0 rhigh w=0.5u l=27u
ib4 b4 0 dc 3u pwl(0 0 1u 0 2u 3u)

* ten cascode bases on vcas, about 5 ua each at tt
xq1 vccl vcas e1 0 npn13G2 Nx=1
ie1 e1 0 dc 2.2m pwl(0 0 1u 0 2u 2.2m)
xq2 vccl vcas e2 0 npn13G2 Nx=1
ie2 e2 0 dc 2.2m pwl(0 0 1u 0 2u 2.2m)
xq3 vccl vcas e3 0 npn13G2 Nx=1
ie3 e3 0 dc 2.2m pwl(0 0 1u 0 2u 2.2m)
xq4 vccl vcas e4 0 npn13G2 Nx=1
ie4 e4 0 dc 2.2m pwl(0 0 1u 0 2u 2.2m)
xq5 vccl vcas e5 0 npn13G2 Nx=1
ie5 e5 0 dc 2.2m pwl(0 0 1u 0 2u 2.2m)
xq6 vccl vcas e6 0 npn13G2 Nx=1
ie6 e6 0 dc 2.2m pwl(0 0 1u 0 2u 2.2m)
xq7 vccl vcas e7 0 npn13G2 Nx=1
ie7 e7 0 dc 2.2m pwl(0 0 1u 0 2u 2.2m)
xq8 vccl vcas e8 0 npn13G2 Nx=1
ie8 e8 0 dc 2.2m pwl(0 0 1u 0 2u 2.2m)
xq9 vccl vcas e9 0 npn13G2 Nx=1
ie9 e9 0 dc 2.2m pwl(0 0 1u 0 2u 2.2m)
xq10 vccl vcas e10 0 npn13G2 Nx=1
ie10 e10 0 dc 2.2m pwl(0 0 1u 0 2u 2.2m)

.control
set num_threads=1
op
let vbn_v = v(vbn)
let i_unit_ua = -i(vunit) * 1e6
let vcm_drop = v(vcc) - v(vcm)
let vcas_drop = v(vcc) - v(vcas)
let icc_ma = -i(vcc) * 1e3
let idd_ma = -i(vdd) * 1e3
let vcas_load_ua = (22m + i(vccl)) * 1e6
echo "vbn = $&vbn_v"
echo "i_unit_ua = $&i_unit_ua"
echo "vcm_drop = $&vcm_drop"
echo "vcas_drop = $&vcas_drop"
echo "icc_ma = $&icc_ma"
echo "idd_ma = $&idd_ma"
echo "vcas_load_ua = $&vcas_load_ua"

* largest voltage between two terminals of any sg13_lv device in the block
define hi(a, b) (a + b + abs(a - b)) / 2
define lo(a, b) (a + b - abs(a - b)) / 2
define span(d, g, s, b) hi(hi(d, g), hi(s, b)) - lo(lo(d, g), lo(s, b))
let lv = 0
let lv = hi(lv, span(v(xbias.bin), v(iref), v(xbias.cin), 0))
let lv = hi(lv, span(v(xbias.cin), v(xbias.bin), 0, 0))
let lv = hi(lv, span(v(xbias.cout), v(xbias.bin), 0, 0))
let lv = hi(lv, span(v(xbias.pg), v(iref), v(xbias.cout), 0))
let lv = hi(lv, span(v(xbias.pg), v(xbias.pg), v(vdd), v(vdd)))
let lv = hi(lv, span(v(vbn), v(xbias.pg), v(vdd), v(vdd)))
let lv = hi(lv, span(v(vbn), v(vbn), 0, 0))
let lv = hi(lv, span(v(xbias.q), v(xbias.q), v(xbias.r), v(xbias.r)))
let lv = hi(lv, span(v(vcas), v(xbias.drive), v(vcc), v(vcc)))
let lv = hi(lv, span(v(xbias.drive), v(xbias.q), v(vcas), v(vcas)))
echo "max_lv_v = $&lv"

* power-up from zero: supplies and iref ramp in 1 us, the loads in the next
tran 10n 4u
let last = length(time) - 1
let startup_vbn = v(vbn)[last]
let startup_vcm_drop = v(vcc)[last] - v(vcm)[last]
let startup_vcas_drop = v(vcc)[last] - v(vcas)[last]
echo "startup_vbn = $&startup_vbn"
echo "startup_vcm_drop = $&startup_vcm_drop"
echo "startup_vcas_drop = $&startup_vcas_drop"
.endc
.end
