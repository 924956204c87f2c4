.subckt rx_pad pad vcc vss
* 2 kV pair, about 44 to 54 fF over bias and corners
xesdp vcc pad vss diodevdd_2kv
xesdn vcc pad vss diodevss_2kv
* 11 x 11 um, 165 fF at bcs keeps the pin above 200 fF at mid-rail
xcpad pad vss cap_cmim w=11u l=11u
* pad to esd and termination wire
xwire pad vss cparasitic c=10f
.ends rx_pad
