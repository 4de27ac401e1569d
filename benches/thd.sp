harmonic distortion of the trimmed filter, 400 mVpp differential at 10 kHz, or 1 kHz in the ecg range
.include circuits/filter.spice
.include circuits/replica.spice
.include circuits/gertune_analog.spice
.csparam dvdd={dvdd}
.param ecg=0
.csparam ecg={ecg}

* supplies and reference
vavdd avdd 0 dc {vdd}
vdvdd dvdd 0 dc {dvdd}
vvref vrefs 0 dc 2.0
xrref vrefs vref 0 rppd w=2u l=0.8u b=0

* enabled, replica in reset, code from the search below
ven en 0 dc {dvdd}
vecg ecg 0 dc {ecg*dvdd}
vreset reset 0 dc {dvdd}
vstrobe strobe 0 dc 0
vcode4 code4 0 dc 0
vcode3 code3 0 dc 0
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0

* antiphase sine on the chip's own vcm, 1 kohm a side
vsp sp vcm dc 0 ac 0.5 sin(0 0.1 {10k/(1 + 9*ecg)})
vsn sn vcm dc 0 ac -0.5 sin(0 -0.1 {10k/(1 + 9*ecg)})
xrsp sp inp 0 rppd w=1u l=3.5u b=0
xrsn sn inn 0 rppd w=1u l=3.5u b=0

* adc driver input
xlp outp 0 cap_cmim w=18.3u l=18.3u
xln outn 0 cap_cmim w=18.3u l=18.3u

xchip inp inn outp outn vcm vref en ecg code4 code3 code2 code1 code0 reset strobe cmp ready
+ cm1 cm1 cm2 cm2 cm3 cm3 avdd dvdd 0 gertune_analog

* a plain solve can settle with the bias generator off, so its two lines are
* given a starting guess
.nodeset v(xchip.vbn)=0.85 v(xchip.vbp)={vdd-1.0}

.control
set num_threads=1

* klu solves this circuit several times faster than the default solver
option klu

* ngspice's fallback to a transient operating point runs for 100 us, because
* its default 10 us leaves the common-mode loops unsettled at code 0
optran 1 1 1 20n 100u 0

* settling time, end and step, ten times longer in the ecg range
if ecg > 0.5
  set settle_time = 2m
  set stop_time = 7m
  set time_step = 500n
else
  set settle_time = 200u
  set stop_time = 700u
  set time_step = 50n
end

* trim search on the -3 dB frequency, nearest code to the range's fc
source benches/trim_search.ngs

* settling, then five periods
* the step is held at 2000 points a period so that the fft of the
* interpolated output is not limited by the simulator's own points
save v(outp) v(outn) v(vcm) v(avdd) v(xchip.vbn) v(xchip.vbp)
tran $time_step $stop_time 0 $time_step

* operating point over the five periods, checked before the output is written
let common = (v(outp) + v(outn))/2 - v(vcm)
let vbp_drop = v(avdd) - v(xchip.vbp)
let cm_offset = 1
let vcm_level = 0
let vbn_level = 0
let vbp_level = 0
meas tran cm_offset avg common from=$settle_time to=$stop_time
meas tran vcm_level avg v(vcm) from=$settle_time to=$stop_time
meas tran vbn_level avg v(xchip.vbn) from=$settle_time to=$stop_time
meas tran vbp_level avg vbp_drop from=$settle_time to=$stop_time
echo "output common mode $&cm_offset V from vcm, vcm $&vcm_level V, vbn $&vbn_level V, avdd - vbp $&vbp_level V"
if (abs(cm_offset) > 0.01) | (abs(vcm_level - 1.65) > 0.05)
  echo "the output common mode is not held at vcm"
  quit 1
end
if (vbn_level < 0.5) | (vbn_level > 1.5) | (vbp_level < 0.5) | (vbp_level > 1.5)
  echo "the bias lines are not at the enabled operating point"
  quit 1
end

let vout = v(outp) - v(outn)
wrdata thd.txt vout
.endc
.end
