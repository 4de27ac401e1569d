# Sign-off cost

Each bench runs as one ngspice process on one core, once for each corner of its rows, and the processor time of a run is close to its wall time. The sign-off must finish within 25 minutes on 8 cores and 180 minutes of processor time, with no single run over 10 minutes.

## Whole sign-off before

`signoff run signoff/gertune.toml -j 3` at fe2c864 in a clean clone on 2026-12-25 took 14,131 s of processor time (86 min of wall time, with other runs sharing the machine) and ended SIGNOFF PASS. The time of each run below is the span between the first and the last file of its run folder, which is close to its processor time, because each run is one ngspice thread.

| Bench | Runs | Seconds |
|---|---|---|
| cal | fast | 248 |
| cal | slow | 407 |
| cal | typical | 247 |
| cal | typical, 20 samples | 5168 |
| cal_ramp | typical | 629 |
| cap_ratio | fast | 37 |
| cap_ratio | slow | 699 |
| cap_ratio | typical | 40 |
| cmfb | fast | 87 |
| cmfb | slow | 1486 |
| cmfb | typical | 156 |
| comparator | fast | 57 |
| comparator | slow | 82 |
| comparator | typical | 72 |
| comparator | typical, 20 samples | 1175 |
| gm | fast | 1 |
| gm | slow | 1 |
| gm | typical | 1 |
| model | fast | 281 |
| model | slow | 486 |
| model | typical | 264 |
| noise | slow at 70 C | 674 |
| power_down | fast, 5 samples | 447 |
| sar | typical | 0 |
| sar_flow | typical | 92 |
| startup | fast | 18 |
| startup | slow | 21 |
| startup | typical | 17 |
| supply | fast | 889 |
| supply | typical | 814 |
| thd | slow | 780 |

The 20 mismatch samples of the cal bench at typical take 86 min, more than a third of the whole. cmfb, thd and cap_ratio at slow and noise at slow and 70 C ran through the transient fallback of the operating point.

## Whole sign-off after

The clean CI run at 609825b on 2026-12-26 (`CI=true HOME=$(mktemp -d) bash .ci/run`, nothing else running) took 2,314 s of wall time and 15,330 s of processor time on 8 cores, which includes the build, the flow and signoff/integrator.toml, against the budget of 25 min and 180 min. It carries the ECG rows, which the run at fe2c864 did not. Each run's time below is taken as above.

| Bench | Runs | Seconds at fe2c864 | Seconds at 609825b |
|---|---|---|---|
| bank_ratio | fast |  | 97 |
| bank_ratio | slow |  | 183 |
| bank_ratio | typical |  | 115 |
| cal | fast | 248 | 130 |
| cal | fast ECG |  | 168 |
| cal | slow | 407 | 227 |
| cal | slow ECG |  | 192 |
| cal | typical | 247 | 136 |
| cal | typical ECG |  | 171 |
| cal | typical ECG, 5 samples |  | 1128 |
| cal | typical, 20 samples | 5168 | 3060 |
| cal_ramp | typical | 629 | 342 |
| cap_ratio | fast | 37 | 39 |
| cap_ratio | slow | 699 | 97 |
| cap_ratio | typical | 40 | 50 |
| cmfb | fast | 87 | 273 |
| cmfb | fast ECG |  | 92 |
| cmfb | slow | 1486 | 216 |
| cmfb | slow ECG |  | 174 |
| cmfb | typical | 156 | 147 |
| cmfb | typical ECG |  | 132 |
| comparator | fast | 57 | 70 |
| comparator | slow | 82 | 81 |
| comparator | typical | 72 | 83 |
| comparator | typical, 20 samples | 1175 | 1359 |
| gm | fast | 1 | 1 |
| gm | slow | 1 | 3 |
| gm | typical | 1 | 2 |
| model | fast | 281 | 220 |
| model | fast ECG |  | 256 |
| model | slow | 486 | 354 |
| model | slow ECG |  | 302 |
| model | typical | 264 | 230 |
| model | typical ECG |  | 249 |
| noise | slow ECG at 70 C |  | 74 |
| noise | slow at 70 C | 674 | 58 |
| power_down | fast, 5 samples | 447 | 453 |
| range_change | typical |  | 292 |
| sar | typical | 0 | 0 |
| sar_flow | typical | 92 | 96 |
| startup | fast | 18 | 26 |
| startup | slow | 21 | 32 |
| startup | typical | 17 | 19 |
| supply | fast | 889 | 1167 |
| supply | typical | 814 | 1155 |
| supply | typical ECG |  | 402 |
| thd | slow | 780 | 432 |
| thd | slow ECG |  | 287 |

The calibration's 20 mismatch samples fell from 5,168 to 3,060 s, cmfb at slow from 1,486 to 216 s and cap_ratio at slow from 699 to 97 s. The sign-off is still over its processor budget. The runs that hold it over are the cal bench's mismatch samples (3,060 s in the 100 kHz range and 1,128 s in the ECG range), the comparator's 20 samples (1,359 s) and the supply bench (1,155 and 1,167 s at typical and fast, each over 10 minutes, because the SAR's cells held in power-down beside the calibration make each time point about three times as costly). No cut of the supply bench was tried beyond leaving the cells out of its ECG run.

## Benches at the three corners

The runs of this section were made before the supply check of biasgen ran at eight units, so their operating points still came from the fallback and their two columns are equal. The whole run above has the change.

Every time is the wall time of `signoff sim CONFIG BENCH --corner CORNER -j 1` on 2026-12-25, before the capacitor bank was placed, with other sign-off runs sharing the machine. comparator and power_down ran with `--samples 0`. noise runs at 70 C at every corner through its row.

| Bench | Corner | Seconds before | Seconds after | Figures |
|---|---|---|---|---|
| gm | typical | 3 | 3 | gm_nominal_us 7.261, slope 0.504 |
| gm | slow | 3 | 3 | gm_nominal_us 7.265, slope 0.498 |
| gm | fast | 3 | 3 | gm_nominal_us 7.067, slope 0.511 |
| startup | typical | 34 | 34 | startup_us 2.199 |
| startup | slow | 23 | 23 | startup_us 2.438 |
| startup | fast | 20 | 20 | startup_us 2.180 |
| comparator | typical | 56 | 56 | trip_error_pct 0.027, lag_ns 9.11 |
| comparator | slow | 77 | 77 | trip_error_pct 0.063, lag_ns 9.83 |
| comparator | fast | 53 | 53 | trip_error_pct -0.003, lag_ns 8.54 |
| cm_loop | typical | 89 | 89 | pm_deg 85.41 |
| cm_loop | slow | 25 | 25 | pm_deg 85.59 |
| cm_loop | fast | 22 | 22 | pm_deg 85.09 |
| cmfb | typical | 175 | 175 | pm_deg 62.15, cm_error_code0_mv 0.227 |
| cmfb | slow | 1284 | 1284 | pm_deg 64.11, cm_error_code0_mv 0.217 |
| cmfb | fast | 130 | 130 | pm_deg 60.00, cm_error_code0_mv 0.282 |
| thd | typical | 607 | 607 | thd_dbc -62.27, code 12 at 100.55 kHz |
| thd | fast | 246 | 246 | thd_dbc -62.87, code 5 at 100.87 kHz |
| noise | typical | 849 | 849 | noise_uvrms 63.00, code 13 at 100.09 kHz |
| noise | fast | 122 | 122 | noise_uvrms 62.69, code 5 at 100.94 kHz |

power_down stopped at every corner on the SAR instance line, whose ports no longer match the digital model, so it has no time here.

## Where the time goes

The long runs spend most of their time in ngspice's transient operating point, which takes about 80 s at slow and runs whenever gmin stepping stalls (see the failure note on the operating point by the transient fallback). cmfb solves 21 operating points, one for each of its three .op and eighteen .ac, and thd and noise seven each. The runs at or over 10 minutes (cmfb at slow, thd and noise at typical) are those with fallbacks, and the same benches take 2 to 4 minutes at the corners without one. The columns stay equal until the operating point is reached by gmin stepping, because the remaining work (the .ac points, the 700 us transient of thd in 50 ns steps and the .noise sweep) is what each figure needs.

## ECG range

The ECG rows reuse the same benches with `--at ecg=1`, which sets the deck parameter ecg and the environment variable SIGNOFF_ECG of the post step. In this range the trim search aims at 10 kHz over a sweep from 100 Hz to 30 kHz, thd drives 1 kHz and runs 2 ms of settling and five periods in 500 ns steps, and noise integrates to 10 kHz.

| Bench | Corner | Seconds | Figures |
|---|---|---|---|
| thd | slow | 558 | thd_dbc -70.27, code 23 at 9.966 kHz, three operating points by the fallback |
| noise | slow at 70 C | 113 | noise_uvrms 35.49, code 27 at 9.995 kHz |

Both were run on 2026-12-25 with the bank placed, and their figures were taken from the written files with the ECG options of the post step, which the bench entries now pass.

## Calibration benches

The cal, cal_ramp and range_change benches, and the transistor calibration of the model bench, run the chip in a transient with the SAR cosimulated and then take the filter's .ac response at the code found in a second deck. Two changes cut the transient, and the .ac deck is unchanged.

The transient ends 1 us after done rises, when the code lines have settled. ngspice stops the run on done with `stop when`, measures the time of done and resumes to 1 us later. The run is bounded at 150 us, which covers a search in the ECG range (done at 131.5 us with en at 3 us), and a calibration that never raises done runs to the bound and fails on the missing measure. cal_ramp watches done only from 168 us on, once the en glitch has cleared it, and stops 1 us after its second calibration.

The transient takes the filter's load model in place of the filter, and the .ac deck made from it takes the filter back. The model holds what the rest of the chip sees of the filter. These are the mirror diodes of the four gm cells on ib1 to ib4 with their power-down clamps, and the three capacitor banks, whose hold switches charge the plates from vcm at enable in the 100 kHz range. vbn and the filter inputs reach only gates. Without the banks the model found code 12 at typical where the whole filter finds 11, so a change to the filter's banks or to the gm cell's ib mirror must be made in the model as well, and a unit test compares them.

Both decks must draw the same mismatch sample. The kit draws mismatch per device in the order of the expanded netlist and the replica comes after the filter, so the load model ends in a subcircuit that takes the filter's remaining draws, which gertune.cosim_ac counts from the netlists of the run. A draw probe at the end of both decks must read the same value in a seeded run, or the run fails. In mismatch samples 1 and 2 at typical the devices of biasgen, the DAC, the ladder and the replica had the same parameters in the new transient, in its .ac deck and in the transient with the whole filter, and the calibration gave the same code and fc as before (code 11 at 97.487 and 100.339 kHz). Without the remaining draws the replica's devices took other values.

range_change calibrates in the 100 kHz range, raises ecg with en high 0.1 us after a clock edge, which is the longest wait for the synchroniser, and runs the new search to its done. Its .ac deck keeps the ecg level, which is the dc value of the ecg source.

supply keeps the whole filter, because idd_active is taken with the filter running after done. Its en falls at 145 us in the ECG range in place of 50 us, and its windows follow the fall of en, so the 100 kHz figures keep their windows. The ECG run did not finish within signoff's 30 minutes, because the SAR's cells make each time point about three times as costly as in cal.

The table gives the processor time of `signoff sim signoff/gertune.toml BENCH --corner CORNER --samples 0 -j 1 --at ecg=0` (or `--at ecg=1`), run on 2026-12-25 and 2026-12-26 with other runs sharing the machine. These runs had an earlier bank of MIM and gate pairs, which was replaced (the note ECG range capacitor bank), so their codes and cutoffs are not those of the built circuits, but their times stand. The earlier bench stopped at a fixed 46 us, which ends before done in the ECG range, so the earlier ECG runs stopped at 135 us. Every pair gave the same figures, idd_off within 0.1 %.

| Bench | Corner | Range | Seconds before | Seconds after | Figures |
|---|---|---|---|---|---|
| cal | typical | 100 kHz | 286 | 154 | code 11, 98.172 kHz, 38.50 us, untrimmed 100.263 kHz |
| cal | slow | 100 kHz | 271 | 148 | code 15, 89.901 kHz, 38.50 us, untrimmed 84.807 kHz |
| cal | fast | 100 kHz | 281 | 157 | code 3, 94.396 kHz, 37.50 us, untrimmed 119.195 kHz |
| cal | typical | ECG | 417 | 228 | code 8, 9.103 kHz, 128.50 us, untrimmed 9.966 kHz |
| cal | slow | ECG | 350 | 186 | code 16, 9.101 kHz, 128.50 us, untrimmed 8.434 kHz |
| cal | fast | ECG | 401 | 204 | code 1, 8.723 kHz, 127.50 us, untrimmed 11.842 kHz |
| cal, nominal and samples 1 and 2 | typical | 100 kHz | 951 | 517 | code 11 in all three, 98.172, 97.487 and 100.339 kHz |
| cal_ramp | typical | 100 kHz | 710 | 350 | code 11 after the ramp and 12 after the glitch, 98.172 and 100.263 kHz, restart 38.00 us |
| supply | typical | 100 kHz | 1326 | 1355 | idd_active 176.65 uA, idd_off 0.0518 uA |
| supply | typical | ECG | | over 1800, stopped | none |
| range_change | typical | 100 kHz to ECG | | 296 | done falls 2.90 cycles after the ecg edge, new search done 125.9 us after it, code 13 at 10.168 kHz |

The model bench stopped at every corner in these circuits before its calibration, on the operating point of its replica deck. Measured earlier on the circuits without the bank, it took 244, 406 and 222 s before and 178, 304 and 137 s after at typical, slow and fast in the 100 kHz range, and 323, 503 and 350 s before and 208, 380 and 209 s after in the ECG range, with the same figures (fc_error 0.019, 0.045 and 0.031 % in the 100 kHz range).
