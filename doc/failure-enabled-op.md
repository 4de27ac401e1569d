# Operating point of the enabled circuit

The cmfb, noise and thd benches and the .ac deck of the cal and cal_ramp benches start from the operating point of the whole circuit with en high.

## What was seen

Whole runs of `signoff run signoff/gertune.toml` gave results that changed from corner to corner with no circuit change behind them.

| Run | Failure |
|---|---|
| plain solve | cal at fast: gain of 1.46e-08 at 1 kHz in the .ac at the code found, so the operating point was not the filter's |
| plain solve | cmfb at slow: output common-mode error of 54.6 mV at code 0, against 0.21 mV in a single run of the same bench |
| plain solve | cal_ramp at slow: the .ac gain never fell by 3 dB, after a singular matrix in an rppd of the cmfb and failed gmin and source stepping |
| shunt of 1 Tohm at every node | cal at fast as above |
| transient operating point, supplies ramped over 10 us, 50 ns step | cmfb at typical and fast: timestep too small |
| the same with a 20 ns step | cmfb and cal at fast: timestep too small |

## Cause

The beta multiplier in biasgen has a second solution with no current. The start-up branch removes it in a transient, but a Newton solve that starts from zero volts can still end near it, and every cell's bias follows. ngspice's transient operating point is the power-up that avoids this, but with these models it stopped on a time step too small at some corners. Its fallback also follows each source's transient function at time zero, so with the supplies' pwl it found the circuit with no supply at all.

## Fix

Each of these benches gives the two bias lines a starting guess (`.nodeset v(xchip.vbn)=0.85 v(xchip.vbp)={vdd-1.0}`) and keeps ngspice's own order of Newton, gmin stepping and source stepping. Its fallback, the transient operating point, runs for 100 us in 20 ns steps (`optran 1 1 1 20n 100u 0`), because the default 10 us left the common-mode loops unsettled at code 0 (the 54.6 mV case) and 100 ns steps stopped on a time step too small in mismatch sample 5 at typical. The .ac deck also drops the sources' transient functions, which the fallback would otherwise follow, and checks that the DC gain lies between 0.9 and 1.1, so an operating point that is not the filter's fails the run and never gives a figure. With these changes the whole run gave every row a figure (cmfb at slow 0.21 mV at code 0, cal at fast 100.80 kHz, all five mismatch samples of cal).
