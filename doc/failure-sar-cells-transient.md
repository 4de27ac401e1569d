# Transient of the chip with the SAR's cells

The supply bench was meant to run the whole calibration with the synthesised SAR as the kit's standard cells, about 1,100 to 1,300 sg13_lv devices beside the analog blocks, in place of the cosimulated SAR.

## What was seen

Every variant below ran `signoff sim signoff/gertune.toml supply` or a scratch copy of its deck on 2026-12-25. Most stopped on a time step too small, 0.3 ns into a clock edge, with the node named by ngspice changing from run to run.

| Deck | Netlist of the SAR | Solver and options | Stop |
|---|---|---|---|
| supply, typical | first, 117 cells | KLU, rppd drivers | 16.0003 us, node en |
| supply, typical and fast | first | KLU, rshunt = 1e15 | 34.5 us and 12.0003 us, node vref |
| supply, typical and fast | first | KLU, plain resistors as drivers | 23.0003 us (vref) and 35.0003 us (xsar.net11) |
| supply, typical, one option each | first | KLU with itl4 = 50, pivtol = 1e-10, pivrel = 0.1 or gmin = 1e-10 | 23.0003 us in every run |
| supply, typical | first | KLU, method = trap | 5.61 us, node vref |
| supply, typical and fast | first | default solver | none, 28 and 27 minutes of one core, with codes 12 and 5 found on the cells as by the cosimulated SAR in the cal bench |
| supply, typical and fast | 94 cells | default solver | 15.0003 us (vref) and 8.0003 us (xsar.x_069_.net4) |
| supply, fast | 94 cells | default solver, cshunt = 1e-16 or reltol = 1e-3 | 8.0003 us |
| SAR alone, fast, ready rising at 5.4 us | 94 cells | default solver | 8.0003 us, node clk |
| SAR alone, fast | 94 cells without its two tie cells | default solver | none to 20 us |
| SAR alone, fast | 92 cells, no tie cells | default solver, or KLU | 15.5003 us (en) and 16.0003 us (clk) |
| SAR alone, fast | 92 cells | 5 ns clock edges | 6.00167 us |
| SAR alone, fast | 92 cells | gear of first order (maxord = 1) | none to 20 us, with 3.7 times the time points |

## Cause

Not found. The stop needs the cells alone, since the SAR's scratch deck with ideal sources on its inputs shows it, and it comes when the clock input crosses about 0.9 V at fast on either edge. It moves with every change of the trajectory, not with the pivot tolerances, the iteration limit, gmin or a shunt capacitance, which points at a discontinuity in a device model rather than at the solver. Removing the kit's tie cells, whose internal node is held only by a diode-connected transistor, moved the stop from 8 to 15.5 us but did not remove it. First-order integration passed, at a cost that would make each run of the supply bench near an hour.

## Fix

- The calibration in the supply bench stays on the cosimulated SAR, with KLU as before.
- A copy of the SAR's cells with en tied low, its own dvdd meter and the running clock stands beside it. In power-down every flop is in reset and no clock passes the root gate, so this copy draws the SAR's power-down current at every instant, and the bench adds it to idd_off_ua.
- The first synchroniser stages take en and run_n in place of a constant 1, so synthesis places no tie cell.

## Result

The supply bench ran at typical and fast on the files of commit 99d3e99 and met idd_off with 0.462 uA at fast. A run now takes about 10.5 minutes of one core on this shared machine, against about 220 s before, because ngspice evaluates the held copy's devices at every time point although they barely move. Its power-down figure counts the SAR's cells. Two parts stay open. The calibration in the supply bench does not run on the SAR's cells, and idd_active_ua does not count the SAR's own dvdd current while its clock runs. That current was not measured. The first netlist's whole clock tree, larger than the present one, drew 0.37 uA at typical, 0.15 % of the active limit.
