# Calibration on a rising supply

The cal_ramp bench ramps avdd, dvdd and vref from zero over 100 us with en high and the clock running, and then measures fc at the code found.

## What was seen

`signoff sim signoff/gertune.toml cal_ramp --corner typical --samples 0` gave ramp_code 24 and ramp_fc_khz 121.09, with done at 85.5 us. The calibration had started near 48 us, with avdd at about 1.6 V. The same bench's glitch case, on a settled supply, gave code 13 and 101.47 kHz.

## Cause

ready rose once biasgen's current had settled, and a constant-gm reference settles at about 1.2 to 1.6 V. The SAR waited for ready as intended, but ready said nothing about the supply. Scratch runs of the cal bench at a reduced supply show where the calibration starts to go wrong.

| Corner | avdd | Code found | Code at the corner's own supply |
|---|---|---|---|
| typical | 1.8 V | 19 | 13 |
| typical | 2.1 V | 11 | 13 |
| typical | 2.4 V | 13 | 13 |
| slow | 2.3 V | 24 | 23 |
| slow | 2.6 V | 24 | 23 |

## Fix

biasgen holds the ready timer's node low until avdd clears two PMOS diodes and an NMOS threshold, which a scratch ramp of biasgen alone placed at 2.55 V (typical), 2.69 V (slow) and 2.39 V (fast). The threshold is made of the same sg13_hv devices whose headroom the filter needs, so it moves with them over the corners. With the check in place the same cal_ramp run gave ramp_code 12, ramp_fc_khz 99.44 and done at 114.5 us, the same code as the cal bench at typical. The enable case of the startup bench did not move (1.91 us at typical).
