# CTLE design notes

## Design

The CTLE has two identical-topology stages. Each stage sums two NMOS pairs in one pair of res_high_po loads (345 ohm at tt):
- a direct pair (nfet_01v8_lvt, 30/0.15) with a degeneration resistor between its sources and a 0.5 mA tail a side, which sets the DC gain and keeps long runs linear;
- a boost pair (nfet_01v8_lvt, 40/0.15) whose gates are driven through 200 fF of cap_mim_m3_1 and returned to vcm through 1.56 kohm of res_high_po_0p69 (2.2 um), with its own degeneration and a 1 mA tail a side.

The boost path is a high-pass with its corner near 0.5 GHz, so its share of the output rises towards Nyquist. The boost gate stands 3 dB below its high-frequency level at 0.49 GHz at tt, and at 0.67 GHz at ss with poly and MIM low at -40 C, where the corner is highest. Stage 2 carries a little more degeneration in both pairs than stage 1, which sets the eye amplitude at the CTLE output near 220 mVppd at tt. Stage 1 has to stay linear at the pads' full swing, and at 400 mVppd its degeneration and 0.5 mA tails leave it about 0.6 dB short of the 1 dB point.

The tails mirror a diode that takes the 20 uA bias leg plus about 37 uA from a res_high_po resistor to vdd. The resistor's share follows 1/R, so the drop across the loads stays near 0.5 V when the poly moves. With a constant tail current the drop would move with the load resistor by about +-20 %, and no single drop then keeps the output common mode within 1.1 to 1.45 V at both ss_hot and ff_cold.

When cal_en is high, the series transmission gates open and small switches tie both first-stage gates to vcm. The boost gates are already returned to vcm, so the whole chain then sees zero differential input. The series gates are pfet_01v8_lvt (50/0.35) with a small nfet_01v8_lvt beside each, because at vcm the lvt NMOS has under 0.2 V of overdrive and is nearly off.

out_p and out_n run about 20 um to the VGA. The input presents about 0.30 pF a side at 800 MHz (tt, single-ended AC drive), mostly the coupling capacitor and the pass-gate junctions.

## Figures

All runs are schematic, with junction areas, 25 fF of VGA input and a 2 fF route a side. The AC, compression and isolation figures are from benches/ctle_ac.sp (`signoff sim signoff/ctle.toml ctle_ac --schematic` at each corner on commit f09e894), which drives the pads from a 100 ohm floating source into a 100 ohm termination stand-in with 200 fF a side. The eye figures come from PRBS7 (two periods, the second judged) at 800 mVppd open-circuit, 80 ps edges, through benches/channel.sp at 1 ns flight, analog/termination.sp and analog/rx_pad.sp with 100 fF of pad metal a side, noiseless, in scratch runs of the same cell.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (mA) | 5.70 | 4.85 | 6.67 |
| output common mode (V) | 1.312 | 1.208 | 1.412 |
| gain at DC (dB) | -2.2 | -2.9 | -3.1 |
| gain at 800 MHz (dB) | 10.1 | 10.0 | 8.4 |
| peaking at 800 MHz over DC, stage 1 / stage 2 (dB) | 5.8 / 6.6 | 5.8 / 7.1 | 5.5 / 6.0 |
| -3 dB bandwidth above the peak (GHz) | 3.60 | 2.81 | 4.96 |
| output pole, from the differential output impedance (GHz) | 4.70 | 3.67 | 6.32 |
| pass-gate pole, pad to first-stage gates (GHz) | 5.2 | 4.4 | 7.8 |
| stage 1 at 400 mVppd, DC (dB) | -0.37 | -0.35 | -0.33 |
| stage 1 at 400 mVppd, 100 MHz (dB) | -0.25 | -0.21 | -0.25 |
| stage 1 1 dB point, DC (mVppd) | 598 | 630 | 606 |
| stage 1 1 dB point, 100 MHz (mVppd, scratch amplitude sweep on commit 26553d1) | about 700 | about 800 | about 670 |
| isolation with cal_en high (dB below the peak gain) | 62.4 | 63.3 | 61.3 |
| eye height at the CTLE output (mV) | 197 | 210 | 149 |
| eye amplitude at the CTLE output (mVppd) | 248 | 293 | 180 |
| eye height at the pads (mV) | -10 | -12 | -9 |

With the return resistor at 1.6 um (commit c924119) the same runs gave 187, 203 and 138 mV of eye height and 226, 259 and 165 mVppd of amplitude. The longer resistor raises the mid-band gain, so the amplitude grows by 10 to 13 % and the eye height by 6 to 11 mV. The eye now opens 80, 72 and 83 % of its amplitude (82, 78 and 84 % before), and ss_hot is the most equalised corner. At ff, high passives and 150 C it opens 70 % (76 % before).

We also ran benches/ctle_ac.sp at each corner's process and supply with the temperature moved to the other ends of the range (-40, 27 and 150 C, `signoff sim --schematic` with `--at temp` on commit f09e894). Over those nine points the output common mode stays within 1.21 to 1.41 V, the output pole at or above 3.67 GHz and stage 1 within 0.42 dB of linear at 400 mVppd (ss at -40 C is the worst). The boost spans 11.50 dB (ff, -40 C) to 12.91 dB (ss, 150 C), and the gain at 800 MHz 6.2 dB (ff, 150 C) to 12.2 dB (ss, -40 C), which the VGA has to take up.

The single-bit pulse through the same channel and a 2 x 50 ohm stand-in, sampled one, two and three UI after its peak at the CTLE output (scratch runs, schematic), shows the cost of the lower corner as a deeper undershoot. The figures given here before (-7.9, -6.7 and -4.4 % at 1 UI) came from another sampling instant, which these runs do not reproduce.

| Post-cursor against the peak (%) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 1 / 2 / 3 UI, return resistor 1.6 um | -4.5 / -4.9 / +1.5 | -3.8 / -11.0 / -2.4 | -1.3 / +1.4 / +4.3 |
| 1 / 2 / 3 UI, return resistor 2.2 um | -5.8 / -9.3 / -1.0 | -3.2 / -14.7 / -5.6 | -4.9 / -2.9 / +2.5 |

A run of benches/ctle_ac.sp takes 13 to 21 s of ngspice time on the schematic (`rusage all`, the three corners on commit 26553d1), and a PRBS7 eye run (254 bits, 165 ns) 80 to 100 s of CPU.

## Offset

With the kit's mismatch switched on (tt, 12 seeds, cal_en high, schematic), the differential output offset is 10.2 mV rms and 16.5 mV at worst, or about 13 mV rms referred to the pads. Scaling one device group at a time shows that the two boost pairs give about 8 mV rms of it, the direct pairs about 4 mV and the loads and tails the rest. Behind a VGA at +5 dB this is about 18 mV rms at the slicer, so the CTLE alone takes most of the trim range of +-60 mV at 4 sigma. The offset calibration trims it together with the slicers, but the margin is small.

The high-pass capacitor sets the peaking: with it a thousand times smaller (0.3 x 0.3 um), the peaking at 800 MHz over DC fell from 11.6 dB to -0.8 dB at tt with the first return resistor of 1.6 um.

## Layout

`layout/ctle.py` draws the CTLE with klayout.db into `build/gds/ctle.gds` (`make layout`, which `make check` runs first). The devices are drawn from the kit's rules in the script, with no generator, and the block is a stack of rows with one routing scheme. Inside a row every source and drain stripe and every gate bar is on met1 and drops a via onto a horizontal met2 track of its net. The tracks run to the right into a channel of vertical met3 spines, one a net, and the rows are pushed against the channel so that the tracks of the short rows stay short. The MIM top plates are taken up on met4. `doc/ctle_layout.png` shows the result (`make plots`).

| Row, bottom to top | Devices and placement |
|---|---|
| isolation PMOS | in its own nwell with an ntap ring: tie, pass P, pass N, pass N, pass P, tie, cal_en inverter (each pass device two units of 2 x 12.5 um) |
| isolation NMOS | tie, pass P, pass N, tie, inverter |
| coupling 1 | return resistor, MIM (gate_p), MIM (gate_n), return resistor |
| tails 1 | boost P, boost N, direct P, direct N, boost N, boost P, bias diode, then the same mirrored (units of 2 x 12.5 um) |
| pairs 1 | boost P, direct P, direct N, boost N, then the same mirrored (direct 2 x 7.5 um, boost 2 x 10 um a unit) |
| coupling 2 | return resistor, MIM (mid_p), MIM (mid_n), return resistor |
| pairs 2 | as pairs 1 |
| resistors | boost degeneration 1, load 1 P, load 2 P, degeneration 1, degeneration 2, load 2 N, load 1 N, boost degeneration 2 |
| tails 2 | as tails 1 without the diode |
| bias resistor | res_high_po_0p35, 26 um, laid along the row |

The pairs, the tails and the pass PMOS are split into units that are mirrored about the centre of their row, so the two devices of each pair share a centroid. The loads and degenerations are single units placed symmetrically about the same centre. Each row of transistors or resistors has its own tap ring tied to vss (vdd for the PMOS row). The two nets of the stage outputs, the first-stage gates and the inputs never run side by side on a track or spine, and quiet nets (vss, nbias, vcm, cal_off) separate the pairs' nets in the channel. Only the boost sources, whose coupling lies across their degeneration resistor, and the boost gates below the coupling capacitors lie next to each other. Tracks are 0.8 um apart and spines 1.2 um.

The layout passes the kit's KLayout deck and Magic's full rules, and lvs matches its 53 devices and 26 nets with the schematic. lvs gives 19,529 um2 (`ctle.area_um2`, 105.3 x 185.4 um), of which the spine channel takes about half of the width. pex finds 751 fF of wiring in 212 capacitors (`ctle.wiring_fF`), 419 fF of it to vss. The table gives each net's share, every capacitor that touches it. The extracted netlist has 116 transistors and resistors, since each finger is its own device.

| Net | Wiring capacitance (fF) |
|---|---|
| mid_p, mid_n | 54.1, 51.5 |
| out_p, out_n | 31.5, 30.1 |
| gate_p, gate_n | 44.8, 45.7 |
| boost1_p, boost1_n, boost2_p, boost2_n | 26.6, 25.9, 25.9, 24.2 |
| between the two nets of a pair (mid, out, gate, boost1) | 1.9, 0.3, 1.4, 1.4 |
| gate_p to in_p, gate_n to in_n | 10.0, 10.3 |

Part of it lies across the coupling capacitors (9.2 fF from boost1_p to gate_p and from boost2_p to mid_p, mostly the top plate's lead over its bottom plate) and adds to them.

The boost row (`ctle_boost`, at least 10 dB) passes at every corner on the extraction. The figures come from `signoff run signoff/ctle.toml` on commit f09e894 (extracted, SIGNOFF PASS), against `signoff sim signoff/ctle.toml ctle_ac --schematic` at each corner on the same commit. The return resistors are the only change from the layout of 8ba7983, and pex still finds 751 fF of wiring.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| boost_db, gain at 800 MHz over DC, extracted (dB) | 11.93 | 12.28 | 11.25 |
| the same, schematic (dB) | 12.35 | 12.91 | 11.50 |
| peaking stage 1 / stage 2, extracted (dB) | 5.5 / 6.4 | 5.4 / 6.9 | 5.4 / 5.8 |
| gain at DC / at 800 MHz, extracted (dB) | -2.26 / 9.67 | -2.97 / 9.31 | -3.12 / 8.13 |
| output pole, extracted (GHz) | 4.22 | 3.32 | 5.55 |
| pass-gate pole, extracted (GHz) | 4.33 | 2.98 | 6.41 |
| stage 1 at 400 mVppd, DC / 100 MHz, extracted (dB) | -0.37 / -0.25 | -0.36 / -0.20 | -0.33 / -0.25 |
| isolation with cal_en high, extracted (dB below the peak gain) | 25.3 | 25.4 | 25.1 |
| output with cal_en high at 400 mVppd and 100 MHz, extracted (mVpp) | 4.3 | 5.9 | 2.6 |
| ngspice run time of the deck, extracted (s) | 50 | 53 | 77 |

The wiring takes 0.25 to 0.63 dB of boost, and 1.25 dB of margin is left at ff_cold. With the 1.6 um return resistor the same run on commit 8ba7983 gave 11.23, 11.68 and 10.41 dB. The lower corner passes more of a 100 MHz tone through the boost pairs, so the output with cal_en high rose from 4.0, 5.3 and 2.5 mVpp. The isolation with cal_en high falls from about 62 dB to 25 dB, because the pass devices' own interleaved source and drain stripes put about 10 fF between in_p and gate_p, against the kilohms of the small tie switches. No row holds the isolation, but a transmitter that keeps sending during calibration would leave a few mV of data at the CTLE output (table), which the VGA then raises by up to 10 dB. The deck takes 42 to 115 s of ngspice time on the extraction (the runs here and in `runs/crossed_ctle/` on commit f09e894, on a shared machine) against 13 to 21 s on the schematic, since it runs three copies of the CTLE with 116 devices each through an AC sweep, a DC sweep and a 40 ns transient at a 5 ps step.

With the layout key in `signoff/hibex.toml`, every bench of the slice simulates this extraction and the schematics of the other cells. The runs below are `signoff sim signoff/hibex.toml blocks --corner ss_hot` and `... lane --corner ss_hot` at commit e2f106f, whose layout is that of 8ba7983, on a machine shared with four other workers. The schematic column is the sign-off run on commit 1a65f48 (README), and its CPU in parentheses is the `signoff sim` run at ss_hot on e4d34ca, which shared the machine in the same way (blocks bench and lane notes).

| Figure at ss_hot | Extracted CTLE | Schematic CTLE |
|---|---|---|
| PRBS7 errors (bits compared), edge errors | 0 (128), 0 | 0 (128), 0 |
| eye height at the slicer input, trained code and one step either side (mV) | 313.7, 306.8, 317.9 | 327, 336, 314 |
| trained PI code, DAC code, trims | 45, 0, 0 0 0 0 | 44, 0, 0 0 0 0 |
| model eye height and sampling margin against the lane (%) | 4.9, 2.1 | 1.5, 2.7 |
| vctrl step at release, drift (mV) | +0.09, +0.09 | +0.09, -0.04 |
| energy per bit (pJ), mean pad voltage (mV) | 17.08, 1.41 | 17.2, 1.41 |
| estimated log10 error rate, jitter case (blocks) | -562 | -578 |
| gain-loop settling (us, blocks) | 0.80 | 0.82 |
| first-stage 1 dB compression (mVppd, blocks) | 625 | 630 |
| blocks bench CPU (s) | 871 | 659 (796) |
| lane CPU: search, block measurements, transistor run, whole (s) | 188, 632, 738, 1562 | 1299 (150, 521, 685, 1360) |

Every row that the two runs hold is met. The trained code moved from 44 to 45, and the smallest of the three eye heights is 306.8 mV against 314 mV on the schematic. The runs that hold the front end cost 8 to 25 % more CPU with the extraction (gain-loop search 188 against 150 s, with 84 s against about 65 s a held run; transistor run 738 against 685 s), and the clock sweep, which holds no CTLE, cost about the same in both (356 against 348 s). The ss_hot lane then takes 1562 CPU s, over the 1500 s that a bench run may take.

With the 2.2 um return resistor we ran the lane at ff_cold and ss_hot and the agc bench at ff_cold on commit f09e894 (`HIBEX_SIMULATIONS=3 signoff sim signoff/hibex.toml lane --corner C` and `... agc --corner ff_cold`, CTLE extracted, every other cell from its schematic, on a machine shared with other simulations). The column before is the README's, from the lane runs on commit c4d8ebd with the 1.6 um resistor.

| Figure | ff_cold, before | ff_cold | ss_hot, before | ss_hot |
|---|---|---|---|---|
| PRBS7 errors (bits compared), edge errors | 0 (136), 0 | 0 (128), 0 | 0 (136), 0 | 0 (128), 0 |
| trained PI code, DAC code, trims | 6, 0, 0 0 0 0 | 7, 0, 0 0 0 0 | 59, 0, 0 0 0 0 | 59, 0, 0 0 0 0 |
| eye height at the slicer input, trained code and one step either side (mV) | 434, 426, 440 | 434.7, 443.8, 424.6 | 315, 313, 302 | 292.4, 290.4, 286.3 |
| model eye height and sampling margin against the lane (%) | 6.6, 0.6 | 0.8, 2.2 | 2.2, 3.2 | 6.5, 7.8 |
| sampling margin, lane and model (ps) | 271, 273 | 250.2, 255.6 | 221, 228 | 212.1, 228.7 |
| settled vctrl in the lane's search (mV) | | 846.2 | | 677.2 |
| vctrl step at release, drift (mV) | +0.24, -2.15 | +0.28, -2.41 | +0.10, -0.21 | +0.12, -0.27 |
| energy per bit (pJ), mean pad voltage (mV) | 24.1, 1.19 | 24.14, 1.18 | 17.2, 1.41 | 17.22, 1.41 |
| lane CPU (s) | | 1699 | | 1327 |

Every row that the runs hold is met. At ff_cold the eye height at the trained code is that of the run before (434.7 against 434 mV), and the three codes span 424.6 to 443.8 mV against 426 to 440 mV. At ss_hot the eye lost 16 to 23 mV, as the CTLE's own eye opens 72 % of its amplitude there against 78 % before, and the model's agreement fell from 2.2 and 3.2 % to 6.5 and 7.8 %, within the 20 % of its rows. The lane's sampling margin is 9 ps less at ss_hot and 21 ps less at ff_cold, where the logic trained one code later.

The CTLE now gives the VGA more amplitude, so the loop settles lower (agc bench at ff_cold against the gain-loop notes' points on commit b8b367b).

| ff_cold point | Settled vctrl (mV) | Swing against tt (dB) | Loop crossover (MHz) | Least restoring current (nA) | Margin below / above (dB) |
|---|---|---|---|---|---|
| -40 C | 846.2 (872.7) | +1.250 (+1.223) | 1.72 (1.67) | 64.5 (57.8) | 9.38 / 7.06 (9.85 / 6.26) |
| 27 C | 859.0 (893.8) | +0.562 (+0.473) | 1.13 (1.12) | 66.7 (57.2) | 6.97 / 6.26 (7.53 / 5.49) |
| 150 C | 974.3 (1042.0) | +0.023 (-0.118) | 0.56 (0.52) | 34.7 (30.4) | 6.02 / 3.95 (6.69 / 3.19) |

The VGA's range above the settled point at ff_cold and 150 C grows from 3.19 to 3.95 dB. The swing at -40 C stands 0.03 dB further from tt, 0.25 dB inside the 1.5 dB of the swing row. The agc run took 940 CPU s for the three points.

The planted fault of the high-pass capacitor (`tests/faults/ctle_hp_cap.patch`) first patched the schematic only. With the layout key the benches simulate the drawn capacitors, and a `signoff sim` of the blocks bench on a patched copy extracted them unchanged, so the fault did not reach the jitter-tolerance row. The patch now shrinks both the schematic's and the drawn capacitors to 0.4 x 0.4 um, with `make layout` as its build.

## Crossings

`make -j3 crossed-ctle` runs the deck on the extraction at the six crossings of the pad and slicer benches and records each run in `runs/crossed_ctle/` with its command, commit and exit status. The supply and temperature crossings come from `signoff sim` with `--at`. The passives crossings rewrite the deck that `signoff sim` wrote at the locked corner of the same process and run it under signoff's start-up file. The runs are on commit f09e894. The schematic column comes from the same rewrite of the `--schematic` decks at ss_hot and ff_cold, and from `--schematic` runs with `--at` for the first two crossings, on the same commit.

| Crossing | Process, res and cap, vdd, temp | boost_db, extracted (dB) | Stage 1 / stage 2 (dB) | Output pole (GHz) | Output common mode (V) | boost_db, schematic (dB) |
|---|---|---|---|---|---|---|
| ss_1v71_m40 | ss, high, 1.71 V, -40 C | 12.18 | 5.48 / 6.70 | 3.56 | 1.238 | 12.70 |
| ff_1v71_150 | ff, low, 1.71 V, 150 C | 11.40 | 5.30 / 6.10 | 5.22 | 1.271 | 11.76 |
| ss_rc_low_m40 | ss, low, 1.71 V, -40 C | 10.49 | 4.75 / 5.74 | 4.83 | 1.289 | 10.77 |
| ss_rc_low_150 | ss, low, 1.71 V, 150 C | 10.75 | 4.78 / 5.97 | 4.53 | 1.270 | 11.15 |
| ff_rc_high_m40 | ff, high, 1.89 V, -40 C | 12.99 | 6.21 / 6.78 | 4.11 | 1.361 | 13.47 |
| ff_rc_high_150 | ff, high, 1.89 V, 150 C | 13.05 | 6.10 / 6.95 | 3.84 | 1.337 | 13.61 |

Every crossing now meets the 10 dB of the boost row, the least by 0.49 dB at ss with res and cap low at -40 C. With the 1.6 um return resistor (commit 26553d1) the two crossings of slow transistors with low passives gave 9.61 and 9.88 dB (9.77 and 10.17 dB on the schematic), since low poly and low MIM both raise the high-pass corner while the slow pairs give the least gain at 800 MHz. The wiring takes 0.28 to 0.56 dB at the crossings. Fast transistors with high passives boost most, 13.05 dB, against 12.51 dB before. The DC gain and the output common mode are those of the runs before, and the output pole lies within 0.03 GHz of them. Every run ended with exit status 0, and each took 42 to 115 s of ngspice time.

We chose the return resistor among three knobs, each tried alone on the schematic at the three corners and six crossings (scratch runs of the ctle_ac deck, rewritten as the crossings are):
- a longer return resistor lowers the corner at every point, and gains most where the corner is highest, 1.0 dB at ss with low passives against 0.6 dB at ff with high ones for 2.2 um;
- less boost degeneration (1 to 0.7 um in stage 1, 1.9 to 1.5 um in stage 2) gained 0.55 dB at ss with low passives but 0.75 dB at ff with high ones, and lowered the DC gain by 0.1 to 0.23 dB;
- more direct degeneration (4 to 4.5 um, 4.5 to 5 um) gained 0.45 dB there but took 0.7 to 0.8 dB off the DC gain and the amplitude, which the VGA's 3.2 dB of range above the settled point at ff_cold and 150 C could not spare.

## Design failures

- **Constant tails could not hold the output common mode.** With the tails mirrored from the 20 uA leg alone, the load drop followed the poly. A drop small enough for ss_hot (1.71 V, loads 20 % high) left ff_cold above 1.45 V. We added a res_high_po resistor from vdd into the bias diode, which makes about two thirds of the tail current follow 1/R. The common mode now spans 1.21 to 1.41 V over the three corners.
- **pfet_01v8_lvt refused at 0.15 um.** The kit has no pfet_01v8_lvt bin at l = 0.15 um and ngspice stopped on the model selection. The pass and tie PMOS use l = 0.35 um.
- **The lvt NMOS pass gate was off at vcm.** A 10 um nfet_01v8_lvt measured 15.8 kohm between nodes at 1.17 V with its gate at vdd, because body effect leaves it almost no overdrive. A 10 um pfet_01v8_lvt measured 740 ohm. The PMOS now carries the signal at 50 um (about 150 ohm), and the NMOS is kept small.
- **The pulse criterion tuned the boost corner too high.** Tuning the single-bit pulse for a flat tail after 1 UI put the boost corner near 0.8 GHz. The PRBS7 eye then opened only 58 % of its amplitude at ff_cold, because the peaking fell from 9.8 dB at ss_hot to 7.6 dB at ff_cold as the RC corner moved with the poly and MIM corners. Lowering the corner to about 0.5 GHz (return resistor from 0.81 to 1.28 kohm) brought the eyes to 78 to 84 % of their amplitude at every corner, although the pulse then shows a small undershoot at 1 and 2 UI.
- **A source capacitor removed the boost offset but spread the equaliser.** Driving the boost pairs directly and replacing their degeneration with a series R and MIM capacitor between the sources cut the offset referred to the pads from about 13 to 7 mV rms. Its corner then follows the boost pair's gm, and the eye at the CTLE output opened 82 % of its amplitude at ff_cold but only 69 % at ss_hot. A blocking capacitor of 2.7 pF in series with the gate-driven boost degeneration removed the mid-band boost below about 200 MHz and closed the ff_cold eye to 15 mV. Wider boost pairs (60/0.2) gained only 12 % of offset and dropped the ss_hot bandwidth to 2.1 GHz. We kept the gate-driven boost pairs.
- **Transient runs stopped at PWL corners.** A PRBS7 run with a 2 ps step stopped with "timestep too small" at a pattern corner (19.5 ns, then 20.75 ns and 27 ns as the options changed). Every corner of the pattern lay on the 2 ps grid. A step of 1.7 ps, off that grid, ran every corner through.
- **Ring corners gave odd contacts.** The first tap rings filled each of their four sides with licons and mcons, so the arrays overlapped at the corners into shapes that were not squares (KLayout licon.1 and ct.1, Magic licon.1 and mcon.1), and the cuts at a side's ends lacked the tap's 0.12 um in one direction (licon.7). The sides now carry cuts only away from the corners and 0.12 um in from their ends.
- **Centred cut arrays fell off the grid.** A cut array centred on its stripe could start on a half grid step, and the rounding to 5 nm drew 0.165 um licons (licon.3). The first cut of an array is now snapped to the grid and the others follow at their pitch.
- **Implants of neighbouring rows and units too close.** psdm of two rows' tap rings lay 0.35 um apart against 0.38 um (psdm.1). The rows are now 1.0 um apart, and each row has one nsdm (or psdm) and one lvtn over all its units.
- **Vias at the ends of tracks and spines.** The wide spines ended level with their outer via2 (m3.4), and the via1s of the first and last track sat 0.075 um from the ends of the source and drain stripes against 0.085 um (via.5a). The spines now run 0.6 um past their last track and the tracks start 0.1 um inside the stripes.
- **The first extraction lost 2.1 dB of boost.** The first layout ran every track along its whole row and across the channel, 0.2 um from its neighbour, with the two nets of each pair side by side. pex gave 35 fF from mid_p to mid_n and 24 fF from gate_p to in_p, and the deck read 9.53 dB of boost at tt (11.6 dB on the schematic) and 21.7 dB of isolation with cal_en high. We pushed the rows against the channel, spaced the tracks 0.8 um and the spines 1.2 um apart, put quiet nets between the nets of a pair, drew fewer and wider fingers, cut each stripe's met1 to what its via needs, and put each coupling capacitor beside its return resistor. The boost at tt came back to 11.23 dB.
- **The extraction was slow to simulate.** The first layouts had 2.5 um lvt fingers and 6.25 um tail fingers, 200 devices in the extraction against 53 in the schematic. The deck took 312 CPU s at tt (`time` of `signoff sim`) and, on the second layout, 253 s, 129 s of it in the transient and 89 s of that in matrix load (`rusage all`). Fingers of 7.5 to 12.5 um bring it to 116 devices and 44 to 180 s.
- **A 2.0 um return resistor left too little margin.** The first length we tried for the crossings, 2.0 um (1.47 kohm at tt), gave 10.48 dB on the schematic and 10.23 dB on its extraction at ss with res and cap low at -40 C (the extraction that `signoff sim` made, run in the crossing's rewritten deck). The wiring took 0.25 dB there, more than the 0.16 dB of the 1.6 um resistor, so we went to 2.2 um, which gives 10.49 dB.
