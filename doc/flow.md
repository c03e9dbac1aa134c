# Logic flow

tonebit_dig (the pd synchroniser, the wake count and the sinc3 decimator in rtl/tonebit_dig.sv) is taken from RTL to a routed layout by the stock OpenROAD flow scripts on the sky130hd platform, at the 32 MHz clock (31.25 ns on clk). flow/run.sh runs the flow with the settings in flow/config.mk and the constraints in flow/constraint.sdc, times the routed block at the slow and the fast corner one at a time, and prints the figures that the specification's decimator_route, decimator_setup_slack and decimator_hold_slack rows judge.

| Command | What it does |
|---|---|
| `make flow` | runs flow/run.sh |
| `signoff sim signoff/tonebit.toml flow --corner tt` | runs the same script as the flow bench and judges its figures |

Every output goes under build/flow/: the flow's results, logs, reports and objects, one log for each step (build/flow/synth.log and so on), and the two timing reports (build/flow/slack/slow.rpt and fast.rpt). The script empties build/flow/ first, so every run starts from the RTL. It prints one line for each step with its wall and CPU time, then the figures. It stops with a line that starts with `flow: FAILED` when a tool or the kit is missing, a step fails, a report is missing or a figure cannot be read.

## Corners and derate

The flow repairs both corners at once (CORNERS = slow fast), and the final timing takes each corner in its own openroad session. The kit's sky130_fd_sc_hd Liberty has no view at 1.62 V, 1.98 V or 125 C, so the views nearest the logic supply range of 1.62 to 1.98 V and -40 to 125 C are used:

| Corner | Liberty | Reason |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | ss below the lowest supply, and slower cold than hot at 1.60 V |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | ff nearest the highest supply, and the fastest view |

Note that at 1.60 V these cells are slower at -40 C than at 100 C. On the routed block the setup slack is 5.83 ns with ss_n40C_1v60 and 8.00 ns with ss_100C_1v60, and the hold slack 0.130 ns with ff_n40C_1v95 and 0.134 ns with ff_100C_1v95 (the same layout and SPEF, timed by flow/slack.tcl).

Every cell and net delay is derated by 5% (set_timing_derate -late 1.05 and -early 0.95). The derate is in the SDC, so the flow's own repair and the final timing both see it.

## Constraints

| Port | Direction | Delay (ns, max and min) | Reason |
|---|---|---|---|
| clk | input | | 31.25 ns clock, uncertainty 0.25 ns for setup and 0.05 ns for hold |
| bitstream | input | 6.25, 0 | comes from the comparator's retiming flip-flop on the same clock, about 2 ns after clk at typical |
| enable | input | 6.25, 0 | asynchronous, and lands only on the first synchroniser stage |
| pd, rst | output | 6.25, 0 | drive the analog blocks through inverters |
| data[19:0], valid | output | 6.25, 0 | are taken by a register on clk next to the block |

The maximum delays are 20% of the period. A minimum of zero is pessimistic for bitstream, whose retiming flip-flop runs on a 2 ns delayed clock. The hold repair therefore puts a 1 ns delay gate on bitstream and on enable, and the bitstream one lies on the critical setup path. Inputs are driven by sky130_fd_sc_hd__inv_2, and outputs carry 20 fF.

## Settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | reads the SystemVerilog as written |
| CORE_UTILIZATION, CORE_MARGIN | 40%, 2 um | a core of about 156 um square, which routes without a violation in four iterations |
| PLACE_DENSITY | 0.60 | the platform's default |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns | repair leaves 0.1 ns beyond the derate and the uncertainty |
| NUM_CORES | 2 | OpenROAD runs two threads, because CI shares the machine |
| PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL | flow/padding.tcl | one free site on each side of every sky130_fd_sc_hd__conb_1, because a tie cell beside some cells breaks npc.2 |

The present netlist contains no conb_1, but the padding is set before every legalisation in case synthesis or repair adds one. The port delays count from the clk port and do not depend on the clock tree, so the flow's own repair after clock tree synthesis is kept (SKIP_CTS_REPAIR_TIMING stays 0, and there is no POST_CTS_TCL).

## Figures

route_violations is the flow's count of detailed-route DRC violations after the last iteration (detailedroute__route__drc_errors in the route step's metrics), and it must agree with the violations listed in the route step's DRC report. Each slack comes from openroad on 6_final.odb, with one corner's Liberty, flow/constraint.sdc, propagated clocks and the flow's OpenRCX parasitics (6_final.spef), as report_worst_slack -max and -min. tonebit/flow.py reads the reports and takes the worst of the two corners.

The figures below were printed by `signoff sim signoff/tonebit.toml flow --corner tt` (run build/signoff/tonebit.sim.flow) on this project's 8-core machine:

| Figure | slow | fast | Worst | Limit |
|---|---|---|---|---|
| route_violations | | | 0 | at most 0 |
| setup slack (ns) | 5.8318 | 19.8856 | 5.8318 | at least 0 |
| hold slack (ns) | 0.4743 | 0.1298 | 0.1298 | at least 0 |

The critical setup path runs at the slow corner from bitstream through the delay gate and the three chained adders of the integrators to integrator3[19]. The worst hold path runs at the fast corner from enable to the first synchroniser stage.

The routed block has 1420 cells (11258 um2, 46% of the core) in a die of 26142 um2, with 159 flip-flops, 19 clock buffers and 39 buffers from repair. The timing reports note 103 unannotated drivers: these are sum and carry outputs of adder cells that drive nothing.

In that run the six steps of the flow took 134.2 s wall and 193.9 s CPU (user and system time), and the whole bench 139 s wall and 199 s CPU. Over three runs on the same machine, which other work shared, the flow took 109 to 134 s wall and 161 to 194 s CPU, and detailed routing was the largest step (68 to 83 s wall). Every run printed the same figures.

## Notes

doc/notes/flow-slow-corner-cold.md and doc/notes/flow-hold-uncertainty.md keep the two cases met while setting up the flow.
