* one device of each kind at the ends of the card
.subckt in_range a b avdd vss
xn1 a b m vss sg13_hv_nmos w=10u l=0.45u
xn2 m b vss vss sg13_hv_nmos w=0.3u l=10u
xp1 a b avdd avdd sg13_hv_pmos w=40u l=0.4u ng=4
xp2 a b avdd avdd sg13_hv_pmos
+ w=2u l=10u
.ends
