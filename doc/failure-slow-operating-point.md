# Operating point by the transient fallback

The cmfb, thd and noise benches and the cm_loop bench of the integrator solve the operating point of the enabled circuit before every .op, .ac, .noise and .tran. ngspice tries Newton from the benches' starting guesses first, then dynamic and true gmin stepping, then source stepping, and last its transient operating point, which runs the circuit for 100 us from power-up. The fallback gives the right operating point, but it takes about 80 s at slow, and cmfb at slow solves 21 operating points.

## What was seen

Every run below is `signoff sim CONFIG BENCH --corner CORNER -j 1` on 2026-12-25, before the capacitor bank was placed.

| Bench | Corner | Operating points by the fallback | Run time |
|---|---|---|---|
| cmfb | slow | 14 of 21 | 1284 s |
| cmfb | typical, fast | none | 175 s, 130 s |
| thd | typical | 2 of 7 | 607 s |
| noise | typical at 70 C | 3 of 7 | 849 s |
| cm_loop (signoff/integrator.toml) | typical | 3 of 9 | 89 s |

The first operating point of the cmfb deck at slow (code 16) was then solved alone by hand, with `set ngdebug`, in copies of the deck that differ as given.

| Deck | Result |
|---|---|
| as run | Newton gives NaN from the first iterations, dynamic gmin stepping stalls at 5.06e-8 S, true gmin and source stepping fail |
| cal_dummy emptied | dynamic gmin stepping stalls near 3.5e-8 S, passes it and completes |
| cal_dummy without its reset switch | as run |
| cal_dummy without its pairs and tails | as run |
| cal_dummy without its tails | completes |
| rd of biasgen held at avdd by a source | completes in 28 steps, with the same operating point |
| the whole operating point given as .nodeset | Newton converges in 277 iterations, past ngspice's limit of 100 |
| .nodeset on the dummies' sources, on the integrator outputs or on the ready chain of biasgen | as run |
| gshunt of 1e-12 S | as run |
| itl2 of 200 | completes, but fails at code 0 in the whole bench |
| gminfactor of 1000 | completes, but fails once the bank is placed |
| source stepping alone | fails at 0.0015 % of the supplies |

With the bank placed the deck stalls at the same 5.06e-8 S, and thd at slow falls back in the ECG range as well.

## Cause

Newton never converges from the benches' guesses, because the PSP model returns NaN in the first iterations wherever a node lies between series devices. The eight-device pull-up in the start-up branch of biasgen reproduces it alone. Every operating point therefore rests on dynamic gmin stepping, which places a conductance on every node of the matrix. The PSP model gives each transistor an internal gate node, so during the stepping every gate draws gmin times its voltage from its net. vbn comes from one diode at about 1 uA and vcm from a tap of the rppd ladder, and each carries dozens of gates.

Near 5e-8 S the supply check and the ready timer of biasgen, whose currents are near 0.1 uA, release the start-up copy, and vbp moves by 0.25 V. In this range the stepping stalls. The values below were solved with gshunt held at 5.2e-8 S.

| Deck | vbp | vcm | v1p |
|---|---|---|---|
| cal_dummy emptied | 1.718 V | 1.169 V | 2.459 V |
| cal_dummy without its tails | 1.718 V | 1.145 V | 2.335 V |
| cal_dummy without its reset switch | 1.676 V | 1.145 V | 2.670 V |

The four cal_dummy cells add eight tail gates to vbn and eight reference gates to vcm, which moves the stall at slow from a step that passes to one that does not. They are not the cause. cm_loop has no cal_dummy and falls back at typical, and cmfb passes at typical and fast with them. Their loading is the replica's and stays as drawn.

## Fix

No .nodeset or source-stepping option in a bench can steer this. ngspice applies a nodeset only to the first gmin step, at 1e-3 S, and source stepping fails at its first step. The operating point was instead made reachable by gmin stepping in biasgen. The first operating point of the cmfb deck at slow (code 16, fallback disabled in the tries that fail) was solved with copies of biasgen that differ as given, each run on 2026-12-25.

| biasgen | Result | Run time |
|---|---|---|
| as drawn | transient fallback | 85 s |
| ready timer (xmrp, xmrn and its capacitor) at eight times its current | transient fallback | 102 s |
| supply check comparator (xsd4, xsd5) at eight times its current | transient fallback | 113 s |
| whole supply check at four or two times its current | transient fallback | 106 s, 116 s |
| supply check diode chain (xsd1 to xsd3) at eight times its current | gmin stepping completes, same operating point | 15 s |

The supply check's diode chain now runs at eight units, in the unit fingers of the devices it had (4 um by 8 um for the pmos diodes, 1 um by 8 um for the vbn mirror), so its threshold of two pmos diodes and an nmos threshold is kept. With it the benches solve their operating points by gmin stepping. cmfb at slow ran in 158 s against 1284 s, with no fallback and the same figures (phase margin 64.02 deg, common-mode error 0.21 mV at code 0), and cm_loop at typical in 26 s against 89 s (`signoff sim ... --corner slow --samples 0 -j 1` and `signoff sim signoff/integrator.toml cm_loop --corner typical`, 2026-12-25). The start-up bench gave 2.19, 2.44 and 2.17 us at typical, slow and fast against 2.20, 2.44 and 2.18 us before.

## What is left

The fix does not remove every fallback. The operating point was solved at each of the 32 codes in one deck (the cmfb deck's netlist, one `op` a code, 2026-12-25), with three versions of biasgen.

| biasgen | typical | slow | fast | slow, ECG range |
|---|---|---|---|---|
| diode chain at eight units (as built) | none in 32 | code 15 | code 0 | not run |
| diode chain at sixteen units | none in 32 | code 11 | none in 32 | code 11 |
| diode chain and ready timer at eight units | none in 32 | code 24 | code 11 | code 24 |

Each version leaves about one code in 30 at slow or fast to the fallback, at a different code, so the stall is not tied to one branch of biasgen. The diode chain at eight units is kept as the smallest change. The benches that still meet a fallback are listed in the sign-off's pending list with their run times.

