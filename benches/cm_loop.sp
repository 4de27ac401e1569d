common-mode loop of the drawn integrator by tian's probe, loaded as int2
.csparam supply={vdd}

* supplies and the common-mode reference
vavdd avdd 0 {vdd}
vvcm vcm 0 1.65

* bias and dac, enabled, code and enable lines driven at avdd levels
ven en 0 {vdd}
venb enb 0 0
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vn4 c4b 0 0
vn3 c3b 0 {vdd}
vn2 c2b 0 {vdd}
vn1 c1b 0 {vdd}
vn0 c0b 0 {vdd}
xbias en enb vbp vbn ready avdd 0 biasgen
* ib1, ib2, ib5 and ib6 feed cells that this bench leaves out
xdac c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b en enb vbp ib1 ib2 ib3 ib4 ib5 ib6 avdd 0 cal_dac

* gm_a at vcm through the source resistance, gm_b on the crossed outputs
xrsp vcm inp 0 rppd w=1u l=3.5u b=0
xrsn vcm inn 0 rppd w=1u l=3.5u b=0
xdut inp inn outn outp outp outn ib3 ib4 vcm cmo cmi en enb vbn avdd 0 integrator

* load of the following stage
xlp outp 0 cap_cmim w=18.3u l=18.3u
xln outn 0 cap_cmim w=18.3u l=18.3u

* probe between cmo and cmi
vprobe cmo cmi dc 0 ac 0
iprobe 0 cmo dc 0 ac 0

* a plain solve can settle with the bias generator off, so its two lines are
* given a starting guess
.nodeset v(vbn)=0.88 v(vbp)={vdd-1.04}

.control
set num_threads=1

* the fallback transient operating point runs for 100 us to settle the loop at code 0
optran 1 1 1 20n 100u 0

* each ac solves its own operating point, which klu finds where the default
* solver stopped on a time step too small at fast
option klu

* every plot holds a node vector named avdd, so the supply is kept here
set logic_high = "$&supply"
set pmworst = 1000
foreach code 0 16 31
  let rest = $code
  foreach position 4 3 2 1 0
    let level = floor(rest/2^$position)
    let rest = rest - level*2^$position
    let volts = level*$logic_high
    let volts_inverse = (1 - level)*$logic_high
    alter vc$position dc = $&volts
    alter vn$position dc = $&volts_inverse
  end

  * the enabled operating point, checked before anything is measured
  op
  let error_mv = 1000*abs((v(outp) + v(outn))/2 - v(vcm))
  let vbn_op = v(vbn)
  let vbp_drop = v(avdd) - v(vbp)
  echo "code $code: output common-mode error $&error_mv mV, vbn $&vbn_op V, avdd - vbp $&vbp_drop V"
  if (vbn_op < 0.5) | (vbn_op > 1.5) | (vbp_drop < 0.5) | (vbp_drop > 1.5)
    echo "code $code: the bias lines are not at the enabled operating point"
    quit 1
  end
  if error_mv > 50
    echo "code $code: the output common mode is not held at vcm"
    quit 1
  end

  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 100 1e9
  set vplot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 100 1e9
  let vinj = {$vplot}.v(cmo)
  let iinj = {$vplot}.i(vprobe)
  let vcur = v(cmo)
  let icur = i(vprobe)
  let tloop = -1/(1 - 1/(2*(iinj*vcur - vinj*icur) + vinj + icur))
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)

  * a failed meas keeps its old value, so start from values no loop can give
  let fu = -1
  meas ac fu when tdb=0
  if fu < 0
    echo "code $code: no crossover"
    quit 1
  end
  let phu = 1e9
  meas ac phu find tph at=fu
  if phu > 1e8
    echo "code $code: no phase at crossover"
    quit 1
  end
  let pm = 180 + phu
  let tdc = tdb[0]
  echo "code $code: crossover $&fu Hz, phase margin $&pm deg, dc loop gain $&tdc dB"
  let worst = $pmworst
  if pm < worst
    set pmworst = "$&pm"
  end
  alter iprobe acmag = 0
end
let pm_deg = $pmworst
print pm_deg
.endc
.end
