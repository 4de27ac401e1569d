cmfb loop stability by tian's probe in place, and output common-mode error
.include circuits/filter.spice
.include circuits/replica.spice
.include circuits/gertune_analog.spice
.csparam dvdd={dvdd}
.param ecg=0

* supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vrefs 0 2.0
xrref vrefs vref 0 rppd w=2u l=0.8u b=0

* enabled, replica held in reset, trial code from the bench
ven en 0 {dvdd}
vecg ecg 0 dc {ecg*dvdd}
vreset reset 0 {dvdd}
vstrobe strobe 0 0
vc4 code4 0 {dvdd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* input at vcm through the source resistance
xrsp vcm inp 0 rppd w=1u l=3.5u b=0
xrsn vcm inn 0 rppd w=1u l=3.5u b=0

* load of the following stage
xlp outp 0 cap_cmim w=18.3u l=18.3u
xln outn 0 cap_cmim w=18.3u l=18.3u

* one probe in each common-mode loop
vp1 cmo1 cmi1 dc 0 ac 0
ip1 0 cmo1 dc 0 ac 0
vp2 cmo2 cmi2 dc 0 ac 0
ip2 0 cmo2 dc 0 ac 0
vp3 cmo3 cmi3 dc 0 ac 0
ip3 0 cmo3 dc 0 ac 0

xchip inp inn outp outn vcm vref en ecg code4 code3 code2 code1 code0 reset strobe cmp ready
+ cmo1 cmi1 cmo2 cmi2 cmo3 cmi3 avdd dvdd 0 gertune_analog

* a plain solve can settle with the bias generator off, so its two lines are
* given a starting guess
.nodeset v(xchip.vbn)=0.85 v(xchip.vbp)={vdd-1.0}
.nodeset v(xchip.xreplica.xcmp.q)=0 v(xchip.xreplica.xcmp.qb)={vdd}

.control
set num_threads=1

* ngspice's fallback to a transient operating point runs for 100 us, because
* its default 10 us leaves the common-mode loops unsettled at code 0, and in
* 10 ns steps, because 20 ns steps stopped on a time step too small at code 0
* and fast
optran 1 1 1 10n 100u 0

* every ac solves its own operating point, which takes minutes at slow with
* the default solver and seconds with klu
option klu

* every plot holds a node vector named dvdd, so the parameter is kept here
set logic_high = "$&dvdd"
set pmworst = 1000
foreach code 0 16 31
  let rest = $code
  foreach position 4 3 2 1 0
    let level = floor(rest/2^$position)
    let rest = rest - level*2^$position
    let volts = level*$logic_high
    alter vc$position dc = $&volts
  end

  * the enabled operating point, checked before anything is measured
  op
  let err = vector(3)
  let err[0] = abs((v(xchip.xfilter.v1p) + v(xchip.xfilter.v1n))/2 - v(vcm))
  let err[1] = abs((v(outp) + v(outn))/2 - v(vcm))
  let err[2] = abs((v(xchip.xreplica.rampp) + v(xchip.xreplica.rampn))/2 - v(vcm))
  let worst_mv = 1000*vecmax(err)
  let vbn_op = v(xchip.vbn)
  let vbp_drop = v(avdd) - v(xchip.vbp)
  echo "code $code: output common-mode error $&worst_mv mV, vbn $&vbn_op V, avdd - vbp $&vbp_drop V"
  if (abs(v(vcm) - 1.65) > 0.05) | (vbn_op < 0.5) | (vbn_op > 1.5) | (vbp_drop < 0.5) | (vbp_drop > 1.5)
    echo "code $code: the bias lines or vcm are not at the enabled operating point"
    quit 1
  end
  if worst_mv > 50
    echo "code $code: an integrator's output common mode is not held at vcm"
    quit 1
  end
  set cm_error_code$code = "$&worst_mv"

  foreach k 1 2 3
    alter vp$k acmag = 1
    alter ip$k acmag = 0
    ac dec 20 100 1e9
    set vplot = $curplot
    alter vp$k acmag = 0
    alter ip$k acmag = 1
    ac dec 20 100 1e9
    let vinj = {$vplot}.v(cmo$k)
    let iinj = {$vplot}.i(vp$k)
    let vcur = v(cmo$k)
    let icur = i(vp$k)
    let tloop = -1/(1 - 1/(2*(iinj*vcur - vinj*icur) + vinj + icur))
    let tdb = db(tloop)
    let tph = 180/pi*cph(tloop)

    * a failed meas keeps the value of the loop before, so start from values no loop can give
    let fu = -1
    meas ac fu when tdb=0
    if fu < 0
      echo "code $code loop $k: no crossover"
      quit 1
    end
    let phu = 1e9
    meas ac phu find tph at=fu
    if phu > 1e8
      echo "code $code loop $k: no phase at crossover"
      quit 1
    end
    let pm = 180 + phu
    let tdc = tdb[0]
    echo "code $code loop $k: crossover $&fu Hz, phase margin $&pm deg, dc loop gain $&tdc dB"
    let worst = $pmworst
    if pm < worst
      set pmworst = "$&pm"
    end
    alter ip$k acmag = 0
  end
end
let pm_deg = $pmworst
let cm_error_code0_mv = $cm_error_code0
let cm_error_code31_mv = $cm_error_code31
print pm_deg cm_error_code0_mv cm_error_code31_mv
.endc
.end
