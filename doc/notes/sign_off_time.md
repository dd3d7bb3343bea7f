# Sign-off time notes

`.ci/run` on commit 92caf0f took 3551 s of wall time and 21160 s of CPU on the 8-core machine, against 45 minutes at most. The slice's spec check took 2349 s and its faults 1134 s. The spec phase ran CPU-bound at a load of 12 to 16, and most of its CPU went to transistor runs that several benches made again at the same corner:

| Part (CPU s, tt / ss_hot / ff_cold) | Runs |
|---|---|
| lane: search and block measurements | 856 / 809 / 1095, of which 350 to 550 s in an 18-code clock sweep |
| lane: transistor run | 945 / 862 / 1042 |
| agc, nine points | 358 to 720 each, four to eight held runs of about 85 s, plus the typical reference search |
| pi | 1205 / 1104 / 1355, a sweep of all 64 codes in three segments |
| faults | blocks under the CTLE fault 1055 / 1164 / 1368, pi under the interpolator fault 1075 |

The sign-off command gave each of the three faults two of its eight slots, so the CTLE fault's ff_cold blocks run started only after tt and ss_hot had ended.

## Changes

- **One interpolator sweep a corner.** The blocks bench swept codes 0 to 17 and built codes 16 to 63 from the other three clocks by a quarter turn, which lay 7 to 12 ps from the pi bench's direct readings. The lane and blocks runs now take the phase of every code at the four slicer pins from the pi bench's sweep (`pi.phase_table`). Whichever run asks first at a corner makes the sweep, and the others read it (`benchlib.shared_result`).
- **One gain-loop search a header.** The lane and blocks runs of a corner, the agc point at the corner's own temperature and the typical 27 C reference of all nine points share one held-run search (`agc.shared_search`). Each agc point then runs only the restoring points that the search lacks, the ends of the loop amplifier's range and 20 mV either side of the settled vctrl, all four side by side. Before, an agc point's own search also ran the ends with its first pair and re-centred a pair on the root, so its settled vctrl came from that pair. Now it comes from the first pair within 40 mV of the root, interpolated in dB, as the lane's always did.
- **Shared keys.** Each key holds the header (comments dropped, numbers written one way, since `--at temp=27` writes `.temp 27.0`), the text of every subcircuit that the decks instantiate, cut from the run's netlist, and the slice's own `rx_slice.sp` (the front end) or its `rx_clock` (the sweep). The decks of the search and the sweep include only the cut netlist, so the key holds every circuit that they simulate. `benchlib.source_digest` adds the bench sources, the measurement tool and the ngspice version. `tests/test_shared_keys.py` shows that each cell moves exactly the keys whose decks simulate it. `make check` empties `build/shared` before the sign-off run. The faults' copies of the project take the clean run's `build/shared`, so the CTLE fault reads the clean clock path's sweep, while the interpolator fault changes the sweep's key and simulates it afresh.
- **Simulation slots.** A bench ran up to four ngspice runs side by side in each of the sign-off command's slots. A held run of the agc bench at tt took 84.7 CPU s in that CI run and 74.4 s alone on the same machine. Every ngspice run of a bench now first takes one of as many lock files as the machine has cores (`benchlib.simulation_slot`, flock, so a killed run frees its slot), and a run that waits for a shared result holds no slot. The plain deck benches (slicer, pad) and the CTLE's own run take none.
- **Slot order.** A first `.ci/run` with the slots (commit 23323b3) was stopped after 23 minutes, because the lanes had not yet finished their block measurements. The slots went to whichever waiting run looked first: the nine segments of the three code sweeps took eight slots at the start, the surveys that begin every search waited 550 to 760 s behind them, and the lanes' measurements then shared the machine with the agc points' restoring runs. Waiting runs now queue (a file each beside the slots) and take slots in the order of their rank and, within a rank, of their arrival: the lane's own runs first, then its code sweep, then every other bench's runs. A run that makes a shared result for which a lane waits takes the lane's rank while it does (a marker beside the result's lock). A second `.ci/run` (commit 43539ca) was stopped after 8 minutes: the sweeps had asked first and held all eight slots for seven minutes, and the lanes' searches waited behind them, since a run that has started is never stopped. While a lane runs, the later ranks therefore leave two slots to the lane's own runs, less those that the lane already holds, and the sweep's rank applies to the lanes' sweeps alone, so that in the faults' runs the pi bench's sweep queues by arrival with the rest. `tests/test_simulation_slots.py` shows the order and the reserve. A third `.ci/run` (commit 325a5f0) ended its spec check in 2113 s with the lanes done, but the agc run at tt and 150 C, whose runs queue behind the lanes', had not finished within its bench's 30 minutes, so three rows gave no value there; it was stopped in its faults. The blocks, agc and pi benches, whose runs wait for the lanes' or for results that the lanes make, now have 60 minutes.
- **Slot count.** The sign-off command gives each fault an equal share of its slots, so `make check` gives it the core count rounded up to a multiple of the fault count (9 for 3 faults on 8 cores).

No load, corner, row, code, bit or simulator setting was changed.

## Runs of the changed benches

`signoff sim` at tt on the commit of the change, with two other simulations on the machine:

| Bench | Figures | CPU s | Wall s |
|---|---|---|---|
| pi, making the sweep | inl_ui 0.02756, step_ui 0.031419, max_step_ui 0.04605, 0 lost cycles (as in the CI run) | 1225 | 586 |
| pi, reading it | the same | 0 | 2 |
| blocks, making the sweep and the search | jtol_log10_ber -892 (-857 in the CI run), model PI code 20, quarter turn within 10.3 ps of the next clock, codes read in two segments within 5.3 ps | 1623 (sweep 1170) | 532 |
| agc at 27 C, making the search | every figure as in the CI run, restoring currents 1740, 140, 125 and 1476 nA | 318 | 198 |
| agc at 150 C, reading the reference | swing deviation -0.274 dB (-0.27 in the CI run) | 432 | 170 |

## CI run

`.ci/run` on a clean clone of commit e1361b7 printed wall 2601 s and CPU 16472 s (43 minutes). The slice's run ended SIGNOFF PASS: spec 2033 s, faults 484 s. CPU a run:

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| lane, whole (before training / transistor run) | 2306 (1420 / 883) | 2138 (1314 / 821) | 2860 (1876 / 980) |
| blocks, reading | 5.3 | 4.4 | 4.8 |
| pi, reading | 0 | 0 | 0 |
| agc at -40 / 27 / 150 C | 452 / 148 / 470 | 460 / 626 / 476 | 306 / 615 / 588 |
| blocks under the CTLE fault | 579 | 723 | 891 |
| pi under the interpolator fault | | 1046 | |

The logic's flow cost 2069 CPU s by its own logs, and the logic_flow bench 9 s. The lanes' chains of sweep, search, measurements and transistor run set the spec check's length, and the CTLE fault's blocks runs at three corners at once (478 s) its faults.
