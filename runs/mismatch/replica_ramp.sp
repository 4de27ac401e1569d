replica ramp after two clock periods, trial current and vx from ideal sources
.include circuits/replica.spice
.csparam vdd={vdd}

vavdd avdd 0 {vdd}
vvref vrefs 0 2.0
xrref vrefs vref 0 rppd w=2u l=0.8u b=0
ven en 0 {vdd}
venb enb 0 0

* bias and threshold taps as in the chip, trial current of the nominal code
xbias en enb vbp vbn ready avdd 0 biasgen
xladder vref enb vcm ladder_xp ladder_xn thp thn avdd 0 ref_ladder
iib5 avdd ib5 1.431u
iib6 avdd ib6 1.431u

* vx about vcm, so only the replica spreads
vxp xp vcm dc 0.162
vxn xn vcm dc -0.162

* reset falls at 3 us, the ramp is read two periods later
vreset reset 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vresetb resetb 0 pwl(0 0 3u 0 3.001u {vdd})
vstrobe strobe 0 0
vstrobeb strobeb 0 {vdd}

xrep xp xn vcm thp thn reset resetb strobe strobeb cmp ib5 ib6 cm cm en enb vbp vbn avdd 0 replica

.control
set num_threads=1
save v(xrep.rampp) v(xrep.rampn)
tran 10n 5u
let ramp = v(xrep.rampp) - v(xrep.rampn)
let ramp_start = 1
let ramp_end = 0
meas tran ramp_start find ramp at=3u
meas tran ramp_end find ramp at=5u
let ramp_mv = 1000*(ramp_end - ramp_start)
if ramp_mv < 100
  echo "no ramp"
  quit 1
end
print ramp_mv
.endc
.end
