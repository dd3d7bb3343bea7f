.subckt rectifier in_p in_n rect ref nbias vdd vss

* BIAS
xn_bias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 20 uA leg
xn_tail_a tail_a nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 20 uA a pair, large because a tail error moves rect directly, and W/L of 8 keeps it saturated at ss_hot
xn_tail_b tail_b nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xn_tail_c tail_c nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xn_tail_d tail_d nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* RECTIFIER
* Two pairs with 1:4 devices, crossed. The wide sides share the load, so their
* summed current is even in the input and falls as the swing grows, and the
* tails reject the input common mode.
xn_small_a vdd in_p tail_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 30 fF on each VGA output, against 0.4 dB sigma of mismatch
xn_wide_a rect in_n tail_a vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_small_b vdd in_n tail_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_wide_b rect in_p tail_b vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_rect vdd rect vss sky130_fd_pr__res_high_po_1p41 l=90 ; 21 kohm, about 1 V/V at the target swing
xc_rect rect vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23 ; 1 pF, averages the pattern with a 7 MHz pole

* REPLICA
xn_small_c vdd rep_p tail_c vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same devices as above
xn_wide_c ref rep_n tail_c vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_small_d vdd rep_n tail_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_wide_d ref rep_p tail_d vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_ref vdd ref vss sky130_fd_pr__res_high_po_1p41 l=90
xc_ref ref vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* REPLICA INPUT
* A ratio of vdd, never a current times one resistor, so the held swing follows
* only the supply. rep_p - rep_n is the DC level that rectifies like a 400 mVppd
* PRBS7 eye, and it is centred on the VGA's output common mode of 2/3 vdd.
* rect and ref each run about 50 um to the loop amplifier.
xr_divider_top vdd rep_p vss sky130_fd_pr__res_high_po_0p35 l=48.02 ; 10 uA string
xr_divider_middle rep_p rep_n vss sky130_fd_pr__res_high_po_0p35 l=14.96 ; 168 mV at 1.8 V
xr_divider_bottom rep_n vss vss sky130_fd_pr__res_high_po_0p35 l=104.97
.ends rectifier
