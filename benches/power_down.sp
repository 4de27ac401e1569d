power-down current of the analog blocks after a short enable
.include benches/sar_cosim.inc
.include circuits/filter.spice
.include circuits/replica.spice
.include circuits/gertune_analog.spice
.csparam dvdd={dvdd}
.param ecg=0

* supplies and reference, each through its own meter
vavdd avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdvdd dvdd 0 dc {dvdd} pwl(0 0 1u {dvdd})
vvref vrefs 0 dc 2.0 pwl(0 0 1u 2.0)
xrref vrefs vref 0 rppd w=2u l=0.8u b=0

* clock runs throughout; en high from 3 us to 13 us, long enough for the
* bias, the transconductors and their common-mode loops to come up
vclk clks 0 dc 0 pulse(0 {dvdd} 0.5u 1n 1n 499n 1u)
xrclk clks clk 0 rppd w=1u l=3.5u b=0
ven ens 0 dc 0 pwl(0 0 3u 0 3.001u {dvdd} 13u {dvdd} 13.001u 0)
xren ens en 0 rppd w=1u l=3.5u b=0
vecg ecg 0 dc {ecg*dvdd}

xsar clk en ecg ready cmp code4 code3 code2 code1 code0 reset strobe done dvdd 0 sar_digital

* inputs held at 1.65 V by the driver, which stays up when the filter is off
vin in 0 dc 1.65 pwl(0 0 1u 1.65)
xrsp in inp 0 rppd w=1u l=3.5u b=0
xrsn in inn 0 rppd w=1u l=3.5u b=0

xlp outp 0 cap_cmim w=18.3u l=18.3u
xln outn 0 cap_cmim w=18.3u l=18.3u

xchip inp inn outp outn vcm vref en ecg code4 code3 code2 code1 code0 reset strobe cmp ready
+ cm1 cm1 cm2 cm2 cm3 cm3 avdd dvdd 0 gertune_analog

.control
set num_threads=1
option klu
save v(ready) i(vavdd) i(vvref)
tran 20n 33u

* the bias must have come up, or the cells were never on
let half = dvdd/2
let tready = -1
meas tran tready when v(ready)=$&half rise=1
if (tready lt 0) | (tready gt 13e-6)
  echo "bias not ready while enabled"
  quit 1
end

* 15 us after en falls
let analog = -(i(vavdd) + i(vvref))
meas tran off_analog avg analog from=28u to=33u
let idd_off_analog_ua = off_analog*1e6
print idd_off_analog_ua
.endc
.end
