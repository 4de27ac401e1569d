capacitance of the first and second integrators' outputs against the replica's, in place
.include circuits/filter.spice
.include circuits/replica.spice
.include circuits/gertune_analog.spice
.csparam dvdd={dvdd}

* supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vrefs 0 2.0
xrref vrefs vref 0 rppd w=2u l=0.8u b=0

* enabled and integrating, code from the loop below
ven en 0 {dvdd}
vreset reset 0 0
vstrobe strobe 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* input at vcm through the source resistance, load of the following stage
xrsp vcm inp 0 rppd w=1u l=3.5u b=0
xrsn vcm inn 0 rppd w=1u l=3.5u b=0
xlp outp 0 cap_cmim w=18.3u l=18.3u
xln outn 0 cap_cmim w=18.3u l=18.3u

xchip inp inn outp outn vcm vref en code4 code3 code2 code1 code0 reset strobe cmp ready
+ cm1 cm1 cm2 cm2 cm3 cm3 avdd dvdd 0 gertune_analog

* a test current between each output pair, one pair at a time
iint1 xchip.xfilter.v1n xchip.xfilter.v1p dc 0 ac 0
iint2 outn outp dc 0 ac 0
irep xchip.xreplica.rampn xchip.xreplica.rampp dc 0 ac 0

* the replica integrates vx with the switch open, so two resistors hold its
* outputs within 15 mV of vcm, as at the start of a ramp; they add only to the
* real part of the admittance
rrp xchip.xreplica.rampp vcm 2k
rrn xchip.xreplica.rampn vcm 2k

.nodeset v(xchip.vbn)=0.85 v(xchip.vbp)={vdd-1.0}
.nodeset v(xchip.xreplica.xcmp.q)=0 v(xchip.xreplica.xcmp.qb)={vdd}

.control
set num_threads=1
optran 1 1 1 20n 100u 0
option klu

* every plot holds a node vector named dvdd, so the parameter is kept here
set logic_high = "$&dvdd"

* admittance at two frequencies: y = jwc + g + a/(jw) + ..., where a holds the
* filter loop around each integrator, so c = (w2 b2 - w1 b1)/(w2^2 - w1^2)
* with b = im(y) at 1 and 2 MHz, and the loop's higher terms stay below 1e-5 there
set worst = 0
foreach code 0 31
  let volts = 0
  if $code = 31
    let volts = $logic_high
  end
  foreach position 4 3 2 1 0
    alter vc$position dc = $&volts
  end

  alter iint1 acmag = 1
  ac lin 3 1meg 3meg
  let vd = v(xchip.xfilter.v1p) - v(xchip.xfilter.v1n)
  let susceptance = imag(1/vd)
  let omega = 2*pi*real(frequency)
  let c_ff = 1e15*(omega[1]*susceptance[1] - omega[0]*susceptance[0])/(omega[1]^2 - omega[0]^2)
  set c_int1 = "$&c_ff"
  alter iint1 acmag = 0

  alter iint2 acmag = 1
  ac lin 3 1meg 3meg
  let vd = v(outp) - v(outn)
  let susceptance = imag(1/vd)
  let omega = 2*pi*real(frequency)
  let c_ff = 1e15*(omega[1]*susceptance[1] - omega[0]*susceptance[0])/(omega[1]^2 - omega[0]^2)
  set c_int2 = "$&c_ff"
  alter iint2 acmag = 0

  alter irep acmag = 1
  ac lin 3 1meg 3meg
  let vd = v(xchip.xreplica.rampp) - v(xchip.xreplica.rampn)
  let susceptance = imag(1/vd)
  let omega = 2*pi*real(frequency)
  let c_ff = 1e15*(omega[1]*susceptance[1] - omega[0]*susceptance[0])/(omega[1]^2 - omega[0]^2)
  set c_rep = "$&c_ff"
  alter irep acmag = 0
  echo "code $code: int1 $c_int1 fF, int2 $c_int2 fF, replica $c_rep fF"

  * int1 : int2 : replica = 2 : 1 : 2
  let ratio1 = $c_int1/$c_rep
  let ratio2 = 2*$c_int2/$c_rep
  let error1 = 100*(ratio1 - 1)
  let error2 = 100*(ratio2 - 1)
  echo "code $code: int1/replica $&ratio1, 2 int2/replica $&ratio2"
  let worst_here = max(abs(error1), abs(error2))
  if worst_here > $worst
    set worst = "$&worst_here"
  end
  if $c_rep < 1000
    echo "code $code: replica capacitance of $c_rep fF, so the measurement failed"
    quit 1
  end
end
let cap_ratio_error_pct = $worst
print cap_ratio_error_pct
.endc
.end
