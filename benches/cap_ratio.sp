capacitance of the first and second integrators' outputs against the replica's, in place
.include circuits/filter.spice
.include circuits/replica.spice
.include circuits/gertune_analog.spice
.csparam dvdd={dvdd}
.param ecg=0
.param code=0
.func bit(number, position) {floor(number/2^position) - 2*floor(number/2^(position + 1))}

* supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vrefs 0 2.0
xrref vrefs vref 0 rppd w=2u l=0.8u b=0

* enabled and integrating, code from the loop below
ven en 0 {dvdd}
vecg ecg 0 dc {ecg*dvdd}
vreset reset 0 0
vstrobe strobe 0 0
vc4 code4 0 dc {dvdd*bit(code, 4)}
vc3 code3 0 dc {dvdd*bit(code, 3)}
vc2 code2 0 dc {dvdd*bit(code, 2)}
vc1 code1 0 dc {dvdd*bit(code, 1)}
vc0 code0 0 dc {dvdd*bit(code, 0)}

* input at vcm through the source resistance, load of the following stage
xrsp vcm inp 0 rppd w=1u l=3.5u b=0
xrsn vcm inn 0 rppd w=1u l=3.5u b=0
xlp outp 0 cap_cmim w=18.3u l=18.3u
xln outn 0 cap_cmim w=18.3u l=18.3u

xchip inp inn outp outn vcm vref en ecg code4 code3 code2 code1 code0 reset strobe cmp ready
+ cm1 cm1 cm2 cm2 cm3 cm3 avdd dvdd 0 gertune_analog

* a test current between each output pair, one pair at a time
iint1 xchip.xfilter.v1n xchip.xfilter.v1p dc 0 ac 0
iint2 outn outp dc 0 ac 0
irep xchip.xreplica.rampn xchip.xreplica.rampp dc 0 ac 0

* the replica integrates vx with its switch open, so two resistors hold its
* outputs near vcm as at the start of a ramp. they return to a buffered copy
* of vcm, because the ladder's vcm tap moves by tens of millivolts for a
* microampere drawn from it.
ehold hold 0 vcm 0 1
rrp xchip.xreplica.rampp hold 2k
rrn xchip.xreplica.rampn hold 2k

* a plain solve can settle with the bias generator off, so its two lines are
* given a starting guess
.nodeset v(xchip.vbn)=0.85 v(xchip.vbp)={vdd-1.0}
.nodeset v(xchip.xreplica.xcmp.q)=0 v(xchip.xreplica.xcmp.qb)={vdd}

.control
set num_threads=1
save v(avdd) v(vcm) v(xchip.vbn) v(xchip.vbp) v(xchip.xfilter.v1p) v(xchip.xfilter.v1n) v(outp) v(outn)
+ v(xchip.xreplica.rampp) v(xchip.xreplica.rampn)

* frequencies of the ramp
* a ramp of length T is a current step held for T, and a load that relaxes
* with time constant tau reads at the end of the ramp as its capacitance at
* about 0.07/T for tau >> T, rising to 0.5/T for tau << T. each capacitance
* is therefore taken over 0.05/T to 0.5/T, 25 to 250 kHz for the 2 us ramp,
* and every point is judged.
*
* loop terms
* well below 1 MHz the filter loop seen at one integrator's outputs,
* gm^2/(jwC + g) through the other, outweighs jwC, so no fit in frequency
* can take it out. both filter outputs are driven in turn and the 2 x 2
* impedance matrix is inverted. y11 and y22 are each pair's admittance with
* the other pair held still, which opens the loop, and their imaginary part
* over w is the capacitance. the replica has no loop.
set worst = 0
foreach code 0 31
  alterparam code=$code
  reset

  * enabled operating point, checked before anything is measured
  * ngspice's fallback to a transient operating point is cut to 100 ns,
  * because it runs minutes here and can settle with the level shifters in
  * the wrong state. the check below turns such a result down, and a few
  * step factors for gmin are tried in turn before the run is given up.
  option klu
  optran 1 1 1 10n 100n 0
  set solved = 0
  foreach factor 10 3 5 2
    if $solved = 0
      option gminfactor=$factor
      op
      let vcm_op = v(vcm)
      let vbn_op = v(xchip.vbn)
      let vbp_drop = v(avdd) - v(xchip.vbp)
      let cm_error = vector(3)
      let cm_error[0] = abs((v(xchip.xfilter.v1p) + v(xchip.xfilter.v1n))/2 - v(vcm))
      let cm_error[1] = abs((v(outp) + v(outn))/2 - v(vcm))
      let cm_error[2] = abs((v(xchip.xreplica.rampp) + v(xchip.xreplica.rampn))/2 - v(vcm))
      let cm_mv = 1000*vecmax(cm_error)
      echo "code $code, gmin factor $factor: vcm $&vcm_op V, vbn $&vbn_op V, avdd - vbp $&vbp_drop V, worst output common mode off by $&cm_mv mV"
      if (abs(vcm_op - 1.65) < 0.05) & (vbn_op > 0.5) & (vbn_op < 1.5) & (vbp_drop > 0.5) & (vbp_drop < 1.5) & (cm_mv < 50)
        set solved = 1
      end
    end
  end
  if $solved = 0
    echo "code $code: no enabled operating point"
    quit 1
  end

  alter iint1 acmag = 1
  ac dec 4 25k 250k
  set plot_int1 = $curplot
  alter iint1 acmag = 0

  alter iint2 acmag = 1
  ac dec 4 25k 250k
  set plot_int2 = $curplot
  alter iint2 acmag = 0

  alter irep acmag = 1
  ac dec 4 25k 250k
  alter irep acmag = 0

  let omega = 2*pi*real(frequency)
  let z11 = {$plot_int1}.v(xchip.xfilter.v1p) - {$plot_int1}.v(xchip.xfilter.v1n)
  let z21 = {$plot_int1}.v(outp) - {$plot_int1}.v(outn)
  let z12 = {$plot_int2}.v(xchip.xfilter.v1p) - {$plot_int2}.v(xchip.xfilter.v1n)
  let z22 = {$plot_int2}.v(outp) - {$plot_int2}.v(outn)
  let det = z11*z22 - z12*z21
  let c_int1 = 1e15*imag(z22/det)/omega
  let c_int2 = 1e15*imag(z11/det)/omega
  let c_rep = 1e15*imag(1/(v(xchip.xreplica.rampp) - v(xchip.xreplica.rampn)))/omega
  let low_int1 = c_int1[0]
  let low_int2 = c_int2[0]
  let low_rep = c_rep[0]
  echo "code $code: int1 $&low_int1 fF, int2 $&low_int2 fF, replica $&low_rep fF at 25 kHz"
  if low_rep < 1000
    echo "code $code: replica capacitance of $&low_rep fF, so the measurement failed"
    quit 1
  end

  * int1 : int2 : replica = 2 : 1 : 2
  let errors = vector(2)
  let errors[0] = 100*vecmax(abs(c_int1/c_rep - 1))
  let errors[1] = 100*vecmax(abs(2*c_int2/c_rep - 1))
  let error_int1 = errors[0]
  let error_int2 = errors[1]
  echo "code $code: int1 off the replica by $&error_int1 %, twice int2 by $&error_int2 %"
  let worst_here = vecmax(errors)
  if worst_here > $worst
    set worst = "$&worst_here"
  end
end
let cap_ratio_error_pct = $worst
print cap_ratio_error_pct
.endc
.end
