* a width that is not a number
.subckt garbled a b vss
xn1 a b vss vss sg13_hv_nmos w=4.2x l=2u
.ends
