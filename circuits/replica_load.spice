* replica output load, matched to the second integrator's
.subckt replica_load outp outn vbn avdd vss

* two dummy transconductor inputs
* quad-sized devices in saturation at a lower current; their gate
* capacitance follows the real quad's, which is all that matters here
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

* the 0.5 pF output load of the filter
xc1 outp vss cap_cmim w=18.3u l=18.3u
xc2 outn vss cap_cmim w=18.3u l=18.3u
.ends
