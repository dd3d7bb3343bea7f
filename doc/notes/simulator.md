# Simulator settings

The benches run ngspice 45 in batch mode, one thread a run, with the start-up file that `benches/benchlib.py` writes into each run folder (`set num_threads=1`) and the options that each deck sets (gear integration, KLU, trtol 20 in the long transients). The settings below set the cost of the long runs, and what was tried in their place follows under its own heading. Every comparison below was run on copies of the decks that the .ci/run on commit 76ddde7 left at tt (lane run folder, schematic netlists), one run at a time per setting, four runs side by side on the 8-core machine.

## Settings

- The bench clock starts at its mean and with a first high phase of a quarter period (`bench_clock` in `benches/bench_sources.sp`), so the clock path starts without a net charge on the clock driver's coupled inputs and the clock sweep holds its first code for only 5.25 ns (interpolator notes).
- The bench clock is a behavioural source without breakpoints (next section).
- The blocks and lane benches run the clock sweep in a thread of their own beside the gain-loop search and the front-end runs. Each ngspice run still has one thread; the bench's CPU is the same and its wall time shorter. `benchlib.run_process` reads each child's own CPU, so the parts' CPU that the benches print does not mix the two threads.

## Where a long run's time goes

`rusage all` of the lane's transistor run at tt (118 ns, 10771 equations): 100 s of subcircuit and parameter expansion, 36 s of parsing, 814 s of analysis, of which 595 s is device evaluation and matrix load, 93 s factoring and 28 s solving; 11410 accepted time points and 48844 Newton iterations (4.3 a point). The clock sweep's deck spends 77 s in expansion and 27 s in parsing before its analysis starts, so the sweep is one run (interpolator notes).

The expansion grows with the square of the number of kit device instances: a flat chain of inverters from `sky130_fd_pr__nfet_01v8` and `pfet_01v8` took 13, 33, 117 and 405 s to expand for 250, 500, 1000 and 2000 pairs (the same with or without area and perimeter parameters). Each kit transistor is a subcircuit that carries its own binned model cards, so every instance brings its own copy of them. The slice's whole deck has about 1650 transistors, the interpolator 485 of them, so a deck with fewer instances (the slicer decks, groups of four slicers) expands in about 3 s.

Between the edges a run's step is set by the 20 ps limit, and at the edges by the truncation error and by breakpoints. A pulse or PWL source puts a breakpoint at every corner of its waveform, and after each one ngspice cuts its step to a tenth and restarts at first order. The two bench clocks put eight in every period, so the clock path stepped about 90 times a period. The bench clock is therefore a clipped triangle in a behavioural source, whose corners the truncation error handles, which took 28 % of the time points off the clock sweep (interpolator notes). The transmitter's pattern is a behavioural source in the lane and in the agc bench's held runs. The front-end runs keep the PWL source, with eight segments an edge and nine breakpoints a transition, because the pattern without breakpoints moved the blocks bench's jtol_log10_ber at ss_hot by 16 % (commit 87331b8). The clock sweep's Gray bits and the lane's div_rst and hold come from behavioural sources as well.

## Tried and not taken

- **The kit's start-up settings** (`set ngbehavior=hsa` and `set ng_nomodcheck`, from the kit's `libs.tech/ngspice/spinit`; signoff gives them to its own decks). The expansion fell tenfold (the clock sweep's deck cut to 30 ns: 80 s to 6 s, parsing 30 s to 2.6 s) and the waveforms were the same (every column of the front-end run within 1e-9, clock edges within 0.25 ps). But device evaluation took 7 to 21 % longer, so the lane's transistor run would gain nothing, and every operating point of the gain-loop survey fell back to dynamic gmin stepping: the survey, 17.5 s as it stands, had not finished after 210 s. The benches keep ngspice's default behaviour. Taken one at a time on the sweep's deck cut to 0.2 ns at ss_hot (commit b71cec7), `ng_nomodcheck` alone left the expansion as it was (85.7 s against 88.3 s) and `ngbehavior=hsa` alone took it to 10.7 s while the matrix load took 19.6 ms an iteration against 8.6 ms, operating point included.
- **bypass=1**, which keeps a device's last evaluation while its terminal voltages move by less than the Newton tolerance, took a fifth off the clock sweep's transient (125 s to 102 s, edges within 0.94 ps). But it moved the gain loop's figures: a held run's mean rect - ref went from -10.33 and +11.15 mV to -11.48 and +8.88 mV, and the loop current from +140.7 and -127.1 nA to +162.3 and -75.8 nA, while the same runs with reltol 1e-4 and without bypass gave -10.33 and +11.16 mV and +140.6 and -127.2 nA. The default settings are therefore within 0.01 mV of the tighter solution and bypass is not, so no deck sets it.
- **Trapezoidal integration** in the clock sweep saved 5 % and moved the clock edges by up to 2.9 ps; **a 40 ps step limit** saved 15 % and moved them by up to 7.9 ps. Neither was taken.
- **A lower priority** (`nice 10`) for the agc, blocks and logic benches, for a while, let the lanes, then the longest runs, get the processors first. In the .ci/run on commit e4d34ca, before this, the lanes' transistor runs took 1060 to 1070 s of wall time for 685 to 797 CPU s, and in the .ci/run on commit 1a65f48, with it, the spec check lasted 1664 s against 2111 s. The lower priority went with the shared results (design review DR-28), since no bench may schedule around another; the sign-off command's own `-j` orders the benches.
