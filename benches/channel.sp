channel
.include $ROOT/channel/channel.sp

* victim driven, 200 mVppd open circuit behind 2 x 50 ohm
vsp sp 0 dc 0 ac 0.1
vsn sn 0 dc 0 ac 0.1 180
rsp sp vp_in 50
rsn sn vn_in 50
xthru vp_in vn_in ap_in an_in vp_out vn_out ap_out an_out 0 channel
rap ap_in 0 50
ran an_in 0 50
rlp vp_out 0 50
rln vn_out 0 50
rlap ap_out 0 50
rlan an_out 0 50

* neighbour driven, victim quiet
vxp xp 0 dc 0 ac 0.1
vxn xn 0 dc 0 ac 0.1 180
rxp xp xap_in 50
rxn xn xan_in 50
xfext xvp_in xvn_in xap_in xan_in xvp_out xvn_out xap_out xan_out 0 channel
rxvp xvp_in 0 50
rxvn xvn_in 0 50
rxlp xvp_out 0 50
rxln xvn_out 0 50
rxlap xap_out 0 50
rxlan xan_out 0 50

.control
set num_threads=1
ac lin 1000 10meg 10g
let sdd21 = 2*(v(vp_out)-v(vn_out))/0.2
let sdd21_fext = 2*(v(xvp_out)-v(xvn_out))/0.2
let loss = -db(sdd21)
let fext = db(sdd21_fext)
let launch = 1000*mag(v(vp_in)-v(vn_in))
meas ac loss_db find loss at=5g
meas ac fext_db find fext at=5g
meas ac launch_mvppd find launch at=10meg
.endc
.end
