# Lane bench notes

The lane runs the whole slice on transistors behind the channel at the codes that the logic finds on the link model. At its corner it first makes its own code sweep, gain-loop search and block measurements at the settled vctrl (`blocks.corner_measurements`, as the blocks bench does, without the first stage's transfer), which write the model's parameter file in its own run folder. `hibex-model train` takes the logic from reset to READY and gives the PI code (the rounded mean of the last 16 words), the signed DAC code and the four signed trims. The transistor deck then runs at those codes, set by control sources, and `hibex-model eye` writes the model's slicer input over the same bits and window with noise and jitter off. The eye and the sampling margin of both waveforms are read by the same hibex-measure commands, at the mean rising crossing of ck0 at the d0 slicer pin plus the slicer's aperture (55 ps at tt, 97 ps at ss_hot, from the blocks bench).

| Instant | Time |
|---|---|
| transmitter's first bit | 1 ns |
| data at the slicer input | pulse peak less half a UI, about 2.9 ns at tt |
| div_rst falls | at 6 ns, whatever phase the trained code gives ck0; the divider synchronises it |
| hold released | 12 ns after the data reach the slicer input, about 14.9 ns |
| bits compared from | release plus 8 ns of word latency, and no sooner than the second clk_div4 edge after the synchroniser's four ck0 edges (15 ns after div_rst falls); about 22.9 ns |
| end | 16.5 words later, so 128 or 136 bits are compared; about 105.4 ns |

The loop starts in equilibrium from the search, so hold only has to last until the rectifier has recovered from the silence before the first bit, and the release-step and drift rows show whether it had. The compared bits start once the bits sampled after release reach the words, which at every corner comes after the words are in order. Of the 105 ns, 23 ns are the arrival, the hold and the word latency, and 82.5 ns are the compared words.

The channel carries a 1 ns flight. The other 70 ns of the cable are exactly 56 clock periods, so the codes are those of the whole cable, and the model, which carries all 71 ns, is read 70 ns later than the lane.

## Results

Lane runs at the three corners on commit e028886 (`HIBEX_SIMULATIONS=1 signoff sim signoff/hibex.toml lane --corner C --out /tmp/lane/final/lane_C`, CTLE extracted, every other cell from its schematic, one ngspice run at a time in each, three lanes side by side on a machine that other simulations shared). The model's figures come from `hibex-model eye` on the parameter file that the same run measured, with noise and jitter off. Every row is met at every corner.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| PI code, DAC code, trims | | 2, 0, 0 0 0 0 | 58, 0, 0 0 0 0 | 6, 0, 0 0 0 0 |
| div_rst after a ck0 rising edge (ps) | | 333 | 283 | 363 |
| bit errors (bits compared), edge errors | 0 (at least 127), 0 | 0 (136), 0 | 0 (136), 0 | 0 (136), 0 |
| eye height at the code and one step either side (mV) | at least 80 at ss_hot | 386.3, 380.2, 380.6 | 316.0, 311.2, 310.7 | 436.3, 428.1, 441.1 |
| model eye height, same instants (mV) | | 386.0, 388.2, 378.2 | 319.5, 325.6, 307.9 | 433.6, 426.3, 433.3 |
| eye height error, worst of three (%) | at most 20 | 2.1 | 4.6 | 1.8 |
| sampling margin, lane and model (ps) | | 266.9, 275.2 | 231.3, 239.4 | 268.3, 271.1 |
| sampling margin error (%) | at most 20 | 3.1 | 3.5 | 1.1 |
| rect - ref just before release (mV) | | -0.68 | -0.20 | -3.01 |
| vctrl release step, drift over the compared bits (mV) | within 1, within 10 | +0.17, -1.33 | +0.10, -0.20 | +0.24, -2.25 |
| energy (pJ/bit) | at most 35 at tt | 20.35 | 17.19 | 24.08 |
| mean pad voltage, first PRBS7 period (mV) | within 2 | 1.29 | 1.41 | 1.18 |

At ss_hot the logic trained to code 58, 13 codes from the 44 and 45 of the runs with the transmitter's first bit at 2 ns (below): the data reach the slicers 1.6 UI earlier, and the half-rate CDR locks at the same data phase modulo one UI, as at tt. The eye heights and the model's agreement are those of the earlier runs within a few millivolts and a few per cent. At ff_cold rect - ref was still -3.0 mV at release, 12 ns after arrival, and vctrl then drifted by -2.25 mV over the compared bits, against -2.75 mV with a hold of 24 ns (commit 04183e1).

## Cost

CPU seconds of each part of the same runs, read by the bench from each part's own ngspice runs, against the lane at tt on commits dbfd797 and 122f08e (below):

| Part | tt, dbfd797 | tt | ss_hot | ff_cold | tt, 122f08e |
|---|---|---|---|---|---|
| code sweep | 1045 (three segments) | 658 | 571 | 740 | 645 |
| gain-loop search | 147 | 143 | 122 | 270 | 101 |
| other block measurements | 247 | 248 | 243 | 307 | 263 |
| transistor run | 887 (117 ns) | 647 (105 ns) | 566 (105 ns) | 756 (105 ns) | 458 (105 ns) |
| whole lane | 2328 | 1699 | 1505 | 2077 | 1469 |

`rusage all` of the transistor run at tt: 112 s of subcircuit and parameter expansion, 41 s of parsing and 749 s of analysis (elapsed on a shared machine; 647 s of CPU in all), 7802 time points and 35811 Newton iterations, against 11410 and 48844 for 118 ns before (simulator notes). Three things took the run from 887 to 647 s: the hold released at the rectifier's recovery and div_rst at 6 ns (105 ns in place of 117 ns), and the bench clock without a pulse source's breakpoints, which took 24 % of the time points off (10202 for the same 105 ns on commit 0e4a913, 739 s). The sweep is one run from the operating point (interpolator notes).

The lane at tt on commit 122f08e (`HIBEX_SIMULATIONS=2 signoff sim signoff/hibex.toml lane --corner tt --out /tmp/hxlane/lane_tt`, CTLE extracted, every other cell from its schematic, two ngspice runs at once with other simulations on the machine) has the transmitter's pattern as a behavioural source, div_rst and hold from behavioural sources, the sweep at 2.3 periods a code (interpolator notes) and the block measurements as the blocks bench now makes them, the slicer's in steady state among them (117 s). Its transistor run took 5424 time points and 28799 Newton iterations, against 7802 and 35811 on commit e028886, and 93 s of expansion, 36 s of parsing and 363 s of analysis. Every row was met:

| Figure | tt, 122f08e |
|---|---|
| PI code, DAC code, trims | 3, 0, 0 0 0 0 |
| div_rst after a ck0 rising edge (ps) | 311 |
| bit errors (bits compared), edge errors | 0 (136), 0 |
| eye height at the code and one step either side (mV) | 379.3, 385.9, 369.4 |
| model eye height, same instants (mV) | 379.7, 387.2, 370.0 |
| eye height error, worst of three (%) | 0.34 |
| sampling margin, lane and model (ps) | 250.3, 258.0 |
| sampling margin error (%) | 3.09 |
| sampling offset, lane and model (ps) | 19.5, 29.3 |
| model's worst-case eye from its pulse (mV) | 342.9 |
| rect - ref just before release (mV) | -0.63 |
| vctrl release step, drift over the compared bits (mV) | +0.17, -1.37 |
| energy (pJ/bit) | 20.36 |
| mean pad voltage, first PRBS7 period (mV) | 1.29 |

The lane at tt is now 169 s over its 1300 s, and the runs at ss_hot and ff_cold on commit e028886 were 205 and 777 s over it; those corners were not run again. What remains at tt is one sweep of 190 ns (645 s), the search (101 s), the other block measurements (263 s) and 82.5 ns of compared words with 23 ns ahead of them on transistors (458 s).

## Earlier runs

Lane runs on the schematic netlists (`signoff sim signoff/hibex.toml lane --corner CORNER`), at the trained codes. The model's figures come from `hibex-model eye` on the parameter file that the same run measured, with noise and jitter off. The ss_hot run used the blocks bench as it was before its clock phases were read later after each code change and before its compression sweep was widened. A first ff_cold run stopped in that compression sweep, and the lane failed with it. The ff_cold column is the run at commit 04183e1, with the hold of 24 ns, the centred phase windows and trtol 20 in the clock sweep, and the block measurements without their informative parts (below). It still took the DAC codes as 63 operating points. The tt and ss_hot runs held 32 ns.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| PI code, DAC code, trims | 20, 0, 0 0 0 0 | 44, 0, 0 0 0 0 | 56, 0, 0 0 0 0 |
| bit errors (bits compared), edge errors | 0 (128), 0 | 0 (136), 0 | 0 (128), 0 |
| eye height at the code and one step either side (mV) | 384.6, 389.9, 376.9 | 326.4, 336.0, 313.5 | 436.8, 430.5, 438.8 |
| model eye height, same instants (mV) | 383.0, 388.7, 375.4 | 326.9, 336.1, 315.4 | 435.2, 429.7, 428.8 |
| eye height error, worst of three (%) | 0.4 | 0.6 | 2.3 |
| sampling margin, lane and model (ps) | 257.9, 269.1 | 227.7, 234.4 | 259.4, 262.2 |
| sampling margin error (%) | 4.4 | 2.9 | 1.1 |
| model's worst-case eye from its pulse (mV) | 342.7 | 297.2 | 362.8 |
| vctrl release step, drift over the compared bits (mV) | +0.11, -1.75 | +0.06, -0.20 | +0.24, -2.75 |
| energy (pJ/bit) | 20.3 | 17.1 | 23.9 |
| mean pad voltage, first PRBS7 period (mV) | 1.29 | 1.41 | 1.18 |

The CPU of each part of the same runs, in seconds:

| Part | tt | ss_hot | ff_cold |
|---|---|---|---|
| gain-loop search (agc bench's held runs) | 303 | 263 | 271 |
| block measurements for the model | 827 | 621 | 805 |
| training and the model's eye | 1 | 1 | 1 |
| transistor run (126 ns at tt and ss_hot) | 808 | 737 | 1033 (118 ns) |
| whole lane | 1940 | 1623 | 2112 |

The lane is over its budget of 22 CPU minutes and its limit of 25 minutes at every corner (35 minutes at ff_cold). The ff_cold run shared the machine with other simulations, and its transistor run cost 1033 s for 118 ns (956 s of analysis, 118 s of expansion, 41 s of parsing) against 1018 s for 126 ns before, so the 8 ns that the shorter hold removes do not show in its CPU.

On commit dbfd797, where every bench stands alone and the transmitter's first bit leaves at 1 ns in place of 2 ns, the lane at tt (`signoff sim signoff/hibex.toml lane --corner tt`, CTLE extracted, one ngspice run at a time on a shared machine) trained to PI code 2 and compared 136 bits with 0 bit and 0 edge errors. The data reach the slicers 1.6 UI earlier against the bench clock, so the half-rate CDR locks 0.6 UI (19.2 codes) lower than the 20 of the sign-off run on commit e1361b7, and the window holds one more word. The eye heights were 386.9, 380.5 and 381.7 mV at the code and one step either side (383, 375 and 389 mV on e1361b7), the model's 385.1, 377.3 and 388.4 mV, with errors of 2.1 % in eye height and 2.3 % in sampling margin (2.2 and 5.5 %). Release step +0.11 mV, drift -2.06 mV, 20.35 pJ/bit and 1.29 mV at the pads. It cost 2328 CPU s: 1045 in its code sweep, 146 in its search, 247 in the other block measurements and 887 in the transistor run (117 ns, 769 s of analysis, 101 s of expansion and 37 s of parsing).

The lane calls the block measurements with `informative=False`, which leaves out the first stage's transfer (and, before the blocks bench took every code from one sweep, codes 16 and 17 of its clock sweep), since they feed only the blocks bench's prints. At ff_cold the clock sweep came down from 560 to 451 s with that and trtol 20, while the transfer was only about 6 s of the 86 s that the DAC codes cost as operating points. The DC sweep of the DAC codes that followed (blocks bench notes) takes that part to 13 to 27 s, so the block measurements should come to about 730 s at ff_cold. The rest lies in the transistor run, which is as short as the hold, the word latency and 128 compared bits allow, and in the clock sweep.

## Failures met

### Loop released out of equilibrium

The first lane started vctrl alone from the search and let the rectifier start at its no-signal balance with hold released 20 ns after the data arrived. At tt vctrl stepped from 838 to 845 mV at release and then drifted by 27 to 43 mV over the compared bits, about 0.9 dB of gain. The deck now sets the initial conditions of vctrl, rect and ref to the search's settled values, and the loop amplifier's follower keeps its held output at vctrl. The data reach the slicer input while the loop is held. With the 1 ns flight the rectifier sees only about 4 ns of silence before the first bit, so rect dips by about 20 mV and is back within 2 mV of balance about 12 ns after the data arrive, at tt and at ss_hot. That is far sooner than the small-signal RC that the blocks bench measures (`rect_tau`, 22.6 ns at tt). Before the follower was merged, release stepped vctrl by +1.2 mV at tt (lane run at PI code 20, hold 24 ns after arrival). With the follower and a hold of 32 ns the step was +0.11 mV at tt and +0.06 mV at ss_hot. A hold of 24 ns, twice the rectifier's recovery, gave a release step of +0.24 mV and a drift of -2.75 mV at ff_cold (rect - ref 1.17 mV just before release). The hold is now the recovery itself, 12 ns, and at tt rect - ref was -0.68 mV just before release, the step +0.17 mV and the drift -1.32 mV (lane at tt on commit 0e4a913, schematic with the CTLE extracted); the results above give every corner.

### Pulse peak is not the eye centre

On the transistor CTLE and VGA (tt, 1 ns flight) the single-bit peak at the slicer input lies 39 ps after the centre of the PRBS7 eye, because residual post-cursor ISI moves the widest opening ahead of the peak. The timing of the lane (arrival, hold release, pad window) still comes from the pulse peak, while the sampling instant is the model's and the logic's to choose.

### Clocks late at ss_hot

At ss_hot ck0 once stayed at vdd from the operating point until 7.9 ns, although the interpolator's outputs swing from the start, because the bench clock started from a full low and the clock driver was slow to leave its operating point, so div_rst was released at 12 ns. With the bench clock at its mean from the start, ck0 falls first at 1.75 ns at ss_hot (clock path alone, schematic), and div_rst is released at 6 ns.

### Deserialiser word order

The transistor deserialisers count on the falling edge of their own clock. The lane once released div_rst 3/8 of a period after a ck0 rising edge, because they started in phase order only when it fell while ck0 was high and ck270 low. The divider now synchronises the release on ck0 and hands it to each deserialiser on its own phase (deserialiser notes), and the lane releases it at a fixed time, 12 ns until commit b71cec7 and 6 ns since. At ss_hot and PI code 44 that fell 307 ps after a ck0 edge, outside the old window, and the lane gave 0 bit errors and 0 edge errors (`signoff sim`, schematic).

### Cost of the transistor run

The lane at tt with a code sweep of its own (before training) took 1814 CPU seconds: 372 in the gain-loop search, 83 in a pulse run, 488 in a 32-code clock sweep and 871 in the 118 ns transistor run. `rusage all` in the transistor run gave 121 s of subcircuit and parameter expansion and 39 s of parsing before the first time point, since every kit FET instance carries its own binned models, then 837 s of analysis, 609 s of it in matrix load, over 12911 time points at 4.3 Newton iterations each. Loosening the truncation tolerance (trtol 20 against 7) on a 40 ns copy of the deck cut the analysis from 335 to 257 s and the time points from 4648 to 3755, and moved the slicer input by at most 1.0 mV (0.26 mV rms) and the ck0 edges by at most 1.6 ps. A 40 ps step limit on top of it gave 281 s, no better, so the 20 ps limit stays. The 126 ns run at tt now takes 109 s of expansion, 41 s of parsing and 695 s of analysis.

### CPU limit of a lane run

No bench run may take more than 25 CPU minutes (1500 s), and the lane is over it at every corner. Three attempts are recorded:

1. Up to commit 76ddde7: trtol 20 in the transistor run and the clock sweep, the hold cut from 32 to 24 ns, the blocks bench's informative parts left out of the lane, the DAC codes as one DC sweep. The lane went from 1940, 1623 and 2112 CPU s (tt, ss_hot, ff_cold; the Results table) to 1663, 1549 and 1989 s (.ci/run on 76ddde7).
2. Simulator settings (doc/notes/simulator.md): the kit's start-up settings, bypass, trapezoidal integration and a 40 ps step limit. None was taken: the first made every operating point of the search fall back to gmin stepping and evaluated devices more slowly, the others moved the gain loop's figures or the clock edges.
3. The bench clock now starts at its mean, so the clock sweep starts at 12 ns in place of 24 ns, and the clock sweep, the small-signal and DC runs and the slicers run beside the search and the front-end runs, with the search's two held runs side by side (blocks bench notes). With `signoff sim` at ff_cold on the schematic, with four other benches sharing the machine: 1914 CPU s (search 299, block measurements 728, transistor run 881) and 1333 s of wall time, against 2051 CPU s and 1732 s of wall time before the side paths. At tt, before the slicers and the held runs ran side by side: 1731 CPU s (search 145, block measurements 651, transistor run 930) and 1475 s of wall time. The figures are those of the runs before, but for the trained PI code at tt (19 against 20, since the clock phases moved by a few ps): 0 errors in 128 bits at both corners, eye heights 391, 386 and 389 mV at tt and 437, 430 and 439 mV at ff_cold.

In the .ci/run on commit e4d34ca, with the three attempts in, a lane run cost 1461 CPU s at tt (search 149, block measurements 565, transistor run 743), 1360 s at ss_hot (150, 521, 685) and 1711 s at ff_cold (272, 636, 797), so tt and ss_hot now come under the limit and ff_cold does not. In the .ci/run on commit 1a65f48, where the other benches ran at a lower priority, the lanes cost 1491, 1299 and 1721 CPU s (ff_cold: search 237, block measurements 589, transistor run 894) and all three ended 18 to 23 minutes into the run. The third attempt shortens the wall time, which the CI's 45 minutes need, but barely the CPU. What is left is the lane as the plan defines it: its own gain-loop search (145 to 300 s), every block measurement that the model takes (650 to 730 s) and a transistor run of 118 ns (880 to 1050 s), of which 36 ns are the clock's start, the hold of twice the rectifier's recovery and the word latency, and 82 ns the 128 compared bits. At ff_cold, where the search runs a second pair, that comes to 1700 to 2000 CPU s on this machine. Coming under 1500 s would take the lane training on the blocks bench's parameter file in place of its own measurements, a change to the plan that needs its review, or a transistor run shorter than its hold and compared bits. The row stayed on `signoff/pending` (`cpu-lane`) with these figures.

In the .ci/run on commit 92caf0f the lanes simulate the drawn CTLE's extraction and make the search and block measurements for the blocks runs as well, informative parts included (blocks bench notes, CPU). They cost 1801, 1672 and 2137 CPU s at tt, ss_hot and ff_cold: 856, 809 and 1095 s for the search and measurements and 945, 862 and 1042 s for the transistor run. Against 1a65f48 that is 310, 373 and 416 s more, while the blocks runs fell from 735, 659 and 891 s to under 5 s. The machine ran at a load of 12 to 16 for the first half hour, which inflates every CPU figure. The lane stays over the limit at every corner.

The lane now also makes the corner's interpolator sweep of all 64 codes, which the blocks and pi runs read, in place of its own 18-code sweep (sign-off time notes), and the corner's gain-loop search, which the agc point at the corner's temperature reads. `signoff sim` at tt on commit b23508b, with two other simulations on the machine: 2670 CPU s, 1656 s for the search, the sweep (1187 s) and the block measurements and 1010 s for the transistor run, and 27 minutes of wall time. The figures are those of the CI run on 92caf0f but for the model's agreement: PI code 20, 0 errors in 128 bits and 0 edge errors, eye heights 383.4, 374.6 and 389.2 mV, model errors 2.2 % on eye height and 5.5 % on sampling margin (1.3 and 3.4 % in that CI run, with the quarter-turn phase table), release step +0.17 mV, drift -1.30 mV.

A fourth attempt cut the lane where its cost arises (Cost, above): the sweep in one run from the operating point with the bench clock starting without net charge on the clock driver's coupled inputs, the bench clock without breakpoints, and the transistor run as short as the rectifier's recovery and the words' order allow. It took the lane at tt from 2328 to 1699 CPU s; the row stayed on `signoff/pending` (`cpu-lane`).

A fifth attempt took the transmitter's pattern and the control sources off breakpoints and held each code of the sweep 2.3 periods in place of 2.4 (interpolator notes, Cost). With the slicer's measurements now in steady state it took the lane at tt to 1469 CPU s on commit 122f08e, under the 1500 s limit and over the 1300 s aimed at. The sweep's CPU follows its simulated time, which its 20 ps step limit sets, and a shorter dwell would read codes still moving at ss_hot. The row stayed on `signoff/pending` (`cpu-lane`).

In the .ci/run on commit 0d4c416, on a machine with no other simulation running, the lanes cost 658, 604 and 794 CPU s at tt, ss_hot and ff_cold, under the 1300 s aimed at, and the row left the pending list; every other bench took about half its CPU of the run before as well (sign-off time notes).

### Time step

With a 5 ps step limit the transistor slice took about 9 CPU seconds per simulated nanosecond. We use a 20 ps limit with gear integration and the KLU solver. Against 5 ps at tt, the eye height of the PRBS7 period at the slicer input moved by 2.5 mV, the eye centre by 1 ps and the ck0 phase by at most 3 ps over four codes.
