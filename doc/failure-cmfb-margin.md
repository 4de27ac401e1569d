# Phase margin of the common-mode loops

Each integrator holds one cmfb amplifier, a differential-difference stage that compares outp and outn with vcm and drives cmo, which the level above joins to cmi, the gate of the small PMOS trim devices in both transconductors. The cmfb bench opens the three loops in place (int1, int2 and the replica) with Tian's probe between cmo and cmi, prints each loop's crossover and margin, and prints the worst as pm_deg. Row cmfb_pm needs at least 55 deg at typical, slow and fast, against a budget of 65 deg. The same bench prints the worst output common-mode error of the three integrators at codes 0 and 31, which must stay within 1 mV. The margin is taken at the bench's trial code 10000.

## What was seen

The first amplifier missed the row at every corner. Every figure below is from `signoff sim signoff/gertune.toml cmfb --corner CORNER --samples 0`.

| Corner | int1 | int2 | replica | pm_deg |
|---|---|---|---|---|
| typical | 28.6 deg at 697 kHz | 51.7 deg at 804 kHz | 41.4 deg at 1.06 MHz | 28.64 |
| slow | 31.5 deg at 608 kHz | 54.9 deg at 709 kHz | 44.1 deg at 941 kHz | 31.51 |
| fast | 25.4 deg at 804 kHz | 47.8 deg at 919 kHz | 38.2 deg at 1.19 MHz | 25.35 |

The DC loop gain was 102 dB in int1 and the replica and 70 dB in int2. The amplifier drew 4.16 uA at typical, above its budget of 4 uA.

## Cause

The output common-mode node of an integrator has no DC path except the output resistance of its transconductors, so the plant from cmi to the output common mode is an integrator over most of the band. With the loop broken at cmo (a large inductor from cmo to cmi, a large capacitor to the drive), the plant gives 43 dB at DC with its pole near 2 kHz in int1 and the replica. In int2 it gives only 11 dB with its pole near 40 kHz, because gm_b takes int2's own outputs and the dependence of Gm on the input common mode then acts as a common-mode conductance. The amplifier has its own dominant pole at cmo near 1 kHz. The loop therefore has two poles far below crossover, and a dominant pole at cmo cannot keep the output common-mode pole above crossover, because that pole already lies below 40 kHz in all three loops.

The series rz and cc at cmo (98 kOhm, 2.4 pF) placed the zero at 680 kHz, right at crossover, so the amplifier still lagged by about 50 deg at int1's crossover of 700 kHz. Above the zero the amplifier lost another 12 deg at 1 MHz to the 8u/8u mirror, to the input devices (100 um² each at 1 uA) and to the 83 fF at cmo, of which 51 fF are the trim gates.

The three loops also cross over at different frequencies. Their plant gains at 1 MHz correspond to about 1.9, 1.4 and 1.0 pF a side for int1, int2 and the replica, because int1 carries the grounded capacitors of cap_extra and the replica carries replica_load. The crossovers therefore spread by about 2 to 1, and the amplifier must be flat in phase over that range and across the corners.

## Fix

The loop must cross over on the plant's own integrator slope, with an amplifier of flat gain and phase from well below the slowest crossover to well above the fastest. The cell keeps its topology and input pairs and gets a proportional-integral network whose zero lies a decade below crossover.

| Device | Before | After | Reason |
|---|---|---|---|
| tails xm1, xm2 | 4u/8u, 4.16 uA in all | 3u/8u, 3.07 uA in all | current budget |
| rz | rppd 0.5u/190u, 98 kOhm | rppd 0.5u/660u, 339 kOhm | higher-frequency gain for crossovers of 0.6 to 1.5 MHz |
| cc | cap_cmim 40u/40u from z to vss | cap_cmim 60u/60u, 5.4 pF, from z to x | zero near 90 kHz, quick start |
| mirror xm7, xm8 | 8u/8u | 8u/8u | mirror share of the offset 0.37 mV |

Because cc returns to the mirror gate x, the current through rz and cc enters the diode, and the mirror takes the same current out of cmo. The network then acts as rz/2 in series with 2 cc, so the zero lies at 1/(2 pi rz cc), 87 kHz at typical, with half the capacitance that a grounded cc would need. In power-down x, z and cmo all sit at avdd, and in operation x lies 0.13 to 0.17 V below cmo, so cc starts close to its working charge.

## Attempts

Every attempt was run in a scratch deck with the bench's probe and loop-gain expression, at the corner given.

| Attempt | Change | Corner | int1 | int2 | replica |
|---|---|---|---|---|---|
| 1 | cc 80u/80u (9.6 pF) to vss, rz as before | typical | 56.0 deg at 530 kHz | 84.2 deg | 65.4 deg at 932 kHz |
| 2 | as 1, mirror 8u/2u | typical | 59.6 deg at 530 kHz | 88.6 deg | 71.4 deg at 950 kHz |
| 3 | rz 0.5u/380u, cc 57u/57u to vss, mirror 8u/2u | typical | 64.8 deg at 946 kHz | 81.6 deg | 63.1 deg at 1.80 MHz |
| 4 | as 3, tails 3u/8u, mirror 6u/2u | fast | 61.7 deg at 900 kHz | 83.4 deg | 63.7 deg at 1.68 MHz |
| 5 | tails 3u/8u, rz 0.5u/330u, 12.3 pF of NMOS gate capacitance to vss, mirror 2u/8u | fast | 66.9 deg at 780 kHz | 89.9 deg | 66.3 deg at 1.44 MHz |
| 6 | tails 3u/8u, rz 0.5u/660u, cc 60u/60u to x, mirror 8u/8u | fast | 66.1 deg at 791 kHz | 89.2 deg | 66.1 deg at 1.50 MHz |

The short mirrors of attempts 2 to 4 gain phase but raise the mirror's share of the offset to 1.5 mV for 6u/2u, against 0.37 mV for 8u/8u. Wider, shorter input devices (20u/5u) gained 1 to 3 deg but lowered the cell's input capacitance by 27 fF a side, which would move the ratio of int1's total capacitance to int2's by about 0.15 % (taking about 8 pF a side for int2). Attempts 5 and 6 reach the same margin, and attempt 6 was kept because its output common mode settles 1 to 3 us sooner after enable.

## Results

The cell as drawn, from `signoff sim signoff/gertune.toml cmfb --corner CORNER --samples 0`.

| Corner | int1 | int2 | replica | pm_deg | cm_error_code0_mv | cm_error_code31_mv |
|---|---|---|---|---|---|---|
| typical | 67.6 deg at 701 kHz | 89.8 deg at 919 kHz | 66.9 deg at 1.35 MHz | 66.93 | 0.228 | 0.089 |
| slow | 68.9 deg at 624 kHz | 90.3 deg at 833 kHz | 67.8 deg at 1.22 MHz | 67.76 | 0.198 | 0.083 |
| fast | 66.1 deg at 791 kHz | 89.2 deg at 1.02 MHz | 66.0 deg at 1.50 MHz | 66.04 | 0.284 | 0.107 |

The DC loop gain is 101.5 to 102.6 dB in int1 and the replica and 69.8 to 70.3 dB in int2. The following was checked in scratch decks.

| Quantity | typical | slow | fast |
|---|---|---|---|
| amplifier current from avdd | 3.07 uA | 2.54 uA | 3.93 uA |
| xm8 VSD against Vdsat | 0.85 V, 0.25 V | 0.90 V, 0.22 V | 0.79 V, 0.29 V |
| cmo minus x | 0.144 V | 0.127 V | 0.171 V |
| differential input capacitance a side, before and after | 183.5 fF, 179.3 fF | 179.1 fF, 175.0 fF | 188.7 fF, 184.3 fF |
| margins at code 0 (int1, int2, replica) | 66.4, 92.1, 71.6 deg | 41.7, 67.8, 67.4 deg | 64.6, 91.2, 70.7 deg |
| margins at code 31 (int1, int2, replica) | 66.7, 86.7, 62.7 deg | 68.0, 87.1, 63.7 deg | 65.3, 86.1, 61.8 deg |

The input capacitance falls by 4.2 fF a side with the lower tail current, in every integrator alike, which moves the ratio of int1's total to int2's by about 0.03 %.

The offset of the common-mode sense is estimated from the kit's mismatch coefficients at 0.7 mV sigma for the input devices and 0.37 mV for the mirror, 0.79 mV in all, as before.

The cal bench was run at each corner with this cell (`signoff sim signoff/gertune.toml cal --corner CORNER --samples 0`). It found code 12 and 99.44 kHz at typical, code 23 and 100.33 kHz at slow, and code 5 and 100.80 kHz at fast. An earlier typical run with the first cell found code 13 and 101.47 kHz. In a scratch transient with the code held at 13, the replica ramp at the fifth strobe ends 0.76 mV below the threshold with the first cell and 0.01 mV below it with this one, and about 0.7 mV of that shift comes from the lower tail current alone (0.12 % of the threshold). Code 13 sat only 0.13 % inside the threshold, so the typical code now lies on the boundary between 12 and 13.

## Open points

- At slow and code 0 the trim devices carry only 9 nA (0.2 uS, against 159 nA and 1.36 uS at typical and code 16), so int1's crossover falls to 90 kHz and its margin to 41.7 deg (25.2 deg with the first cell). The row is taken at code 16 and does not see this. Doubling cc restores 55 deg there but doubles the settling time, so the remedy belongs in gm_cell, where a smaller load fraction than 0.45 of M4 would leave the trims a larger standing current at every code and corner.
- The output common mode settles more slowly after enable. In a scratch transient with supplies ramped in 1 us and en at 3 us, the replica's mean common-mode error in the first integration window (8.5 to 10.5 us after en) is 5.1, 8.0 and 2.7 mV at typical, slow and fast, against 0.25, 0.44 and 0.26 mV with the first cell, and 0.6 mV or less from the second window on. The error comes from the integrator winding up while the transconductors start, between 1 and 3 us after en. To first order it does not reach the comparison, whose pairs cancel the ramp's common mode, and it falls in the first trial, whose code 16 lies at least 4 codes from the result at every corner.
- Five mismatch samples at typical (`--samples 5`) gave pm_deg 67.0, 66.8, 53.1 and 67.5 deg, and one sample stopped on a failed operating point. In the 53.1 deg sample vbn sat at 0.795 V instead of 0.883 V and every cell ran at a fifth of its current, which points at biasgen's operating point rather than at this cell. The worst common-mode error of the three integrators in those samples was 0.71 to 1.34 mV.
- The noise and thd benches were not run with this cell. The loop gain at 20 kHz is 33 to 50 dB, 14 dB less than before.
- The bottom-plate capacitance of cc is not in the kit's model. A 0.3 pF estimate at x cost up to 0.8 deg at fast.
