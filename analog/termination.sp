.subckt termination pad_p pad_n vcm vdd vss
* vcm runs about 100 um to the CTLE's calibration switches.

* PAD_P TO CENTRE TAP
* Four 200 ohm units in parallel make 50 ohm, because one head alone is 59 ohm.
* The units are written out, since m on the kit's fixed-width wrappers was not
* always applied.
Xleg_p1 pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25  ; 200 ohm at tt
Xleg_p2 pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
Xleg_p3 pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
Xleg_p4 pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25

* PAD_N TO CENTRE TAP
Xleg_n1 pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
Xleg_n2 pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
Xleg_n3 pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
Xleg_n4 pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25

* VCM DIVIDER
* Seven units above the tap and thirteen below give exactly 0.65 of vdd with
* identical 1.8 kohm units, so heads and corners cancel; 50 uA in all.
Xtop1 vdd top1 vss sky130_fd_pr__res_high_po w=1.41 l=6.6  ; 1.8 kohm unit
Xtop2 top1 top2 vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xtop3 top2 top3 vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xtop4 top3 top4 vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xtop5 top4 top5 vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xtop6 top5 top6 vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xtop7 top6 vcm vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xbottom1 vcm bottom1 vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xbottom2 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xbottom3 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xbottom4 bottom3 bottom4 vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xbottom5 bottom4 bottom5 vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xbottom6 bottom5 bottom6 vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xbottom7 bottom6 bottom7 vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xbottom8 bottom7 bottom8 vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xbottom9 bottom8 bottom9 vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xbottom10 bottom9 bottom10 vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xbottom11 bottom10 bottom11 vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xbottom12 bottom11 bottom12 vss sky130_fd_pr__res_high_po w=1.41 l=6.6
Xbottom13 bottom12 vss vss sky130_fd_pr__res_high_po w=1.41 l=6.6

* VCM BYPASS
Xbypass1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40  ; 3.2 pF, 4 kohm source
Xbypass2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends termination
