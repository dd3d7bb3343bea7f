# Blocks bench notes

The blocks bench measures, at one corner, every block figure that the link model takes, writes them to `model_parameters.txt` in its run folder and runs the model on them (`hibex-model train` and `jtol`). Every measurement runs on the schematic netlists of the leaf cells with their estimated wire loads, behind the 1 ns channel where the input matters. The bench first finds the settled vctrl with the gain-loop bench's held-run search (`agc.settle_vctrl`, four or five held runs) and takes the front end's pulse at that vctrl. `measure_blocks(env, vctrl)` in `benches/blocks.py` does the measuring alone, so the lane can use it too (`measure_all` also returns the front end's delays and the clock phases). `front_end_timing` and `clock_phases` return what the lane's own runs gave before (pad and slicer-input delays and eye centre, ck0's phase against code). The lane calls `measure_all` with `informative=False`, which leaves out the two parts that feed only this bench's prints and not the parameter file: the first stage's transfer (`ctle1_compression_mvppd`, DR-15) and codes 16 and 17 of the clock sweep (`pi_symmetry_ps`).

## Measurements

The runs go on three paths side by side, each ngspice run with one thread: the code sweep of the pi bench, which needs nothing else, starts before the gain-loop search (or is read where another run of the corner has made it); once the search has settled vctrl, the small-signal and DC runs go on one path, the slicers on another and the loop and front-end runs on the main one. The CPU of each part is read from its own runs (`benchlib.run_process`), so the parts that the bench prints do not mix the paths.

| Entries | Deck | How |
|---|---|---|
| `pulse`, `pulse_vctrl` | `blocks_front` | One transmitter bit of +400 mV from zero at 2 ns, then 151 bits of PRBS7 from 16 UI later, pad to slicer input with hold set and vctrl forced. The four slicers load the VGA with their clocks held low. `hibex-measure pulse-fit` fits a 32 UI pulse at UI/64 by least squares to the PRBS7 part, so the front end's compression at the PRBS7 swing is in it |
| pad delay, slicer-input delay, eye centre | `blocks_front` | pulse peaks of the single bit at the pad and the slicer input, and the eye centre of the PRBS7 part, as the lane took them before |
| `vga_vctrl`, `vga_gain_db` | `blocks_small` | AC gain from the CTLE output to the slicer input at 400 MHz, 13 vctrl points from 0.3 to 1.5 V, whole front end behind the channel |
| `noise_rms` | `blocks_small` | `.noise` of the whole front end behind the channel and the transmitter's 2 x 50 ohm, integrated from 100 kHz to 20 GHz at the slicer input, default solver |
| `rect_swing`, `rect_error` | `blocks_front`, the search's held runs | mean rect - ref against the PRBS7 eye amplitude: no signal (before the first bit), the front run at the settled vctrl and the held runs of the search. rect is an RC node, so the value it heads for is rect + tau d(rect)/dt, and its mean over the window is the window mean plus tau times the net change over the window length |
| `rect_tau` | `blocks_loop` | 3 dB corner of the rect node's impedance (AC current probe), tau = 1 / (2 pi f) |
| `ota_input`, `ota_current` | `blocks_loop` | DC sweep of the loop amplifier's rect input from ref - 0.3 V to ref + 0.3 V in 5 mV steps, its ref from the rectifier, vctrl forced at the settled value, the VGA's control input as its load |
| `vctrl_range` | `blocks_loop` | DC sweeps of vctrl with rect 0.2 V either side of ref: the farthest vctrl in each direction at which the amplifier still gives a tenth of its current at the settled vctrl |
| `loop_cap` | `blocks_loop` | imaginary part of the vctrl node's admittance at 1 MHz, hold low |
| `chain_offset`, `dac_offset` | `blocks_dc` | CTLE output differential with cal_en set, one DC sweep of a code source from -31 to +31 whose behavioural sources set the DAC's sign-magnitude controls through 1 kohm |
| first-stage compression | `blocks_dc` | DC sweep of a floating source behind 2 x 50 ohm at the pads, `hibex-measure compression` of the first stage's output against the pad differential, 1 dB |
| `slicer_offset`, `trim_offset` | `blocks_slicer_N` | bisection of each trim value's threshold, one slicer a value, inside one ngspice run per group of four slicers (below) |
| `aperture` | `blocks_slicer_7` | the same bisection on a slicer whose input ramps through zero at 0.25 mV/ps near the clock edge, so the threshold reads the effective sampling instant off the ramp |
| `sensitivity` | `blocks_sensitivity_N` | clock to q for 1 uV, 100 uV, 1 mV and 10 mV either side of the threshold, q set the other way in the cycle before; the smallest input that reaches q within half a clock period |
| `phase_d0`, `phase_e0`, `phase_d1`, `phase_e1` | `pi_segment0` to `2` | settled rising mid-rail crossing of ck0, ck90, ck180 and ck270 at their slicer pins after the bench clock I's rising zero crossing, for every code, from the pi bench's sweep (pi bench notes), which the lane, blocks and pi runs of a corner share |

The slicer decks drive each slicer through 300 ohm and 5 fF a side from the slicer-input common mode at the settled vctrl, interpolated between the search's two held runs around the root (without a search, the front run's; at ff_cold the two lay 0.1 mV apart), and clock it through 50 ohm and 15 fF with 60 ps edges. The nominal slicers are one cell with equal loads, so the four entries of `slicer_offset` are one figure.

Until commit b23508b the bench swept codes 0 to 17 itself (`blocks_clock`, two clock periods a code from 12 ns, codes 0 and 1 read again at the end) and built codes 16 to 63 from the other three clocks, since sixteen codes move every interpolator output by a quarter period. That map lay 7 to 12 ps from the pi bench's own readings of those codes. The bench now takes every code's phase from the pi bench's sweep and prints how far a quarter turn of codes lies from the next clock (`pi_symmetry_ps`, the largest over every code) and how far the codes that two segments both read agree (`pi_repeat_spread_ps`). The figures and the CPU tables below come from the runs before that change, with their own sweep.

## Figures

The figures below come from one run of the blocks bench at each corner (`signoff sim signoff/hibex.toml blocks --corner C`, schematic netlists): tt and ss_hot at commit 6ae5a42, ff_cold at f94ceb7. The ff_cold run read the phases with a fixed window and the default truncation tolerance, and took the DAC codes as 63 operating points. A run at ss_hot at 04183e1, which still took those operating points, gave the same figures except the first-stage compression in parentheses (below). The error rate and the settling time come from the model on these figures; every other figure comes from the schematic. The error rate is an estimate from Gaussian tails over 2^20 bits, with the 1.5 ps rms random jitter and the measured `noise_rms`, and 0.25 UIpp of sinusoidal jitter at 20 MHz with a 300 ppm offset.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| settled vctrl, search / model (mV) | 744.4 / 738.1 | 689.2 / 686.8 | 873.8 / 875.0 |
| jtol_log10_ber, estimate (model) | -843 | -554 | -825 |
| agc_settling_us (model) | 0.44 | 0.82 | 0.40 |
| model's PI code after training | 20 | 44 | 56 |
| first-stage 1 dB compression at the pads (mVppd) | 599 | 630 (629.7) | 609 |
| PRBS7 eye height / amplitude at the slicer input, front run (mV) | 389 / 449 | 334 / 418 | 444 / 516 |
| single-bit peak / fitted pulse peak (mV) | 232.3 / 225.8 | 217.5 / 209.7 | 261.7 / 258.3 |
| fitted peak after the bit start (ps) | 2207.0 | 2275.4 | 2158.2 |
| pulse fit residual (mV rms) | 4.43 | 5.38 | 3.17 |
| pad / slicer-input delay / eye centre (ps) | 2188.0 / 2198.3 / 2178.7 | 2189.3 / 2264.6 / 2254.9 | 2186.7 / 2157.9 / 2157.9 |
| VGA gain at 0.3 / 1.5 V, 400 MHz (dB) | -11.54 / 16.27 | -8.96 / 14.55 | -11.24 / 16.57 |
| noise at the slicer input (mV rms) | 2.18 | 2.09 | 2.42 |
| rectifier filter (ns) | 22.6 | 30.7 | 16.7 |
| capacitance at vctrl (pF) | 1.205 | 1.354 | 1.066 |
| vctrl range (mV) | 485 to 1679 | 352 to 1572 | 638 to 1782 |
| loop amplifier current over rect - ref of +-0.3 V (uA) | -3.36 to 3.64 | -2.91 to 2.58 | -3.85 to 4.14 |
| chain offset, cal_en set (mV) | 0.000 | -0.000 | 0.000 |
| DAC at -31 / +31 (mV) | -48.65 / 48.65 | -52.32 / 52.32 | -45.04 / 45.04 |
| slicer offset (mV) | -0.06 | -0.02 | -0.10 |
| trim at +1 / -15 / +15 (mV) | 8.16 / -93.2 / 93.3 | 6.81 / -78.4 / 78.5 | 9.84 / -110.2 / 110.4 |
| aperture (ps) | 55.3 | 96.6 | 33.6 |
| clock to q at 1 uV / 10 mV (ps) | 394 / 335 | 553 / 506 | 320 / 240 |
| sensitivity (mV) | 0.001 | 0.001 | 0.001 |
| ck0 phase at code 0 after clock I (ps) | 587 | 763 | 451 |
| quarter-turn map error / start drift (ps) | 7.4 / 6.9 | 15.7 / 3.4 | 13.2 / 13.3 |

The quarter-turn map puts the phases of codes 16 to 63 up to about 12 ps (0.02 UI) away from where a direct reading would put them at tt and ff_cold, and up to 16 ps at ss_hot. The rectifier's curve ends at the largest swing of the search's held runs, and the model extrapolates it beyond. The slicer figures are those of the nominal cell. The four offsets are one figure, and the aperture and trim come from a 300 ohm source with the front run's common mode.

## CPU

Seconds of ngspice CPU for each part of the same runs (one thread each). The model's training and jitter run take under 5 s together. The ss_hot run came after the gain-loop search was cut to two held runs.

| Part | tt, 14500b9 | tt, 6ae5a42 | ss_hot, 04183e1 | ss_hot, 6ae5a42 | ff_cold, f94ceb7 | tt, e4d34ca (b) | ss_hot, e4d34ca | ff_cold, e4d34ca (a) |
|---|---|---|---|---|---|---|---|---|
| gain-loop search (held runs) | 216 | 141 | 144 | 149 | 252 | 153 | 151 | 274 |
| loop amplifier, filter and capacitance | 20 | 24 | 20 | 21 | 18 | 26 | 23 | 22 |
| pulse and PRBS7 run | 82 | 110 | 98 | 106 | 90 | 115 | 102 | 109 |
| VGA gain and noise | 26 | 40 | 27 | 31 | 29 | 38 | 31 | 32 |
| DAC codes and first-stage transfer | 118 | 27 | 80 | 18 | 95 | 30 | 18 | 63 |
| slicer searches and sensitivity | 96 | 107 | 99 | 114 | 103 | 124 | 118 | 115 |
| clock sweep | 477 | 428 | 395 | 378 | 549 | 415 | 348 | 425 |
| whole bench | 1035 (17.3 min) | 876 (14.6 min) | 862 (14.4 min) | 818 (13.6 min) | 1136 (18.9 min) | 905 (15.1 min) | 796 (13.3 min) | 1044 (17.4 min) |
| wall time of the bench (s) | | | | | | 464 | 394 | 653 |

The three runs marked e4d34ca ran on that commit's benches (`signoff sim`, schematic), (a) and (b) on earlier states of them as noted. They shared the machine with three to five other benches, each of which ran up to four ngspice runs at a time, so their CPU seconds are inflated against the runs before; (a) ran before the slicers had a path of their own and before the held runs went side by side, (b) before the held runs went side by side.

The runs at 6ae5a42 shared the machine with other simulations, and the parts that did not change (pulse run, VGA and noise, slicers) cost 5 to 50 % more CPU there than before. The bench aims at 12 CPU minutes a run and still takes 14.6 minutes at tt and 13.6 minutes at ss_hot. The clock sweep is the largest part: 77 simulated ns of rx_clock with every load at about 5 s a ns, plus about 110 s of netlist parsing and subcircuit expansion before the analysis starts. The cuts below were made without changing any load, corner or figure.

- The DAC codes were 63 operating points, and every one of them fell back to dynamic gmin stepping (22626 Newton iterations, 76 s of analysis at ff_cold). One DC sweep of a code source, each point starting from the last, needs gmin stepping once. On the ss_hot run's own deck and vctrl it took 13.5 s in place of 80.5 s with the first-stage transfer left out (16.6 s with it), and the 63 offsets agreed with the operating points to 0.05 uV. The transfer's waveform is the same except for rounding at the zero point, which moved the 1 dB point that `hibex-measure compression` reads from 630.2 to 629.7 mVppd.
- The clock sweep now runs with trtol 20, as the lane's transistor run does. On the same ss_hot deck it took 5517 accepted time points and 22439 Newton iterations against 5775 (and 600 rejected) and 25275 with the default, so the 20 ps step limit rather than the truncation error sets most of the steps. The analysis took 319 s and, in a second run, 305 s against 302 s, on a machine that was loaded more heavily during the new runs (10.5 ms against 8.8 ms of matrix load an iteration), so the saving does not show in CPU seconds there. At ff_cold, where the default tolerance rejected 1334 steps, the lane's sweep of 19 dwells took 28186 iterations and 378 s of analysis against 36878 and 490 s for 20 dwells before, and at tt the 21 dwells took 26461 iterations and 363 s against 30304 and 423 s for 20 dwells at 14500b9. The 80 phase readings moved by at most 1.2 ps (0.5 ps typical).

The clock sweep's wait for the clock driver's bias is now 12 ns (the clock's start, below), and the sweep runs beside the gain-loop search and the front-end runs. Its 20 ps step limit stays: 40 ps moved the clock edges by up to 7.9 ps (doc/notes/simulator.md).

The lane and blocks runs of one corner measured the same blocks from the same header and netlist, the lane leaving out only the quarter-turn check and the first stage's transfer. Both now take the gain-loop search and every block measurement from `blocks.corner_measurements`, which makes them once, with those two parts included, and keeps them under build/shared with the model parameter file (`benchlib.shared_result`, keyed by the header and netlist without comment lines, the bench sources, the measurement tool and the ngspice version). Whichever run asks first makes them, and the other waits on their lock and then reads them into its own folder. In the sign-off run the lanes start first, so the blocks runs read. A blocks run at tt made them (`signoff sim` on the benches of this change, schematic, 885 CPU s) and printed the same figures as the CI run on commit 1a65f48 (jtol_log10_ber -853.912, agc_settling_us 0.4256). The lane run at tt after it read them, spent 754 CPU s in its transistor run and nothing in the measurements, and printed the same figures as that CI run (PI code 19, eye heights 391, 386 and 389 mV, model errors 2.70 and 2.80 %, release step +0.17 mV, drift -1.39 mV), so the two added parts do not move the lane.

## Planted fault

`tests/faults/ctle_hp_cap.patch` enters the CTLE's high-pass capacitors, in both stages, as 0.2 x 0.2 um (about 0.2 fF in place of 200 fF). We applied it to a copy of the project taken from commit 3ccd71c of this branch (under `build/fault/ctle_hp_cap`) and ran the blocks bench there at tt with `signoff sim` (schematic):

- the gain-loop search settled at vctrl 985 mV, against 744 mV without the fault, for a 395 mVppd swing;
- the PRBS7 eye at the slicer input at that vctrl closed to -102 mV (409 mVppd amplitude), against +388 mV without the fault;
- the model's training ended without READY (error code 7, no data, with cal_fail clear), with the model's vctrl at 1679 mV, the end of the loop's range;
- `jtol` then ran at the codes that the logic left (PI code 61) and gave jtol_log10_ber = -0.90, so the jitter-tolerance row failed on its figure, while agc_settling_us (0.67) met its row.

Without the fault the same row reads -875 at tt. `hibex-model train` exits 0 when the logic does not reach READY, so the bench prints both model rows in that case as well, together with `model_ready` (0 here, 1 in the runs above). The lane, which needs trained codes, still stops there.

## Failures met

The cases below are the ones where a measurement did not work at first. Figures are from scratch runs at tt on the schematic (build/dev), unless a run is named.

### Subcircuit expansion grows faster than the deck

The first slicer search put all 32 slicers (one for each trim value, one for the aperture) into one deck and ran one deck for each bisection step. One such run spent 145 s in ngspice's subcircuit and parameter expansion and 16 s in the analysis (`rusage all`). The expansion time grows faster than the number of kit devices: 3.9 s for four slicers, 11 s for eight. The search now runs its nine bisection steps inside one ngspice run (alter, then a fresh transient from the operating point) for groups of four slicers, about 12 s a group. The same expansion costs the clock sweep 85 s of expansion and 31 s of parsing before its 340 s of analysis, and it will weigh on any deck that holds the whole slice.

### A measure on a node pair

`meas tran ... find v(a, b) at=...` stops with "bad syntax of WHEN" in ngspice 45. The decision is now a `let` vector, v(latch_n) - v(latch_p), that the measure reads.

### Regeneration never limits the slicer

We first timed the slicer's internal set and clear nodes, from the operating point. Even 50 uV set the SR latch 277 ps after the clock at tt, so a deadline of half a clock period gave no figure. The bench now times q itself, in the second clock cycle after a first cycle that sets q the other way. At tt, 1 uV beyond the threshold still reaches q 394 ps after the clock, against 625 ps. The slicer therefore resolves every level that the bench tries, and `sensitivity` is the smallest level tried (1 uV). Noise and offset, not regeneration, set the model's margin at this corner.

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

A held run of the front end with vctrl stepped through 0.5, 0.76, 0.96 and 1.3 V, one PRBS7 period each, cost 206 CPU seconds at tt (it gave rect - ref of -154, -29, 38 and 66 mV at 88, 348, 566 and 868 mVppd). The bench now takes the rectifier's curve from the gain-loop search's own held runs, the front run and the quiet stretch before the first bit, and runs its own two-point sweep only when it is called without a search.

### Pulse span

With a 24 UI span the fitted pulse still carried 1 to 2 mV at its end, the channel's slow tail, so the span is 32 UI. The fit has about 150 equations for each of its 33 unknowns a phase.

### The fault in one stage

A first version of the CTLE fault shrank only the first stage's high-pass capacitors. At tt and vctrl 0.86 V the PRBS7 eye at the slicer input still opened 152 mV (against 393 mV without the fault), which would not fail the jitter-tolerance row. With the capacitors of both stages shrunk the eye closes (-42 mV at the same vctrl), and that is the planted fault.

### The first stage's transfer ended too soon

The first-stage transfer first swept the pads to +-0.3 V (600 mVppd). At tt the stage compressed by 1 dB at 598 mVppd, just inside, and at ff_cold not at all, so the measurement failed there. The sweep now reaches +-0.8 V at the pads.

### The loop amplifier's clamp

Once the loop amplifier's output clamp was in (it drives back past 1/4 and 11/12 of vdd), the largest current of the range sweep was the clamp's, up to 28 uA at 0 V, and a tenth of it cut the range at 0.47 V. The range ends are now where the current falls to a tenth of its value at the settled vctrl.
