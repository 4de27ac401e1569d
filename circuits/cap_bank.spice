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

* 4 x 8 array in two antiparallel halves
* 27.8 um a side brings the bank with its switches to nine times the second
* integrator's capacitance in place at typical
xc1 platep platen cap_cmim w=27.8u l=27.8u
xc2 platep platen cap_cmim w=27.8u l=27.8u
xc3 platep platen cap_cmim w=27.8u l=27.8u
xc4 platep platen cap_cmim w=27.8u l=27.8u
xc5 platep platen cap_cmim w=27.8u l=27.8u
xc6 platep platen cap_cmim w=27.8u l=27.8u
xc7 platep platen cap_cmim w=27.8u l=27.8u
xc8 platep platen cap_cmim w=27.8u l=27.8u
xc9 platep platen cap_cmim w=27.8u l=27.8u
xc10 platep platen cap_cmim w=27.8u l=27.8u
xc11 platep platen cap_cmim w=27.8u l=27.8u
xc12 platep platen cap_cmim w=27.8u l=27.8u
xc13 platep platen cap_cmim w=27.8u l=27.8u
xc14 platep platen cap_cmim w=27.8u l=27.8u
xc15 platep platen cap_cmim w=27.8u l=27.8u
xc16 platep platen cap_cmim w=27.8u l=27.8u
xc17 platen platep cap_cmim w=27.8u l=27.8u
xc18 platen platep cap_cmim w=27.8u l=27.8u
xc19 platen platep cap_cmim w=27.8u l=27.8u
xc20 platen platep cap_cmim w=27.8u l=27.8u
xc21 platen platep cap_cmim w=27.8u l=27.8u
xc22 platen platep cap_cmim w=27.8u l=27.8u
xc23 platen platep cap_cmim w=27.8u l=27.8u
xc24 platen platep cap_cmim w=27.8u l=27.8u
xc25 platen platep cap_cmim w=27.8u l=27.8u
xc26 platen platep cap_cmim w=27.8u l=27.8u
xc27 platen platep cap_cmim w=27.8u l=27.8u
xc28 platen platep cap_cmim w=27.8u l=27.8u
xc29 platen platep cap_cmim w=27.8u l=27.8u
xc30 platen platep cap_cmim w=27.8u l=27.8u
xc31 platen platep cap_cmim w=27.8u l=27.8u
xc32 platen platep cap_cmim w=27.8u l=27.8u
.ends
