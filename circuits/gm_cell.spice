* antiphase common-source transconductor with current feedback
.subckt gm_cell inp inn outp outn ib cmi vcm en enb avdd vss

* input quad, 60 um^2 per device for offset, w/l set for 7.1 us after degeneration
* each device is two 7.1 um segments in series, inside the model's length range
xm1a_d outn inp m1a vss sg13_hv_nmos w=4.2u l=7.1u
xm1a_s m1a inp s1a vss sg13_hv_nmos w=4.2u l=7.1u
xm1b_d d4 inp m1b vss sg13_hv_nmos w=4.2u l=7.1u
xm1b_s m1b inp s1b vss sg13_hv_nmos w=4.2u l=7.1u
xm2a_d outp inn m2a vss sg13_hv_nmos w=4.2u l=7.1u
xm2a_s m2a inn s2a vss sg13_hv_nmos w=4.2u l=7.1u
xm2b_d d4 inn m2b vss sg13_hv_nmos w=4.2u l=7.1u
xm2b_s m2b inn s2b vss sg13_hv_nmos w=4.2u l=7.1u

* m3 is four quad devices, so k3 = 4 kn and its vt tracks the quad
xm3a_d avdd vcm m3a vss sg13_hv_nmos w=4.2u l=7.1u
xm3a_s m3a vcm s3a vss sg13_hv_nmos w=4.2u l=7.1u
xm3b_d avdd vcm m3b vss sg13_hv_nmos w=4.2u l=7.1u
xm3b_s m3b vcm s3b vss sg13_hv_nmos w=4.2u l=7.1u
xm3c_d avdd vcm m3c vss sg13_hv_nmos w=4.2u l=7.1u
xm3c_s m3c vcm s3c vss sg13_hv_nmos w=4.2u l=7.1u
xm3d_d avdd vcm m3d vss sg13_hv_nmos w=4.2u l=7.1u
xm3d_s m3d vcm s3d vss sg13_hv_nmos w=4.2u l=7.1u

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

* current feedback, copies at 256 um^2 for matching, in 8 um segments
xm4a_d d4 d4 m4a avdd sg13_hv_pmos w=8u l=8u
xm4a_s m4a d4 avdd avdd sg13_hv_pmos w=8u l=8u
xm4b_d d4 d4 m4b avdd sg13_hv_pmos w=8u l=8u
xm4b_s m4b d4 avdd avdd sg13_hv_pmos w=8u l=8u
xm5a_d d6 d4 m5a avdd sg13_hv_pmos w=8u l=8u
xm5a_s m5a d4 avdd avdd sg13_hv_pmos w=8u l=8u
xm5b_d d6 d4 m5b avdd sg13_hv_pmos w=8u l=8u
xm5b_s m5b d4 avdd avdd sg13_hv_pmos w=8u l=8u
xm5c_d d6 d4 m5c avdd sg13_hv_pmos w=8u l=8u
xm5c_s m5c d4 avdd avdd sg13_hv_pmos w=8u l=8u
xm5d_d d6 d4 m5d avdd sg13_hv_pmos w=8u l=8u
xm5d_s m5d d4 avdd avdd sg13_hv_pmos w=8u l=8u
xm6 d6 d6 vss vss sg13_hv_nmos w=32u l=8u ng=4
xm7 s d6 vss vss sg13_hv_nmos w=32u l=8u ng=4

* ib mirror, one to four; wide so the sink stays saturated with s near 0.3 V
xm8_d ib ib m8 vss sg13_hv_nmos w=16u l=8u ng=2
xm8_s m8 ib vss vss sg13_hv_nmos w=16u l=8u ng=2
xm9a_d s ib m9a vss sg13_hv_nmos w=16u l=8u ng=2
xm9a_s m9a ib vss vss sg13_hv_nmos w=16u l=8u ng=2
xm9b_d s ib m9b vss sg13_hv_nmos w=16u l=8u ng=2
xm9b_s m9b ib vss vss sg13_hv_nmos w=16u l=8u ng=2
xm9c_d s ib m9c vss sg13_hv_nmos w=16u l=8u ng=2
xm9c_s m9c ib vss vss sg13_hv_nmos w=16u l=8u ng=2
xm9d_d s ib m9d vss sg13_hv_nmos w=16u l=8u ng=2
xm9d_s m9d ib vss vss sg13_hv_nmos w=16u l=8u ng=2

* tracking loads, 0.45 of m4 each; the trim supplies the rest
xm10p_d outp d4 m10p avdd sg13_hv_pmos w=7.2u l=8u
xm10p_s m10p d4 avdd avdd sg13_hv_pmos w=7.2u l=8u
xm10n_d outn d4 m10n avdd sg13_hv_pmos w=7.2u l=8u
xm10n_s m10n d4 avdd avdd sg13_hv_pmos w=7.2u l=8u

* common-mode trim from the cmfb, small gate for a fast loop
xm11p outp cmi avdd avdd sg13_hv_pmos w=1u l=4u
xm11n outn cmi avdd avdd sg13_hv_pmos w=1u l=4u

* power-down
* the quad, m4 to m7 form a loop that needs no ib, so its mirror gates are
* clamped off while en is low to keep it from latching on
xm12 d4 en avdd avdd sg13_hv_pmos w=1u l=1u
xm13 d6 enb vss vss sg13_hv_nmos w=1u l=1u
xm14 ib enb vss vss sg13_hv_nmos w=1u l=1u
.ends
