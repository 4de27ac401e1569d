change from the 100 khz range to the ecg range with en high, then the filter response at the code found
.include benches/sar_cosim.inc
.include circuits/filter_load.spice
.include circuits/replica.spice
.include circuits/gertune_analog.spice
.csparam dvdd={dvdd}
.param tecg=44.6u
.csparam tecg={tecg}

* supplies and reference, as in the cal bench
vavdd avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdvdd dvdd 0 dc {dvdd} pwl(0 0 1u {dvdd})
vvref vrefs 0 dc 2.0 pwl(0 0 1u 2.0)
xrref vrefs vref 0 rppd w=2u l=0.8u b=0

* 1 MHz clock and enable at 3 us
vclk clks 0 dc 0 pulse(0 {dvdd} 0.5u 1n 1n 499n 1u)
xrclk clks clk 0 rppd w=1u l=3.5u b=0
ven ens 0 dc 0 pwl(0 0 3u 0 3.001u {dvdd})
xren ens en 0 rppd w=1u l=3.5u b=0

* ecg rises after the 100 khz calibration's done
* The edge comes 0.1 us after a clock edge, which gives the synchroniser its
* longest wait. The dc value is the ecg level, which the .ac deck keeps.
vecg ecg 0 dc {dvdd} pwl(0 0 {tecg} 0 {tecg+1n} {dvdd})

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

* starting guess for the .ac deck's plain solve, as in the cal bench
.nodeset v(xchip.vbn)=0.85 v(xchip.vbp)={vdd-1.0}

.control
set num_threads=1
option klu
save v(done) v(code4) v(code3) v(code2) v(code1) v(code0)

* run to 4 us after the ecg edge
* half and the stop times are kept as numbers, because dvdd names a node once
* the run has begun
let half = dvdd/2
set half = "$&half"
let tcheck = tecg + 4u
set tcheck = "$&tcheck"
stop when time > $tcheck
tran 20n 200u

* first calibration and the fall of done
let tcal = -1
let tfall = -1
meas tran tcal when v(done)=$half rise=1
meas tran tfall when v(done)=$half fall=1 from=$&tecg
if (tcal lt 0) | (tcal gt tecg)
  echo "the 100 kHz calibration did not finish before the ecg edge"
  quit 1
end
if tfall lt 0
  echo "done did not fall within 4 us of the ecg edge"
  quit 1
end

* new search, run to 1 us after its done
delete all
stop when v(done) > $half
resume
let trange = -1
meas tran trange when v(done)=$half rise=1 from=$&tfall
if trange lt 0
  echo "the search in the ecg range did not finish"
  quit 1
end
let tend = trange + 1u
set tend = "$&tend"
delete all
stop when time > $tend
resume

* cycles of the 1 MHz clock, code and time from the ecg edge
let last = length(time) - 1
let code = 16*(v(code4)[last] gt $half) + 8*(v(code3)[last] gt $half) + 4*(v(code2)[last] gt $half)
let code = code + 2*(v(code1)[last] gt $half) + (v(code0)[last] gt $half)
let done_fall_cycles = (tfall - tecg)/1u
let range_time_us = (trange - tecg)*1e6
let range_code = code
print done_fall_cycles range_time_us range_code
.endc

.end
