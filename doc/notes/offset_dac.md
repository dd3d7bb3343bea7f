# Offset DAC notes

## Design

The offset DAC sits on the CTLE's second-stage outputs (ctle_p, ctle_n), ahead of the VGA, so the chain's offset is cancelled before the variable gain and the slicer trims take only their own slicers' offsets. It is a sign-magnitude current DAC of five binary-weighted NMOS sinks. Each bit's current is steered to ctle_n (dac5 = 0), to ctle_p (dac5 = 1) or, with the bit off, to vdd, so the sinks never stop and a code change does not disturb the mirror. A current drawn from ctle_n lowers that side, so dac5 = 0 adds the magnitude to v(ctle_p) - v(ctle_n). Signed codes run from -31 to +31, and the calibration searches them with cal_en set.

| Port | Direction | Function |
|---|---|---|
| ctle_p, ctle_n | inout | CTLE second-stage outputs, about 20 um away |
| dac5 | input | sign, 1 subtracts the magnitude from v(ctle_p) - v(ctle_n) |
| dac4..dac0 | input | magnitude, binary weighted |
| nbias | input | the CTLE's own bias node (nb_ctle in rx_front) |
| vdd, vss | supply | |

The sinks mirror the CTLE's bias diode, whose current is the 20 uA leg plus about 37 uA that follows 1/R of the poly. The step is that current into the CTLE's poly loads, so it moves less with the resistor corner than a fixed current would. The remaining spread comes from process and supply (a step of 1.28 mV at ff, 1.71 V and 150 C against 1.78 mV at ss, 1.71 V and -40 C).

| Device | Size | Reason |
|---|---|---|
| unit sink, bit k | nfet_01v8 4.8/6, m = mult = 2^k | about 1.96 mV a step at tt, so 31 codes hold 4 sigma of the chain's offset with the VGA's own; long for matching and for a step that falls slightly with temperature |
| steering and dump switches | nfet_01v8 0.42/0.15 (bits 0 to 2), 0.84 (bit 3), 1.68 (bit 4) | carry the bit current with little drop |
| decode | two NOR gates and an inverter a bit, one sign inverter, minimum size | static |

The unit length sets how the step moves with temperature at a fixed code. From -40 to 150 C (ff, 1.89 V, nominal devices) the step rises by 14 % with 1.35/1.5 units, by 2 % at l = 3 um, and falls by 5 % at l = 6 um and by 8 % at l = 10 um (scratch runs of the same chain at code +31, nominal devices, with the unit's length and width changed together). Over the same move the chain's own offset falls, by a least-squares factor of 0.83 over the 12 seeds, so a falling step keeps a code found cold closer to the hot offset. We took l = 6 um, which leaves the largest step under 2 mV at ss and -40 C. Longer units gain little more and widen the spread between corners.

The kit scales a FET's mismatch by its `mult` parameter and never sees the instance multiplier `m`. Each bit therefore carries its unit count twice, as m and as mult, so that bit 4 gets the spread of sixteen units and not of one.

The unit gates add about 4 pF to nb_ctle (31 units of 23 um2), next to about 1.7 pF of CTLE tail gates, which only slows the bias node.

## Figures

All figures are schematic. The decks use the bias cell with 50 uA behind 1 Mohm at iref, the pads, the termination, the CTLE with cal_en high, the DAC and the VGA as the CTLE's load (vctrl at 0.9 V), with the wire loads of rx_front. The fourth column is ff at 1.71 V and 150 C, with the ff corner's low resistors and capacitors.

| Figure | tt | ss_hot | ff_cold | ff, 1.71 V, 150 C |
|---|---|---|---|---|
| mean step (mV) | 1.570 | 1.679 | 1.457 | 1.280 |
| smallest / largest step (mV) | 1.556 / 1.577 | 1.657 / 1.700 | 1.446 / 1.462 | 1.265 / 1.285 |
| largest DNL (LSB) | 0.008 | 0.013 | 0.008 | 0.011 |
| range (mV) | +-48.7 | +-52.0 | +-45.2 | +-39.7 |
| CTLE output common mode, code 0 / +-31 (V) | 1.313 / 1.284 | 1.208 / 1.178 | 1.412 / 1.382 | 1.269 / 1.244 |
| gain at 800 MHz, pads to CTLE output, code 0 / +31 / no DAC (dB) | 9.035 / 9.023 / 9.043 | 8.888 / 8.861 / 8.901 | 7.249 / 7.238 / 7.253 | 4.334 / 4.304 / 4.339 |
| -3 dB bandwidth above the peak, code 0 / no DAC (GHz) | 3.00 / 3.01 | 2.36 / 2.37 | 4.08 / 4.11 | 3.59 / 3.61 |

The step, DNL, range and common mode come from `benches/offset_dac_dc.sp`, which takes an operating point at each of the 63 codes. The transfer is monotonic at every corner. The common mode falls by at most 30 mV at full scale, because the bit currents leave one load and return to vdd, and its lowest value (1.178 V at ss_hot, 1.166 V over the 12 seeds below) stays inside the VGA's 1.1 to 1.45 V. The gains come from `benches/chain_offset.sp` with nominal devices, which drives the pads from a floating 100 ohm source as the CTLE block bench does and compares the chain with a copy that has no DAC. At code 0 the DAC costs at most 0.013 dB at 800 MHz and 0.02 GHz of bandwidth. At full scale the steered units' sink nodes hang behind the switches, and the cost grows to at most 0.04 dB (ss_hot).

A code change settles within half a step in 0.87 ns and within a tenth of a step in 1.6 ns at ss_hot (0.69 and 1.3 ns at tt), from a scratch transient of the same chain with each bit driven through 1 kohm with 50 ps edges, over the changes 0 to +31, +31 to -31, -31 to +15, +15 to +16 and +16 to 0. Every change overshoots for a few hundred picoseconds first. The carry from +15 to +16 swings by about 20 mV at ss_hot before it settles. One period of the 100 MHz word clock is far longer.

## Offset with mismatch

The kit draws mismatch when its combined library is read with MC_MM_SWITCH=1, and ngspice seeds the draw from `.option seed`. The bench script's offset modes write these headers themselves from the corner's, as `signoff sim --samples` writes them, so seed N draws what signoff's sample N draws on the same netlist. The kit scales a FET's spread by the `mult` parameter, and the VGA's multiplied devices now carry it beside `m`. With nominal devices the change moves nothing: scratch runs of `benches/vga_ac.sp` and `benches/chain_offset.sp` at tt with the cells before and after it gave logs that differ only in their memory figures (11.549 dB at vctrl 0.9 V and 2.818 GHz at 1.6 V; 8.460 dB from the pads to the CTLE output at 800 MHz).

### Chain offset at the slicer input

`make offset-run` first runs `benches/chain_offset.sp` for 12 seeds at four points (the `offset_chain` mode, records in `runs/offset_run/chain_*.txt`). The chain runs from the pads, isolated with cal_en high, through the CTLE and the DAC at code 0 to the VGA's outputs, which carry the wire and input load of the four slicers. vctrl is held at the gain-loop bench's settled value of each point (744.4, 689.1, 873.8 and 961.7 mV). The offset that the DAC must cancel is the added differential at the CTLE output for which the slicer input crosses zero, interpolated between the measured codes. This refers the VGA's own offset to the DAC's point. A single gain would not, since the VGA compresses by 2 to 6 % at full scale (the gain over codes +-31 against +-1). Figures are schematic.

The table gives the records now in `runs/offset_run/chain_*.txt`, made through the `offset_chain` mode on commit 2359956 with the drawn CTLE's extraction and the widened DAC units (4.8/6). They agree with the figures that the earlier script gave on commit 06cad39 within its rounding. The first records, on the CTLE's schematic with 3.8/6 units (commit 9eb08a3 and after), follow in brackets.

| Figure, 12 seeds | tt | ss_hot | ff_cold | ff, 1.71 V, 150 C |
|---|---|---|---|---|
| CTLE output, rms / worst (mV) | 8.58 / 15.8 (9.97 / 18.1) | 8.05 / 15.5 (9.46 / 17.2) | 7.89 / 14.7 (9.39 / 17.1) | 6.07 / 11.9 (7.38 / 13.7) |
| slicer input, rms (mV) | 27.8 (32.3) | 22.3 (25.9) | 33.2 (40.0) | 24.2 (29.4) |
| offset cancelled by the DAC, rms / worst (mV) | 10.66 / 19.8 (12.69 / 23.3) | 10.61 / 19.3 (12.59 / 24.8) | 9.18 / 16.7 (11.27 / 18.7) | 7.09 / 13.5 (8.74 / 14.6) |
| 4 sigma of it (mV) | 42.6 (50.8) | 42.4 (50.4) | 36.7 (45.1) | 28.4 (35.0) |
| smallest DAC range of the 12 seeds (mV) | 62.0 (46.96) | 66.9 (50.73) | 57.1 (43.37) | 50.1 (38.34) |
| range less 4 sigma (mV) | +19.4 (-3.8) | +24.5 (+0.4) | +20.4 (-1.7) | +21.7 (+3.4) |
| largest step of the 12 seeds (mV) | 2.14 (1.70) | 2.31 (1.83) | 1.98 (1.58) | 1.69 (1.35) |

With the 3.8/6 units the DAC held 4 sigma of the CTLE's own offset at every point (39.9, 37.8, 37.5 and 29.5 mV), but not of the chain's once the VGA's own offset was counted: at tt it fell 3.8 mV short and at ff_cold 1.7 mV. The units are now 4.8/6, which widens every step by about 26 %, and the smallest range of the 12 seeds exceeds 4 sigma by 19 to 24 mV at all four points. The same widening on the CTLE's schematic, before the extraction came in (scratch runs of the chain deck at the four points, same seeds), gave ranges of 60.8, 65.8, 56.0 and 49.3 mV against 4 sigma of 50.8, 50.4, 45.1 and 35.0 mV, at least 10 mV to spare. The offsets on the extraction are lower because the kit draws mismatch per device in netlist order, so the drawn units of the CTLE's pairs take other draws than the schematic's single devices; the rms over 12 seeds is itself uncertain by about 20 %. Every seed lies inside the range. The earlier figures of this section (8.44 mV rms at tt at the CTLE output) could not be traced to a recorded run, and these replace them.

The VGA's share comes from its own devices. Scratch runs at tt with the same 12 seeds and `mult` raised to 10^6 on groups of VGA devices, which removes their spread and nothing else, gave these rms offsets at the DAC's point:

| VGA devices without spread | none | all | dump pair | steering pair | tail and replica | gain pair | loads | PMOS mirrors |
|---|---|---|---|---|---|---|---|---|
| offset cancelled by the DAC, rms (mV) | 12.69 | 9.98 | 10.24 | 12.74 | 12.68 | 11.91 | 13.37 | 12.57 |

The dump pair (xn_dump_p and xn_dump_n) carries most of it. The pair returns the dumped current to both loads, and a threshold difference splits that current unevenly, so the outputs differ by the load resistance times the difference. Four times its units (m = mult = 16) left every seed's figure within 0.4 mV, probably because the wider pair runs deeper in weak inversion, where the split follows the threshold more steeply. Longer dump devices at the same current density should cut it, at some cost in output capacitance; this was not tried.

### Each slicer against its trim

The slicers' own offsets come from the slicer bench's 12 samples (doc/notes/slicer.md for tt, ss_hot and ff_cold, `runs/crossed_slicer/ff_1v71_150.txt` for ff at 1.71 V and 150 C). The trim range is the smaller side of the narrowest sample, read at a running clock.

| Figure, 12 samples | tt | ss_hot | ff_cold | ff, 1.71 V, 150 C |
|---|---|---|---|---|
| offset, standard deviation (mV) | 8.9 | 8.2 | 9.1 | 8.71 |
| 4 sigma (mV) | 35.6 | 32.8 | 36.4 | 34.8 |
| smallest trim range (mV) | 75.6 | 46.5 | 100.8 | 96.7 |

4 sigma of each slicer's offset lies inside its trim at all four points, by at least 13.7 mV (ss_hot).

## Offset run

The records of this section (`runs/offset_run/ss_hot.txt`, `ff_cold.txt`, `ff_1v71_150.txt`) were made before the DAC's units were widened and before the drawn CTLE's extraction came into the slice, and they have not been run again. The wider step changes which codes the calibration finds and how much the DAC's current moves with temperature at a code, so their figures after the move are those of the earlier DAC. They also come from the earlier script (`benches/offset_run.py`, with its own argument parser), which the `offset_run` mode has replaced. The steps below are the script's. The mode differs in three ways: it makes its sample headers and the moved gain-loop search in its own run folder, its base parameters are the blocks bench's measurements without the gain-loop search, and each slicer's threshold is the steady-state one of the slicer bench (the sessions of `benches/slicers.py`, midway between the thresholds after a zero and after a one), read at code 0, at the trim codes and for the residual.

`make offset-run`, outside CI, runs the `offset_run` mode at ss_hot, ff_cold and ff at 1.71 V and 150 C after the chain records, and writes what each corner prints, with its command, commit and exit status, to `runs/offset_run/CORNER.txt`. Its base parameters come from the blocks bench's own run at the corner (`signoff sim ... blocks`, 864 CPU s at ss_hot and at ff_cold), and its sample headers from signoff's pad decks. Its decks place the slicers first, so a seed draws other devices there than in the chain records. Each seed goes through these steps, every ngspice run with one thread:

1. The chain deck holds the four slicers first, then the bias cell, the pads driven from a floating DC source behind 2 x 50 ohm and 200 fF a side, and rx_front with hold set and vctrl held at the model's settled value (686.7 mV at ss_hot, 864.1 mV at ff_cold, 947.8 mV at ff, 1.71 V and 150 C). The slicers sit on the VGA and run on four 800 MHz clocks in quadrature through 50 ohm with 60 ps edges. One DC sweep with cal_en set gives v(ctle) and v(slc) at every DAC code.
2. The slicer deck holds the same four slicers first, each from its own source behind 300 ohm about the chain's slicer-input common mode, on in-phase clocks. The kit draws mismatch in netlist order, so the slicers keep their devices in both decks (at tt, a slicer deck with and without the chain appended after the slicers gave the same four brackets after eight bisection steps, 0.6 mV wide). Each step is a fresh transient, and the decision is read at the latch nodes 500 ps after the second rising edge. The deck finds each slicer's threshold at code 0 over +-80 mV in 11 steps, and then at trim codes, 9 steps each, until two adjacent codes bracket what the slicer sees at the DAC code that the logic chose.
3. The model's parameter file is the blocks bench's with this seed's `chain_offset`, `dac_offset`, `slicer_offset` and `trim_offset`. The chain entries are the slicer-input differential of each code over the model's VGA gain at the held vctrl, so the model's slicers see the transistor values. The trim table holds one slicer's measured codes, linear between them, with the blocks bench's increments beyond them, where only the decision's sign counts. The file takes one trim table for the four slicers, and the slicers' steps differ by up to a third at one code (seed 1 at ss_hot: -7.87 mV at code -2 on d0, -10.70 mV on e0), so `hibex-model train` runs once for each slicer with its own table. The DAC search runs with every trim at code 0, but the trim searches before it shift the model's noise, so a run whose DAC code differs from d0's is repeated with the next noise seed (`--seed`) until it agrees. If the DAC code moves, the trims are measured again and the model rerun.
4. At the calibrated codes the chain deck takes an operating point at both temperatures, and the slicer deck bisects each slicer's threshold at its trim for the second decision (+-60 mV about the chain's v(slc), 11 steps) and the third (+-8 mV about the second, 7 steps). The residual is v(slc) less the threshold, the worse of the two decisions. After the move it is also taken at the gain loop's settled vctrl at the other temperature where the agc bench has one (728.0 mV at ss_hot and -40 C, 1049.8 mV at ff_cold and 150 C, doc/notes/gain_loop.md). ff at 1.71 V and -40 C has no agc run, so vctrl stays where calibration held it.
5. Seed 1 at ss_hot also reads its residual on the chain itself at 150 C: cal_en low, the pads bisected for each slicer's second decision with the slicers on the VGA. It agrees with the slicer deck's second decision within 0.5 mV (d0 -1.80 against -1.84, d1 -1.14 against -0.73, e0 +2.11 against +1.67, e1 -0.70 against -0.38 mV). An earlier run of the same seed with a bracket a third as wide read e1 at +0.20 mV on the chain, so the chained reading itself moves by about 1 mV with its search path.

The results below come from `runs/offset_run/` (schematic, all 12 seeds at each corner). Every calibration reached READY without cal_fail. The residual is the worse of the second and third decisions.

| Figure, 12 seeds, 48 slicers | ss_hot | ff_cold | ff, 1.71 V, 150 C |
|---|---|---|---|
| calibration and move (C) | 150 to -40 | -40 to 150 | 150 to -40 |
| DAC codes chosen | -9 to +13 | -6 to +12 | -6 to +10 |
| trim codes chosen | -6 to +6 | -3 to +3 | -3 to +3 |
| slicers' own offsets, mean / standard deviation (mV) | -3.9 / 11.7 | -4.1 / 11.9 | -4.0 / 11.4 |
| residual at calibration, worst / rms (mV) | 6.02 / 3.56 | 5.31 / 2.78 | 5.01 / 2.78 |
| the same at the second decision alone (mV) | 4.07 / 1.69 | 5.24 / 2.73 | 4.95 / 2.74 |
| after the move, vctrl held: worst / rms (mV), slicers over 12 mV | 27.6 / 10.9, 12 | 13.3 / 5.9, 1 | 18.8 / 8.2, 8 |
| after the move, vctrl at the gain loop's value there: worst / rms (mV), slicers over 12 mV | 15.8 / 8.5, 5 | 18.7 / 8.5, 8 | no agc run |
| change of the chain's v(slc) over the move, rms (mV), vctrl held / settled | 8.1 / 4.4 | 3.0 / 6.5 | 6.6 / none |
| change of each slicer's threshold at its trim over the move, rms (mV) | 6.3 | 3.3 | 3.2 |
| ngspice and model CPU a seed (s) | 116 to 170, 435 with the chained reading | 167 to 270 | 119 to 185 |
| the corner's run, CPU / wall (s) | 2127 / 2136 | 2429 / 2478 | 1889 / 1922 |

At the calibration temperature the residual stays within 6.1 mV, inside the 12 mV of DR-7, but its rms of 2.8 to 3.6 mV is above the 2 mV that the timing mask assumes. Half a trim step and the slicers' decision memory make it up. At ss_hot the second decision alone gives 1.7 mV rms, and the third, which alternates with it, moves the threshold by up to 4.4 mV. At the ff corners the third decision moves it by under 0.2 mV, and half of the 6.5 to 6.8 mV step sets the residual. The logic chose the farther of the two codes around the cancelling point for 5 of 48 slicers at ss_hot, 2 at ff_cold and 1 at ff, 1.71 V and 150 C, judged at the second decision, since the model's noise (2.1 mV rms at ss_hot) is close to a trim step.

After the move at fixed codes the residual reaches 13 to 28 mV and its rms 6 to 11 mV, so neither DR-7's 12 mV nor the timing mask holds. Both halves of the correction move. The chain's slicer-input differential at the calibrated DAC code changes by 3 to 8 mV rms, because the VGA's own offset, which the DAC cancels at one gain and temperature, changes with both. Each trimmed slicer's threshold moves by 3 to 6 mV rms, most at ss, where the trim step falls from 3 to 5 mV a code at 150 C to under 2 mV at -40 C (the crossed slicer run gives 1.8 mV a code at ss, 1.71 V and -40 C with typical passives). The earlier estimate of this note, 1.3 to 2.2 mV rms at the CTLE output after the move, counted neither.

The slicers' own offsets in these decks spread wider than in the slicer bench (11.4 to 11.9 mV against 8.2 to 9.1 mV standard deviation) and sit about 4 mV negative on average. 4 sigma of 11.7 mV is 46.8 mV, just over the narrowest ss_hot trim range of the slicer bench (46.5 mV). The common mode does not explain it (the chain's is 1.137 V at ss_hot, within 3 mV of the slicer bench's 2/3 of vdd), and the decks differ from the slicer bench mainly in holding four slicers. The difference has not been traced.

A seed costs 116 to 270 s of ngspice and model CPU, the chained reading 285 s more, and each blocks run about 864 s. All 36 seeds ran. The corner records come from each recipe's command run directly, on the model already built, two corners at once on separate processors.


## Lane with a mismatch seed

`make lane-mismatch`, outside CI, runs the lane at ss_hot and ff_cold with one mismatch seed each (the `lane_mismatch` mode, records in `runs/lane_mismatch/`, schematic with the CTLE extracted). Before training, the mode reads the seed's offsets on the lane's own netlist and seed with the clock running: v(slc) with cal_en set at every DAC code, and each slicer's thresholds after a zero and after a one as the slicer input ramps at 2 mV a clock period across +-48 mV. The model trains on these, the lane runs at the trained codes, and each slicer's thresholds are read again at its trained code, ramping at 1 mV a period across 10 mV either side of where the model's trim table puts them. The record needs 0 errors in at least 127 bits and every residual within 12 mV.

Seed 4 serves both corners. Scratch reads of seeds 1 to 4 at ss_hot on the lane's netlist (vctrl held at 689.1 mV, the model's test parameters with a linear trim of 50 mV at code +15) gave these codes on the model:

| Seed | v(slc), cal_en set (mV) | Slicer offsets d0, d1, e0, e1 (mV) | DAC, trims d0, d1, e0, e1 |
|---|---|---|---|
| 1 | -24.25 | -0.79, 9.42, -4.04, -20.02 | 6; -1, -4, 0, 5 |
| 2 | -1.33 | 11.92, 10.51, 2.42, 4.67 | -1; -2, -2, 1, 0 |
| 3 | -43.14 | 4.79, -8.57, -2.38, 8.60 | 8; 0, 3, 2, -2 |
| 4 | 6.69 | -9.94, 19.27, 22.80, -3.64 | -2; 4, -5, -6, 2 |

A seed's draws are the same at every corner on one netlist, and the offset run's records show each slicer's offset within about 2 mV between ss_hot and ff_cold, so ff_cold was not read separately. Each scratch read cost about 1,000 to 1,200 CPU s.

The records were made on commit c6e8f08 (`make -j2 lane-mismatch` with `HIBEX_SIMULATIONS=1`, the two corners side by side, one ngspice run each at a time):

| Figure | ss_hot, seed 4 | ff_cold, seed 4 |
|---|---|---|
| v(slc) with cal_en set, code 0, running clock (mV) | 6.67 | 7.80 |
| slicer offsets d0, d1, e0, e1 (mV) | -10.2, 19.4, 23.0, -2.7 | -9.3, 22.1, 23.1, -4.6 |
| trained codes: PI, DAC, trims d0, d1, e0, e1 | 58, -2, 2, -3, -4, 1 | 6, -2, 2, -2, -2, 1 |
| bit errors / bits compared | 0 / 136 | 0 / 136 |
| eye height at the instant and one PI step either side (mV) | 298.2, 289.6, 303.8 | 422.7, 415.0, 427.9 |
| model's eye heights (mV) | 319.7, 316.7, 310.7 | 412.1, 404.0, 412.7 |
| residual read at the trained codes | refused (e0's decisions overlap by 0.75 mV) | d0, d1, e0, e1: +3.08, -0.09, +0.27, -0.75 mV (worst 3.08) |
| CPU: search and block measurements, offsets read, lane run (s) | 1294, 1020, 648 | 1567, 2244, 667 |
| CPU of the run (s) | 3652 | 5345 |

The slicer offsets are minus the steady-state threshold, the mean of the thresholds after a zero and after a one. At ss_hot every code is non-zero and the lane makes no errors, but the residual read stopped the run: after a one, e0 decided zero at -2.53 mV and one at -3.28 mV, and e1's decisions overlap by 0.2 to 0.5 mV on both histories, so the read found no clean bracket. Taking each threshold from the same decisions in the run's folder by hand, midway between the last zero and the first one, gives residuals of -1.41, +1.69, +4.05 and +0.41 mV (d0, d1, e0, e1, with cal_en set) and -1.72, +1.38, +3.75 and +0.11 mV with the pads silent, inside 12 mV. These are not the bench's figures, and the row stays open until the read gives them.

At ff_cold the run met every row: 0 errors in 136 bits, and residuals within 3.08 mV with cal_en set and 3.03 mV with the pads silent, read within 0.87 mV. The read's operating point agrees with the lane's to 0.2 nV, so both drew the same mismatch. The slicers' memory there is at most 1.1 mV against up to 5.4 mV at ss_hot, which is where the decisions overlapped.

## Decks

Both decks are plain block decks: the caller supplies the models, the corner's temperature and `vdd`, and the cells, as for the other block decks. `benches/offset_dac_dc.sp` prints `chain_offset` in volts (code 0, nominal devices unless the header draws mismatch), one line `dac_offset` with 63 values in volts for signed codes -31 to +31 (the added v(ctle_p) - v(ctle_n) against code 0), and a summary of step, DNL, range and common mode. These are the model's `chain_offset` and `dac_offset` entries. It takes 18 s of CPU at tt, of which about 13 s are the 64 operating points. Every operating point of this chain ends in dynamic gmin stepping under the start-up file's `ngbehavior=hsa`, even a step of 1 mV away from a solved point (a sweep of the CTLE alone needs it at 21 of 21 points under hs and at 1 of 21 under a), so each costs about 280 iterations. The deck sets `noopiter` to skip the Newton start that always fails, which saves about a quarter.

`benches/chain_offset.sp` takes 6 to 12 s of CPU a sample and prints the chain's offset at the CTLE output and at the slicer input, the added differential at both and the common mode at the twelve codes, and the gains with and without the DAC. vctrl is held at 0.9 V unless the caller rewrites the `vvctrl` line, as the `offset_chain` mode does.

## Design failures

- **The first cut fell short on the real CTLE.** With 0.5/0.5 units the step was 1.17 mV and the range +-35.8 mV at tt, under 4 x 10.2 mV. The CTLE's output looks like about 285 ohm and not its 345 ohm load, because of the output pairs' drain conductance. The narrow unit's current also rose steeply with temperature (about 2.2 mV a step at ff, 1.71 V and 150 C over 12 seeds).
- **m alone gave the big bits a single unit's mismatch.** The kit divides a FET's mismatch by the square root of `mult`, which defaults to 1, and m does not reach it. With 0.5/0.5 units (about 13 mV of threshold spread from the kit's size factors) bit 4 drew the spread of one unit, and 9 of 12 seeds at tt went non-monotonic, with DNL up to 4.8 LSB. Each bit now sets mult to its unit count, and with the units grown to 3.8/6 the largest DNL at the carries is under 0.1 LSB.
- **A short unit's step rose with temperature.** At 1.35/1.5 the step rose 14 % from -40 to 150 C while the chain's offset fell, so a code set cold left 2.8 mV rms hot at ff and 4.0 mV rms at ss. The 6 um units turn the step's change into a fall of about 5 %.
- **The deck's sign bit never set.** `$code < 0` in the control block is read as a redirection, so every code came out positive. The deck uses `lt`. The `compose ... values` form also read a list of negative numbers as a subtraction, so the deck fills its vectors element by element.
- **The VGA's own offset overruns the range.** Once the VGA's devices draw their spread at their unit counts, the VGA adds about 7.8 mV rms at the DAC's point at tt (12.69 mV rms for the chain against 9.98 mV with the VGA's spread removed), so 4 sigma of the chain's offset exceeds the narrowest range by 3.8 mV at tt and 1.7 mV at ff_cold. The VGA's offset also changes with its gain and with temperature, which the offset run shows after the move. It comes mostly from the dump pair (see the what-ifs above). The DAC's units were widened from 3.8/6 to 4.8/6, which covers 4 sigma at the calibration point with at least 19 mV to spare, but not the change after the move, for which the VGA's dump pair is the more likely fix. That has not been tried.
- **One merged trim table misled the logic.** A first version of the offset run gave the model the mean of the slicers' measured codes as its one trim table. At seed 1 of ss_hot, d0 and e0 had both been measured at code -2, 2.8 mV apart, and the logic chose d0's code from the mean. Each slicer now has its own calibration run on the model.
- **The four calibration runs disagreed on the DAC code.** With the trim tables differing, the first pass's trim searches take different numbers of words, so the model's noise falls differently on the second pass's DAC search. At seed 2 of ss_hot the runs chose -8 and -7. A run that disagrees with d0's is now repeated with the next noise seed.
- **A 20 mV residual bracket was too narrow after the move.** At seed 2 of ss_hot the residual after the move to -40 C passed 20 mV, and the bisection ended at the edge of its bracket. The bracket is now +-60 mV.
- **The residual read refused a slicer whose decisions overlap.** The lane's residual read at ss_hot (seed 4) took a threshold only where every zero lies below every one, but at 1 mV a period e0 and e1 decided both ways over 0.2 to 0.75 mV, so the run stopped after a lane with 0 errors. The overlap is about the width of the slicer's memory of more than its last decision and of the ramp's lag behind the chain's settling. The read should take the level where the decisions change majority, the 50 % point that calibration sees, and print the overlap as its resolution with a limit. This has not been made or run.
