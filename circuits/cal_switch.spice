* replica reset switch across the ramp outputs
.subckt cal_switch outp outn reset resetb avdd vss

* transmission gate, both halves conducting near vcm, which keeps
* the on-resistance under 1 kohm at 3.0 V and 0 C
xmn outp reset outn vss sg13_hv_nmos w=6u l=0.45u
xmp outp resetb outn avdd sg13_hv_pmos w=12u l=0.45u ng=2

xc1 reset vss cparasitic c=5f
xc2 resetb vss cparasitic c=5f
.ends
