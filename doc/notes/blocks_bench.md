# Blocks bench notes

The blocks bench measures, at one corner, every block figure that the link model takes, writes them to `model_parameters.txt` in its run folder and runs the model on them (`hibex-model train` and `jtol`). It also prints the interpolator's figures from its own code sweep. Every measurement runs on the netlists that the sign-off command writes (the CTLE extracted, every other leaf cell from its schematic) with the cells' estimated wire loads, behind the 1 ns channel where the input matters. The bench makes everything it reads in its own run folder, and each ngspice run has a folder of its own under it, named after its deck.

`blocks.corner_measurements` does the measuring, and the lane calls it too. It starts the code sweep (`clock_sweep.sweep`, interpolator notes), which needs nothing else, in a thread of its own, finds the settled vctrl with the gain-loop search (`agc.settle_vctrl`), and then takes every block figure at that vctrl (`blocks.measure_all`). The lane leaves out the first stage's transfer (`ctle1_compression_mvppd`, DR-15), which feeds only this bench's prints and not the parameter file.

## Measurements

Once the search has settled vctrl, the runs go on three paths beside the sweep: the small-signal and DC runs (`front_end.py`) on one, the slicers (`slicers.py`) on another and the loop and front-end runs on the main one. A bench runs at most four ngspice runs at once, each with one thread, and the paths wait for one another at that limit. The CPU of each part is read from its own runs (`benchlib.run_process`), so the parts that the bench prints do not mix the paths.

| Entries | Deck | How |
|---|---|---|
| `pulse`, `pulse_vctrl` | `blocks_front` | One transmitter bit of +400 mV from zero at 1 ns, then 151 bits of PRBS7 from 16 UI later, pad to slicer input with hold set and vctrl forced. The four slicers load the VGA with their clocks held low through 50 ohm, as in the gain-loop search. `hibex-measure pulse-fit` fits a 32 UI pulse at UI/64 by least squares to the PRBS7 part, so the front end's compression at the PRBS7 swing is in it |
| pad delay, slicer-input delay, eye centre | `blocks_front` | pulse peaks of the single bit at the pad and the slicer input, and the eye centre of the PRBS7 part, which time the lane |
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
| `phase_d0`, `phase_e0`, `phase_d1`, `phase_e1` | `clock_segment0` to `2` | settled rising mid-rail crossing of ck0, ck90, ck180 and ck270 at their slicer pins after the bench clock I's rising zero crossing, for every code, from the bench's own code sweep (interpolator notes) |

The slicer decks drive each slicer through 300 ohm and 5 fF a side from the slicer-input common mode at the settled vctrl, interpolated between the search's two held runs around the root (at ff_cold it lay 0.1 mV from the front run's), and clock it through 50 ohm and 15 fF with 60 ps edges. The nominal slicers are one cell with equal loads, so the four entries of `slicer_offset` are one figure.

The bench prints two checks of the sweep beside its figures: how far a quarter turn of codes lies from the next clock (`pi_symmetry_ps`, the largest over every code, since sixteen codes move every interpolator output by a quarter period) and how far the codes that two segments both read agree (`pi_repeat_spread_ps`).

## Figures

The figures below come from one run at tt on commit dbfd797 (`signoff sim signoff/hibex.toml blocks --corner tt`, CTLE extracted, every other cell from its schematic, `HIBEX_SIMULATIONS=1` on a machine that other simulations shared). ss_hot and ff_cold were not run on this commit. The error rate and the settling time come from the model on the measured figures, every other figure from the netlists. The error rate is an estimate from Gaussian tails over 2^20 bits, with the 1.5 ps rms random jitter and the measured `noise_rms`, and 0.25 UIpp of sinusoidal jitter at 20 MHz with a 300 ppm offset.

| Figure | tt |
|---|---|
| `inl_ui`, `step_ui`, `max_step_ui`, `lost_divider_cycles` | 0.027556, 0.031419, 0.046053, 0 |
| settled vctrl, search / model (mV) | 744.4 / 740.7 |
| `jtol_log10_ber`, estimate (model) | -953.5 |
| `agc_settling_us` (model) | 0.44 |
| model's PI code after training | 2 |
| first-stage 1 dB compression at the pads (mVppd) | 596 |
| PRBS7 eye height / amplitude at the slicer input, front run (mV) | 390.6 / 449.6 |
| single-bit peak / fitted pulse peak (mV) | 232.1 / 225.4 |
| fitted peak after the bit start (ps) | 2226.6 |
| pulse fit residual (mV rms) | 4.68 |
| pad / slicer-input delay / eye centre (ps) | 2189.1 / 2225.5 / 2215.8 |
| VGA gain at 0.3 / 1.5 V, 400 MHz (dB) | -11.51 / 16.27 |
| noise at the slicer input (mV rms) | 2.07 |
| rectifier filter (ns) | 22.6 |
| capacitance at vctrl (pF) | 1.205 |
| vctrl range (mV) | 485 to 1679 |
| loop amplifier current over rect - ref of +-0.3 V (uA) | -3.36 to 3.64 |
| chain offset, cal_en set (mV) | 0.000 |
| DAC at -31 / +31 (mV) | -63.04 / 63.04 |
| slicer offset (mV) | -0.06 |
| trim at +1 / -15 / +15 (mV) | 8.16 / -93.2 / 93.3 |
| aperture (ps) | 55.3 |
| clock to q at 1 uV / 10 mV (ps) | 394 / 335 |
| sensitivity (mV) | 0.001 |
| ck0 phase at code 0 after clock I (ps) | 598 |
| quarter turn of codes against the next clock / two readings of a code (ps) | 10.3 / 5.3 |

The interpolator's figures are those of the sign-off run on commit e1361b7 (0.0276, 0.03142, 0.0461 UI and 0 cycles), since the sweep's decks are the same. The error rate and the settling time moved from -892 and 0.45 us in that run, because the transmitter's first bit now leaves at 1 ns, as in the gain-loop search, in place of 2 ns. The data then reach the slicers 1.6 UI earlier against the bench clock, the half-rate CDR locks at the same data phase modulo one UI, so the trained code moves by 0.6 UI (19.2 codes, 20 to 2 here) with another rounding residual, and the jitter run follows another path. The model on this run's own parameter file with only `tx_start` set back to 2 ns trains to code 20 and prints -892.3 and 0.4506 us, the e1361b7 figures to the digits that run printed, so the front end's slicer load, now the gain-loop search's fixture (clocks held through 50 ohm in place of 1 kohm, no wire on the outputs), moves neither. The rectifier's curve ends at the largest swing of the search's held runs, and the model extrapolates it beyond. The slicer figures are those of the nominal cell.

## CPU

Seconds of ngspice CPU for each part of the same run, read from each part's own runs (one thread each, at most one at a time with `HIBEX_SIMULATIONS=1`). The model's training and jitter run took 4 s together.

| Part | tt, dbfd797 |
|---|---|
| code sweep, three segments | 1097 (354, 366, 378) |
| gain-loop search: survey, reach, two held runs | 160 |
| loop amplifier, filter and capacitance | 16 |
| pulse and PRBS7 run | 79 |
| VGA gain and noise | 26 |
| DAC codes and first-stage transfer | 20 |
| slicer searches and sensitivity | 71 |
| whole bench | 1472 (24.5 min) |

The code sweep is three quarters of the bench. By `rusage all`, segment 0 spent 77 s in subcircuit and parameter expansion and 29 s in parsing before 276 s of transient analysis (4904 accepted time points, 23131 iterations, 206 s of it in device evaluation and matrix load). The cuts below were made earlier without changing any load, corner or figure.

- The DAC codes were 63 operating points, and every one of them fell back to dynamic gmin stepping (22626 Newton iterations, 76 s of analysis at ff_cold). One DC sweep of a code source, each point starting from the last, needs gmin stepping once. On the ss_hot run's own deck and vctrl it took 13.5 s in place of 80.5 s with the first-stage transfer left out (16.6 s with it), and the 63 offsets agreed with the operating points to 0.05 uV. The transfer's waveform is the same except for rounding at the zero point, which moved the 1 dB point that `hibex-measure compression` reads from 630.2 to 629.7 mVppd.
- The clock sweep now runs with trtol 20, as the lane's transistor run does. On the same ss_hot deck it took 5517 accepted time points and 22439 Newton iterations against 5775 (and 600 rejected) and 25275 with the default, so the 20 ps step limit rather than the truncation error sets most of the steps. The analysis took 319 s and, in a second run, 305 s against 302 s, on a machine that was loaded more heavily during the new runs (10.5 ms against 8.8 ms of matrix load an iteration), so the saving does not show in CPU seconds there. At ff_cold, where the default tolerance rejected 1334 steps, the lane's sweep of 19 dwells took 28186 iterations and 378 s of analysis against 36878 and 490 s for 20 dwells before, and at tt the 21 dwells took 26461 iterations and 363 s against 30304 and 423 s for 20 dwells at 14500b9. The 80 phase readings moved by at most 1.2 ps (0.5 ps typical).

The code sweep's wait for the clock driver's bias is 12 ns (the clock's start, below), and its 20 ps step limit stays: 40 ps moved the clock edges by up to 7.9 ps (doc/notes/simulator.md).

## Planted faults

`tests/faults/ctle_hp_cap.patch` enters the CTLE's high-pass capacitors, in both stages, as 0.2 x 0.2 um (about 0.2 fF in place of 200 fF). We applied it to a copy of the project taken from commit 3ccd71c of this branch (under `build/fault/ctle_hp_cap`) and ran the blocks bench there at tt with `signoff sim` (schematic):

- the gain-loop search settled at vctrl 985 mV, against 744 mV without the fault, for a 395 mVppd swing;
- the PRBS7 eye at the slicer input at that vctrl closed to -102 mV (409 mVppd amplitude), against +388 mV without the fault;
- the model's training ended without READY (error code 7, no data, with cal_fail clear), with the model's vctrl at 1679 mV, the end of the loop's range;
- `jtol` then ran at the codes that the logic left (PI code 61) and gave jtol_log10_ber = -0.90, so the jitter-tolerance row failed on its figure, while agc_settling_us (0.67) met its row.

Without the fault the same row reads -875 at tt. `hibex-model train` exits 0 when the logic does not reach READY, so the bench prints both model rows in that case as well, together with `model_ready` (0 here, 1 in the runs above). The lane, which needs trained codes, still stops there.

The interpolator fault (`tests/faults/pi_weights.patch`) fails `interpolator_inl` through this bench at ss_hot: 0.178 UI against 0.083 on commit dbfd797 (interpolator notes). The bench prints the sweep's four figures before it runs the model, and under that fault the model still trained to READY.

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

A held run of the front end with vctrl stepped through 0.5, 0.76, 0.96 and 1.3 V, one PRBS7 period each, cost 206 CPU seconds at tt (it gave rect - ref of -154, -29, 38 and 66 mV at 88, 348, 566 and 868 mVppd). The bench now takes the rectifier's curve from the gain-loop search's own held runs, the front run and the quiet stretch before the first bit.

### Pulse span

With a 24 UI span the fitted pulse still carried 1 to 2 mV at its end, the channel's slow tail, so the span is 32 UI. The fit has about 150 equations for each of its 33 unknowns a phase.

### The fault in one stage

A first version of the CTLE fault shrank only the first stage's high-pass capacitors. At tt and vctrl 0.86 V the PRBS7 eye at the slicer input still opened 152 mV (against 393 mV without the fault), which would not fail the jitter-tolerance row. With the capacitors of both stages shrunk the eye closes (-42 mV at the same vctrl), and that is the planted fault.

### The first stage's transfer ended too soon

The first-stage transfer first swept the pads to +-0.3 V (600 mVppd). At tt the stage compressed by 1 dB at 598 mVppd, just inside, and at ff_cold not at all, so the measurement failed there. The sweep now reaches +-0.8 V at the pads.

### The loop amplifier's clamp

Once the loop amplifier's output clamp was in (it drives back past 1/4 and 11/12 of vdd), the largest current of the range sweep was the clamp's, up to 28 uA at 0 V, and a tenth of it cut the range at 0.47 V. The range ends are now where the current falls to a tenth of its value at the settled vctrl.
