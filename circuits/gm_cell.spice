* antiphase common-source transconductor with current feedback
.subckt gm_cell inp inn outp outn ib cmi vcm en enb avdd vss

* input quad, 60 um^2 a device for offset, w/l set for 7.1 us after degeneration
xm1a outn inp s1a vss sg13_hv_nmos w=4.2u l=14.2u
xm1b d4 inp s1b vss sg13_hv_nmos w=4.2u l=14.2u
xm2a outp inn s2a vss sg13_hv_nmos w=4.2u l=14.2u
xm2b d4 inn s2b vss sg13_hv_nmos w=4.2u l=14.2u

* m3 is four quad devices, so k3 = 4 kn and its vt tracks the quad
xm3a avdd vcm s3a vss sg13_hv_nmos w=4.2u l=14.2u
xm3b avdd vcm s3b vss sg13_hv_nmos w=4.2u l=14.2u
xm3c avdd vcm s3c vss sg13_hv_nmos w=4.2u l=14.2u
xm3d avdd vcm s3d vss sg13_hv_nmos w=4.2u l=14.2u

* source degeneration, 15.5 kohm a unit
* the hv device alone gives a gm slope near 0.58 at these currents, and
* (gm + gmb) r of about 0.16 brings the cell to 0.5. m3 units carry the same
* resistor so every quad device still carries ib/4.
xr1a s1a s vss rppd w=1u l=60u b=0
xr1b s1b s vss rppd w=1u l=60u b=0
xr2a s2a s vss rppd w=1u l=60u b=0
xr2b s2b s vss rppd w=1u l=60u b=0
xr3a s3a s vss rppd w=1u l=60u b=0
xr3b s3b s vss rppd w=1u l=60u b=0
xr3c s3c s vss rppd w=1u l=60u b=0
xr3d s3d s vss rppd w=1u l=60u b=0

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
xc6 s1a vss cparasitic c=2f
xc7 s1b vss cparasitic c=2f
xc8 s2a vss cparasitic c=2f
xc9 s2b vss cparasitic c=2f
xc10 s3a vss cparasitic c=2f
xc11 s3b vss cparasitic c=2f
xc12 s3c vss cparasitic c=2f
xc13 s3d vss cparasitic c=2f
.ends
