# Records of the model

The model's records are the runs that CI cannot hold: calibration over every code, drift over temperature after a trim, and a 200-point mismatch yield of the fc window. Each is a make target that runs the model bench of runs/model/records.toml through `signoff sim` at the typical corner, two ngspice runs at a time (runs/model/records.py), and writes its table as a CSV file to doc/records. The first line of each file names the target, the date and the commit. The integrator is simulated as its extracted layout and every other block as its schematic, as in CI. The model and its block runs are described in the note Model of the trimmed filter.

| Target | Table | Columns |
|---|---|---|
| make model-codes | doc/records/model_codes.csv | code, ib_ua, gm_us, model_fc_khz, threshold_time_us, ramp_above, transistor_fc_khz |
| make model-drift | doc/records/model_drift.csv | temp_c, model_fc_khz, model_drift_pct, transistor_fc_khz, transistor_drift_pct |
| make model-yield | doc/records/model_yield.csv | sample, code, model_fc_khz |

## Calibration over the codes

`make model-codes` runs the block decks once at typical and takes the model's fc at each of the 32 codes, the time that the replica's ramp needs to reach Vth (threshold_time_us) and whether the comparator sees the ramp above Vth at the strobe (ramp_above). Beside them stand transistor .ac runs at codes 0, 8, 16, 24 and 31, made from the cal bench's deck with the code lines held by sources in place of the SAR.

The run of 2026-12-25 at commit b5c7e49 took 1.5 minutes.

| Code | IB/4 | Gm | Model fc | Transistor fc | Difference |
|---|---|---|---|---|---|
| 0 | 0.744 uA | 5.159 uS | 70.60 kHz | 70.69 kHz | -0.13 % |
| 8 | 1.223 uA | 6.706 uS | 91.90 kHz | 91.91 kHz | -0.01 % |
| 16 | 1.702 uA | 7.923 uS | 108.57 kHz | 108.53 kHz | +0.04 % |
| 24 | 2.180 uA | 8.934 uS | 122.43 kHz | 122.35 kHz | +0.06 % |
| 31 | 2.598 uA | 9.697 uS | 132.93 kHz | 132.84 kHz | +0.07 % |

The comparator reads the ramp 8.62 ns before the strobe, at 1.9914 us. At code 12 the ramp reaches Vth at 2.0021 us and at code 13 at 1.9624 us, so the model's SAR keeps code 12, at 100.67 kHz, as the transistors' SAR does in the cal bench. One code step is 2.04 % of fc there.

## Drift over temperature

`make model-drift` trims at 27 C and holds the code. It runs the whole model bench at 27 C, which gives the model's code and the transistors' code from the cal bench's SAR, then the block decks at 10, 20, 30, 40, 50 and 60 C, and the block decks with transistor .ac runs at the transistors' code at 0 and 70 C. The model's fc at each temperature is taken at its own code from that temperature's block runs. The process and supply stay at typical and 3.3 V.

The run of 2026-12-25 at commit b5c7e49 took 9 minutes. Both the model and the transistors trimmed to code 12 at 27 C.

| Temperature | Model fc | Model drift | Transistor fc | Transistor drift |
|---|---|---|---|---|
| 0 C | 102.20 kHz | +1.53 % | 102.19 kHz | +1.53 % |
| 10 C | 101.64 kHz | +0.96 % | | |
| 20 C | 101.07 kHz | +0.40 % | | |
| 27 C | 100.67 kHz | 0 | 100.65 kHz | 0 |
| 30 C | 100.50 kHz | -0.17 % | | |
| 40 C | 99.92 kHz | -0.74 % | | |
| 50 C | 99.34 kHz | -1.32 % | | |
| 60 C | 98.77 kHz | -1.89 % | | |
| 70 C | 98.18 kHz | -2.47 % | 98.18 kHz | -2.46 % |

The held cutoff falls by about 0.057 % per degree, 4.0 % over the range, and stays inside 95 to 105 kHz from 0 to 70 C. The calibration runs at every enable, so this drift applies only between enables.

## Mismatch yield

`make model-yield` draws 200 mismatch samples of the model at typical with a fixed seed (20261225). The nominal parameters come from the block decks at typical. Each sample's draws come from the sigmas of the block benches of runs/mismatch, each run with the same 20 fixed-seed samples as `make mismatch` (the note Spread of the trimmed cutoff), and each draw is Gaussian and independent.

| Term | Block bench, 20 samples | Sigma | Drawn for |
|---|---|---|---|
| one cell's Gm with IB from an ideal source | gm | 0.486 % | each of the four filter cells |
| the replica's ramp after two periods, with IB from ideal sources | replica_ramp | 0.426 % | the replica's ramp rate |
| the comparator's trip against Vth | comparator | 0.502 % of Vth | the comparator's offset |
| the ladder's Vth/Vx | ladder | 0.066 % | the ladder ratio |
| one DAC copy against the mean of the six in its sample, with the sqrt(5/6) of that mean put back | dac_copies | 0.096 % | each of the six copies, whose Gm follows the square root |

The SAR's search then runs on each sample, so its truncation to one code step comes from the model and not from a drawn term. The mismatch of the MIM capacitors, which the kit draws once a run for every capacitor, and the output common-mode error's effect on the second integrator's Gm are not drawn.

The run of 2026-12-25 at commit b5c7e49 took 13 minutes.

| Figure | Model, 200 samples | Transistors, cal bench, 20 samples |
|---|---|---|
| inside 95 to 105 kHz | 200 of 200 | 20 of 20 |
| sigma over mean of the trimmed fc | 1.315 % | 1.058 % |
| span | 96.57 to 104.72 kHz | 98.29 to 102.11 kHz |
| mean | 100.12 kHz | |
| codes found | 11 (51 samples), 12 (148), 13 (1) | |

The transistor figures are those of the cal bench with 20 samples in the last CI run (row fc_trim_sigma and row fc_trim_window). The sum of squares of the terms in the note Spread of the trimmed cutoff is 1.224 %. The model's 1.315 % is 7 % above that sum and 24 % above the 20 transistor samples' 1.058 %, whose own uncertainty is about 16 %. It is also above the 1.25 % of the project's row fc_trim_sigma, which the 20 transistor samples meet.

## ECG range

`make model-codes RANGE=ecg` and `make model-drift RANGE=ecg` make the same records in the ECG range, in doc/records/model_codes_ecg.csv and doc/records/model_drift_ecg.csv. Both were run on 2026-12-26 on the tree of commit 2d43835 with the calibration benches' changes not yet committed, which the records' own header states. The model's SAR lands on code 13 at 10.165 kHz at typical, and the model's fc lies within 0.15 % of the transistors' at codes 0, 8, 16, 24 and 31. Trimmed at 27 C and held, the fc drifts by +1.63 % at 0 C and -2.58 % at 70 C in the model, against +1.64 % and -2.59 % in the transistors. `make model-yield RANGE=ecg` stops with an error, because the mismatch decks of runs/mismatch are not built for the ECG range, so the ECG range has no yield record.

