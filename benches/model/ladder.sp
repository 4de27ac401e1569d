ladder taps, source resistance and the replica's swing in reset
.include circuits/replica.spice
.csparam vdd={vdd}

* vbp_drop_v and vbn_v come from the bias run, current_16 from the dac run
vavdd avdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* range select, ecg given by the model bench
vecg ecg 0 {ecg*vdd}
vecgb ecgb 0 {vdd - ecg*vdd}
vvbp avdd vbp {vbp_drop_v}
vvbn vbn 0 {vbn_v}
vvref vrefs 0 2.0
xrref vrefs vref 0 rppd w=2u l=0.8u b=0
xladder vref enb ecg ecgb vcm xp xn thp thn avdd 0 ref_ladder

* replica in reset with the current of the first trial code
iib5 avdd ib5 {current_16}
iib6 avdd ib6 {current_16}
xrep xp xn vcm thp thn avdd 0 0 avdd cmp ib5 ib6 cm cm en enb ecg ecgb vbp vbn avdd 0 replica

* one source resistor of the benches at 1 V
vsource rs 0 1
xrs rs 0 0 rppd w=1u l=3.5u b=0

.nodeset v(xrep.xcmp.q)=0 v(xrep.xcmp.qb)={vdd}

.control
set num_threads=1
option klu
op
let ladder_ratio = (v(thp) - v(thn))/(v(xp) - v(xn))
let vth_v = v(thp) - v(thn)
let vx_v = v(xp) - v(xn)
let vcm_v = v(vcm)
let reset_swing_mv = 1000*(v(xrep.rampp) - v(xrep.rampn))
let source_ohm = -1/i(vsource)
print ladder_ratio vth_v vx_v vcm_v reset_swing_mv source_ohm
.endc
.end
