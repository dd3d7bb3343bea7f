# Sign-off time notes

The sign-off runs every bench of `signoff/hibex.toml` at its corners, then plants each fault in a copy of the project and runs the benches that its row needs there. `signoff/ctle.toml` runs beside it. Every bench makes all that it reads in its own run folder, so CI's CPU is the sum of the bench runs below, and each cost has to be cut where it arises: in the circuits that a deck holds and in the length of the bench.

## Runs in CI

`.ci/run` on a clean clone of commit 68711dc, on the 8-core machine with an empty home folder, printed wall 2494 s and CPU 13212 s and exited 0: the slice's run ended SIGNOFF OPEN with every open row on `signoff/pending` (the harness-length and tracking rows not built yet), all three planted faults caught in 1013 s, and the CTLE's own run SIGNOFF PASS. The spec check took 1426 s. CPU a run, from each bench's own print of its ngspice, model and flow runs in that run:

| Bench | Runs | What a run simulates | CPU a run (s) | Sum (s) |
|---|---|---|---|---|
| lane | tt, ss_hot, ff_cold | code sweep, gain-loop search, block measurements, 105 ns of the slice on transistors | 1282, 1179, 1468 | 3929 |
| blocks | tt, ss_hot, ff_cold | code sweep, survey and front runs, slicers, small-signal and loop runs, the model | 877, 703, 868 | 2448 |
| blocks under the CTLE fault | tt, ss_hot, ff_cold | the same on the faulted copy | 679, 637, 899 | 2215 |
| blocks under the interpolator fault | ss_hot | the same on the faulted copy | 623 | 623 |
| agc | nine points | survey, two pairs of held runs, range ends, the typical reference's pair, loop AC | 189 to 288 | 2416 |
| slicer | 36 samples | one slicer, threshold searches in steady state | 13 to 27 (ngspice's elapsed time) | 660 |
| logic_flow | one | the stock OpenROAD flow from an empty folder, two threads | 608 (580 by the flow's logs) | 608 |
| pad, logic, lane_2g | 3, 1, 3 | AC of the pads and front end; the logic's cases on the model; records read | under 5 each | about 10 |

The CTLE's configuration (DRC, LVS, extraction, `ctle_ac` at three corners and its fault) ran beside the slice's on two cores, its spec in 367 s, and the builds and unit tests took the rest. The ten code sweeps cost 5037 s, 443 to 616 s each, 38 % of the whole.

The `clock_start` and `clock_hold` benches came after that run. Each reads the record of its make target at its corner and costs a few CPU s. The clock-start record's 16 runs of the clock path, each 31 to 61 ns from a held clock, cost 3160, 2851 and 3243 CPU s at tt, ss_hot and ff_cold (commit acf5bc8, four ngspice runs at a time with up to ten on the machine; 1759, 1659 and 1891 s on commit aeacb80 with two at a time), and the clock-hold record's ten runs (four stands of 0.2 or 3 us at 0.5 ns steps, the four starts after them and two reference runs) 1653, 1577 and 1940 s (commit acf5bc8; 1066, 1007 and 1117 s on aeacb80), which CI cannot hold beside the other benches.

The wall time follows from the order of the runs. The lanes and the blocks runs hold the spec check, whose longest chain is a lane's sweep and then its transistor run, and the faults' four blocks runs start only after the spec check has ended, each waiting on its own sweep, so the last 1000 s of the run keep one to four cores busy.

## CI on the present divider

`.ci/run` on a clean clone of commit 9ba3471 (the divider with four synchroniser flops, the sweep's first hold at 7.75 ns and the clock_start bench) printed wall 2934 s and CPU 16192 s and exited 0, with the slice's run SIGNOFF OPEN and the CTLE's SIGNOFF PASS. Its runs cost more than the table above across the board, also where nothing changed.

| Bench | CPU a run on 9ba3471 (s) | on 68711dc (s) |
|---|---|---|
| lane, tt / ss_hot / ff_cold | 1512 / 1413 / 1742 (sweep 615 / 567 / 741, transistor run 478 / 449 / 521) | 1282 / 1179 / 1468 |
| blocks, tt / ss_hot / ff_cold | 1017 / 920 / 1138 (sweep 662 / 572 / 733) | 877 / 703 / 868 |
| blocks under the CTLE fault, tt / ss_hot / ff_cold | 993 / 916 / 942 | 679 / 637 / 899 |
| blocks under the interpolator fault, ss_hot | 922 | 623 |
| agc, nine points | 226 to 337, 2608 in all | 189 to 288, 2416 in all |
| logic_flow | 797 | 608 |
| slicer, 36 samples (ngspice's elapsed time) | 13 to 39, 897 in all | 13 to 27, 660 in all |

The ten code sweeps cost 6221 s against 5037 s. The change itself costs a sweep 4.7 %: a tt sweep took 466.4 s on 9ba3471 and 445.5 s on 2d62b9b, run side by side on an otherwise quiet machine (`signoff sim build/crossed_pi/sweep.toml sweep --corner tt`, one ngspice run each). The logic flow, the agc points and the slicer samples hold no changed cell and still took 8 to 36 % more, so most of the rise came with the machine, and that run stood over the CPU allowed.

## CI on the divider with keepers

`.ci/run` on a clean clone of commit 0d4c416 (the divider with keepers on sync1 to sync3 and the static clear of the later flops, the clock_hold bench), on the 8-core machine with an empty home folder and no other simulation running, printed wall 1326 s and CPU 6579 s and exited 0, with the slice's run SIGNOFF OPEN (spec 36 of 43 items in 777 s, every open item a harness-length or tracking row on the pending list; faults 3 of 3 caught in 514 s) and the CTLE's SIGNOFF PASS (spec in 156 s). That is within the 10,000 CPU s allowed and the 30 minutes aimed at.

| Bench | CPU a run on 0d4c416 (s) |
|---|---|
| lane, tt / ss_hot / ff_cold | 658 / 604 / 794 (sweep 284 / 257 / 331, transistor run 218 / 199 / 284) |
| blocks, tt / ss_hot / ff_cold | 402 / 360 / 466 (sweep 267 / 231 / 307) |
| blocks under the CTLE fault, tt / ss_hot / ff_cold | 376 / 332 / 461 |
| blocks under the interpolator fault, ss_hot | 338 |
| agc, nine points | 79 to 123, 929 in all |
| logic_flow | 317 |
| slicer, 36 samples (ngspice's elapsed time) | 8 to 17, 394 in all |
| pad, logic, lane_2g, clock_start, clock_hold | a few seconds each |

The ten code sweeps cost 2649 s against 6221 s on 9ba3471. Every bench took about half its CPU of that run, the agc points, the logic flow and the slicer samples as well, whose cells and decks the divider does not touch, so the fall comes with the machine and not with the change; the divider's 18 more transistors add about 1 % to a clock-path deck's devices. CPU measured on this machine moves by a factor of two between runs, so the budget is met in this run and not yet shown on a busier one.

## CI on the slicer's wider drain resets

`.ci/run` on a clean clone of commit 2a57b61 (the slicer's 2 um drain resets, the CTLE's 2.2 um return resistors, the interpolator reference read within the code schedule and the averaged rectifier curve), on the 8-core machine with an empty home folder and no other simulation running, printed wall 3352 s and CPU 17731 s and exited 0. The slice's run ended SIGNOFF OPEN (spec 36 of 43 items in 1908 s, every open item a harness-length or tracking row on the pending list; faults 3 of 3 caught in 1362 s) and the CTLE's SIGNOFF PASS (spec in 449 s). That is over the 10,000 CPU s allowed and the 30 minutes aimed at (pending `ci-time`).

| Bench | CPU a run on 2a57b61 (s) |
|---|---|
| lane, tt / ss_hot / ff_cold | 1625 / 1547 / 1900 (sweep 673 / 610 / 784, transistor run 535 / 470 / 577) |
| blocks, tt / ss_hot / ff_cold | 1051 / 979 / 1198 (sweep 662 / 613 / 766) |
| blocks under the CTLE fault, tt / ss_hot / ff_cold | 1001 / 938 / 1210 |
| blocks under the interpolator fault, ss_hot | 926 |
| agc, nine points | 236 to 428, 3206 in all |
| logic_flow | 846 |
| slicer, 36 samples (ngspice's elapsed time) | 16 to 34, 849 in all |
| pad, logic, lane_2g, clock_start, clock_hold | a few seconds each |

Every bench took 2.5 to 3.5 times its CPU of the run on 0d4c416. The stock flow, which no change touched, took 846 against 317 s. A held agc deck of this run (`agc_held_3` at tt and 27 C) ran alone afterwards in 74.2 s of CPU with the present slicer and 73.5 s with the 1 um drain resets put back, and in this run it took 69.4 s. So the cells' changes add about 1 %, and the rest came with the machine, which ran about 2.7 times slower than in the run on 0d4c416 by the stock flow's ratio. The ten code sweeps cost 6683 s. No bench has been cut for this run. Scaled by the stock flow's ratio, it would have come to about 6600 s. A second `.ci/run` on a clean clone of commit 5c9ed6a, which changes only documents and the pending list, printed wall 3046 s and CPU 15912 s and exited 0 with the same verdicts: lanes 1388, 1373 and 1724 s, blocks 883, 878 and 1074 s, the nine agc points 2728 s and the stock flow 699 s. The lane's runs exceed the 1500 CPU s that one bench run may take at all three corners (pending `cpu-lane`).

## Where a run's time goes

A run's CPU follows its time points and the devices evaluated at each. Expansion and parsing of a deck cost about 100 s for the clock path (about 1490 kit transistors) and 10 to 15 s for the front end alone, since every kit FET instance carries its own binned models (simulator notes).

- **Code sweep.** 64 codes and every quadrant boundary and the wrap, 2.3 clock periods a code after a first hold of 5.25 ns (7.75 ns since the divider's synchroniser took two more ck0 edges, 2.5 ns more of each sweep, not yet in a CI run), in one ngspice run from the operating point: 190 ns, 9486 time points and 44734 Newton iterations at ss_hot, 96 % of the points set by the 20 ps step limit. In the CI run above it took 548, 443 and 567 CPU s in the blocks runs (tt, ss_hot, ff_cold), about 63 % of each, and 541, 483 and 616 s in the lanes. Of the deck's transistors the deserialisers hold 616, the interpolator 485, the slicers 268 and the divider 175 (127 in that CI run); the deserialisers and slicers are the clock's loads and stay.
- **Lane transistor run.** 105 ns: 401, 363 and 458 s at tt, ss_hot and ff_cold in the CI run (5424 time points and 28799 iterations at tt on commit 122f08e).
- **Blocks measurements.** 256 to 325 s without the sweep in the CI run: front run 107 to 151 s, slicers 84 to 100 s, small-signal, noise, DAC and compression 29 to 56 s, loop 16 s, survey 17 to 20 s.
- **agc point.** Three ngspice runs of held runs (the first pair and both range ends, the second pair, the reference's pair), each held run 2245 time points set by the 40 ps step limit.

## Cuts

Each cut below kept every load, corner, row, code, bit and sample, and no simulator tolerance was loosened to buy time. The notes named give the side-by-side runs.

| Cut | Before | After | Notes |
|---|---|---|---|
| sweep in one run from the operating point, 2.4 periods a code, bench clock starting with a quarter period | 1045 s at tt, three segments with their own start-up (dbfd797) | 887 s at tt (0e4a913) | interpolator |
| bench clock as a behavioural source without breakpoints | | 28 % fewer time points in the sweep | interpolator, simulator |
| 2.3 periods a code, first hold 5.25 ns, control sources without breakpoints | 569.8 s at ss_hot (09a9ddd) | 531.4 s side by side (122f08e) | interpolator |
| interpolator decode redrawn, 589 to 485 transistors | a segment at ss_hot | 6 % less | interpolator |
| blocks bench without the transistor gain-loop search (the model closes its own loop on the measured curves) | 1472 s at tt (dbfd797) | 838 s at tt with the sweep above (4b31dfe) | blocks bench |
| lane: hold released at the rectifier's recovery, div_rst at 6 ns, behavioural transmitter and clock | 887 s transistor run, 117 ns (dbfd797) | 458 s, 105 ns (122f08e) | lane |
| agc: held runs sharing ngspice runs, behavioural pattern, KLU, seed from the rectified response, second pair as restoring points | 625.6 s at ss_hot and 150 C (dbfd797) | 343.5 s side by side (b8b367b) | gain-loop bench |
| slicer searches in steady state at a 20 ps limit | 29.6 to 31.2 s a sample | 17.1 to 19.1 s | slicer |
| flow at 35 % utilisation, small drive strengths, diodes after global route, detailed route without the router's third full pass, no metric or IR reports | 1726 s by the flow's logs (24de1a2) | 735 s (b9579a2) | logic flow |

Tried and not taken: the kit's start-up behaviour (`ngbehavior=hsa`) cut a clock deck's expansion tenfold but lengthened device evaluation by 7 to 40 %, and stalled the agc survey's operating points; `bypass=1` moved the gain loop's figures; trapezoidal integration and a 40 ps step limit moved the clock edges by 2.9 and 7.9 ps (simulator notes). A sweep at fewer than about 2.3 periods a code reads codes at ss_hot before they have settled within 1.5 ps (`make pi-settle-run`).

## Earlier CI runs

`.ci/run` on a clean clone of commit e7edb4e, the last before the blocks bench lost its search, printed wall 3073 s and CPU 19432 s and failed in the slice's faults: under the planted CTLE fault the blocks run at ss_hot stopped in its gain-loop search, which the bench no longer has. Under the fault the blocks bench now finishes and misses jitter_tolerance by its figure at every corner.

Before the benches stood alone, `.ci/run` on commit e1361b7 took 2601 s and 16,472 CPU s with the sweep, search and block measurements made once a corner by the lane and read by the other benches (0 to 5 CPU s a blocks or pi run).
