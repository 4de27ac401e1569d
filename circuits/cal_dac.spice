* 5-bit current dac on a pedestal, six copies of ib/4
.subckt cal_dac c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b en enb vbp
+ ib1 ib2 ib3 ib4 ib5 ib6 avdd vss

* unit sources on vbp, two 8.95 um segments per unit
* one finger of 1u/17.9u carries 0.117 uA against biasgen's 1 uA in 4u/8u, so
* the sum is twice ib/4 and the pedestal is 12.4 units (code 31 gives 3.5 times code 0)
xmped_d uped vbp mped avdd sg13_hv_pmos w=12.4u l=8.95u ng=12
xmped_s mped vbp avdd avdd sg13_hv_pmos w=12.4u l=8.95u ng=12
xmu4_d u4 vbp mu4 avdd sg13_hv_pmos w=16u l=8.95u ng=16
xmu4_s mu4 vbp avdd avdd sg13_hv_pmos w=16u l=8.95u ng=16
xmu3_d u3 vbp mu3 avdd sg13_hv_pmos w=8u l=8.95u ng=8
xmu3_s mu3 vbp avdd avdd sg13_hv_pmos w=8u l=8.95u ng=8
xmu2_d u2 vbp mu2 avdd sg13_hv_pmos w=4u l=8.95u ng=4
xmu2_s mu2 vbp avdd avdd sg13_hv_pmos w=4u l=8.95u ng=4
xmu1_d u1 vbp mu1 avdd sg13_hv_pmos w=2u l=8.95u ng=2
xmu1_s mu1 vbp avdd avdd sg13_hv_pmos w=2u l=8.95u ng=2
xmu0_d u0 vbp mu0 avdd sg13_hv_pmos w=1u l=8.95u
xmu0_s mu0 vbp avdd avdd sg13_hv_pmos w=1u l=8.95u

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
xmsum_d sum sum msum vss sg13_hv_nmos w=8u l=8u
xmsum_s msum sum vss vss sg13_hv_nmos w=8u l=8u
xmturn_d pg sum mturn vss sg13_hv_nmos w=8u l=8u
xmturn_s mturn sum vss vss sg13_hv_nmos w=8u l=8u
xmpga_1 pg pg mpga1 avdd sg13_hv_pmos w=8u l=8u
xmpga_2 mpga1 pg mpga2 avdd sg13_hv_pmos w=8u l=8u
xmpga_3 mpga2 pg mpga3 avdd sg13_hv_pmos w=8u l=8u
xmpga_4 mpga3 pg avdd avdd sg13_hv_pmos w=8u l=8u
xmpgb_1 pg pg mpgb1 avdd sg13_hv_pmos w=8u l=8u
xmpgb_2 mpgb1 pg mpgb2 avdd sg13_hv_pmos w=8u l=8u
xmpgb_3 mpgb2 pg mpgb3 avdd sg13_hv_pmos w=8u l=8u
xmpgb_4 mpgb3 pg avdd avdd sg13_hv_pmos w=8u l=8u

* six copies of half the sum, 256 um^2 each for matching between cells, in four 8 um segments
xmo1_1 ib1 pg mo1a avdd sg13_hv_pmos w=8u l=8u
xmo1_2 mo1a pg mo1b avdd sg13_hv_pmos w=8u l=8u
xmo1_3 mo1b pg mo1c avdd sg13_hv_pmos w=8u l=8u
xmo1_4 mo1c pg avdd avdd sg13_hv_pmos w=8u l=8u
xmo2_1 ib2 pg mo2a avdd sg13_hv_pmos w=8u l=8u
xmo2_2 mo2a pg mo2b avdd sg13_hv_pmos w=8u l=8u
xmo2_3 mo2b pg mo2c avdd sg13_hv_pmos w=8u l=8u
xmo2_4 mo2c pg avdd avdd sg13_hv_pmos w=8u l=8u
xmo3_1 ib3 pg mo3a avdd sg13_hv_pmos w=8u l=8u
xmo3_2 mo3a pg mo3b avdd sg13_hv_pmos w=8u l=8u
xmo3_3 mo3b pg mo3c avdd sg13_hv_pmos w=8u l=8u
xmo3_4 mo3c pg avdd avdd sg13_hv_pmos w=8u l=8u
xmo4_1 ib4 pg mo4a avdd sg13_hv_pmos w=8u l=8u
xmo4_2 mo4a pg mo4b avdd sg13_hv_pmos w=8u l=8u
xmo4_3 mo4b pg mo4c avdd sg13_hv_pmos w=8u l=8u
xmo4_4 mo4c pg avdd avdd sg13_hv_pmos w=8u l=8u
xmo5_1 ib5 pg mo5a avdd sg13_hv_pmos w=8u l=8u
xmo5_2 mo5a pg mo5b avdd sg13_hv_pmos w=8u l=8u
xmo5_3 mo5b pg mo5c avdd sg13_hv_pmos w=8u l=8u
xmo5_4 mo5c pg avdd avdd sg13_hv_pmos w=8u l=8u
xmo6_1 ib6 pg mo6a avdd sg13_hv_pmos w=8u l=8u
xmo6_2 mo6a pg mo6b avdd sg13_hv_pmos w=8u l=8u
xmo6_3 mo6b pg mo6c avdd sg13_hv_pmos w=8u l=8u
xmo6_4 mo6c pg avdd avdd sg13_hv_pmos w=8u l=8u

* power-down
xoffp pg en avdd avdd sg13_hv_pmos w=1u l=1u
xoffn sum enb vss vss sg13_hv_nmos w=1u l=1u

* wire loads
xc1 pg avdd cparasitic c=60f
xc2 sum vss cparasitic c=20f
.ends
