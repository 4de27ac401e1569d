# Calibration target after the replica's new load

The replica integrates vx with both of its transconductors onto a copy of the first integrator's load (cap_extra, replica_load and cal_dummy), so its ramp is G Vx T/(2 C2) as before, with half the relative offset. The integrator is now simulated as its extracted layout. Both changes moved the cutoff that the calibration lands on.

## What was seen

The cal bench at the corners, through `signoff sim signoff/gertune.toml cal --corner CORNER --samples 0`, with the ladder and the integrating capacitor of the first cut:

| Corner | Code found | fc after trim | fc at code 12 |
|---|---|---|---|
| typical | 13 | 97.22 kHz | 95.29 kHz |
| fast | 6 | 98.48 kHz | 113.44 kHz |

Both trimmed figures lie inside the 95 to 105 kHz window, but 2 to 3 % below the 100.6 kHz that the ladder was set for, and the code at typical moved away from the nominal 12.

## Cause

Two separate shifts add up here.

- The extracted wiring of the drawn integrator (about 55 fF per output to ground and 96 fF between the outputs), the comparator's larger inputs copied in cal_dummy and the dummy copies in cap_extra raised every output's total by about 5 %, so the untrimmed filter at code 12 fell from 99.4 to 95.3 kHz.
- The SAR kept code 13 and refused code 14 at typical, and kept 6 and refused 7 at fast. The replica's ramp therefore reaches Vth at a filter cutoff between 98.5 and 99.1 kHz, 2.5 to 3.2 % below the 101.6 kHz that the ladder ratio of 1.798 aims at. The cap_ratio bench shows the first integrator and the replica equal within 0.1 % with the outputs at vcm, so this shift lies in what that bench does not see: the replica's capacitance and Gm over the ±0.3 V ramp against the filter's small-signal values. It was not split further.

## Fix

- The ladder ratio Vth/Vx is raised by 2.85 % to 1.850 (rbp and rbn 106.99 um, rcp and rcn 125.94 um of 1 um rppd), which keeps Vth at 0.6 V and vcm at the same tap.
- The integrating capacitor's units in the integrator and in cap_extra are 22.94 um a side in place of 23.76 um, so that the nominal code at typical is 12 again.

## Result

Runs of 2026-12-25 at commit 55184cb, `signoff sim signoff/gertune.toml cal --corner CORNER --samples 0`:

| Corner | Code found | fc after trim | fc at code 12 |
|---|---|---|---|
| typical | 12 | 100.65 kHz | 100.65 kHz |
| slow | 22 | 100.92 kHz | 85.13 kHz |
| fast | 5 | 100.97 kHz | 119.70 kHz |
