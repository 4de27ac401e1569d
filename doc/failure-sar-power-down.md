# Power-down current of the SAR

The supply bench counts the synthesised SAR as the kit's standard cells on dvdd, and the row idd_off counts avdd, vref and dvdd together in power-down, at the fast corner (ff, 3.6 V, 70 C, dvdd 1.32 V), with the clock running at 1 MHz.

## What was seen

The first netlist from the flow (117 cells, 21 flops, the clock gated only ahead of the search flops) gave these figures on 2026-12-25, on the work tree after commit 18e8d48, in ngspice runs of the deck that `signoff sim signoff/gertune.toml supply` writes, with the whole calibration on the cells and ngspice's default solver in place of KLU (the note Transient of the chip with the SAR's cells).

| Corner | idd_off_ua | of which dvdd | idd_off_analog_ua |
|---|---|---|---|
| typical | 0.394 uA | 0.390 uA | 0.0049 uA |
| fast | 1.117 uA | 1.110 uA | 0.0068 uA |

## Cause

A scratch deck of the SAR alone (en, ready and cmp low, 10 us, dvdd averaged from 5 to 10 us) gave the same dvdd current, so the level shifters add nothing. With the clock stopped it gave 0.642 uA at fast and 0.020 uA at typical. Two causes add up at fast:

- The clock tree and the synchronisers toggle through power-down, 0.47 uA at fast and 0.37 uA at typical. The tree's insertion delay had put two sg13g2_buf_4 in series ahead of the synchronisers' branch, and the tree was built from sg13g2_buf_4.
- The cells' leakage at ff and 70 C is 0.64 uA, more than the row allows by itself. An sg13g2_dfrbpq_1 held in reset leaks 12.4 nA there against 0.37 nA at typical, and an sg13g2_inv_1 1.1 to 2.8 nA. The Liberty has no corner that is both fast and hot, and its slow 125 C view gives a third of these figures or less, so the architecture's budget of 0.2 uA was too low.

## Attempts

Each step was taken through `make sar-flow` and the scratch deck at fast and typical. The dvdd currents of the SAR alone are in uA.

| Step | Cells | Flops | Fast, clock running | Fast, clock stopped | Typical, clock running |
|---|---|---|---|---|---|
| first netlist | 117 | 21 | 1.110 | 0.642 | 0.390 |
| root clock gate, an sg13g2_lgcp_1 enabled by en | 118 | 21 | 0.682 | 0.653 | 0.035 |
| clock tree of sg13g2_buf_1 | 120 | 21 | 0.569 | 0.540 | 0.032 |
| no port buffers | 110 | 21 | 0.534 | 0.505 | 0.031 |
| no insertion delay and no dummy loads in the tree | 100 | 21 | 0.511 | 0.482 | 0.030 |
| area-oriented synthesis (ABC_AREA), not kept | 107 | 21 | 0.513 | 0.484 | 0.030 |
| settling counted in position and phase, in place of settle and trial | 94 | 18 | 0.457 | 0.428 | 0.028 |
| synchronisers fed from en and run_n, so no tie cells | 92 | 18 | 0.456 | 0.427 | 0.028 |

A plain AND of clk and en as the root gate was also tried and dropped. en rises while clk is high in the Icarus testbench, so the AND gave an extra edge at once and every cycle came one edge early (the bench failed), and the flow's hold repair on the gate's en input stopped at its buffer limit.

## Fix

- A second sg13g2_lgcp_1, enabled by en itself, gates the clock ahead of the synchronisers and of the search clock gate, so no clock runs in power-down. en low already resets every flop that it clocks.
- The clock tree is built from sg13g2_buf_1 alone, without insertion delay or dummy loads, and the ports get no buffers.
- position counts the settling edges down from 7 to 4 before the bits, and phase starts from 7, which removes the settle counter and the trial flop. The cycle table and every output are unchanged, and the Icarus testbench passes.
- The first synchroniser stages take en and run_n in place of a constant 1, which removes the two tie cells.

## Result

`signoff sim signoff/gertune.toml supply --corner typical,fast --samples 0` on the files of commit 99d3e99, with a copy of the 92 cells held in power-down beside the cosimulated SAR (the note Transient of the chip with the SAR's cells):

| Corner | idd_off_ua | of which the SAR's cells | idd_off_analog_ua |
|---|---|---|---|
| typical | 0.033 uA | 0.028 uA | 0.0049 uA |
| fast | 0.462 uA | 0.455 uA | 0.0068 uA |

What is left at fast is leakage, about 0.43 uA of the SAR's 0.46 uA. The row has little margin at fast and 70 C, and a further cut would need fewer cells or a supply switch for the SAR, which the kit does not provide as a cell.
