# ECG range capacitor bank

The ECG range lowers the filter's cutoff from 100 kHz to 10 kHz by raising the capacitance of every integrator tenfold while Gm stays the same. cap_bank is a floating bank that ecg switches between an integrator's outputs. One bank adds nine times the second integrator's whole differential capacitance in place at typical, which counts its MIM, gate, junction, wiring and load capacitance. The first integrator and the replica carry two banks each and the second integrator carries one, so the 2 : 1 : 2 ratio of like parts holds in both ranges without any trim.

| Integrator | Outputs | Banks |
|---|---|---|
| int1 | v1p, v1n (filter) | xbank1a, xbank1b |
| int2 | outp, outn (filter) | xbank2 |
| replica | rampp, rampn (replica) | xbanka, xbankb |

## Ports

| Port | Direction | Function |
|---|---|---|
| outp, outn | inout | integrator outputs |
| vcm | input | level that holds the plates in the 100 kHz range |
| ecg | input | high, at avdd, in the ECG range |
| ecgb | input | complement of ecg |
| avdd, vss | supply | |

## Capacitance

The bank's capacitance lies between two plates, platep and platen. It is a 4 x 8 array of cap_cmim units of 27.8 um a side, in two antiparallel halves so that the bottom plates load both plates alike. At typical the bank with its switches is nine times the second integrator's capacitance in place.

In place, the second integrator's capacitance is 82 % MIM, which the kit moves by 10 % at the slow and fast corners, and 18 % device and wiring capacitance, which moves by less than 2 %. A bank of MIM alone therefore moves by the full 10 %, and the ratio of the two ranges misses ten by about 2 % at slow and fast. The calibration takes this up, because every bank is the same unit and the replica carries its share, so the trimmed cutoff stays in its window. The row bank_ratio is missed at slow and fast and stands in the pending list with the three designs that were tried:

| Bank | bank_ratio, typical, slow, fast | Other result |
|---|---|---|
| MIM alone (as built) | 0.27, 1.89, 2.03 % | fc_trim_ecg 10.16, 10.10, 9.88 kHz |
| MIM and 15 % gate capacitance in series pairs (plate to a shared node, middle, and back), middle floating in the ECG range | 0.22, 0.19, 0.23 % | fc_trim_ecg 9.10 kHz at typical (code 8), which the small-signal figure does not show. The floating node middle is the likely cause and was not traced. |
| the same with middle tied to vss | not run | cmfb_pm_ecg 34.9 deg at slow, because each plate then carries its gate capacitance to ground as common-mode load |

Each figure is from `signoff sim signoff/gertune.toml BENCH --corner CORNER` (with `--at ecg=1` for cal and cmfb) on 2026-12-26.

## Switches

Each plate reaches its output through a transmission gate of an NMOS of 24 um by 0.45 um in four fingers and a PMOS of 48 um by 0.4 um in six fingers. At 3.0 V, slow and 0 C the NMOS is in subthreshold at the top of the replica's swing, so the PMOS carries that end. The even finger counts put the smaller diffusion on the output side. In the 100 kHz range each plate is held at vcm by an NMOS of 0.5 um by 0.45 um, so no plate floats.

The resistance of the switch path delays the charge of the bank. It advances the replica's ramp and lowers the filter's w0 and Q, so the time constant of the path with the bank must be at most 20 ns over the swing vcm ± 0.3 V at every corner. The worst case is slow, 15.1 ns.

The off switches' junctions load the outputs in the 100 kHz range. At typical this raises int2 by 12 fF and int1 and the replica by 23 fF and 22 fF, about 0.3 %, in the 2 : 1 : 2 ratio, so the calibration takes it up. These figures compare the cap_ratio bench at typical with and without the banks, 2026-12-26.

## Area

Device area of one bank, before spacing and wiring:

| Part | Area |
|---|---|
| MIM array, 32 units | 24730 um^2 |
| switches | 61 um^2 |
| one bank | 24790 um^2 |
| five banks | 0.124 mm^2 |

## Verification

The bank_ratio bench measures each integrator's differential capacitance in place in the whole chip, in both ranges and at codes 0 and 31. A ramp of length T reads the capacitance between 0.05/T and 0.5/T, so the bench sweeps 25 to 250 kHz for the 2 us ramp and 2.5 to 25 kHz for the 20 us ramp, and every point is judged. At these frequencies the filter loop outweighs the capacitance at each filter output, so the bench drives int1 and int2 in turn and inverts their 2 x 2 impedance matrix, which gives each output's admittance with the other held still. The time constant is taken from seven bank copies, switched on, with their outputs held across the swing and driven by a differential test voltage. The series resistance of the path is the real part of their impedance and the bank's capacitance is the imaginary part.

Runs of 2026-12-26, `signoff sim signoff/gertune.toml bank_ratio --corner typical,slow,fast`, with the integrator as its extracted layout and every other cell as its schematic, 427 s for the three:

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| bank_ratio_error_pct, worst of \|C_ecg/C_100k/10 - 1\| | 0.5 % | 0.265 | 1.888 | 2.034 |
| bank_split_error_pct, worst 2 : 1 : 2 error in the ECG range | 0.5 % | 0.027 | 0.025 | 0.030 |
| bank_switch_rc_ns | 20 ns | 8.62 | 15.05 | 6.39 |

The worst bank_ratio case is int2 at code 31. Its own damping transconductor adds a small negative term to its admittance that grows with Gm and does not scale with the capacitance, so the ratio of its two ranges moves with the code.

The cap_ratio bench judges the 2 : 1 : 2 ratio in the 100 kHz range by the same method and over the same 25 to 250 kHz. Runs of 2026-12-26, `signoff sim signoff/gertune.toml cap_ratio --corner CORNER`:

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| cap_ratio_error_pct | 0.5 % | 0.255 | 0.232 | 0.301 |
| run time | | 1.2 min | 1.5 min | 1.0 min |

Every operating point in both benches converges on the first plain solve, without ngspice's transient fallback. The run times are those of two runs at once.

The planted fault replica_bank_select types ecg and ecgb the other way round on the replica's second bank. It gives a bank_ratio error of 90 % at typical.
