bias lines of biasgen for the model's block runs
.csparam vdd={vdd}

* supplies rise from zero, because a plain operating point of the beta
* multiplier is not found reliably
vavdd avdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd})
venb enb 0 0
xbias en enb vbp vbn ready avdd 0 biasgen

* the dac's gates on vbp, every unit steered to ground
xdac 0 0 0 0 0 avdd avdd avdd avdd avdd en enb vbp ib1 ib2 ib3 ib4 ib5 ib6 avdd 0 cal_dac
vl1 ib1 0 0.9
vl2 ib2 0 0.9
vl3 ib3 0 0.9
vl4 ib4 0 0.9
vl5 ib5 0 0.9
vl6 ib6 0 0.9

.control
set num_threads=1
option klu
save v(vbp) v(vbn) v(ready) v(avdd)
tran 20n 12u
let drop = v(avdd) - v(vbp)
let vbp_drop_v = 0
let vbp_drop_early = 0
let vbn_v = 0
let vbn_early = 0
let ready_v = 0
meas tran vbp_drop_v avg drop from=10u to=12u
meas tran vbp_drop_early avg drop from=8u to=10u
meas tran vbn_v avg v(vbn) from=10u to=12u
meas tran vbn_early avg v(vbn) from=8u to=10u
meas tran ready_v find v(ready) at=12u
if (ready_v < vdd/2) | (vbn_v < 0.3) | (vbp_drop_v < 0.3)
  echo "the bias generator did not start"
  quit 1
end
if (abs(vbp_drop_v - vbp_drop_early) > 1e-4) | (abs(vbn_v - vbn_early) > 1e-4)
  echo "the bias lines are still moving"
  quit 1
end
print vbp_drop_v vbn_v
.endc
.end
