* fully differential gm-c integrator
.subckt integrator ina_p ina_n inb_p inb_n outp outn iba ibb vcm cmo cmi en enb vbn avdd vss

xgma ina_p ina_n outp outn iba cmi vcm en enb avdd vss gm_cell
xgmb inb_p inb_n outp outn ibb cmi vcm en enb avdd vss gm_cell
xcmfb outp outn vcm cmo en enb vbn avdd vss cmfb

* floating capacitance in two antiparallel halves, so the bottom plates load both sides alike
* each half is two units inside the generator's 30 um, placed on the diagonals of a 2 x 2 array
xc1a outp outn cap_cmim w=22.94u l=22.94u
xc1b outp outn cap_cmim w=22.94u l=22.94u
xc2a outn outp cap_cmim w=22.94u l=22.94u
xc2b outn outp cap_cmim w=22.94u l=22.94u
.ends
