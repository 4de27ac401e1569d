biasgen start-up
.csparam vdd={vdd}

* case 1: supply up, en rises at 2 us
vdd1 avdd1 0 {vdd}
ven1 en1s 0 pwl(0 0 2u 0 2.005u {vdd})
venb1 enb1s 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
ren1 en1s en1 1k
renb1 enb1s enb1 1k
xbias1 en1 enb1 vbp1 vbn1 ready1 avdd1 0 biasgen

* case 2: supply ramps 0 to vdd over 100 us with en high, measured from the end of the ramp
vdd2 avdd2 0 pwl(0 0 100u {vdd})
ven2 en2s 0 pwl(0 0 100u {vdd})
ren2 en2s en2 1k
renb2 0 enb2 1k
xbias2 en2 enb2 vbp2 vbn2 ready2 avdd2 0 biasgen

* gate loads of the chip on vbp and vbn
* every consumer is drawn at its own size, because the dac's long unit
* sources set the settling and a unit load per consumer hides it
.subckt bias_loads vbp vbn avdd vss

* cal_dac units and the comparator's preamplifier loads
xdped_d vss vbp dped_m avdd sg13_hv_pmos w=12.4u l=8.95u ng=12
xdped_s dped_m vbp avdd avdd sg13_hv_pmos w=12.4u l=8.95u ng=12
xdu4_d vss vbp du4_m avdd sg13_hv_pmos w=16u l=8.95u ng=16
xdu4_s du4_m vbp avdd avdd sg13_hv_pmos w=16u l=8.95u ng=16
xdu3_d vss vbp du3_m avdd sg13_hv_pmos w=8u l=8.95u ng=8
xdu3_s du3_m vbp avdd avdd sg13_hv_pmos w=8u l=8.95u ng=8
xdu2_d vss vbp du2_m avdd sg13_hv_pmos w=4u l=8.95u ng=4
xdu2_s du2_m vbp avdd avdd sg13_hv_pmos w=4u l=8.95u ng=4
xdu1_d vss vbp du1_m avdd sg13_hv_pmos w=2u l=8.95u ng=2
xdu1_s du1_m vbp avdd avdd sg13_hv_pmos w=2u l=8.95u ng=2
xdu0_d vss vbp du0_m avdd sg13_hv_pmos w=1u l=8.95u ng=1
xdu0_s du0_m vbp avdd avdd sg13_hv_pmos w=1u l=8.95u ng=1
xcpa vss vbp avdd avdd sg13_hv_pmos w=4u l=8u
xcpb vss vbp avdd avdd sg13_hv_pmos w=4u l=8u

* vbn: cmfb tails of three integrators, the sinks of cap_extra (first integrator
* and replica), replica_load and four cal_dummy cells, and the comparator's tails
xfcm avdd vbn vss vss sg13_hv_nmos w=18u l=8u ng=6
xfex avdd vbn vss vss sg13_hv_nmos w=36u l=8u ng=10
xfrl avdd vbn vss vss sg13_hv_nmos w=4u l=8u
xfdm avdd vbn vss vss sg13_hv_nmos w=16u l=8u ng=8
xfct avdd vbn vss vss sg13_hv_nmos w=8u l=8u ng=4

xwp vbp vss cparasitic c=30f
xwn vbn vss cparasitic c=30f
.ends

* measured unit copies and the loads
vsp1 dp1 0 0
xlp1 dp1 vbp1 avdd1 avdd1 sg13_hv_pmos w=4u l=8u
vsn1 avdd1 dn1 0
xln1 dn1 vbn1 0 0 sg13_hv_nmos w=2u l=8u
xload1 vbp1 vbn1 avdd1 0 bias_loads

vsp2 dp2 0 0
xlp2 dp2 vbp2 avdd2 avdd2 sg13_hv_pmos w=4u l=8u
vsn2 avdd2 dn2 0
xln2 dn2 vbn2 0 0 sg13_hv_nmos w=2u l=8u
xload2 vbp2 vbn2 avdd2 0 bias_loads

.control
set num_threads=1
save i(vsp1) i(vsn1) i(vsp2) i(vsn2) v(ready1)
tran 10n 112u

* settling error of each unit current against its last value
let ip1 = i(vsp1)
let in1 = i(vsn1)
let ip2 = i(vsp2)
let in2 = i(vsn2)
let last = length(ip1) - 1
let ep1 = abs(ip1/ip1[last] - 1)
let en1 = abs(in1/in1[last] - 1)
let ep2 = abs(ip2/ip2[last] - 1)
let en2 = abs(in2/in2[last] - 1)

let tp1 = -1
let tn1 = -1
let tp2 = -1
let tn2 = -1
let tr1 = -1
meas tran tp1 when ep1=0.01 cross=last from=2u
meas tran tn1 when en1=0.01 cross=last from=2u
meas tran tp2 when ep2=0.01 cross=last from=50u
meas tran tn2 when en2=0.01 cross=last from=50u
let vhalf = $&vdd/2
meas tran tr1 when v(ready1)=$&vhalf rise=1 from=2u

let ok = (tp1 gt 0) & (tn1 gt 0) & (tp2 gt 0) & (tn2 gt 0) & (tr1 gt 0)
let ok = ok & (ip1[last] gt 0.2e-6) & (in1[last] gt 0.2e-6) & (ip2[last] gt 0.2e-6) & (in2[last] gt 0.2e-6)
if ok
  let case1 = tp1
  if tn1 gt tp1
    let case1 = tn1
  end
  let case1 = case1 - 2u
  let case2 = tp2
  if tn2 gt tp2
    let case2 = tn2
  end
  let case2 = case2 - 100u
  let worst = case1
  if case2 gt case1
    let worst = case2
  end
  if worst lt 0
    let worst = 0
  end
  let startup = worst*1e6
  let readyt = (tr1 - 2u)*1e6
  echo "startup_us = $&startup"
  echo "ready_us = $&readyt"
else
  echo "startup measurement failed"
end
.endc
.end
