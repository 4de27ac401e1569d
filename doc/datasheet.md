# gertune datasheet

gertune is a fully differential second-order Butterworth gm-C low-pass filter with a 100 kHz cutoff, for the demodulated channel of a wearable bioimpedance chip on IHP SG13G2. It band-limits the channel ahead of the ADC driver. It runs from a 3.0 to 3.6 V analog supply on sg13_hv devices over 0 to 70 C, with its calibration logic on the 1.2 V core supply. At every enable a calibration of 36 clock cycles trims the transconductance of all six cells through one 5-bit current DAC, so that the cutoff lands within 5 % of 100 kHz at every corner, and the filter is then ready for the burst.

The transconductors are antiphase common-source cells with current feedback. Their bias current IB always flows in the common-source device M3 without a stabilising amplifier, and their Gm follows sqrt(IB). The calibration integrates a fixed input on a replica integrator for two clock periods and compares the ramp with a threshold from the same resistor ladder, so the cutoff it sets depends only on the clock and on ratios of like parts.

## Block diagram

```
 inp/inn ──► [ int1: gm_a ─┐            ]      [ int2: gm_a ─┐            ] ──► outp/outn
             [ gm_b ◄──────┼── 2C, CMFB ] ──►  [ gm_b ◄──────┼── C, CMFB  ] ──┐
             [      ▲ ─────┘            ]      [      ▲ ─────┘            ]   │
                    └───────────────────────────────────┴─────────────────────┘
 vref ─► ref_ladder ─► vcm, x±, th±        biasgen ─► cal_dac ═► IB to all six gm cells
 x± ─► replica integrator (gm_a, gm_b on x±, 2C, CMFB) + cal_switch ─► comparator ◄─ th±
 clk, en ─► sar_cal ─► code[4:0], reset, strobe, done     cmp, ready ◄─ comparator, biasgen
```

The two integrators and the replica are one drawn cell, integrator, which holds both transconductors, the CMFB amplifier and the integrating capacitor. The first integrator and the replica each add the cell cap_extra, so their capacitance is twice the second integrator's.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | SAR and the low side of the level shifters |
| vss | supply | 0 V | the one ground, and the substrate |
| inp, inn | input | analog | differential input, common mode at vcm |
| outp, outn | output | analog | differential output, common mode at vcm |
| vcm | output | analog | common-mode reference (1.65 V at 3.3 V) for the driving stage, gate load only |
| vref | input | analog | calibration reference, 2.0 V, 5 uA while enabled |
| clk | input | dvdd | calibration clock, 1 MHz, may run in power-down |
| en | input | dvdd | enable, high for operation, a rising edge starts a calibration |
| ecg | input | dvdd | range select, low for 100 kHz and high for the 10 kHz ECG range, restarts the calibration when it changes while en is high |
| done | output | dvdd | calibration finished, code valid and held |
| code[4:0] | output | dvdd | DAC code found, for read-back |

gertune_analog also brings out reset, strobe, cmp and ready, which join the SAR's pins of the same names, and cmo1/cmi1, cmo2/cmi2 and cmo3/cmi3, the break points of the common-mode loops of int1, int2 and the replica. Each pair must be joined at the level above, because with a pair left apart its loop is open and the filter does not work.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| avdd | 3.0 | 3.3 | 3.6 | V |
| dvdd | 1.08 | 1.2 | 1.32 | V |
| junction temperature | 0 | 27 | 70 | C |
| vref | | 2.0 | | V |
| clock frequency | | 1.0 | | MHz |
| input signal, differential | | 400 | | mVpp |
| source resistance, each input | | 1 | | kOhm |
| load capacitance, each output | | 0.5 | | pF |

The cutoff after calibration scales with the clock period (fc = 100 kHz at 1 MHz), and the threshold ratio of the ladder is set for a 1 MHz clock.

## Electrical characteristics

The figures below are from `CI=true HOME=$(mktemp -d) bash .ci/run` in a clean clone at commit 892c340 on 2026-12-25, which ran `signoff run` on signoff/gertune.toml (SIGNOFF PASS) and signoff/integrator.toml (SIGNOFF OPEN, its one row held in signoff/pending). Min and max are over the typical, slow and fast corners unless the conditions name one. Source is S for the schematic cells with the integrator extracted, M for the model, and MC for fixed-seed mismatch samples at typical on the same netlists.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| cutoff after calibration | 1 MHz clock | 100.55 | 100.55 | 100.86 | kHz | 95 to 105 | S |
| cutoff after calibration | 20 mismatch samples | 98.19 | | 102.00 | kHz | 95 to 105 | MC |
| sigma over mean of the cutoff after calibration | 20 mismatch samples | | 1.259, fails | | % | at most 1.25 | MC |
| cutoff at code 12, before calibration | | 85.04 | 100.55 | 119.56 | kHz | | S |
| code found | | 5 | 12 | 22 | | 4 to 24 at typical | S |
| enable to done | 1 MHz clock | 37.50 | 38.50 | 38.50 | us | at most 40 | S |
| model cutoff after calibration against the transistors | | 0.019 | 0.019 | 0.045 | % | at most 3 | M, S |
| DC gain error | | -0.39 | -0.31 | -0.26 | % | | M |
| THD | 400 mVpp differential at 10 kHz, slow, 3.0 V, 0 C | | | -62.5 | dBc | at most -40 | S |
| HD3 | 400 mVpp differential at 10 kHz, gm_cell's third-order term only | -73.7 | -70.8 | -69.3 | dBc | | M |
| input-referred noise, 1 Hz to 100 kHz | slow, 3.0 V, 70 C, .noise | | | 63.4 | uVrms | at most 150 | S |
| input-referred noise, 1 Hz to 100 kHz | at each corner's own temperature | 52.8 | 57.4 | 65.1 | uVrms | | M |
| active supply current, avdd, vref and dvdd | typical, after calibration | | 177.7 | | uA | at most 250 | S |
| power-down current, avdd, vref and dvdd | fast, 3.6 V, 70 C, clock running | | | 0.644, fails | uA | at most 0.5 | S |
| power-down current of the analog blocks | fast, 5 mismatch samples | | | 0.0070 | uA | at most 0.5 | MC |
| CMFB phase margin, worst of int1, int2 and the replica | codes 0, 16 and 31 | 60.0 | 62.2 | 64.0 | deg | at least 55 | S |
| output common-mode error | code 0 | 0.21 | 0.23 | 0.28 | mV | at most 1 | S |
| output common-mode error | code 31 | 0.086 | 0.086 | 0.104 | mV | at most 1 | S |
| bias start-up to 1 % | after en, and on a 100 us supply ramp | 2.18 | 2.20 | 2.44 | us | at most 5 | S |
| Gm-versus-IB slope | DAC range | 0.498 | 0.504 | 0.511 | | 0.45 to 0.55 | S |
| Gm at code 12 | typical | | 7.26 | | uS | 6.75 to 7.45 | S |
| capacitance of int1 and twice int2 against the replica | codes 0 and 31 | 0.17 | 0.20 | 0.24 | % | at most 0.5 | S |
| comparator trip error on the ramp | | -0.005 | 0.034 | 0.064 | % | within 0.5 | S |
| comparator trip sigma | 20 mismatch samples | | 0.649, fails | | % | at most 0.5 | MC |
| comparator lag on the ramp | | 8.52 | 9.26 | 9.83 | ns | 6.1 to 11.1 | S |
| cutoff after a calibration on a 100 us supply ramp | typical | | 100.55 | | kHz | 95 to 105 | S |
| cutoff after a 0.5 us glitch on en, and en to done after it | typical | | 100.55, 38.0 | | kHz, us | 95 to 105, 30 to 40 | S |
| SAR worst slack, slow and fast Liberty, 5 % derate | | | 0.11 | | ns | at least 0 | flow |
| SAR routing violations | | | 0 | | | 0 | flow |

The three figures marked as failing are those of the present design, with the ECG range built, from the clean CI run at 609825b (2026-12-26), and each row is listed in signoff/pending. The section Power-down gives the cause of the power-down figure. The two sigmas are over other mismatch samples than the rest of the table, and the cause of the larger spread is not traced. In that run the CMFB margin at fast gave no value until the bench's fallback operating point was taken in 10 ns steps.

The common-mode error rows are judged without mismatch. In five mismatch samples (`signoff sim signoff/gertune.toml cmfb --corner typical --samples 5 --at ecg=0`, 2026-12-26) the output common-mode error was 0.60 to 1.52 mV at code 0 and 0.73 to 1.40 mV at code 31 against its 1 mV budget, which stays listed in signoff/pending. The cal bench's mismatch samples include this error, so its effect on the cutoff is part of the 20-sample spread above.

## Typical curves

![Response after trim](plots/response.png)

![Output spectrum](plots/thd_spectrum.png)

![Input noise](plots/noise_density.png)

![fc against code](plots/fc_code.png)

![Drift after a trim](plots/drift.png)

![Yield of the model](plots/yield.png)

The response, spectrum and noise curves are from the CI run named under Electrical characteristics. The curves of fc against code, drift and yield are the model's records (the note Records of the model), made at typical with the integrator as its extracted layout on 2026-12-25 at commit b5c7e49, before the comparator's inputs were widened to 16u/3.5u.

## Calibration

A rising edge on en starts the calibration. The SAR passes en and ready (the bias generator's start-up detector) through two-flop synchronisers, waits four cycles with the trial code 10000 for the bias, the ladder and the DAC to settle, and then decides one bit in six clock cycles, from bit 4 down to bit 0.

| Cycle after en | Action |
|---|---|
| 1 to 2 | synchronisers |
| 3 to 5 | bias, ladder and DAC settle with the trial code 10000, and the first trial waits until ready is seen |
| 6 + 6k to 8 + 6k | reset high, trial code of bit 4 - k applied (k = 0 to 4) |
| 9 + 6k to 10 + 6k | reset low, the replica integrates |
| 11 + 6k | strobe high, the comparator decides, the SAR takes cmp at the next edge |
| 36 | done high, code held |

A trial bit is cleared when the ramp ends above the threshold, so the SAR keeps the highest code whose ramp stays below it and truncates by up to one code step. done rises at most 40 us after en with a 1 MHz clock. The filter's output is valid once done is high. en low of any length resets the SAR asynchronously and a new rising edge starts a whole calibration again. A loss of ready after the start also restarts the search. After done the SAR's clock is gated off and the code is held as long as en stays high.

The replica's ramp is G Vx T/(2 C), where G is the sum of its two cells' Gm, Vx the ladder's input tap, T two clock periods and C the replica's capacitance. The filter's cutoff follows G/C of the first integrator. The ladder's threshold Vth = 0.6 V against Vx = 0.324 V (ratio 1.850) sets the target, with a comparator lag of 8.6 ns on the ramp (9.26 ns was measured at typical) and half the SAR's truncation at the fast corner's code taken into the ratio.

## Power-down

With en low, biasgen, the ladder's feed switch, the CMFB amplifiers, the comparator's preamplifier and the DAC are off, and the gates of every transconductor's mirrors are clamped so that the quad loop cannot latch on. The SAR's root clock gate is closed, so no flop sees the clock, which may keep running. The power-down current is the sum of avdd, vref and dvdd.

In power-down the current is leakage alone. At the fast corner (3.6 V, 70 C) the power-down current was 0.644 uA in the clean CI run at 609825b, which fails the 0.5 uA limit, because the SAR's 124 cells leak about 0.63 uA of dvdd while its supply is not switched off in power-down. The supply bench counts a copy of the SAR's cells held in power-down beside the cosimulated SAR that runs the calibration, because the chip's transient with the cells switching stops on a time step too small (the note Transient of the chip with the SAR's cells). The active current therefore leaves out the SAR's own dvdd current while its clock runs, which the first netlist's whole clock tree put at 0.37 uA at typical.

en may fall at any time, and a new rising edge of en starts a whole calibration. The power-down current is measured from 15 us after en falls.

## ECG range

With ecg high the filter's cutoff is 10 kHz, for ECG. Every integrator's capacitance and the replica's grow tenfold while IB, the DAC and every bias stay as in the 100 kHz range, so the cells keep the operating points, the Gm slope and the mismatch that the 100 kHz rows verify. A capacitor bank (cap_bank) of 32 MIM units of 27.8 um, nine times the second integrator's capacitance at typical, is switched between the outputs of each integrator by transmission gates, one bank on int2 and two each on int1 and the replica. Off, each plate is held at vcm by a small switch. The five banks hold 0.124 mm^2 of device area before spacing and wiring (the note ECG range capacitor bank).

The SAR reads ecg when a calibration starts and integrates the replica's ramp for 20 clock periods in place of 2, so the ramp and Vx are those of the 100 kHz range. A bit takes 3 reset, 20 integrate and 1 strobe cycles, and done rises at most 126 cycles after en. The comparator's lag is 0.05 % of the longer ramp, and the linear bank dilutes the share of the replica's gate capacitance that runs its ramp ahead of the filter, so the ladder gives the range a threshold of its own. Two rppd pieces of 5 um between the 100 kHz taps and the Vx taps set Vth/Vx to 1.808, against 1.850 in the 100 kHz range, and transmission gates select the pair by ecg.

### Range change

| Event | Cycles |
|---|---|
| ecg changes with en high | 0 |
| two-flop synchroniser, then the restart edge: done low, code 10000, reset high | at most 3 |
| settling with the trial code, then five bits in the new range | 3 + 5 x 24 in the ECG range, 3 + 5 x 6 in the 100 kHz range |
| done high with the new range's code | at most 126 after the change in the ECG range |

A change during a search restarts it the same way. A code found in one range is never used in the other, and the filter's output is not valid while done is low.

### Characteristics in the ECG range

The figures below are from `CI=true HOME=$(mktemp -d) bash .ci/run` in a clean clone at commit 609825b on 2026-12-26, which ended SIGNOFF FAIL on rows of the 100 kHz range and bank_ratio, each listed in signoff/pending. Min and max are over the typical, slow and fast corners unless the conditions name one, with the integrator extracted.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| cutoff after calibration | 1 MHz clock | 9.880 | 10.163 | 10.163 | kHz | 9.5 to 10.5 | S |
| cutoff after calibration | 5 mismatch samples | 9.825 | | 10.244 | kHz | 9.5 to 10.5 | MC |
| cutoff at code 12, before calibration | | 8.294 | 9.961 | 12.071 | kHz | | S |
| code found | | 4 | 13 | 24 | | | S |
| enable to done | 1 MHz clock | 127.5 | 128.5 | 128.5 | us | at most 200 | S |
| model cutoff after calibration against the transistors | | 0.021 | 0.021 | 0.118 | % | at most 3 | M, S |
| THD | 400 mVpp differential at 1 kHz, slow, 3.0 V, 0 C | | | -70.3 | dBc | at most -40 | S |
| input-referred noise, 1 Hz to 10 kHz | slow, 3.0 V, 70 C, .noise | | | 35.5 | uVrms | at most 150 | S |
| active supply current, avdd, vref and dvdd | typical, after calibration | | 185.8 | | uA | at most 250 | S |
| CMFB phase margin, worst of int1, int2 and the replica | codes 0, 16 and 31 | 59.4 | 61.7 | 63.6 | deg | at least 55 | S |
| each integrator's capacitance, ECG over 100 kHz range, against ten | codes 0 and 31, ramp frequencies | 0.27 | 0.27 | 2.03 | % | within 0.5 (missed at slow and fast) | S |
| 2 : 1 : 2 ratio in the ECG range | codes 0 and 31 | 0.025 | 0.027 | 0.030 | % | within 0.5 | S |
| bank switch path resistance times bank capacitance | vcm +- 0.3 V | 6.4 | 8.6 | 15.1 | ns | at most 20 | S |
| done low after a change of ecg with en high | typical | | 2.9 | | cycles | at most 3 | S |
| cutoff after a change from the 100 kHz range | typical | | 10.163 | | kHz | 9.5 to 10.5 | S |

The active current of the ECG run leaves out the SAR's cells' copy, which the supply bench counts only for power-down. The model's records in the ECG range (code, drift) are in the note Records of the model.

![Response after trim, ECG range](plots/response_ecg.png)

![Output spectrum, ECG range](plots/thd_spectrum_ecg.png)

![Input noise, ECG range](plots/noise_density_ecg.png)

## Design

The blocks follow the diagram from the input to the SAR. Each leaf is one hand-written SPICE subcircuit in circuits/, and every MOS stays inside the kit's model card for sg13_hv (a longer device is a series stack of equal segments, a wider one is fingered).

### gm_cell

| Port | Function |
|---|---|
| inp, inn | differential input |
| outp, outn | output current nodes, common mode held by the CMFB through cmi |
| ib | IB/4 from the DAC |
| cmi | gate of the common-mode trim devices |
| vcm | gate of M3 |
| en, enb | enable at avdd |

Four equal devices M1a, M1b, M2a, M2b (two 4.2u/7.1u segments each, 60 um^2) share the source node S. M1a and M2a drive the outputs and M1b and M2b feed the PMOS diode M4, which M5 copies twice into the NMOS mirror M6 and M7, so twice the M4 current is fed into S. The DAC's IB/4 is mirrored up by four into S. M3 (four quad devices, K3 = 4 Kn) is then the only device that can supply the rest, so it carries IB at every signal level. Every quad and M3 unit carries a 15.5 kOhm rppd source resistor, which brings the slope of Gm against IB to 0.5 (the note Gm-versus-IB slope of the transconductor). Gm is 7.26 uS at code 12 at typical. The PMOS loads are 0.45 of M4 each, and the small devices on cmi supply the rest of the output current.

### integrator and cmfb

| Port | Function |
|---|---|
| ina_p, ina_n | input of gm_a |
| inb_p, inb_n | input of gm_b (the negated output in the filter) |
| outp, outn | outputs |
| iba, ibb | IB/4 of gm_a and gm_b |
| vcm, cmo, cmi, vbn | common-mode reference, CMFB output and input (joined one level up), bias |

The integrator holds gm_a, gm_b, one cmfb amplifier and a floating cap_cmim capacitance in two antiparallel halves of two 22.94 um units each. The cmfb amplifier is a differential-difference stage with 100 um^2 input devices on 3.1 uA and a proportional-integral network (rz of twelve 55 um rppd pieces, cc returned to the mirror gate), which holds its loop at 55 deg or more at codes 0 to 31 (the note Phase margin of the common-mode loops). The cell is drawn (layout/integrator.tcl) in 65,847 um^2 with each input quad common-centroid, and its extracted netlist is simulated in int1, int2 and the replica.

![Drawn integrator](integrator_layout.png)

### cap_extra, replica_load and cal_dummy

cap_extra is a second copy of the integrator's own output load: the same four MIM units, dummies of the CMFB input pairs and of the output devices held off, three transconductor inputs, twice the filter's 0.5 pF external load, and the extracted output wiring. replica_load is the second integrator's gm_a input that the first integrator carries, and cal_dummy copies the comparator's preamplifier inputs and the reset switch onto the filter's integrators. The ratio of int1, twice int2 and the replica is held within 0.5 % at codes 0 and 31 (row cap_ratio, the note Calibration target after the replica's new load).

### ref_ladder

One rppd ladder of 400 kOhm draws 5 uA from vref while enabled. Its taps give vcm, the replica's input Vx = xp - xn = 0.324 V and the threshold Vth = thp - thn = 0.6 V, a ratio of 1.850 of unit resistors. Each tap is decoupled by MIM to 0.2 us or less.

### replica and cal_switch

The replica is the integrator cell with cap_extra, replica_load and cal_dummy, both of its transconductors on Vx. cal_switch is a transmission gate (6u NMOS, 2 by 6u PMOS, both 0.45 um) across its outputs, under 1 kOhm at 3.0 V and 0 C, held closed while reset is high.

### comparator

| Port | Function |
|---|---|
| rampp, rampn | the replica's outputs |
| thp, thn | the ladder's threshold taps |
| strobe, strobeb | latch clock |
| cmp | decision, high when the ramp ends above the threshold |

A differential-difference preamplifier (input devices 16u/3.5u in two fingers, 56 um^2, each pair comparing one ramp input with the threshold tap of its own sign) drives a StrongARM latch (pair 2u/1u) and an SR latch. The preamplifier keeps the latch's kickback off the ramp nodes. Its lag on the ramp is 9.2 ns at typical, and the sigma of its trip point is 0.48 % of the ramp in 20 samples (the note Offset of the comparator).

### biasgen

A constant-gm reference on an rppd resistor with a start-up branch and a ready output. Its vbp and vbn drive every bias copy in the chip. The reference settles to 1 % within 2.5 us of en and of a supply ramp (the note Start-up of the bias generator).

### cal_dac

A PMOS pedestal of 12.4 units and five binary-weighted units on vbp, each steered to the sum or to ground, so IB = Iped (1 + code 2.5/31) and code 31 gives 3.5 times code 0. The sum is turned round and copied into six outputs of IB/4, one for each transconductor.

### level_up and level_down

level_up moves en, code, reset and strobe from dvdd to avdd with true and complement outputs (a cross-coupled stage with wide pull-downs, which switches at 1.08 V and 0 C). level_down returns cmp and ready to dvdd with two inverters on thick-oxide gates.

### sar_cal

| Port | Direction | Function |
|---|---|---|
| clk | input | calibration clock |
| en | input | enable, asynchronous reset while low |
| ready | input | bias ready |
| cmp | input | comparator decision |
| code[4:0] | output | trial code, then the code found |
| reset, strobe | output | replica reset and comparator strobe |
| done | output | calibration finished |

rtl/sar_cal.sv is synthesisable SystemVerilog with one sg13g2_lgcp_1 clock gate, closed while en is low and after done. It is simulated in d_cosim in the calibration benches, checked by a self-checking Icarus testbench with a reset test that fails on any unknown output, and taken through the kit's stock OpenROAD flow.

| Figure | Value |
|---|---|
| cells | 92, of which 18 flops, 2 clock gates and 6 clock-tree buffers |
| cell area | 1,575 um^2 in a core of 4,768 um^2 |
| worst setup slack, slow and fast Liberty, 5 % derate | 798.54 ns (slow) |
| worst hold slack, slow and fast Liberty, 5 % derate | 0.11 ns (fast) |
| routing violations | 0 |

These are from `make sar-flow` on 2026-12-25 at commit 99d3e99 (the note SAR implementation). A second clock gate, enabled by en itself, stops the clock ahead of the synchronisers in power-down (the note Power-down current of the SAR).

## Verification

Every figure in this datasheet is marked with its source. Schematic means the leaf cells' hand-written netlists with junction areas and estimated wire loads, extracted means the drawn integrator's extracted netlist in int1, int2 and the replica with the other cells as schematics, and model means gertune/model.py on parameters from block runs at the same corner (the note Model of the trimmed filter). The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C, wcs resistors and capacitors) and fast (ff, 3.6 V, 70 C, bcs resistors and capacitors), with dvdd at 1.2, 1.08 and 1.32 V. Mismatch figures are fixed-seed samples at typical. Each block's shortest bench was also run at the four crossings of these ranges (the note Crossings of the corners).

| Bench | What it runs |
|---|---|
| cal | the whole chip with the SAR in d_cosim, enable to done, then .ac at the code found and at code 12 |
| cal_ramp | calibration during a 100 us supply ramp, and after a 0.5 us glitch on en |
| model | block runs, the model, and the transistor calibration as in cal |
| thd | 400 mVpp at 10 kHz through the trimmed filter, five periods after settling |
| noise | .noise of the trimmed filter, input-referred, 1 Hz to 100 kHz |
| supply | avdd, vref and dvdd currents through a calibration and in power-down, the SAR as the kit's standard cells |
| cmfb | Tian's probe in the three common-mode loops in place at codes 0, 16 and 31, and the output common-mode error |
| cap_ratio | output capacitance of int1, int2 and the replica in place at codes 0 and 31 |
| comparator | trip point and lag on the replica's ramp |
| startup | bias start-up after en and on a supply ramp |
| gm | Gm of gm_cell over the DAC's range of IB |
| sar, sar_flow | the SAR's self-checking Icarus testbench with its reset test, and the stock OpenROAD flow |
| cm_loop | the drawn integrator's common-mode loop alone, on its extracted netlist |

### Planted faults

Each fault is a patch that signoff applies to a copy of the project before it reruns the row named, at every corner.

| Fault | Slip | Caught by |
|---|---|---|
| gm_quad_degeneration | the quad's source resistors typed ten times too short | row gm_slope |
| integrator_quad_swap | the gates of one row of a quad wired to the crossed inputs in the layout script | LVS of the drawn integrator |
| gm_m3_three_units | M3 typed as three quad devices in place of four | row gm_nominal |
| sar_lsb_decision | the SAR's last bit kept on the wrong sense of cmp | row sar_bench |

gm_m3_three_units moves the model's figures, because the model takes Gm over the codes from gm_cell's own block run. In a copy with the patch applied, the gm bench at typical gave 8.37 uS at code 12 against the row's 6.75 to 7.45 uS, and the model bench at typical gave the model code 6 and an untrimmed fc of 115.9 kHz in place of code 12 and 100.56 kHz (`signoff sim signoff/gertune.toml gm --corner typical` and `signoff sim signoff/gertune.toml model --corner typical`, 2026-12-25, on a copy of commit 1ff6163). The drawn integrator in the filter keeps its four M3 units, so the transistor calibration in the same run found code 12, and LVS of the integrator against the patched schematic would fail as well.
