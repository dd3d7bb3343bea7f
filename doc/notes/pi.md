# Interpolator sweep notes

## Design

The code sweep (`benches/clock_sweep.py`) steps the interpolator's Gray code through all 64 codes and reads the phase of the four slicer clocks. The blocks bench runs it and prints the interpolator's four figures from it, which the locked rows judge as blocks figures, and hands its phase table to the model; the lane runs its own for its model. The bench script's `sweep` mode runs it alone, outside sign-off (`make crossed-pi`). The sweep runs the bias fixture and `rx_clock` as the slice has them: clock_rx, phase_interp and clock_driver, the four slicers with their inputs at a small DC differential behind 200 ohm a side, the divider and the four deserialisers, with the wire loads of `analog/rx_slice.sp` and 2 fF of logic input on every word bit and on clk_div4. The front end's bias legs each take a diode-connected load. The bench clocks are `bench_clock` from `benches/bench_sources.sp`: I and Q a quarter period apart, 1.28 V open circuit behind 50 ohm a side, 60 ps edges, each held at zero differential until a quarter period after its first edge. Each Gray bit comes from its own behavioural source through 1 kohm with a 100 ps edge, and div_rst is released at 1 ns the same way.

The sweep is one ngspice run with one thread, in a folder of its own (`clock_sweep`). Code 8 is set from the start and held from the operating point for 7.75 ns, and every code after it is held for 2.3 clock periods (2.875 ns): 9 to 63, the wrap to 0, and 0 to 8 again. The run therefore makes each of the 64 one-code changes once, the quadrant boundaries 15 to 16, 31 to 32 and 47 to 48 and the wrap from 63 to 0 included, and simulates 192.5 ns. The first hold was 5.25 ns until the divider's synchroniser took two more ck0 edges, and it is two periods longer so that the dividers start as far ahead of the first change as they did. Code 8 is read twice, in the last 2.3 periods before the first change and after the last change, and only the second reading enters the figures.

`hibex-measure interpolator` reads the waveform. For every code change and every pin it takes two rising mid-rail crossings, each as a phase after the bench clock I's rising zero crossing:

- the first edge after the change, which can still carry the code before it;
- the settled edge, the last one before the next change can reach the pin. A change reaches no pin within 0.2 period at any corner, so this edge lies 1.6 to 2.6 periods after its own change.

The figures are these:

| Figure | Definition |
|---|---|
| `inl_ui` | largest distance of a settled phase from the straight line fitted over codes 0 to 63, worst of the four pins (UI) |
| `step_ui` | slope of that line, the pin furthest from 2/64 UI |
| `max_step_ui` | largest single step at any pin: settled phase to the next code's settled phase, settled phase to the next first edge, and every edge-to-edge interval against one period, quadrant boundaries and the wrap included |
| `lost_divider_cycles` | between the first and last clk_div4 rising edges while the code steps, the ck0 rising edges that clk_div2 and clk_div4 did not follow (ck0 count against two and four times their counts) |

The sweep also prints, to the bench's log, each pin's INL and slope, the largest settled-to-settled and settled-to-first-edge steps, how far the two readings of code 8 lie apart, the largest move of an edge within 0.2 period of a change, and the phase of every code in `pi_phases.txt`. A pin without an edge in a window, a window past the waveform, a code never read or fewer ck0 cycles than the run holds stops the bench that runs it.

## How settled a reading must be

A reading must lie within 1.5 ps (0.0024 UI) of the phase that the code settles to. That is about what the sweep's own time step resolves (trtol 20 against the default moved readings by up to 1.2 ps, blocks bench notes), and it is small against everything that the readings feed:

| Use of the readings | Margin at ss_hot | 1.5 ps of it |
|---|---|---|
| `max_step_ui`, at most 0.0625 UI (a short reading adds to the step after it) | 0.0134 UI (8.4 ps) on commit b71cec7 | a fifth |
| `inl_ui`, at most 0.083 UI | 0.044 UI (28 ps) | a nineteenth |
| `step_ui`, 0.030 to 0.0325 UI, a fit over 64 codes | 0.001 UI a code | under 0.0001 UI a code |
| model against lane, sampling margin within 20 % | 20 % of 228 ps | 0.7 % |

Within 0.5 ps would take about five and a half periods a code, since at ss_hot the last half picosecond settles only 4.8 periods after a change (settling deck, below), for readings finer than the simulator resolves at this step.

Readings come at least DWELL + LATENCY - 1 period after their change, so the dwell is set by the slowest change at the slowest corner. At ss_hot the edges that came 1.13 to 1.39 periods after a change still lay up to 2.2 ps past the final phase, and every edge from 1.41 periods on lay within 0.6 ps (scratch runs below); the settling deck, which reads whole edges, found ck0's edge 1.29 periods after the change across the quadrant boundary still more than 1.5 ps off. The dwell is therefore 2.3 periods, so that the earliest reading comes 1.5 periods after its change. It was 2.4 periods until commit 122f08e, and the readings of the two dwells agree within 3.0 ps (Cost). Two periods would read edges from 1.2 periods on, up to 2.2 ps off at ss_hot.

## Settling from the operating point and across a quadrant boundary

`benches/pi_settle.sp` runs the clock path as the pi bench loads it (bias, clock_rx, phase_interp, clock_driver, the four slicers, the divider and the four deserialisers, with rx_clock's wire loads and the logic's inputs) from the operating point at code 15, then holds code 16 for 20 periods from 60.75 ns and code 17 for 20 periods from 85.75 ns, each change 0.6 period after an I edge as in the sweep. ngspice reads every rising mid-rail edge at the four slicer clock pins as a phase after I's rising zero crossing, with a 5 ps step limit. The divider and the deserialisers load each pin in a pattern that repeats every four periods, and ck0 alternates by 0.4 to 0.5 ps with clk_div2, so the deck compares every edge with the edge of its own place in that pattern among the last four of the hold. A hold has settled from the first edge after which every edge lies within the bound. The last four edges of every hold lay within 0.12 ps of the four before them.

| Figure, worst of the four pins | tt | ss_hot | ff_cold |
|---|---|---|---|
| after a change, within 1.5 ps from (periods) | 1.90 | 2.29 | 1.54 |
| after a change, within 0.5 ps from (periods) | 2.40 | 4.79 | 3.06 |
| from the operating point, within 1.5 ps from (ns) | 15.9 | 23.0 | 12.0 |
| from the operating point, within 0.5 ps from (ns) | 21.5 | 31.1 | 17.0 |
| steps 15 to 16 and 16 to 17 at ck0 (ps) | 13.5, 19.2 | 9.9, 18.5 | 12.8, 18.2 |
| ngspice analysis time (CPU s) | 1178 | 1220 | 1220 |

These come from `make pi-settle-run` (records in `runs/pi_settle/`, commit 191975a, schematic netlists), that is `signoff sim build/pi_settle/pi_settle.toml pi_settle --corner C --out build/pi_settle/C` at each corner, with two other corners and other simulations sharing the machine.

The previous decode has the same tail: the deck at ss_hot on a scratch copy of the tree with phase_interp from commit f00f389 gave 2.5 and 6.0 periods after a change, the same start-up times (23.0 and 31.1 ns) and final phases within 0.1 ps of the present ones.

The deck counts whole edges, so each figure is a bound: 2.29 periods at ss_hot says that ck0's edge 1.29 periods after the change still lay more than 1.5 ps off and the one a period later within it. To see the edges in between, we held codes 14 to 18 for eight periods each from 30 ns in scratch copies of the sweep's own deck (its loads, 20 ps step limit and trtol 20, commit b71cec7, schematic) and compared every rising edge with the mean of the last four of its hold:

| Edges after a change, ss_hot | Distance from the settled phase |
|---|---|
| 0.37 to 0.89 periods | at the previous code's phase or up to 2.7 ps behind it, part way moved at ck270 from 0.64 periods |
| 0.91 to 0.93 periods | moved, within 0.8 ps |
| 1.13 to 1.39 periods | up to 2.2 ps past it (ck90 at 1.16, ck180 at 1.39) |
| 1.41 to 1.67 periods | within 0.5 ps |
| 1.88 periods on | within 0.6 ps, the four-period load pattern included |

At ff_cold the same deck showed an edge 0.42 period after a change part way moved and every edge from 0.66 period on within 1.3 ps. The 1.5 ps bound therefore falls between 1.39 and 1.54 periods after a change at ss_hot, and a dwell of 2.3 periods reads every code from 1.5 periods on (above). Three periods a code would read from 2.2 periods, as the deck's whole-edge figure asks, and cost 56 ns more a sweep.

From the operating point the deck's clock path needs 23 ns to come within 1.5 ps at ss_hot. That start-up came from the bench clock, which then began with a high phase of half a period, and the bench clock now begins with a quarter period (failures, below). In the scratch deck at ss_hot every pin then came within 1.5 ps of its settled phase by 4.2 ns and within 0.5 ps by 13.6 ns, against 21.1 and 26.1 ns before, while the edges after a change did not move. The sweep therefore held its first code for 5.25 ns and read it from 4.25 ns. It now holds it for 7.75 ns, for the divider (above). The settling deck's own records were made with the earlier clock and were not run again.

## Results

The blocks bench at the three corners on commit e028886 (`HIBEX_SIMULATIONS=1 signoff sim signoff/hibex.toml blocks --corner C --out /tmp/lane/final/blocks_C`, CTLE extracted, every other cell from its schematic, with other simulations sharing the machine). The sweep then held each code for 2.4 periods and its first code for 6 ns. With 2.3 periods and 5.25 ns (commit 122f08e) the four figures at ss_hot moved by 0.0033 UI at most (Cost); the blocks bench was not run again at the three corners. The INL and step rows are judged at ss_hot only, the other two at every corner, and the jitter row is the model's estimate on the same run's parameter file.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| `inl_ui` | at most 0.083 at ss_hot | 0.0247 | 0.0317 | 0.0368 |
| `step_ui` | 0.030 to 0.0325 at ss_hot | 0.03138 | 0.03145 | 0.03141 |
| `max_step_ui` | at most 0.0625 | 0.0429 | 0.0501 | 0.0487 |
| `lost_divider_cycles` | 0 | 0 | 0 | 0 |
| `jtol_log10_ber` (model) | at most -12 | -938.9 | -496.3 | -854.3 |
| largest settled-to-settled step (UI) | | 0.0419 | 0.0471 | 0.0487 |
| largest step to a first edge (UI) | | 0.0411 | 0.0476 | 0.0452 |
| two readings of code 8 (UI) | | 0.0038 | 0.0031 | 0.0062 |
| move of an edge within 0.2 period of a change (UI) | | 0 | 0 | 0 |
| quarter turn of codes against the next clock (ps) | | 7.3 | 6.5 | 7.1 |
| ck0 cycles counted | | 148 | 148 | 148 |
| sweep CPU (s) | | 672 | 629 | 744 |
| whole blocks bench CPU (s) | | 1055 | 984 | 1211 |

Every row is met at every corner, the largest step with 0.0124 UI to spare at ss_hot. Against the three-segment sweep on the same decode (commit d0fb4e1, below) the INL is lower at tt and ss_hot by 0.003 and 0.007 UI, because no code is read during a start-up, and the largest step within 0.0026 UI of it. The same sweep gave the same four figures to the digit in the sweep mode at ss_hot (Cost).

At ff_cold the two readings of code 8 lay 0.0062 UI apart, as in the three-segment runs (0.0060 UI), almost all of it at ck180 (28.6 ps at start-up, 32.7 ps after the last change) and ck270 (1.8 ps). The start-up edges at those pins held within 0.2 ps of one another from 2.5 to 5 ns, so this is not a drift inside the hold; we did not trace it.

The sweep as it now stands, 2.3 periods a code after a first hold of 5.25 ns, through the sweep mode on commit 122f08e (`signoff sim build/crossed_pi/sweep.toml sweep --corner C --out /tmp/hxlane/runs/sweep_C`, schematic netlists, two ngspice runs at once with other simulations on the machine; the ss_hot column is the second attempt under Cost, with the same code):

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| `inl_ui` | at most 0.083 at ss_hot | 0.0245 | 0.0331 | 0.0352 |
| `step_ui` | 0.030 to 0.0325 at ss_hot | 0.03138 | 0.03146 | 0.03140 |
| `max_step_ui` | at most 0.0625 | 0.0413 | 0.0468 | 0.0472 |
| `lost_divider_cycles` | 0 | 0 | 0 | 0 |
| largest settled-to-settled step (UI) | | 0.0409 | 0.0464 | 0.0472 |
| largest step to a first edge (UI) | | 0.0413 | 0.0464 | 0.0459 |
| two readings of code 8 (UI) | | 0.0035 | 0.0027 | 0.0020 |
| move of an edge within 0.2 period of a change (UI) | | 0 | 0 | 0 |
| quarter turn of codes against the next clock (ps) | | 5.2 | 6.4 | 6.1 |
| ck0 cycles counted | | 140 | 140 | 140 |
| time points, Newton iterations | | 9713, 51426 | 9486, 44734 | 10316, 61754 |
| CPU (s) | | 668 | 531 | 807 |

Every row is met at every corner, the largest step with 0.0153 UI to spare at ff_cold. Against the blocks bench on commit e028886 no figure moved by more than 0.0033 UI (the largest step at ss_hot, which fell), and the two readings of code 8 at ff_cold now lie 0.0020 UI apart. The lane's own sweep at tt on the same commit took the same time points and iterations and gave the same phases, in 645 CPU s.

## Cost

The sweep at ss_hot before and after, each run alone through the sweep mode (`signoff sim build/crossed_pi/sweep.toml sweep --corner ss_hot`, schematic netlists, with other simulations sharing the machine). CPU is ngspice's, read by the bench; the other times are ngspice's own timers (`rusage all`), which count elapsed time and so carry the machine's load.

| | three segments, 12 ns start-up each, two periods a code (b71cec7) | one run, 2.4 periods a code, pulse clock (0e4a913) | one run, behavioural clock (eefd606) |
|---|---|---|---|
| simulated (ns) | 197 | 198 | 198 |
| subcircuit expansion and parsing (s) | 316 | 188 | 94 |
| transient analysis (s) | 967 | 748 | 552 |
| time points, Newton iterations | 14267, 59485 | 14335, 60037 | 10314, 47966 |
| CPU (s) | 906 | 801 | 619 |
| `inl_ui`, `step_ui`, `max_step_ui`, lost cycles | 0.0385, 0.03151, 0.0491, 0 | 0.0328, 0.03146, 0.0496, 0 | 0.0317, 0.03145, 0.0501, 0 |
| readings of the repeated code (UI) | 0.0201 | 0.0031 | 0.0031 |

One run in place of three saves two expansions of the deck (about 105 s each) and two start-ups, which pays for the longer dwell, and the behavioural clock takes 28 % of the time points and 20 % of the iterations off the transient. The INL fell by 0.0068 UI because no code is read during a start-up any more, and the largest step rose by 0.001 UI, within the 1.5 ps that a reading may be off. At tt, the lane's own sweep on commit 0e4a913 took 887 CPU s, against 1045 s in three segments on commit dbfd797 (lane notes).

### Shorter dwell and controls without breakpoints

The sweep's time points are set by its 20 ps step limit: 198.3 ns at 20 ps make 9916 points, and the run took 10314. Its CPU therefore follows the simulated time, and the step limit stays (a 40 ps limit moved the clock edges by up to 7.9 ps, simulator notes). We aimed at about 350 CPU s a sweep at tt and made two attempts, each run at ss_hot through the sweep mode side by side with the sweep before it (two ngspice runs at once, other simulations sharing the machine, copies of the tree in their own folders, schematic netlists):

| | before (09a9ddd) | controls without breakpoints, first hold 5.25 ns | before (09a9ddd), second pair | and 2.3 periods a code (122f08e) |
|---|---|---|---|---|
| simulated (ns) | 198.3 | 197.6 | 198.3 | 189.6 |
| time points, Newton iterations | 10314, 47966 | 9886, 46638 | 10314, 47966 | 9486, 44734 |
| subcircuit expansion and parsing (s) | 122 | 121 | 101 | 103 |
| transient analysis (s) | 630 | 617 | 560 | 521 |
| CPU (s) | 609.1 | 609.2 | 569.8 | 531.4 |
| `inl_ui`, `step_ui`, `max_step_ui`, lost cycles | 0.0317, 0.03145, 0.0501, 0 | 0.0323, 0.03145, 0.0471, 0 | 0.0317, 0.03145, 0.0501, 0 | 0.0331, 0.03146, 0.0468, 0 |
| readings of the repeated code (UI) | 0.0031 | 0.0023 | 0.0031 | 0.0027 |
| largest move of a settled phase against before (ps) | | 3.8 | | 3.0 |

1. A PWL source puts a breakpoint at both ends of every Gray bit's edge, and ngspice cuts its step to a tenth after each one. The Gray bits and div_rst now come from behavioural sources with the same 100 ps edges, and the first hold is 5.25 ns in place of 6 ns, since the pins come within 1.5 ps from the operating point by 4.2 ns. That took 428 time points (4 %) and 1328 iterations (3 %) off, but no CPU against the run beside it. The shorter hold moves every change 0.6 period against the clocks, so every code is read at another edge. The settled phases moved by up to 3.8 ps (each pin's mean by under 0.3 ps), against 3 ps for two readings that may each lie 1.5 ps from the final phase and 0.5 ps for the four-period load pattern, the INL by +0.0006 UI and the largest step by -0.0030 UI.
2. With 2.3 periods a code in place of 2.4 every code is still read from 1.5 periods after its change, where every edge at ss_hot lay within 0.6 ps (above). The run is 8 ns shorter, with 8 % fewer time points and 7 % fewer iterations, and took 38 s (7 %) less CPU than the run beside it. The settled phases moved by up to 3.0 ps (means under 0.3 ps), the INL by +0.0014 UI, the step by +0.00001 UI a code and the largest step by -0.0033 UI, each within what its readings may be off. The run counts 140 ck0 cycles in place of 148.

The lane at tt on commit 122f08e (lane notes) ran the same sweep in 644.6 CPU s, with 9713 time points and 51426 iterations against 10562 and 55084 on commit e028886 (658 s in a lane run on a machine loaded otherwise), and gave each pin's INL within 0.0245 UI, slopes of 0.03137 to 0.03138 UI a code and largest steps of 0.0409 UI settled to settled and 0.0413 UI to a first edge, against 0.0247, 0.03138, 0.0419 and 0.0411 UI in the blocks bench on e028886. The sweep stays near 640 CPU s at tt, against about 350 s aimed at, and 531 s at ss_hot is the best figure. Half the CPU would take half the simulated time, that is about 1.1 periods a code, at which the sweep would read codes at ss_hot while their step is still under way, or fewer time points a nanosecond than the step limit gives. We made no third attempt.

## Failures met

### Start-up charge on the coupled inputs

The three segments that the sweep ran until commit b71cec7 each started from the operating point with the bench clock at its mean and held their first code for 12 ns. A clock that starts at its mean with a whole high phase still has a running integral that swings between zero and its peak, not about zero, so the first half-period puts a net charge through the clock driver's coupling capacitors, which then leaks away with the 24 kohm and 200 fF (about 8 ns at ss_hot). At ss_hot the pins took 21 ns to come within 1.5 ps, so each segment read its first few codes while their phase still drifted, and the two readings of a segment's first code lay up to 0.020 UI (12.6 ps) apart (`signoff sim build/crossed_pi/sweep.toml sweep --corner ss_hot` on commit b71cec7). The bench clock now holds its differential at zero until a quarter period after its first edge, so that its running integral swings about zero from the first edge on. In one run from the operating point the two readings of code 8 then came within 0.0031 UI of each other at ss_hot (runs below).

### Clock driver's coupling resistor

A faster coupling would shorten the start-up in the circuit. We ran the scratch deck above at ss_hot with the four 24 kohm bias resistors of the clock driver at a third and a sixth of their length (about 8 and 4 kohm). The pins came within 1.5 ps of the operating point's settled phase by 13.6 and 8.9 ns against 21.1 ns, but the edges after a change settled worse: 1.9 to 2.9 periods after a change they lay up to 1.4 ps off at 8 kohm and 2.1 ps at 4 kohm, against 0.6 ps at 24 kohm, because the inputs now re-centre within a few periods on the mean that each code gives the preamp's output. The sweep pays for the start-up once and for every dwell 64 times, and the bench clock's quarter period removes the start-up without a change to the circuit, so the driver keeps its 24 kohm and its duty cycle (pending as budget-clock-duty).

### Breakpoints of the pulse source

A pulse source puts a breakpoint at each corner of its waveform, and ngspice cuts its step to a tenth after every breakpoint and restarts at first order. The two bench clocks put eight in every period, so a clock path run stepped about 90 times a period. The bench clock is now a clipped triangle in a behavioural source with the same edges, whose corners the truncation error handles like any other. On the sweep's deck held at code 8 for 25 ns at ss_hot (schematic) that took 1264 time points and 5808 Newton iterations against 1778 and 7606, and 69 s of analysis against 88 s. The four slicer clocks moved by 0.8 to 1.0 ps on average, alike at every pin (largest 1.4 ps, the four-period load pattern included), and the bench clock's own zero crossing by 0.14 ps.

### Steps alternated at 1.5 periods a code (DR-20)

The first lane's sweep held each code for 1.5 periods and read the last edge of each dwell, and at ss_hot its steps alternated between 9 and 57 ps. We found that this came from the sweep and not from the circuit.

With 1.5 periods a code the read edge falls alternately about 0.5 to 0.9 and 1.0 to 1.5 periods after its change. At ss_hot the interpolator takes most of a period to move the pin at all, so an edge read early still shows the previous code and the next reading carries two steps at once. A scratch run of the same sweep over codes 12 to 28 at ss_hot (schematic, with all loads) gave steps at ck0 of -4, 32, -7, 23, 3, 37, 5, 37 ps and so on, and the same pattern at the other three pins.

We then held codes for six or eight periods (scratch runs at ss_hot and tt, schematic) and read every edge:

- An edge that comes within about 0.5 period of a change at ss_hot, and 0.1 period at tt, carries the old code to within 0.5 ps.
- At ss_hot the pin moves over roughly 0.7 to 1.7 periods after the change. An edge 1.0 to 1.3 periods after it lay up to 7 ps from the final phase (ck90 at code 9), overshooting by up to 4.7 ps at ck180, and one 1.17 periods after the change from 7 to 8 lay 16 ps short at ck0. From 1.75 periods on every edge lay within 1.5 ps, and from 2 periods on within 0.6 ps.
- At tt the edge 1.1 periods after a change lay within 1.2 ps of the final phase.
- After a one-code step the phase moved by less than 0.5 ps over the next eight periods at either corner. The clock driver's input coupling (24 kohm and 200 fF, about 8 ns at ss_hot by the recovery of its bias after start-up) therefore holds no code-dependent charge. It matters only at start-up, where ck0 moved 13 ps over the first 20 ns at ss_hot and 11 ps at tt, and after a jump of many codes (33 to 55 moved ck0 by 3.5 ps over six periods), which the CDR never makes.

So the phase settles within two periods of a change at every corner we ran, and the circuit was left as it is. The bench reads each code at the last edge before the next change reaches the pin, which is what a slicer sees there. At ss_hot that edge can come as early as 1.2 periods after the change, before the step is complete, so a settled reading can fall short by up to about 16 ps and its following step is larger by as much. `max_step_ui` is then larger than the steps between fully settled phases, never smaller.

Settled steps are not uniform. The largest we saw came at codes 8 and 56, where a unit group changes the sign of one input with all its units idle. With six periods a code at ss_hot every pin stepped 28 to 30 ps from code 7 to 8, and ck0 33 ps from 55 to 56, against 18 to 25 ps elsewhere in the middle of a quadrant and 9 to 13 ps next to a quadrant boundary.

### Settled edge read too early

The first version of the bench took each code's settled edge as the last one inside its own two periods. For a pin whose edges fall just after the change times that edge comes only 1.0 to 1.2 periods after the change, and at ss_hot it read codes before their step was complete. ck0 read code 8 16 ps short at the end of one segment, 23 ps from its reading at the start of the next, and ck180 stepped 0.5 ps and then 35 ps over codes 32 and 33, so `max_step_ui` read 0.0563. The settled edge is now the last one before the next change can reach the pin, 0.2 period after that change, which moves it to 2.0 to 2.2 periods after its own change for such pins. With the same circuit, `max_step_ui` at ss_hot fell to 0.0512 and the two readings of a segment's first code came within 0.022 UI.

## Three segments with the redrawn decode

The figures below come from the pi bench, which ran the sweep in three segments before the blocks bench took it over: `signoff sim signoff/hibex.toml pi --corner C --out /tmp/h2/pi_C_final` on commit d0fb4e1, with the interpolator's decode as redrawn (clock path notes), on the schematic netlists of the leaf cells, while other simulations shared the machine. CPU is that of the three ngspice runs and wall that of the slowest. The figures before the change are those of the CI run on commit e1361b7 (README), and our own run of the same command at ss_hot on commit f00f389 gave them again to the fourth digit (0.0389, 0.03148, 0.0512, 0 lost cycles, 903 CPU s). The INL and step rows are judged at ss_hot only, the other two at every corner.

| Figure | Limit | tt | ss_hot | ff_cold | before: tt, ss_hot, ff_cold |
|---|---|---|---|---|---|
| `inl_ui` | at most 0.083 at ss_hot | 0.0275 | 0.0385 | 0.0356 | 0.0276, 0.0389, 0.0352 |
| `step_ui` | 0.030 to 0.0325 at ss_hot | 0.03145 | 0.03151 | 0.03147 | 0.03142, 0.03148, 0.03146 |
| `max_step_ui` | at most 0.0625 | 0.0450 | 0.0491 | 0.0513 | 0.0461, 0.0512, 0.0513 |
| `lost_divider_cycles` | 0 | 0 | 0 | 0 | 0, 0, 0 |
| largest settled-to-settled step (UI) | | 0.0422 | 0.0491 | 0.0513 | |
| largest step to a first edge (UI) | | 0.0426 | 0.0487 | 0.0478 | |
| two readings of a segment's first code (UI) | | 0.0080 | 0.0201 | 0.0060 | |
| move of an edge within 0.2 period of a change (UI) | | 0 | 0 | 0 | |
| ck0 cycles counted | | 116 | 116 | 120 | |
| CPU (s) | | 1000 | 875 | 1157 | |
| wall (s) | | 344 | 338 | 442 | |

Every row is met at every corner, the largest step with 0.011 UI to spare, and no figure moved by more than 0.0021 UI. The largest settled steps (29 to 32 ps) lie in the middle of a quadrant and the smallest at the quadrant boundaries (9 to 12 ps), so the INL is mostly this bow within each quadrant. No edge within 0.2 period of a change moved at any corner, which bears out the latency that the settled reading rests on.

The new decode is two to three gates shorter, so the first edge after a change now carries more of the step (at ss_hot up to 0.0487 UI against 0.0266 UI before), and at ss_hot it overshoots the settled step by up to 2.2 ps. Where a unit moves next to a quadrant boundary (codes 14 to 15, 31 to 32, 46 to 47 and 63 to 0), the first edge at one pin moves up to 6.6 ps against the step before it settles, where the previous decode gave up to 4.2 ps. The steps 8 to 9 and 30 to 31, which start a segment, also carry the segment's start-up drift (below).

The lane at ss_hot on the redrawn decode (`signoff sim signoff/hibex.toml lane --corner ss_hot --out /tmp/h2/lane_ss_hot`, commit d0fb4e1, CTLE extracted, every other cell from its schematic) trained to the same PI code 45 and gave 0 bit errors and 0 edge errors in 128 bits, eye heights of 314.4, 308.0 and 317.7 mV at the code and one step either side, and the model within 5.2 % on eye height and 0.6 % on sampling margin (242.4 ps on transistors, 243.8 ps in the model), the figures of the CI run on commit e1361b7. The run cost 2149 CPU s (its own code sweep 918 s, the other block measurements and the search 398 s, the transistor run 830 s) on a machine that other simulations kept busy, against 2138 s in that CI run, so the 6 % fewer transistors do not show against the machine's load.

### Cost of the three segments

With the previous decode a segment's ngspice run took 400 to 415 CPU s at tt, 351 to 365 s at ss_hot and 434 to 452 s at ff_cold on commit eaf8c23, for 65 to 67 ns simulated. By ngspice's own timers (`rusage all`, elapsed on a busy machine) about a quarter of the run went into subcircuit and parameter expansion and parsing (the deck had about 1590 kit transistors, the interpolator 589 of them) and the rest into the transient, three quarters of that into device evaluation and matrix load.

The redrawn decode takes the deck to about 1490 transistors (the interpolator 485). Since a run's CPU time moves with the machine's load by more than that change, we ran segment 0 at ss_hot before and after the change side by side, each from its own run folder (commits f00f389 and d0fb4e1, `ngspice -b pi_segment0.sp`):

| `rusage all` (s) | before | after |
|---|---|---|
| subcircuit and parameter expansion | 107.1 | 96.5 |
| parsing | 34.4 | 34.0 |
| transient analysis | 323.1 | 305.7 |
| of which matrix load | 240.5 | 227.8 |
| Newton iterations, time points | 20565, 4873 | 20519, 4880 |

The segment costs about 6 % less, as the transistor count does, and a whole sweep about 50 CPU s less. The decode's transistors are static, but every one is evaluated at every iteration, and the other 1260 transistors of the deck (slicers, deserialisers, divider, clock_rx and clock_driver) carry the rest. We tried the kit's start-up settings (`ngbehavior=hsa`, `ng_nomodcheck`) on one segment at ss_hot, against a run of the same deck without them: expansion and parsing fell from 146 to 10 s, but the transient took 40 % longer, and the run's CPU was the same (344 s against 347 s). The bench keeps ngspice's default behaviour.

Fewer segments would save the expansion and the 12 ns settle of each one dropped (about 200 CPU s a segment) and lengthen the wall time; four would do the opposite.

## Crossed corners

`make crossed-pi` runs the sweep at the six crossings outside CI and records each run in `runs/crossed_pi/` with the command that made it: ss at 1.71 V and -40 °C and ff at 1.71 V and 150 °C through `signoff sim` with a configuration of that mode written under `build/crossed_pi/`, and ss with the resistors and capacitors low, ff with them high, at the locked corners' supplies and at -40 and 150 °C, through the bench script with the header rewritten. The runs below were made on commits b939902 and 3e33060, which differ in notes only, by the pi bench in three segments, before the sweep became the script's `sweep` mode, with the previous decode, and have not been made again since.

| Crossing | inl_ui | step_ui | max_step_ui | lost_divider_cycles | first-code readings (UI) | CPU (s) |
|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 °C | 0.0358 | 0.03148 | 0.0470 | 0 | 0.0173 | 879 |
| ff, 1.71 V, 150 °C | 0.0357 | 0.03145 | 0.0488 | 0 | 0.0079 | 841 |
| ss, res and cap low, 1.71 V, -40 °C | 0.0439 | 0.03152 | 0.0480 | 0 | 0.0099 | 868 |
| ss, res and cap low, 1.71 V, 150 °C | 0.0380 | 0.03151 | 0.0450 | 0 | 0.0090 | 946 |
| ff, res and cap high, 1.89 V, -40 °C | 0.0229 | 0.03141 | 0.0439 | 0 | 0.0082 | 1061 |
| ff, res and cap high, 1.89 V, 150 °C | 0.0230 | 0.03146 | 0.0435 | 0 | 0.0160 | 868 |

Every crossing meets all four rows, and no edge within 0.2 period of a change moved in any of them. The sweep mode through the configuration that `make crossed-pi` writes (`signoff sim build/crossed_pi/sweep.toml sweep --corner tt` on commit dbfd797) gave 0.027556 UI, 0.031419 UI a code, 0.046053 UI and 0 lost cycles in 1089 CPU s, the blocks bench's figures at tt; the crossings were not run again. The highest INL, 0.0439 UI at ss with low passives and -40 °C, still leaves half the limit.

## Planted fault

`tests/faults/pi_weights.patch` names Gray bits 1 and 2 in each other's place in the interpolator's port list, in the generator and in the netlist that it writes, so the `[[fault]]` remakes `build/generated/phase_interp.sp` (`make generated`) and the copy's rebuilt check still holds. The decode behind the ports is unchanged, so the generator's own check passes in the copy. Codes 0 to 7 then set the weights of codes 0 1 6 7 4 5 2 3, codes 8 to 15 those of 12 13 10 11 8 9 14 15, and every group of eight codes is reordered within itself. The faulted bench at ss_hot (a copy of the tree on commit d0fb4e1 with the patch applied by `patch -p1` and `make generated` run, then `signoff sim signoff/hibex.toml pi --corner ss_hot`, 918 CPU s) gave `inl_ui` 0.178 against 0.083, so the INL row fails as it must. `max_step_ui` read 0.353, while the step (0.03101) and the divider (0 cycles) rows held. The previous form of the fault, which swapped the inputs of the code buffers for bits 1 and 2, gave 0.179 on the previous decode. The INL row is now a blocks figure at ss_hot, so the fault is caught through the blocks bench there: in a copy of the tree on commit dbfd797 (the previous decode and the previous form of the fault) with the patch applied and `make generated` run, `signoff sim signoff/hibex.toml blocks --corner ss_hot` (1315 CPU s, 932 of them the sweep) gave `inl_ui` 0.178, and the bench ran to its end.

## Mismatch multipliers

clock_rx's tails, the clock driver's preamp tails and the interpolator's unit current sources carry `mult` equal to their `m` (clock path notes), 36 devices in all. At the nominal corners the kit reads `mult` only in its mismatch term, which is off. A scratch clock sweep at tt (the pi bench's deck with every load, codes 14 to 18 at two periods each, 22 ns) with the cells before and after the change gave the same waveforms: all 67 rising edges at the four slicer pins agreed to within 1 fs, and clk_div2 and clk_div4 were identical. The pi bench's figures above were run with `mult` in place.
