# Model of the trimmed filter

The Python model (gertune/model.py) computes the filter's -3 dB frequency after the SAR's trim, the DC gain error, HD3, the input-referred noise and the terms of the residual fc error at one corner. It reads its parameters from a JSON or TOML file, which the model bench writes from block runs at the same corner. A missing or garbled file, a missing key or a value that is not a finite number stops it with an error.

The command bench `model` of signoff/gertune.toml runs the block decks of benches/model through signoff's header and netlist, writes $SIGNOFF_DIR/model_parameters.json, runs the model on it, and then runs the transistor calibration exactly as the cal bench does (the SAR in d_cosim, then .ac runs at the code found and at code 12). It prints fc_error_pct, 100 |fc_model - fc_transistor| / fc_transistor of the two trimmed cutoffs, for the locked row model_agreement.

## Filter

Each transconductor drives G (V1 - V2)/2 into each side of its output pair, because its loads supply the mean current. An output pair with differential capacitance C and conductance g therefore obeys 2 C dV/dt + 2 g V = sum of G Vin over its cells. int1 carries gm_a1 on the input and gm_b1 on the negated output, and int2 carries gm_a2 on int1's output and gm_b2 on its own negated output, so

    H(s) = Ga1 Ga2 / [(2 C1 s + 2 g1)(2 C2 s + 2 g2 + Gb2) + Ga2 Gb1]

Each cell's rate on its integrator is G/(2 C), a1 and b1 on int1 and a2 and b2 on int2, and each integrator loses g/C. Then

    w0^2 = a2 b1 + (g1/C1)(g2/C2 + b2)
    w0/Q = g1/C1 + g2/C2 + b2
    H(0) = a1 a2 / w0^2
    fc = f0 sqrt(k + sqrt(k^2 + 1)),  k = 1 - 1/(2 Q^2)

With equal G, C1 = 2 C2 and no conductance, Q is 1/sqrt(2) and fc equals f0 = G/(2 pi 2 sqrt(2) C2). Each cell also lags by an excess delay tau, so its transconductance is G exp(-s tau). The model solves fc on |H(j 2 pi f)| with that delay. The gain error is 100 (H(0) - 1).

## Calibration

The replica's two cells both take Vx, so the differential current into its outputs is I = (Gra + Grb)/2 (1 + c3 Vx^2) Vx. Its capacitance C(v) falls with the swing v, because the comparator's input pairs and their copies in cal_dummy move from one side to the other across the ramp. The ramp takes

    t(V) = [Q(V) - Q(V0)] / I,  Q(V) = integral of C(v) from 0 to V,  V0 = I Rswitch

to reach V, where V0 is the swing that the closed reset switch leaves. The comparator reports the ramp above the threshold when t(Vth (1 + offset)) < T - lag, with T two clock periods and lag the time before the strobe at which it reads the ramp. The SAR starts at code 10000, clears the trial bit when the ramp is above, and sets the next bit, as sar_cal does. It lands on the last code whose ramp stays below Vth, so the trimmed fc lies up to one code step below the trip.

## Distortion and noise

HD3 is taken at 400 mVpp differential and 10 kHz. Each cell is i = G (v + c3 v^3). The fundamental at both integrator outputs gives each cell's third-harmonic current, (c3/4) G V^3 as a phasor, and the loop is solved at 3f for the output's third harmonic. The feedback cells undo the input cells' curvature as far as the output follows the input, so HD3 falls by 20 dB a decade below fc.

Each cell's differential output current noise in, from .noise with its outputs held, is referred to its own input as in/G and then to the filter's input.

| Cell | Gain to the filter's input |
|---|---|
| gm_a1 | 1 |
| gm_b1 | Gb1/Ga1 |
| gm_a2 | (2 C1 s + 2 g1)/Ga1 |
| gm_b2 | (2 C1 s + 2 g1) Gb2/(Ga1 Ga2) |

The two 1 kOhm source resistors add 2 x 4kTR. The CMFB amplifiers act on the common mode and the bias generator and DAC only scale every Gm, so their noise is left out. The total is integrated from 1 Hz to 100 kHz.

## Residual error of the trimmed cutoff

The trimmed fc against 100 kHz is the product of the terms below, which the bench prints as residual_NAME_pct, 100 (term - 1). The model checks that their product equals its own fc.

| Term | Value |
|---|---|
| ladder | (Vth/Vx) / [sqrt(2) 2 pi 100 kHz (T - 8.6 ns)], the ratio's margin over the ideal at the lag it was set for |
| lag | (T - 8.6 ns)/(T - lag) |
| offset | 1 + offset |
| ramp_capacitance | mean C over the ramp from V0 to Vth, over C at zero swing |
| reset | 1 - V0/Vth |
| replica_gm | 1/(1 + c3 Vx^2), the cells' curvature at Vx |
| replica_mismatch | the replica's relative ramp rate, drawn in the yield only |
| cap_ratio | C of the replica at zero swing over sqrt(2 C1 C2) |
| gm_ratio | sqrt(Ga2 Gb1) over the replica cells' G at the code found |
| q | fc of the biquad over sqrt(Ga2 Gb1)/(4 pi sqrt(C1 C2)), from Q and the conductances |
| phase | fc with the cells' excess delay over fc without |
| sar | G at the code found over G at the trip |

## Parameters and block runs

| Key | Unit | Block run |
|---|---|---|
| ib_ua | uA | dac: the DAC's first copy at the 32 codes, vbp held at biasgen's level |
| gm_us, c3_per_v2 | uS, 1/V^2 | gm: gm_cell at each code's current, DC sweep of the differential input over ±0.5 V, odd part fitted over ±0.4 V to v, v^3, v^5, v^7 |
| gm_delay_ns | ns | gm: phase of the transconductance at 100 kHz |
| noise_hz, noise_pa_rthz | Hz, pA/rtHz | gm: .noise of the output current difference, 1 Hz to 100 kHz, default solver |
| c1_ff, c2_ff | fF | filter: two filter copies, a test current into int1 of one and int2 of the other, admittance matrix at 100 kHz |
| g1_ns, g2_ns | nS | filter: the same matrix at 1 kHz; g2 is Re Y22 less Re Y12, since both cells carry one current |
| replica_swing_v, replica_ff | V, fF | replica: five replica copies held at swings of 0 to 0.7 V, admittance at 10 kHz |
| switch_ohm | Ohm | ladder: the replica's swing in reset over its current |
| vth_v, vx_v, source_ohm | V, V, Ohm | ladder: .op of ref_ladder and of one source resistor |
| lag_ns | ns | comparator: the comparator bench's bisection on Vx with the replica's ramp, shortened |
| offset_pct | % | zero without mismatch, since the measured lag holds the comparator's whole trip |
| clock_period_us, integration_periods | us | 1 us and two periods, as sar_cal runs |

The bias run starts biasgen from zero supplies in a transient and holds its settled vbp and vbn for the other decks, because a plain operating point of the beta multiplier is not found reliably. The comparator deck keeps biasgen itself, because held bias lines lengthen the lag by about 0.2 ns. The in-place decks run at the current of the SAR's first trial code 16. Every operating point must converge without ngspice's transient fallback, or the bench stops. In the runs below the block runs took 48 s at typical, 64 s at slow and 60 s at fast, and the transistor calibration 192 s, 288 s and 161 s.

The replica's capacitance is taken at 10 kHz because the ramp charges the capacitance seen at low frequency, which is 0.4 % above that at 1 MHz (the note Agreement of the model at the fast corner). The filter's capacitances are taken at 100 kHz, where they differ from those at 1 MHz by less than 0.01 %.

## Agreement with the transistors

Runs of 2026-12-25 at commit b5c7e49, `signoff sim signoff/gertune.toml model --corner CORNER --out build/model_CORNER`, one corner at a time. The integrator is its extracted layout and every other cell its schematic.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| code, model / transistors | 12 / 12 | 22 / 22 | 5 / 5 |
| fc after trim, model | 100.669 kHz | 100.973 kHz | 100.944 kHz |
| fc after trim, transistors | 100.649 kHz | 100.922 kHz | 100.975 kHz |
| fc_error_pct (at most 3 %) | 0.020 | 0.050 | 0.031 |
| fc at code 12, model / transistors | 100.67 / 100.65 kHz | 85.12 / 85.13 kHz | 119.73 / 119.70 kHz |
| code step at the code found, model | 2.04 % | 1.40 % | 2.91 % |
| gain error, model | -0.31 % | -0.26 % | -0.39 % |
| HD3, 400 mVpp at 10 kHz, model | -70.8 dBc | -69.3 dBc | -73.7 dBc |
| input noise, 1 Hz to 100 kHz, model, at the corner's temperature | 57.4 uVrms | 52.8 uVrms | 65.0 uVrms |
| comparator lag, block run | 8.62 ns | 9.36 ns | 8.05 ns |

| Residual term | Typical | Slow | Fast |
|---|---|---|---|
| ladder | +4.54 % | +4.54 % | +4.54 % |
| lag | +0.00 % | +0.04 % | -0.03 % |
| ramp_capacitance | -4.46 % | -4.21 % | -4.39 % |
| reset | -0.18 % | -0.32 % | -0.14 % |
| replica_gm | +0.66 % | +0.79 % | +0.47 % |
| cap_ratio | +0.33 % | +0.22 % | +0.39 % |
| q | -0.28 % | -0.25 % | -0.33 % |
| phase | +0.81 % | +0.74 % | +0.89 % |
| sar | -0.53 % | -0.38 % | -0.24 % |
| total | +0.67 % | +0.97 % | +0.94 % |

The offset, replica_mismatch and gm_ratio terms are zero without mismatch. The ladder's 4.54 % margin is spent almost entirely by the replica's capacitance, which falls by 8 % over the ramp.

The transistor calibration's DC gain at 1 kHz at typical is 0.9968, against the model's 0.9969. The model's HD3 comes from gm_cell's c3 alone and leaves out every other nonlinearity, such as the swing-dependent capacitance that the replica deck measures on the comparator's input pairs and their copies in cal_dummy, of which int1 carries two. The thd bench's THD of -62.6 dBc at slow in the last CI run, which holds every nonlinearity of the filter with its extracted integrators, is 6.7 dB above the model's HD3 of -69.3 dBc.

The noise bench runs at slow and 70 C, which no CI corner of the model bench reaches. The block runs alone at slow and 70 C (`signoff sim runs/model/records.toml blocks --corner slow --samples 0 --at temp=70`, 2026-12-25, commit b5c7e49) give the model's input noise as 60.8 uVrms, against the noise bench's 63.4 uVrms in the last CI run.

## Outside the model

The model takes the integration time as two clock periods exactly and the DAC as settled at each trial. The cal bench's transient at fast was rerun outside CI with the replica's ramp and the level-shifted reset and strobe saved. There the reset's level shifter lagged the strobe's by 1.63 ns, which shortens the ramp by 0.08 %. The ramp at the strobe also depended on the code of the trial before, against a replica fed the settled current of the same code: +0.4 % after a step down of four codes, 0.0 % after a step down of one and -0.3 % after a step up of two, as a DAC still settling would make it. Neither term is in the model.

## ECG range

The parameter file names its range (range = "100k" or "ecg"), and the model takes the target, the integration periods, the test tone and the noise band from it.

| Range | Target | Periods a bit | Tone for HD3 | Noise band |
|---|---|---|---|---|
| 100k | 100 kHz | 2 | 10 kHz | 1 Hz to 100 kHz |
| ecg | 10 kHz | 20 | 1 kHz | 1 Hz to 10 kHz |

The model bench reads the range from signoff's parameter ecg (SIGNOFF_ECG). In the ECG range it runs the filter and replica decks with the banks switched in and at a tenth of their frequencies (100 Hz to 10 kHz for the filter, 1 kHz for the replica), and the ladder deck reads the ECG tap. The comparator's lag is taken from the 100 kHz range's deck in both ranges, because the lag of a first-order preamplifier on a ramp does not depend on the ramp's slope, and the deck's two-period ramp would reach a tenth of its swing with the banks in.

`signoff sim signoff/gertune.toml model --corner typical,slow,fast --at ecg=1` on 2026-12-26 gave the model's code 13, 24 and 4 and fc 10.165, 10.112 and 9.873 kHz at typical, slow and fast, with the transistors' calibration at the same codes.

