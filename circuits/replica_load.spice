* replica's added output load, the second integrator's gm_a input that the first integrator carries
.subckt replica_load outp outn vbn avdd vss

* quad-length devices in saturation at a lower current, a third wider than
* the quad, as a real input loads its node in place
xd1_d avdd outp d1 vss sg13_hv_nmos w=5.6u l=7.1u
xd1_s d1 outp sd vss sg13_hv_nmos w=5.6u l=7.1u
xd2_d avdd outp d2 vss sg13_hv_nmos w=5.6u l=7.1u
xd2_s d2 outp sd vss sg13_hv_nmos w=5.6u l=7.1u
xd3_d avdd outn d3 vss sg13_hv_nmos w=5.6u l=7.1u
xd3_s d3 outn sd vss sg13_hv_nmos w=5.6u l=7.1u
xd4_d avdd outn d4 vss sg13_hv_nmos w=5.6u l=7.1u
xd4_s d4 outn sd vss sg13_hv_nmos w=5.6u l=7.1u
xd5 sd vbn vss vss sg13_hv_nmos w=4u l=8u

xw1 outp vss cparasitic c=5f
xw2 outn vss cparasitic c=5f
.ends
