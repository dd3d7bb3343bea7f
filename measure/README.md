# Measurements

`hibex-measure` turns the waveforms that the benches write into the figures that the limits judge. It is built to `build/bin/hibex-measure` by `make -C measure`, and `make -C measure test` builds and runs its tests. The library (`wave`, `trace`, `prbs`, `measurements`, `options`, `tool`) holds everything but `main`, so the tests call the same code as the command line.

Every command prints `name = number` lines on stdout and exits 0. A missing file, an unknown or repeated option, a missing column, a cell that is not a finite decimal number, a line without its end of line or with a NUL byte, a row of the wrong length, a time scale that runs backwards, fewer than two rows, or a window outside the waveform prints one message on stderr and exits non-zero, with nothing on stdout.

## Input

The input is a file written by ngspice 45's `wrdata` after `set wr_singlescale` and `set wr_vecnames`. We checked the layout on ngspice 45 itself:

- The first line holds the names separated by blanks, the scale first (`time` for a transient, `frequency` for an AC run). Names are written in full, however long, as in `v(xlane.xslicer0.q)`, `i(vdd)` or a `let` name.
- Every row holds one number a column in `%e` form, with a trailing blank, and every line ends with an end of line.
- In an AC run a complex vector takes two adjacent columns under the same name, real part first and imaginary part second. The scale is written once, as its real part.

A file that ngspice did not finish writing can end inside a cell, and a cell cut before its exponent (`2.00000` of `2.000000e-01`) still reads as a number, so a last line without its end of line is refused, by every command and in a schedule as well. So is a NUL byte, which a file cut short by the system can hold, and a hexadecimal cell, which `strtod` would read. A blank line is skipped. A column is named on the command line exactly as in the header. A name that appears twice is read as complex, and only `return-loss` and `crossover` accept it. Time commands refuse a file whose scale is not `time`, and `return-loss` and `crossover` one whose scale is not `frequency`. Values between rows are linearly interpolated.

## Commands

| Command | Figures |
|---|---|
| `prbs --wave F --clock COL --edge rise\|fall --threshold V --delay S --start T --data C1,... [--edges E1,...] [--skip-words N] [--min-bits N]` | `bit_errors`, `bits_compared`, `prbs_phase`, and with `--edges` also `edge_errors`, `edges_compared` |
| `eye --wave F --pos COL [--neg COL] --ui S --instant T0 --start T1 --stop T2 [--offsets U1,...]` | `eye_height_mv`, `eye_amplitude_mv`, `eye_centre_ps`, `samples`, `eye_height_mv_at_<i>` |
| `margin --wave F --pos COL [--neg COL] --ui S --instant T0 --start T1 --stop T2 [--threshold V]` | `sampling_margin_ps`, `margin_left_ps`, `margin_right_ps` |
| `energy --wave F --current C1,... --vdd V --start T1 --stop T2 --ui S` | `energy_pj_per_bit`, `supply_current_ma` |
| `return-loss --wave F --impedance COL --z0 OHM --fmax HZ` | `return_loss_db`, `return_loss_freq_hz` |
| `crossover --wave F --signal COL --level L` | `crossover_hz` |
| `pulse --wave F --pos COL [--neg COL] --start T1 --stop T2` | `peak_time_ps`, `peak_mv` |
| `phase --wave F --signal COL --threshold V --edge rise\|fall --period S --start T1 --stop T2 [--reference COL]` | `phase_ps`, `crossings`, `phase_spread_ps` |
| `mean --wave F --pos COL [--neg COL] --start T1 --stop T2` | `mean_mv`, `min_mv`, `max_mv` |
| `pulse-fit --wave F --pos COL [--neg COL] --bits S --ui S --first T0 --step S --span N --start T1 --stop T2 --out FILE` | `peak_mv`, `peak_time_ps`, `offset_mv`, `residual_mv`, `samples`, `equations` |
| `compression --wave F --input COL --output COL [--db D]` | `compression_input_mvppd`, `small_signal_gain` |
| `interpolator --wave F1,... --schedule S1,... --reference COL [--reference-threshold V] --pins C1,... --threshold V --period S --ui S --codes N [--latency S] [--counted COL --dividers D1,... --ratios R1,...] [--out FILE]` | `inl_ui`, `step_ui`, `max_step_ui`, `max_settled_step_ui`, `max_first_step_ui`, `repeat_spread_ui`, `early_move_ui`, `inl_ui_<pin>`, `step_ui_<pin>`, and with `--dividers` also `lost_divider_cycles`, `counted_cycles` |

Times and voltages are given in seconds and volts. Figures carry their unit in their name.

## Definitions

PRBS7 is the Fibonacci register of x^7 + x^6 + 1, so b[n] = b[n-6] xor b[n-7]. Phase 0 is the first bit shifted in after the register starts from all ones, so the sequence begins 0 0 0 0 0 0 1 0 0 0 0 0 1 1. Every phase is tried and the one with the fewest errors is kept, the lowest phase on a tie. An inverted stream is never accepted as a match, so it counts 63 errors in every 127 bits.

- `prbs` takes every clock crossing at or after `--start`, drops the first `--skip-words`, and reads every data column `--delay` after the crossing against `--threshold`. The columns of one crossing form one word, earliest bit first. A crossing whose read time falls outside the waveform is dropped. Edge bit k sits between data bits k and k+1 and is compared with the received data bit k wherever data bits k and k+1 are equal.
- `eye` uses every bit at T0 + k UI whose whole unit interval lies in [T1, T2], and needs at least 16 of them. The reference bits come from aligning the signs of the differential samples with PRBS7, so a swapped pair closes the eye instead of being corrected. The eye centre is the offset with the largest height on a grid of 1/64 UI from -1/2 to +31/64 UI around T0 (a tie keeps the offset nearest T0). `eye_centre_ps` is T0 minus the centre, so a late instant reads positive. The amplitude is read at the centre, and `eye_height_mv_at_<i>` at T0 plus offset i, in UI.
- `margin` looks for threshold crossings in either direction within one UI either side of every T0 + k UI in [T1, T2]. A side without a crossing (a run of equal bits) is left out for that bit. It fails when no bit has a crossing on one of its sides.
- `energy` integrates the summed supply currents by the trapezoid rule and takes ngspice's sign, so a supply that delivers power gives a positive energy.
- `return-loss` takes the smallest of -20 log10 |(Z - Z0)/(Z + Z0)| at the frequencies up to fmax. A point matched exactly never sets the worst.
- `crossover` gives the first frequency where the magnitude of a real or complex column falls through the level, interpolated on log axes. A loop gain crosses a level of 1 at its unity-gain frequency.
- `pulse` fits a parabola through the largest sample in the window and its two neighbours, with uneven time steps.
- `pulse-fit` finds the response p to one bit of +1 from zero whose superposition best fits the waveform in [T1, T2] by least squares. Bit k of `--bits` starts at T0 + k UI and is `1` (+1), `0` (-1) or `.` (zero, an idle transmitter), and bits before the first are zero. p is sampled every `--step`, which must divide the UI, for `--span` UI from the start of its bit, and each of the UI / step sample phases is fitted on its own with its own constant offset. The fit reads the waveform at T0 + i step only, so the window must not need a bit past the last one, and every phase needs at least twice as many samples as unknowns. `--out` gets the samples of p, one a line. `peak_mv` and `peak_time_ps` are the largest sample and its time after the bit's start, `offset_mv` the mean of the phase offsets and `residual_mv` the rms misfit.
- `compression` reads a DC transfer from two columns of any scale, sorted by the input. The small-signal gain is the slope across the two points nearest zero, and the large-signal gain at amplitude A is (y(A) - y(-A)) / 2A. `compression_input_mvppd` is 2A at the first amplitude where the magnitude of the large-signal gain has fallen `--db` (1 by default) below the small-signal gain, interpolated between sweep points. The input must span zero, and a gain that never falls that far fails.
- `interpolator` reads one waveform a schedule. A schedule has one line a code, `start stop code`, in time order: the code is held over [start, stop), and the first line of each file is read before any change. Phases are rising crossings of a pin after the reference's rising crossing at `--reference-threshold` (0 by default), whose phase is its circular mean over the file, modulo the period. In each window the first edge is the first crossing at or after its start, and the settled edge the last crossing before its stop plus `--latency`, the shortest time in which a change reaches a pin. Each code's settled phase is taken from the last window that follows a change to it, or else from its last window, unwrapped in code order, and fitted with a straight line over codes 0 to N-1. `inl_ui` is the largest distance from the line, worst pin, and `step_ui` the slope of the pin furthest from one period over N codes. `max_step_ui` is the largest of the steps from each settled phase to the next window's settled phase and first edge, and of every interval between consecutive crossings of a pin less one period, all within one file. `repeat_spread_ui` is the largest difference between two readings of one code, and `early_move_ui` the largest step to a first edge that comes within the latency of its change. With `--dividers`, the rising crossings of the `--counted` clock between the first and last rising crossings of the divider with the largest ratio, from the second window on, are compared with each divider's crossings times its ratio, and `lost_divider_cycles` sums the largest difference of each file. Every code must be held at least once, every window must hold a crossing of every pin, and the waveform must reach the last stop plus the latency.
- `phase` takes the circular mean of the crossing times modulo the period. With a reference, each crossing is taken from the latest reference crossing at or before it, with the same threshold and edge. `phase_spread_ps` is the largest deviation from the mean, wrapped into half a period either side.

## Tests

The tests build their own waveforms in the layout above, with known answers: a skewed pulse under PRBS7 on an uneven time grid, at full and half scale and with the pair swapped, and tanh stages that invert or not, PRBS7 streams at several phases with flipped bits, inverted bits, swapped columns and disagreeing edge bits, eyes with one low one or high zero at the start and at the end of the window, crossings moved early and late at both ends, impedances worst at the low and at the high end, a load within 0.01 ohm of 100 ohm, plain resistors against 100 and 50 ohm, 100 ohm with 1 pF across it read up to two band edges, and a set of missing and garbled inputs, among them a file cut before the exponent of its last cell, which every command must refuse, a row holding NUL bytes and a hexadecimal cell. The interpolator's tests build clocks whose phase follows a code schedule with a set latency: a linear sweep with the wrap, the same sweep in two files, one code bowed by 30 ps, a phase that falls with the code, a runt pulse on ck0 that the dividers do not follow, late edges read with the latency, and gaps, bad schedules and a schedule cut before its last end of line that must fail. Scratch files go to `build/measure/scratch`. The last line reads `measure: N passed, M failed`.
