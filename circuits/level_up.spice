* dvdd to avdd level shifter, true and complement outputs
.subckt level_up in out outb dvdd avdd vss

* complement on dvdd
xmip inb in dvdd dvdd sg13_hv_pmos w=2u l=0.45u
xmin inb in vss vss sg13_hv_nmos w=1u l=0.45u

* cross-coupled stage
* the pull-downs see only dvdd on their gates, so they are wide and the
* cross-coupled loads long, to win at 1.08 V and 0 C
xmn1 xb in vss vss sg13_hv_nmos w=4u l=0.45u
xmn2 x inb vss vss sg13_hv_nmos w=4u l=0.45u
xmp1 xb x avdd avdd sg13_hv_pmos w=0.5u l=2u
xmp2 x xb avdd avdd sg13_hv_pmos w=0.5u l=2u

* output buffers on avdd
xmop out xb avdd avdd sg13_hv_pmos w=2u l=0.45u
xmon out xb vss vss sg13_hv_nmos w=1u l=0.45u
xmbp outb x avdd avdd sg13_hv_pmos w=2u l=0.45u
xmbn outb x vss vss sg13_hv_nmos w=1u l=0.45u

* wire loads
xc1 out vss cparasitic c=10f
xc2 outb vss cparasitic c=10f
.ends
