# Spread of the trimmed cutoff

The calibration removes what the filter and the replica share, so the trimmed cutoff spreads only with what they do not share. The filter's -3 dB frequency follows gm_b1 gm_a2/(gm_b2 C1), where gm_b1 is the first integrator's feedback cell and gm_a2 and gm_b2 are the second integrator's cells, because a Butterworth section's -3 dB frequency is as sensitive to Q as to w0. The replica's ramp follows (gm_a + gm_b) Vx/C1 of its own two cells, and the SAR keeps the last code whose ramp stays below Vth. The terms that spread the trimmed cutoff are therefore the three filter cells' own Gm, the replica's ramp, the comparator's trip point, the ladder's Vth/Vx, the DAC's copies of IB to the filter against the replica's, and the SAR's truncation to one code step.

## Terms

Each term comes from a block bench with 20 fixed-seed mismatch samples at typical (`make mismatch`, runs/mismatch/breakdown.py, 2026-12-25, commit cbf2d89). The sigma of each is in percent of the cutoff.

| Term | Bench | Sigma |
|---|---|---|
| filter cells' own Gm, sqrt(3) times one cell's 0.486 % with IB from an ideal source | gm | 0.842 % |
| replica's ramp after two periods, both cells, its loads and the reset switch | replica_ramp | 0.426 % |
| comparator trip point against Vth | comparator | 0.502 % |
| ladder ratio Vth/Vx | ladder | 0.066 % |
| DAC copies, sqrt(ib2 ib3/ib4) of the filter against the replica's mean sqrt(ib5), sqrt(ib6) | dac_copies | 0.101 % |
| SAR truncation, one code step of 2.03 % at code 12 over sqrt(12) | from IB = Iped (1 + code 2.5/31) | 0.586 % |
| root sum of squares | | 1.224 % |

The replica's ramp was also run with the mismatch of one device group on and every other off (mm_ok = 0 in copies of the cells), which shows where its 0.426 % comes from.

| Replica device group | Sigma of the ramp |
|---|---|
| quad, M3 and degeneration resistors | 0.289 % |
| copy mirror M4 to M7 | 0.278 % |
| IB mirror M8, M9 | 0.194 % |
| tracking loads M10 | 0.113 % |
| common-mode trim M11 | 0.112 % |
| CMFB amplifier | 0.005 % |
| reset switch | 0.000 % |

The output common mode of the first integrator moves gm_a2 by 2.6 % for 10 mV (gm bench, gm_cm_shift_pct), and its sigma of about 1 mV in the first cut's review gives about 0.26 %. This term was not run with samples and is not in the sum.

## The calibration's own spread

The cal bench, with the SAR in d_cosim and 20 samples at typical, gave sigma over mean of 1.058 % and every sample from 98.29 to 102.11 kHz (`signoff sim signoff/gertune.toml cal --corner typical --samples 20`, 2026-12-25, commit 55184cb). The sum of the terms above, 1.22 %, agrees within the uncertainty of a 20-sample sigma (about 16 %). The row fc_trim_sigma (at most 1.25 %, so that the ±5 % window is four sigma) and the row fc_trim_window are met.

| Attempt | Change | Trimmed fc sigma |
|---|---|---|
| first cut | replica's gm_b at vcm, replica loaded as the second integrator, preamplifier inputs of 20 um^2 | 2.0 % in 21 samples with another seed (review R4) |
| 2 | replica's gm_a and gm_b both on Vx onto a copy of the first integrator's load, which halves the relative weight of the replica's offsets, and preamplifier inputs of 49 um^2 (the note Offset of the comparator) | 1.058 % in 20 samples |

## Largest terms

The filter cells' own Gm is now the largest term. One cell's Gm spreads by 0.486 % with its quad and M3 drawn as two series segments each. Each segment is a separate mismatch draw of half the area, and the lower segment sets most of the current, so the stack spreads more than one device of the same area (0.34 % before the stacks, in 20 samples of the same bench). The SAR's truncation is fixed by the 5-bit DAC's 3.5 : 1 range, and the comparator's term is set by its lag (the note Offset of the comparator).
