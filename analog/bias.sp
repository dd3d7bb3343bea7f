.subckt bias iref nb_ctle nb_vga nb_rect nb_loop nb_clkrx nb_pi vdd vss
* each nb_* leg runs about 200 um to its block

* REFERENCE
xreference iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 50 uA diode, long for matching
xsink_mirror mirror_gate iref vss vss sky130_fd_pr__nfet_01v8 w=8.2 l=2 ad=2.378 as=2.378 pd=16.98 ps=16.98 ; 20 uA into the mirror
xsink_cascode cascode_gate iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA into the cascode bias

* PMOS MIRROR AND CASCODE BIAS
xmirror_reference reference_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; wide, since the pfet threshold is near 1 V
xcascode_reference mirror_gate cascode_gate reference_mid vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; cascode, same width
xcascode_bias cascode_gate cascode_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one eighth of the mirror, so the mirror keeps about a Vdsat of margin

* LEGS
xmirror1 leg1 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; copies of the reference branch
xcascode1 nb_ctle cascode_gate leg1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmirror2 leg2 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascode2 nb_vga cascode_gate leg2 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmirror3 leg3 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascode3 nb_rect cascode_gate leg3 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmirror4 leg4 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascode4 nb_loop cascode_gate leg4 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmirror5 leg5 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascode5 nb_clkrx cascode_gate leg5 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmirror6 leg6 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascode6 nb_pi cascode_gate leg6 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends bias
