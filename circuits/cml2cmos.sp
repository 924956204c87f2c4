.subckt cml2cmos inp inn out vcc vdd vss vbn
* followers, about 85 uA a side set by the divider
xq1 vcc inp ep vss npn13G2 Nx=1
xq2 vcc inn en vss npn13G2 Nx=1

* divider to 0.62 of the follower output, so the pair sits near 0.8 to 1.1 V over corners
* and no gate passes 1.32 V at the fast corner; the ratio holds because both legs are rhigh
xr1 ep lp vss rhigh w=1u l=4.5u
xr2 lp vss vss rhigh w=1u l=7.5u
xr3 en ln vss rhigh w=1u l=4.5u
xr4 ln vss vss rhigh w=1u l=7.5u

* two mirror amplifiers of opposite sense give a and ab with like edges;
* the cross-coupled pair below then switches where they cross, which holds the duty cycle
* pairs at 12 uA/um, gm/id near 15, low vgs for tail headroom at the cold corner
xm1 dpa lp taila vss sg13_lv_nmos w=4u l=0.13u
xm2 a ln taila vss sg13_lv_nmos w=4u l=0.13u
xm3 dpb ln tailb vss sg13_lv_nmos w=4u l=0.13u
xm4 ab lp tailb vss sg13_lv_nmos w=4u l=0.13u
* one tail unit each
xm5 taila vbn vss vss sg13_lv_nmos w=4u l=1u
xm6 tailb vbn vss vss sg13_lv_nmos w=4u l=1u

* mirror loads, 2 um keeps the diode above the pair's source at the fast corner
xm7 dpa dpa vdd vdd sg13_lv_pmos w=2u l=0.13u
xm8 a dpa vdd vdd sg13_lv_pmos w=2u l=0.13u
xm9 dpb dpb vdd vdd sg13_lv_pmos w=2u l=0.13u
xm10 ab dpb vdd vdd sg13_lv_pmos w=2u l=0.13u

* first inverters, ratio 2 trips near mid-swing of a
xm11 b a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xm12 b a vss vss sg13_lv_nmos w=0.6u l=0.13u
xm13 bb ab vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xm14 bb ab vss vss sg13_lv_nmos w=0.6u l=0.13u

* cross-coupled pair at half strength
xm15 bb b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm16 bb b vss vss sg13_lv_nmos w=0.3u l=0.13u
xm17 b bb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm18 b bb vss vss sg13_lv_nmos w=0.3u l=0.13u

* output, drives a divider clock or two flop inputs; nmos 1 um centres the duty cycle
xm19 out b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xm20 out b vss vss sg13_lv_nmos w=1u l=0.13u
* equal load on bb
xm21 outb bb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xm22 outb bb vss vss sg13_lv_nmos w=1u l=0.13u

* wire loads
xw1 lp vss cparasitic c=1f
xw2 ln vss cparasitic c=1f
xw3 a vss cparasitic c=1f
xw4 ab vss cparasitic c=1f
xw5 out vss cparasitic c=2f
xw6 outb vss cparasitic c=1f
.ends
