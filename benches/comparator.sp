comparator trip point on the replica's ramp
.include circuits/replica.spice
.csparam vdd={vdd}

vavdd avdd 0 {vdd}
vvref vrefs 0 2.0
xrref vrefs vref 0 rppd w=2u l=0.8u b=0
ven en 0 {vdd}
venb enb 0 0
vecg ecg 0 0
vecgb ecgb 0 {vdd}

* bias, ladder and the nominal trial current
xbias en enb vbp vbn ready avdd 0 biasgen
xladder vref enb ecg ecgb vcm ladder_xp ladder_xn thp thn avdd 0 ref_ladder
iib5 avdd ib5 1.431u
iib6 avdd ib6 1.431u

* swept vx around vcm, through the ladder tap's own resistance and decoupling
vxp xps vcm dc 0.166
vxn xns vcm dc -0.166
xrxp xps xp 0 rppd w=1u l=200u b=0
xrxn xns xn 0 rppd w=1u l=200u b=0
xcxp xp 0 cap_cmim w=25.8u l=25.8u
xcxn xn 0 cap_cmim w=25.8u l=25.8u

* reset falls at 3 us, strobe at 5 us after two periods of integration
vreset reset 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vresetb resetb 0 pwl(0 0 3u 0 3.001u {vdd})
vstrobe strobe 0 pwl(0 0 5u 0 5.001u {vdd})
vstrobeb strobeb 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)

* run counter, read back from each transient
vrun run 0 dc 0

xrep xp xn vcm thp thn reset resetb strobe strobeb cmp ib5 ib6 cm cm en enb ecg ecgb vbp vbn avdd 0 replica

.option rshunt=1e12

* starting guesses for the bias lines and the output latch, without which the
* operating point failed in some mismatch samples
.nodeset v(vbn)=0.88 v(vbp)={vdd-1.04}
.nodeset v(xrep.xcmp.q)=0 v(xrep.xcmp.qb)={vdd}

.control
set num_threads=1
option klu

* ngspice's fallback to a transient operating point in 20 ns steps, because
* its default step stopped on a time step too small in a mismatch sample
optran 1 1 1 20n 100u 0
save v(xrep.rampp) v(xrep.rampn) v(cmp) v(thp) v(thn) v(run)

* the ladder ratio puts the trip where the ramp meets the threshold 8.6 ns before the strobe
set lag_nominal = 8.6n
set run = 0
let at_lag = 5u - $lag_nominal

* first run at the nominal vx for the ramp rate
alter vxp dc = 0.166
alter vxn dc = -0.166
let run_next = $run + 1
set run = "$&run_next"
alter vrun dc = $run
tran 10n 5.1u
if (v(run)[0] ne $run) | (time[length(time) - 1] lt 5.09u)
  echo "transient failed or stopped early"
  quit 1
end
let ramp_lag = 0
let vth = 0
let ramp_diff = v(xrep.rampp) - v(xrep.rampn)
let th_diff = v(thp) - v(thn)
meas tran ramp_lag find ramp_diff at=$&at_lag
meas tran vth find th_diff at=5u
if (ramp_lag le 0) | (vth le 0)
  echo "ramp or threshold not measured"
  quit 1
end
let vx_guess = 0.332*vth/ramp_lag

* bisection on vx, 4 % either side of the guess, to 0.008 % of vx
* loop state is kept in variables, because each run starts a new plot
let bound = 0.96*vx_guess
set low = "$&bound"
set low_start = "$&bound"
let bound = 1.04*vx_guess
set high = "$&bound"
set high_start = "$&bound"
repeat 10
  let vx = ($low + $high)/2
  let half = vx/2
  alter vxp dc = $&half
  let half = -vx/2
  alter vxn dc = $&half
  let run_next = $run + 1
  set run = "$&run_next"
  alter vrun dc = $run
  tran 10n 5.1u
  if (v(run)[0] ne $run) | (time[length(time) - 1] lt 5.09u)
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
tran 10n 5.1u
if (v(run)[0] ne $run) | (time[length(time) - 1] lt 5.09u)
  echo "transient failed or stopped early"
  quit 1
end
let ramp = 0
let ramp_early = 0
let ramp_lag = 0
let vth = 0
let ramp_diff = v(xrep.rampp) - v(xrep.rampn)
let th_diff = v(thp) - v(thn)
meas tran ramp find ramp_diff at=5u
meas tran ramp_early find ramp_diff at=4.9u
meas tran ramp_lag find ramp_diff at=$&at_lag
meas tran vth find th_diff at=5u
if (ramp le 0) | (ramp_early le 0) | (ramp_lag le 0) | (vth le 0)
  echo "ramp or threshold not measured"
  quit 1
end
let slope = (ramp - ramp_early)/0.1u
let trip_error_pct = 100*(ramp_lag/vth - 1)
let lag_ns = (ramp - vth)/slope*1e9
let vx_trip = ($low + $high)/2
print trip_error_pct lag_ns vx_trip vth
.endc
.end
