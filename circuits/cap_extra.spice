* first integrator's added capacitance
.subckt cap_extra outp outn vbn avdd vss

* second floating capacitance, equal to the integrator's own
xc1a outp outn cap_cmim w=23.76u l=23.76u
xc1b outp outn cap_cmim w=23.76u l=23.76u
xc2a outn outp cap_cmim w=23.76u l=23.76u
xc2b outn outp cap_cmim w=23.76u l=23.76u

* three dummy transconductor inputs; with the second integrator's gm_a input
* the first integrator carries twice the replica's gate load
xd1_d avdd outp d1 vss sg13_hv_nmos w=4.2u l=7.1u
xd1_s d1 outp sd1 vss sg13_hv_nmos w=4.2u l=7.1u
xd2_d avdd outp d2 vss sg13_hv_nmos w=4.2u l=7.1u
xd2_s d2 outp sd1 vss sg13_hv_nmos w=4.2u l=7.1u
xd3_d avdd outn d3 vss sg13_hv_nmos w=4.2u l=7.1u
xd3_s d3 outn sd1 vss sg13_hv_nmos w=4.2u l=7.1u
xd4_d avdd outn d4 vss sg13_hv_nmos w=4.2u l=7.1u
xd4_s d4 outn sd1 vss sg13_hv_nmos w=4.2u l=7.1u
xd5 sd1 vbn vss vss sg13_hv_nmos w=4u l=8u
xd6_d avdd outp d6 vss sg13_hv_nmos w=4.2u l=7.1u
xd6_s d6 outp sd2 vss sg13_hv_nmos w=4.2u l=7.1u
xd7_d avdd outp d7 vss sg13_hv_nmos w=4.2u l=7.1u
xd7_s d7 outp sd2 vss sg13_hv_nmos w=4.2u l=7.1u
xd8_d avdd outn d8 vss sg13_hv_nmos w=4.2u l=7.1u
xd8_s d8 outn sd2 vss sg13_hv_nmos w=4.2u l=7.1u
xd9_d avdd outn d9 vss sg13_hv_nmos w=4.2u l=7.1u
xd9_s d9 outn sd2 vss sg13_hv_nmos w=4.2u l=7.1u
xd10 sd2 vbn vss vss sg13_hv_nmos w=4u l=8u
xd11_d avdd outp d11 vss sg13_hv_nmos w=4.2u l=7.1u
xd11_s d11 outp sd3 vss sg13_hv_nmos w=4.2u l=7.1u
xd12_d avdd outp d12 vss sg13_hv_nmos w=4.2u l=7.1u
xd12_s d12 outp sd3 vss sg13_hv_nmos w=4.2u l=7.1u
xd13_d avdd outn d13 vss sg13_hv_nmos w=4.2u l=7.1u
xd13_s d13 outn sd3 vss sg13_hv_nmos w=4.2u l=7.1u
xd14_d avdd outn d14 vss sg13_hv_nmos w=4.2u l=7.1u
xd14_s d14 outn sd3 vss sg13_hv_nmos w=4.2u l=7.1u
xd15 sd3 vbn vss vss sg13_hv_nmos w=4u l=8u

* twice the replica's 0.5 pF load, as two copies of its capacitor
xc3 outp vss cap_cmim w=18.3u l=18.3u
xc4 outp vss cap_cmim w=18.3u l=18.3u
xc5 outn vss cap_cmim w=18.3u l=18.3u
xc6 outn vss cap_cmim w=18.3u l=18.3u

* second copy of the integrator's own parasitics and the replica's comparator and switch
xc7 outp vss cap_cmim w=9u l=9u
xc8 outn vss cap_cmim w=9u l=9u
.ends
