harmonic distortion of the trimmed filter, 400 mVpp differential at 10 kHz
.include circuits/filter.spice
.include circuits/replica.spice
.include circuits/gertune_analog.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vrefs 0 2.0
xrref vrefs vref 0 rppd w=2u l=0.8u b=0

* enabled, replica in reset, code from the search below
ven en 0 {dvdd}
vreset reset 0 {dvdd}
vstrobe strobe 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* differential sine on the chip's own vcm, 1 kohm a side
vsp sp vcm dc 0 ac 0.5 sin(0 0.1 10k)
vsn sn vcm dc 0 ac -0.5 sin(0 -0.1 10k)
xrsp sp inp 0 rppd w=1u l=3.5u b=0
xrsn sn inn 0 rppd w=1u l=3.5u b=0

xlp outp 0 cap_cmim w=18.3u l=18.3u
xln outn 0 cap_cmim w=18.3u l=18.3u

xchip inp inn outp outn vcm vref en code4 code3 code2 code1 code0 reset strobe cmp ready
+ cm1 cm1 cm2 cm2 cm3 cm3 avdd dvdd 0 gertune_analog

.control
set num_threads=1
op
let dv = v(dvdd)
set dv = "$&dv"

* trim search: successive approximation on the .ac -3 dB frequency
set code = 0
foreach bit 16 8 4 2 1
  let trial = $code + $bit
  let b4 = floor(trial/16)
  let b3 = floor((trial - 16*b4)/8)
  let b2 = floor((trial - 16*b4 - 8*b3)/4)
  let b1 = floor((trial - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = trial - 16*b4 - 8*b3 - 4*b2 - 2*b1
  let v4 = b4*$dv
  let v3 = b3*$dv
  let v2 = b2*$dv
  let v1 = b1*$dv
  let v0 = b0*$dv
  alter vc4 dc = $&v4
  alter vc3 dc = $&v3
  alter vc2 dc = $&v2
  alter vc1 dc = $&v1
  alter vc0 dc = $&v0
  ac dec 20 1k 1meg
  let hdb = db(v(outp) - v(outn))
  let hm3 = hdb[0] - 3.0103
  meas ac fc when hdb=hm3
  if fc < 100e3
    set code = "$&trial"
  end
end
echo "trimmed code $code"
let trial = $code
let b4 = floor(trial/16)
let b3 = floor((trial - 16*b4)/8)
let b2 = floor((trial - 16*b4 - 8*b3)/4)
let b1 = floor((trial - 16*b4 - 8*b3 - 4*b2)/2)
let b0 = trial - 16*b4 - 8*b3 - 4*b2 - 2*b1
let v4 = b4*$dv
let v3 = b3*$dv
let v2 = b2*$dv
let v1 = b1*$dv
let v0 = b0*$dv
alter vc4 dc = $&v4
alter vc3 dc = $&v3
alter vc2 dc = $&v2
alter vc1 dc = $&v1
alter vc0 dc = $&v0

* two periods to settle, then five to measure
tran 0.2u 700u 0 0.2u
let vout = v(outp) - v(outn)
wrdata thd.txt vout
.endc
.end
