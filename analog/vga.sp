.subckt vga in_p in_n out_p out_n vctrl nbias vdd vss

* BIAS
xn_bias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA leg, wide for a low Vdsat
xn_control_tail_p control_source_p nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA
xn_control_tail_n control_source_n nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA
xn_cm_tail cm_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA

* REFERENCE TAPS
* Twelve equal units, so every tap is a ratio of vdd: tap6 at 6/12, cm_reference at 8/12, cascode at 9/12
xr_tap1 tap1 vss vss sky130_fd_pr__res_high_po_0p35 l=4 ; 30 uA string
xr_tap2 tap2 tap1 vss sky130_fd_pr__res_high_po_0p35 l=4
xr_tap3 tap3 tap2 vss sky130_fd_pr__res_high_po_0p35 l=4
xr_tap4 tap4 tap3 vss sky130_fd_pr__res_high_po_0p35 l=4
xr_tap5 tap5 tap4 vss sky130_fd_pr__res_high_po_0p35 l=4
xr_tap6 tap6 tap5 vss sky130_fd_pr__res_high_po_0p35 l=4
xr_tap7 tap7 tap6 vss sky130_fd_pr__res_high_po_0p35 l=4
xr_tap8 cm_reference tap7 vss sky130_fd_pr__res_high_po_0p35 l=4
xr_tap9 cascode cm_reference vss sky130_fd_pr__res_high_po_0p35 l=4
xr_tap10 tap10 cascode vss sky130_fd_pr__res_high_po_0p35 l=4
xr_tap11 tap11 tap10 vss sky130_fd_pr__res_high_po_0p35 l=4
xr_tap12 vdd tap11 vss sky130_fd_pr__res_high_po_0p35 l=4

* CONTROL
* A degenerated pair turns vctrl - tap6 into a current difference, and two equal
* resistors turn that into the steering pair's gate difference, so resistor
* ratios set the gain slope. The common part of the two currents lands on the
* tail's headroom only.
xn_control_p control_drain_p vctrl control_source_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt, for vctrl down to 0.6 V
xn_control_n control_drain_n tap6 control_source_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_degeneration control_source_p control_source_n vss sky130_fd_pr__res_high_po_0p35 l=35.2 ; 36 kohm, linear over +-0.45 V
xp_control_p control_drain_p control_drain_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_control_n control_drain_n control_drain_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_steer_gain steer_gain control_drain_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1 copy
xp_steer_dump steer_dump control_drain_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1 copy
xr_steer_gain steer_gain steer_base vss sky130_fd_pr__res_high_po_0p35 l=7.5 ; 8.4 kohm, sets the gain slope and steers the whole tail by the top of the range
xr_steer_dump steer_dump steer_base vss sky130_fd_pr__res_high_po_0p35 l=7.5
xr_base_top vdd steer_base vss sky130_fd_pr__res_high_po_0p35 l=10 ; holds the tail near 0.3 V
xr_base_bottom steer_base vss vss sky130_fd_pr__res_high_po_0p35 l=6

* LOADS
* out_p and out_n each run about 200 um to the four slicers and the rectifier.
xr_load_p1 vdd out_p vss sky130_fd_pr__res_high_po_1p41 l=4 ; two 1.2 kohm units, a 600 ohm load for 2 GHz at ss_hot
xr_load_p2 vdd out_p vss sky130_fd_pr__res_high_po_1p41 l=4
xr_load_n1 vdd out_n vss sky130_fd_pr__res_high_po_1p41 l=4
xr_load_n2 vdd out_n vss sky130_fd_pr__res_high_po_1p41 l=4

* GAIN PAIR
* Every multiplied device repeats its count as mult, because the kit scales
* mismatch by mult and never sees m.
* Fingers share their drains in pairs, which halves the drain junction on the outputs.
xn_gain_p out_n in_p source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18 m=20 mult=20 ad=0.725 as=1.45 pd=5.29 ps=10.58 ; 100 um, 0.18 um for output resistance
xn_gain_n out_p in_n source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18 m=20 mult=20 ad=0.725 as=1.45 pd=5.29 ps=10.58

* STEERING
* The dumped current returns through both loads, so the load current and the
* output common mode stay fixed while the gain moves.
xn_steer_gain source steer_gain tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=24 mult=24 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 120 um, low Vgs for input headroom
xn_steer_dump dump steer_dump tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=24 mult=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_dump_p out_p cascode dump vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; small, little load on the outputs
xn_dump_n out_n cascode dump vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn_tail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=48 mult=48 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2 mA at 0.3 V

* COMMON-MODE REPLICA
* One sixteenth of the tail through eight load units in series, so the replica
* drop equals the load drop and the amplifier below holds the outputs at cm_reference.
xr_replica1 vdd replica1 vss sky130_fd_pr__res_high_po_1p41 l=4
xr_replica2 replica1 replica2 vss sky130_fd_pr__res_high_po_1p41 l=4
xr_replica3 replica2 replica3 vss sky130_fd_pr__res_high_po_1p41 l=4
xr_replica4 replica3 replica vss sky130_fd_pr__res_high_po_1p41 l=4
xn_replica_steer replica steer_dump replica_tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=3 mult=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; copies the tail's drain voltage
xn_replica_tail replica_tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=3 mult=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1/16 of the tail

* COMMON-MODE AMPLIFIER
xn_cm_sense cm_mirror replica cm_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regular vt, keeps the output above its source
xn_cm_reference tail_gate cm_reference cm_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_cm_mirror cm_mirror cm_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt, keeps the sense pair saturated
xp_cm_out tail_gate cm_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc_tail_gate tail_gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF, dominant pole of the replica loop
.ends vga
