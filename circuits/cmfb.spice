* differential-difference common-mode amplifier
.subckt cmfb outp outn vcm cmo en enb vbn avdd vss

* tails, two bias units each
xm1 ta vbn vss vss sg13_hv_nmos w=4u l=8u
xm2 tb vbn vss vss sg13_hv_nmos w=4u l=8u

* input pairs, 100 um^2 a device for offset
xm3 x outp ta vss sg13_hv_nmos w=10u l=10u
xm4 cmo vcm ta vss sg13_hv_nmos w=10u l=10u
xm5 x outn tb vss sg13_hv_nmos w=10u l=10u
xm6 cmo vcm tb vss sg13_hv_nmos w=10u l=10u

* mirror load; cmo rises with the output common mode
xm7 x x avdd avdd sg13_hv_pmos w=8u l=8u
xm8 cmo x avdd avdd sg13_hv_pmos w=8u l=8u

* lead compensation
* the output common mode is an integrator of its own, so the zero of rz and
* cc is needed to bring the two-pole loop back to about 90 degrees at crossover
xrz cmo z vss rppd w=0.5u l=190u b=0
xcc z vss cap_cmim w=40u l=40u

* power-down
xm9 cmo en avdd avdd sg13_hv_pmos w=1u l=1u
xm10 x en avdd avdd sg13_hv_pmos w=1u l=1u

xc1 cmo vss cparasitic c=10f
.ends
