.subckt comparator rampp rampn thp thn strobe strobeb cmp en enb vbp vbn avdd vss

* bias gating
xgn nbias en vbn vss sg13_hv_nmos w=0.5u l=0.5u
xgp pbias enb vbp avdd sg13_hv_pmos w=0.5u l=0.5u
xon nbias enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xop pbias en avdd avdd sg13_hv_pmos w=0.5u l=0.5u

* tails, two bias units each
xt1a s1 nbias vss vss sg13_hv_nmos w=2u l=8u
xt1b s1 nbias vss vss sg13_hv_nmos w=2u l=8u
xt2a s2 nbias vss vss sg13_hv_nmos w=2u l=8u
xt2b s2 nbias vss vss sg13_hv_nmos w=2u l=8u

* input pairs
* each pair compares a ramp input with the threshold tap of the same sign, so both
* pairs sit near balance at the trip point and their tail mismatch drops out.
* 56 um2 a device for a trip sigma under 0.5 %, while their drain and overlap
* capacitance on x and y keeps the lag near 9.2 ns at typical
xm1a x rampp s1 vss sg13_hv_nmos w=16u l=3.5u ng=2
xm1b y thp s1 vss sg13_hv_nmos w=16u l=3.5u ng=2
xm2a y rampn s2 vss sg13_hv_nmos w=16u l=3.5u ng=2
xm2b x thn s2 vss sg13_hv_nmos w=16u l=3.5u ng=2

* loads, half the node current in a small diode for gain and speed
xlx x pbias avdd avdd sg13_hv_pmos w=4u l=8u
xly y pbias avdd avdd sg13_hv_pmos w=4u l=8u
xdx x x avdd avdd sg13_hv_pmos w=1u l=4u
xdy y y avdd avdd sg13_hv_pmos w=1u l=4u
xcx x vss cparasitic c=2f
xcy y vss cparasitic c=2f

* strongarm latch
* input pair at 2 um2, since its offset reaches the ramp divided only by the
* preamplifier's gain of about 4.7
xst tail strobe vss vss sg13_hv_nmos w=2u l=0.5u
xia pa y tail vss sg13_hv_nmos w=2u l=1u
xib pb x tail vss sg13_hv_nmos w=2u l=1u
xna ly lx pa vss sg13_hv_nmos w=1u l=0.5u
xnb lx ly pb vss sg13_hv_nmos w=1u l=0.5u
xpa ly lx avdd avdd sg13_hv_pmos w=1u l=0.5u
xpb lx ly avdd avdd sg13_hv_pmos w=1u l=0.5u
xra ly strobe avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xrb lx strobe avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xrc pa strobe avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xrd pb strobe avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xclx lx vss cparasitic c=1f
xcly ly vss cparasitic c=1f

* buffers keep the latch state off the strongarm outputs
xus1 s ly avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xus2 s ly vss vss sg13_hv_nmos w=0.5u l=0.5u
xur1 r lx avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xur2 r lx vss vss sg13_hv_nmos w=0.5u l=0.5u

* sr latch
xq1 q1 r avdd avdd sg13_hv_pmos w=1u l=0.5u
xq2 q qb q1 avdd sg13_hv_pmos w=1u l=0.5u
xq3 q r vss vss sg13_hv_nmos w=0.5u l=0.5u
xq4 q qb vss vss sg13_hv_nmos w=0.5u l=0.5u
xb1 b1 s avdd avdd sg13_hv_pmos w=1u l=0.5u
xb2 qb q b1 avdd sg13_hv_pmos w=1u l=0.5u
xb3 qb s vss vss sg13_hv_nmos w=0.5u l=0.5u
xb4 qb q vss vss sg13_hv_nmos w=0.5u l=0.5u

* output, held low while disabled
xo1 qn q avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xo2 qn en avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xo3 qn q o3 vss sg13_hv_nmos w=0.5u l=0.5u
xo4 o3 en vss vss sg13_hv_nmos w=0.5u l=0.5u
xo5 cmp qn avdd avdd sg13_hv_pmos w=1u l=0.5u
xo6 cmp qn vss vss sg13_hv_nmos w=0.5u l=0.5u

.ends comparator
