.subckt rx_term p n vss
* 50 ohm a leg at tt, 8 um wide for matching
xrp p cm vss rppd w=8u l=1.27u
xrn cm n vss rppd w=8u l=1.27u
* 2 pF, common-mode return below 80 ohm above 1 GHz
xccm cm vss cap_cmim w=36.5u l=36.5u
.ends rx_term
