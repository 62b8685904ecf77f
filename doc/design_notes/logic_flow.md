# logic_flow design notes

The conversion logic (rtl/sar_logic.sv) is taken through the stock OpenROAD-flow-scripts flow of the ihp-sg13g2 platform to a routed layout, and the routed design is then timed again on its own at the slow and fast Liberty corners. `sh flow/run.sh` (or `make flow`) does both from an empty build/flow, and the bench logic_flow in signoff/sar_adc.toml runs the same script. ORFS reads the RTL from rtl/ and writes its work, logs, results and reports under build/flow only. The tools get build/flow/home as HOME, because KLayout and Yosys keep state there and CI leaves HOME empty.

## Floorplan

| Item | Value |
|---|---|
| Die | 105.6 x 105.84 um |
| Core | 70.08 x 68.04 um, 18 rows of 146 sites, inside the platform's power ring |
| Cells after synthesis | 126, 2,320 um2 (49% of the core), 27 flip-flops and the clock gate |
| Cells after the flow | 2,890 um2 (61%), with port buffers, clock tree and hold buffers |
| Pins | decision, sample, trial and trial_b at the bottom (comparator and DAC), data, valid and rst_n at the top (microcontroller), clk on the left |

## Constraints

flow/sar_logic.sdc is read by the flow and again by the timing script. Port delays count from the clock at the clk pin, because the comparator, the phase generator and the microcontroller take that pin too, so the logic's own clock tree is part of every port budget. We did not use signoff's at_mean_arrival here. Going by its code in /opt/signoff/sdc.tcl, it stops with an error when every register takes the clock inverted, as every register does here. With no reference pin, the SDC needs no second reading after the tree, so the flow's own repair after CTS is kept and no POST_CTS_TCL is set.

| Port | Delay against the rising edge of clk | Load or driver | Reason |
|---|---|---|---|
| decision | input, max 4.7 ns, min 0.3 ns | nand2_2 | 0.3 ns from clk to the comparator's start and 4.3 ns of decision with the SR latch, which comparator_decision gives at ss, 1.08 V, 105 C (the slow Liberty's supply); it is captured at the falling edge, 2.4 ns later |
| rst_n | input, max 5.0 ns, min 0 | buf_2 | asynchronous, but assumed released within 5 ns after a rising edge, so recovery and removal are timed against the falling edges around it |
| sample, trial, trial_b | output, max 5.8 ns, min -3.5 ns | 40 fF (sample), 25 fF | 5.6 ns of DAC settling and 0.2 ns of driver gates before the comparator fires, so they must arrive within 1.3 ns of the falling edge, and hold until the comparator has decided |
| data, valid | output, max 2.0 ns, min -0.5 ns | 20 fF | the microcontroller reads them at the rising edge after they change |
| clk | 70 MHz, 14.2857 ns | buf_4 | uncertainty 0.2 ns for setup and 0.05 ns for hold |

The SDC also sets the 5% derate (set_timing_derate -early 0.95 -late 1.05, on cells and nets), so the flow repairs against the same numbers that the timing script reports.

## Flow settings

flow/config.mk sets CORNERS = slow fast with the kit's own Liberty files from libs.ref, SETUP_SLACK_MARGIN and HOLD_SLACK_MARGIN of 0.1 ns, CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100 (the Liberty fanout limit of 8 holds on clock nets too), routing tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl), a global-routing layer adjustment of 0.3 (flow/fastroute.tcl), and fill_1 and fill_2 without decap cells, placed ahead of detailed routing (flow/fill.tcl), so that the router sees them. CTS runs with -no_insertion_delay (see below).

## Timing of the routed design

flow/sta.tcl opens 6_final.odb in one OpenROAD session for each corner, with only that corner's Liberty loaded (sg13g2_stdcell_slow_1p08V_125C.lib, then sg13g2_stdcell_fast_1p32V_m40C.lib). It extracts the routed wiring with OpenRCX and the platform's rules, which are nominal only, scales R and C by 1.11 at the slow corner and by 0.89 at the fast one (adjust_rc), writes the SPEF under build/flow/sta and reads it back. Clocks are propagated. Each report holds check_setup, the worst paths, the design-rule counts and the worst setup and hold slack.

measure/logic_flow.py reads the route log (last count of routing violations, last count of antenna nets) and both reports. violations is routing plus antenna plus the max slew, capacitance and fanout counts of both corners. setup_slack_ns and hold_slack_ns are the worst of the two corners. A missing or empty report, a missing section, an unconstrained endpoint in check_setup, an error line, an infinite slack, or a corner missing or repeated stops it with a non-zero exit.

## Results

Run: `signoff sim signoff/sar_adc.toml logic_flow --corner tt --out /work/runs/flow/3/`, with HOME empty, 78 s in all. The flow took 77 s and the timing of both corners under a second. The earlier runs with these settings (/work/runs/flow/1 and 2, 66 to 84 s) gave the same figures.

| Figure | Slow | Fast | Reported |
|---|---|---|---|
| setup slack (ns) | 0.163 | 0.740 | 0.163 |
| hold slack (ns) | 0.337 | 0.110 | 0.110 |
| max slew, capacitance and fanout violations | 0 | 0 | 0 |
| routing violations | | | 0 |
| antenna violations | | | 0 |

The worst setup path is trial[7] to the trial_b[7] pin at the slow corner. It arrives 0.98 ns after the falling edge at the clk pin, 0.35 ns of which is the clock tree. The worst hold path is trial[5] to data[5] at the fast corner, through a hold buffer (dlygate4sd3_1) that the flow added, because the data register's clock comes later through the clock gate.

The platform's minimal KLayout deck was run once on 6_final.gds, by `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/../../flow/config.mk drc` in build/flow (report 6_drc.lyrdb). This is not part of the bench. It flagged 15 items, each a density rule (Metal1 to Metal5, TopMetal1 and 2, Activ and GatPoly fill) judged over the whole block. The chip's fill will have to cover them, and they are not counted in violations. LVS was not run.

## Trial outputs late at the slow corner

Cause: CTS balanced every clock branch against the branch behind the data register's clock gate (sg13g2_lgcp_1) and put six delay buffers ahead of the other registers. The trial and trial_b outputs then left their registers 0.67 ns after the falling edge at the clk pin, and missed the 5.8 ns output delay by 0.10 ns at the slow corner (setup_slack_ns = -0.102). set_cts_config -delay_buffer_derate 0 did not change it, and CTS still inserted six delay buffers.

Fix: CTS_ARGS adds -no_insertion_delay, which leaves the branches unbalanced. The other registers now see the falling edge 0.35 ns after the clk pin, and the setup slack is 0.163 ns. The data register is written once in a conversion, from trial bits that do not change at that edge, so its later clock only costs hold buffers on the trial-to-data paths, which the flow adds.
