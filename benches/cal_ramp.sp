calibration during a 100 us supply ramp with en high, and after an en glitch
.include benches/sar_cosim.inc
.include circuits/filter_load.spice
.include circuits/replica.spice
.include circuits/gertune_analog.spice
.csparam dvdd={dvdd}
.param ecg=0

* supplies and reference ramp together over 100 us
vavdd avdd 0 dc {vdd} pwl(0 0 100u {vdd})
vdvdd dvdd 0 dc {dvdd} pwl(0 0 100u {dvdd})
vvref vrefs 0 dc 2.0 pwl(0 0 100u 2.0)
xrref vrefs vref 0 rppd w=2u l=0.8u b=0

* en follows dvdd from the start, falls at 150 us and rises again at 152 us;
* a 0.5 us low pulse at 167 us lands in cycle 15 of that calibration
vclk clks 0 dc 0 pulse(0 {dvdd} 0.5u 1n 1n 499n 1u)
xrclk clks clk 0 rppd w=1u l=3.5u b=0
ven ens 0 dc 0 pwl(0 0 100u {dvdd} 150u {dvdd} 150.001u 0 152u 0 152.001u {dvdd}
+ 167u {dvdd} 167.001u 0 167.5u 0 167.501u {dvdd})
xren ens en 0 rppd w=1u l=3.5u b=0
vecg ecg 0 dc {ecg*dvdd}

xsar clk en ecg ready cmp code4 code3 code2 code1 code0 reset strobe done dvdd 0 sar_digital

vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
xrsp sp inp 0 rppd w=1u l=3.5u b=0
xrsn sn inn 0 rppd w=1u l=3.5u b=0

xlp outp 0 cap_cmim w=18.3u l=18.3u
xln outn 0 cap_cmim w=18.3u l=18.3u

xchip inp inn outp outn vcm vref en ecg code4 code3 code2 code1 code0 reset strobe cmp ready
+ cm1 cm1 cm2 cm2 cm3 cm3 avdd dvdd 0 gertune_analog

* a plain solve of the enabled circuit, which the .ac deck made from this one
* needs, can settle with the bias generator off, so its two lines are given a
* starting guess
.nodeset v(xchip.vbn)=0.85 v(xchip.vbp)={vdd-1.0}

.control
set num_threads=1

* klu solves this circuit several times faster than the default solver
option klu
save v(done) v(code4) v(code3) v(code2) v(code1) v(code0)

* run to 1 us after the second calibration's done, 215 us at most
* The stop on done is set only at 168 us, once the glitch has cleared done.
* half is kept as a number, because dvdd names a node once the run has begun.
let half = dvdd/2
set half = "$&half"
stop when time > 168u
tran 20n 215u
delete all
stop when v(done) > $half
resume
let tramp = -1
let tglitch = -1
meas tran tramp when v(done)=$half rise=1
meas tran tglitch when v(done)=$half rise=1 from=152u
if (tramp lt 0) | (tglitch lt 0) | (tramp gt 150u)
  echo "a calibration did not finish"
  quit 1
end
let tend = tglitch + 1u
set tend = "$&tend"
delete all
stop when time > $tend
resume

* code held at the end of each calibration
meas tran c4r find v(code4) at=149u
meas tran c3r find v(code3) at=149u
meas tran c2r find v(code2) at=149u
meas tran c1r find v(code1) at=149u
meas tran c0r find v(code0) at=149u
let ramp_code = 16*(c4r gt $half) + 8*(c3r gt $half) + 4*(c2r gt $half) + 2*(c1r gt $half) + (c0r gt $half)
let last = length(time) - 1
let glitch_code = 16*(v(code4)[last] gt $half) + 8*(v(code3)[last] gt $half) + 4*(v(code2)[last] gt $half)
let glitch_code = glitch_code + 2*(v(code1)[last] gt $half) + (v(code0)[last] gt $half)

* the search must restart when en returns at 167.5 us
let restart_us = (tglitch - 167.5u)*1e6
let ramp_done_us = tramp*1e6
print ramp_code ramp_done_us glitch_code restart_us

.endc

.end
