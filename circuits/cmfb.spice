* differential-difference common-mode amplifier
.subckt cmfb outp outn vcm cmo en enb vbn avdd vss

* tails, one and a half bias units each, 3.1 uA in all
xm1 ta vbn vss vss sg13_hv_nmos w=3u l=8u
xm2 tb vbn vss vss sg13_hv_nmos w=3u l=8u

* input pairs, 100 um^2 a device for offset
xm3 x outp ta vss sg13_hv_nmos w=10u l=10u
xm4 cmo vcm ta vss sg13_hv_nmos w=10u l=10u
xm5 x outn tb vss sg13_hv_nmos w=10u l=10u
xm6 cmo vcm tb vss sg13_hv_nmos w=10u l=10u

* mirror load; cmo rises with the output common mode
* 64 um^2 keeps the mirror's share of the offset near 0.4 mV
xm7 x x avdd avdd sg13_hv_pmos w=8u l=8u
xm8 cmo x avdd avdd sg13_hv_pmos w=8u l=8u

* compensation, zero near 90 kHz
* cc returns to the mirror gate instead of ground. its current is mirrored back into
* cmo, which doubles its effect, and x sits within 0.2 V of cmo, so cc starts close
* to its working charge at enable.
xrz cmo z vss rppd w=0.5u l=660u b=0
* bottom plate on the low-impedance side
xcc z x cap_cmim w=60u l=60u

* power-down
xm9 cmo en avdd avdd sg13_hv_pmos w=1u l=1u
xm10 x en avdd avdd sg13_hv_pmos w=1u l=1u

xc1 cmo vss cparasitic c=10f
xc2 z vss cparasitic c=5f
.ends
