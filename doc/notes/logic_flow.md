# Logic flow notes

## Design

The logic goes through the stock OpenROAD flow on sky130hd, from `flow/run.sh`, which calls the flow's own Makefile with `flow/config.mk` in the folder given as its argument, `build/flow` by default (`make logic-flow`, which the layout plot reads). The flow's make skips every step whose results exist, so the script first removes the flow's own folders there (objects, results, logs, reports) and every run goes from synthesis to the final report on the sources as they stand. The logic_flow bench runs the script into `flow/` inside its own run folder and reads every figure from that run's reports. Nothing else starts the flow for it, and it shares no folder, lock or result with another bench. The thread count is fixed in `flow/config.mk`. The run ends with the flow's `finish` target: final report, merged GDS and final netlist. The flow's `make lvs` fails as installed, so the script does not call it. The flow is the ORFS installation that `$FLOW_HOME` names, with OpenROAD and Yosys from the machine; `make setup` does not install it.

The flow's own synthesis reads the SystemVerilog through read_slang (SYNTH_HDL_FRONTEND = slang), so no converted netlist is kept. ABC maps the adders itself (ADDER_MAP_FILE empty), as the flow's own gcd design does, because the kit's full-adder cells made a ripple carry in the CDR's phase adders that missed the word clock at the slow corner (see Design failures). The clock period that the flow's synthesis reads from the SDC (5.0, as ABC's delay target) is written there as a number for that reason.

Timing is done at two corners in every step, CORNERS = slow fast, with the kit's ss 100 °C 1.60 V and ff -40 °C 1.95 V Liberty from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`. The kit has no digital Liberty at 150 °C, and ss 100 °C 1.60 V is slower than ss 150 °C at 1.71 V, so the slow corner covers the slice's hot corner. The flow repairs hold to a 0.1 ns margin (HOLD_SLACK_MARGIN) at both corners, and setup to 0.05 ns, because its last repair works on global routes and the final report on the extracted detailed routes.

| Setting | Value |
|---|---|
| Core utilisation | 35% |
| Placement density | 0.55 |
| Cell padding, global / detail placement (sites) | 3 / 2 |
| Threads (NUM_CORES) | 2 |
| Hold repair margin | 0.1 ns |
| Setup repair margin | 0.05 ns |
| Cells not used | drive strengths above 1 of logic gates and flip-flops, set and set-reset flip-flops, a222oi_1 |
| Pre-CTS hook | `flow/word_clock_root.tcl` |
| Global route layers | `flow/fastroute.tcl` |
| Post-global-route hook | `flow/antenna_diodes.tcl` |
| Detailed route | `-no_pin_access -single_step_dr`, steps in `flow/detailed_route.tcl` |
| Final report hook | `flow/corner_report.tcl` |

### Placement and routing

The router spends most of the flow's time, so the placement is set up for it. Three sites of padding in global placement and two in detailed placement keep the pins of neighbouring cells apart, which 35% utilisation leaves room for. The die is then 373.4 um square. The logic is mapped without the larger drive strengths of logic gates and flip-flops (buffers, inverters and clock cells keep theirs), because the router works out pin access for every distinct cell, however few of it are placed. A set flip-flop is a reset one between inverters for the same reason. The global router keeps 65% of met1 and half of met2 free for pins and short wires, so the longer wires climb to met3 and met4.

The detailed route takes the pin access that the global route stored (`-no_pin_access`) and runs its iterations from the hook in `flow/detailed_route.tcl`. The hook runs the router's own schedule in single steps, without the third of the three passes that reroute every net, and stops at the first step with no violation (64 steps at most). On this block the third full pass cost 106 to 127 CPU s and took the violations from 133 to 90, where one pass on the violations alone takes them to 3.

Antenna diodes go in after the global route, in place of the flow's own repair there and after the detailed route. Every net within half of its antenna ratio gets one (`repair_antennas -diode_only -ratio_margin 50`), since the detailed routes can run longer on an upper layer than the global routes. The detailed route's hook then checks the antennas, and only if a net still breaks the rule does it repair it and route again with the router's own pin access, five times at most. The bench counts any net left as a route violation.

The flow's metric reports at each step (SKIP_REPORT_METRICS) and its IR-drop analysis of the power grid (PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES empty) are skipped. The bench reads neither, and the grid is the platform's own.

### Constraints

`flow/hibex_logic.sdc` holds the logic's constraints.

| Item | Constraint |
|---|---|
| clk_div4 | 5 ns (200 MHz) at its port |
| word_clk | generated, clk_div4 divided by 2 (100 MHz) |
| Uncertainty | 0.10 ns setup, 0.05 ns hold |
| Derate | 0.95 early and 1.05 late, on cells and nets |
| dword, eword | input delay 2.85 ns max, 2.72 ns min, on clk_div4 |
| reg_write, reg_address, reg_write_data | input delay 3.0 ns max, 0.5 ns min, on word_clk |
| reg_read_data | output delay 3.0 ns max, 0 min, on word_clk |
| pi_gray, offset_dac, trims, hold, cal_en, status | output delay 2.0 ns max, 0 min, on word_clk |
| rst_n | no removal check; recovery within one clk_div4 period of route |
| Inputs | 0.2 ns transition |
| Outputs | 10 fF load |

The deserialiser retimes its words on the falling edge of clk_div4. In the scratch deserialiser figures of the deserialiser notes (schematic), a word changes 2.15 ns ahead of the next clk_div4 rising edge at ss_hot and 2.28 ns ahead at ff_cold, so it changes 2.85 ns and 2.72 ns after the edge that the logic takes as its reference. These are the input delays on dword and eword. They predate the divider's reset synchroniser, which does not touch the retiming register.

The holding registers (next_data, next_edges) load only on the clk_div4 edge where word_clk falls, and word_clk takes them one clk_div4 period later. Their hold check against word_clk is therefore moved back one clk_div4 period by a multicycle of 1 for hold. Setup keeps its default, 5 ns from the loading edge, which is the half period the CDR's vote count has by design.

The register bus and the analog controls run on word_clk. Their delays are a judgement: 30% of the period each way for the bus, whose master is outside the slice, and 20% for the controls, whose loads are the analog blocks' inputs with a short route. The word_clk output port has no output delay.

### Word clock root

word_clk is the output of the toggle register in deser_8to16, which also drives the select of the capture registers (clock used as data). Before the clock tree is built, `flow/word_clock_root.tcl` puts two plain buffers beside that register: one drives every register clock pin, the other the rest of the net. The generated clock moves to the first buffer's output, so the selects are timed as clk_div4 data from the toggle register and the tree builder sees only register sinks.

## Results

The figures below come from one run of the logic_flow bench, `signoff sim signoff/hibex.toml logic_flow --out /tmp/hxflow/runD` on commit b9579a2, on the routed layout with the flow's own extraction (OpenRCX, `6_final.spef`). The slacks are the worst of every path group that the final report's STA printed for each corner (`flow/corner_report.tcl`, in `6_report.log`), with the derate applied.

| Figure | Limit | Result |
|---|---|---|
| worst setup slack, slow corner (ns) | at least 0 | 0.130 |
| worst hold slack, slow corner (ns) | at least 0 | 0.297 |
| worst setup slack, fast corner (ns) | at least 0 | 1.846 |
| worst hold slack, fast corner (ns) | at least 0 | 0.106 |
| derate, early and late, cells and nets (%) | at least 5 | 5 |
| word clock (MHz) | at least 100 | 100 |
| capture clock (MHz) | at least 200 | 200 |
| detailed-route violations | 0 | 0 |

The worst setup path at the slow corner is in word_clk, and the worst hold path at the fast corner ends on a capture register's reset (removal against clk_div4). The derate and the clocks are read from the flow's final SDC and its clock table, and the violations from the detailed router's metrics: its DRC count and the nets that still break an antenna rule. The router ended with no violation after four steps (1179, 133, 3 and 0 violations), and no net needed a repair after it.

The routed block is 373.4 um square (139457 um2 of die, 136143 um2 of core). Its 5923 cells take 53602 um2, 39% of the core: 791 registers (19798 um2), 130 clock buffers and 53 clock inverters, 522 buffers from timing repair and 114 antenna diodes, with 1781 tap cells and 14915 fill cells besides (`6_report.json` of the same run). The wires are 184.1 mm long with 43363 vias. `doc/logic_layout.png` shows the routing metal of that run's `6_final.gds` (`doc/plots/logic_layout.py`, with the GDS copied to `build/flow`).

The run cost 735 CPU s by the flow's logs and 768 CPU s for the bench as a whole, in 517 s of wall time on two threads, with a load average of 7 to 8 on the machine's 8 cores.

## Flow cost

The stages below are the flow's own, and each figure is the sum of user and system CPU that the flow's logs give for the steps of that stage (CPU s). Synthesis is 1_*, the floorplan 2_*, placement 3_*, the clock tree 4_1, the global route 5_1 with its repair and antenna diodes, the detailed route 5_2 with its antenna check, and the last column is fill, GDS merge and the final report (5_3 and 6_*).

| Run | Synthesis | Floorplan | Placement | Clock tree | Global route | Detailed route | Final | Total |
|---|---|---|---|---|---|---|---|---|
| settings of commit 24de1a2, scratch | 35 | 24 | 98 | 32 | 214 | 1275 | 48 | 1726 |
| placement, cells and antennas, scratch | 31 | 14 | 82 | 41 | 144 | 448 | 27 | 787 |
| the same, bench run | 26 | 11 | 57 | 39 | 181 | 565 | 30 | 909 |
| without the second and third full passes | | | | | | 689 | 23 | |
| without the third full pass | | | | | | 460 | 29 | |
| commit b9579a2, bench run | 33 | 13 | 67 | 42 | 169 | 381 | 29 | 735 |

- **Before.** With the settings of commit 24de1a2 (40% utilisation, padding of 2 and 1 sites, the flow's own antenna repair) the detailed route took 1275 CPU s, three quarters of the flow. Its pin access ran twice and its iterations began with 2298 violations (992, 925, 198 and 0 after them).
- **Placement, cells and antennas.** 35% utilisation with padding of 3 and 2 sites, no large drive strengths, the global-route layer adjustment, diodes after the global route, the stored pin access in the detailed route and no metric reports or IR analysis. The router began with 1179 violations (133, 90 and 0 after them). A scratch run gave 787 CPU s, with its synthesis logs taken from an earlier scratch run of the same settings. The bench run of the same settings on commit 24de1a2 (`--out /tmp/hxflow/runA`) gave exactly the same violations and slacks (0.124, 0.297, 1.846 and 0.106 ns) but 909 CPU s by the logs and 940 s for the bench, because the machine was busier (load average 8 to 10). It missed 900 s.
- **Without the second and third full passes.** From that run's global route, the steps were the first full pass and then the passes on violations alone. Those took the router to no violation for 403 CPU s, but one net then broke its antenna rule, and its diode and second route took the detailed route to 689 CPU s. It missed.
- **Without the third full pass.** The first two full passes, then the passes on violations alone (1179, 133, 3 and 0 violations), for 460 CPU s in the detailed route against 565 s in the same conditions, with no antenna repair and slacks within 6 ps of the full schedule's. This is the setting of commit b9579a2, whose bench run gave 735 CPU s by the logs and met every row.

The same settings run to the same layout wherever they run, so only the CPU changes with the load. Padding of 4 sites in global placement left the global route too congested to finish (GRT-0232, scratch run). The detailed route is still half of the flow. Its first two passes reroute every net, at 137 and 149 CPU s in the scratch run, and the global route spends 89 to 102 CPU s in pin access.

## Notes on the flow

- The SDC is read once by the flow, at synthesis, and every step after that reads the SDC that the step before it wrote, with pins by their names at that time. A constraint on a gate that placement removes is lost or, as with set_sense, crashes the next step.
- report_worst_slack takes the worst of both corners in one session, so the final report hook prints each corner's path groups with report_checks -scenes. OpenSTA's set_scene fails in this build (invalid command set_scene_cmd).
- With both corners in one session, the generated clock's latency mixes them. In the first run, after the clock tree, a session with one corner loaded at a time moved the worst slacks by 70 ps at most, so the bench reads the flow's own two-corner figures.
- `-single_step_dr` is the router's option for trying out schedules and is left out of its help text. With it, `detailed_route` only sets the router up, `drt::step_dr` runs one iteration and `drt::step_end` writes the routes and the router's metrics, which the bench reads as before.
- Everything before routing is quick: synthesis takes about 30 s, placement under 2 minutes and the clock tree under a minute.

## Design failures

- **Ripple carry in the phase adders.** With the flow's default adder mapping, the CDR's 12-bit phase add became a chain of sky130_fd_sc_hd__fa cells, 0.76 ns a bit at the slow corner. After the clock tree the data path from phase_zero[0] to phase_zero[17] took 10.85 ns against the 10 ns word clock, and the worst setup slack was -1.31 ns (first run, slow corner). ABC now maps the adders (ADDER_MAP_FILE empty), and the path closes.
- **Word clock selects balanced as clock sinks.** With word_clk defined on the toggle register's output, the tree builder took the 65 gate inputs on that net that are not register clocks for a separate clock tree and delayed it by eight buffers (2.0 ns) to match the register tree. The select path into the capture registers then missed setup by 0.23 ns at the slow corner. A set_sense stop on those gate inputs did not survive the flow, because the placement step removes and adds buffers and later steps read the floorplan's SDC with the old pin names (OpenROAD crashed in set_sense on the missing pin). The buffers of the word clock root (above) replaced it.
- **Clock buffer taken as a built tree.** The first root buffer was a sky130_fd_sc_hd__clkbuf_4, which the tree builder took as a tree already built (CTS-0105), so the 740 word_clk registers hung on it and the worst hold slack after the clock tree was -7.5 ns. The root is now a plain buf_4.
- **Toggle register overloaded.** With one root buffer, the toggle register still drove the selects, the output port's buffer and the root, 3.65 ns from clock to output, and word_clk's latency reached 5.9 ns, so the word register missed hold by 0.45 ns at the fast corner (scratch clock-tree run on the placed design, not kept). The second buffer now takes the other loads.
- **Dont-touch root blocked placement.** A root buffer put in at floorplan and marked dont_touch stopped the timing-driven placement, which could not buffer the net in front of it (RSZ-3006). The buffers are now put in just before the clock tree and are not marked.
