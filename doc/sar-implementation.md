# SAR implementation

The calibration SAR (rtl/sar_cal.sv, module sar_cal) is taken through the stock OpenROAD flow on the ihp-sg13g2 platform by `make sar-flow`, which runs flow/run.sh with the design configuration flow/config.mk and writes every result under build/flow. The flow stops at its finished layout, before its own LVS step, which fails as installed. The final netlist and its extracted wire capacitance are then typed into a SPICE subcircuit of the kit's standard cells, which the supply bench holds in power-down beside the cosimulated SAR.

## Sequence

The SAR trims the 5-bit current DAC by a binary search, most significant bit first. For every bit it holds the replica integrator in reset, lets it integrate, and strobes the comparator. The trial bit is cleared when cmp is high at the end of the strobe cycle, and the next lower bit is set for the following trial. The input ecg selects the range (low for the 100 kHz range, high for the 10 kHz ECG range), and only the length of the integration depends on it.

| Range | ecg | Reset | Integrate | Strobe | Cycles a bit | en to done |
|---|---|---|---|---|---|---|
| 100 kHz | low | 3 | 2 | 1 | 6 | 36 cycles |
| ECG | high | 3 | 20 | 1 | 24 | 126 cycles |

The integration is counted from the fall of reset to the rise of strobe. en to done is counted in clock edges from the first edge after en rises, with ready already high, and is made of two synchroniser edges, three settling edges, one edge into the first bit and the five bits. A late ready holds the settling count until it has passed its own synchroniser. done stays high and the code is held until en or ready falls or ecg changes.

| Register | Bits | Reset value | Contents |
|---|---|---|---|
| en_sync, ready_sync, ecg_sync | 2 each | 0 | synchronisers of en, of en and ready together, and of ecg |
| ecg_range | 1 | 0 | range of the search, one edge behind ecg_sync[1] |
| position | 3 | 7 | settling count from 7 to 5, then the bit on trial from 4 to 0 |
| phase | 5 | 31 | step within a bit |
| code, reset, strobe, done | 8 | 10000, 1, 0, 0 | outputs |

A bit runs through phases 0 to 23 in the ECG range. Reset falls at the end of phase 2, strobe rises at the end of phase 22, and the decision is taken at the end of phase 23. In the 100 kHz range phase 2 is followed by phase 21, so that the bit takes 6 cycles with the same decoding.

ecg is read when a calibration starts. ecg_range is loaded from the first synchroniser stage until en_sync[1] rises, so it starts equal to ecg_sync[1].

### Change of range

A change of ecg while en is high restarts the calibration, after done as well as during a search or the settling count. Once the change has passed ecg_sync, ecg_sync[1] differs from ecg_range for one cycle, and this restart signal opens the search clock gate even after done. The third clock edge after the change of ecg returns code to 10000, asserts reset, clears done and loads the new range. That edge counts as the first settling edge, so the new search runs exactly as one started by en in the cycle of the change, and done rises 36 or 126 edges after it. A code found in one range is therefore never kept in the other.

## Clocking

Two sg13g2_lgcp_1 clock gates are instantiated in the RTL and kept by synthesis, although the platform lists the cell as one not to use.

| Gate | Enable | Clocks |
|---|---|---|
| root_gate | en | the synchronisers, ecg_range and clock_gate |
| clock_gate | en_sync[1], and not done unless restart is high | the search flops |

No clock runs while en is low, so the SAR draws only leakage in power-down. en low resets the synchronisers and ecg_range, and en and ready together reset the search flops. restart clears the search flops synchronously. The search flops have no enable of their own, because clock_gate closes after done and holds the code.

## Flow settings

| Setting | Value |
|---|---|
| front end | SYNTH_HDL_FRONTEND = slang |
| clock | clk, 1000 ns (flow/sar_cal.sdc) |
| input and output delays | 20 % of the period on every data port |
| derate | 5 %, early and late, on cells and nets |
| timing corners | CORNERS = slow fast, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the standard cells |
| hold margin | 0.1 ns |
| clock tree | sink clusters of 8 at most, 100 um between buffers, sg13g2_buf_1 only, no insertion delay, no dummy loads |
| port buffers | none (DONT_BUFFER_PORTS = 1) |
| routing tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl), global routing layer adjustment 0.3 (flow/fastroute.tcl) |
| fill | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |
| threads | NUM_CORES = 1 |

The clock-tree and port-buffer settings hold down the SAR's leakage, which sets the power-down current (the note Power-down current of the SAR). The flow runs on one thread. On eight threads, with the machine shared by other jobs, global placement of this design took 52 s where one thread takes 0.4 s.

## Results

`make sar-flow` on 2026-12-25, on the files of the commit that added the ECG range, gave the following figures in about a minute on one core.

| Figure | Value |
|---|---|
| cells | 124, of which 23 flops, 2 clock gates and 8 clock-tree buffers |
| cell area | 2,125 um^2 in a core of 6,477 um^2 |
| worst setup slack, slow and fast | 798.57 ns (slow) |
| worst hold slack, slow and fast | 0.11 ns (fast) |
| routing violations | 0 |

The bench sar_flow runs the same flow in its own folder and prints two figures, which gertune.flow_report reads from the flow's reports.

| Figure | Source |
|---|---|
| worst_slack_ns | the least slack of the paths under report_checks -path_delay min and max in the final report (6_finish.rpt), with recovery and removal checks, each path timed at the slow or the fast corner |
| route_violations | the violations listed in the detailed router's final report (5_route_drc.rpt), which must agree with the last count in its log |

A missing report, a path without a corner, a slack that cannot be read, or a disagreement between the router's report and its log stops the bench with a non-zero exit and no figure.

## Transistor netlist

flow/sar_spice.py reads the final netlist (6_final.v) and the extracted parasitics (6_final.spef) and writes the subcircuit sar_cells to build/sar/sar_cells.spice. Every instance becomes a subcircuit call of the kit's cell, with its pins in the order of the cell's .subckt line in the kit's standard-cell SPICE and its supplies on dvdd and vss. An output that the flow leaves open gets a node of its own, while an open input stops the script. Each routed net carries its extracted capacitance to vss as the kit's cparasitic. The subcircuit keeps the port order of the cosimulated sar_digital (clk en ecg ready cmp code4 to code0 reset strobe done dvdd vss).

The supply bench runs the calibration on the cosimulated SAR, as the cal and cal_ramp benches do, because the chip's transient with the cells switching stops on a time step too small (the note Transient of the chip with the SAR's cells). Beside it, a copy of sar_cells with en tied low, fed by the running clock, draws the SAR's power-down current on its own dvdd meter. In power-down every flop is held in reset and no clock passes the root gate, so that copy is in the chip's power-down state at every instant, and the bench adds its current to idd_off_ua.

`make all` builds the netlist through the whole flow, because the clock tree is built after synthesis and its wire capacitance is known only once it is routed.
