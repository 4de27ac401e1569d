* avdd to dvdd level shifter
.subckt level_down in out dvdd vss

* the thick-oxide gates take the full avdd swing, so two inverters on dvdd suffice
xm1p inb in dvdd dvdd sg13_hv_pmos w=2u l=0.45u
xm1n inb in vss vss sg13_hv_nmos w=1u l=0.45u
xm2p out inb dvdd dvdd sg13_hv_pmos w=2u l=0.45u
xm2n out inb vss vss sg13_hv_nmos w=1u l=0.45u

xc1 out vss cparasitic c=10f
.ends
