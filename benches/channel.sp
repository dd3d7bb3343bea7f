* 15 m shielded twisted pair, coupled RLGC ladder and lossless flight line

* LADDER
* Each of the 16 sections is 20 ps long, so the ladder adds only 0.32 ns and
* the T lines carry the flight time. In so short a ladder a physical split of
* the loss (skin effect in series, dielectric in shunt) would swamp the
* section's L and C and pull the impedance far from 100 ohm. Every shunt R-C
* branch is therefore the dual of a series R-L branch (C = L / Z0^2,
* R = Z0^2 / R), so the ladder stays a real 50 ohm a side at every frequency.
* The R-L corners run from 10 MHz to 20 GHz and fit a loss of 75 % sqrt(f) and
* 25 % f at 800 MHz. The shunts at both ends are halved (pi sections).

* SERIES
.subckt channel_series a_p a_n b_p b_n

* conductor resistance, 0.3 dB at DC
Rdc_p a_p s0_p 0.2196
Rdc_n a_n s0_n 0.2196

* series loss, R-L
R1_p s0_p s1_p 0.8271
L1_p s0_p s1_p 13.16n
R2_p s1_p s2_p 1.082
L2_p s1_p s2_p 1.963n
R3_p s2_p s3_p 1.240
L3_p s2_p s3_p 0.7594n
R4_p s3_p s4_p 3.191
L4_p s3_p s4_p 0.6598n
R5_p s4_p s5_p 5.942
L5_p s4_p s5_p 0.4148n
R6_p s5_p s6_p 13.83
L6_p s5_p s6_p 0.3259n
R7_p s6_p s7_p 53.81
L7_p s6_p s7_p 0.4282n

R1_n s0_n s1_n 0.8271
L1_n s0_n s1_n 13.16n
R2_n s1_n s2_n 1.082
L2_n s1_n s2_n 1.963n
R3_n s2_n s3_n 1.240
L3_n s2_n s3_n 0.7594n
R4_n s3_n s4_n 3.191
L4_n s3_n s4_n 0.6598n
R5_n s4_n s5_n 5.942
L5_n s4_n s5_n 0.4148n
R6_n s5_n s6_n 13.83
L6_n s5_n s6_n 0.3259n
R7_n s6_n s7_n 53.81
L7_n s6_n s7_n 0.4282n

* coupled pair, 1 nH odd mode
Lself_p s7_p b_p 1.25n
Lself_n s7_n b_n 1.25n
Kpair Lself_p Lself_n 0.2
.ends channel_series

* SHUNT
.subckt channel_shunt a_p a_n shield params: part=1

* capacitance, 0.4 pF odd mode for a whole section
Cg_p a_p shield {part*0.2p}
Cg_n a_n shield {part*0.2p}
Cm a_p a_n {part*0.1p}

* shunt loss, R-C
Rd1_p a_p d1_p {3022/part}
Cd1_p d1_p shield {part*5.266p}
Rd2_p a_p d2_p {2310/part}
Cd2_p d2_p shield {part*0.7852p}
Rd3_p a_p d3_p {2016/part}
Cd3_p d3_p shield {part*0.3038p}
Rd4_p a_p d4_p {783.5/part}
Cd4_p d4_p shield {part*0.264p}
Rd5_p a_p d5_p {420.8/part}
Cd5_p d5_p shield {part*165.9f}
Rd6_p a_p d6_p {180.8/part}
Cd6_p d6_p shield {part*130.4f}
Rd7_p a_p d7_p {46.46/part}
Cd7_p d7_p shield {part*171.3f}

Rd1_n a_n d1_n {3022/part}
Cd1_n d1_n shield {part*5.266p}
Rd2_n a_n d2_n {2310/part}
Cd2_n d2_n shield {part*0.7852p}
Rd3_n a_n d3_n {2016/part}
Cd3_n d3_n shield {part*0.3038p}
Rd4_n a_n d4_n {783.5/part}
Cd4_n d4_n shield {part*0.264p}
Rd5_n a_n d5_n {420.8/part}
Cd5_n d5_n shield {part*165.9f}
Rd6_n a_n d6_n {180.8/part}
Cd6_n d6_n shield {part*130.4f}
Rd7_n a_n d7_n {46.46/part}
Cd7_n d7_n shield {part*171.3f}
.ends channel_shunt

* CHANNEL
* flight is the delay of the lossless lines alone; the ladder adds about 0.32 ns
* at high frequency and more below 100 MHz.
.subckt channel in_p in_n out_p out_n shield params: flight=1n
Xshunt0 in_p in_n shield channel_shunt part=0.5
Xseries1 in_p in_n n1_p n1_n channel_series
Xshunt1 n1_p n1_n shield channel_shunt part=1
Xseries2 n1_p n1_n n2_p n2_n channel_series
Xshunt2 n2_p n2_n shield channel_shunt part=1
Xseries3 n2_p n2_n n3_p n3_n channel_series
Xshunt3 n3_p n3_n shield channel_shunt part=1
Xseries4 n3_p n3_n n4_p n4_n channel_series
Xshunt4 n4_p n4_n shield channel_shunt part=1
Xseries5 n4_p n4_n n5_p n5_n channel_series
Xshunt5 n5_p n5_n shield channel_shunt part=1
Xseries6 n5_p n5_n n6_p n6_n channel_series
Xshunt6 n6_p n6_n shield channel_shunt part=1
Xseries7 n6_p n6_n n7_p n7_n channel_series
Xshunt7 n7_p n7_n shield channel_shunt part=1
Xseries8 n7_p n7_n n8_p n8_n channel_series
Xshunt8 n8_p n8_n shield channel_shunt part=1
Xseries9 n8_p n8_n n9_p n9_n channel_series
Xshunt9 n9_p n9_n shield channel_shunt part=1
Xseries10 n9_p n9_n n10_p n10_n channel_series
Xshunt10 n10_p n10_n shield channel_shunt part=1
Xseries11 n10_p n10_n n11_p n11_n channel_series
Xshunt11 n11_p n11_n shield channel_shunt part=1
Xseries12 n11_p n11_n n12_p n12_n channel_series
Xshunt12 n12_p n12_n shield channel_shunt part=1
Xseries13 n12_p n12_n n13_p n13_n channel_series
Xshunt13 n13_p n13_n shield channel_shunt part=1
Xseries14 n13_p n13_n n14_p n14_n channel_series
Xshunt14 n14_p n14_n shield channel_shunt part=1
Xseries15 n14_p n14_n n15_p n15_n channel_series
Xshunt15 n15_p n15_n shield channel_shunt part=1
Xseries16 n15_p n15_n n16_p n16_n channel_series
Xshunt16 n16_p n16_n shield channel_shunt part=0.5

* flight time
Tflight_p n16_p shield out_p shield z0=50 td={flight} rel=10
Tflight_n n16_n shield out_n shield z0=50 td={flight} rel=10
.ends channel
