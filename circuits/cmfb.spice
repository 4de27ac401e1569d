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
* rz is twelve straight 55 um pieces joined in metal
xrz1 cmo rz1 vss rppd w=0.5u l=55u b=0
xrz2 rz1 rz2 vss rppd w=0.5u l=55u b=0
xrz3 rz2 rz3 vss rppd w=0.5u l=55u b=0
xrz4 rz3 rz4 vss rppd w=0.5u l=55u b=0
xrz5 rz4 rz5 vss rppd w=0.5u l=55u b=0
xrz6 rz5 rz6 vss rppd w=0.5u l=55u b=0
xrz7 rz6 rz7 vss rppd w=0.5u l=55u b=0
xrz8 rz7 rz8 vss rppd w=0.5u l=55u b=0
xrz9 rz8 rz9 vss rppd w=0.5u l=55u b=0
xrz10 rz9 rz10 vss rppd w=0.5u l=55u b=0
xrz11 rz10 rz11 vss rppd w=0.5u l=55u b=0
xrz12 rz11 z vss rppd w=0.5u l=55u b=0
* cc is four 30 um units, bottom plate on the low-impedance side
xcca z x cap_cmim w=30u l=30u
xccb z x cap_cmim w=30u l=30u
xccc z x cap_cmim w=30u l=30u
xccd z x cap_cmim w=30u l=30u

* power-down
xm9 cmo en avdd avdd sg13_hv_pmos w=1u l=1u
xm10 x en avdd avdd sg13_hv_pmos w=1u l=1u
.ends
