.subckt loop_amp rect ref vctrl hold nbias vdd vss

* BIAS
xn_bias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA leg
xn_tail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA, sets the transconductance

* TRANSCONDUCTOR
* rect drives the output side, so the output current falls when rect > ref.
xn_reference mirror ref tail vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, for offset and output resistance
xn_rectified output rect tail vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_mirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, low gm keeps its mismatch small at the input
xp_output output mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HOLD SWITCH
xn_hold_inverter hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xp_hold_inverter hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_switch output hold_b vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, for little charge injection
xp_switch output hold vctrl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* HOLD FOLLOWER
* While held, the output node is driven from a unity-gain copy of vctrl, so that
* both sides of the hold switch sit at vctrl and release dumps almost no charge. It
* runs all the time, so it has settled whenever hold is asserted. It sits up to
* 80 mV from vctrl while it takes the transconductor's current, which the small
* node turns into a release step near 0.1 mV.
xn_follower_tail follower_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA
xn_follower_plus follower_mirror vctrl follower_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt, for headroom at low vctrl
xn_follower_minus follower follower follower_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_follower_mirror follower_mirror follower_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_follower_output follower follower_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_follower_switch output hold follower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; on while held
xp_follower_switch output hold_b follower vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OUTPUT LIMITS
* Replica-biased clamps keep the output node between about 1/4 and 11/12 of vdd,
* inside the VGA's monotonic control range. They sit ahead of the hold switch, so a
* held vctrl never sees their leakage. Each clamp carries its replica's 0.06 uA near
* its tap and a few nanoamperes 0.1 V inside it at 150 C.
xr_limit1 limit1 vss vss sky130_fd_pr__res_high_po_0p35 l=8 ; 18 uA string
xr_limit2 limit2 limit1 vss sky130_fd_pr__res_high_po_0p35 l=8
xr_limit3 limit_low limit2 vss sky130_fd_pr__res_high_po_0p35 l=8
xr_limit4 limit4 limit_low vss sky130_fd_pr__res_high_po_0p35 l=8
xr_limit5 limit5 limit4 vss sky130_fd_pr__res_high_po_0p35 l=8
xr_limit6 limit6 limit5 vss sky130_fd_pr__res_high_po_0p35 l=8
xr_limit7 limit7 limit6 vss sky130_fd_pr__res_high_po_0p35 l=8
xr_limit8 limit8 limit7 vss sky130_fd_pr__res_high_po_0p35 l=8
xr_limit9 limit9 limit8 vss sky130_fd_pr__res_high_po_0p35 l=8
xr_limit10 limit10 limit9 vss sky130_fd_pr__res_high_po_0p35 l=8
xr_limit11 limit_high limit10 vss sky130_fd_pr__res_high_po_0p35 l=8
xr_limit12 vdd limit_high vss sky130_fd_pr__res_high_po_0p35 l=8
xn_limit_sink limit_high_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.06 uA
xp_limit_high_replica limit_high_gate limit_high_gate limit_high vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_limit_high output limit_high_gate vss vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_limit_mirror limit_mirror nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.06 uA
xp_limit_mirror limit_mirror limit_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_limit_source limit_low_gate limit_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_limit_low_replica limit_low_gate limit_low_gate limit_low vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_limit_low output limit_low_gate vdd vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INTEGRATOR
* vctrl runs about 50 um to the VGA.
xc_integrator vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 ; 1.15 pF, sets the loop crossover (2.5 MHz at tt)
.ends loop_amp
