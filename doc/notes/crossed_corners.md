# Crossed corners

The locked corners pair slow transistors with the low supply and high resistance and capacitance, and fast transistors with the high supply and low resistance and capacitance. These notes cover runs at crossings outside them. None of them is in the sign-off configuration or the limits, and the figures are judged here against the same rows only to show where the design stands.

## Gain loop

`make -j3 crossed-agc` runs the agc bench at six crossings and writes what each run prints, with its command, its commit and its exit status, to `runs/crossed_agc/NAME.txt`. The crossing of ff with 1.71 V at 150 C comes from `signoff sim` with `--at temp=150 --at vdd=1.71` on ff_cold. Its header is rewritten by `benches/agc.py header` for the other five (process, resistor and capacitor sections, supply and temperature), and the bench script runs on it with the same netlist. ss with res and cap high at -40 C is a point of ss_hot already, so the slow cold crossing takes typical resistors and capacitors.

| Crossing | Process | Res and cap | vdd (V) | Temp (C) |
|---|---|---|---|---|
| ss_1v71_m40 | ss | typical | 1.71 | -40 |
| ff_1v71_150 | ff | low | 1.71 | 150 |
| ss_rc_low_m40 | ss | low | 1.71 | -40 |
| ss_rc_low_150 | ss | low | 1.71 | 150 |
| ff_rc_high_m40 | ff | high | 1.89 | -40 |
| ff_rc_high_150 | ff | high | 1.89 | 150 |

The figures below come from those records (schematic, commit 442c101, whose cells differ from the present ones in comments only, and for ff at 1.71 V and 150 C commit 44c6bfc, with the CTLE's 2.2 um return resistors and the slicers' 2 um drain resets), with the same bench as the nine sign-off points: slicers with held clocks, restoring currents signed toward the settled vctrl, and margins from the eye amplitude at the ends of the loop amplifier's range.

| Crossing | Settled vctrl (mV) | Swing (mVppd) | Against tt (dB) | Loop crossover (MHz) | Restoring: low end / -20 mV / +20 mV / high end (nA) | loop_amp range (mV) | Margin below / above (dB) | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|
| ss_1v71_m40 | 723.4 | 433.1 | -0.30 | 4.02 | 1964 / 290 / 190 / 1426 | 420 to 1583 | 20.2 / 11.4 | 986.5 |
| ff_1v71_150 | 886.6 | 398.6 | -1.04 | 0.60 | 1102 / 34 / 33 / 1173 | 500 to 1446 | 10.5 / 3.7 | 335.1 |
| ss_rc_low_m40 | 732.5 | 411.1 | -0.75 | 3.19 | 1613 / 188 / 143 / 1224 | 466 to 1569 | 16.5 / 9.2 | 841.5 |
| ss_rc_low_150 | 816.5 | 400.1 | -0.98 | 0.77 | 951 / 37 / 36 / 1096 | 476 to 1461 | 10.6 / 4.9 | 956.9 |
| ff_rc_high_m40 | 811.5 | 506.5 | +1.06 | 2.81 | 2687 / 137 / 103 / 1582 | 539 to 1747 | 27.6 / 10.5 | 896.9 |
| ff_rc_high_150 | 806.2 | 459.7 | +0.22 | 1.18 | 1340 / 65 / 62 / 1400 | 519 to 1626 | 13.6 / 7.4 | 764.8 |


Every crossing meets swing_hold and agc_restoring, and the loop amplifier's range holds more than 3 dB of gain beyond the settled point at both ends. At ff with 1.71 V and 150 C the loop amplifier reaches only 1.45 V, since at 1.71 V and 150 C it stops 0.12 V under its 11/12 tap. With the CTLE's 1.6 um return resistors the loop settled at 0.96 V there and the top of the range left 2.9 dB, and the crossover fell to 0.49 MHz. With 2.2 um the CTLE gives the VGA more swing, the loop settles at 0.89 V, 3.7 dB is left above it, and the crossover is 0.60 MHz. The swing stands 1.04 dB under tt, of which 0.45 dB is the replica's ratio of the lower supply. The other five crossings were not run again on the present CTLE. The three cold crossings cross over between 2.8 and 4.0 MHz, like tt and ss_hot at -40 C. The six runs on commit 442c101 took 5121 s of ngspice CPU, and the run of ff with 1.71 V and 150 C on commit 44c6bfc took 335 s (its CPU line is the bench's whole count, where the earlier records give ngspice's own).

What still fails: the loop bandwidth (an open budget item, not a row) leaves 0.5 to 2 MHz at the three cold crossings (4.02, 3.19 and 2.81 MHz on the 1.6 um CTLE resistors), as it does at some of the nine locked points.

## Pad bench

`make crossed-pad` runs the pad bench at the same six crossings and keeps each run's record in `runs/crossed_pad/`. The two supply and temperature crossings come from `signoff sim` with `--at`. The passives crossings take the deck that `signoff sim` wrote at the locked corner of the same process (ss_hot, where res and cap are high, and ff_cold, where they are low), swap the res and cap sections and the temperature, and run it under signoff's own start-up file; `hibex-measure return-loss` then reads the impedance as in the bench. The runs are on the schematic at commit e0512d4 and took about 6 CPU seconds each.

| Crossing | Return loss, worst up to 800 MHz (dB) |
|---|---|
| ss_1v71_m40 | 22.4 |
| ff_1v71_150 | 21.5 |
| ss_rc_low_m40 | 18.8 |
| ss_rc_low_150 | 21.1 |
| ff_rc_high_m40 | 22.3 |
| ff_rc_high_150 | 19.7 |

Every crossing meets the 12 dB of the return-loss row, with the worst at 800 MHz in each case, as at the locked corners (23.7, 19.8 and 19.1 dB at tt, ss_hot and ff_cold).

## Slicer bench

`make crossed-slicer` runs the slicer bench with its 12 mismatch samples at the same six crossings, built as the pad bench's (the passives crossings rewrite each sample's deck from the locked corner of the same process), and keeps the records in `runs/crossed_slicer/`. The runs are on the schematic at commit acf5bc8, with the slicer's 2 um drain resets, 19 to 25 s of ngspice time a sample. The passives crossings' records keep each sample's residual and mean step, and the ranges and offsets below for them were read from the same runs' logs.

| Crossing | Worst residual after trim (mV) | Offset at code 0, lowest to highest (mV) | Offset standard deviation (mV) | Smallest trim range at +15 / -15 (mV) | Mean step (mV) |
|---|---|---|---|---|---|
| ss_1v71_m40 | 1.74 | -13.5 to +13.1 | 9.1 | +46.6 / -46.9 | 3.12 to 3.24 |
| ff_1v71_150 | 3.38 | -12.7 to +13.1 | 8.7 | +91.5 / -91.3 | 6.09 to 6.20 |
| ss_rc_low_m40 | 2.29 | -13.5 to +13.1 | 9.1 | +54.6 / -55.0 | 3.66 to 3.78 |
| ss_rc_low_150 | 3.30 | -13.1 to +13.0 | 8.9 | +77.2 / -77.2 | 5.15 to 5.26 |
| ff_rc_high_m40 | 3.24 | -13.3 to +13.5 | 9.1 | +80.2 / -80.4 | 5.36 to 5.45 |
| ff_rc_high_150 | 3.50 | -12.7 to +13.5 | 8.8 | +94.4 / -93.8 | 6.27 to 6.36 |

Every crossing meets the 12 mV residual row, and at every crossing the trim covers four standard deviations of the slicer's own offset, with at least 10 mV to spare at ss, 1.71 V and -40 C (+-46.6 against 36.6 mV). There the range is still under the planned +-60 mV, and the mean step at ff_cold and at the fast crossings stays above the planned 4 mV (pending `budget-slicer-trim`).

The first runs (schematic, commit ac1fd7a, the older bench that read the second and third decisions) gave +-21.5 mV at ss, 1.71 V and -40 C, with a step of 1.8 mV, and a residual of 7.53 mV at the third decision against 1.25 mV at the second. The cause was the drain reset. Through 1 um PMOS a drain node that carried its trim load stood 0.2 V short of vdd at the next rising edge there, so it started ahead and won back part of its trim, and the starting point depended on the decision before (slicer notes, design failures). The drain resets are now 2 um wide.

## Block decks

`make crossed-blocks` runs the VGA, rectifier, offset DAC and hold decks (`benches/vga_ac.sp`, `rectifier_dc.sp`, `offset_dac_dc.sp`, `loop_hold.sp`) at the six crossings and keeps what they print in `runs/crossed_blocks/`. Each deck runs behind the header that the sign-off command writes for the pad bench at tt, moved to the crossing by `benches/agc.py header`, with that run's cells and start-up file. Here the slow cold crossing keeps res and cap high, as in the pad and slicer runs. The runs are on the schematic at commit c535ec1 and took about 40 s a crossing for all four decks.

| Crossing | VGA gain at vctrl 0.5 / 0.9 / 1.3 / 1.6 V (dB) | VGA departure from its line (dB) | VGA bandwidth at 1.6 V (GHz) | VGA output common mode (V) | Rectifier slope at 200 mV | DAC step (mV), range (mV) | Release step, zero swing / data (mV) | Held output node from vctrl, zero swing (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_1v71_m40 | -15.1 / 13.9 / 17.5 / 17.9 | 12.1 | 2.42 | 1.102 | 1.00 | 1.78, +-55.1 | -0.25 / -0.04 | 225 |
| ff_1v71_150 | -0.7 / 9.8 / 12.9 / 13.8 | 4.1 | 3.12 | 1.107 | 0.90 | 1.28, +-39.7 | -0.09 / -0.03 | 26 |
| ss_rc_low_m40 | -6.8 / 13.3 / 17.0 / 17.7 | 7.7 | 3.22 | 0.921 | 0.76 | 1.54, +-47.6 | -0.21 / -0.02 | 201 |
| ss_rc_low_150 | -0.4 / 10.5 / 13.6 / 14.5 | 4.0 | 2.75 | 1.051 | 0.91 | 1.45, +-44.8 | -0.09 / -0.04 | 31 |
| ff_rc_high_m40 | -23.9 / 10.7 / 16.2 / 17.1 | 15.1 | 3.04 | 1.240 | 0.93 | 1.66, +-51.5 | +0.04 / +0.08 | 75 |
| ff_rc_high_150 | -7.6 / 8.4 / 12.5 / 14.0 | 6.6 | 2.52 | 1.237 | 1.20 | 1.58, +-49.0 | -0.04 / +0.02 | 33 |

No deck failed to run, and nothing here misses a row. The hold's release step stays within 0.25 mV, inside the 1 mV of lane_release_step, although at the two cold slow crossings the held output node sits 201 to 225 mV from vctrl (39 to 76 mV at the locked corners), because the follower's lvt pair has little headroom at 0.9 V there. The DAC's smallest range, +-39.7 mV at ff, 1.71 V and 150 C, matches the offset notes. Two figures lie outside what the locked corners showed:

- The VGA's gain law departs from a straight line by up to 15.1 dB (ff, res and cap high, -40 C) against 9.0 dB at the locked corners, nearly all of it below 0.9 V, where the gain falls steeply. It is part of the open budget item on the loop bandwidth.
- The VGA's output common mode falls to 0.92 V at ss with res and cap low and -40 C, where the VGA draws 3.55 mA against 2.1 to 2.8 mA elsewhere. The deck feeds the VGA a fixed 20 uA of bias, while in the slice its bias follows 1/R of the poly, so the deck overstates the move. The agc run at the same crossing, with the slice's bias and slicers, settles normally (table above), but no clocked run of the slicers at that common mode has been made.

## Interpolator sweep

`make crossed-pi` runs the code sweep (the bench script's `sweep` mode) at the six crossings, the supply and temperature crossings through `signoff sim` and the passives crossings through the bench script with the header rewritten, with records in `runs/crossed_pi/`. The records were made by the pi bench, which ran the same sweep alone, on the schematic at commit d1f9d8b, before the divider's synchronised release was merged.

| Crossing | inl_ui | step_ui | max_step_ui | lost_divider_cycles |
|---|---|---|---|---|
| ss_1v71_m40 | 0.0358 | 0.03148 | 0.0470 | 0 |
| ff_1v71_150 | 0.0357 | 0.03145 | 0.0488 | 0 |
| ss_rc_low_m40 | 0.0439 | 0.03152 | 0.0480 | 0 |
| ss_rc_low_150 | 0.0380 | 0.03151 | 0.0450 | 0 |
| ff_rc_high_m40 | 0.0229 | 0.03141 | 0.0439 | 0 |
| ff_rc_high_150 | 0.0230 | 0.03146 | 0.0435 | 0 |

Every crossing meets the four interpolator rows, the largest step with at least 0.0137 UI to spare. After the merge, the pi bench at ss_hot with the new divider gave the same figures within 0.0001 UI and no lost cycle (`signoff sim`, schematic, 988 CPU s).

## CTLE deck on its extraction

`make crossed-ctle` runs `benches/ctle_ac.sp` on the drawn CTLE's extraction at the six crossings (`runs/crossed_ctle/`, CTLE notes). On commit f09e894, with the return resistors at 2.2 um, every crossing meets the 10 dB of ctle_boost. The least are ss with res and cap low, 10.49 dB at -40 C and 10.75 dB at 150 C (10.77 and 11.15 dB on the schematic), and the other four give 11.40 to 13.05 dB. The wiring takes 0.28 to 0.56 dB. With the 1.6 um resistors the two low-passive crossings gave 9.61 and 9.88 dB, under the row.

## Divider and deserialisers

`make crossed-div-rst` runs the word-order deck at ss with 1.71 V and -40 C, at ff with 1.71 V and 150 C and at ff with 1.89 V and 150 C (`runs/div_rst/crossed_*.txt`). The divider and deserialisers hold no resistor or capacitor of the kit, so these cover the passives crossings too. The first runs (commit 00e16cf) put 0 of 16 words out of order at the first two and all 16 at ff, 1.89 V and 150 C, where the divide-by-two flop took its own reset release as a clock edge and put a runt on clk_div4 (deserialiser notes, design failures). Its pull-up stack was reordered, and the records now in `runs/div_rst/`, remade with the new divider on commit 92caf0f, give 0 of 16 at all three crossings and at the three locked corners.

`make clock-hold` runs the clock path with div_rst released while the clocks stand for 0.2 and 3 us (deserialiser notes) at ss with 1.71 V and -40 C (resistors and capacitors high) and at ff with 1.71 V and with 1.89 V at 150 C (resistors and capacitors low), as well as at the three locked corners (`runs/clock_hold/`). On the divider before its keepers it put 16 of 16 deserialisers out of order at ff, 1.89 V and 150 C and 8 at ss_hot; on commit aeacb80 it gives 0 at all six points, and again on commit acf5bc8 with the slicers' wider drain resets. The passives crossings of ss with low and ff with high resistors and capacitors were not run for it.

## What failed

At ff, 1.89 V and 150 C the divider started one ck0 period late with a runt on clk_div4, and with the clocks standing after div_rst fell leakage released the deserialisers out of order there; both have been mended. Across the crossings the drawn CTLE's boost at ss with low passives, 9.61 and 9.88 dB on the 1.6 um return resistors, is now 10.49 and 10.75 dB with 2.2 um (commit f09e894), so no row is missed at a crossing. One planning budget is missed there: the loop crossover outside 0.5 to 2 MHz at the cold crossings. The VGA's gain range above the settled point at ff, 1.71 V and 150 C, 2.9 dB against 3 on the 1.6 um CTLE resistors, is 3.7 dB with 2.2 um. The slicer's trim, which spanned only +-21.5 mV at ss, 1.71 V and -40 C, has been mended there (+-46.6 mV against the 36.6 mV of four standard deviations of its own offset), though it stays under the planned +-60 mV at that crossing. All of them stand on `signoff/pending`.
