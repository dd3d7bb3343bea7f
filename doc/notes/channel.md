# Channel, bench sources, pad and termination

## Design

The channel is 16 coupled pi sections of 20 ps each over an ideal shield (adjacent shunt halves merged), followed by two lossless 50 ohm T lines (rel = 10) that carry the flight time. The ladder holds the loss and its dispersion, and the T lines hold a pure delay, so a 1 ns and a 71 ns flight give the same pulse 70 ns apart. Every series R-L branch has a shunt R-C dual, which keeps the pair at 100 ohm differential at every frequency. The loss follows 75 % sqrt(f) and 25 % f at 800 MHz, fitted with seven R-L corners from 10 MHz to 20 GHz.

The bench transmitter is a floating PWL source behind 2 x 50 ohm with 200 fF a side. Its pattern is written by `write_prbs7_pwl` (benches/prbs7_pwl.py) as one `Vpattern pattern_p pattern_n pwl(...)` line in `bench_tx.pwl` in the run folder, which `bench_tx` includes. Each edge is a raised cosine sampled in eight straight segments, widened so that the sampled edge is 80 ps from 20 % to 80 %. The source reads zero until its first edge.

The pad cell holds the kit's ESD diodes (pw2nd_05v5_esd to vss, pd2nw_05v5_esd to vdd). The termination has four 200 ohm res_high_po units per side and a 13 : 7 divider of identical units for vcm, bypassed by 6.4 pF of MIM.

| Figure | Value | Run |
|---|---|---|
| insertion loss at DC | 0.30 dB | channel.sp, flight 1 ns, ngspice DC, 100 ohm matched |
| insertion loss at 400 MHz | 10.50 dB | same, ngspice AC |
| insertion loss at 800 MHz | 16.00 dB | same |
| insertion loss at 1.6 GHz | 25.17 dB | same |
| insertion loss at 2 GHz | 29.4 dB | same |
| differential input impedance at 800 MHz | 101.0 - j1.5 ohm | same, far end matched |
| channel return loss | 30.6 dB at 10 MHz, 41.1 dB at 800 MHz, 35.8 dB at 1.6 GHz | same |
| pulse against inverse FFT of S21 | peak error 0.00 %, RMS error 0.001 % of the peak | tests/test_channel.py |
| 200 ns transient, 71 ns flight, PRBS7 | 8.3 s CPU | bench_tx into channel.sp and 2 x 50 ohm, step limit 10 ps |
| ESD capacitance a side at vcm | 100.1 fF tt, 116.7 fF ss_hot, 83.6 fF ff_cold | rx_pad.sp, schematic, ngspice AC |
| differential termination | 100.1 ohm tt, 119.9 ohm ss_hot, 84.4 ohm ff_cold | termination.sp, schematic |
| vcm | 1.170 V tt, 1.112 V ss_hot, 1.229 V ff_cold (0.650 of vdd) | termination.sp, schematic |
| mean pad differential, first PRBS7 period | 1.13 mV (the pattern's own imbalance is 1/127) | bench_tx, channel.sp at 1 ns, rx_pad and termination, tt, schematic |

The channel contains only ideal bench elements, so its figures are the same at every corner.

The 200 fF a side at the pad is about 100 fF of ESD diodes and 85 fF of pad metal, with the 15 fF route to the termination. The level above places the pad metal and route together as Cw_pad_p and Cw_pad_n of 100 fF each.

## Design failures

- **Dielectric branches swamped a short ladder.** Our first ladder put the skin effect in series R-L branches and the dielectric loss in shunt R-C branches, as in a physical cable. With only 0.32 ns in the ladder, the 3 dB of dielectric loss at 800 MHz needs a loss tangent near 0.4, and the fitted R-C branches added about 1 pF a section against 0.4 pF of line capacitance, which would pull the impedance toward 27 ohm a side at low frequency. We made each shunt R-C branch the dual of a series R-L branch (C = L / Z0^2, R = Z0^2 / R), so the ladder is distortionless and stays at 50 ohm a side. The skin and dielectric shapes now live in one fitted R-L network, mirrored in the shunt.
- **L sections reflected.** With a series element then a shunt element in each section, our ABCD calculation of the ladder gave a return loss of 23 dB at 800 MHz and 17 dB at 2 GHz. Splitting the shunt half to each end (pi sections) raised it to 41 dB and 33 dB in ngspice.
- **No PWL file source in ngspice 45.** `pwl file=` is refused ("parameter value out of range or the wrong type"). The XSPICE filesource reads no SI suffixes and makes ngspice set trtol to 1 for the whole deck. We write the pattern as a SPICE source line that bench_tx includes from the run folder instead.
- **m ignored on the kit's fixed-width resistor wrappers.** `sky130_fd_pr__res_high_po_5p73 l=2.3 m=4` gave 203 ohm (one unit) in a deck where no other res_high_po instance carried m, and 50.8 ohm once one did. So the same cell can change value with its neighbours in a deck. The termination therefore writes out every unit against the base model `sky130_fd_pr__res_high_po` with w given. m on cap_mim_m3_1 was applied correctly.
- **A clock-only deck lost its transmitter include.** bench_tx includes bench_tx.pwl at parse time, so a deck that included bench_sources.sp for bench_clock alone stopped with "Could not find include file bench_tx.pwl". ngspice looks for a relative include in the working folder first and then beside the including file. We placed an idle bench_tx.pwl (a zero source) in benches/, and a bench's own pattern in its run folder still takes precedence.
- **The plain p-diode lifted vcm.** With sky130_fd_pr__diode_pd2nw_05v5 from each pad to vdd, vcm sat at 0.717 of vdd instead of 0.650 at tt, and a transient through the channel aborted. In a small deck the diode reported 1 pA while its resistor fed it 4 uA, so its terminal currents did not add up. The lvt and hvt forms did the same. The kit's _esd diodes, which carry their own series resistor, give 0.650 of vdd at every corner, so rx_pad uses them on both sides.
