# Interpolator sweep notes

## Design

The code sweep (`benches/clock_sweep.py`) steps the interpolator's Gray code through all 64 codes and reads the phase of the four slicer clocks. The blocks bench runs it and prints the interpolator's four figures from it, which the locked rows judge as blocks figures, and hands its phase table to the model; the lane runs its own for its model. The bench script's `sweep` mode runs it alone, outside sign-off (`make crossed-pi`). The sweep runs the bias fixture and `rx_clock` as the slice has them: clock_rx, phase_interp and clock_driver, the four slicers with their inputs at a small DC differential behind 200 ohm a side, the divider and the four deserialisers, with the wire loads of `analog/rx_slice.sp` and 2 fF of logic input on every word bit and on clk_div4. The front end's bias legs each take a diode-connected load. The bench clocks are `bench_clock` from `benches/bench_sources.sp`: I and Q a quarter period apart, 1.28 V open circuit behind 50 ohm a side, 60 ps edges, starting at their mean. Each Gray bit comes from its own source through 1 kohm with a 100 ps edge, and div_rst is released at 1 ns.

Every code is held for two clock periods. The CDR moves the code at most every sixteen periods, and the phase must have settled within two. The sweep runs in three segments, each its own ngspice run with one thread in a folder of its own (`clock_segment0` to `2`), side by side:

| Segment | Codes | Boundaries stepped |
|---|---|---|
| 0 | 8 to 30 | 15 to 16 |
| 1 | 30 to 51 | 31 to 32, 47 to 48 |
| 2 | 51 to 63, 0 to 8 | 63 to 0 |

Each segment starts mid-quadrant, so every quadrant boundary and the wrap are stepped inside a run, and the three make each of the 64 one-code changes once. A segment's first code is set from the start and held for 12 ns while the clock driver's coupled inputs settle (below). It is read in the last two periods before the first change, and only to compare with the reading of the same code in the segment before it.

`hibex-measure interpolator` reads the three waveforms. For every code change and every pin it takes two rising mid-rail crossings, each as a phase after the bench clock I's rising zero crossing:

- the first edge after the change, which can still carry the code before it;
- the settled edge, the last one before the next change can reach the pin. A change reaches no pin within 0.2 period at any corner, so this edge lies 1.2 to 2.2 periods after its own change.

The figures are these:

| Figure | Definition |
|---|---|
| `inl_ui` | largest distance of a settled phase from the straight line fitted over codes 0 to 63, worst of the four pins (UI) |
| `step_ui` | slope of that line, the pin furthest from 2/64 UI |
| `max_step_ui` | largest single step at any pin: settled phase to the next code's settled phase, settled phase to the next first edge, and every edge-to-edge interval against one period, quadrant boundaries and the wrap included |
| `lost_divider_cycles` | between the first and last clk_div4 rising edges while the code steps, the ck0 rising edges that clk_div2 and clk_div4 did not follow (ck0 count against two and four times their counts), summed over the segments |

The sweep also prints, to the bench's log, each pin's INL and slope, the largest settled-to-settled and settled-to-first-edge steps, how far the two readings of a segment's first code lie apart, the largest move of an edge within 0.2 period of a change, and the phase of every code in `pi_phases.txt`. A pin without an edge in a window, a window past the waveform, a code never read or fewer ck0 cycles than the segments hold stops the bench that runs it.

## Settling after a code change (DR-20)

The first lane's sweep held each code for 1.5 periods and read the last edge of each dwell, and at ss_hot its steps alternated between 9 and 57 ps. We found that this came from the sweep and not from the circuit.

With 1.5 periods a code the read edge falls alternately about 0.5 to 0.9 and 1.0 to 1.5 periods after its change. At ss_hot the interpolator takes most of a period to move the pin at all, so an edge read early still shows the previous code and the next reading carries two steps at once. A scratch run of the same sweep over codes 12 to 28 at ss_hot (schematic, with all loads) gave steps at ck0 of -4, 32, -7, 23, 3, 37, 5, 37 ps and so on, and the same pattern at the other three pins.

We then held codes for six or eight periods (scratch runs at ss_hot and tt, schematic) and read every edge:

- An edge that comes within about 0.5 period of a change at ss_hot, and 0.1 period at tt, carries the old code to within 0.5 ps.
- At ss_hot the pin moves over roughly 0.7 to 1.7 periods after the change. An edge 1.0 to 1.3 periods after it lay up to 7 ps from the final phase (ck90 at code 9), overshooting by up to 4.7 ps at ck180, and one 1.17 periods after the change from 7 to 8 lay 16 ps short at ck0. From 1.75 periods on every edge lay within 1.5 ps, and from 2 periods on within 0.6 ps.
- At tt the edge 1.1 periods after a change lay within 1.2 ps of the final phase.
- After a one-code step the phase moved by less than 0.5 ps over the next eight periods at either corner. The clock driver's input coupling (24 kohm and 200 fF, about 8 ns at ss_hot by the recovery of its bias after start-up) therefore holds no code-dependent charge. It matters only at start-up, where ck0 moved 13 ps over the first 20 ns at ss_hot and 11 ps at tt, and after a jump of many codes (33 to 55 moved ck0 by 3.5 ps over six periods), which the CDR never makes.

So the phase settles within two periods of a change at every corner we ran, and the circuit was left as it is. The bench reads each code at the last edge before the next change reaches the pin, which is what a slicer sees there. At ss_hot that edge can come as early as 1.2 periods after the change, before the step is complete, so a settled reading can fall short by up to about 16 ps and its following step is larger by as much. `max_step_ui` is then larger than the steps between fully settled phases, never smaller.

Settled steps are not uniform. The largest we saw came at codes 8 and 56, where a unit group changes the sign of one input with all its units idle. With six periods a code at ss_hot every pin stepped 28 to 30 ps from code 7 to 8, and ck0 33 ps from 55 to 56, against 18 to 25 ps elsewhere in the middle of a quadrant and 9 to 13 ps next to a quadrant boundary.

## Settled edge read too early

The first version of the bench took each code's settled edge as the last one inside its own two periods. For a pin whose edges fall just after the change times that edge comes only 1.0 to 1.2 periods after the change, and at ss_hot it read codes before their step was complete. ck0 read code 8 16 ps short at the end of one segment, 23 ps from its reading at the start of the next, and ck180 stepped 0.5 ps and then 35 ps over codes 32 and 33, so `max_step_ui` read 0.0563. The settled edge is now the last one before the next change can reach the pin, 0.2 period after that change, which moves it to 2.0 to 2.2 periods after its own change for such pins. With the same circuit, `max_step_ui` at ss_hot fell to 0.0512 and the two readings of a segment's first code came within 0.022 UI.

## Start of a segment

A segment starts with the clock at its mean, but the first half-period of a clock switched on from there carries a net charge through the clock driver's coupling capacitors. The coupled inputs then settle with the 8 ns time constant, so each segment's first few codes are read while their phase still drifts by up to about a picosecond a period. The two readings of a segment's first code, one 12 ns after the start and one after a change in the segment before, show the size of it (`repeat_spread_ui` in the log). A longer settle would cost about 5 CPU s a simulated ns in each of the three segments.

## Results

The figures below come from the pi bench, which ran this same sweep alone before the blocks bench took it over (`signoff sim signoff/hibex.toml pi --corner C --out build/sim/pi_C` on commit eaf8c23, on the schematic netlists of the leaf cells, with other simulations sharing the machine). CPU is that of the three ngspice runs and wall that of the whole command. A second run of each corner on commit d1f9d8b, while the machine was quieter, gave the same figures to the last digit, so only its CPU and wall time are listed. The INL and step rows are judged at ss_hot only, the other two at every corner. The blocks bench's own sweep at tt gave the same figures as the sign-off run on commit e1361b7 (blocks bench notes).

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| `inl_ui` | at most 0.083 at ss_hot | 0.0277 | 0.0388 | 0.0358 |
| `step_ui` | 0.030 to 0.0325 at ss_hot | 0.03143 | 0.03149 | 0.03147 |
| `max_step_ui` | at most 0.0625 | 0.0459 | 0.0512 | 0.0514 |
| `lost_divider_cycles` | 0 | 0 | 0 | 0 |
| largest settled-to-settled step (UI) | | 0.0451 | 0.0505 | 0.0514 |
| largest step to a first edge (UI) | | 0.0434 | 0.0266 | 0.0480 |
| two readings of a segment's first code (UI) | | 0.0091 | 0.0219 | 0.0062 |
| move of an edge within 0.2 period of a change (UI) | | 0 | 0 | 0 |
| ck0 cycles counted | | 112 | 116 | 116 |
| CPU, first runs (s) | | 1215 | 1077 | 1323 |
| wall, first runs (s) | | 531 | 528 | 564 |
| CPU, second runs (s) | | 971 | 849 | 1040 |
| wall, second runs (s) | | 349 | 300 | 358 |

Every row is met at every corner, the largest step with 0.011 UI to spare. The largest settled steps (28 to 32 ps) lie in the middle of a quadrant, most of them next to the sign changes at codes 8, 20, 36 and 56, and the smallest at the quadrant boundaries 15 to 16, 31 to 32 and 47 to 48 (7 to 12 ps), so the INL is mostly this bow within each quadrant. No edge within 0.2 period of a change moved at any corner, which bears out the latency that the settled reading rests on. CPU time rose with the machine's load by up to a quarter. At ss_hot the two readings of a segment's first code differ by up to 14 ps, from the start-up drift and from readings taken before a step was complete (above).

## Crossed corners

`make crossed-pi` runs the sweep at the six crossings outside CI and records each run in `runs/crossed_pi/` with the command that made it: ss at 1.71 V and -40 °C and ff at 1.71 V and 150 °C through `signoff sim` with a configuration of that mode written under `build/crossed_pi/`, and ss with the resistors and capacitors low, ff with them high, at the locked corners' supplies and at -40 and 150 °C, through the bench script with the header rewritten. The runs below were made on commits b939902 and 3e33060, which differ in notes only, by the pi bench, before the sweep became the script's `sweep` mode.

| Crossing | inl_ui | step_ui | max_step_ui | lost_divider_cycles | first-code readings (UI) | CPU (s) |
|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 °C | 0.0358 | 0.03148 | 0.0470 | 0 | 0.0173 | 879 |
| ff, 1.71 V, 150 °C | 0.0357 | 0.03145 | 0.0488 | 0 | 0.0079 | 841 |
| ss, res and cap low, 1.71 V, -40 °C | 0.0439 | 0.03152 | 0.0480 | 0 | 0.0099 | 868 |
| ss, res and cap low, 1.71 V, 150 °C | 0.0380 | 0.03151 | 0.0450 | 0 | 0.0090 | 946 |
| ff, res and cap high, 1.89 V, -40 °C | 0.0229 | 0.03141 | 0.0439 | 0 | 0.0082 | 1061 |
| ff, res and cap high, 1.89 V, 150 °C | 0.0230 | 0.03146 | 0.0435 | 0 | 0.0160 | 868 |

Every crossing meets all four rows, and no edge within 0.2 period of a change moved in any of them. The sweep mode through the configuration that `make crossed-pi` writes (`signoff sim build/crossed_pi/sweep.toml sweep --corner tt` on commit dbfd797) gave 0.027556 UI, 0.031419 UI a code, 0.046053 UI and 0 lost cycles in 1089 CPU s, the blocks bench's figures at tt; the crossings were not run again. The highest INL, 0.0439 UI at ss with low passives and -40 °C, still leaves half the limit.

## Cost

In the first runs above a segment's ngspice run took 400 to 415 CPU s at tt, 351 to 365 s at ss_hot and 434 to 452 s at ff_cold, for 65 to 67 ns simulated. By ngspice's own timers (`rusage all`, elapsed on a busy machine) about a quarter of the run went into subcircuit and parameter expansion and parsing (the deck has about 1590 kit transistors, the interpolator 589 of them) and the rest into the transient, three quarters of that into device evaluation and matrix load. We tried the kit's start-up settings (`ngbehavior=hsa`, `ng_nomodcheck`) on one segment at ss_hot, against a run of the same deck without them: expansion and parsing fell from 146 to 10 s, but the transient took 40 % longer, and the run's CPU was the same (344 s against 347 s). The bench keeps ngspice's default behaviour.

Fewer segments would save the expansion and the 12 ns settle of each one dropped (about 200 CPU s a segment) and lengthen the wall time; four would do the opposite.

## Planted fault

`tests/faults/pi_weights.patch` swaps the Gray inputs of the interpolator's code buffers for bits 1 and 2, in the generator and in the netlist that it writes, so the `[[fault]]` remakes `build/generated/phase_interp.sp` (`make generated`) and the copy's rebuilt check still holds. Codes 0 to 7 then set the weights of codes 0 1 6 7 4 5 2 3, and every group of eight alike. The INL row is a blocks figure at ss_hot, so the fault is caught through the blocks bench there. In a copy of the tree on commit dbfd797 with the patch applied and `make generated` run, `signoff sim signoff/hibex.toml blocks --corner ss_hot` (one ngspice run at a time on a shared machine, 1315 CPU s, 932 of them the sweep) gave `inl_ui` 0.178 against 0.083, so the INL row fails as it must, and `max_step_ui` 0.357 against 0.0625, while the step (0.03097 UI) and the divider (0 cycles) rows held. The bench ran to its end: the model trained to READY at code 56 on the faulted phase table and estimated -76.8 for the jitter row. The pi bench, which ran the same sweep alone, gave 0.179 and 0.358 UI under the fault on commit eaf8c23.

## Mismatch multipliers

clock_rx's tails, the clock driver's preamp tails and the interpolator's unit current sources carry `mult` equal to their `m` (clock path notes), 36 devices in all. At the nominal corners the kit reads `mult` only in its mismatch term, which is off. A scratch clock sweep at tt (the pi bench's deck with every load, codes 14 to 18 at two periods each, 22 ns) with the cells before and after the change gave the same waveforms: all 67 rising edges at the four slicer pins agreed to within 1 fs, and clk_div2 and clk_div4 were identical. The pi bench's figures above were run with `mult` in place.
