.subckt slicer in_p in_n clk trim4 trim3 trim2 trim1 trim0 q vdd vss
* q runs about 40 um to its deserialiser.

* STRONGARM
xn_tail tail clk vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; on at once so integration starts sharply
xn_in_p drain_p in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; area for offset against input load
xn_in_n drain_n in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; area for offset against input load
xn_latch_p latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration
xn_latch_n latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration
xp_latch_p latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration
xp_latch_n latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration
xp_reset_p latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; full reset within 625 ps at ss_hot
xp_reset_n latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; full reset within 625 ps at ss_hot
* A drain node left short of vdd starts its next evaluation ahead, which takes back
* part of its trim and remembers the last decision, so the drain resets are twice
* the latch resets.
xp_reset_drain_p drain_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drain node and trim load back to vdd at ss, 1.71 V, -40 C
xp_reset_drain_n drain_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drain node and trim load back to vdd at ss, 1.71 V, -40 C

* INTEGRATION LOAD
* The drain nodes move the threshold by about 20 mV per fF on their own, so a fixed
* MIM load is added to bring one minimum PMOS load down to about one trim step.
xc_load_p drain_p vss sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 ; 12 fF, sets the trim step
xc_load_n drain_n vss sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 ; 12 fF, sets the trim step

* OFFSET TRIM
* A selected load slows its drain node, so that side loses. trim4 = 0 loads drain_n,
* which adds the magnitude to v(in_p) - v(in_n).
xp_load3_n drain_n select3_n stub3_n vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.0208 as=1.0208 pd=7.62 ps=7.62 ; binary weights, unit keeps the tt step near 5.2 mV
xp_load2_n drain_n select2_n stub2_n vdd sky130_fd_pr__pfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1
xp_load1_n drain_n select1_n stub1_n vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xp_load0_n drain_n select0_n stub0_n vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
xp_load3_p drain_p select3_p stub3_p vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.0208 as=1.0208 pd=7.62 ps=7.62 ; binary weights, unit keeps the tt step near 5.2 mV
xp_load2_p drain_p select2_p stub2_p vdd sky130_fd_pr__pfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1
xp_load1_p drain_p select1_p stub1_p vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xp_load0_p drain_p select0_p stub0_p vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46

* TRIM DECODE
* select low connects a load: NAND of the magnitude bit and the side's sign
xp_sign trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xn_sign trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_nand3_n_a select3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_nand3_n_b select3_n trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nand3_n_a select3_n trim3 nand3_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nand3_n_b nand3_n trim4_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_nand2_n_a select2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_nand2_n_b select2_n trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nand2_n_a select2_n trim2 nand2_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nand2_n_b nand2_n trim4_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_nand1_n_a select1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_nand1_n_b select1_n trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nand1_n_a select1_n trim1 nand1_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nand1_n_b nand1_n trim4_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_nand0_n_a select0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_nand0_n_b select0_n trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nand0_n_a select0_n trim0 nand0_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nand0_n_b nand0_n trim4_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_nand3_p_a select3_p trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_nand3_p_b select3_p trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nand3_p_a select3_p trim3 nand3_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nand3_p_b nand3_p trim4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_nand2_p_a select2_p trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_nand2_p_b select2_p trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nand2_p_a select2_p trim2 nand2_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nand2_p_b nand2_p trim4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_nand1_p_a select1_p trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_nand1_p_b select1_p trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nand1_p_a select1_p trim1 nand1_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nand1_p_b nand1_p trim4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_nand0_p_a select0_p trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_nand0_p_b select0_p trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nand0_p_a select0_p trim0 nand0_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nand0_p_b nand0_p trim4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LATCH OUTPUT INVERTERS
* The SR latch hangs on these inverters, not on the latch nodes, because its
* state-dependent gate load gave the StrongARM about 5 mV of hysteresis.
xp_set set latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, equal loads on both latch nodes
xn_set set latch_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_clear clear latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, equal loads on both latch nodes
xn_clear clear latch_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR LATCH
* NOR pair, set when latch_p falls
xp_state_a state_mid clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; series PMOS sized up
xp_state_b state state_b state_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn_state_a state clear vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_state_b state state_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_hold_a hold_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; series PMOS sized up
xp_hold_b state_b state hold_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn_hold_a state_b set vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_hold_b state_b state vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT BUFFER
xp_out q state_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives q route and deserialiser
xn_out q state_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends slicer
