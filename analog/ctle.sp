.subckt ctle in_p in_n vcm cal_en out_p out_n nbias vdd vss
* out_p and out_n run about 20 um to the VGA

* INPUT ISOLATION
* Each pass PMOS is drawn as two units of 2 x 12.5 um, interleaved with the other
* side's so that both share a centroid, and each pass NMOS as 2 x 2.5 um.
xcal_inv_p cal_off cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives four small gates
xcal_inv_n cal_off cal_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The lvt PMOS carries the signal, since at vcm the lvt NMOS has under 0.2 V of
* overdrive. At 50 um it stays near 150 ohm, so its pole with the gate load stays above
* 4 GHz here and above 2.9 GHz with the drawn wiring.
xpass_pmos_p in_p cal_en gate_p vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.6 ps=100.6
xpass_nmos_p in_p cal_off gate_p vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; small, since it is nearly off at vcm
xpass_pmos_n in_n cal_en gate_n vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.6 ps=100.6
xpass_nmos_n in_n cal_off gate_n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; small, since it is nearly off at vcm
xtie_pmos_p gate_p cal_off vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds DC only
xtie_nmos_p gate_p cal_en vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds DC only
xtie_pmos_n gate_n cal_off vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds DC only
xtie_nmos_n gate_n cal_en vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds DC only

* BIAS
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; tails are 8.3x and 16.7x this
* The resistor adds about 37 uA that follows 1/R to the 20 uA leg, so the drop
* across the loads holds and the output common mode stays in the VGA's range at
* both poly corners.
xref vdd nbias vss sky130_fd_pr__res_high_po_0p35 l=26

* STAGE 1
* The layout draws each pair device as two units mirrored about the row's centre,
* so that both sides of a pair share a centroid (direct 2 x 7.5 um a unit, boost
* 2 x 10 um), and each tail in units of 2 x 12.5 um (two for a direct tail, four for
* a boost tail) mirrored about the bias diode. Stage 2 is drawn the same way.
xload1_p vdd mid_p vss sky130_fd_pr__res_high_po_5p73 l=4.8 ; 345 ohm, 0.49 V drop at 1.4 mA
xload1_n vdd mid_n vss sky130_fd_pr__res_high_po_5p73 l=4.8

xdirect1_p mid_n gate_p direct1_p vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; wide lvt for tail headroom at vcm
xdirect1_n mid_p gate_n direct1_n vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdegen1 direct1_p direct1_n vss sky130_fd_pr__res_high_po_5p73 l=4 ; sets the DC gain and keeps long runs linear
xtail1_p direct1_p nbias vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6 ; 0.5 mA
xtail1_n direct1_n nbias vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6

xcouple1_p gate_p boost1_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, four times the boost gate
xcouple1_n gate_n boost1_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xreturn1_p boost1_p vcm vss sky130_fd_pr__res_high_po_0p69 l=2.2 ; 1.56 kohm, corner near 0.5 GHz, so poly and MIM low keep 10 dB of boost
xreturn1_n boost1_n vcm vss sky130_fd_pr__res_high_po_0p69 l=2.2
xboost1_p mid_n boost1_p boost_source1_p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xboost1_n mid_p boost1_n boost_source1_n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xboost_degen1 boost_source1_p boost_source1_n vss sky130_fd_pr__res_high_po_5p73 l=1 ; sets the peaking against the direct pair
xboost_tail1_p boost_source1_p nbias vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6 ; 1 mA
xboost_tail1_n boost_source1_n nbias vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6

* STAGE 2
xload2_p vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=4.8
xload2_n vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=4.8

xdirect2_p out_n mid_p direct2_p vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdirect2_n out_p mid_n direct2_n vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdegen2 direct2_p direct2_n vss sky130_fd_pr__res_high_po_5p73 l=4.5
xtail2_p direct2_p nbias vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xtail2_n direct2_n nbias vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6

xcouple2_p mid_p boost2_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcouple2_n mid_n boost2_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xreturn2_p boost2_p vcm vss sky130_fd_pr__res_high_po_0p69 l=2.2 ; same corner as stage 1
xreturn2_n boost2_n vcm vss sky130_fd_pr__res_high_po_0p69 l=2.2
xboost2_p out_n boost2_p boost_source2_p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xboost2_n out_p boost2_n boost_source2_n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xboost_degen2 boost_source2_p boost_source2_n vss sky130_fd_pr__res_high_po_5p73 l=1.9
xboost_tail2_p boost_source2_p nbias vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xboost_tail2_n boost_source2_n nbias vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6

.ends ctle
