* skin loss, R about sqrt(f) from 0.1 to 15 GHz
* corners a factor 5 apart, each branch sqrt(5) stronger
.subckt channel_skin a b length=1
.param rdc={0.19*length} rfirst={0.47*length} ffirst=0.1g
rdc a s0 {rdc}
r1 s0 s1 {rfirst}
l1 s0 s1 {rfirst/(6.2832*ffirst)}
r2 s1 s2 {rfirst*sqrt(5)}
l2 s1 s2 {rfirst/(6.2832*ffirst*sqrt(5))}
r3 s2 s3 {rfirst*5}
l3 s2 s3 {rfirst/(6.2832*ffirst*5)}
r4 s3 b {rfirst*5*sqrt(5)}
l4 s3 b {rfirst/(6.2832*ffirst*5*sqrt(5))}
.ends channel_skin

* dielectric loss, G about f from 0.4 to 12 GHz
* equal caps, corners 0.4, 2 and 10 GHz
.subckt channel_dielectric a gnd length=1
.param cd={90f*length} ffirst=0.4g
c1 a d1 {cd}
r1 d1 gnd {1/(6.2832*ffirst*cd)}
c2 a d2 {cd}
r2 d2 gnd {1/(6.2832*ffirst*5*cd)}
c3 a d3 {cd}
r3 d3 gnd {1/(6.2832*ffirst*25*cd)}
.ends channel_dielectric

* one section, conductors in the order vp vn ap an
* base L and C sit above 50 ohm, the dielectric branches pull it down in band
* vp and vn are uncoupled, so both modes see 50 ohm like the T lines
* only vn and ap couple, kl > kc as in microstrip so the far-end crosstalk stays
.subckt channel_section vp_a vn_a ap_a an_a vp_b vn_b ap_b an_b gnd length=1
.param ls={0.375n*length} cs={112.5f*length} kl=0.24 kc=0.05
xsvp vp_a vp_s channel_skin length={length}
xsvn vn_a vn_s channel_skin length={length}
xsap ap_a ap_s channel_skin length={length}
xsan an_a an_s channel_skin length={length}
lvp vp_s vp_b {ls}
lvn vn_s vn_b {ls}
lap ap_s ap_b {ls}
lan an_s an_b {ls}
kmvnap lvn lap {kl}
cgvp vp_b gnd {cs}
cgvn vn_b gnd {cs*(1-kc)}
cgap ap_b gnd {cs*(1-kc)}
cgan an_b gnd {cs}
cmvnap vn_b ap_b {cs*kc}
xdvp vp_b gnd channel_dielectric length={length}
xdvn vn_b gnd channel_dielectric length={length}
xdap ap_b gnd channel_dielectric length={length}
xdan an_b gnd channel_dielectric length={length}
.ends channel_section

* 16 lossy sections (about 0.14 ns) then the bulk delay, at the trace's own length
.subckt channel vp_in vn_in ap_in an_in vp_out vn_out ap_out an_out gnd
x1 vp_in vn_in ap_in an_in vp1 vn1 ap1 an1 gnd channel_section
x2 vp1 vn1 ap1 an1 vp2 vn2 ap2 an2 gnd channel_section
x3 vp2 vn2 ap2 an2 vp3 vn3 ap3 an3 gnd channel_section
x4 vp3 vn3 ap3 an3 vp4 vn4 ap4 an4 gnd channel_section
x5 vp4 vn4 ap4 an4 vp5 vn5 ap5 an5 gnd channel_section
x6 vp5 vn5 ap5 an5 vp6 vn6 ap6 an6 gnd channel_section
x7 vp6 vn6 ap6 an6 vp7 vn7 ap7 an7 gnd channel_section
x8 vp7 vn7 ap7 an7 vp8 vn8 ap8 an8 gnd channel_section
x9 vp8 vn8 ap8 an8 vp9 vn9 ap9 an9 gnd channel_section
x10 vp9 vn9 ap9 an9 vp10 vn10 ap10 an10 gnd channel_section
x11 vp10 vn10 ap10 an10 vp11 vn11 ap11 an11 gnd channel_section
x12 vp11 vn11 ap11 an11 vp12 vn12 ap12 an12 gnd channel_section
x13 vp12 vn12 ap12 an12 vp13 vn13 ap13 an13 gnd channel_section
x14 vp13 vn13 ap13 an13 vp14 vn14 ap14 an14 gnd channel_section
x15 vp14 vn14 ap14 an14 vp15 vn15 ap15 an15 gnd channel_section
x16 vp15 vn15 ap15 an15 vp16 vn16 ap16 an16 gnd channel_section
* bulk delay, uncoupled, rel=10 keeps the breakpoints few
tvp vp16 gnd vp_out gnd z0=50 td=0.85n rel=10
tvn vn16 gnd vn_out gnd z0=50 td=0.85n rel=10
tap ap16 gnd ap_out gnd z0=50 td=0.85n rel=10
tan an16 gnd an_out gnd z0=50 td=0.85n rel=10
.ends channel
