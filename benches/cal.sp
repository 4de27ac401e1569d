calibration by the sar in d_cosim, then the filter response at the code found
.include benches/sar_cosim.inc
.include circuits/filter_load.spice
.include circuits/replica.spice
.include circuits/gertune_analog.spice
.csparam dvdd={dvdd}
.param ecg=0

* supplies and reference
* they rise from zero in the first microsecond, because the powered-down
* circuit has no operating point that the solver finds reliably; en rises
* at 3 us with the supplies settled
vavdd avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdvdd dvdd 0 dc {dvdd} pwl(0 0 1u {dvdd})
vvref vrefs 0 dc 2.0 pwl(0 0 1u 2.0)
xrref vrefs vref 0 rppd w=2u l=0.8u b=0

* 1 MHz clock and enable at 3 us, through their drivers' resistance
vclk clks 0 dc 0 pulse(0 {dvdd} 0.5u 1n 1n 499n 1u)
xrclk clks clk 0 rppd w=1u l=3.5u b=0
ven ens 0 dc 0 pwl(0 0 3u 0 3.001u {dvdd})
xren ens en 0 rppd w=1u l=3.5u b=0
vecg ecg 0 dc {ecg*dvdd}

xsar clk en ecg ready cmp code4 code3 code2 code1 code0 reset strobe done dvdd 0 sar_digital

* differential input around vcm through the source resistance
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
xrsp sp inp 0 rppd w=1u l=3.5u b=0
xrsn sn inn 0 rppd w=1u l=3.5u b=0

* adc driver input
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

* run to 1 us after done, 150 us at most
* half is kept as a number, because dvdd names a node once the run has begun
let half = dvdd/2
set half = "$&half"
stop when v(done) > $half
tran 20n 150u
let tdone = -1
meas tran tdone when v(done)=$half rise=1
if tdone lt 0
  echo "calibration did not finish"
  quit 1
end
let tend = tdone + 1u
set tend = "$&tend"
delete all
stop when time > $tend
resume

* code and time from the transient
let last = length(time) - 1
let code = 16*(v(code4)[last] gt $half) + 8*(v(code3)[last] gt $half) + 4*(v(code2)[last] gt $half)
let code = code + 2*(v(code1)[last] gt $half) + (v(code0)[last] gt $half)
let cal_time_us = (tdone - 3u)*1e6
let cal_code = code
print cal_time_us cal_code
.endc

.end
