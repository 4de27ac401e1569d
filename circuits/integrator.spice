* fully differential gm-c integrator
.subckt integrator ina_p ina_n inb_p inb_n outp outn iba ibb vcm cmo cmi en enb vbn avdd vss

xgma ina_p ina_n outp outn iba cmi vcm en enb avdd vss gm_cell
xgmb inb_p inb_n outp outn ibb cmi vcm en enb avdd vss gm_cell
xcmfb outp outn vcm cmo en enb vbn avdd vss cmfb

* floating capacitance in two antiparallel halves, so the bottom plates load both sides alike
xc1 outp outn cap_cmim w=33.6u l=33.6u
xc2 outn outp cap_cmim w=33.6u l=33.6u

* wire loads
xc3 outp vss cparasitic c=20f
xc4 outn vss cparasitic c=20f
xc5 cmi vss cparasitic c=5f
.ends
