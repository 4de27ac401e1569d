* replica output load, matched to the second integrator's
.subckt replica_load outp outn vbn avdd vss

* two dummy transconductor inputs
* quad-sized devices in saturation at a lower current; their gate
* capacitance follows the real quad's, which is all that matters here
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

* the 0.5 pF output load of the filter
xc1 outp vss cap_cmim w=18.3u l=18.3u
xc2 outn vss cap_cmim w=18.3u l=18.3u
.ends
