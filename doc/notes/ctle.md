# CTLE design notes

## Design

The CTLE has two identical-topology stages. Each stage sums two NMOS pairs in one pair of res_high_po loads (345 ohm at tt):
- a direct pair (nfet_01v8_lvt, 30/0.15) with a degeneration resistor between its sources and a 0.5 mA tail a side, which sets the DC gain and keeps long runs linear;
- a boost pair (nfet_01v8_lvt, 40/0.15) whose gates are driven through 200 fF of cap_mim_m3_1 and returned to vcm through 1.28 kohm, with its own degeneration and a 1 mA tail a side.

The boost path is a high-pass with its corner near 0.5 GHz, so its share of the output rises towards Nyquist. Stage 2 carries a little more degeneration in both pairs than stage 1, which sets the eye amplitude at the CTLE output near 220 mVppd at tt. Stage 1 has to stay linear at the pads' full swing, and at 400 mVppd its degeneration and 0.5 mA tails leave it about 0.6 dB short of the 1 dB point.

The tails mirror a diode that takes the 20 uA bias leg plus about 37 uA from a res_high_po resistor to vdd. The resistor's share follows 1/R, so the drop across the loads stays near 0.5 V when the poly moves. With a constant tail current the drop would move with the load resistor by about +-20 %, and no single drop then keeps the output common mode within 1.1 to 1.45 V at both ss_hot and ff_cold.

When cal_en is high, the series transmission gates open and small switches tie both first-stage gates to vcm. The boost gates are already returned to vcm, so the whole chain then sees zero differential input. The series gates are pfet_01v8_lvt (50/0.35) with a small nfet_01v8_lvt beside each, because at vcm the lvt NMOS has under 0.2 V of overdrive and is nearly off.

out_p and out_n run about 20 um to the VGA. The input presents about 0.30 pF a side at 800 MHz (tt, single-ended AC drive), mostly the coupling capacitor and the pass-gate junctions.

## Figures

All runs are schematic, with junction areas, 25 fF of VGA input and a 2 fF route a side. The AC, compression and isolation figures are from benches/ctle_ac.sp, which drives the pads from a 100 ohm floating source into a 100 ohm termination stand-in with 200 fF a side. The eye figures come from PRBS7 (two periods, the second judged) at 800 mVppd open-circuit, 80 ps edges, through benches/channel.sp at 1 ns flight, analog/termination.sp and analog/rx_pad.sp with 100 fF of pad metal a side, noiseless.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (mA) | 5.70 | 4.84 | 6.68 |
| output common mode (V) | 1.312 | 1.209 | 1.411 |
| gain at DC (dB) | -2.2 | -2.9 | -3.1 |
| gain at 800 MHz (dB) | 9.3 | 9.3 | 7.4 |
| peaking at 800 MHz over DC, stage 1 / stage 2 (dB) | 5.3 / 6.3 | 5.4 / 6.9 | 5.0 / 5.5 |
| -3 dB bandwidth above the peak (GHz) | 3.76 | 2.95 | 5.16 |
| output pole, from the differential output impedance (GHz) | 4.74 | 3.70 | 6.37 |
| pass-gate pole, pad to first-stage gates (GHz) | 5.1 | 4.3 | 7.6 |
| stage 1 at 400 mVppd, DC (dB) | -0.37 | -0.36 | -0.33 |
| stage 1 at 400 mVppd, 100 MHz (dB) | -0.27 | -0.23 | -0.27 |
| stage 1 1 dB point, DC (mVppd) | 598 | 628 | 608 |
| stage 1 1 dB point, 100 MHz (mVppd, scratch amplitude sweep) | about 700 | about 800 | about 670 |
| isolation with cal_en high (dB below the peak gain) | 61.9 | 62.8 | 60.9 |
| eye height at the CTLE output (mV) | 187 | 203 | 138 |
| eye amplitude at the CTLE output (mVppd) | 226 | 259 | 165 |
| eye height at the pads (mV) | -10 | -12 | -9 |

We also ran benches/ctle_ac.sp at each corner's process and supply with the temperature moved to the other ends of the range (-40, 27 and 150 C, schematic). Over those nine points the output common mode stays within 1.21 to 1.41 V, the output pole at or above 3.7 GHz and stage 1 within 0.43 dB of linear at 400 mVppd (ss at -40 C is the worst). The gain at 800 MHz spans 5.2 dB (ff, 150 C) to 11.4 dB (ss, -40 C), which the VGA has to take up.

The single-bit pulse through the same channel and a 2 x 50 ohm stand-in has its 1 UI post-cursor at -7.9 % of the main cursor at tt, -6.7 % at ss_hot and -4.4 % at ff_cold (pads at 47 %).

A run of benches/ctle_ac.sp takes about 7 s of CPU, and a PRBS7 eye run (254 bits, 165 ns) 80 to 100 s.

## Offset

With the kit's mismatch switched on (tt, 12 seeds, cal_en high, schematic), the differential output offset is 10.2 mV rms and 16.5 mV at worst, or about 13 mV rms referred to the pads. Scaling one device group at a time shows that the two boost pairs give about 8 mV rms of it, the direct pairs about 4 mV and the loads and tails the rest. Behind a VGA at +5 dB this is about 18 mV rms at the slicer, so the CTLE alone takes most of the trim range of +-60 mV at 4 sigma. The offset calibration trims it together with the slicers, but the margin is small.

The high-pass capacitor sets the peaking: with it a thousand times smaller (0.3 x 0.3 um), the peaking at 800 MHz over DC falls from 11.6 dB to -0.8 dB at tt.

## Design failures

- **Constant tails could not hold the output common mode.** With the tails mirrored from the 20 uA leg alone, the load drop followed the poly. A drop small enough for ss_hot (1.71 V, loads 20 % high) left ff_cold above 1.45 V. We added a res_high_po resistor from vdd into the bias diode, which makes about two thirds of the tail current follow 1/R. The common mode now spans 1.21 to 1.41 V over the three corners.
- **pfet_01v8_lvt refused at 0.15 um.** The kit has no pfet_01v8_lvt bin at l = 0.15 um and ngspice stopped on the model selection. The pass and tie PMOS use l = 0.35 um.
- **The lvt NMOS pass gate was off at vcm.** A 10 um nfet_01v8_lvt measured 15.8 kohm between nodes at 1.17 V with its gate at vdd, because body effect leaves it almost no overdrive. A 10 um pfet_01v8_lvt measured 740 ohm. The PMOS now carries the signal at 50 um (about 150 ohm), and the NMOS is kept small.
- **The pulse criterion tuned the boost corner too high.** Tuning the single-bit pulse for a flat tail after 1 UI put the boost corner near 0.8 GHz. The PRBS7 eye then opened only 58 % of its amplitude at ff_cold, because the peaking fell from 9.8 dB at ss_hot to 7.6 dB at ff_cold as the RC corner moved with the poly and MIM corners. Lowering the corner to about 0.5 GHz (return resistor from 0.81 to 1.28 kohm) brought the eyes to 78 to 84 % of their amplitude at every corner, although the pulse then shows a small undershoot at 1 and 2 UI.
- **A source capacitor removed the boost offset but spread the equaliser.** Driving the boost pairs directly and replacing their degeneration with a series R and MIM capacitor between the sources cut the offset referred to the pads from about 13 to 7 mV rms. Its corner then follows the boost pair's gm, and the eye at the CTLE output opened 82 % of its amplitude at ff_cold but only 69 % at ss_hot. A blocking capacitor of 2.7 pF in series with the gate-driven boost degeneration removed the mid-band boost below about 200 MHz and closed the ff_cold eye to 15 mV. Wider boost pairs (60/0.2) gained only 12 % of offset and dropped the ss_hot bandwidth to 2.1 GHz. We kept the gate-driven boost pairs.
- **Transient runs stopped at PWL corners.** A PRBS7 run with a 2 ps step stopped with "timestep too small" at a pattern corner (19.5 ns, then 20.75 ns and 27 ns as the options changed). Every corner of the pattern lay on the 2 ps grid. A step of 1.7 ps, off that grid, ran every corner through.
