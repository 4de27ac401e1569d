# SAR implementation

The calibration SAR (rtl/sar_cal.sv, module sar_cal) is taken through the stock OpenROAD flow on the ihp-sg13g2 platform by `make sar-flow`, which runs flow/run.sh with the design configuration flow/config.mk and writes every result under build/flow. The flow stops at its finished layout, before its own LVS step, which fails as installed. The final netlist and its extracted wire capacitance are then typed into a SPICE subcircuit of the kit's standard cells, which the supply bench holds in power-down beside the cosimulated SAR.

## Clocking

Two sg13g2_lgcp_1 clock gates are instantiated in the RTL and kept by synthesis, although the platform lists the cell as one not to use.

| Gate | Enable | Clocks |
|---|---|---|
| root_gate | en | the en and ready synchronisers, and clock_gate |
| clock_gate | en_sync[1] and not done | the search flops |

No clock runs while en is low, so the SAR draws only leakage in power-down. en low resets the synchronisers, and en and ready together reset the search flops.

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

`make sar-flow` on 2026-12-25, on the files of commit 99d3e99, gave the following figures in about a minute on one core. `signoff sim signoff/gertune.toml sar_flow --corner typical` gave the same worst_slack_ns and route_violations in 64 s.

| Figure | Value |
|---|---|
| cells | 92, of which 18 flops, 2 clock gates and 6 clock-tree buffers |
| cell area | 1,575 um^2 in a core of 4,768 um^2 |
| worst setup slack, slow and fast | 798.54 ns (slow) |
| worst hold slack, slow and fast | 0.11 ns (fast) |
| routing violations | 0 |

The bench sar_flow runs the same flow in its own folder and prints two figures, which gertune.flow_report reads from the flow's reports.

| Figure | Source |
|---|---|
| worst_slack_ns | the least slack of the paths under report_checks -path_delay min and max in the final report (6_finish.rpt), with recovery and removal checks, each path timed at the slow or the fast corner |
| route_violations | the violations listed in the detailed router's final report (5_route_drc.rpt), which must agree with the last count in its log |

A missing report, a path without a corner, a slack that cannot be read, or a disagreement between the router's report and its log stops the bench with a non-zero exit and no figure.

## Transistor netlist

flow/sar_spice.py reads the final netlist (6_final.v) and the extracted parasitics (6_final.spef) and writes the subcircuit sar_cells to build/sar/sar_cells.spice. Every instance becomes a subcircuit call of the kit's cell, with its pins in the order of the cell's .subckt line in the kit's standard-cell SPICE and its supplies on dvdd and vss. An output that the flow leaves open gets a node of its own, while an open input stops the script. Each routed net carries its extracted capacitance to vss as the kit's cparasitic. The subcircuit keeps the port order of the cosimulated sar_digital (clk en ready cmp code4 to code0 reset strobe done dvdd vss).

The supply bench runs the calibration on the cosimulated SAR, as the cal and cal_ramp benches do, because the chip's transient with the cells switching stops on a time step too small (the note Transient of the chip with the SAR's cells). Beside it, a copy of sar_cells with en tied low, fed by the running clock, draws the SAR's power-down current on its own dvdd meter. In power-down every flop is held in reset and no clock passes the root gate, so that copy is in the chip's power-down state at every instant, and the bench adds its current to idd_off_ua.

`make all` builds the netlist through the whole flow, because the clock tree is built after synthesis and its wire capacitance is known only once it is routed.
