# Start-up of the bias generator

biasgen is a constant-gm reference, and its vbp and vbn drive every bias copy in the chip. The row bias_startup requires its reference current to settle within 1 % no later than 5 us after en rises with the supply up, and after a 100 us supply ramp with en high, at typical, slow and fast. The startup testbench measures a 4u/8u PMOS copy on vbp and a 2u/8u NMOS copy on vbn and prints the later of their last 1 % crossings.

## What was seen

The testbench first loaded each node with one unit device per consumer, 160 um² of gate on vbp. The row was then met with 3.38, 3.64 and 3.05 us at typical, slow and fast. In the chip, vbp carries the six unit sources of cal_dac (777 um² of gate at L = 17.9 um) and the comparator's two preamplifier loads, and vbn carries eleven 4u/8u sinks (the cmfb tails and the dummy-input sinks of cap_extra and replica_load) and the comparator's four tails. With those devices placed on the testbench at their own sizes, the same cell missed the row at every corner.

| Corner | startup_us | ready_us |
|---|---|---|
| typical | 10.92 | 2.42 |
| slow | 11.78 | 2.94 |
| fast | 10.78 | 2.07 |

At typical, ready rose while the current was still about a third low. A scratch copy of the supply testbench, with the whole gertune_analog and the SAR at typical, showed vbn within 1 mV of its final value only about 11 us after en, so the loaded testbench agrees with the chip.

## Cause

A 20 nA, 100 ns current pulse into vbn of the loaded core decays with a time constant of 2.0 to 2.1 us at all three corners, against 0.27 us with biasgen's own gates only. The slow mode is the gate capacitance on vbp over the transconductance of the diode M3, stretched by the beta multiplier's loop gain, which is well below 1 but not small. The start-up branch cannot shorten it, because the branch acts only far from the operating point.

The loads also make the start-up branch fire twice. vbn is the lighter node, so the first kick lifts it and xmd shuts the branch off 0.13 to 0.26 us after en while vbp has hardly moved. vbn then sags and the branch fires again, with sg back at 1.6 to 1.9 V.

Neither the core nor the loads may change to cure this, because every cell's IB follows the core currents and the DAC's unit length is set by matching.

## Fix

A copy of the core at eight times its current is tied to vbp and vbn through two small switches while en is high and ready is low. The two then act as one core with nine times the transconductance. The copy is drawn in the core's own unit fingers with one rppd unit, an eighth of the core's resistor, so it holds vbp and vbn at the core's own voltages. When ready rises, the switches open and the copy's nodes are clamped to avdd and vss, and the copy draws no current after that.

Scratch runs at typical with the copy left connected set its size.

| Copy current | Settled within 1 % after en |
|---|---|
| 4 times the core | about 3.2 us |
| 8 times the core | about 2.3 us |
| 16 times the core | about 1.2 us |

Eight times costs 16 uA for under 3 us after each enable and 56 unit fingers. Three details were needed before the disconnect left the current alone.

| Detail | Seen without it |
|---|---|
| half-size dummy switches driven in antiphase | the NMOS switch's charge gave a 2 % spike for about 2 ns and a -0.2 % step on vbn |
| 15 to 30 ns edges on boost, with copy_off switching at a low threshold so that the clamps close after the switches open | the switch glitch remained with the dummies in place |
| ready mirror xmrp at 0.5u/2u in place of 2u/8u | xmrp entering triode at the top of the timer ramp moved the current by about 0.25 % |

The ready timer capacitance was raised from 10u by 10u to 19.5u by 19.5u, so that ready, and with it the disconnect, comes after the two cores have settled within about 0.5 %.

## Result

The figures below are from `signoff sim signoff/gertune.toml startup --corner CORNER --samples 0` with the final cell. The error at the disconnect is the PMOS copy's, from a scratch deck with the same loads.

| Corner | startup_us | ready_us | Error when the copy leaves |
|---|---|---|---|
| typical | 1.90 | 2.47 | -0.29 % |
| slow | 2.12 | 2.92 | -0.22 % |
| fast | 1.83 | 2.06 | -0.53 % |

In the supply-ramp case the current is settled before the ramp ends at every corner, before and after the change. The start-up branch now fires once at every corner, and sg stays near 0.1 V afterwards.

The steady state is unchanged, as scratch runs of the cell alone with one unit copy on each node show.

| Corner | PMOS copy | NMOS copy | biasgen current |
|---|---|---|---|
| typical | 1.00085 uA, unchanged | 1.02839 uA, unchanged | 2.8067 uA against 2.8066 uA |
| slow | 0.82880 uA, unchanged | 0.84603 uA, unchanged | 2.3087 uA against 2.3087 uA |
| fast | 1.28096 uA against 1.28097 uA | 1.32761 uA against 1.32763 uA | 3.5178 uA against 3.5173 uA |

The power-down leakage of biasgen at fast rose from 0.07 nA to 0.38 nA.

## Open points

- Mismatch was not run. The copy and the core each carry their own random current error, and after the disconnect the core alone covers eight ninths of the difference with its 2 us time constant. A 1.5 % difference would take about 0.6 us more to fall within 1 %, and a 4 % difference about 2.9 us.
- During the 100 us supply ramp with en high, ready rises when avdd is between 1.4 and 1.55 V at typical (1.55 to 1.7 V before the change), so the SAR starts while the supply is still rising. The ready detector has no supply check. The cal_ramp testbench covers this case and was not run.
- The cal testbench was run once at typical with the new cell and gave cal_code 12, fc_trim_khz 99.44 and cal_time_us 37.50. It was not run at slow or fast.
