* first integrator's added capacitance
.subckt cap_extra outp outn vbn avdd vss

* second floating capacitance, equal to the integrator's own
xc1 outp outn cap_cmim w=33.6u l=33.6u
xc2 outn outp cap_cmim w=33.6u l=33.6u

* three dummy transconductor inputs; with the second integrator's gm_a input
* the first integrator carries twice the replica's gate load
xd1 avdd outp sd1 vss sg13_hv_nmos w=4.2u l=14.2u
xd2 avdd outp sd1 vss sg13_hv_nmos w=4.2u l=14.2u
xd3 avdd outn sd1 vss sg13_hv_nmos w=4.2u l=14.2u
xd4 avdd outn sd1 vss sg13_hv_nmos w=4.2u l=14.2u
xd5 sd1 vbn vss vss sg13_hv_nmos w=4u l=8u
xd6 avdd outp sd2 vss sg13_hv_nmos w=4.2u l=14.2u
xd7 avdd outp sd2 vss sg13_hv_nmos w=4.2u l=14.2u
xd8 avdd outn sd2 vss sg13_hv_nmos w=4.2u l=14.2u
xd9 avdd outn sd2 vss sg13_hv_nmos w=4.2u l=14.2u
xd10 sd2 vbn vss vss sg13_hv_nmos w=4u l=8u
xd11 avdd outp sd3 vss sg13_hv_nmos w=4.2u l=14.2u
xd12 avdd outp sd3 vss sg13_hv_nmos w=4.2u l=14.2u
xd13 avdd outn sd3 vss sg13_hv_nmos w=4.2u l=14.2u
xd14 avdd outn sd3 vss sg13_hv_nmos w=4.2u l=14.2u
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
