comparator lag and trip error on the replica's ramp, the comparator bench's method in a shorter run
.include circuits/replica.spice
.csparam vdd={vdd}

* current_16 comes from the dac run; the bias generator itself biases the
* comparator, because held bias lines lengthen the lag by about 0.2 ns
vavdd avdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* range select, ecg given by the model bench
vecg ecg 0 {ecg*vdd}
vecgb ecgb 0 {vdd - ecg*vdd}
xbias en enb vbp vbn ready avdd 0 biasgen
vvref vrefs 0 2.0
xrref vrefs vref 0 rppd w=2u l=0.8u b=0
xladder vref enb ecg ecgb vcm ladder_xp ladder_xn thp thn avdd 0 ref_ladder
iib5 avdd ib5 {current_16}
iib6 avdd ib6 {current_16}

* swept vx around vcm, through the ladder tap's own resistance and decoupling
vxp xps vcm dc 0.16
vxn xns vcm dc -0.16
xrxp xps xp 0 rppd w=1u l=200u b=0
xrxn xns xn 0 rppd w=1u l=200u b=0
xcxp xp 0 cap_cmim w=25.8u l=25.8u
xcxn xn 0 cap_cmim w=25.8u l=25.8u

* the operating point is solved in reset, so the ramp can start at 0.3 us; it
* is strobed two periods later
vreset reset 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
vresetb resetb 0 pwl(0 0 0.3u 0 0.301u {vdd})
vstrobe strobe 0 pwl(0 0 2.3u 0 2.301u {vdd})
vstrobeb strobeb 0 pwl(0 {vdd} 2.3u {vdd} 2.301u 0)

* run counter, read back from each transient
vrun run 0 dc 0

xrep xp xn vcm thp thn reset resetb strobe strobeb cmp ib5 ib6 cm cm en enb ecg ecgb vbp vbn avdd 0 replica

.option rshunt=1e12
.nodeset v(vbn)=0.88 v(vbp)={vdd-1.04}
.nodeset v(xrep.xcmp.q)=0 v(xrep.xcmp.qb)={vdd}

.control
set num_threads=1
option klu
save v(xrep.rampp) v(xrep.rampn) v(cmp) v(thp) v(thn) v(run)

* the ladder ratio puts the trip where the ramp meets the threshold 8.6 ns before the strobe
set lag_nominal = 8.6n
set run = 0
let at_lag = 2.3u - $lag_nominal

* two runs for the ramp rate, the second near the trip, so that the ramp spans
* the same swing as at the trip; loop state is kept in variables, because each
* run starts a new plot
set vx_guess = 0.32
repeat 2
  let half = $vx_guess/2
  alter vxp dc = $&half
  let half = -$vx_guess/2
  alter vxn dc = $&half
  let run_next = $run + 1
  set run = "$&run_next"
  alter vrun dc = $run
  tran 10n 2.4u
  if (v(run)[0] ne $run) | (time[length(time) - 1] lt 2.39u)
    echo "transient failed or stopped early"
    quit 1
  end
  let ramp_lag = 0
  let vth = 0
  let ramp_diff = v(xrep.rampp) - v(xrep.rampn)
  let th_diff = v(thp) - v(thn)
  meas tran ramp_lag find ramp_diff at=$&at_lag
  meas tran vth find th_diff at=2.3u
  if (ramp_lag le 0) | (vth le 0)
    echo "ramp or threshold not measured"
    quit 1
  end
  let next = $vx_guess*vth/ramp_lag
  set vx_guess = "$&next"
end

* bisection on vx, 0.15 % either side of the guess, which covers the 2.5 ns
* that the lag may take either side of the nominal, to 0.01 % of vx
let bound = 0.9985*$vx_guess
set low = "$&bound"
set low_start = "$&bound"
let bound = 1.0015*$vx_guess
set high = "$&bound"
set high_start = "$&bound"
repeat 5
  let vx = ($low + $high)/2
  let half = vx/2
  alter vxp dc = $&half
  let half = -vx/2
  alter vxn dc = $&half
  let run_next = $run + 1
  set run = "$&run_next"
  alter vrun dc = $run
  tran 10n 2.4u
  if (v(run)[0] ne $run) | (time[length(time) - 1] lt 2.39u)
    echo "transient failed or stopped early"
    quit 1
  end
  let vx = ($low + $high)/2
  if v(cmp)[length(time) - 1] gt vdd/2
    set high = "$&vx"
  else
    set low = "$&vx"
  end
end
if ($low eq $low_start) | ($high eq $high_start)
  echo "trip point outside the bisection range"
  quit 1
end

* ramp against the threshold at the trip point
let vx = ($low + $high)/2
let half = vx/2
alter vxp dc = $&half
let half = -vx/2
alter vxn dc = $&half
let run_next = $run + 1
set run = "$&run_next"
alter vrun dc = $run
tran 10n 2.4u
if (v(run)[0] ne $run) | (time[length(time) - 1] lt 2.39u)
  echo "transient failed or stopped early"
  quit 1
end
let ramp = 0
let ramp_early = 0
let ramp_lag = 0
let vth = 0
let ramp_diff = v(xrep.rampp) - v(xrep.rampn)
let th_diff = v(thp) - v(thn)
meas tran ramp find ramp_diff at=2.3u
meas tran ramp_early find ramp_diff at=2.2u
meas tran ramp_lag find ramp_diff at=$&at_lag
meas tran vth find th_diff at=2.3u
if (ramp le 0) | (ramp_early le 0) | (ramp_lag le 0) | (vth le 0)
  echo "ramp or threshold not measured"
  quit 1
end
let slope = (ramp - ramp_early)/0.1u
let trip_error_pct = 100*(ramp_lag/vth - 1)
let lag_ns = (ramp - vth)/slope*1e9
print trip_error_pct lag_ns
.endc
.end
