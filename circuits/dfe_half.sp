.subckt dfe_half inp inn ckp ckn ckdp ckdn selp seln qp qn lp ln trim_pp trim_pn trim_mp trim_mn vcc vss vbn vcas
* one phase of the unrolled tap, drawn as one cell
* slicer at +h1, taken after a one
xsp inp inn ckp ckn app apn trim_pp trim_pn vcc vss vbn vcas slicer
* slicer at -h1, taken after a zero
xsm inp inn ckp ckn amp amn trim_mp trim_mn vcc vss vbn vcas slicer
* select on the other phase's last decision
xmux app apn amp amn selp seln ckdp ckdn qp qn lp ln vcc vss vbn dfe_mux
.ends
