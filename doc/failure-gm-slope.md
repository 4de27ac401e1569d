# Gm-versus-IB slope of the transconductor

The calibration sets every transconductor through IB, and the specification requires the Gm of gm_cell to follow IB with a log-log slope of 0.5 ± 0.05 over the DAC's range (row gm_slope, at typical, slow and fast). The gm bench steps IB through the 32 codes of IB = Iped (1 + code 2.5/31), with IB/4 = 0.725 uA at code 0, measures Gm from a ±10 mV differential step with both outputs held at 1.65 V, and fits the slope of ln Gm against ln IB.

The cell as first drawn gave 0.580 at typical. The excess is a property of the sg13_hv_nmos itself at these currents, not of the cell. A resistor in series with the source of every quad device and every M3 unit, together with a wider quad, brings the slope to 0.500 to 0.513 at the three corners with Gm at 7.15 uS at the nominal code. The requirement is met on the schematic.

## Constraints

Every attempt was held to the following.

| Quantity | Value |
|---|---|
| Gm at code 12, typical | near 7.1 uS, or C2 scaled with it from 4 pF |
| K3 | about 4 Kn |
| input and output common mode | 1.65 V |
| S at slow, 3.0 V, code 31 | at least 0.3 V |
| quad VDS above Vdsat at slow, 3.0 V, code 31 | at least 0.2 V |
| PMOS load VSD at slow, 3.0 V, code 31 | at least 0.5 V |
| quad gate area | near 60 um² a device |
| avdd current | 20 uA a cell |

## Cause

Because M3 holds S, the Gm of the cell equals the gate transconductance of one quad device at IB/4. At typical and code 0 the bench gives 4.5541 uS and the operating point gives gm = 4.5541 uS for M1a. The slope of the cell is therefore the slope d ln gm/d ln I of the device, and the circuit around it adds almost nothing.

| Contribution | Effect on the slope |
|---|---|
| M3 current against IB | +0.1 % at code 0, +0.5 % at code 31, under 0.003 |
| quad device current against M3 unit | 0.9945 at code 0, 0.9966 at code 31, under 0.002 |
| copy gain of M5 to M7 | none while constant (M7 at 0.95 of its width gave 0.581 and lowered Gm by 2.8 %) |
| output loads | none, the outputs are held and the quad's gds is 5.8 nS against 6.8 uS of gm |
| input step | ±1 mV 0.5797, ±10 mV 0.5797, ±50 mV 0.5795, ±100 mV 0.5788, ±200 mV 0.5758 |

A constant copy error e makes M3 carry IB/(1 - e), which scales Gm but leaves the slope alone. Only a copy gain that changes with the code would move the slope, and that would depend on a mirror leaving saturation.

The device was characterised alone at typical with W/L = 3.3u/18u, drain and gate at 1.65 V and the source raised to 0.5 V above the substrate, as in the cell.

| Drain current | VGS | gm/ID | Local slope d ln gm/d ln I |
|---|---|---|---|
| 0.725 uA | 1.020 V | 6.28 /V | 0.598 |
| 1.43 uA | 1.144 V | 4.76 /V | 0.583 |
| 2.51 uA | 1.276 V | 3.76 /V | 0.568 |
| 5.0 uA | 1.490 V | 2.77 /V | 0.543 |
| 10.0 uA | 1.786 V | 1.99 /V | 0.499 |

Driven with the cell's 32 currents and its source left to follow, the device alone fits to 0.584 against 0.580 for the cell. The thick-oxide device has a large slope factor, so at W/L = 0.18 and 0.7 to 2.5 uA it sits at an inversion coefficient of roughly 20, where even an ideal long-channel device has a slope of about 0.55. The local slope reaches 0.5 only near 10 uA, at about 1.1 V of VGS - VT.

Shorter L lowers the slope through velocity saturation, as the sweep below at constant W/L shows. The W/L that gives Gm and the 60 um² needed for matching fix L between 14 and 18 um, however, and there the slope is set by the inversion level alone.

| L at W/L = 0.183 | 2 um | 4 um | 8 um | 18 um | 36 um |
|---|---|---|---|---|---|
| device slope over the DAC range | 0.519 | 0.567 | 0.580 | 0.584 | 0.585 |

Raising the overdrive is a poor remedy. Each 0.1 V of overdrive takes 0.1 V from S, and the first cell had only 54 mV to spare at slow, 3.0 V, code 31. At equal L the quad runs at M3's overdrive, so K3/Kn acts only through the current per device. K3 = 2 Kn gave 0.545, 0.540 and 0.538 at typical, slow and fast, but S fell to 0.216 V at slow, code 31, M7 left saturation and the cell drew 27 uA at code 12 at slow. K3 = 6 Kn gave 0.590. A larger Iped with W/L scaled to keep the overdrive leaves the inversion level and so the slope unchanged, and only scales Gm and C.

Source degeneration does work. With a resistor R in series with each source,

    Gm = gm / (1 + (gm + gmb) R),  slope ≈ s_dev / (1 + (gm + gmb) R)

where s_dev is the device's own slope. gmb is about 0.26 gm because the sources sit 0.4 to 0.6 V above the substrate. A device slope near 0.59 needs (gm + gmb) R of about 0.17, which costs only I R = 42 mV of S at slow, code 31. M3's units carry the same resistor, so every quad device still carries IB/4 and the latch condition g_quad/(g_quad + gm3) does not change.

## Attempts

Every figure below is from the gm bench run through signoff sim on a scratch copy of the cell, at the corner given. S is the common node below the resistors, from an operating point at slow, 3.0 V, code 31.

| Attempt | Change | Corner | Slope | Gm code 0 | Gm code 12 | Gm code 31 | Gm shift for +10 mV common mode | S |
|---|---|---|---|---|---|---|---|---|
| 1 | quad and M3 units 3.3u/18u, no degeneration | typical | 0.5797 | 4.554 uS | 6.776 uS | 9.423 uS | 2.79 % | |
| 1 | | slow | 0.5842 | 4.620 uS | 6.890 uS | 9.611 uS | 2.86 % | 0.354 V |
| 1 | | fast | 0.5730 | 4.363 uS | 6.469 uS | 8.955 uS | 2.63 % | |
| 2 | rppd w=1u l=60u at every quad and M3 source | typical | 0.5097 | 4.184 uS | 5.982 uS | 7.941 uS | 2.16 % | |
| 2 | | slow | 0.5058 | 4.204 uS | 5.996 uS | 7.939 uS | 2.16 % | 0.312 V |
| 2 | | fast | 0.5126 | 4.053 uS | 5.805 uS | 7.721 uS | 2.11 % | |
| 3 | as 2, quad and M3 units 4.2u/14.2u | typical | 0.5063 | 5.008 uS | 7.150 uS | 9.470 uS | 2.57 % | |
| 3 | | slow | 0.4999 | 5.023 uS | 7.141 uS | 9.421 uS | 2.53 % | 0.402 V |
| 3 | | fast | 0.5128 | 4.863 uS | 6.974 uS | 9.272 uS | 2.54 % | |

Attempt 2 tests the degeneration alone. Its resistor was chosen from a sweep at typical, in which l = 20, 40, 60 and 80 um gave 0.554, 0.531, 0.510 and 0.490. The unit measures 15.5 kOhm at typical, 17.0 kOhm at slow and 14.1 kOhm at fast. The slope is met at every corner, but Gm falls to 5.98 uS, so C2 would have to drop to 3.4 pF (and C1 and cap_extra with it). S keeps only 12 mV above its limit.

Attempt 3 restores Gm by widening the quad and M3 units by the same factor at constant gate area (59.6 um²), so K3 stays 4 Kn. The lower overdrive raises the device's own slope slightly, but the larger gm R more than cancels it. It also gives S back its margin. The width and resistor were chosen from a sweep at typical.

| Quad W/L | rppd l | Slope | Gm code 12 |
|---|---|---|---|
| 4.0u/15u | 50 um | 0.519 | 7.04 uS |
| 4.0u/15u | 60 um | 0.507 | 6.89 uS |
| 4.2u/14.2u | 60 um | 0.506 | 7.15 uS |
| 4.4u/13.5u | 60 um | 0.505 | 7.41 uS |
| 4.4u/13.5u | 70 um | 0.493 | 7.23 uS |
| 4.4u/13.5u | 90 um | 0.471 | 6.91 uS |
| 5.0u/12u | 60 um | 0.502 | 8.08 uS |

Attempt 3 at slow, 3.0 V, code 31 holds every headroom rule.

| Quantity | Attempt 1 | Attempt 3 | Limit |
|---|---|---|---|
| S | 0.354 V | 0.402 V | at least 0.3 V |
| quad VDS above Vdsat (M1a, M1b) | 0.873 V, 0.888 V | 0.856 V, 0.872 V | at least 0.2 V |
| PMOS load VSD | 1.35 V | 1.35 V | at least 0.5 V |
| IB sink VDS above Vdsat | 0.138 V | 0.185 V | |
| quad VGS - VT at codes 0, 12, 31 (typical) | 0.32, 0.44, 0.57 V | 0.25, 0.35, 0.46 V | |
| avdd current at code 12 (typical) | 16.96 uA | 16.99 uA | 20 uA |

## Conclusion

The slope requirement is met with attempt 3, at 0.506 (typical), 0.500 (slow) and 0.513 (fast), with Gm at 7.15 uS at the nominal code, so C2 stays 4 pF. The cell differs from the first one only in the quad and M3 sizes and in eight rppd units, so the transconductor keeps its topology. Note that the slope of 0.5 now comes from two departures from square law that cancel (the device's moderate inversion and the degeneration), and it holds across the corners because both change little with process and temperature. Gm is Kn sqrt(2 IB/K3)/(1 + (gm + gmb) R) instead of the square-law expression.

## Open points

- The quad's VGS - VT at code 0 is 0.25 V, below the 0.28 V that the gertune architecture (section Transconductor) sets to keep the slope clear of moderate inversion. The degeneration now meets the slope, so that rule no longer serves its purpose.
- Each resistor adds 4kTR, scaled by ((gm + gmb)/gm)², to the device's input-referred noise, while the larger gm lowers the channel term. With γ near 0.9 both cells come to about 133 kOhm of equivalent noise resistance a device at code 12, so white noise should not change. The noise bench was not run.
- Chord Gm over ±200 mV differs from the ±10 mV figure by -0.2 % in attempt 3 and +0.3 % in attempt 1. The THD bench was not run.
- After a one-code step of IB from an ideal source at typical, S and the quad current settle to 1 % of the step about 2.9 us later in both cells. The slow part is the gate of the IB mirror, so the degeneration does not change it. The cal bench was not run with the new cell.
- Mismatch was not run. A resistor mismatch moves Gm by about 14 % of its relative size.
- The cell draws 29.9 uA at code 31 at typical in both versions, against a budget of 20 uA that it meets at the nominal code.
