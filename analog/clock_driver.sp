.subckt clock_driver d_p d_n e_p e_n ck0 ck90 ck180 ck270 vdd vss
* Outputs ck0, ck90, ck180 and ck270 each run about 150 um to their slicer
* and deserialiser; ck0 also reaches the divider.

* PREAMP BIAS
* No bias leg reaches this cell, so the tails mirror a resistor reference.
xreference vdd reference vss sky130_fd_pr__res_high_po_0p35 l=12 ; about 100 uA
xn_reference reference reference vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PREAMPS
* A linear gain stage ahead of the inverters keeps their delay from following
* the interpolator's code-dependent amplitude and slope.
xtail_d source_d reference vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 ; 0.8 mA
xpair_d_p amp_d_n d_p source_d vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_d_n amp_d_p d_n source_d vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_d_p vdd amp_d_p vss sky130_fd_pr__res_high_po_2p85 l=6.83 ; 900 ohm
xload_d_n vdd amp_d_n vss sky130_fd_pr__res_high_po_2p85 l=6.83
xtail_e source_e reference vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xpair_e_p amp_e_n e_p source_e vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_e_n amp_e_p e_n source_e vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_e_p vdd amp_e_p vss sky130_fd_pr__res_high_po_2p85 l=6.83
xload_e_n vdd amp_e_n vss sky130_fd_pr__res_high_po_2p85 l=6.83

* TRIP REFERENCE
* A shorted copy of the first inverter sets the bias of all four inputs, so
* each input swings about its own trip point and the duty cycle stays at 50 %.
* Feedback around the first inverter would bias it at its mean output instead.
xn_trip trip trip vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_trip trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_trip trip vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* DATA CLOCK, CK0
xcouple_0 amp_d_p in0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF
xbias_0 in0 trip vss sky130_fd_pr__res_high_po_0p35 l=24.8 ; 24 kohm, 5 ns with the coupling cap
xn_in0 mid0 in0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_in0 mid0 in0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_gain0 sharp0 mid0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_gain0 sharp0 mid0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_pre0 pre0 sharp0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp_pre0 pre0 sharp0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_out0 ck0 pre0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 60 fF load
xp_out0 ck0 pre0 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* DATA CLOCK, CK180
xcouple_180 amp_d_n in180 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbias_180 in180 trip vss sky130_fd_pr__res_high_po_0p35 l=24.8
xn_in180 mid180 in180 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_in180 mid180 in180 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_gain180 sharp180 mid180 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_gain180 sharp180 mid180 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_pre180 pre180 sharp180 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp_pre180 pre180 sharp180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_out180 ck180 pre180 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_out180 ck180 pre180 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* DATA CROSS-COUPLE
* Weak back-to-back inverters between the two halves keep ck0 and ck180
* complementary when the two single-ended inputs differ in shape.
xn_tie0 sharp180 sharp0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xp_tie0 sharp180 sharp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xn_tie180 sharp0 sharp180 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xp_tie180 sharp0 sharp180 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* EDGE CLOCK, CK90
xcouple_90 amp_e_p in90 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbias_90 in90 trip vss sky130_fd_pr__res_high_po_0p35 l=24.8
xn_in90 mid90 in90 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_in90 mid90 in90 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_gain90 sharp90 mid90 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_gain90 sharp90 mid90 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_pre90 pre90 sharp90 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp_pre90 pre90 sharp90 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_out90 ck90 pre90 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_out90 ck90 pre90 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* EDGE CLOCK, CK270
xcouple_270 amp_e_n in270 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbias_270 in270 trip vss sky130_fd_pr__res_high_po_0p35 l=24.8
xn_in270 mid270 in270 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_in270 mid270 in270 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_gain270 sharp270 mid270 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_gain270 sharp270 mid270 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_pre270 pre270 sharp270 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp_pre270 pre270 sharp270 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_out270 ck270 pre270 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_out270 ck270 pre270 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* EDGE CROSS-COUPLE
xn_tie90 sharp270 sharp90 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xp_tie90 sharp270 sharp90 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xn_tie270 sharp90 sharp270 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xp_tie270 sharp90 sharp270 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
.ends clock_driver
