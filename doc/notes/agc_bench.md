# Gain-loop bench notes

The agc bench runs at every corner at -40, 27 and 150 °C, and each point makes all that it reads in its own run folder. It finds the settled vctrl, where the loop amplifier's mean output current over one PRBS7 period is zero, from held runs. A held run is 10 ns of pre-roll and one PRBS7 period (89.4 ns in all) from the transmitter through the channel to the slicer inputs, with vctrl forced by a source, hold low, rect started at balance and the four slicers on the VGA with their clocks held low through 50 ohm. The transmitter's first bit leaves at 1 ns, as in every bench. The search (`agc.settle_vctrl`) also serves the blocks and lane benches, each of which runs it in its own folder at its own corner, without the second pair and the range ends.

## Search

- A survey of the front end, one ngspice run, gives ref at the operating point, the large-signal gain from the pattern source to the slicer input and the loop current with the pattern held at +0.4 and -0.4 V (DC sweeps of vctrl from 0.3 V to vdd in 20 mV steps), and the small-signal response from the pattern source to the slicer input at the 127 harmonics of the PRBS7 period up to 1.6 GHz, at vctrl 0.6 and 1.2 V.
- The DC root is where the loop current crosses zero with the pattern held. The held-data root lies 2.9 to 4.9 dB of surveyed gain above it at the nine points. The seed adds to the DC root's gain the pattern's rectified loss, the mean of the rectified PRBS7 response against the held level, from the small-signal response (3.1 to 5.3 dB), and -0.69 dB for what that leaves out, the front end's large-signal compression and the rectifier's own.
- The first pair of held runs lies 20 mV either side of the seed, and its root is interpolated against the surveyed gain in dB. Unless that root lies within 1 mV of the pair's centre, a second pair centred on it follows and narrows the bracket. The settled vctrl comes from the narrowest pair of runs either side of the root.
- The restoring points are held runs at both ends of the loop amplifier's reach and 20 mV either side of the settled vctrl. A search run within 1 mV of one of the latter stands for it, so the second pair serves wherever the root stays within 1 mV of its centre, and otherwise both points run in one ngspice run of their own. A restoring run never moves the settled vctrl (design review, item RC-4). The range ends ride in the first pair's ngspice run.
- A first pair that does not bracket the root places the next one from the secant of rect - ref against the surveyed gain, and a bracket wider than 40 mV places it from the line through the two runs nearest the root on one side. Without a pair of runs within 40 mV around the root after five pairs, the bench fails.
- The reference (tt sections, 27 °C, 1.8 V) runs the same survey and search beside the point's own, in the subfolder `reference`, and stops at its first bracketing pair, since it needs no restoring points. Its two held runs share one ngspice run. At the typical point the bench reuses its own search.
- The loop crossover comes from an AC run with the loop broken at vctrl.

## Runs and their cost

The runs of a point, at ss_hot and 150 °C (`signoff sim signoff/hibex.toml agc --corner ss_hot --at temp=150` on commit b8b367b, `HIBEX_SIMULATIONS=1`, two points side by side on a machine that other simulations shared, the CTLE extracted and every other cell from its schematic):

| ngspice run | What it runs | Held runs | CPU (s) | Expansion and parsing (s) | Time points, Newton iterations |
|---|---|---|---|---|---|
| `agc_held_survey` | the survey | | 19.4 | 14.5 | |
| `agc_reach` | loop_amp alone, rect 100 mV above and below ref | | 0.9 | 1.0 | |
| `agc_held_1` | the first pair, then both ends of the reach | 4 | 99.1 | 12.3 | 8980, 26236 |
| `agc_held_3` | the second pair | 2 | 51.7 | 8.1 | 4490, 13285 |
| `agc_loop` | AC with the loop broken at vctrl | | 4.5 | 5.1 | |
| `reference/reference_held_survey` | the reference's survey | | 18.2 | 13.3 | |
| `reference/agc_reach` | the reference's reach | | 0.9 | 1.1 | |
| `reference/reference_held_1` | the reference's pair | 2 | 74.2 | 13.2 | 4490, 13469 |
| all | | 8 | 268.7 | | |

A held run takes 2245 time points, every one of them set by the 40 ps step limit, and about 6,650 Newton iterations. Its transient cost 19 to 42 CPU s in the nine points' runs, with the machine's load, about 70 % of it in the devices' evaluation (matrix load) and 15 % in factoring and solving, over 3799 circuit equations. Each ngspice run first expands and parses the netlist for 8 to 15 s, because every kit FET instance carries its own binned models (about 520 instances, 110,000 deck lines), and a held run that shares an ngspice run with another skips that. The slicers' 268 FETs, held, are the VGA's load and stay in.

## Nine points

All nine points ran on commit b8b367b as above, two points side by side (the figures are in the gain-loop notes, section "Settled loop"). Every first pair bracketed its root, and the second pair's root lay within 0.5 mV of the first pair's, so it stood for the restoring points 20 mV either side everywhere. The load column is the held runs' matrix load over their Newton iterations, which shows how much the machine's other simulations slowed each point: the same held runs took about 2.5 ms an iteration when it was quieter.

| Point | Seed from the settled vctrl (mV) | Held runs: own, reference | ngspice runs of held runs | Matrix load (ms an iteration) | CPU (s) |
|---|---|---|---|---|---|
| tt, -40 °C | -2.5 | 6, 2 | 3 | 4.58 | 356.2 |
| tt, 27 °C | -2.5 | 6, none | 2 | 3.86 | 247.8 |
| tt, 150 °C | -14.4 | 6, 2 | 3 | 5.01 | 350.3 |
| ss_hot, -40 °C | -4.1 | 6, 2 | 3 | 4.03 | 347.4 |
| ss_hot, 27 °C | -3.4 | 6, 2 | 3 | 5.04 | 348.3 |
| ss_hot, 150 °C | -13.1 | 6, 2 | 3 | 3.16 | 268.7 |
| ff_cold, -40 °C | -16.8 | 6, 2 | 3 | 4.53 | 347.5 |
| ff_cold, 27 °C | +7.4 | 6, 2 | 3 | 3.76 | 330.6 |
| ff_cold, 150 °C | +18.2 | 6, 2 | 3 | 3.15 | 270.2 |

Before these changes (commit dbfd797, `HIBEX_SIMULATIONS=2`, one point at a time) a point ran the search, the restoring points and the reference as one ngspice run a held run: 216.8 CPU s at tt at 27 °C (four held runs), 551.2 s at ss_hot at 150 °C (eight) and 656.8 s at ff_cold at -40 °C (ten, since its seed lay 48.5 mV below the root).

## Cuts

Each cut below is shown at ss_hot and 150 °C. The whole point, the bench of commit dbfd797 and that of commit b8b367b run side by side on the same headers and netlist (`hibex_bench.py agc` from each tree, `HIBEX_SIMULATIONS=1` each), went from 625.6 to 343.5 CPU s and from 100,054 to 52,990 Newton iterations in its held runs, on a machine that other simulations loaded heavily (3.82 and 4.56 ms of matrix load an iteration). Its figures moved by less than a tenth of their margins: settled vctrl 689.96 to 690.22 mV, swing 414.54 to 414.14 mVppd, swing_deviation_db -0.7123 to -0.7102, restoring currents 1159.2 / 107.0 / 97.4 / 1353.0 to 1159.3 / 106.8 / 97.4 / 1352.4 nA, crossover 1.5724 to 1.5699 MHz, gain margins 14.59 / 8.89 to 14.60 / 8.88 dB.

### Pattern corners

The transmitter's pattern was a PWL source, whose every corner is a breakpoint. ngspice cuts its step to a tenth of the spacing to the next corner after each one, and the raised-cosine edges have corners 24 ps apart, so the 72 edges of a held run set most of its 4590 time points. The same waveform now comes from a behavioural source (`pwl(time, ...)`), whose corners force nothing, so the 40 ps step limit sets all 2245 time points. The deck also takes KLU, which gives the same figures to the last digit and about 2 s less in factoring and solving. The old deck's truncation tolerance of 20 changes nothing once the step limit sets every point, so it went. The held run at vctrl 681.7 mV took 69.6 CPU s with the old deck and 40.6 s with the new one, side by side. A second pair of runs, side by side as well, splits the cut between the source and KLU:

| Deck | CPU (s) | Expansion and parsing (s) | Matrix load (s) | Factor and solve (s) | Time points | Newton iterations | Mean loop current (nA) | rect - ref (mV) | Eye amplitude (mVppd) |
|---|---|---|---|---|---|---|---|---|---|
| PWL source, trtol 20 (commit dbfd797) | 69.6 | 13.7 | 44.3 | 13.7 | 4590 | 12503 | 43.25 | -4.267 | 398.27 |
| behavioural source, trtol 20 | 42.4 | 17.6 | 26.8 | 8.3 | 2245 | 6645 | 44.18 | -4.379 | 397.50 |
| behavioural source, KLU (commit b8b367b) | 41.6 | 17.8 | 27.4 | 5.6 | 2245 | 6645 | 44.18 | -4.379 | 397.50 |

The loop current moves by 0.9 nA, about 0.2 mV of vctrl at the 5.1 nA/mV that the loop gives near the root there, and the eye amplitude by -0.017 dB, which the reference shares.

### Held runs sharing an ngspice run

A held run after the first in the same ngspice run changes only vctrl (`alter`) and skips the netlist's expansion and parsing. Two held runs in one ngspice run took 59.3 CPU s against 36.5 s for one of them alone beside it, so the second cost 22.8 s against 36.5, with the same figures to the last digit. The point runs its first pair and both range ends in one ngspice run and its second pair in another, and the reference runs its pair in one, so it expands the netlist for held runs three times where the old bench did so eight times at ss_hot and 150 °C. The price is wall time, since the first ngspice run holds four held runs in turn.

### Seed and second pair

The old seed added 3.5 dB of surveyed gain to the DC root, an offset taken at tt and 27 °C. It lay 11.7 mV above the root at ss_hot and 150 °C and 48.5 mV below it at ff_cold and -40 °C, so the latter ran a second search pair from the secant. At both points the search's runs missed the restoring points by more than 1 mV, which took four more held runs (eight and ten held runs in all). The present seed follows the front end's response (section Search) and lay within 18.2 mV of the root at all nine points, so the first pair brackets it, and the second pair both narrows the bracket (from 40 mV to 22 to 38 mV) and stands for the restoring points. At ff_cold and -40 °C that took the point from ten held runs to eight.

### Reference

The reference runs its pair in one ngspice run and stops there, since the point needs only its swing. At ss_hot and 150 °C its two held runs took 82.2 CPU s in one ngspice run against 72.8 and 80.9 s in two, in the side-by-side runs above. Its swing comes from a 40 mV bracket around the root and reads 449.4 mVppd, against 449.2 mVppd from the typical point's own narrowed search, 0.004 dB.

### Survey, reach and loop run

The survey grew from about 18 to 20 CPU s with the small-signal response, most of it the ngspice run's 13 s of expansion and parsing. The reach (1 s) and the loop's AC run (5 s) stay as they were.

## What failed on the way

### Tolerances that moved the figures

We tried three looser settings on copies of one held run at ss_hot and 150 °C (vctrl 681.7 mV, the search's first run there on commit dbfd797): device bypass on that run's own deck, and other step limits on the deck with the behavioural pattern and KLU.

| Setting | CPU (s) | Mean loop current (nA) | Eye amplitude (mVppd) |
|---|---|---|---|
| the deck of commit dbfd797 | 66.8 | 43.25 | 398.27 |
| the same with device bypass (`.options bypass=1`) | 56.2 | 37.77 | 397.66 |
| 20 ps step limit | 63.5 | 43.49 | 398.69 |
| 40 ps step limit | 37.3 | 44.18 | 397.50 |
| 60 ps step limit | 29.4 | 45.41 | 395.59 |
| 80 ps step limit | 25.8 | 47.44 | 392.77 |

Bypass moved the loop current by 5.5 nA, 13 % of its value 8 mV from the root, and the larger step limits moved the eye amplitude by 0.04 and 0.10 dB where 20 ps and 40 ps agree within 0.03 dB. All three stay out. The CPU seconds of the table come from a machine that other simulations shared, two runs at a time.

### Seeds that missed

- Matching the mean of the rectified small-signal PRBS7 response to the level at the DC root, without a residual, put the seed more than 40 mV below the root at tt at 27 °C, ss_hot at 150 °C and ff_cold at -40 °C. At the root that mean stands 2.1 to 2.9 dB above the DC root's level, because the front end compresses the pattern, which a small-signal response leaves out.
- Passing that response through the rectifier's own DC curve (rect against the held level, from the survey) missed the root by -1 to +110 mV over the nine points (-0.06 to +2.34 dB of gain), because the rectifier is slower than its DC curve and the front end's compression is still left out.
- The first residual, -0.35 dB, fitted at tt at 27 °C, ss_hot at 150 °C and ff_cold at -40 °C, put the seed 25 and 53 mV above the root at ff_cold at 27 and 150 °C, where the law rises by only 20 and 11 dB/V. Those points ran a third pair and cost 398 and 418 CPU s on commit 35a393e. Over the nine points the residual that the held runs call for spreads from -0.88 to -0.13 dB, and none of the survey's figures that we tried followed it (the front end's compression at 0.6 and 1.2 V, the gain's slope at either root, the distance between the roots). -0.69 dB puts the worst seeds 17 and 18 mV from the root, at ff_cold at -40 and 150 °C, so a change to the front end or the rectifier can cost a point two more held runs.

### Range ends in the search's list

With the range ends first riding in the same ngspice run as the first pair, the bench appended them to the pair's own list, so the search took them for its own runs. The bracket could not change, since the ends lie hundreds of millivolts from the root on either side, but the second pair was named `agc_held_5` and the search counted six runs of its own (commit ae245a6, ss_hot and ff_cold at 150 °C). The riders now join a copy of the pair's list, and a unit test holds the names of the runs in each ngspice run.

### Secant on a saturated OTA current

With behavioural models of the gain-loop cells (agc bench, tt, 27 C), a plain secant on the loop current, started at 0.9 V and at the vctrl that the VGA's law predicts for 400 mVppd, threw the third run to the edge of the search range (0.3 V). Both first runs sat where the OTA's output current is already close to its limit, so the current hardly changed between them and the secant extrapolated far. The mean of rect - ref stays smooth over the whole range, so we place the third run from the secant of rect - ref instead. The settled value itself still comes from the loop current, taken from the closest pair of runs whose currents have opposite signs, so the OTA's offset and finite gain stay in it.

### Rectifier output not settled in the pre-roll

The first held runs with the transistor CTLE, VGA, rectifier and loop amplifier (agc bench, tt, 27 C, schematic, slicers still modelled as their input capacitance) settled at vctrl = 1.195 V with 756 mVppd at the slicer input, although the loop aims at about 400 mVppd. The rectifier averages on rect through about 2 pF and 19 kohm, so its time constant (near 40 ns) is four times the 10 ns pre-roll. Every run started rect at its zero-swing operating point and spent most of the PRBS7 period climbing, so the mean of rect - ref read low and the search chased a larger swing. We now start rect at balance with an initial condition equal to ref at the operating point (ref sees only its DC input, so it is settled there). Near the settled vctrl rect then starts where it ends. At the range ends it starts on the far side of its final value, which shrinks the restoring current but never turns its sign. With this start the same cells settle at 0.860 V and 445 mVppd.

### CPU time of a held run

With the four transistor slicers on the VGA output, a held run took about 150 s of CPU (agc bench, tt, 27 C, schematic) (ngspice's default truncation tolerance, 10 ps step limit), and a whole agc run at tt took 757 s. The slicers set the time step, and their devices dominate the matrix load, so neither KLU nor smooth clock sources without breakpoints helped. A truncation tolerance of 20 with a 40 ps step limit brought a held run to about 83 s. At the settled vctrl it moved the mean loop current from -25.8 to -25.5 nA and the eye amplitude from 449.6 to 447.6 mVppd (0.04 dB), which we accepted because the reference ran with the same settings. With the clocks held and the pattern's corners no longer forcing time points, the step limit sets every time point and the default tolerance gives the same run (section Pattern corners), so only a run with clocked slicers keeps trtol 20.

### Held clocks and a surveyed search

The notes above describe the first lane's bench, whose slicers were clocked by the bench and whose search was a secant of three held runs. The slicers now load the VGA with their clocks held, after a recorded comparison showed every figure moving by less than a tenth of its margin, and the search starts from a DC survey of the front end and runs held runs in pairs 20 mV either side of a centre. Both changes, their figures and their cost are in the gain-loop notes (sections "Cost of the earlier searches" and "Search from a survey").
