# OpenROAD flow of the self-test

serom_bist goes through the stock OpenROAD flow of the IHP SG13G2 platform unchanged. The project gives the flow its design configuration, constraints and four Tcl hooks, all in flow/, and flow/run_flow.py runs the stages and reads the three figures that sign-off judges. Timing is repaired and reported at the slow corner (sg13g2_stdcell_slow_1p08V_125C) and the fast corner (sg13g2_stdcell_fast_1p32V_m40C) in one session, with a 5% derate on cells and nets.

## Running the flow

From the project root, with FLOW_HOME naming the flow folder (it holds the flow's Makefile):

    python3 flow/run_flow.py

The script empties build/flow, runs `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow NUM_CORES=2` once for each stage (synth, floorplan, place, cts, route, finish), and prints each stage as it ends. Every result, report, log and object lands under build/flow, with one make log a stage (build/flow/make_STAGE.log). KLayout and the flow's image writer get their home and runtime folders there too, so your own HOME is never written. It ends with three lines:

| Figure | Source |
|---|---|
| setup_slack_ns | worst setup slack over the slow and fast corners, on the extracted routed block |
| hold_slack_ns | worst hold slack over the slow and fast corners, on the extracted routed block |
| route_violations | violations left by the detailed router (detailedroute__route__drc_errors of 5_2_route.json) |

The slack of each corner comes from reports/.../6_corner_slack.rpt, which flow/corner_slack.tcl writes at the end of the final report. The script then checks the worst of the two corners against the flow's own worst slack (finish__timing__setup__ws and finish__timing__hold__ws in 6_report.json) and fails when they differ by more than 0.5 ps. The script exits non-zero when a stage fails, when a report or metric is missing, unreadable or says that no path was timed, and when the two sources disagree, and it then prints no figures. After a failed stage it also prints the tail of that stage's make log.

`--work DIR` moves the work folder. The script empties only a folder that is empty or holds an earlier run.

## Constraints

flow/serom_bist.sdc times every port against the CLK rise at the pin, because the read path takes its own timing from that pin. CLK runs at 125 MHz (8 ns) and is high for 4 ns. The logic acts on the falling edge, so the flip-flops capture at 4 ns.

| Port | Delay | Reason |
|---|---|---|
| dout[3:0] | input, 3.0 ns max, 0 min | DOUT is valid from the 3.0 ns access time until the next rise, and may pulse low right after the rise |
| bist_start | input, 3.0 ns max, 0.5 ns min | the tester moves BIST_START only while CLK is high, clear of both edges |
| bist_a[5:0], bist_sel | output, 0.5 ns max, -0.1 ns min | address setup of 0.5 ns before the next rise and hold of 0.1 ns after it |
| bist_sig[15:0], bist_pass, bist_done | output, 0 max, 0 min | relaxed, because these pins hold for many cycles and the tester reads them after BIST_DONE |

Every input has a 0.1 ns transition and every output a 10 fF load. The derate is set in the SDC (`set_timing_derate -early 0.95` and `-late 1.05`), so the flow repairs against it and the final report carries it.

The 3.0 ns DOUT delay leaves 1 ns for the path into the MISR before the falling edge. The critical path runs from DOUT through the compare of the next MISR state with SEROM_EXPECTED_SIG into the bist_pass flip-flop. At slow it arrives at 4.00 ns against 4.11 ns required, so with DOUT at the full access time the CLK high phase must not shrink below about 3.9 ns during a self-test. Hold is tightest on the bist_pass flip-flop's own feedback at fast (0.19 ns).

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | reads the SystemVerilog and the include from rom/ (VERILOG_INCLUDE_DIRS) |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, from the platform's lib folder | the stock flow repairs one corner otherwise |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns, 0.05 ns | repair aims a little above zero at both corners |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the hook sets ::clock_tree_built, sources the SDC again (named by SEROM_SDC, because the flow has unset SDC_FILE by then), runs repair_timing_helper and detailed_placement |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | flow/make_tracks.tcl | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the cells' own grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment of 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| POST_FINAL_REPORT_TCL | flow/corner_slack.tcl | writes the slack of each corner |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.6 | |

The SDC keeps the clock period as a literal number on the create_clock line, because the platform reads it from that line as the synthesis target of ABC. A period held in a Tcl variable reads as 0 ps there.

## Results

Two runs of `python3 flow/run_flow.py` on the working tree above commit 1596bec gave the same figures, and their final DEF and netlist were identical byte for byte. The flow bench of `signoff run signoff/serom.toml` on commit d160088 gave the same three figures again. One ran in the project checkout with build/flow emptied, the other in a fresh clone with no build folder, each with an empty HOME and NUM_CORES=2.

| Figure | Value |
|---|---|
| setup_slack_ns | 0.1086 (slow) |
| hold_slack_ns | 0.1887 (fast) |
| route_violations | 0 |
| slack at the other corner | setup 0.6480 ns at fast, hold 0.4591 ns at slow |
| wall time | 78 s and 71 s |

Synthesis gives 135 cells (2230 um2), 25 of them flip-flops. The routed block holds 219 standard cells without fill: 25 flip-flops, 28 clock inverters, 5 clock buffers, 44 buffers inserted by timing and port repair, 115 combinational cells and 2 inverters, plus 1219 fill cells. The core covers 7145 um2 and the die 14693 um2. The detailed router reached zero violations at its fourth iteration.

The flow has not been run at the typical corner, and no DRC or LVS of its GDS was run here, because sign-off judges only the three figures above for this block.

## Failures met

No stage of the flow failed in these runs. Two messages look like failures and are not:

| Message | Cause | Action |
|---|---|---|
| RSZ-0062 "Unable to repair all setup violations" at floorplan and global routing | the DOUT to bist_pass path ends at -0.073 ns at floorplan, where it is timed from wire-load models, and at +0.034 ns after global routing, under the 0.05 ns setup margin | none, the routed and extracted slack at slow is 0.1086 ns |
| CTS-0041 "Net has 1 sinks. Skipping" | the flow gives every negative-edge flip-flop its own clock inverter, so each inverter drives one sink | none |
