# Link model

`hibex-model` is a bit-by-bit simulator of the receiver slice built around the Verilated logic (`rtl/`). The analog side is taken from block measurements at one corner, so the model runs the logic's whole bring-up, its clock recovery and long jitter runs in seconds. `make model` (or `make -C model`) builds it to `build/bin/hibex-model` with Verilator and g++ at -O2, and `make -C model test` builds and runs its tests.

## Signal path

Time zero is the lane deck's: the bench clock I source starts at 0 and the transmitter's first bit starts at `tx_start`. The channel in the model carries the lane's 71 ns of flight, so its data arrive 71 ns - `bench_flight` later than in the block decks. With a 1 ns bench flight that is exactly 56 clock periods, so interpolator codes are the same in the model, the block decks and the lane.

The slicer input is the superposition of the sent bits on the fitted pulse,

    v(t) = G(vctrl) / G(pulse_vctrl) * sum_n a_n * pulse(t - t_n)

with a_n = +1 for a one and -1 for a zero, and t_n the start of bit n, flight included. Bits before the first are zero, as in the bench's transmitter. A frequency offset stretches the bit period to ui / (1 + ppm * 1e-6), and sinusoidal jitter adds (UIpp / 2) * ui * sin(2 pi f (t - t_start)) to each t_n. G is the VGA's linear gain, interpolated in dB against vctrl and held at the end values outside the measured points.

Each slicer decides

    q = v(t_s) + (chain_offset + dac_offset[dac]) * G(vctrl) + slicer_offset[s] + trim_offset[trim_s] + noise > 0

at t_s, its clock pin's rising crossing plus `aperture`. With cal_en set, v(t) is left out, so the slicers see the offsets alone. The noise is Gaussian with `noise_rms`, and the sampling instant carries 1.5 ps rms of random jitter (both from a seeded generator, `--seed`, 1 by default).

## Clocks and words

The clock pins of d0, e0, d1 and e1 cross mid-rail `phase_*[code]` after the bench clock I's rising zero crossing (30 ps, half of the source's 60 ps edge). A code change moves ck0 by the phase difference wrapped into half a period, so code 63 to 0 is one step later, and it moves the divider's edges with it: clk_div4 comes from the interpolated clock, so a turning code takes up a frequency offset without dropping or repeating bits.

Each clk_div4 cycle covers four ck0 periods. Data bit 2k comes from d0 and 2k+1 from d1, edge bit 2k from e0 and 2k+1 from e1, bit 0 earliest, so edge bit k lies between data bits k and k+1. A word reaches dword and eword one clk_div4 cycle after its last sample (the deserialiser presents a sample 5.6 to 10.3 ns after it is taken), and the logic's outputs after a rising edge of clk_div4 act on the next cycle's samples.

## Gain loop

The rectifier sees the eye amplitude, estimated each clock period from the mean of |v| over four points a unit interval and scaled by the ratio of eye amplitude to mean |v| of PRBS7 through the pulse. rect - ref follows `rect_error` at that amplitude (extrapolated linearly beyond the table) through a first-order filter of `rect_tau`. The loop amplifier's current, `ota_current` at rect - ref (held at its end values), charges `loop_cap`, and vctrl stays within `vctrl_range`. hold freezes vctrl but not the rectifier. At power-up vctrl starts at the bottom of its range.

`agc_settling_us` comes from a run of the loop alone, loop free and every code at zero, with data from `tx_start`: the last instant at which the VGA's gain lies more than 0.1 dB from its value after 20 us.

## Error-rate estimate

Every error rate that the model prints is an estimate. For each data decision the margin is

    m = a_n * (v(t_s) + offsets) - sensitivity

at the sampling instant without random noise and jitter, and the decision's error probability is Q(m / sigma), with sigma^2 = noise_rms^2 + (dv/dt * 1.5 ps)^2. The estimate is the mean over every decision, at least 2^20 bits. It is kept as a logarithm, so rates far below 1e-300 stay finite.

## Commands

Figures go to stdout as `name = number` lines, messages to stderr. A missing or garbled file or option, or a setting that describes no link (see below), exits non-zero with a message and prints no figure. A link that does not reach READY is a result, not a failure of the tool: `train` prints `ready = 0` with the state and error code the logic reached (the lane refuses such codes), and `jtol` stresses and counts the link at the codes the logic left, so its estimate fails the row.

| Command | Figures |
|---|---|
| `train --parameters F [--trace F.csv] [--bits N] [--seed S]` | `ready`, `cal_fail`, `error_code`, `state`, `pi_code`, `dac_code`, `trim_d0`, `trim_d1`, `trim_e0`, `trim_e1`, `vctrl_v`, `agc_settling_us`, `training_us`, `bit_errors`, `bits_checked` |
| `eye --parameters F --pi-code C --dac D --trims d0,d1,e0,e1 --vctrl V --start T1 --stop T2 --wave OUT [--step S]` | `sampling_instant_s`, `aperture_s` |
| `jtol --parameters F [--sj-uipp 0.25] [--sj-hz 20e6] [--ppm 300] [--rj 1.5e-12] [--bits 1048576] [--seed S] [--trace F.csv]` | `jtol_log10_ber`, `bits`, `bit_errors`, `ready`, `training_us` (when READY) |
| `bathtub --parameters F --out F.csv [--bits N] [--seed S]` | `pi_code`, `log10_ber_at_code`, `eye_width_ui_at_1e12`, `bits` |
| `logic CASE...` | `failures`, `cases` |

- `train` runs from power-on reset to READY (at most 400 us), then checks `--bits` more data decisions (16384 by default) against the sent bits. `pi_code` is the rounded circular mean of the binary code at the last 16 word_clk edges. The trace has one row every four clk_div4 cycles: time, state, code, vctrl, DAC code, trims, hold, cal_en, ready, cal_fail, error code and the count of data decisions that disagreed with the sent bit so far.
- `eye` writes, with noise and jitter off and vctrl held, the slicer-input differential voltage `v(slc)` with the chain and DAC offsets, and the d0 slicer's clock `v(ck0)` as a 0 to vdd waveform with 40 ps linear edges that crosses vdd/2 at the clock pin's instant (the sampling instant minus `aperture`). The file is in ngspice's wrdata layout (a header of names with `time` first, `%e` columns), with a step of UI/64 unless `--step` is finer. The trims act inside the slicers and do not change v(slc).
- `jtol` trains with the frequency offset and random jitter on, starts the sinusoid once READY is reached, lets the CDR run for 10 us, and then estimates the error rate over `--bits` data decisions with the CDR running.
- `bathtub` trains, then holds the trained codes and vctrl and moves every data sampling instant from -0.5 to +0.5 UI in steps of 1/32 UI (one code), with no frequency offset or sinusoid. Each row of the CSV (`offset_ui,log10_ber_estimate,bits`) is an estimate over `--bits` decisions.

### Accepted settings

Numbers are finite and in SI units, and a count is a whole number of at most 1e15.

| Option | Commands | Accepted |
|---|---|---|
| `--bits` | `train` | at least 1 |
| `--bits` | `jtol`, `bathtub` | at least 2^20 (1048576) |
| `--seed` | `train`, `jtol`, `bathtub` | 0 or more |
| `--ppm` | `jtol` | within +-366 ppm |
| `--sj-uipp`, `--sj-hz` | `jtol` | not negative, and a frequency below half the bit rate whenever the amplitude is not zero, with pi x UIpp x f x UI below 1 |
| `--rj` | `jtol` | not negative and below one unit interval |
| `--pi-code`, `--dac`, `--trims`, `--vctrl` | `eye` | codes 0..63, -31..31 and -15..15, vctrl within `vctrl_range` |
| `--start`, `--stop`, `--step` | `eye` | a window that rises from time zero on, a step of at most UI/64 |

The offset must leave a positive bit period, ui / (1 + ppm * 1e-6), and `jtol` also keeps it within what the CDR's frequency register can hold: 3072 LSB of 2^-12 code an update, with an update every four words (64 UI) and 32 codes a UI, which is 0.119 ppm an LSB and 366 ppm in all. Beyond that the CDR cannot follow the offset at all, and the estimate would say nothing about jitter tolerance. The sinusoid moves each bit's start and is sampled once a bit, so a frequency at or above half the bit rate would alias. Its slope peaks at pi x UIpp x f x UI, and at 1 a bit would start before the one ahead of it. The sinusoid and random-jitter rules hold for every link that the model builds, the cases of the logic bench included, while the register's range is left to the logic bench, whose cases may drive the CDR past it on purpose.

## Parameter file

One entry a line, `name value ...`, with `#` starting a comment and SI units. Every entry is required, and a missing, repeated, unknown, non-finite or wrong-length entry fails the read, as do a last line without its end of line (a file cut short), a NUL byte, a vctrl, swing or OTA axis that does not rise, or a clock period that is not two unit intervals.

| Name | Values | Meaning |
|---|---|---|
| corner | 1 word | corner name |
| vdd, temp | 1 each | supply (V), temperature (C) |
| ui, clock_period | 1 each | unit interval and clock period (s) |
| tx_start | 1 | start of the first transmitter bit in the lane deck (s) |
| tx_vppd | 1 | transmitter open-circuit swing (V) |
| bench_flight | 1 | flight time of the block decks (s) |
| pulse_vctrl, pulse_step, pulse_start | 1 each | vctrl of the pulse run; sample spacing; time of the first sample after the bit's start, bench flight included |
| pulse | at least 2 | slicer-input response to one bit of +tx_vppd/2 from zero (V) |
| vga_vctrl, vga_gain_db | M each | VGA gain (dB) against vctrl |
| rect_swing, rect_error | K each | mean rect - ref (V) against slicer-input eye amplitude (Vppd) |
| rect_tau | 1 | rectifier filter time constant (s) |
| ota_input, ota_current | J each | loop amplifier current (A, positive raises vctrl) against rect - ref (V) |
| loop_cap | 1 | capacitance at vctrl (F) |
| vctrl_range | 2 | lowest and highest vctrl (V) |
| chain_offset | 1 | CTLE output offset with cal_en set (V) |
| dac_offset | 63 | added CTLE output differential for DAC codes -31..+31 (V) |
| slicer_offset | 4 | d0, d1, e0, e1 (V) |
| trim_offset | 31 | added slicer input for trim codes -15..+15 (V) |
| aperture | 1 | clock pin crossing to effective sampling instant (s) |
| sensitivity | 1 | smallest input resolved in time (V) |
| noise_rms | 1 | input-referred noise at the slicer input (V rms) |
| phase_d0, phase_e0, phase_d1, phase_e1 | 64 each | clock pin crossing after the bench clock I crossing, codes 0..63, modulo a period (s) |

## Logic bench cases

`logic` runs case files, one a case. A case names its parameter file (relative to the case) and may replace entries of it with `set NAME values`. Its name is the file's name less `.case`. The cases in `tests/cases/logic/` use `analog.txt`, made-up round numbers from `tests/cases/model/make_parameters.py` chosen so that the answers can be worked by hand, and the bench `benches/logic.py` runs all of them with the Icarus reset test (`make logic-reset`).

Every file is read and checked before any case runs, and a file that fails the check stops the whole run with a non-zero exit, no figures and a message naming the file. A file fails when it is missing, its name does not end in `.case` or repeats another case's name, its last line has no end of line, or it holds an unknown key, an unknown kind, a repeated key other than `set` or `register`, a key that does not belong to its kind, a value of the wrong count or form (table below, with whole numbers below 1e9 in magnitude and `limit_us` at most 1e6), a register that is not a writable timing register or a value past 16 bits. It also fails when its parameter file cannot be read or its link settings are refused (see Accepted settings, the register's range excepted), and when it checks nothing: a train case needs a status or tracking check, and a scan case needs `expect_scan_width`, `expect_scan_centre` or two or more offsets to compare. `check_words` and the tracking checks need each other, and the scan tolerances need two or more offsets.

A case that runs fails when any of its checks misses or its run throws, and tracking checks miss when READY is not reached. Each miss is printed on stderr with the case's name. Misses are results, so the run then exits 0 and prints `failures` and `cases`.

| Key | Kinds | Values | Meaning |
|---|---|---|---|
| `parameters`, `set` | all | a file, a name and its values | parameter file and replaced entries |
| `kind` | all | `train` (the default), `scan` or `reset` | what the case runs |
| `sj_uipp`, `sj_hz`, `rj`, `seed` | all | numbers, the seed whole and not negative | transmitter sinusoid, random jitter (1.5 ps by default), seed |
| `ppm` | train, reset | number | transmitter frequency offset |
| `data_delay_us`, `data_stop_us` | all | not negative | data from tx_start plus this delay, and none after this time |
| `stop_data_on_second_pass` | train, reset | 0 or 1 | no data once the sequencer enters AGC a second time |
| `register NAME VALUE` | all | register, 0..65535 | timing registers written through a restart with enable low before the run |
| `limit_us` | all | positive | time allowed to reach READY or FAIL |
| `expect_ready`, `expect_cal_fail` | train, reset | 0 or 1 | final status |
| `expect_error_code` | train, reset | whole, 0 or more | final error code |
| `ready_never` | train, reset | 1 | READY never seen |
| `expect_states` | train, reset | whole numbers | sequencer states in order after RESET |
| `expect_dac V TOL`, `expect_trims D0 D1 E0 E1 TOL`, `max_residual_mv` | train, reset | whole codes, tolerances not negative | calibration codes and the offset left at each slicer |
| `check_words N` | train, reset | at least 1 | words tracked after READY for the tracking checks |
| `max_code_spread`, `max_bit_errors`, `max_prbs_errors`, `expect_code_mod32 C TOL` | train, reset | whole, C below 32, TOL not negative | tracking checks: code peak to peak, data decisions against the sent bits, the logic's PRBS_ERRORS, lock code |
| `scan_ppm`, `scan_range` | scan | offsets; range at least 1 | margin scans at each offset |
| `expect_scan_width W TOL`, `expect_scan_centre C TOL`, `scan_centre_tolerance`, `scan_width_tolerance` | scan | tolerances not negative | the first scan against the known eye, the rest against the first |
| `reset_stopped_cycles`, `reset_running_cycles` | reset | whole, 0 or more | rst_n asserted in READY with the clock stopped, then the clock restarted under reset |

## Tests

The tests (`model/tests`) use the made-up parameter file `tests/cases/model/parameters.txt`: a 0.2 V pulse with 0.5 UI linear edges, which makes PRBS7 into NRZ at +-0.2 V that crosses zero 0.5 UI either side of the eye centre. They check the parameter reader against missing, repeated, non-finite, wrong-length and unknown entries and a last line cut short, the control words, the pulse and gain with their scale, the offsets with their signs and slicer order, the clock steps across the wrap, the gain loop's current and limits, the PRBS7 against the bench's, the signal at known instants with frequency offset and sinusoid, the time order of data and edge bits on both sides of the crossing, the estimate against worked Gaussian tails from noise and from jitter on both sides of the eye, the eye file's clock crossing, training to the known eye, the command line's failures, the settings refused by each command and the link's rules on both sides of their bounds, the frequency register's scale against the logic's own register at +-300 ppm and its limit at +450 ppm, the counting of case misses, the case files that must stop the logic bench, and tracking checks that miss without READY. The last line reads `model: N passed, M failed`.
