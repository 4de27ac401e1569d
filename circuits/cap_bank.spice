* ecg range capacitor bank, floating between an integrator's outputs
.subckt cap_bank outp outn vcm ecg ecgb avdd vss

* plate switches
* the nmos carries the low end of the ramp's swing and the pmos the high end,
* where the nmos is in subthreshold at 3.0 v, slow and 0 c. together they keep
* the path under 370 ohm, 15 ns with the bank. even finger counts put the
* smaller diffusion on the output, which carries it in both ranges.
xnp outp ecg platep vss sg13_hv_nmos w=24u l=0.45u ng=4
xpp outp ecgb platep avdd sg13_hv_pmos w=48u l=0.4u ng=6
xnn outn ecg platen vss sg13_hv_nmos w=24u l=0.45u ng=4
xpn outn ecgb platen avdd sg13_hv_pmos w=48u l=0.4u ng=6

* plates held at vcm in the 100 khz range
* minimum size, since they only hold the plates
xhp platep ecgb vcm vss sg13_hv_nmos w=0.5u l=0.45u
xhn platen ecgb vcm vss sg13_hv_nmos w=0.5u l=0.45u

* device capacitance in series pairs
* an integrator's own capacitance is 18 % device and wiring, which moves little
* over the corners, against the mim's 10 %. the pairs make 15 % of the bank, so
* the bank follows the integrator at slow and fast. each gate sits on a plate
* and the channels share middle, near vss, which keeps them inverted over the
* swing.
xgp1 middle platep middle vss sg13_hv_nmos w=85u l=10u ng=9
xgp2 middle platep middle vss sg13_hv_nmos w=85u l=10u ng=9
xgp3 middle platep middle vss sg13_hv_nmos w=85u l=10u ng=9
xgn1 middle platen middle vss sg13_hv_nmos w=85u l=10u ng=9
xgn2 middle platen middle vss sg13_hv_nmos w=85u l=10u ng=9
xgn3 middle platen middle vss sg13_hv_nmos w=85u l=10u ng=9

* middle to vss in the 100 khz range
* it floats in the ecg range, so the pairs add only the junction of middle to
* the common-mode load
xbleed middle ecgb vss vss sg13_hv_nmos w=0.5u l=0.45u

* 4 x 8 array in two antiparallel halves
* 25.66 um a side brings the bank with its pairs and switches to nine times
* the second integrator's capacitance in place
xc1 platep platen cap_cmim w=25.66u l=25.66u
xc2 platep platen cap_cmim w=25.66u l=25.66u
xc3 platep platen cap_cmim w=25.66u l=25.66u
xc4 platep platen cap_cmim w=25.66u l=25.66u
xc5 platep platen cap_cmim w=25.66u l=25.66u
xc6 platep platen cap_cmim w=25.66u l=25.66u
xc7 platep platen cap_cmim w=25.66u l=25.66u
xc8 platep platen cap_cmim w=25.66u l=25.66u
xc9 platep platen cap_cmim w=25.66u l=25.66u
xc10 platep platen cap_cmim w=25.66u l=25.66u
xc11 platep platen cap_cmim w=25.66u l=25.66u
xc12 platep platen cap_cmim w=25.66u l=25.66u
xc13 platep platen cap_cmim w=25.66u l=25.66u
xc14 platep platen cap_cmim w=25.66u l=25.66u
xc15 platep platen cap_cmim w=25.66u l=25.66u
xc16 platep platen cap_cmim w=25.66u l=25.66u
xc17 platen platep cap_cmim w=25.66u l=25.66u
xc18 platen platep cap_cmim w=25.66u l=25.66u
xc19 platen platep cap_cmim w=25.66u l=25.66u
xc20 platen platep cap_cmim w=25.66u l=25.66u
xc21 platen platep cap_cmim w=25.66u l=25.66u
xc22 platen platep cap_cmim w=25.66u l=25.66u
xc23 platen platep cap_cmim w=25.66u l=25.66u
xc24 platen platep cap_cmim w=25.66u l=25.66u
xc25 platen platep cap_cmim w=25.66u l=25.66u
xc26 platen platep cap_cmim w=25.66u l=25.66u
xc27 platen platep cap_cmim w=25.66u l=25.66u
xc28 platen platep cap_cmim w=25.66u l=25.66u
xc29 platen platep cap_cmim w=25.66u l=25.66u
xc30 platen platep cap_cmim w=25.66u l=25.66u
xc31 platen platep cap_cmim w=25.66u l=25.66u
xc32 platen platep cap_cmim w=25.66u l=25.66u
.ends
