supply current after calibration and in power-down
.include benches/sar_cosim.inc
.include build/sar/sar_cells.spice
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

* clock runs throughout; en high from 3 us to tfall
* en falls at 50 us in the 100 khz range and at 145 us in the ecg range,
* whose calibration ends near 131.5 us
.param tfall={ecg ? 145u : 50u}
.csparam tfall={tfall}
vclk clks 0 dc 0 pulse(0 {dvdd} 0.5u 1n 1n 499n 1u)
xrclk clks clk 0 rppd w=1u l=3.5u b=0
ven ens 0 dc 0 pwl(0 0 3u 0 3.001u {dvdd} {tfall} {dvdd} {tfall+1n} 0)
xren ens en 0 rppd w=1u l=3.5u b=0
vecg ecg 0 dc {ecg*dvdd}

xsar clk en ecg ready cmp code4 code3 code2 code1 code0 reset strobe done dvdd 0 sar_digital

* the SAR as the kit's cells, held in power-down on its own dvdd meter
* In power-down every flop of the SAR is held in reset and no clock passes its
* root gate, so a copy with en tied low draws the SAR's power-down current at
* every instant. The calibration runs on the cosimulated SAR, because the
* chip's transient with the cells switching stops on a time step too small.
* The copy is left out of the ECG range's run, because its clock input held
* that run past 30 minutes. That run judges only the active current, which
* never counts the copy, so its idd_off_ua lacks the SAR's part.
vdvdd_sar dvdd_sar 0 dc {dvdd} pwl(0 0 1u {dvdd})
.if (ecg == 0)
xsar_cells clk 0 ecg ready cmp held4 held3 held2 held1 held0 held_reset held_strobe held_done
+ dvdd_sar 0 sar_cells
.endif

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

* klu solves this circuit several times faster than the default solver
option klu
save v(done) i(vavdd) i(vdvdd) i(vvref) i(vdvdd_sar)

* windows from the fall of en
* they are kept as numbers, because dvdd names a node once the run has begun
let half = dvdd/2
let active_from = tfall - 6u
let active_to = tfall - 1u
let off_from = tfall + 15u
let off_to = tfall + 20u
set half = "$&half"
set active_from = "$&active_from"
set active_to = "$&active_to"
set off_from = "$&off_from"
set off_to = "$&off_to"
tran 20n $off_to

let tdone = -1
meas tran tdone when v(done)=$half rise=1
if (tdone lt 0) | (tdone gt $active_from)
  echo "calibration did not finish before the active window"
  quit 1
end

* active: filter running after done, clock still toggling
let total = -(i(vavdd) + i(vdvdd) + i(vvref))
meas tran active avg total from=$active_from to=$active_to
meas tran avdd_active avg i(vavdd) from=$active_from to=$active_to

* power-down, 15 us after en falls, over five whole clock periods
let analog = -(i(vavdd) + i(vvref))
meas tran off_analog avg analog from=$off_from to=$off_to
meas tran off_dvdd avg i(vdvdd) from=$off_from to=$off_to
meas tran off_sar avg i(vdvdd_sar) from=$off_from to=$off_to
let idd_active_ua = active*1e6
let avdd_active_ua = -avdd_active*1e6
let idd_off_analog_ua = off_analog*1e6
let sar_off_ua = -off_sar*1e6
let idd_off_ua = idd_off_analog_ua - off_dvdd*1e6 + sar_off_ua
print idd_active_ua avdd_active_ua idd_off_ua idd_off_analog_ua sar_off_ua
.endc
.end
