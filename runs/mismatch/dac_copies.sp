the dac's six copies of ib/4 at the nominal code
.csparam vdd={vdd}
* supplies rise from zero, because a plain operating point of the beta
* multiplier failed in some samples
vavdd avdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd})
venb enb 0 0
xbias en enb vbp vbn ready avdd 0 biasgen

* code 12
vc4 c4 0 0
vc3 c3 0 pwl(0 0 1u {vdd})
vc2 c2 0 pwl(0 0 1u {vdd})
vc1 c1 0 0
vc0 c0 0 0
vc4b c4b 0 pwl(0 0 1u {vdd})
vc3b c3b 0 0
vc2b c2b 0 0
vc1b c1b 0 pwl(0 0 1u {vdd})
vc0b c0b 0 pwl(0 0 1u {vdd})

* each copy into a source at the ib mirror's gate voltage
vl1 ib1 0 0.9
vl2 ib2 0 0.9
vl3 ib3 0 0.9
vl4 ib4 0 0.9
vl5 ib5 0 0.9
vl6 ib6 0 0.9

xdac c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b en enb vbp ib1 ib2 ib3 ib4 ib5 ib6 avdd 0 cal_dac

.control
set num_threads=1
option klu
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6)
tran 20n 12u
meas tran i1 avg i(vl1) from=10u to=12u
meas tran i2 avg i(vl2) from=10u to=12u
meas tran i3 avg i(vl3) from=10u to=12u
meas tran i4 avg i(vl4) from=10u to=12u
meas tran i5 avg i(vl5) from=10u to=12u
meas tran i6 avg i(vl6) from=10u to=12u
let ib1_ua = 1e6*i1
let ib2_ua = 1e6*i2
let ib3_ua = 1e6*i3
let ib4_ua = 1e6*i4
let ib5_ua = 1e6*i5
let ib6_ua = 1e6*i6
print ib1_ua ib2_ua ib3_ua ib4_ua ib5_ua ib6_ua
.endc
.end
