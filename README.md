# Hibex

Hibex is a 1.6 Gb/s NRZ receiver slice on SKY130 for a vehicle camera or sensor hub that takes data over an in-vehicle harness. It runs from 1.71 to 1.89 V over -40 to 150 °C junction and turns the signal at its pads into 8 data and 8 edge bits at 200 MHz. Its point is the gain loop: the slicer-input swing is held by an analog loop whatever the temperature, so the slicers see the same eye from a cold start to a hot engine bay.

## Block diagram

```
pad_p/n -> rx_pad -> termination -> ctle (2 stages, cal_en isolates) -> vga -------------> 4 x slicer -> 4 x deser -> dword[7:0], eword[7:0], clk_div4
                                                                         \-> rectifier -> loop_amp -> vctrl -> vga
clk_i/q -> clock_rx -> phase_interp (6-bit Gray) -> clock_driver -> ck0/90/180/270 -> slicers, deser, divider
iref    -> bias -> every analog block
```

Each leaf cell is a hand-written SPICE subcircuit in `analog/`, with the reason for each size beside its device. `analog/rx_slice.sp` holds the two levels above them (`rx_front`, pad to slicer inputs, and `rx_slice`, the whole slice) with the estimated wire load of every net between cells.

## Results

Every figure below comes from one sign-off run of `make check` (32 minutes on 8 cores; one lane run at tt takes 28 CPU minutes, one agc run at tt 6.5) on the schematic netlists of the leaf cells (no layout is extracted yet). The lane compares bits after the gain loop is freed; a short run proves no low error rate, and ngspice's devices are silent in transient.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s (bits compared) | 0 (at least 127) | 0 (168) | 0 (168) | 0 (168) | lane, schematic |
| edge bits against the data | 0 | 0 | 0 | 0 | lane, schematic |
| eye height at the slicer input, code and one step either side (mV) | at least 80 at ss_hot | 393, 399, 403 | 337, 347, 352 | 428, 429, 431 | lane, schematic |
| energy per bit (pJ) | at most 35 at tt | 20.1 | 16.9 | 23.7 | lane, schematic |
| mean differential pad voltage over the first PRBS7 period (mV) | within +-2 | 1.29 | 1.41 | 1.18 | lane, schematic |
| slicer-input swing against tt and 27 °C, at -40 / 27 / 150 °C (dB) | within +-1.5 | +0.43 / 0 / -0.27 | +0.36 / -0.42 / -0.52 | +0.99 / +0.35 / -1.11 | agc, schematic |
| loop amplifier's current toward the settled vctrl, worst of four points (nA) | at least 1 | 72 / 25 / 3.8 | 312 / 196 / 107 | 77 / 48 / **-5.0** | agc, schematic |
| loop bandwidth at -40 / 27 / 150 °C (MHz) | printed | 2.2 / 1.6 / 0.68 | 3.1 / 2.3 / 1.2 | 1.2 / 0.79 / 0.31 | agc, schematic |

The restoring-current row fails at ff and 150 °C: the loop settles at vctrl = 1.275 V, 25 mV under the top of the VGA's range, and with vctrl forced to 1.3 V the loop amplifier pulls it further up. It stays on the pending list. The link model, the logic, the slicer mismatch, pad and interpolator benches and the CTLE layout are not built yet, so their rows are open too (`signoff/pending`).

## Use

Set-up and the main job, the lane at the typical corner on transistors:

    make lane

Tests, the whole sign-off and the pending list:

    make check

`make check` builds the C++ measurements from source, runs their unit tests and the channel test, prints `signoff/pending` and runs `signoff run signoff/hibex.toml` whole.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench of `signoff/hibex.toml` at the corners of `signoff/hibex.limits.toml` (tt; ss at 1.71 V and 150 °C; ff at 1.89 V and -40 °C, with the gain loop also at -40, 27 and 150 °C) and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing row is on `signoff/pending`, which lists each unmet row with its reason and every part of the specification that is not built yet.

## Benches

One script, `benches/hibex_bench.py`, runs every bench as a command bench of the sign-off. It reads `$SIGNOFF_HEADER` (models, temperature and supply of the corner) and `$SIGNOFF_NETLIST` (the leaf cells), works in `$SIGNOFF_DIR`, runs ngspice on one thread and prints its figures. Every measurement comes from `build/bin/hibex-measure`, C++ product code in `measure/` with its own tests.

| Bench | What it runs | Figures |
|---|---|---|
| `agc` | pad to slicer inputs on PRBS7 (channel with a 1 ns flight), slicers clocked by the bench; a secant search of held runs with vctrl forced, for the point where the loop amplifier's mean current is zero; the same search at tt, 27 °C and 1.8 V with typical sections as the reference | `vctrl_settled_mv`, `swing_mvppd`, `replica_input_mv`, `loop_bandwidth_mhz`, `swing_deviation_db`, `reference_vdd_v`, `restoring_current_na` (four points) |
| `lane` | the whole slice behind the 15 m channel with its 71 ns flight, PRBS7 at 1.6 Gb/s, vctrl started from the agc search at the same corner, the loop held until 20 ns after the data reaches the slicer input | `bit_errors`, `bits_compared`, `edge_errors`, `eye_height_mv` (at the code and one step either side), `energy_pj_per_bit`, `pad_mean_mv`, `vctrl_drift_mv`, `sampling_offset_ps`, `sampling_margin_ps` |

Until the logic and the link model exist, the lane does not train. It takes its interpolator code from block measurements at its corner: the eye centre at the slicer input from a short pulse-and-PRBS7 run of the front end, against the phase of ck0 at the slicer clock pin for codes 0 to 31 from a transient of the clock path with its real loads. It runs every slicer at trim code 0, the code of the nominal slicer, since these runs carry no mismatch. The lane also times the release of div_rst from the bench, 3/8 of a clock period after a ck0 edge, because the deserialisers start in phase order only within that window.

Block decks in `benches/` (`ctle_ac.sp`, `vga_ac.sp`, `rectifier_dc.sp`, `slicer_offset.sp`, `slicer_speed.sp`, `pi_sweep.sp`, `pad_rl.sp`) are plain ngspice decks used while designing; they are not sign-off benches yet.

## Repository

| Folder | Contents |
|---|---|
| analog/ | leaf cells, one a file, and `rx_slice.sp` |
| benches/ | channel, bench sources, the bench script and block decks |
| measure/ | C++ measurements and their tests |
| tests/ | channel test; own inputs in `cases/`, outside files in `fixtures/`, planted faults in `faults/` |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review, design notes and plots |
| rtl/, model/, layout/, flow/ | logic, link model, CTLE layout and the logic's flow, not built yet |
