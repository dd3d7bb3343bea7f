# Sign-off time notes

The sign-off runs every bench of `signoff/hibex.toml` at its corners, then plants each fault in a copy of the project and runs the benches that its row needs there. `signoff/ctle.toml` runs beside it. Every bench makes all that it reads in its own run folder, so CI's CPU is the sum of the bench runs below, and each cost has to be cut where it arises: in the circuits that a deck holds and in the length of the bench.

## Runs in CI

| Bench | Runs in CI | What a run simulates | CPU a run (s) | Run |
|---|---|---|---|---|
| lane | 3 | code sweep, gain-loop search, block measurements, 105 ns of the slice on transistors | 1469, 1303, 1599 | tt on 122f08e, ss_hot and ff_cold on c4d8ebd (`signoff sim signoff/hibex.toml lane --corner C`) |
| blocks | 3, 3 under the CTLE fault, 1 under the interpolator fault | code sweep, survey and front runs, slicers, small-signal and loop runs, the model | 838, 906, 1127 | tt on 4b31dfe, ss_hot and ff_cold on c4d8ebd (`signoff sim signoff/hibex.toml blocks --corner C`) |
| agc | 9 | survey, two pairs of held runs, range ends, the typical reference's pair, loop AC | 248 to 356 | nine points on b8b367b (gain-loop bench notes) |
| slicer | 36 samples | one slicer, threshold searches in steady state | 17 to 19 a sample | b5b1282 (slicer notes) |
| pad | 3 | AC of the pads and front end | 4 to 8 | .ci/run on e1361b7 |
| logic | 1 | the logic's cases on the model, the Icarus reset test | about 10 | .ci/run on e1361b7 |
| logic_flow | 1 | the stock OpenROAD flow from an empty folder, two threads | 768 (735 by the flow's logs) | b9579a2 (logic flow notes) |
| lane_2g | 3 | reads its records | under 1 | |
| CTLE configuration | DRC, LVS, extraction, `ctle_ac` at three corners, the dropped-contact fault | | 575 s of wall time for its spec on two cores | .ci/run on e7edb4e |

The lane and blocks figures come from runs with two ngspice runs at a time (`HIBEX_SIMULATIONS=2`) on a machine that other simulations shared, and CPU seconds on this machine rise by 10 to 20 % with its load at the same number of time points and iterations. Summed from these runs, the benches cost about 4,400 s for the lanes, 6,900 s for the blocks runs with the faults (the faults' runs taken as the clean ones plus 10 %), 2,700 s for the agc points, 650 s for the slicer samples and 770 s for the flow, so with the CTLE's configuration and the builds and tests CI comes to roughly 16,000 CPU s, over the 14,000 allowed (pending `ci-time`).

## Where a run's time goes

A run's CPU follows its time points and the devices evaluated at each. Expansion and parsing of a deck cost about 100 s for the clock path (about 1490 kit transistors) and 10 to 15 s for the front end alone, since every kit FET instance carries its own binned models (simulator notes).

- **Code sweep.** 64 codes and every quadrant boundary and the wrap, 2.3 clock periods a code after a first hold of 5.25 ns, in one ngspice run from the operating point: 190 ns, 9486 time points and 44734 Newton iterations at ss_hot, 96 % of the points set by the 20 ps step limit. It ran 548, 554 and 709 CPU s in the blocks runs above (tt, ss_hot, ff_cold), about 63 % of each, and 559 and 715 s in the lanes at ss_hot and ff_cold. Of the deck's transistors the deserialisers hold 616, the interpolator 485, the slicers 268 and the divider 127; the deserialisers and slicers are the clock's loads and stay.
- **Lane transistor run.** 105 ns: 458, 381 and 457 s at tt, ss_hot and ff_cold (5424 time points and 28799 iterations at tt).
- **Blocks measurements.** 290 to 420 s without the sweep: front run 118 to 163 s, slicers 106 to 135 s, small-signal, noise, DAC and compression 30 to 80 s, loop 16 to 20 s, survey 15 to 21 s. At ff_cold the small-signal runs cost most.
- **agc point.** Three ngspice runs of held runs (the first pair and both range ends, the second pair, the reference's pair), each held run 2245 time points set by the 40 ps step limit.

## Cuts

Each cut below kept every load, corner, row, code, bit and sample, and no simulator tolerance was loosened to buy time. The notes named give the side-by-side runs.

| Cut | Before | After | Notes |
|---|---|---|---|
| sweep in one run from the operating point, 2.4 periods a code, bench clock starting with a quarter period | 1045 s at tt, three segments with their own start-up (dbfd797) | 887 s at tt (0e4a913) | interpolator |
| bench clock as a behavioural source without breakpoints | | 28 % fewer time points in the sweep | interpolator, simulator |
| 2.3 periods a code, first hold 5.25 ns, control sources without breakpoints | 569.8 s at ss_hot (09a9ddd) | 531.4 s side by side (122f08e) | interpolator |
| interpolator decode redrawn, 589 to 485 transistors | a segment at ss_hot | 6 % less | interpolator |
| blocks bench without the transistor gain-loop search (the model closes its own loop on the measured curves) | 1472 s at tt (dbfd797) | 838 s at tt with the sweep above | blocks bench |
| lane: hold released at the rectifier's recovery, div_rst at 6 ns, behavioural transmitter and clock | 887 s transistor run, 117 ns (dbfd797) | 458 s, 105 ns (122f08e) | lane |
| agc: held runs sharing ngspice runs, behavioural pattern, KLU, seed from the rectified response, second pair as restoring points | 625.6 s at ss_hot and 150 C (dbfd797) | 343.5 s side by side (b8b367b) | gain-loop bench |
| slicer searches in steady state at a 20 ps limit | 29.6 to 31.2 s a sample | 17.1 to 19.1 s | slicer |
| flow at 35 % utilisation, small drive strengths, diodes after global route, detailed route without the router's third full pass, no metric or IR reports | 1726 s by the flow's logs (24de1a2) | 735 s (b9579a2) | logic flow |

Tried and not taken: the kit's start-up behaviour (`ngbehavior=hsa`) cut a clock deck's expansion tenfold but lengthened device evaluation by 7 to 40 %, and stalled the agc survey's operating points; `bypass=1` moved the gain loop's figures; trapezoidal integration and a 40 ps step limit moved the clock edges by 2.9 and 7.9 ps (simulator notes). A sweep at fewer than about 2.3 periods a code reads codes at ss_hot before they have settled within 1.5 ps (`make pi-settle-run`).

## CI runs

`.ci/run` on a clean clone of commit e7edb4e, the last before the blocks bench lost its search, printed wall 3073 s and CPU 19432 s and ended with the slice's faults failed: under the planted CTLE fault the blocks run at ss_hot stopped in its gain-loop search, which no longer exists. The blocks bench now finishes under the fault at every corner and misses jitter_tolerance by its figure (-0.87, -0.90 and -0.91 at ss_hot, ff_cold and tt, blocks bench notes).

Before the benches stood alone, `.ci/run` on commit e1361b7 took 2601 s and 16,472 CPU s with the sweep, search and block measurements made once a corner by the lane and read by the other benches (0 to 5 CPU s a blocks or pi run).
