.subckt cmos_latch_r d ck ckb rst_n q vdd vss
* input pass gate, open while ck is high; equal widths so that the edges of ck and ckb cancel on x
xm1 d ck x vss sg13_lv_nmos w=0.3u l=0.13u
xm2 d ckb x vdd sg13_lv_pmos w=0.3u l=0.13u

* forward gate, a nand of x and rst_n: rst_n low holds qb high, and so q low, whatever the clock and x do,
* open or closed; rst_n sits at the foot of the stack, so in use the stack node is held at vss
xm3 qb x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* only holds qb up in reset; at the kit's minimum it couples least of rst_n's rising edge into qb, which at
* 0.3 um lifted qb to 1.314 V at fast as the release met an open latch
xm4 qb rst_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
* two in series at twice the latch's minimum width pull down as its single forward device
xm5 qb x n1 vss sg13_lv_nmos w=0.3u l=0.13u
xm6 n1 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* output inverter, as in cmos_latch
xm7 q qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xm8 q qb vss vss sg13_lv_nmos w=0.2u l=0.13u

* keeper pass gate from q, open while ck is low
xm9 q ckb x vss sg13_lv_nmos w=0.3u l=0.13u
xm10 q ck x vdd sg13_lv_pmos w=0.3u l=0.13u

* wire loads
xw1 x vss cparasitic c=0.5f
xw2 qb vss cparasitic c=0.5f
xw3 q vss cparasitic c=2f
.ends
