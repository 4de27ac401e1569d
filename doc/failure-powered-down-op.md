# Operating point of the powered-down circuit

The transient benches with the cosimulated SAR (cal, cal_ramp and supply) start with en low, because the SAR must see en rise.

## What was seen

The first cal bench held avdd, dvdd and vref at their final values from time zero. Its initial operating point, with every block powered down, did not converge, and the transient never started.

## Cause

In power-down most nodes of the analog blocks are held only by clamps and junction leakage (the bias lines, the DAC copies, the common-mode nodes of the integrators, the latch nodes of the comparator), so the solver has nearly floating nodes and many states to choose from.

## Fix

Every supply and the reference start at zero and rise within the first microsecond (`dc V pwl(0 0 1u V)`), so the initial operating point is the trivial all-zero one, and en rises at 3 us with the supplies settled. The `dc` value of each source is its final value, which any later operating point uses. The tool notes already say that power-down currents are taken from a transient and never from an operating point, and the supply bench does so.
