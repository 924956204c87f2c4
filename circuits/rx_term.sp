.subckt rx_term p n vss
xr1 p cm vss rppd w=2u l=3u
xr2 cm n vss rppd w=2u l=3u
.ends
