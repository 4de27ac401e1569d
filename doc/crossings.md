# Crossings of the corners

CI simulates gertune at three corners, in which supply and temperature move together with the process: typical (tt, 3.3 V, 27 C, typical passives), slow (ss, 3.0 V, 0 C, wcs passives) and fast (ff, 3.6 V, 70 C, bcs passives). The specification's ranges also allow the crossings of these corners, which no CI run reaches. The shortest bench of each block is run once at four crossing corners outside CI, with the rows of the specification judged there and no limit changed. The corners are defined in runs/crossings.toml.

| Corner | Process | avdd | Temperature | Resistors and capacitors | HBT | dvdd |
|---|---|---|---|---|---|---|
| slow_cold_high | ss | 3.6 V | 0 C | wcs | wcs | 1.2 V |
| fast_hot_low | ff | 3.0 V | 70 C | bcs | bcs | 1.2 V |
| ss_bcs_passives | ss | 3.3 V | 27 C | bcs | wcs | 1.2 V |
| ff_wcs_passives | ff | 3.3 V | 27 C | wcs | bcs | 1.2 V |

The two passive crossings are taken at the nominal 3.3 V and 27 C, so that they show the process spread alone. The design contains no bipolar device, so the HBT corner follows the MOS corner and moves no figure. dvdd is the nominal 1.2 V at every crossing, because only the SAR and the low side of the level shifters run from it.

| Bench | Block | Rows judged |
|---|---|---|
| gm | gm_cell | gm_slope |
| startup | biasgen | bias_startup |
| comparator | comparator on the replica's ramp | comparator_trip, comparator_lag |
| cmfb | common-mode loops of int1, int2 and the replica | cmfb_pm, cm_error_code0, cm_error_code31 |
| cal | the whole calibration loop, SAR cosimulated | fc_trim, function_typical, cal_time, fc_trim_2pct and fc_untrimmed (stretch) |

runs/crossings.toml lists the same cells, the drawn integrator and the same benches as signoff/gertune.toml, and includes the locked limits. It also carries the project's own rows of these benches that hold at every corner (cm_error_code0, cm_error_code31, comparator_trip, comparator_lag), copied from signoff/gertune.toml. gm_nominal and cal_code_typical are set at typical alone, so they are left out and their figures (gm.gm_nominal_us, cal.cal_code) are only printed. `signoff sim --corner` replaces the corners of each row, so the locked row function_typical, which is the fc_trim window at typical, is judged at the crossings as well. Mismatch rows are not run (`--samples 0`). The integrator is simulated as drawn and extracted, every other cell as its schematic.

## Results

Every figure below is from one run of `make crossings` on 2026-12-25, which started at 55184cb and ended at cb68a56. Between the two commits only benches/comparator.sp changed (two .nodeset lines, cbf2d89), and the comparator runs started after that commit and used it. Circuits, layout, rtl and gertune are the same at both ends, so every other bench ran on the state of cb68a56. The target exited with status 1 only because its check of the tree saw the new commits, and every run passed. An earlier run of the target that day crossed a commit that changed the ladder, the integrator and its layout script, so its figures are not used.

| Run | slow_cold_high | fast_hot_low | ss_bcs_passives | ff_wcs_passives |
|---|---|---|---|---|
| cmfb | passed | passed | passed | passed |
| cal | passed | passed | passed | passed |
| comparator | passed | passed | passed | passed |
| startup | passed | passed | passed | passed |
| gm | passed | passed | passed | passed |

| Figure | slow_cold_high | fast_hot_low | ss_bcs_passives | ff_wcs_passives |
|---|---|---|---|---|
| cal.cal_code | 22 | 5 | 5 | 21 |
| cal.cal_time_us | 38.501 | 37.501 | 37.501 | 38.501 |
| cal.fc_trim_khz | 101.44 | 100.5 | 100.96 | 100.5 |
| cal.fc_untrimmed_khz | 85.571 | 119.15 | 119.83 | 85.994 |
| cal.tdone | 4.1501e-05 | 4.0501e-05 | 4.0501e-05 | 4.1501e-05 |
| cmfb.cm_error_code0_mv | 0.18645 | 0.32032 | 0.26304 | 0.20342 |
| cmfb.cm_error_code31_mv | 0.078233 | 0.12159 | 0.098401 | 0.077421 |
| cmfb.fu | 3.0218e+05..8.57e+05 | 3.8007e+05..1.0275e+06 | 3.9116e+05..1.0555e+06 | 2.9542e+05..8.3747e+05 |
| cmfb.phu | -116.06..-91.72 | -119.89..-93.826 | -119.16..-93.922 | -116.71..-91.501 |
| cmfb.pm_deg | 63.945 | 60.113 | 60.835 | 63.286 |
| comparator.lag_ns | 9.0427 | 8.1891 | 7.9482 | 9.3837 |
| comparator.ramp | 0.58781 | 0.59009 | 0.58601 | 0.59235 |
| comparator.ramp_early | 0.55753 | 0.5592 | 0.55542 | 0.56181 |
| comparator.ramp_lag | 0.55742..0.5852 | 0.58743..0.64259 | 0.58338..0.65545 | 0.56398..0.58972 |
| comparator.trip_error_pct | 0.022869 | -0.021768 | -0.034306 | 0.040561 |
| comparator.vth | 0.58507..0.58513 | 0.58756..0.58756 | 0.58358..0.58359 | 0.58948..0.58952 |
| comparator.vx_trip | 0.34825 | 0.30455 | 0.2967 | 0.34686 |
| gm.gm_cm_shift_pct | 2.5694 | 2.5564 | 2.5999 | 2.5956 |
| gm.gm_code0_us | 5.1122 | 4.9333 | 5.0084 | 5.1785 |
| gm.gm_code31_us | 9.5668 | 9.3786 | 9.5197 | 9.69 |
| gm.gm_nominal_us | 7.2637 | 7.0674 | 7.1709 | 7.3602 |
| gm.slope | 0.49797 | 0.51041 | 0.51052 | 0.49771 |
| startup.ready_us | 3.304 | 2.2369 | 2.2987 | 3.1182 |
| startup.startup_us | 1.6877 | 4.0018 | 2.3618 | 2.0213 |
| startup.tn1 | 3.6876e-06 | 6.0018e-06 | 4.3618e-06 | 4.0213e-06 |
| startup.tn2 | 9.2778e-05 | 8.3113e-05 | 8.8927e-05 | 8.735e-05 |
| startup.tp1 | 3.6421e-06 | 5.6501e-06 | 4.3503e-06 | 3.9667e-06 |
| startup.tp2 | 7.8436e-05 | 7.3088e-05 | 7.5265e-05 | 7.3375e-05 |
| startup.tr1 | 5.304e-06 | 4.2369e-06 | 4.2987e-06 | 5.1182e-06 |

| Row | Limit | slow_cold_high | fast_hot_low | ss_bcs_passives | ff_wcs_passives |
|---|---|---|---|---|---|
| bias_startup | at most 5 us | met, 1.68765 us | met, 4.00181 us | met, 2.36181 us | met, 2.0213 us |
| cal_time | at most 40 us | met, 38.50142 us | met, 37.50115 us | met, 37.50103 us | met, 38.50122 us |
| cm_error_code0 | at most 1 mV | met, 0.186451 mV | met, 0.320321 mV | met, 0.263036 mV | met, 0.203418 mV |
| cm_error_code31 | at most 1 mV | met, 0.0782333 mV | met, 0.121592 mV | met, 0.0984008 mV | met, 0.0774207 mV |
| cmfb_pm | at least 55 deg | met, 63.9448 deg | met, 60.1133 deg | met, 60.8353 deg | met, 63.286 deg |
| comparator_lag | at least 6.1, at most 11.1 ns | met, 9.042718 ns | met, 8.189056 ns | met, 7.948234 ns | met, 9.38374 ns |
| comparator_trip | at least -0.5, at most 0.5 % | met, 0.02286902 % | met, -0.02176808 % | met, -0.0343057 % | met, 0.04056112 % |
| fc_trim | at least 95, at most 105 kHz | met, 101.438 kHz | met, 100.496 kHz | met, 100.957 kHz | met, 100.497 kHz |
| fc_trim_2pct | at least 98, at most 102 kHz (stretch) | met, 101.438 kHz | met, 100.496 kHz | met, 100.957 kHz | met, 100.497 kHz |
| fc_untrimmed | printed (stretch) | measured, 85.5708 kHz | measured, 119.152 kHz | measured, 119.829 kHz | measured, 85.9937 kHz |
| function_typical | at least 95, at most 105 kHz | met, 101.438 kHz | met, 100.496 kHz | met, 100.957 kHz | met, 100.497 kHz |
| gm_slope | at least 0.45, at most 0.55 | met, 0.4979704 | met, 0.5104058 | met, 0.5105157 | met, 0.4977125 |

Every row was met at every crossing, and no block stopped working. The code found lies between 5 and 22, so at least five codes remain at either end of the DAC. The trimmed cutoff lies within 1.5 % of 100 kHz everywhere, and cal_time keeps 1.5 us of margin at the cold and the ff-wcs crossings.

The cmfb bench was slow and not clean at three crossings, although it printed every figure. It took up to 25 minutes a crossing on the shared machine, against about 4 minutes at typical. At fast_hot_low, ss_bcs_passives and slow_cold_high ngspice's gmin and source stepping failed on some operating points (7 to 14 times in a log), and its transient fallback solved them. At fast_hot_low it warned of a singular matrix at net_177_81_n12_78 and net_174_81_n12_78 of the drawn integrators (int1 and the replica), and at ff_wcs_passives at mo1a of the calibration DAC. These warnings are recorded as seen and have not been traced.

## Doubled reset

The SAR holds the replica in reset for three clock cycles for every bit and then integrates for two. To show that the transconductors' source node S settles within the reset time, the cal bench is run once at slow with the reset doubled, and the code found must equal the code found with the normal reset. runs/doubled_reset.patch doubles the reset to six cycles (the phase counter grows to four bits) and lengthens the cal bench's transient from 46 us to 64 us, because the search then takes 15 us longer. `make doubled-reset` applies the patch to a copy of the working tree in build/doubled_reset/tree, builds the copy, and runs `signoff sim signoff/gertune.toml cal --corner slow --samples 0 -j 1` in the copy and in the project at the same time. The project's run writes to build/doubled_reset/normal (`--out`), so that it leaves build/signoff alone.

| Reset | cal_code | fc_trim_khz | cal_time_us | Exit status of signoff sim |
|---|---|---|---|---|
| 3 cycles, the product | 22 | 100.92 | 38.50 | 0 |
| 6 cycles, patched copy | 22 | 100.92 | 53.50 | 1 |

These figures are from `make doubled-reset` on 2026-12-25 at 55184cb, with no uncommitted change in circuits, benches, rtl or gertune. Both runs found code 22, so doubling the reset changed none of the SAR's five decisions at slow. The voltage of S itself was not probed. The patched copy misses cal_time (53.5 us against 40 us), which is expected from the longer search and says nothing about the product.

## Rerunning

Both targets run outside CI and take the tree as it is, uncommitted changes included. `make crossings` takes about 35 minutes with two runs at a time, most of it in the cmfb bench, and writes build/crossings/table.md with every log under build/crossings. `make doubled-reset` takes about 7 minutes and writes build/doubled_reset/table.md. Each target exits non-zero when a run fails, when a row is missed at a crossing or when the two codes differ.
