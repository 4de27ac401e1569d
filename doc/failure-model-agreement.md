# Agreement of the model at the fast corner

The model predicts the SAR's code from the replica's ramp against Vth and then the filter's fc at that code. Near a code boundary a small error in the ramp moves the predicted code by one, and one step at the fast corner's code is 2.9 to 3.1 %, so the model's fc must land on the transistors' code to stay within the 3 % of the row model_agreement.

## What was seen

The first block decks, before they were committed, took every capacitance at 1 MHz as the cap_ratio bench does. They were run on 2026-12-25 through the model bench at typical (`signoff sim signoff/gertune.toml model --corner typical`) and, at slow and fast, through a scratch configuration that ran the model bench with `--no-transistors`. The transistor figures at slow and fast are those of the last CI run.

| Corner | Model code | Model fc | Transistor code | Transistor fc | Error |
|---|---|---|---|---|---|
| typical | 12 | 100.68 kHz | 12 | 100.65 kHz | 0.03 % |
| slow | 22 | 100.98 kHz | 22 | 100.92 kHz | 0.06 % |
| fast | 4 | 97.91 kHz | 5 | 100.97 kHz | 3.03 % |

At fast the model's fc at code 12 agreed with the transistors' (119.74 against 119.70 kHz), so the filter's side was right. The model placed the trip 0.37 % below code 5's Gm, while the SAR on transistors kept code 5 with its ramp 0.19 % below Vth 8.6 ns before the strobe.

## Cause

A scratch transient of the replica at fast, fed the settled DAC currents of codes 4, 5 and 6 from ideal sources, ran 0.32 % slower at the strobe than the model predicted at every code, and 0.17 % faster than predicted 0.2 us after reset. The replica deck, run at fast at four frequencies, showed why. The replica's capacitance depends on frequency, and it is 0.4 to 0.7 % higher at 10 kHz than at 1 MHz at every held swing.

| Frequency | 0 V | 0.175 V | 0.35 V | 0.525 V | 0.7 V |
|---|---|---|---|---|---|
| 1 kHz | 7632.4 fF | 7553.2 fF | 7173.7 fF | 6999.0 fF | 6949.6 fF |
| 10 kHz | 7630.6 fF | 7548.5 fF | 7146.3 fF | 6975.0 fF | 6938.4 fF |
| 100 kHz | 7623.1 fF | 7540.8 fF | 7138.1 fF | 6964.1 fF | 6930.5 fF |
| 1 MHz | 7597.7 fF | 7514.9 fF | 7111.5 fF | 6928.9 fF | 6905.1 fF |

The ramp is charged by a constant current for 2 us, so after its first few hundred nanoseconds it charges the capacitance seen at low frequency. The capacitances of int1 and int2 change by less than 0.01 % between 100 kHz and 1 MHz, so only the replica's side was off.

## Fix

The replica deck takes its admittance at 10 kHz, and the filter deck takes its own at 100 kHz, where the filter works.

| Attempt | Change | Typical | Slow | Fast |
|---|---|---|---|---|
| 1 | every capacitance at 1 MHz | 0.03 % | 0.06 % | 3.03 % (code 4 against 5) |
| 2 | the replica's capacitance at 10 kHz and the filter's at 100 kHz | 0.020 % | 0.050 % | 0.031 % |

The second attempt's figures are from the model bench at commit f6d20ea, and the same figures came again at commit b5c7e49 (the note Model of the trimmed filter, section Agreement with the transistors). The trip now lies 0.24 % above code 5's Gm at fast, 0.38 % above code 22's at slow and 0.53 % above code 12's at typical. The cap_ratio bench measures at 1 to 2 MHz, so it does not see the replica's extra 0.4 % at low frequency, which the model's cap_ratio term shows (+0.33 % at typical).
