.subckt biasgen en enb vbp vbn ready avdd vss

* core
xm1 vbn vbn vss vss sg13_hv_nmos w=2u l=8u
xm2a vbp vbn vr vss sg13_hv_nmos w=2u l=8u
xm2b vbp vbn vr vss sg13_hv_nmos w=2u l=8u
xm2c vbp vbn vr vss sg13_hv_nmos w=2u l=8u
xm2d vbp vbn vr vss sg13_hv_nmos w=2u l=8u
xm3 vbp vbp avdd avdd sg13_hv_pmos w=4u l=8u
xm4 vbn vbp avdd avdd sg13_hv_pmos w=4u l=8u
xr1 vr r1 vss rppd w=0.5u l=32.5u b=0
xr2 r1 r2 vss rppd w=0.5u l=32.5u b=0
xr3 r2 r3 vss rppd w=0.5u l=32.5u b=0
xr4 r3 r4 vss rppd w=0.5u l=32.5u b=0
xr5 r4 r5 vss rppd w=0.5u l=32.5u b=0
xr6 r5 r6 vss rppd w=0.5u l=32.5u b=0
xr7 r6 r7 vss rppd w=0.5u l=32.5u b=0
xr8 r7 vss vss rppd w=0.5u l=32.5u b=0

* start-up
xmu sg enb avdd avdd sg13_hv_pmos w=0.5u l=80u
xmd sg vbn vss vss sg13_hv_nmos w=2u l=8u
xms vbp sg vbn vss sg13_hv_nmos w=1u l=2u

* power-down
xoffp vbp en avdd avdd sg13_hv_pmos w=1u l=1u
xoffn vbn enb vss vss sg13_hv_nmos w=1u l=1u
xoffs sg enb vss vss sg13_hv_nmos w=1u l=1u
xoffr rd enb vss vss sg13_hv_nmos w=1u l=1u

* ready
xmrp rd vbp avdd avdd sg13_hv_pmos w=2u l=8u
xmrn rd vbn vss vss sg13_hv_nmos w=1u l=16u
xcr rd vss cap_cmim w=10u l=10u
xi1p rb rd avdd avdd sg13_hv_pmos w=1u l=2u
xi1n rb rd vss vss sg13_hv_nmos w=0.5u l=2u
xi2p ready rb avdd avdd sg13_hv_pmos w=1u l=0.5u
xi2n ready rb vss vss sg13_hv_nmos w=0.5u l=0.5u

* wire loads
xcwp vbp avdd cparasitic c=50f
xcwn vbn vss cparasitic c=50f
.ends
