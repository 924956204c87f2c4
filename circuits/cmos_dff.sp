.subckt cmos_dff d clk rst_n q vdd vss qb
* a static master-slave flop on the one clock net: every node is driven in both phases, because the
* stacked and precharged nodes of a single-phase flop were pushed 0.2 V past the rails by each edge

* local clock inverter, loads four pass gates
xm1 clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm2 clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u

* master pass gate, open while clk is low
xm3 d clkb m vss sg13_lv_nmos w=0.4u l=0.13u
xm4 d clk m vdd sg13_lv_pmos w=0.4u l=0.13u

* master forward gate; rst_n sits at the foot of the stack, so in use the stack node is held at vss
xm5 mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm6 mb rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm7 mb m n1 vss sg13_lv_nmos w=0.6u l=0.13u
xm8 n1 rst_n vss vss sg13_lv_nmos w=0.6u l=0.13u

* master keeper, minimum size
xm9 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm10 mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xm11 mf clk m vss sg13_lv_nmos w=0.3u l=0.13u
xm12 mf clkb m vdd sg13_lv_pmos w=0.3u l=0.13u

* slave pass gate, open while clk is high
xm13 mb clk s vss sg13_lv_nmos w=0.4u l=0.13u
xm14 mb clkb s vdd sg13_lv_pmos w=0.4u l=0.13u

* output inverter, drives two flop inputs and a short wire
xm15 q s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xm16 q s vss vss sg13_lv_nmos w=0.4u l=0.13u

* slave keeper and qb; reset holds qb and s high, so q low, with the clock running or held
xm17 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm18 qb rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm19 qb q n2 vss sg13_lv_nmos w=0.5u l=0.13u
xm20 n2 rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xm21 qb clkb s vss sg13_lv_nmos w=0.3u l=0.13u
xm22 qb clk s vdd sg13_lv_pmos w=0.3u l=0.13u

* wire loads
xw1 m vss cparasitic c=0.5f
xw2 mb vss cparasitic c=0.5f
xw3 s vss cparasitic c=0.5f
xw4 q vss cparasitic c=2f
xw5 qb vss cparasitic c=0.5f
xw6 clkb vss cparasitic c=0.5f
.ends
