# gertune

gertune is a self-tuning second-order Butterworth gm-C low-pass filter with a 100 kHz cutoff, for the demodulated channel of a wearable bioimpedance chip on IHP SG13G2, and a 10 kHz range for ECG selected by the input ecg. It runs from 3.0 to 3.6 V on sg13_hv devices over 0 to 70 C. A calibration at every enable trims the transconductance of every cell through one 5-bit current DAC, so that the cutoff lands within 5 % of 100 kHz at every corner.

The transconductor is the antiphase common-source cell with current feedback. Mirrors feed twice the M4 current into the source node S of the input quad, so the bias current IB always flows in M3 without a stabilising amplifier. Every quad and M3 device carries a source resistor R, so Gm = Kn sqrt(2 IB/K3)/(1 + (gm + gmb) R), which brings the slope of Gm against IB to 0.5 (the note Gm-versus-IB slope of the transconductor). A replica integrator, whose two transconductors both take a fixed differential input onto a copy of the first integrator's load, is charged for two clock periods, a preamplified StrongARM comparator judges the ramp against a threshold from the same resistor ladder, and a SystemVerilog SAR searches the DAC code.

In the ECG range a capacitor bank (cap_bank) of nine times each integrator's whole capacitance is switched in between the outputs of int1, int2 and the replica, 2 : 1 : 2, through transmission gates, while IB and every bias stay as in the 100 kHz range. The SAR reads ecg when a calibration starts and lets the replica integrate for 20 clock periods in place of 2, against a threshold tap of the ladder's own for the range. A change of ecg while en is high restarts the calibration: done falls within three clock cycles and rises again after a whole search in the new range (the note SAR implementation).

```
 inp/inn ──► [ int1: gm_a ─┐            ]      [ int2: gm_a ─┐            ] ──► outp/outn
             [ gm_b ◄──────┼── 2C, CMFB ] ──►  [ gm_b ◄──────┼── C, CMFB  ] ──┐
             [      ▲ ─────┘            ]      [      ▲ ─────┘            ]   │
                    └───────────────────────────────────┴─────────────────────┘
 vref ─► ref_ladder ─► vcm, x±, th±        biasgen ─► cal_dac ═► IB to all six gm cells
 x± ─► replica integrator (gm_a, gm_b on x±, 2C, CMFB) + cal_switch ─► comparator ◄─ th±
 clk, en ─► sar_cal ─► code[4:0], reset, strobe, done     cmp, ready ◄─ comparator, biasgen
```

## Results

Every figure below is from `CI=true HOME=$(mktemp -d) bash .ci/run` in a clean clone at commit 892c340 on 2026-12-25. It ran `signoff run` on signoff/gertune.toml, which ended SIGNOFF PASS with 30 of 30 rows and 3 planted faults passed, and on signoff/integrator.toml, which ended SIGNOFF OPEN with its one row held in signoff/pending. The run took 1,801 s on 8 cores, while two supply simulations outside CI shared the machine for its first 12 minutes. A second run of the same commit in another clean clone, with nothing else running, took 1,762 s, exited 0 and gave identical figures. The integrator (both transconductors, the CMFB amplifier and the integrating capacitor) is simulated as its extracted layout in int1, int2 and the replica, and the other blocks as schematics with junction areas and estimated wire loads. The mismatch rows are fixed-seed samples at typical. The gertune datasheet gives every figure with its conditions and source.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| fc after calibration (fc_trim) | 95 to 105 kHz | 100.55 kHz | 100.83 kHz | 100.86 kHz |
| fc after calibration, 20 mismatch samples | 95 to 105 kHz | 98.19 to 102.00 kHz | | |
| fc after calibration, sigma over mean of 20 samples (fc_trim_sigma) | at most 1.25 % | 1.259 %, fails | | |
| fc at the nominal code 12, untrimmed | printed | 100.55 kHz | 85.04 kHz | 119.56 kHz |
| code found | 4 to 24 at typical | 12 | 22 | 5 |
| enable to done (cal_time) | at most 40 us | 38.50 us | 38.50 us | 37.50 us |
| model fc after trim against the transistors (model_agreement) | at most 3 % | 0.019 % | 0.045 % | 0.031 % |
| THD, 400 mVpp at 10 kHz, extracted integrator | at most -40 dBc | | -62.5 dBc | |
| input noise, 1 Hz to 100 kHz, 70 C | at most 150 uVrms | | 63.4 uVrms | |
| active supply current | at most 250 uA | 177.7 uA | | |
| power-down current, avdd, vref and dvdd, clock running (idd_off) | at most 0.5 uA | 0.033 uA | | 0.644 uA, fails |
| power-down current of the analog blocks, five samples after a 10 us enable | at most 0.5 uA | | | up to 0.0070 uA |
| CMFB phase margin, worst of three loops at codes 0, 16 and 31 | at least 55 deg | 62.2 deg | 64.0 deg | 60.0 deg |
| bias start-up to 1 % | at most 5 us | 2.20 us | 2.44 us | 2.18 us |
| Gm-versus-IB slope | 0.45 to 0.55 | 0.504 | 0.498 | 0.511 |
| Gm at code 12 | 6.75 to 7.45 uS | 7.26 uS | | |
| SAR testbench failures in Icarus | 0 | 0 | | |
| SAR worst slack at the slow and fast Liberty, 5 % derate (sar_slack) | at least 0 ns | 0.11 ns | | |
| SAR routing violations (sar_route) | 0 | 0 | | |
| output common-mode error, code 0 / 31 | at most 1 mV | 0.23 / 0.09 mV | 0.21 / 0.09 mV | 0.28 / 0.10 mV |
| capacitance of int1 and twice int2 against the replica, codes 0 and 31 | within 0.5 % | 0.20 % | 0.17 % | 0.24 % |
| fc after a calibration on a 100 us supply ramp | 95 to 105 kHz | 100.55 kHz | | |
| fc after a 0.5 us en glitch, and restart to done | 95 to 105 kHz, 30 to 40 us | 100.55 kHz, 38.0 us | | |
| comparator trip error on the ramp | within 0.5 % | 0.034 % | 0.064 % | -0.005 % |
| comparator trip sigma, 20 samples (comparator_offset) | at most 0.5 % | 0.649 %, fails | | |
| preamplifier lag on the ramp | 6.1 to 11.1 ns | 9.26 ns | 9.83 ns | 8.52 ns |

The three figures marked as failing are those of the present design, from the clean CI run at 609825b described under ECG range, and each row stands in signoff/pending. The power-down figure at typical is printed by the same bench but not judged there, and it is that of 892c340, whose SAR had 92 cells. The trimmed cutoff's spread is broken down into its terms in the note Spread of the trimmed cutoff. The model and its records over the codes, over temperature and over mismatch are described in the notes Model of the trimmed filter and Records of the model.

### ECG range

A clean CI run at commit 609825b on 2026-12-26 (`CI=true HOME=$(mktemp -d) bash .ci/run` in a clean clone, 2,314 s of wall time and 15,330 s of processor time on 8 cores) ended SIGNOFF FAIL on signoff/gertune.toml. The rows it missed stand in signoff/pending with their figures: idd_off at fast (0.644 uA, because the SAR's cells grew to 124 with the range's logic), fc_trim_sigma (1.259 %), comparator_offset (0.649 %), bank_ratio at slow and fast, and cmfb_pm and the common-mode error at fast, whose operating point failed and which gave 59.995 deg, 0.282 mV and 0.104 mV with the fallback in 10 ns steps (`signoff sim signoff/gertune.toml cmfb --corner fast --at ecg=0`, 2026-12-26, not yet in a whole run). The planted fault sar_lsb_decision did not apply to the changed SAR in that run and was rebased after it. The 100 kHz rows that the run met kept their figures within a few tenths of a percent of the table above (fc after calibration 100.26, 100.56 and 100.56 kHz, codes 12, 22 and 5). The ECG range's rows from the same run:

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| fc after calibration (fc_trim_ecg) | 9.5 to 10.5 kHz | 10.163 kHz | 10.101 kHz | 9.880 kHz |
| fc after calibration, 5 mismatch samples | 9.5 to 10.5 kHz | 9.825 to 10.244 kHz | | |
| fc at the nominal code 12, untrimmed | printed | 9.961 kHz | 8.294 kHz | 12.071 kHz |
| enable to done (cal_time_ecg) | at most 200 us | 128.5 us | 128.5 us | 127.5 us |
| model fc after trim against the transistors | at most 3 % | 0.021 % | 0.118 % | 0.076 % |
| THD, 400 mVpp at 1 kHz, extracted integrator | at most -40 dBc | | -70.3 dBc | |
| input noise, 1 Hz to 10 kHz, 70 C | at most 150 uVrms | | 35.5 uVrms | |
| active supply current | at most 250 uA | 185.8 uA | | |
| CMFB phase margin, worst of three loops at codes 0, 16 and 31 | at least 55 deg | 61.7 deg | 63.6 deg | 59.4 deg |
| each integrator's capacitance, ECG over 100 kHz range, against ten (bank_ratio) | within 0.5 % | 0.27 % | 1.89 % | 2.03 % |
| 2 : 1 : 2 ratio in the ECG range (bank_split) | within 0.5 % | 0.027 % | 0.025 % | 0.030 % |
| bank switch resistance times bank capacitance | at most 20 ns | 8.6 ns | 15.1 ns | 6.4 ns |
| range change: done low after the ecg edge, and fc after the new search | at most 3 cycles, 9.5 to 10.5 kHz | 2.9 cycles, 10.163 kHz | | |

bank_ratio is missed at slow and fast because the bank is MIM alone and follows the kit's MIM corner, while 18 % of each integrator's capacitance is device and wiring capacitance. The calibration takes the difference up, so fc_trim_ecg holds at every corner (the note ECG range capacitor bank). The planted fault replica_bank_select (ecg and ecgb swapped on the replica's second bank) is caught by bank_split. The cost of the sign-off and the benches that hold it over its budget are in the note Sign-off cost.

## Drawn integrator

![Drawn integrator](doc/integrator_layout.png)

layout/integrator.tcl draws the integrator from the kit's Magic device generators in 65,847 um^2. The two transconductors are mirrored about the cell's vertical axis with the CMFB amplifier between them, each input quad is common-centroid with the M3 segments around it, the mirrors are interdigitated with dummies, and the integrating capacitor is four 22.94 um units with its halves on the diagonals. The same run gives zero DRC errors and an LVS match, 3,052 fF of extracted wiring, and a common-mode loop margin of 85.4, 85.6 and 85.1 deg at typical, slow and fast on the extracted netlist. That row is held open only because biasgen and cal_dac, which bias its bench, are not drawn. The planted fault integrator_quad_swap (one row of a quad wired to the crossed inputs) is caught by LVS. doc/integrator_layout.png is drawn from the GDS by layout/plot_integrator.py.

## Crossings

Each block's shortest bench (gm, startup, comparator, cmfb, and cal for the whole loop) was run outside CI at slow and cold with 3.6 V, fast and hot with 3.0 V, and with the passives' corners against the transistors'. Every row held at all four (the note Crossings of the corners). With the reset doubled, the cal bench at slow found the same code, 22.

| Row | slow, 0 C, 3.6 V | fast, 70 C, 3.0 V | ss with bcs passives | ff with wcs passives |
|---|---|---|---|---|
| fc after calibration | 101.44 kHz | 100.50 kHz | 100.96 kHz | 100.50 kHz |
| code found | 22 | 5 | 5 | 21 |
| CMFB phase margin | 63.9 deg | 60.1 deg | 60.8 deg | 63.3 deg |
| bias start-up | 1.69 us | 4.00 us | 2.36 us | 2.02 us |
| Gm-versus-IB slope | 0.498 | 0.510 | 0.511 | 0.498 |

## SAR

The SAR is taken through the stock OpenROAD flow on ihp-sg13g2 by `make sar-flow` (the note SAR implementation), and the bench sar_flow runs the same flow in CI. A root clock gate enabled by en stops every clock in power-down, and the clock tree and ports are built for low leakage (the note Power-down current of the SAR). The supply bench runs the calibration on the cosimulated SAR and holds a copy of the SAR's 124 cells in power-down beside it, because the chip's transient with the cells switching stops on a time step too small (the note Transient of the chip with the SAR's cells). In the clean CI run at 609825b the power-down current at fast was 0.644 uA, which fails the 0.5 uA limit, because the SAR's cells leak about 0.63 uA of dvdd while its supply is not switched off in power-down. The planted fault sar_lsb_decision keeps the last bit on the wrong sense of cmp, and the Icarus testbench catches it.

## Ports

| Pin | Direction | Domain | Function |
|---|---|---|---|
| avdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| dvdd | supply | 1.08 to 1.32 V | SAR and the low side of the level shifters |
| inp, inn | input | analog | differential input, common mode vcm, 400 mVpp nominal |
| outp, outn | output | analog | differential output, common mode vcm, 0.5 pF load a side |
| vcm | output | analog | common-mode reference for the driving stage |
| vref | input | analog | calibration reference, 2.0 V, about 5 uA |
| clk | input | dvdd | calibration clock, 1 MHz |
| en | input | dvdd | enable, a rising edge starts a calibration |
| ecg | input | dvdd | range select, low for 100 kHz and high for the 10 kHz ECG range, restarts the calibration when it changes while en is high |
| done | output | dvdd | calibration finished, code valid |
| code[4:0] | output | dvdd | DAC code, for read-back |

gertune_analog also brings out reset, strobe, cmp and ready, which join the SAR's pins of the same names, and cmo1/cmi1, cmo2/cmi2 and cmo3/cmi3, the break points of the common-mode loops of int1, int2 and the replica. Each pair must be joined at the level above, because with a pair left apart its loop is open and the filter does not work.

## Files

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit per block, and the levels filter, replica and gertune_analog |
| layout | the Magic script of the drawn integrator, the EXTBlock step on its resistors and the script of its picture |
| rtl | the SAR (sar_cal.sv), its d_cosim wrapper and its self-checking Icarus testbench |
| flow | the SAR's configuration of the stock OpenROAD flow, its script and the script that types its final netlist into the kit's standard cells |
| benches | ngspice testbenches, one per figure group, and the model's block decks in benches/model |
| gertune | Python measurements (fc, THD, integrated noise), the two-deck calibration bench, the model and its bench, the reader of the flow's reports, the model-card check of every MOS and the plot |
| tests | pytest tests of the measurements, the model, the flow's report reader, the netlist script and the model-card check on inputs with known answers, in tests/cases |
| faults | planted faults, each a patch applied to a copy |
| signoff | the two sign-off configurations, the copies of the locked limits and the pending list |
| runs | the runs outside CI: crossings, doubled reset, the mismatch breakdown and the model's records |
| doc | the design review table, one note for each design failure met, the mismatch breakdown, the crossings, the model and its records (tables in doc/records), and the plots |

## Set-up and use

The tools are those of the workplace's chip machine (ngspice 45, Icarus Verilog 13, Yosys and OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT) and signoff, the project's sign-off command, which the project needs and does not contain. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

    make demo
    make test
    make layout

`make demo` installs the Python packages in requirements.txt, compiles the SAR, runs the calibration bench at the typical corner through `signoff sim`, which prints the code found and fc, and writes the filter response to build/demo/fc_typical.png. `make test` runs the measurement tests (`python3 -m pytest -q tests`). `make sar-flow` takes the SAR through the stock OpenROAD flow into build/flow and prints its worst slack and routing violations (the note SAR implementation). `make layout` draws the integrator into build/layout/integrator.gds with Magic and adds the resistors' EXTBlock layer with KLayout's Python ($PYTHON_EXE), and `make layout-png` redraws doc/integrator_layout.png from it. `make plots RUNS=FOLDER` redraws the datasheet's curves in doc/plots from the spec folder of a whole signoff run (build/signoff/gertune/spec by default) and from the model's records. CI (.ci/run) runs `make -j 4 all layout sar-test test`, where `make all` also runs the SAR's flow and writes its cells' netlist, then `signoff run` on signoff/gertune.toml and signoff/integrator.toml at the same time, and prints signoff/pending.

The runs that stay outside CI are make targets whose results are recorded in doc/: `make crossings` and `make doubled-reset`, and `make mismatch`, whose results stand in the notes Crossings of the corners and Spread of the trimmed cutoff. `make model-codes`, `make model-drift` and `make model-yield` run the model's records, which stand in the note Records of the model.

## Not built yet

The following parts of the specification are not built yet, and each stands in signoff/pending with its reason.

- The calibration of the supply bench on the SAR's cells, which stops on a time step too small, and the SAR's own dvdd current in idd_active_ua.
- The layouts of every block other than the integrator. biasgen and cal_dac, which bias the drawn integrator's cm_loop bench, are schematics, so signoff holds that row open although its figure is met.
- The header that switches the SAR's dvdd off in power-down (sar_power) with its 0.05 uA row, and a ladder of rppd units of one length.
- The row bank_ratio is missed at slow and fast (1.89 and 2.03 % against 0.5 %), because the bank is MIM alone. The calibration takes the difference up, and the three designs tried stand in the note ECG range capacitor bank.
- The model's mismatch yield in the ECG range, whose mismatch decks are not built for that range. It is a record outside CI, not a row, so it is not in signoff/pending.
- The project's own script for two of the kit's layout rules (LU.b and the wide-metal spacing). DRC is a check that signoff makes with the kit's own deck, and the project writes no copy of such a check, so this script is not written.
