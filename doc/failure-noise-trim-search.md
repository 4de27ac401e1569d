# Trim search of the noise and THD benches

The noise and thd benches place the whole gertune_analog with its 1 kOhm source resistors and 0.5 pF loads, and trim the DAC code before they measure. The trim is a successive-approximation search on the -3 dB frequency of an .ac sweep, which keeps the code whose fc is nearest 100 kHz. Both benches hold the same search.

The noise bench as first written gave no figure at typical. The failure was in the bench's control script, and the circuit was not involved. The thd bench held the same script and was rewritten with the noise bench before it was first run.

## What was seen

Each run below was `signoff sim signoff/gertune.toml noise --corner typical --samples 0`, which runs at 70 C through the row's temperature.

| Run | Result |
|---|---|
| first bench | the first two trials gave 104.65 kHz (code 16) and 88.86 kHz (code 8), then `&trial: no such variable`, and every later alter failed with `no assignment found` |
| search fixed | `no data saved for Noise analysis`, the noise analysis was not run |
| save removed | every trial gave 68.48 kHz, the search ran to code 31, and `no such plot named noise1` followed |
| final bench | code 13 at 99.22 kHz, noise_uvrms = 63.78 |

## Causes

| Symptom | Cause |
|---|---|
| trial lost after the first trial | A vector made by `let` belongs to the plot that is current. Each .ac makes a new plot, so a vector set before the sweep cannot be read after it. |
| no noise data | `save v(outp) v(outn)` applies to every later analysis, and .noise saves nothing under it. |
| every trial at the code 0 value | Without the save, each ac plot holds a node vector named dvdd (the node's ac voltage, zero). It hides the dvdd parameter, so every code line was set to 0 V. |
| no plot noise1 | ngspice numbers plots from one counter, so the spectrum plot is not named noise1 once .ac plots exist. |

The first search also kept the highest code below 100 kHz, not the code nearest 100 kHz.

## Fix

The code and the trial are carried between sweeps in shell variables (`set`), and dvdd is copied into one before the first analysis. The save is dropped from the noise bench and placed just before the transient in the thd bench. The density is written from the plot before the integrated totals (`setplot previous`). Each measure is preceded by a reset of its vector to -1, and the run quits with an error if the value is still negative. The search measures code 0 first and records the fc of the last code kept and of the last code refused, which is always the code above it, so the nearer of the two is chosen without further sweeps.
