# Hibex

Hibex is a 1.6 Gb/s NRZ receiver slice on SKY130 for a vehicle camera or sensor hub that takes data over an in-vehicle harness. It runs from 1.71 to 1.89 V over -40 to 150 °C junction and turns the signal at its pads into 16-bit data and edge words on a 100 MHz word clock. Its point is the gain loop: the slicer-input swing is held by an analog loop whatever the temperature, so the slicers see the same eye from a cold start to a hot engine bay.

## Block diagram

```
pad_p/n -> rx_pad -> termination -> ctle (2 stages, cal_en isolates) -> + offset_dac -> vga ---> 4 x slicer -> 4 x deser -> dword[7:0], eword[7:0], clk_div4 -> logic
                                                                                         \-> rectifier -> loop_amp -> vctrl -> vga
clk_i/q -> clock_rx -> phase_interp (6-bit Gray) -> clock_driver -> ck0/90/180/270 -> slicers, deser, divider
iref    -> bias -> every analog block
logic (rtl/): deser_8to16, sequencer, offset_cal, cdr, prbs_check, registers -> pi_gray, offset_dac, trims, hold, cal_en
```

Each leaf cell is a hand-written SPICE subcircuit in `analog/`, with the reason for each size beside its device. `analog/rx_slice.sp` holds the two levels above them (`rx_front`, pad to slicer inputs, and `rx_slice`, the whole slice) with the estimated wire load of every net between cells. The logic is synthesisable SystemVerilog in `rtl/` (ports, registers, states and error codes in `rtl/README.md`). The link model in `model/` is a bit-by-bit C++ simulator built around the Verilated logic; it takes every analog figure from block measurements at its corner.

## Results

Every figure below comes from the sign-off run of `make check` on a clean clone (`.ci/run`, 8 cores) named beside it, on the schematic netlists of the leaf cells (no layout is extracted yet). The lane compares bits on transistors after the logic has trained on the link model at the same corner; a short run proves no low error rate, and ngspice's devices are silent in transient. Error rates from the model are estimates from Gaussian tails with the input-referred noise that the blocks bench measures and 1.5 ps rms of random jitter.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s (bits compared) | 0 (at least 127) | 0 (128) | 0 (128) | 0 (128) | lane, schematic |
| edge bits against the data | 0 | 0 | 0 | 0 | lane, schematic |
| eye height at the slicer input, trained code and one step either side (mV) | at least 80 at ss_hot | 391, 386, 389 | 327, 336, 314 | 437, 430, 439 | lane, schematic |
| trained PI code, DAC code, trims | | 19, 0, 0 0 0 0 | 44, 0, 0 0 0 0 | 56, 0, 0 0 0 0 | lane, model |
| model eye height against the lane, worst of three (%) | at most 20 | 2.7 | 1.5 | 2.4 | lane, model and schematic |
| model sampling margin against the lane (%) | at most 20 | 2.8 | 2.7 | 0.8 | lane, model and schematic |
| sampling margin, lane and model (ps) | | 262, 270 | 228, 234 | 259, 261 | lane |
| vctrl step at release, drift over the compared bits (mV) | within +-1, within +-10 | +0.17, -1.39 | +0.09, -0.04 | +0.24, -2.75 | lane, schematic |
| energy per bit (pJ) | at most 35 at tt | 20.3 | 17.2 | 23.9 | lane, schematic |
| mean differential pad voltage over the first PRBS7 period (mV) | within +-2 | 1.29 | 1.41 | 1.18 | lane, schematic |
| estimated log10 error rate, 0.25 UIpp at 20 MHz, 300 ppm, 1.5 ps rms, 2^20 bits | at most -12 | -854 | -578 | -795 | blocks, model |
| gain-loop settling from power-up (us, stretch) | at most 2 | 0.43 | 0.82 | 0.34 | blocks, model |
| slicer-input swing against tt and 27 °C, at -40 / 27 / 150 °C (dB) | within +-1.5 | +0.46 / 0 / -0.23 | -0.03 / -0.47 / -0.62 | +1.19 / +0.48 / -0.08 | agc, schematic |
| loop amplifier's current toward the settled vctrl, smallest of four points, at -40 / 27 / 150 °C (nA) | at least 1 | 139 / 127 / 58 | 241 / 204 / 99 | 60 / 57 / 30 | agc, schematic |
| VGA gain left beyond the settled point, below / above, worst of three temperatures (dB) | at least 3 (plan) | 11.9 / 6.7 | 14.7 / 9.0 | 6.8 / 3.1 | agc, schematic |
| loop crossover at -40 / 27 / 150 °C (MHz) | 0.5 to 2 (plan) | 3.56 / 2.54 / 1.16 | 4.27 / 3.12 / 1.58 | 1.66 / 1.11 / 0.52 | agc, schematic |
| differential return loss at the pads, worst up to 800 MHz (dB) | at least 12 | 23.7 | 19.8 | 19.1 | pad, schematic |
| slicer offset after trim, worst of 12 mismatch samples (mV) | at most 12 | 3.5 | 5.7 | 3.8 | slicer, schematic |
| logic bench: failed checks, cases; unknown outputs after reset | 0, at least 8; 0 | 0, 15; 0 | | | logic, model and Icarus |

Runs: every figure comes from `.ci/run` on commit 1a65f48 (its spec check ended OPEN, 20 of 32 items met and every miss on `signoff/pending`; both planted faults caught; wall 2192 s, CPU 15680 s on 8 cores). A lane run cost 1491, 1299 and 1721 CPU s there (tt, ss_hot, ff_cold), so ff_cold is over the 25-minute limit of a bench run, a blocks run 735, 659 and 891 s and an agc run 253 to 626 s, over the plan's 12 and 4 minutes (`signoff/pending`, cpu rows); a slicer run took 21 to 35 s and a pad run about 6 s. At ff, 1.71 V and 150 °C, a crossing outside CI, the VGA leaves 2.88 dB of gain above the settled point against the planned 3 dB (`runs/crossed_agc/`). The interpolator bench, the logic's OpenROAD flow and the CTLE layout are not built yet, so their rows are open too.

## Use

Set-up and the main job, the lane at the typical corner on transistors, trained by the logic on the link model:

    make lane

Tests, the whole sign-off and the pending list:

    make check

Both install what they use where the machine lacks it (g++, Verilator, Icarus, Yosys, NumPy, pytest). `make check` builds the C++ measurements, the link model with the Verilated logic and the generated interpolator from source, runs the unit tests of the measurements, the model and the PRBS checker and the channel test, draws the CTLE (`make layout`, `layout/ctle.py` in klayout.db, into `build/gds/`), prints `signoff/pending` and runs `signoff run` whole on `signoff/hibex.toml` and, beside it, on `signoff/ctle.toml`, whose report follows. `.ci/run` calls it and prints its wall and CPU time last.

Outside CI, `make crossed-agc`, `crossed-pad`, `crossed-slicer`, `crossed-pi`, `crossed-ctle` and `crossed-blocks` run the gain-loop, pad, slicer and pi benches, the CTLE deck on its extraction and the VGA, rectifier, offset DAC and hold decks at six crossings of process, supply, temperature and passives and record them under `runs/`; `make div-rst-run` checks the deserialisers' word order for eight release instants of div_rst at each corner (`runs/div_rst/`); `make offset-run` runs the chain's offset with 12 mismatch seeds at four points and the pad-to-slicer offset run through the logic's calibration with a temperature move at fixed codes (`runs/offset_run/`); `make logic-lint`, `logic-synth` and `logic-timing` lint the logic, synthesise it with Yosys and estimate its slack at sky130hd's slow corner before placement.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench of `signoff/hibex.toml` at the corners of `signoff/hibex.limits.toml` (tt; ss at 1.71 V and 150 °C; ff at 1.89 V and -40 °C, with the gain loop also at -40, 27 and 150 °C) and judges each figure against the specification's limits, and it plants each `[[fault]]` in a copy of the project and checks that a row then fails. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing row is on `signoff/pending`, which lists each unmet row with its reason and every part of the specification that is not built yet. `signoff/ctle.toml` holds the drawn CTLE alone: DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction and the locked row of `signoff/ctle.limits.toml` on the extracted netlist, with the dropped-contact fault. `signoff/hibex.toml` gives the CTLE the same layout, so every bench of the slice simulates its extraction.

## Benches

One script, `benches/hibex_bench.py`, runs the agc, blocks, lane, pi and logic benches as command benches of the sign-off. It reads `$SIGNOFF_HEADER` (models, temperature and supply of the corner) and `$SIGNOFF_NETLIST` (the leaf cells), works in `$SIGNOFF_DIR`, runs ngspice on one thread and prints its figures. Every bench uses the same bias fixture and a 1 ns channel flight (the other 70 ns of the cable are exactly 56 clock periods, so codes are unchanged, and the model carries the whole 71 ns). Every waveform measurement comes from `build/bin/hibex-measure`, C++ product code in `measure/` with its own tests.

| Bench | What it runs | Figures |
|---|---|---|
| `agc` | pad to slicer inputs on PRBS7, slicers on the VGA with their clocks held; a DC survey of the front end seeds held runs in pairs 20 mV either side of a centre, with vctrl forced, for the point where the loop amplifier's mean current is zero; held runs at both ends of the loop amplifier's reach and 20 mV either side of the settled point; an AC run with the loop broken; the same search at tt, 27 °C and 1.8 V with typical sections as the reference | `vctrl_settled_mv`, `swing_mvppd`, `swing_deviation_db`, `loop_bandwidth_mhz`, `restoring_current_na` (four points), `gain_margin_low_db`, `gain_margin_high_db`, `reference_vdd_v` |
| `blocks` | the gain-loop search, then every block figure that the link model takes at the corner (fitted pulse, VGA gain against vctrl, rectifier and loop amplifier curves, DAC and chain offsets, slicer trim, aperture and sensitivity, input-referred noise, phase against code at the four slicer clock pins), written to the model's parameter file; the model then trains the logic and runs the jitter case | `jtol_log10_ber` (an estimate over 2^20 bits with 0.25 UIpp at 20 MHz, 300 ppm and 1.5 ps rms), `agc_settling_us`, the first CTLE stage's 1 dB compression |
| `lane` | the gain-loop search and the block measurements, training on the model, then the whole slice on transistors at the trained PI, DAC and trim codes with vctrl, rect and ref started at the search's values and hold released after the rectifier has settled on data; the model's slicer input over the same bits and window, read by the same measurements | `bit_errors`, `bits_compared`, `edge_errors`, `eye_height_mv` (code and one step either side), `energy_pj_per_bit`, `pad_mean_mv`, `vctrl_release_step_mv`, `vctrl_drift_mv`, `eye_height_error_pct`, `sampling_margin_error_pct` |
| `logic` | the logic's cases in `tests/cases/logic/` closed around the link model with typed-in analog figures, and the Icarus reset test | `failures`, `cases`, `unknown_outputs` |
| `slicer` | a plain deck (`benches/slicer.sp`), one mismatch sample a run, 12 a corner: one slicer from 300 ohm a side at 2/3 of vdd, clocked at 800 MHz through 50 ohm with 60 ps edges; bisections of the threshold at code 0, of the trim code and of the thresholds at the chosen code and at +-15, all in one ngspice run | `residual_offset_mv`, the trim range each sign, the mean step |
| `pi` | bias and the clock path with every load (clock_rx, phase_interp, clock_driver, the four slicers, the divider and the deserialisers), the Gray code stepped through all 64 codes, every quadrant boundary and the wrap, two clock periods a code, in three segments side by side; `hibex-measure interpolator` reads the settled phase and the first edge after each change at the four slicer clock pins and counts the divider's cycles | `inl_ui`, `step_ui`, `max_step_ui`, `lost_divider_cycles` |
| `pad` | a plain deck (`benches/pad.sp`): AC from a 100 ohm differential port at the pads into rx_pad, the termination and the whole front end with cal_en low, the slicers as the VGA's load; `hibex-measure return-loss` reads the impedance | `return_loss_db`, the worst up to 800 MHz |

The lane and blocks runs of a corner share one gain-loop search and one set of block measurements, and the agc points one typical reference search: whichever run asks first makes them and the others read them (`benchlib.shared_result`, under `build/shared/`, keyed by header, netlist and sources). The lane releases div_rst at a fixed 12 ns, and the divider synchronises it on ck0 and hands it to each deserialiser on its own phase. Block decks in `benches/` (`ctle_ac.sp`, `vga_ac.sp`, `rectifier_dc.sp`, `loop_hold.sp`, `offset_dac_dc.sp`, `chain_offset.sp`, `slicer_offset.sp`, `slicer_speed.sp`, `pi_sweep.sp`) are plain ngspice decks used while designing; they are not sign-off benches.

## Repository

| Folder | Contents |
|---|---|
| analog/ | leaf cells, one a file, `rx_slice.sp`, and the interpolator's netlist generator |
| benches/ | channel, bench sources, the bench script and block decks |
| rtl/ | the logic, one module a file |
| model/ | the link model and its tests |
| measure/ | C++ measurements and their tests |
| tests/ | channel test, logic tests, own inputs in `cases/`, outside files in `fixtures/`, planted faults in `faults/` |
| runs/ | recorded runs outside CI, each with the command that made it |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review, design notes and plots |
| layout/ | the CTLE's layout script (klayout.db) |
| flow/ | the logic's flow, not built yet |
