.subckt ac_couple inp inn outp outn vcm vss
* 3.7 pF with 31.5 kohm gives about 115 ns at tt
* bottom plate on the termination side, its load lands on 25 ohm
xcp inp outp cap_cmim w=49.5u l=49.5u
xcn inn outn cap_cmim w=49.5u l=49.5u
* bottom plate and wire, about 10 % of the cmim
xwbp inp vss cparasitic c=370f
xwbn inn vss cparasitic c=370f
* 31.5 kohm bias, 3 uA of base current drops 94 mV
xrp outp vcm vss rhigh w=1u l=21u
xrn outn vcm vss rhigh w=1u l=21u
* top plate to ctle input wire
xwtp outp vss cparasitic c=5f
xwtn outn vss cparasitic c=5f
.ends ac_couple
