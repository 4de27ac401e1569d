* an nmos one segment too long
.subckt too_long a b vss
xn1 a b vss vss sg13_hv_nmos w=4.2u l=14.2u
.ends
