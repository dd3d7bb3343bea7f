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

Each figure below comes from the bench run named in the table's last column. All but the clock-start, clock-hold and 2 Gb/s rows come from one `.ci/run` on a clean clone of commit 2a57b61, whose `signoff run` makes every bench at every corner in its own folder (the gain loop's nine points with `--at temp=T`). The clock-start, clock-hold and 2 Gb/s rows come from the records of `make clock-start`, `make clock-hold` and `make lane-2g`, which the sign-off's benches read and check against their own netlists. The CTLE is simulated from the extraction of its drawn layout in every bench that holds it (lane, blocks, agc, pad), and every other leaf cell from its schematic netlist; the slicer bench and the blocks bench's code sweep hold no CTLE. The lane compares bits on transistors after the logic has trained on the link model at the same corner; a short run proves no low error rate, and ngspice's devices are silent in transient. Error rates from the model are estimates from Gaussian tails with the input-referred noise that the blocks bench measures and 1.5 ps rms of random jitter.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s (bits compared) | 0 (at least 127) | 0 (128) | 0 (128) | 0 (128) | lane, `.ci/run` on 2a57b61, CTLE extracted |
| edge bits against the data | 0 | 0 | 0 | 0 | lane, `.ci/run` on 2a57b61, CTLE extracted |
| eye height at the slicer input, trained code and one step either side (mV) | at least 80 at ss_hot | 365, 373, 356 | 294, 286, 292 | 444, 441, 438 | lane, `.ci/run` on 2a57b61, CTLE extracted |
| trained PI code, DAC code, trims | | 3, 0, 0 0 0 0 | 58, 0, 0 0 0 0 | 6, 0, 0 0 0 0 | lane, `.ci/run` on 2a57b61, model |
| model eye height against the lane, worst of three (%) | at most 20 | 0.3 | 8.1 | 1.0 | lane, `.ci/run` on 2a57b61, model and CTLE extracted |
| model sampling margin against the lane (%) | at most 20 | 4.8 | 6.1 | 1.3 | lane, `.ci/run` on 2a57b61, model and CTLE extracted |
| sampling margin, lane and model (ps) | | 238, 250 | 225, 239 | 273, 276 | lane, `.ci/run` on 2a57b61, model and CTLE extracted |
| vctrl step at release, drift over the compared bits (mV) | within +-1, within +-10 | +0.20, -1.50 | +0.12, -0.26 | +0.28, -2.37 | lane, `.ci/run` on 2a57b61, CTLE extracted |
| energy per bit (pJ) | at most 35 at tt | 20.4 | 17.2 | 24.2 | lane, `.ci/run` on 2a57b61, CTLE extracted |
| mean differential pad voltage over the first PRBS7 period (mV) | within +-2 | 1.30 | 1.41 | 1.18 | lane, `.ci/run` on 2a57b61, CTLE extracted |
| estimated log10 error rate, 0.25 UIpp at 20 MHz, 300 ppm, 1.5 ps rms, 2^20 bits | at most -12 | -815 | -449 | -1058 | blocks, `.ci/run` on 2a57b61, model |
| gain-loop settling from power-up (us, stretch) | at most 2 | 0.34 | 0.70 | 0.41 | blocks, `.ci/run` on 2a57b61, model |
| slicer-input swing against tt and 27 °C, at -40 / 27 / 150 °C (dB) | within +-1.5 | +0.41 / 0 / -0.22 | -0.10 / -0.53 / -0.73 | +1.25 / +0.56 / +0.02 | agc, `.ci/run` on 2a57b61, CTLE extracted |
| loop amplifier's current toward the settled vctrl, smallest of four points, at -40 / 27 / 150 °C (nA) | at least 1 | 147 / 134 / 67 | 235 / 202 / 106 | 65 / 67 / 35 | agc, `.ci/run` on 2a57b61, CTLE extracted |
| VGA gain left beyond the settled point, below / above, worst of three temperatures (dB) | at least 3 (plan) | 11.3 / 7.4 | 14.1 / 9.6 | 6.0 / 4.0 | agc, `.ci/run` on 2a57b61, CTLE extracted |
| loop crossover at -40 / 27 / 150 °C (MHz) | 0.5 to 2 (plan) | 3.68 / 2.67 / 1.27 | 4.31 / 3.17 / 1.63 | 1.72 / 1.13 / 0.56 | agc, `.ci/run` on 2a57b61, CTLE extracted |
| differential return loss at the pads, worst up to 800 MHz (dB) | at least 12 | 23.0 | 19.5 | 18.9 | pad, `.ci/run` on 2a57b61, CTLE extracted |
| slicer offset after trim, worst of 12 mismatch samples (mV) | at most 12 | 3.0 | 2.6 | 3.4 | slicer, `.ci/run` on 2a57b61, schematic |
| interpolator INL, worst of the four pins (UI) | at most 0.083 at ss_hot | 0.0246 | 0.0331 | 0.0365 | blocks' code sweep, `.ci/run` on 2a57b61, schematic |
| interpolator step, fitted slope over codes 0 to 63 (UI) | 0.030 to 0.0325 at ss_hot | 0.03138 | 0.03146 | 0.03140 | blocks' code sweep, `.ci/run` on 2a57b61, schematic |
| largest single step, crossings and wrap included (UI) | at most 0.0625 | 0.0414 | 0.0470 | 0.0475 | blocks' code sweep, `.ci/run` on 2a57b61, schematic |
| divider cycles lost while the code steps | 0 | 0 | 0 | 0 | blocks' code sweep, `.ci/run` on 2a57b61, schematic |
| deserialisers out of order after a clock held low or high, 16 div_rst releases from 0.5 to 40 ns | 0 | 0 | 0 | 0 | `make clock-start` on acf5bc8 (`runs/clock_start/`), read by the clock_start bench, schematic |
| deserialisers out of order when the clocks start 0.2 or 3 us after div_rst falls, held low or high, 4 runs | 0 | 0 | 0 | 0 | `make clock-hold` on acf5bc8 (`runs/clock_hold/`), read by the clock_hold bench, schematic |
| CTLE boost, gain at 800 MHz over DC, pads to CTLE output (dB) | at least 10 | 11.93 | 12.28 | 11.25 | ctle_ac, `.ci/run` on 2a57b61, CTLE extracted (`signoff/ctle.toml`) |
| logic bench: failed checks, cases; unknown outputs after reset | 0, at least 8; 0 | 0, 15; 0 | | | logic, `.ci/run` on 2a57b61, model and Icarus |
| logic after the stock flow: setup / hold slack, slow corner (ns) | at least 0 | 0.130 / 0.297 | | | logic_flow, `.ci/run` on 2a57b61, sky130hd ss 100 °C 1.60 V, 5 % derate |
| logic after the stock flow: setup / hold slack, fast corner (ns) | at least 0 | 1.846 / 0.106 | | | logic_flow, `.ci/run` on 2a57b61, sky130hd ff -40 °C 1.95 V, 5 % derate |
| logic: derate (%), word and capture clocks (MHz), route violations | at least 5, 100 and 200, 0 | 5, 100 and 200, 0 | | | logic_flow, `.ci/run` on 2a57b61, routed |
| PRBS7 errors at 2 Gb/s, bits compared (stretch) | 0 | 0 (128) | 0 (136), with 27 edge errors and the model's eye 24.4 % off | 0 (128) | `make lane-2g` on c58c27e (`runs/lane_2g/`), read by the lane_2g bench, CTLE extracted |

Runs: `.ci/run` on a clean clone of commit 2a57b61 (the slicers' 2 um drain resets, the CTLE's 2.2 um return resistors, every cell from its schematic but the CTLE from its extraction) met every row that it printed at every corner and printed wall 3352 s and CPU 17731 s with no other simulation on the machine, the slice's run SIGNOFF OPEN with every open row on `signoff/pending` and all three planted faults caught, and the CTLE's SIGNOFF PASS. That is over the 10,000 CPU s allowed: every bench, the untouched logic flow among them, took 2.5 to 3.5 times its CPU of the run on 0d4c416 (wall 1326 s, CPU 6579 s), so the machine ran about 2.7 times slower (sign-off time notes, pending `ci-time` and `cpu-lane`). By their own logs in that run a lane cost 1625 CPU s at tt, 1547 s at ss_hot and 1900 s at ff_cold, a blocks run 1051, 979 and 1198 s, an agc point 236 to 428 s, a slicer sample 16 to 34 s of ngspice's elapsed time and the logic's flow 846 s. The clock-start and clock-hold records were made on commit acf5bc8 and the 2 Gb/s records on c58c27e, whose cells are those of 2a57b61. The 2 Gb/s row is a stretch row: every corner is error-free, but at ss_hot 27 edge samples disagree with the data and the model's eye lies 24.4 % above the lane's (2 Gb/s lane notes). The open items, all the project's own, stand on `signoff/pending`.

## Use

Set-up and the main job, the lane at the typical corner on transistors, trained by the logic on the link model:

    make lane

Tests, the whole sign-off and the pending list:

    make check

Both install what they use where the machine lacks it (g++, Verilator, Icarus, Yosys, NumPy, pytest); the logic's flow uses the OpenROAD flow scripts that `$FLOW_HOME` names, which the machine must have. `make check` builds the C++ measurements, the link model with the Verilated logic and the generated interpolator from source, runs the unit tests of the measurements, the model and the PRBS checker and the channel test, draws the CTLE (`make layout`, `layout/ctle.py` in klayout.db, into `build/gds/`), prints `signoff/pending` and runs `signoff run` whole on `signoff/hibex.toml` and, beside it, on `signoff/ctle.toml`, whose report follows. `.ci/run` calls it and prints its wall and CPU time last.

Outside CI, `make crossed-agc`, `crossed-pad`, `crossed-slicer`, `crossed-pi`, `crossed-ctle` and `crossed-blocks` run the gain-loop, pad and slicer benches, the code sweep, the CTLE deck on its extraction and the VGA, rectifier, offset DAC and hold decks at six crossings of process, supply, temperature and passives and record them under `runs/`; `make div-rst-run` checks the deserialisers' word order for eight release instants of div_rst at each corner (`runs/div_rst/`); `make clock-start` starts the clock path with every load from I and Q clocks held at a full differential low or high, releases div_rst at eight instants from before the clocks start to after the clock driver has re-centred, and reads each deserialiser's load phase against clk_div4 at each corner (`runs/clock_start/`, read by the `clock_start` bench); `make clock-hold` releases div_rst while I and Q stand low or high and starts them 0.2 and 3 us later, at each corner and at three crossings of supply and temperature (`runs/clock_hold/`, the corners read by the `clock_hold` bench); `make pi-settle-run` reads how fast the clock path settles from the operating point and after a code change across a quadrant boundary at each corner (`runs/pi_settle/`); `make offset-run` runs the chain's offset with 12 mismatch seeds at four points and the pad-to-slicer offset run through the logic's calibration with a temperature move at fixed codes (`runs/offset_run/`); `make lane-mismatch` runs the lane at ss_hot and ff_cold with one mismatch seed each, trained on that seed's own offsets, and reads each slicer's residual at its trained code (`runs/lane_mismatch/`); `make lane-2g` runs the lane at 2 Gb/s on transistors at every corner with the codes that the logic finds on the model at that rate and records it (`runs/lane_2g/`); `make logic-flow` runs the logic's stock OpenROAD flow into `build/flow` for the layout plot; `make logic-lint`, `logic-synth` and `logic-timing` lint the logic, synthesise it with Yosys and estimate its slack at sky130hd's slow corner before placement; `make plots` draws the PNGs in `doc/` from their generators in `doc/plots/` (the eye, bathtub and training trace from a lane run's folder, `LANE_RUN`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench of `signoff/hibex.toml` at the corners of `signoff/hibex.limits.toml` (tt; ss at 1.71 V and 150 °C; ff at 1.89 V and -40 °C, with the gain loop also at -40, 27 and 150 °C) and judges each figure against the specification's limits, and it plants each `[[fault]]` in a copy of the project and checks that a row then fails. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing row is on `signoff/pending`, which lists each unmet row with its reason and every part of the specification that is not built yet. `signoff/ctle.toml` holds the drawn CTLE alone: DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction and the locked row of `signoff/ctle.limits.toml` on the extracted netlist, with the dropped-contact fault. `signoff/hibex.toml` gives the CTLE the same layout, so every bench of the slice simulates its extraction.

## Benches

One script, `benches/hibex_bench.py`, runs the agc, blocks, lane, logic, logic_flow, lane_2g, clock_start and clock_hold benches as command benches of the sign-off, and its `sweep`, `offset_chain`, `offset_run`, `lane_mismatch`, `clock_start_run` and `clock_hold_run` modes the same way outside it, for the Makefile's recorded targets, through configurations that those targets write under `build/`. It reads `$SIGNOFF_HEADER` (models, temperature and supply of the corner) and `$SIGNOFF_NETLIST` (the leaf cells), works in `$SIGNOFF_DIR` and prints its figures. Every bench makes all that it reads in its own run folder: no bench reads another's results, nothing is kept between runs, and no bench waits for another. A bench runs up to four ngspice runs at once, each with one thread and in a folder of its own under the run folder (`HIBEX_SIMULATIONS` lowers the number on a shared machine). The sign-off command's own `-j` runs the benches side by side. Every waveform measurement comes from `build/bin/hibex-measure`, C++ product code in `measure/` with its own tests.

Every deck uses the same fixtures from `benches/bench_sources.sp`: the bias fixture (`bench_bias`, 50 uA behind 1 Mohm to ground into the bias cell with the slice's wires, and a diode-connected `bias_leg` on each leg whose cell the deck leaves out), the transmitter (`bench_tx`, a floating PWL source behind 2 x 50 ohm and 200 fF a side) behind the 1 ns channel flight, and the bench clock. The other 70 ns of the cable are a whole number of clock periods (56 at 1.6 Gb/s, 70 at 2 Gb/s), so codes are unchanged, and the model carries the whole 71 ns. The transmitter's first bit leaves at 1 ns in every bench. Decks of the front end alone load the VGA with the four slicers, their clocks held low through 50 ohm.

| Bench | What it runs | Figures |
|---|---|---|
| `agc` | pad to slicer inputs on PRBS7, slicers on the VGA with their clocks held; a DC survey of the front end seeds held runs in pairs 20 mV either side of a centre, with vctrl forced, for the point where the loop amplifier's mean current is zero; held runs at both ends of the loop amplifier's reach and 20 mV either side of the settled point; an AC run with the loop broken; at every point but the typical one (tt sections, 27 °C, 1.8 V), the same search at the typical point, beside its own, as the reference | `vctrl_settled_mv`, `swing_mvppd`, `swing_deviation_db`, `loop_bandwidth_mhz`, `restoring_current_na` (four points), `gain_margin_low_db`, `gain_margin_high_db`, `reference_vdd_v` |
| `blocks` | the code sweep of the clock path and every block figure that the link model takes at the corner (fitted pulse, VGA gain against vctrl, rectifier and loop amplifier curves, DAC and chain offsets, slicer trim, aperture and sensitivity, input-referred noise, phase against code at the four slicer clock pins), taken near the vctrl where the model's own gain loop settles on the measured curves and written to the model's parameter file, with no transistor search; the model then trains the logic and runs the jitter case | `inl_ui`, `step_ui`, `max_step_ui`, `lost_divider_cycles` from the sweep; `jtol_log10_ber` (an estimate over 2^20 bits with 0.25 UIpp at 20 MHz, 300 ppm and 1.5 ps rms), `agc_settling_us`, the first CTLE stage's 1 dB compression |
| `lane` | its own code sweep, gain-loop search and block measurements, training on the model, then the whole slice on transistors at the trained PI, DAC and trim codes with vctrl, rect and ref started at the search's values and hold released after the rectifier has settled on data; the model's slicer input over the same bits and window, read by the same measurements | `bit_errors`, `bits_compared`, `edge_errors`, `eye_height_mv` (code and one step either side), `energy_pj_per_bit`, `pad_mean_mv`, `vctrl_release_step_mv`, `vctrl_drift_mv`, `eye_height_error_pct`, `sampling_margin_error_pct` |
| `logic` | the logic's cases in `tests/cases/logic/` closed around the link model with typed-in analog figures, and the Icarus reset test | `failures`, `cases`, `unknown_outputs` |
| `slicer` | a plain deck (`benches/slicer.sp`), one mismatch sample a run, 12 a corner: one slicer from 300 ohm a side at 2/3 of vdd, clocked at 800 MHz through 50 ohm with 60 ps edges; bisections of the threshold at code 0, of the trim code and of the thresholds at the chosen code and at +-15, all in one ngspice run | `residual_offset_mv`, the trim range each sign, the mean step |
| `logic_flow` | `flow/run.sh`: the kit's stock OpenROAD flow on sky130hd (synthesis through read_slang, floorplan, placement, clock tree, global and detailed route, final report), both Liberty corners in every step (ss 100 °C 1.60 V and ff -40 °C 1.95 V), the logic's own SDC with a 5 % derate early and late; every figure read from the flow's own reports | `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_fast_ns`, `derate_pct`, `word_clock_mhz`, `capture_clock_mhz`, `route_violations` |
| `clock_start` | reads the record of `make clock-start` at its corner (16 runs of the clock path with every load, I and Q held low or high before they start, div_rst released from 0.5 to 40 ns) and checks its command, exit status and netlist digest against its own netlist | `deserialisers_out_of_order` (against the latest release from the same held level, and in clock order within one period), `releases_checked`, `load_spread_ps` |
| `clock_hold` | reads the record of `make clock-hold` at its corner (the same clock path with div_rst released at 0.5 ns while I and Q stand low or high, and the clocks starting 0.2 and 3 us later) and checks it as the clock_start bench does | `deserialisers_out_of_order` (against a settled release from the same held level, and in clock order within one period), `holds_checked`, `load_spread_ps` |
| `lane_2g` | reads the record of `make lane-2g` at its corner (the lane at 2 Gb/s on transistors, `runs/lane_2g/`) and checks its command, exit status and netlist digest against its own netlist | `bit_errors` and the lane's other figures at 2 Gb/s, for the stretch row |
| `pad` | a plain deck (`benches/pad.sp`): AC from a 100 ohm differential port at the pads into rx_pad, the termination and the whole front end with cal_en low, the slicers as the VGA's load; `hibex-measure return-loss` reads the impedance | `return_loss_db`, the worst up to 800 MHz |

The code sweep runs the bias cell and rx_clock with every load, holds a first code from the operating point and steps the Gray code through all 64 codes, every quadrant boundary and the wrap, 2.3 clock periods a code, in one run, and `hibex-measure interpolator` reads the settled phase and the first edge after each change at the four slicer clock pins and counts the divider's cycles (interpolator notes). The script's `sweep` mode runs it alone, outside sign-off, for `make crossed-pi`. The lane releases div_rst at a fixed 6 ns, and the divider synchronises it on ck0 and hands it to each deserialiser on its own phase.

The offset modes draw mismatch themselves. A sample's header is the corner's with the kit's mismatch switched on and ngspice's seed set, as `signoff sim --samples` writes it, and the kit draws each device's spread in netlist order, so seed N on a given netlist draws what signoff's sample N draws there, and every offset of a sample is read on the netlist that uses it. `offset_chain` runs `benches/chain_offset.sp` for seeds 1 to 12 with vctrl held at `$HIBEX_VCTRL`. `offset_run` makes the blocks bench's measurements and the gain-loop search at the other end of -40 to 150 °C, then takes each seed through the chain deck, the four slicers' steady-state thresholds (the sessions of `slicers.py`), the logic's calibration on the model and the residual at fixed codes at both temperatures. `lane_mismatch` is the lane with one seed (`$HIBEX_SEED`): before training it reads the seed's chain offset and each slicer's thresholds on the lane's own netlist with the clock running, the slicer input swept slowly up and down across them, and after the lane it reads each slicer's residual at its trained code the same way. These sweeps read each decision and the mean input around it with ngspice's own `meas` inside the deck (offset DAC notes).

The bench code is split so that each part stands in a module of its own:

| Module | Contents |
|---|---|
| `benchlib.py` | the run's environment, ngspice and its limit of four runs, the measurement and model tools, figure output |
| `decks.py` | timing constants, a deck in its own folder, and every deck-writing helper (supplies, bias, controls, codes, sources, front end, slicer load) |
| `clock_sweep.py` | the clock path's code sweep and the `sweep` mode |
| `front_end.py` | the front end's block measurements: pulse and PRBS7 run, loop amplifier and rectifier filter, VGA gain and noise, offsets and compression |
| `slicers.py` | the slicer measurements: thresholds of every trim code, aperture, sensitivity |
| `agc.py` | the gain-loop search and the agc bench |
| `lane.py` | the lane |
| `blocks.py` | the blocks bench: the sweep, the survey's estimate, the measurements and the model's own loop on them tied into the model's parameter file, and the model's runs |
| `offsets.py` | mismatch samples' headers, the `offset_chain` and `offset_run` modes |
| `clock_start.py` | the clock path's start from a held clock (`clock_start_run` mode), its start long after div_rst falls (`clock_hold_run` mode), and the `clock_start` and `clock_hold` benches' read of their records |
| `records.py` | the head, exit status, netlist digest and figures of a recorded make target's run, for the lane_2g, clock_start and clock_hold benches |
| `lane_mismatch.py` | the `lane_mismatch` mode: reads of the chain and the slicers on the lane's netlist, and its hook into `lane.py` |

Block decks in `benches/` (`ctle_ac.sp`, `vga_ac.sp`, `rectifier_dc.sp`, `loop_hold.sp`, `offset_dac_dc.sp`, `chain_offset.sp`, `slicer_offset.sp`, `slicer_speed.sp`, `pi_sweep.sp`, `pi_settle.sp`) are plain ngspice decks used while designing; they are not sign-off benches.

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
| doc/ | datasheet (`doc/datasheet.rst`), design review, design notes and plots with their generators (`doc/plots/`) |
| layout/ | the CTLE's layout script (klayout.db) |
| flow/ | the logic's stock OpenROAD flow: script, config, SDC and two hooks |
