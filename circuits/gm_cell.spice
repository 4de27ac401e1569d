* antiphase common-source transconductor with current feedback
.subckt gm_cell inp inn outp outn ib cmi vcm en enb avdd vss

* input quad, about 60 um^2 a device for offset
xm1a outn inp s vss sg13_hv_nmos w=3.3u l=18u
xm1b d4 inp s vss sg13_hv_nmos w=3.3u l=18u
xm2a outp inn s vss sg13_hv_nmos w=3.3u l=18u
xm2b d4 inn s vss sg13_hv_nmos w=3.3u l=18u

* m3 is four quad devices, so k3 = 4 kn and its vt tracks the quad
xm3a avdd vcm s vss sg13_hv_nmos w=3.3u l=18u
xm3b avdd vcm s vss sg13_hv_nmos w=3.3u l=18u
xm3c avdd vcm s vss sg13_hv_nmos w=3.3u l=18u
xm3d avdd vcm s vss sg13_hv_nmos w=3.3u l=18u

* current feedback, copies at 256 um^2 for matching
xm4a d4 d4 avdd avdd sg13_hv_pmos w=8u l=16u
xm4b d4 d4 avdd avdd sg13_hv_pmos w=8u l=16u
xm5a d6 d4 avdd avdd sg13_hv_pmos w=8u l=16u
xm5b d6 d4 avdd avdd sg13_hv_pmos w=8u l=16u
xm5c d6 d4 avdd avdd sg13_hv_pmos w=8u l=16u
xm5d d6 d4 avdd avdd sg13_hv_pmos w=8u l=16u
xm6 d6 d6 vss vss sg13_hv_nmos w=32u l=8u
xm7 s d6 vss vss sg13_hv_nmos w=32u l=8u

* ib mirror, one to four; wide so the sink stays saturated with s near 0.3 V
xm8 ib ib vss vss sg13_hv_nmos w=16u l=16u
xm9a s ib vss vss sg13_hv_nmos w=16u l=16u
xm9b s ib vss vss sg13_hv_nmos w=16u l=16u
xm9c s ib vss vss sg13_hv_nmos w=16u l=16u
xm9d s ib vss vss sg13_hv_nmos w=16u l=16u

* tracking loads, 0.45 of m4 each; the trim supplies the rest
xm10p outp d4 avdd avdd sg13_hv_pmos w=7.2u l=16u
xm10n outn d4 avdd avdd sg13_hv_pmos w=7.2u l=16u

* common-mode trim from the cmfb, small gate for a fast loop
xm11p outp cmi avdd avdd sg13_hv_pmos w=1u l=4u
xm11n outn cmi avdd avdd sg13_hv_pmos w=1u l=4u

* power-down
* the quad, m4 to m7 form a loop that needs no ib, so its mirror gates are
* clamped off while en is low to keep it from latching on
xm12 d4 en avdd avdd sg13_hv_pmos w=1u l=1u
xm13 d6 enb vss vss sg13_hv_nmos w=1u l=1u
xm14 ib enb vss vss sg13_hv_nmos w=1u l=1u

* wire loads
xc1 s vss cparasitic c=15f
xc2 d4 vss cparasitic c=10f
xc3 d6 vss cparasitic c=5f
xc4 outp vss cparasitic c=8f
xc5 outn vss cparasitic c=8f
.ends
