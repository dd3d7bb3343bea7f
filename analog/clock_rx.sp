.subckt clock_rx ck_i_p ck_i_n ck_q_p ck_q_n i_p i_n q_p q_n nbias vdd vss
* Outputs i_p, i_n, q_p and q_n each run about 50 um to the interpolator.

* BIAS
xbias nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA reference

* I TERMINATION
xterm_i_p1 ck_i_p tap_i vss sky130_fd_pr__res_high_po_5p73 l=2.3 ; four 200 ohm units, one head alone is 60 ohm
xterm_i_p2 ck_i_p tap_i vss sky130_fd_pr__res_high_po_5p73 l=2.3
xterm_i_p3 ck_i_p tap_i vss sky130_fd_pr__res_high_po_5p73 l=2.3
xterm_i_p4 ck_i_p tap_i vss sky130_fd_pr__res_high_po_5p73 l=2.3
xterm_i_n1 ck_i_n tap_i vss sky130_fd_pr__res_high_po_5p73 l=2.3
xterm_i_n2 ck_i_n tap_i vss sky130_fd_pr__res_high_po_5p73 l=2.3
xterm_i_n3 ck_i_n tap_i vss sky130_fd_pr__res_high_po_5p73 l=2.3
xterm_i_n4 ck_i_n tap_i vss sky130_fd_pr__res_high_po_5p73 l=2.3
xtop_i vdd tap_i vss sky130_fd_pr__res_high_po_0p35 l=10.2 ; tap near 1.2 V because the bench clocks float
xbottom_i tap_i vss vss sky130_fd_pr__res_high_po_0p35 l=20.7
xbypass_i tap_i vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* I RECEIVER
xtail_i source_i nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 m=10 mult=10 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; 0.9 mA
xpair_i_p i_n ck_i_p source_i vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; switches fully at 0.2 V
xpair_i_n i_p ck_i_n source_i vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_i_p vdd i_p vss sky130_fd_pr__res_high_po_2p85 l=2.45 ; 400 ohm
xload_i_n vdd i_n vss sky130_fd_pr__res_high_po_2p85 l=2.45
xslow_i_p i_p vss sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8 ; sets the 200 ps edge with the load
xslow_i_n i_n vss sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8

* Q TERMINATION
xterm_q_p1 ck_q_p tap_q vss sky130_fd_pr__res_high_po_5p73 l=2.3
xterm_q_p2 ck_q_p tap_q vss sky130_fd_pr__res_high_po_5p73 l=2.3
xterm_q_p3 ck_q_p tap_q vss sky130_fd_pr__res_high_po_5p73 l=2.3
xterm_q_p4 ck_q_p tap_q vss sky130_fd_pr__res_high_po_5p73 l=2.3
xterm_q_n1 ck_q_n tap_q vss sky130_fd_pr__res_high_po_5p73 l=2.3
xterm_q_n2 ck_q_n tap_q vss sky130_fd_pr__res_high_po_5p73 l=2.3
xterm_q_n3 ck_q_n tap_q vss sky130_fd_pr__res_high_po_5p73 l=2.3
xterm_q_n4 ck_q_n tap_q vss sky130_fd_pr__res_high_po_5p73 l=2.3
xtop_q vdd tap_q vss sky130_fd_pr__res_high_po_0p35 l=10.2
xbottom_q tap_q vss vss sky130_fd_pr__res_high_po_0p35 l=20.7
xbypass_q tap_q vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Q RECEIVER
xtail_q source_q nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 m=10 mult=10 ad=2.61 as=2.61 pd=18.58 ps=18.58
xpair_q_p q_n ck_q_p source_q vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_q_n q_p ck_q_n source_q vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_q_p vdd q_p vss sky130_fd_pr__res_high_po_2p85 l=2.45
xload_q_n vdd q_n vss sky130_fd_pr__res_high_po_2p85 l=2.45
xslow_q_p q_p vss sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xslow_q_n q_n vss sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
.ends clock_rx
