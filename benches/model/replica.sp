the replica's output capacitance at swings across its ramp
.include circuits/replica.spice
.csparam vdd={vdd}

* vbp_drop_v and vbn_v come from the bias run, current_16 from the dac run, and
* hold_shift_v, the swing that the replica's own current makes across the two
* resistors, from the gm and ladder runs; swing_0 to swing_4 are the held swings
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

* each copy integrates vx with the switch open, and two resistors to a buffered
* vcm hold its outputs at a swing; they add only to the real part of the
* admittance. The comparator's input pairs move from one side to the other
* across the ramp, so the capacitance falls with the swing.
.subckt held xp xn vcm thp thn vbp vbn en enb ecg ecgb avdd vss swing=0 current=1u
iib5 avdd ib5 {current}
iib6 avdd ib6 {current}
xrep xp xn vcm thp thn vss avdd vss avdd cmp ib5 ib6 cm cm en enb ecg ecgb vbp vbn avdd vss replica
ebuffer mid vss vcm vss 1
vhp hp mid {(swing - hold_shift_v)/2}
vhn hn mid {(hold_shift_v - swing)/2}
rrp xrep.rampp hp 2k
rrn xrep.rampn hn 2k
itest xrep.rampn xrep.rampp dc 0 ac 1
.nodeset v(xrep.xcmp.q)=0 v(xrep.xcmp.qb)={vdd}
.ends
xh0 xp xn vcm thp thn vbp vbn en enb ecg ecgb avdd 0 held swing={swing_0} current={current_16}
xh1 xp xn vcm thp thn vbp vbn en enb ecg ecgb avdd 0 held swing={swing_1} current={current_16}
xh2 xp xn vcm thp thn vbp vbn en enb ecg ecgb avdd 0 held swing={swing_2} current={current_16}
xh3 xp xn vcm thp thn vbp vbn en enb ecg ecgb avdd 0 held swing={swing_3} current={current_16}
xh4 xp xn vcm thp thn vbp vbn en enb ecg ecgb avdd 0 held swing={swing_4} current={current_16}

.control
set num_threads=1
option klu
set wr_singlescale
* 10 kHz (1 kHz in the ecg range), because the ramp charges the capacitance
* seen at low frequency, which is about 0.4 % above that at 1 MHz
let probe = 10k*fscale
ac lin 1 $&probe $&probe
let impedance_0 = v(xh0.xrep.rampp) - v(xh0.xrep.rampn)
let impedance_1 = v(xh1.xrep.rampp) - v(xh1.xrep.rampn)
let impedance_2 = v(xh2.xrep.rampp) - v(xh2.xrep.rampn)
let impedance_3 = v(xh3.xrep.rampp) - v(xh3.xrep.rampn)
let impedance_4 = v(xh4.xrep.rampp) - v(xh4.xrep.rampn)
wrdata replica_z.txt impedance_0 impedance_1 impedance_2 impedance_3 impedance_4
.endc
.end
