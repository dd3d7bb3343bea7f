# Logic flow notes

## Design

The logic goes through the stock OpenROAD flow on sky130hd, from `flow/run.sh`, which calls the flow's own Makefile with `flow/config.mk` in the folder given as its argument, `build/flow` by default (`make logic-flow`, which the layout plot reads). The flow's make skips every step whose results exist, so the script first removes the flow's own folders there (objects, results, logs, reports) and every run goes from synthesis to the final report on the sources as they stand. The logic_flow bench runs the script into `flow/` inside its own run folder and reads every figure from that run's reports. Nothing else starts the flow for it, and it shares no folder, lock or result with another bench. The thread count is fixed in `flow/config.mk`. The run ends with the flow's `finish` target: final report, merged GDS and final netlist. The flow's `make lvs` fails as installed, so the script does not call it. The flow is the ORFS installation that `$FLOW_HOME` names, with OpenROAD and Yosys from the machine; `make setup` does not install it.

The flow's own synthesis reads the SystemVerilog through read_slang (SYNTH_HDL_FRONTEND = slang), so no converted netlist is kept. ABC maps the adders itself (ADDER_MAP_FILE empty), as the flow's own gcd design does, because the kit's full-adder cells made a ripple carry in the CDR's phase adders that missed the word clock at the slow corner (see Design failures). The clock period that the flow's synthesis reads from the SDC (5.0, as ABC's delay target) is written there as a number for that reason.

Timing is done at two corners in every step, CORNERS = slow fast, with the kit's ss 100 °C 1.60 V and ff -40 °C 1.95 V Liberty from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`. The kit has no digital Liberty at 150 °C, and ss 100 °C 1.60 V is slower than ss 150 °C at 1.71 V, so the slow corner covers the slice's hot corner. The flow repairs hold to a 0.1 ns margin (HOLD_SLACK_MARGIN) at both corners, and setup to 0.05 ns, because its last repair works on global routes and the final report on the extracted detailed routes.

| Setting | Value |
|---|---|
| Core utilisation | 40% |
| Placement density | 0.55 |
| Cell padding, global / detail placement (sites) | 2 / 1 |
| Threads (NUM_CORES) | 2 |
| Hold repair margin | 0.1 ns |
| Setup repair margin | 0.05 ns |
| Pre-CTS hook | `flow/word_clock_root.tcl` |
| Final report hook | `flow/corner_report.tcl` |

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

The figures below come from one run of the logic_flow bench, `signoff sim signoff/hibex.toml logic_flow --out build/sim/logic_flow` on commit 76a6e37 (before the cell padding), on the routed layout with the flow's own extraction (OpenRCX, `6_final.spef`). The slacks are the worst of every path group that the final report's STA printed for each corner (`flow/corner_report.tcl`, in `6_report.log`), with the derate applied.

| Figure | Limit | Result |
|---|---|---|
| worst setup slack, slow corner (ns) | at least 0 | 0.481 |
| worst hold slack, slow corner (ns) | at least 0 | 0.327 |
| worst setup slack, fast corner (ns) | at least 0 | 1.87 |
| worst hold slack, fast corner (ns) | at least 0 | 0.118 |
| derate, early and late, cells and nets (%) | at least 5 | 5 |
| word clock (MHz) | at least 100 | 100 |
| capture clock (MHz) | at least 200 | 200 |
| detailed-route violations | 0 | 0 |

The worst setup path at the slow corner is in word_clk, and the worst hold path at the fast corner ends on a capture register's reset (removal against clk_div4). The derate and the clocks are read from the flow's final SDC and its clock table, and the violations from the detailed router's metrics after the last antenna repair (one diode): its DRC count and, since this run, the nets that still break an antenna rule. An earlier run of the same flow without the setup repair margin, `flow/run.sh` into `build/flow`, gave 0.410, 0.315, 1.869 and 0.118 ns and no violation.

With the cell padding (below) the sign-off run of `.ci/run` on commit e1361b7 gives 0.390 and 0.155 ns of setup and hold slack at the slow corner and 1.871 and 0.076 ns at the fast one, 5 % derate, 100 and 200 MHz, and no route or antenna violation. Its block has the same die and core, and 7264 cells of 54894 um2, 46 % of the core (`6_report.json`).

Before the padding, the routed block was 348.5 um square (121421 um2 of die, 118554 um2 of core). Its 7235 cells take 54444 um2, 46% of the core: 791 registers (19830 um2), 134 clock buffers and 43 clock inverters, 417 buffers from timing repair and one antenna diode, with 1600 tap cells and 11232 fill cells besides (final report and `6_report.json` of the same run). `doc/logic_layout.png` shows the routing metal of the earlier run's layout in `build/flow` (`doc/plots/logic_layout.py`, from `6_final.gds`).

The run cost 3736 CPU s and 2227 s of wall time on two threads, while other simulations shared the machine. The detailed route took 2875 CPU s (1556 s of wall time) and the global route with its repair 535 CPU s (374 s), and every step before them about 4 minutes of wall time together. The flow's pin access runs three times, for the global route, for the detailed route and again after the antenna diode, at 440 to 480 CPU s each. That is more than twice the 25 CPU minutes that one bench run may take, so the cost stands on the pending list. The bench is given 60 minutes.

### Cell padding

Without cell padding the detailed router began with 3315 violations, most of them between the pins of abutting cells, needed six iterations and, after the antenna diode, a second pass with its own pin access. Two sites of padding in global placement and one in detailed placement (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT) left 2298 violations after the first iteration and none after the fifth, and no antenna diode was needed. A scratch run of `flow/run.sh` with that padding and six threads on a nearly idle machine (commit a9b63c1 of the flow's branch) took 1728 CPU s and 10.6 minutes of wall time: 1233 CPU s in the detailed route and 216 s in the global route. It gave setup and hold slacks of 0.390 and 0.155 ns at the slow corner and 1.871 and 0.076 ns at the fast one, no route violation and no antenna violation. The die and core areas are those above. The same flow started by `make flow-start` with eight threads at nice 10, with the logic_flow bench waiting for it (`signoff sim` on the commit of this change), took 2180 CPU s by the flow's logs and 13.2 minutes, and the bench printed the same eight figures. `make check` therefore gives it four threads. 1728 CPU s is still over the 25 CPU minutes of a bench run, which stands on the pending list.

## Notes on the flow

- The SDC is read once by the flow, at synthesis, and every step after that reads the SDC that the step before it wrote, with pins by their names at that time. A constraint on a gate that placement removes is lost or, as with set_sense, crashes the next step.
- report_worst_slack takes the worst of both corners in one session, so the final report hook prints each corner's path groups with report_checks -scenes. OpenSTA's set_scene fails in this build (invalid command set_scene_cmd).
- With both corners in one session, the generated clock's latency mixes them. In the first run, after the clock tree, a session with one corner loaded at a time moved the worst slacks by 70 ps at most, so the bench reads the flow's own two-corner figures.
- Everything before routing is quick: synthesis takes about 30 s, placement under 2 minutes and the clock tree under a minute.

## Design failures

- **Ripple carry in the phase adders.** With the flow's default adder mapping, the CDR's 12-bit phase add became a chain of sky130_fd_sc_hd__fa cells, 0.76 ns a bit at the slow corner. After the clock tree the data path from phase_zero[0] to phase_zero[17] took 10.85 ns against the 10 ns word clock, and the worst setup slack was -1.31 ns (first run, slow corner). ABC now maps the adders (ADDER_MAP_FILE empty), and the path closes.
- **Word clock selects balanced as clock sinks.** With word_clk defined on the toggle register's output, the tree builder took the 65 gate inputs on that net that are not register clocks for a separate clock tree and delayed it by eight buffers (2.0 ns) to match the register tree. The select path into the capture registers then missed setup by 0.23 ns at the slow corner. A set_sense stop on those gate inputs did not survive the flow, because the placement step removes and adds buffers and later steps read the floorplan's SDC with the old pin names (OpenROAD crashed in set_sense on the missing pin). The buffers of the word clock root (above) replaced it.
- **Clock buffer taken as a built tree.** The first root buffer was a sky130_fd_sc_hd__clkbuf_4, which the tree builder took as a tree already built (CTS-0105), so the 740 word_clk registers hung on it and the worst hold slack after the clock tree was -7.5 ns. The root is now a plain buf_4.
- **Toggle register overloaded.** With one root buffer, the toggle register still drove the selects, the output port's buffer and the root, 3.65 ns from clock to output, and word_clk's latency reached 5.9 ns, so the word register missed hold by 0.45 ns at the fast corner (scratch clock-tree run on the placed design, not kept). The second buffer now takes the other loads.
- **Dont-touch root blocked placement.** A root buffer put in at floorplan and marked dont_touch stopped the timing-driven placement, which could not buffer the net in front of it (RSZ-3006). The buffers are now put in just before the clock tree and are not marked.
