.subckt tspc_dff d clk rst_n q vdd vss qb
* input stage, follows d while clk low
xm1 s1 d vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* series pair, wider pmos to match the 0.3 um nmos
xm2 x clk s1 vdd sg13_lv_pmos w=0.5u l=0.13u
* minimum width, x falls through one device
xm3 x d vss vss sg13_lv_nmos w=0.3u l=0.13u

* precharged stage, evaluates while clk high
xm4 y clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
* stack sized so y falls before the output stack conducts
xm5 y x s2 vss sg13_lv_nmos w=0.5u l=0.13u
xm6 s2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u

* output stage, qb = not y while clk high
xm7 qb y vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* three-high stack, 0.4 um keeps it weaker than the y pull-down
xm8 qb clk s3 vss sg13_lv_nmos w=0.4u l=0.13u
xm9 s3 y s4 vss sg13_lv_nmos w=0.4u l=0.13u
xm10 s4 rst_n vss vss sg13_lv_nmos w=0.4u l=0.13u

* reset holds qb high, so q low
xm11 qb rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* output inverter, drives two flop inputs and a short wire
xm12 q qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xm13 q qb vss vss sg13_lv_nmos w=0.4u l=0.13u

* wire loads
xw1 x vss cparasitic c=0.5f
xw2 y vss cparasitic c=0.5f
xw3 qb vss cparasitic c=0.5f
xw4 q vss cparasitic c=2f
.ends
