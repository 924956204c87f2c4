.subckt slicer inp inn ckp ckn outp outn trimp trimn vcc vss vbn vcas
* preamp loads, 0.2 V drop at 0.5 mA
xrl1 vcc trimp vss rppd w=2u l=2.83u
xrl2 vcc trimn vss rppd w=2u l=2.83u

* cascodes on vcas, hold the pair near 0.8 V collector to emitter
xq3 trimn vcas c1 vss npn13G2 Nx=1
xq4 trimp vcas c2 vss npn13G2 Nx=1

* input pair, 0.5 mA each near a quarter of peak fT
xq1 c1 inp e1 vss npn13G2 Nx=1
xq2 c2 inn e2 vss npn13G2 Nx=1

* degeneration, sets 2 mV per dac unit
xre e1 e2 vss rppd w=1u l=1.65u

* split tails, 10 units each, no dc drop in the degeneration
xmt1 e1 vbn vss vss sg13_lv_nmos w=4u l=1u m=10
xmt2 e2 vbn vss vss sg13_lv_nmos w=4u l=1u m=10

* master loads, 0.25 V swing at 0.8 mA, fast recovery from the previous decision
xrm1 vcc mp vss rppd w=1u l=0.94u
xrm2 vcc mn vss rppd w=1u l=0.94u

* master track pair, Nx=1 at 0.4 mA a side
xqm1 mn trimp mt vss npn13G2 Nx=1
xqm2 mp trimn mt vss npn13G2 Nx=1

* master hold pair, same size for symmetric loading
xqm3 mn mp mh vss npn13G2 Nx=1
xqm4 mp mn mh vss npn13G2 Nx=1

* master clock pair, tracks while ck is low
xqm5 mt ckn mtail vss npn13G2 Nx=1
xqm6 mh ckp mtail vss npn13G2 Nx=1

* master tail, 16 units
xmm mtail vbn vss vss sg13_lv_nmos w=4u l=1u m=16

* slave loads, 0.3 V swing at 0.6 mA
xrs1 vcc outp vss rppd w=1u l=1.67u
xrs2 vcc outn vss rppd w=1u l=1.67u

* slave track pair, Nx=1 at 0.3 mA a side
xqs1 outn mp st vss npn13G2 Nx=1
xqs2 outp mn st vss npn13G2 Nx=1

* slave hold pair, same size for symmetric loading
xqs3 outn outp sh vss npn13G2 Nx=1
xqs4 outp outn sh vss npn13G2 Nx=1

* slave neutralisation, off devices (emitter on base) whose base-collector capacitance from the
* opposite output cancels that of the track pair, which otherwise pulled the master towards the last decision
xqn1 outp mp en1 vss npn13G2 Nx=1
xqn2 outn mn en2 vss npn13G2 Nx=1
* emitter to base through 0.65 kohm, not a wire: ngspice's newton start fails on an npn13G2 whose
* base and emitter share a node, and every deck with a slicer then needed gmin stepping
xrn1 en1 mp vss rppd w=0.5u l=1u
xrn2 en2 mn vss rppd w=0.5u l=1u

* slave clock pair, tracks while ck is high
xqs5 st ckp stail vss npn13G2 Nx=1
xqs6 sh ckn stail vss npn13G2 Nx=1

* slave tail, 12 units
xms stail vbn vss vss sg13_lv_nmos w=4u l=1u m=12

.ends
