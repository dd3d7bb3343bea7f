# Blocks bench notes

The blocks bench measures, at one corner, every block figure that the link model takes, writes them to `model_parameters.txt` in its run folder and runs the model on them (`hibex-model train` and `jtol`). It also prints the interpolator's figures from its own code sweep. Every measurement runs on the netlists that the sign-off command writes (the CTLE extracted, every other leaf cell from its schematic) with the cells' estimated wire loads, behind the 1 ns channel where the input matters. The bench makes everything it reads in its own run folder, and each ngspice run has a folder of its own under it, named after its deck.

`blocks.measure_all` does the measuring, and the lane calls it too. The code sweep (`clock_sweep.sweep`, interpolator notes) needs nothing else and starts first, in a thread of its own.

## Settled vctrl

The model closes its own gain loop from the block curves, so the bench runs no gain-loop search. It takes every figure near the vctrl where the model's loop settles on the bench's own curves:

1. The gain-loop survey (`agc.survey`, gain-loop notes) gives an estimate of the settled vctrl from DC sweeps of the front end and the PRBS7 loss that its small-signal response gives, and two operating points of the loop amplifier give its range (`blocks_survey`, `agc_reach`, 16 CPU s at tt).
2. The front run holds vctrl 10 mV below that estimate for one PRBS7 period and 10 mV above it for the next. Each window gives a fitted pulse, the eye and a point of the rectifier's curve, and the quiet stretch before the first bit gives the curve's zero-swing point.
3. The model's loop settles where the loop amplifier's current, at the rectifier error for the swing that the pulse gives scaled by the VGA's gain, crosses zero (`blocks.loop_root`, the same tables and interpolation as the model). The bench solves that on the measured curves and takes the pulse of the window nearer in gain.
4. Where that root lies more than 0.5 dB of VGA gain from both windows, the front end runs once more at the root (`blocks_front_settled`), which adds a third point to the curve, and the noise is taken there. Otherwise the noise is read at the root on the line in dB between its two windows' figures.

The model's pulse is scaled by the VGA's gain to wherever its loop settles, but its shape is the window's. At tt, with windows 20 mV either side of the estimate and so 0.8 dB from the root, the lower and the upper window's pulse gave jtol_log10_ber -923 and -893 and a model vctrl of 746.3 and 741.9 mV, where a front run at the root gave -916 and 742.5 mV (scratch runs with the code sweep's phases taken from the run of 998ad24, schematic). The windows therefore lie 10 mV either side, and 0.5 dB is the limit for a second front run. At none of the three corners below did the root lie further than 0.5 dB from a window.

The lane keeps the gain-loop search (`agc.settle_vctrl`) and calls `measure_all` with its result. The front run then has one window at the search's vctrl, the slicers take the search's common mode, and the rectifier's curve takes the search's held runs as well.

## Measurements

The small-signal and DC runs run beside the loop and front runs, and the slicers start once the front run has given their common mode. A bench runs at most four ngspice runs at once, each with one thread. The CPU of each part is read from its own runs (`benchlib.run_process`).

| Entries | Deck | How |
|---|---|---|
| `pulse`, `pulse_vctrl` | `blocks_front` | PRBS7 from the transmitter's first bit (+-400 mV, 80 ps edges), pad to slicer input with hold set and vctrl forced, two windows of one PRBS7 period (the first after 24 bits, the second 8 bits after the first, vctrl stepping in between). The four slicers load the VGA with their clocks held low through 50 ohm. `hibex-measure pulse-fit` fits a 32 UI pulse at UI/64 by least squares to each window against every bit from the first, so the front end's compression at the PRBS7 swing is in it |
| pad delay, slicer-input delay, eye centre | `blocks_front` | peaks of the pulses fitted at the pads and at the slicer input, and the eye centre of the window, which time the lane |
| `vga_vctrl`, `vga_gain_db` | `blocks_small` | AC gain from the CTLE output to the slicer input at 400 MHz, 13 vctrl points from 0.3 to 1.5 V, whole front end behind the channel |
| `noise_rms` | `blocks_small` | `.noise` of the whole front end behind the channel and the transmitter's 2 x 50 ohm, integrated from 100 kHz to 20 GHz at the slicer input at each window's vctrl, default solver |
| `rect_swing`, `rect_error` | `blocks_front` | mean rect - ref against the PRBS7 eye amplitude: no signal (before the first bit) and each window (lane: and the search's held runs). rect is an RC node, so the value it heads for is rect + tau d(rect)/dt, and its mean over the window is the window mean plus tau times the net change over the window length |
| `rect_tau` | `blocks_loop` | 3 dB corner of the rect node's impedance (AC current probe), tau = 1 / (2 pi f) |
| `ota_input`, `ota_current` | `blocks_loop` | DC sweep of the loop amplifier's rect input from ref - 0.3 V to ref + 0.3 V in 5 mV steps, its ref from the rectifier, vctrl forced at the survey's estimate, the VGA's control input as its load |
| `vctrl_range` | `blocks_loop` | DC sweeps of vctrl with rect 0.2 V either side of ref: the farthest vctrl in each direction at which the amplifier still gives a tenth of its current at the pulse's vctrl |
| `loop_cap` | `blocks_loop` | imaginary part of the vctrl node's admittance at 1 MHz, hold low |
| `chain_offset`, `dac_offset` | `blocks_small` | CTLE output differential with cal_en set, one DC sweep of a code source from -31 to +31 whose behavioural sources set the DAC's sign-magnitude controls through 1 kohm |
| first-stage compression | `blocks_small` | DC sweep of the transmitter's pattern source from -1.7 to +1.7 V (about +-0.8 V at the pads), `hibex-measure compression` of the first stage's output against the pad differential, 1 dB |
| `slicer_offset`, `trim_offset` | `blocks_slicer_anchors`, `blocks_slicer_codes` | mean of the thresholds after a zero and after a one, each by bisection in the decision that follows a preset decision with the clock running, four slicers a run (slicer notes) |
| `aperture` | `blocks_slicer_anchors` | the same search on a slicer whose input ramps through zero at 0.25 mV/ps near the clock edge under test, so the threshold reads the effective sampling instant off the ramp |
| `sensitivity` | `blocks_sensitivity` | the smallest input beyond the threshold, worse sign, whose decision the SR latch holds before the reset phase starts, over 10 mV to 1 uV (slicer notes) |
| `phase_d0`, `phase_e0`, `phase_d1`, `phase_e1` | `clock_segment0` to `2` | settled rising mid-rail crossing of ck0, ck90, ck180 and ck270 at their slicer pins after the bench clock I's rising zero crossing, for every code, from the bench's own code sweep (interpolator notes) |

The slicer decks drive each slicer through 300 ohm and 5 fF a side from the slicer-input common mode of the front run's first window, and clock it at 800 MHz through 50 ohm and 15 fF with 60 ps edges. The nominal slicers are one cell with equal loads, so the four entries of `slicer_offset` are one figure.

The bench prints two checks of the sweep beside its figures: how far a quarter turn of codes lies from the next clock (`pi_symmetry_ps`, the largest over every code, since sixteen codes move every interpolator output by a quarter period) and how far the codes that two segments both read agree (`pi_repeat_spread_ps`).

## Figures

The figures below come from one run at each corner on commit 87331b8 (`signoff sim signoff/hibex.toml blocks --corner C`, CTLE extracted, every other cell from its schematic, `HIBEX_SIMULATIONS=1`, two such runs side by side on a machine that other simulations shared), against one run at each corner on commit 998ad24, where the bench took its figures at the gain-loop search's settled vctrl and read the slicer at the first decision after reset. The error rate and the settling time come from the model on the measured figures, every other figure from the netlists. The error rate is an estimate from Gaussian tails over 2^20 bits, with the 1.5 ps rms random jitter and the measured `noise_rms`, and 0.25 UIpp of sinusoidal jitter at 20 MHz with a 300 ppm offset.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `inl_ui`, `step_ui`, `max_step_ui`, `lost_divider_cycles` | 0.027556, 0.031419, 0.046053, 0 | 0.038874, 0.031478, 0.051150, 0 | 0.035195, 0.031456, 0.051316, 0 |
| `jtol_log10_ber`, estimate (model) | -942.9 | -530.1 | -874.5 |
| `jtol_log10_ber` with the search, 998ad24 | -953.5 | -532.6 | -806.5 |
| `agc_settling_us` (model) | 0.386 | 0.786 | 0.320 |
| `agc_settling_us` with the search | 0.441 | 0.816 | 0.335 |
| settled vctrl, model (mV) | 741.7 | 686.6 | 856.2 |
| settled vctrl with the search: search / model (mV) | 744.4 / 740.7 | 690.0 / 686.7 | 872.6 / 857.7 |
| the front run's windows / the model's loop on their curves (mV) | 734.7 and 754.7 / 743.0 | 691.7 and 711.7 / 690.9 | 814.1 and 834.1 / 853.4 |
| model's PI code after training (with the search) | 2 (2) | 59 (58) | 6 (6) |
| first-stage 1 dB compression at the pads (mVppd) | 596 | 624 | 608 |
| PRBS7 eye height / amplitude at the slicer input, the pulse's window (mV) | 372.4 / 429.8 | 323.0 / 418.4 | 402.7 / 463.9 |
| fitted pulse peak and its time after the bit start (mV, ps) | 215.3, 2226.6 | 209.3, 2304.7 | 232.3, 2187.5 |
| pulse fit residual (mV rms) | 4.52 | 5.49 | 2.78 |
| VGA gain at 0.3 / 1.5 V, 400 MHz (dB) | -11.51 / 16.27 | -8.92 / 14.57 | -11.24 / 16.57 |
| noise at the slicer input (mV rms) | 2.06 | 2.00 | 2.20 |
| rectifier filter (ns) / capacitance at vctrl (pF) | 22.6 / 1.205 | 30.7 / 1.353 | 16.7 / 1.069 |
| slicer offset (mV) / trim at +1 and +15 (mV) | -0.055 / 7.59, 79.14 | -0.039 / 5.73, 53.20 | -0.078 / 9.55, 102.79 |
| aperture (ps) / sensitivity (uV) | 50.2 / 1 | 86.5 / 5.63 | 30.8 / 1 |
| quarter turn of codes against the next clock / two readings of a code (ps) | 10.3 / 5.3 | 12.6 / 13.3 | 8.2 / 4.1 |

The interpolator's figures are those of the runs on 998ad24 to every digit, since the sweep did not change.

### What moves

We swapped groups of entries from each new parameter file into the one of 998ad24 and ran the model again (`hibex-model train` and `jtol`, 4 s a pair), which separates the two changes:

| Entries from the new run | tt: jtol, settling (us), vctrl (mV) | ss_hot | ff_cold |
|---|---|---|---|
| none (998ad24) | -953.5, 0.441, 740.7 | -532.6, 0.816, 686.7 | -806.5, 0.335, 857.7 |
| the slicer's, in steady state | -900.3, 0.441, 741.0 | -542.2, 0.816, 686.6 | -838.1, 0.336, 859.7 |
| the front end's and loop's, without the search | -906.1, 0.386, 741.5 | -528.3, 0.786, 686.6 | -892.8, 0.321, 854.1 |
| all (this commit) | -942.9, 0.386, 741.7 | -530.1, 0.786, 686.6 | -874.5, 0.320, 856.2 |

- The model's settled vctrl moves by 1.0, 0.1 and 1.5 mV. It lies within 4.3 mV of where the bench's own solution on the same curves puts it (1.3, 4.3 and 2.8 mV), since the bench takes the eye amplitude of the window where the model takes that of its pulse. At ff_cold the model's loop settles 15 mV below the search's root with either bench, and the survey's estimate lay 29 mV below the model's root and 49 mV below the search's.
- The settling time falls by 15 to 55 ns, all of it from the rectifier's curve: its two points lie 20 mV apart about the root, where the search's held runs lay 40 mV apart, and the curve is steeper there (0.38 against 0.32 mV of rect - ref a mVppd at tt), so the loop's last approach is faster. The model reports the time on a 15 ns grid.
- The error-rate estimate moves by 1 % at tt, 0.5 % at ss_hot and 8 % at ff_cold. At tt the aperture alone (50.2 in place of 55.3 ps) moves it to -900, and the new pulse alone to -902, and the two together nearly cancel. At ff_cold the noise moves it most: the search's bench took the noise at the search's vctrl, 15 mV above where the model settles, and this one takes it at the model's root (2.20 in place of 2.28 mV rms, -857 alone). The estimate follows the pulse's fine shape: at ss_hot the pulse of the same window taken with a 40 ps step limit, or with the transmitter's pattern free of breakpoints, moved it to -467 and -441, although the fitted peak moved by 0.3 and 0.2 % (Cuts not made).
- The PI code moves by one step at ss_hot, where the search's pulse and the window's lie 1.7 mV apart; the code is the rounded mean of the last 16 words' codes and can fall either side with such a change.

### On the smaller decode

The interpolator's smaller decode (485 transistors) and the gain-loop survey's new estimate, which adds the rectified PRBS7 loss from the front end's small-signal response (gain-loop notes), came in with the merge at 10d2454. We ran the bench again on them, at ss_hot on 10d2454 and at tt and ff_cold on 92928db, which differs only in the front run's check of the slicer-input delay (`signoff sim signoff/hibex.toml blocks --corner C`, CTLE extracted, every other cell from its schematic, `HIBEX_SIMULATIONS=2`, one bench at a time):

| Figure | tt, 87331b8 | tt, 92928db | ss_hot, 87331b8 | ss_hot, 10d2454 | ff_cold, 87331b8 | ff_cold, 92928db |
|---|---|---|---|---|---|---|
| `inl_ui`, `step_ui`, `max_step_ui`, `lost_divider_cycles` | 0.027556, 0.031419, 0.046053, 0 | 0.027509, 0.031452, 0.045017, 0 | 0.038874, 0.031478, 0.051150, 0 | 0.038465, 0.031514, 0.049125, 0 | 0.035195, 0.031456, 0.051316, 0 | 0.035628, 0.031471, 0.051340, 0 |
| `jtol_log10_ber`, estimate (model) | -942.9 | -868.3 | -530.1 | -527.0 | -874.5 | -897.7 |
| `agc_settling_us` (model) | 0.386 | 0.381 | 0.786 | 0.711 | 0.320 | 0.260 |
| survey's estimate / the model's loop on the windows' curves / model (mV) | 744.7 / 743.0 / 741.7 | 742.1 / 740.7 / 739.2 | 701.7 / 690.9 / 686.6 | 677.1 / 689.2 / 686.2 | 824.1 / 853.4 / 856.2 | 855.9 / 858.6 / 868.6 |
| the pulse's window (mV), its fitted peak (mV at ps) | 734.7, 215.3 at 2226.6 | 752.1, 232.9 at 2226.6 | 691.7, 209.3 at 2304.7 | 687.1, 204.1 at 2304.7 | 834.1, 232.3 at 2187.5 | 865.9, 255.1 at 2187.5 |
| model's PI code after training | 2 | 1 | 59 | 58 | 6 | 39 |
| noise at the slicer input (mV rms) | 2.06 | 2.04 | 2.00 | 1.99 | 2.20 | 2.22 |
| quarter turn of codes against the next clock / two readings of a code (ps) | 10.3 / 5.3 | 7.8 / 5.0 | 12.6 / 13.3 | 12.1 / 12.6 | 8.2 / 4.1 | 6.3 / 3.8 |

Every other figure of the table above moved by 2 % or less, but for the eye height and amplitude of the pulse's window, which follow the window (399.6 and 464.9 mV at tt, 315.7 and 408.0 mV at ss_hot, 440.6 and 509.4 mV at ff_cold). At ff_cold the survey's new estimate lies 32 mV higher and 3 mV from the bench's root, and the model's PI code moves from 6 to 39. Thirty-two codes are one UI, which only swaps the bits of the two data clocks, so the sampling instant lies 24 to 30 ps later in the eye (ck0 10 ps after clock I at code 39, against 605 ps at code 6 on 87331b8). Swapping entries between the parameter files as above separates the two changes. At tt the new phase table alone moves the estimate from -942.9 to -846.3, and the new front-end and loop figures alone to -894.0. At ss_hot they give -519.0 and -536.5, and the settling time falls to 0.711 us with the front end's figures alone, since the windows now lie 20 mV lower about the root and the rectifier's curve has other points.

At tt the bench takes the upper window's pulse although its own root from that window's amplitude, 740.7 mV, lies nearer the lower window (0.31 against 0.40 dB). The root from the lower window's amplitude, 743.2 mV, had pointed the other way, and the bench solves once more with the window it picks but does not pick again. Both lie within 0.5 dB, and the lower window's pulse gives -855.6 and PI code 2 in the model.

## CPU

Seconds of ngspice CPU for each part, read from each part's own runs, for the runs above. The model's training and jitter run took 3 to 5 s together. Each run on 87331b8 shared the machine with one other bench run and other simulations, and the runs on 10d2454 and 92928db with other simulations, so the figures carry up to about 12 % of load.

| Part | tt, 92928db | ss_hot, 10d2454 | ff_cold, 92928db | ss_hot, 10d2454 with the CTLE fault |
|---|---|---|---|---|
| code sweep, three segments | 953 (330, 322, 302) | 851 (289, 280, 282) | 962 (327, 320, 315) | 883 (298, 278, 307) |
| survey and reach | 17 | 17 | 16 | 18 |
| pulse and PRBS7 front run | 140 | 143 | 125 | 172 |
| VGA gain and noise, DAC codes and first-stage transfer | 43 | 34 | 68 | 42 |
| loop amplifier, filter and capacitance | 18 | 17 | 18 | 18 |
| slicers: thresholds, aperture, sensitivity | 119 | 113 | 116 | 117 |
| whole bench | 1296 (11.7 min) | 1181 (11.5 min) | 1309 (11.4 min) | 1255 (13.0 min) |

The sweep's netlist does not change with the CTLE fault, so its 883 against 851 s at ss_hot, and 1066 against 953 s at tt (Planted faults), show how much the machine's load moves these figures. The code sweep is 72 to 74 % of the bench at every corner, and alone it takes more than the 600 s that a blocks run is allowed. The smaller decode took 8 to 11 % off it against the runs on 87331b8. Without the sweep the bench takes 343 s at tt, 330 s at ss_hot and 347 s at ff_cold. With two simulations at once, two segments of the sweep take both at the start, so the other parts wait about five minutes and then run beside the third segment.

Earlier runs, at most one or two simulations at once:

| Part | tt, 998ad24 | tt, 87331b8 | ss_hot, 998ad24 | ss_hot, 87331b8 | ff_cold, 998ad24 | ff_cold, 87331b8 |
|---|---|---|---|---|---|---|
| code sweep, three segments | 1063 | 1035 | 1004 | 951 | 1219 | 1051 |
| gain-loop search: survey, reach, held runs | 130 (2 held runs) | | 150 (2) | | 310 (4) | |
| survey and reach | | 16 | | 12 | | 13 |
| pulse and PRBS7 front run | 99 | 164 (two windows) | 86 | 151 | 108 | 162 |
| VGA gain and noise; DAC codes and first-stage transfer | 27; 26 | 41 (one deck) | 28; 15 | 36 | 33; 68 | 69 |
| loop amplifier, filter and capacitance | 20 | 16 | 18 | 21 | 21 | 16 |
| slicers: thresholds, aperture, sensitivity | 86 | 108 | 88 | 130 | 104 | 134 |
| whole bench | 1456 | 1384 | 1393 | 1305 | 1867 | 1446 |

Without the code sweep the bench took 345 s at tt, 350 s at ss_hot and 395 s at ff_cold, against 393, 389 and 648 s with the search and the first decisions; at ff_cold the search needed four held runs. The cuts, each with its figure at one corner:

- **No search.** The search made its survey, two operating points and at least one pair of held runs of one PRBS7 period each, 130 s at tt and 310 s at ff_cold. The bench keeps the survey and the operating points (16 s) and adds one PRBS7 window to the front run (164 against 99 s at tt, the single bit left out, below).
- **The single bit.** The pulse and delays come from fits to the PRBS7 window, so the front run no longer sends a single bit 16 UI ahead of the pattern (16 of 175 UI of a one-window run). The fitted pulse's peak lay 1.1 ps from the single bit's at tt, and the pad's fitted peak 1.6 ps.
- **One small-signal and DC deck.** The VGA's points, the noise, the DAC codes and the first-stage transfer share one netlist expansion, about 10 s each: at tt 41 s in place of 27 and 26 s, for 9872 Newton iterations against 8407 (two noise runs now, and the transfer through the channel).
- **Slicer sessions.** Each slicer run holds four slicers and alters their codes, presets and levels from one search to the next, so four runs (the clock's crossing, anchors, other codes, sensitivity) expand a netlist where eleven did. The searches take a 20 ps step limit with trtol=1 (slicer notes: 13.2 s in place of 35.8 s at 5 ps for the same 14-step search at tt), and codes between the anchors search a bracket of 10 mV. Against the first decisions they read two thresholds a code, each in a transient of 1.84 ns against 0.82 ns, so the slicers still take 108 s at tt against 86 s.

### Cuts not made

- A 40 ps step limit with trtol=20 in the front run, as in the gain-loop search's held runs, took 28 % off it at ss_hot (27086 against 37479 Newton iterations) and moved the fitted pulse's peak by 0.3 % and the window's eye height by 1.3 %, but moved jtol_log10_ber from -526 to -467 and the PI code by one step.
- The transmitter's pattern as a behavioural source without breakpoints (the gain-loop search's held runs) took 26 % of the iterations off the front run at ss_hot and moved the fitted peak by 0.2 % and jtol_log10_ber from -526 to -441.
- Every operating point of the small-signal deck falls back to dynamic gmin stepping (25 times a run at tt, about 500 Newton iterations each), which is most of its 41 s. With the offset DAC's controls left floating the operating point converges directly, with them driven at code 0 it does not, even with nodesets on the DAC's internal nodes. We did not trace it further.

## Planted faults

`tests/faults/ctle_hp_cap.patch` enters the CTLE's high-pass capacitors, in both stages, as 0.4 x 0.4 um (about 0.3 fF in place of 200 fF), in the schematic and in the layout. We applied it to copies of the project on 10d2454 (ss_hot) and 92928db (ff_cold and tt), ran `make layout` there and ran the blocks bench in each copy with `signoff sim` (CTLE extracted):

| Figure | ss_hot | ff_cold | tt |
|---|---|---|---|
| survey's estimate (mV), without the fault in parentheses | 1020.7 (677.1) | 1118.7 (855.9) | 982.0 (742.1) |
| lower window: eye height / amplitude at the slicer input (mV) | -104.6 / 349.9 | -75.6 / 408.2 | -92.7 / 389.3 |
| the model's loop on the windows' curves (mV) | 971.8, 0.41 dB from the lower window | 1291.7, 1.22 dB from the upper window | 1002.4, 0.14 dB from the upper window |
| second front run: eye height / amplitude (mV) | none | -93.1 / 481.2 at 1291.7 mV | none |
| the model's loop on every curve (mV) | 971.8 | rails at 1782.7 | 1002.4 |
| fitted pulse at the slicer input (mV at ps) | 178.2 at 2421.9 (204.1 at 2304.7) | 245.2 at 2334.0 (255.1 at 2187.5) | 205.1 at 2373.0 (232.9 at 2226.6) |
| noise at the slicer input (mV rms) | 2.90 | 3.25 | 2.99 |
| model: READY / vctrl (mV) / PI code | no / 877.9 / 2 | no / 1782.7 / 49 | no / 983.4 / 8 |
| `jtol_log10_ber` (row at most -12) | -0.87, missed | -0.90, missed | -0.91, missed |
| `agc_settling_us` (row at most 2) | 1.956, met | 0.930, met | 1.476, met |
| CPU s, of it the sweep | 1255, 883 | 1532, 1031 | 1451, 1066 |

The survey already sees the fault: the rectified PRBS7 loss from the front end's small-signal response is 10.0 to 10.4 dB where it is 3.1 to 5.3 dB without it, so the windows lie 240 to 344 mV higher. The eye at the slicer input is closed in every window. The model's training ends without READY (error code 7, cal_fail clear), `jtol` runs at the codes that the logic left, and the jitter-tolerance row fails on its figure. The interpolator rows and the settling row are met, the latter at ss_hot by 1.956 against 2 us. `hibex-model train` exits 0 when the logic does not reach READY, so the bench prints both model rows in that case as well, together with `model_ready`. The lane, which needs trained codes, still stops there.

At ff_cold the second front run's point shows that the rectifier error stays negative at 481 mVppd, so on all three points the bench's solution rails at the top of the loop amplifier's range (1782.7 mV), where the model's own loop also ends. The bench makes no third front run, so the model's pulse is that of 1291.7 mV scaled by the VGA's gain, and the noise is read there. At ss_hot the model settled at 877.9 mV where the bench's solution on the same curves gave 971.8 mV. With the eye closed, the model's swing and the window's eye amplitude no longer agree, and we did not trace it further.

Before the bench took the search out, it ran the gain-loop search (`agc.settle_vctrl`) under this fault. At tt on 3ccd71c the search settled at 985 mV, and the model gave -0.90. At ss_hot, in the sign-off run on the main line before b0e80dd was merged, the search stopped the bench with "5 pairs of held runs left the root without a pair of runs within 40 mV around it", so the row failed on a crash and not on its figure. The bench now runs no search, and neither the survey's estimate nor the model's loop on the measured curves can refuse: a loop with no root is taken at the end of the range where it rails.

The slicer-input delay also came near a limit under this fault. The front run placed vctrl's step between its windows for a delay of up to 4 UI (2.5 ns), and refused a longer one, and the fault put it at 2421.9 ps at ss_hot (2304.7 ps without it). The front run now refuses only a delay that would put a step of vctrl inside a window or a window past the end of the run (1 to 3.75 ns), since a slow front end is a result for the model to judge.

`tests/faults/pi_weights.patch` names Gray bits 1 and 2 of the interpolator in each other's place in its port list. In a copy on 92928db (`make generated`) the bench at ss_hot gave `inl_ui` 0.1777 UI against the row's 0.083 (0.0385 without the fault) and `max_step_ui` 0.3534 UI against 0.0625, so both rows fail on their figures, while `step_ui` (0.0310) and the divider's row are met. The model still trained to READY (PI code 56) on the faulty phase table, and `jtol_log10_ber` read -1.70, so the jitter-tolerance row fails as well. The run took 1247 CPU s, 912 of them the sweep.

## Failures met

The cases below are the ones where a measurement did not work at first. Figures are from scratch runs at tt on the schematic (build/dev), unless a run is named.

### Subcircuit expansion grows faster than the deck

The first slicer search put all 32 slicers (one for each trim value, one for the aperture) into one deck and ran one deck for each bisection step. One such run spent 145 s in ngspice's subcircuit and parameter expansion and 16 s in the analysis (`rusage all`). The expansion time grows faster than the number of kit devices: 3.9 s for four slicers, 11 s for eight. The search now runs its nine bisection steps inside one ngspice run (alter, then a fresh transient from the operating point) for groups of four slicers, about 12 s a group. The same expansion costs the clock sweep 85 s of expansion and 31 s of parsing before its 340 s of analysis, and it will weigh on any deck that holds the whole slice.

### A measure on a node pair

`meas tran ... find v(a, b) at=...` stops with "bad syntax of WHEN" in ngspice 45. The decision is now a `let` vector, v(latch_n) - v(latch_p), that the measure reads.

### The clocks still drift after start-up

With the code sweep starting at 12 ns (as in the lane's own sweep), ck90 at codes 0 to 3 lay 22, 16, 11 and 8 ps before ck0 at codes 16 to 19, although sixteen codes are exactly a quarter turn in the interpolator. ck0 was still moving by several ps a period at 12 ns (its edges before 12 ns read 473, 500, 521, 535, 546, 556, 564 and 570 ps after clock I), as the clock driver's coupled bias settled. Starting at 18 ns left 9.0 ps at tt but 35.7 ps at ss_hot, where ck0 still moved 5 to 7 ps a period at 18 ns and ck180 moved the other way (first complete blocks runs at tt and ss_hot, schematic). The sweep now starts at 24 ns and reads codes 0 and 1 again at its end.

The cause was the bench clock, not the clock path. `bench_clock` held its differential at the full low level until its first edge, so the operating point found the interpolator's outputs and the clock driver's preamps switched to one side, and once the clocks ran, the preamps' mean outputs stepped by about 0.18 V into the coupled inverter inputs, which then settled through their 24 kohm and 200 fF (in the clock sweep cut to 30 ns at tt: in0 averaged 0.985 V and in180 0.638 V over the first period against the trip point's 0.809 V, and came within 5 mV of it after about 20 ns). In a receiver the clock runs long before data, so this start-up belongs to no figure. `bench_clock` now holds the differential at zero until its first edge crosses zero. From that start ck0 read 607, 605, 604, 602 ps over its first periods and stayed within 1 ps of 596 ps from 13 ns on, against 474 ps rising to 594 ps before, and the phases it settled to lay within 3 ps of the old ones at 25 ns (same deck, tt, schematic). The sweep now starts at 12 ns and still reads codes 0 and 1 again at its end.

### The first edge after a code change

The first sweeps read each code from the last 1.05 periods of its dwell. The first rising edge after a change can still belong to the last code, on its way through the clock driver: at ss_hot ck0 read 747 then 774 ps at code 1, and 772 then 797 ps at code 2, the first of each pair being the last code's phase. A window that opened just before the end of the first period could hold both edges and average them. The bench then read the one edge between 1.1 and 2.1 periods after the change.

That fixed window failed in turn at ss_hot. In the clock waveform of the ss_hot run at commit 0c95925 (schematic), ck180's edges at code 9 lay 1.098 and 2.101 periods after the change, so the window held none. The edges of that waveform and of the tt and ff_cold runs at f94ceb7 show how far a change reaches:

- a new code reaches the pins part way 0.8 period after its change at ss_hot and wholly by 0.95 period, and at ff_cold it is part way there from about 0.45 period, so an edge in the first period can carry the last code;
- no pin shows the next code within 0.2 period of its change at any of the three corners (the edges there lie within 4 ps of the edge a period before);
- a one-code step moves an edge by 10 to 30 ps, and at ss_hot ck180's edges drift from 0.95 to 1.2 periods after the change over codes 0 to 17.

The window is now centred on the predicted edge. Re-read that way, the same waveform gives ck180 345 ps at code 9 (the edge 2.101 periods after the change), and every other reading is the one that the fixed window gave.

### A held sweep of the rectifier was too dear

A held run of the front end with vctrl stepped through 0.5, 0.76, 0.96 and 1.3 V, one PRBS7 period each, cost 206 CPU seconds at tt (it gave rect - ref of -154, -29, 38 and 66 mV at 88, 348, 566 and 868 mVppd). The bench then took the rectifier's curve from the gain-loop search's own held runs, and now takes it from the front run's two windows (below).

### Pulse span

With a 24 UI span the fitted pulse still carried 1 to 2 mV at its end, the channel's slow tail, so the span is 32 UI. The fit has about 150 equations for each of its 33 unknowns a phase.

### The fault in one stage

A first version of the CTLE fault shrank only the first stage's high-pass capacitors. At tt and vctrl 0.86 V the PRBS7 eye at the slicer input still opened 152 mV (against 393 mV without the fault), which would not fail the jitter-tolerance row. With the capacitors of both stages shrunk the eye closes (-42 mV at the same vctrl), and that is the planted fault.

### The first stage's transfer ended too soon

The first-stage transfer first swept the pads to +-0.3 V (600 mVppd). At tt the stage compressed by 1 dB at 598 mVppd, just inside, and at ff_cold not at all, so the measurement failed there. The sweep now reaches +-0.8 V at the pads.

### The loop amplifier's clamp

Once the loop amplifier's output clamp was in (it drives back past 1/4 and 11/12 of vdd), the largest current of the range sweep was the clamp's, up to 28 uA at 0 V, and a tenth of it cut the range at 0.47 V. The range ends are now where the current falls to a tenth of its value at the settled vctrl.

### The rectifier's curve from the front run's own waveform

We first tried to take the rectifier's curve without a second window. Its DC transfer (rect - ref against a DC differential at its input, from a DC sweep) applied sample by sample to the front run's slicer-input waveform put rect - ref 15.4 mV above the transient's own figure at tt, and 12.1 and 13.8 mV above it for the search's held runs, so the rectifier is too slow to be taken as memoryless at 1.6 Gb/s. Scaled copies of the front run's waveform also rectify with a slope of 0.40 mV a mVppd where held runs at other vctrl give 0.32, since the VGA's waveform changes with its gain. A transient of seven rectifiers and loop amplifiers fed from scaled copies of the waveform cost 348 CPU s at tt, most of it in the sources' 16000 breakpoints, and gave rect - ref of -11.7 mV where the front run gave +1.5 mV, since the seven rectifiers shared one bias leg. The curve now comes from the front run's second window, at another vctrl, through the VGA itself.

### Windows 20 mV either side

The first front run held vctrl 20 mV either side of the survey's estimate, as the search's pairs did. At tt the model's loop then settled 0.8 dB from both windows, so every run would have made the second front run at the root. With a 40 ps step limit in those front runs (Cuts not made) the upper window's pulse also trained the model to PI code 3 where a run at the root gave 2.

### Regeneration never limits the slicer

We first timed the slicer's internal set and clear nodes, from the operating point. Even 50 uV set the SR latch 277 ps after the clock at tt, so a deadline of half a clock period gave no figure. The bench then timed q itself, in the second clock cycle after a first cycle that set q the other way, against half a clock period, and gave the smallest level tried, 1 uV, at every corner. Those levels were taken from the threshold of the first decision after reset, up to 2 mV from the threshold of a decision that follows another, so clock to q stayed near 553 ps at ss_hot from 100 uV down to 1 uV. The slicer notes give the deadline that the circuit sets and the levels as now read.

### The bench clock crossed zero before it started

On commit 44c6bfc the blocks bench at tt stopped after its code sweep with "the reference does not run at the period" (`signoff sim`, schematic). The bench clock I sits at zero before its first edge, and in that run the solver's rounding (a few 1e-16 V) crossed zero upward six times in the first 0.31 ns, so six of the 159 rising crossings that `hibex-measure interpolator` took for its reference lay off the period and their mean phase fell under 0.99. The reference now takes only the crossings within the code schedule, as the pins already did. A unit case puts a rise of the reference before the first window; it failed on the old tool and passes on the new one.

### A rectifier curve that fell at its end

The lane gives the model a rectifier curve made of the quiet point, the front run at the settled vctrl and the gain-loop search's held runs. The settled vctrl lies between the last two held runs, and at 2 Gb/s and tt it lay 0.1 mV from one of them (756.9 and 757.0 mV, commit c9e4e6f). Their swings agreed within 0.4 %, but rect - ref read -0.47 mV in the front run and +3.87 mV in the held run, because each reads it in its own window. The curve then fell over its last segment, and the model, which carries the curve on past its end, ran its loop to the top rail (vctrl 1678.8 mV, model eye 189 % above the lane's, `runs/lane_2g/tt.txt` of commit c58c27e). Points within 1 % of one swing are now averaged into one (`blocks.rect_curve`), and the model refuses a rect_error that does not rise.
