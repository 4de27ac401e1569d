input-referred noise of the trimmed filter, 1 Hz to 100 kHz, or to 10 kHz in the ecg range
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

* differential source on the chip's own vcm, 1 kohm a side
vsig sp vcm dc 0 ac 1
xrsp sp inp 0 rppd w=1u l=3.5u b=0
xrsn vcm inn 0 rppd w=1u l=3.5u b=0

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

* ngspice's fallback to a transient operating point runs for 100 us, because
* its default 10 us leaves the common-mode loops unsettled at code 0
optran 1 1 1 20n 100u 0

* top of the band
if ecg > 0.5
  set band_stop = 10e3
else
  set band_stop = 100e3
end

* trim search on the -3 dB frequency, nearest code to the range's fc
source benches/trim_search.ngs

* the spectrum plot is the one before the integrated totals
noise v(outp, outn) vsig dec 50 1 $band_stop
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
