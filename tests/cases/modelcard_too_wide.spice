* a pmos drawn as one finger of 32 um
.subckt too_wide a b avdd
xp1 a b avdd avdd sg13_hv_pmos w=32u l=8u
.ends
