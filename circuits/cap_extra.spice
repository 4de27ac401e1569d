* first integrator's added capacitance, a second copy of the integrator's own output load
.subckt cap_extra outp outn vcm vbn avdd vss

* floating capacitance, the same four units as the integrator's
xc1a outp outn cap_cmim w=22.94u l=22.94u
xc1b outp outn cap_cmim w=22.94u l=22.94u
xc2a outn outp cap_cmim w=22.94u l=22.94u
xc2b outn outp cap_cmim w=22.94u l=22.94u

* cmfb input pairs with their tails, drains returned to avdd
xm1 ta vbn vss vss sg13_hv_nmos w=3u l=8u
xm2 tb vbn vss vss sg13_hv_nmos w=3u l=8u
xm3 avdd outp ta vss sg13_hv_nmos w=10u l=10u
xm4 avdd vcm ta vss sg13_hv_nmos w=10u l=10u
xm5 avdd outn tb vss sg13_hv_nmos w=10u l=10u
xm6 avdd vcm tb vss sg13_hv_nmos w=10u l=10u

* output devices of gm_a and gm_b, held off: quad drain segments, loads and trims
xo1 outn vss vss vss sg13_hv_nmos w=4.2u l=7.1u
xo2 outp vss vss vss sg13_hv_nmos w=4.2u l=7.1u
xo3 outn vss vss vss sg13_hv_nmos w=4.2u l=7.1u
xo4 outp vss vss vss sg13_hv_nmos w=4.2u l=7.1u
xo5 outp avdd avdd avdd sg13_hv_pmos w=7.2u l=8u
xo6 outn avdd avdd avdd sg13_hv_pmos w=7.2u l=8u
xo7 outp avdd avdd avdd sg13_hv_pmos w=7.2u l=8u
xo8 outn avdd avdd avdd sg13_hv_pmos w=7.2u l=8u
xo9 outp avdd avdd avdd sg13_hv_pmos w=1u l=4u
xo10 outn avdd avdd avdd sg13_hv_pmos w=1u l=4u
xo11 outp avdd avdd avdd sg13_hv_pmos w=1u l=4u
xo12 outn avdd avdd avdd sg13_hv_pmos w=1u l=4u

* three transconductor inputs, which with the second integrator's gm_a make
* twice the second integrator's two
* quad-length devices in saturation at a lower current. In place a real input
* loads its node about 50 fF more than a dummy of its own size, so the dummies
* are a third wider.
xd1_d avdd outp d1 vss sg13_hv_nmos w=5.6u l=7.1u
xd1_s d1 outp sd1 vss sg13_hv_nmos w=5.6u l=7.1u
xd2_d avdd outp d2 vss sg13_hv_nmos w=5.6u l=7.1u
xd2_s d2 outp sd1 vss sg13_hv_nmos w=5.6u l=7.1u
xd3_d avdd outn d3 vss sg13_hv_nmos w=5.6u l=7.1u
xd3_s d3 outn sd1 vss sg13_hv_nmos w=5.6u l=7.1u
xd4_d avdd outn d4 vss sg13_hv_nmos w=5.6u l=7.1u
xd4_s d4 outn sd1 vss sg13_hv_nmos w=5.6u l=7.1u
xd5 sd1 vbn vss vss sg13_hv_nmos w=4u l=8u
xd6_d avdd outp d6 vss sg13_hv_nmos w=5.6u l=7.1u
xd6_s d6 outp sd2 vss sg13_hv_nmos w=5.6u l=7.1u
xd7_d avdd outp d7 vss sg13_hv_nmos w=5.6u l=7.1u
xd7_s d7 outp sd2 vss sg13_hv_nmos w=5.6u l=7.1u
xd8_d avdd outn d8 vss sg13_hv_nmos w=5.6u l=7.1u
xd8_s d8 outn sd2 vss sg13_hv_nmos w=5.6u l=7.1u
xd9_d avdd outn d9 vss sg13_hv_nmos w=5.6u l=7.1u
xd9_s d9 outn sd2 vss sg13_hv_nmos w=5.6u l=7.1u
xd10 sd2 vbn vss vss sg13_hv_nmos w=4u l=8u
xd11_d avdd outp d11 vss sg13_hv_nmos w=5.6u l=7.1u
xd11_s d11 outp sd3 vss sg13_hv_nmos w=5.6u l=7.1u
xd12_d avdd outp d12 vss sg13_hv_nmos w=5.6u l=7.1u
xd12_s d12 outp sd3 vss sg13_hv_nmos w=5.6u l=7.1u
xd13_d avdd outn d13 vss sg13_hv_nmos w=5.6u l=7.1u
xd13_s d13 outn sd3 vss sg13_hv_nmos w=5.6u l=7.1u
xd14_d avdd outn d14 vss sg13_hv_nmos w=5.6u l=7.1u
xd14_s d14 outn sd3 vss sg13_hv_nmos w=5.6u l=7.1u
xd15 sd3 vbn vss vss sg13_hv_nmos w=4u l=8u

* twice the filter's 0.5 pF output load, as two copies of its capacitor
xc3 outp vss cap_cmim w=18.3u l=18.3u
xc4 outp vss cap_cmim w=18.3u l=18.3u
xc5 outn vss cap_cmim w=18.3u l=18.3u
xc6 outn vss cap_cmim w=18.3u l=18.3u

* the drawn integrator's output wiring, from its extraction, with 35 fF taken
* from the coupling so that the cap_ratio bench balances the first integrator
* and the replica against the second integrator
xw1 outp vss cparasitic c=55f
xw2 outn vss cparasitic c=55f
xw3 outp outn cparasitic c=61f
.ends
