# Small-signal runs after the cosimulated calibration

The cal bench calibrates the whole circuit in a transient with the SAR in d_cosim, then needs the filter's .ac response at the code found and at the nominal code, in the same mismatch sample.

## What was seen

The first bench ran both .ac analyses in the same ngspice process after the transient. Icarus refused to start again ("This VVP simulation has already run and can not be reused"), and d_cosim warned of mismatched input and output counts (4/0 and 8/0) at each later analysis. Its outputs then read 0, so a digital hold multiplexer in the SAR's subcircuit drove the found code from bench sources. The figures were right (typical, code 13, 101.47 kHz), but `signoff sim signoff/gertune.toml cal --corner typical` voided every run on the warnings, so no row was measured.

## Cause

libvvp can be initialised once in a process. An analysis after the first one gets a d_cosim instance with no simulator behind it.

## Fix

The cal and cal_ramp benches are now command benches (`python3 -m gertune.cosim_ac DECK NAME=CODE ...`). The transient deck runs as written, with the signoff header and cells. The .ac deck is the same netlist with the SAR instance removed and sources on the code lines, so the devices come in the same order under the same seed. The hold multiplexer was removed. In mismatch sample 1 at typical both decks gave the same differential output offset (-40.73 uV at the end of the transient, -40.69 uV at the .ac operating point), which shows that the two decks draw the same sample.
