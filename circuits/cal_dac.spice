* 5-bit current dac on a pedestal, six copies of ib/4
.subckt cal_dac c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b en enb vbp
+ ib1 ib2 ib3 ib4 ib5 ib6 avdd vss

* unit sources on vbp
* one finger of 1u/17.9u carries 0.117 uA against biasgen's 1 uA in 4u/8u, so
* the sum is twice ib/4 and the pedestal is 12.4 units (code 31 gives 3.5 times code 0)
xmped uped vbp avdd avdd sg13_hv_pmos w=12.4u l=17.9u ng=12
xmu4 u4 vbp avdd avdd sg13_hv_pmos w=16u l=17.9u ng=16
xmu3 u3 vbp avdd avdd sg13_hv_pmos w=8u l=17.9u ng=8
xmu2 u2 vbp avdd avdd sg13_hv_pmos w=4u l=17.9u ng=4
xmu1 u1 vbp avdd avdd sg13_hv_pmos w=2u l=17.9u ng=2
xmu0 u0 vbp avdd avdd sg13_hv_pmos w=1u l=17.9u ng=1

* steering switches, sum or ground, so every unit keeps its current
xsped uped enb sum avdd sg13_hv_pmos w=1u l=1u
xs4 u4 c4b sum avdd sg13_hv_pmos w=1u l=1u
xs3 u3 c3b sum avdd sg13_hv_pmos w=1u l=1u
xs2 u2 c2b sum avdd sg13_hv_pmos w=1u l=1u
xs1 u1 c1b sum avdd sg13_hv_pmos w=1u l=1u
xs0 u0 c0b sum avdd sg13_hv_pmos w=1u l=1u
xd4 u4 c4 vss avdd sg13_hv_pmos w=1u l=1u
xd3 u3 c3 vss avdd sg13_hv_pmos w=1u l=1u
xd2 u2 c2 vss avdd sg13_hv_pmos w=1u l=1u
xd1 u1 c1 vss avdd sg13_hv_pmos w=1u l=1u
xd0 u0 c0 vss avdd sg13_hv_pmos w=1u l=1u

* sum turned round to a pmos reference
xmsum sum sum vss vss sg13_hv_nmos w=8u l=16u
xmturn pg sum vss vss sg13_hv_nmos w=8u l=16u
xmpga pg pg avdd avdd sg13_hv_pmos w=8u l=32u
xmpgb pg pg avdd avdd sg13_hv_pmos w=8u l=32u

* six copies of half the sum, 256 um^2 each for matching between cells
xmo1 ib1 pg avdd avdd sg13_hv_pmos w=8u l=32u
xmo2 ib2 pg avdd avdd sg13_hv_pmos w=8u l=32u
xmo3 ib3 pg avdd avdd sg13_hv_pmos w=8u l=32u
xmo4 ib4 pg avdd avdd sg13_hv_pmos w=8u l=32u
xmo5 ib5 pg avdd avdd sg13_hv_pmos w=8u l=32u
xmo6 ib6 pg avdd avdd sg13_hv_pmos w=8u l=32u

* power-down
xoffp pg en avdd avdd sg13_hv_pmos w=1u l=1u
xoffn sum enb vss vss sg13_hv_nmos w=1u l=1u

* wire loads
xc1 pg avdd cparasitic c=60f
xc2 sum vss cparasitic c=20f
.ends
