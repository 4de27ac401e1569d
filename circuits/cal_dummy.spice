* dummy of the comparator's and the reset switch's load on the replica's outputs
.subckt cal_dummy outp outn vcm vbn avdd vss

* preamplifier input pairs
* each output is paired with a device at vcm, as the comparator pairs each ramp
* input with a threshold tap, so the shared source follows half the output swing
xm1a avdd outp s1 vss sg13_hv_nmos w=16u l=3.5u ng=2
xm1b avdd vcm s1 vss sg13_hv_nmos w=16u l=3.5u ng=2
xm2a avdd outn s2 vss sg13_hv_nmos w=16u l=3.5u ng=2
xm2b avdd vcm s2 vss sg13_hv_nmos w=16u l=3.5u ng=2

* tails, one bias unit per pair against the comparator's two, to save current
xt1 s1 vbn vss vss sg13_hv_nmos w=2u l=8u
xt2 s2 vbn vss vss sg13_hv_nmos w=2u l=8u

* reset switch, held open
xmn outp vss outn vss sg13_hv_nmos w=6u l=0.45u
xmp outp avdd outn avdd sg13_hv_pmos w=12u l=0.45u ng=2

xw1 outp vss cparasitic c=5f
xw2 outn vss cparasitic c=5f
.ends
