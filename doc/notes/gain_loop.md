# Gain loop design notes

The gain loop holds the slicer-input swing with three cells. The vga cell steers a fixed tail between a gain pair and a dump path, so the load current and the output common mode stay put while the gain moves. The rectifier cell sums the wide sides of two crossed 1:4 pairs and compares the result with an identical replica fed from a resistor ratio of vdd. The loop_amp cell integrates rect - ref on a MIM capacitor at vctrl and opens its output through a transmission gate when hold is asserted. While hold is asserted, a follower copies vctrl onto the amplifier's output node through a second gate. Two replica-biased clamps keep that node between about 1/4 and 11/12 of vdd, where the VGA's gain rises with vctrl.

## Settled loop

The figures come from `signoff sim signoff/hibex.toml agc --corner CORNER --at temp=T` on commit b8b367b, with the CTLE from the extraction of its layout and every other cell from its schematic. The bench drives the front end from a PRBS7 source of 800 mVppd open-circuit behind 2 x 50 ohm with 80 ps edges, through the 16 dB channel, with the four slicers on the VGA output and their clocks held. A held run forces vctrl, starts rect at its balance value and takes the loop amplifier's mean current and the eye amplitude at the slicer input over one PRBS7 period after a 10 ns pre-roll. The crossover comes from an AC run with the loop broken at vctrl. Restoring currents are signed toward the settled vctrl, and the margins compare the eye amplitude at each end of the loop amplifier's range with the settled one. Every point but the typical one compares its swing with its own search at the typical point, which stops at its first bracketing pair (449.4 mVppd at 744.8 mV). The typical point compares it with itself (449.2 mVppd at 744.6 mV, from a narrowed bracket).

| Point | Settled vctrl (mV) | Swing (mVppd) | Against tt (dB) | Loop crossover (MHz) | Restoring: low end / -20 mV / +20 mV / high end (nA) | loop_amp range (mV) | Margin below / above (dB) |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 755.2 | 474.8 | +0.478 | 3.559 | 2273 / 165.7 / 139.7 / 1509 | 503 to 1666 | 22.46 / 10.32 |
| tt, 27 C | 744.6 | 449.2 | 0 | 2.534 | 1740 / 141.2 / 123.3 / 1476 | 500 to 1624 | 17.42 / 9.32 |
| tt, 150 C | 772.9 | 435.3 | -0.277 | 1.156 | 1159 / 63.0 / 57.9 / 1312 | 496 to 1548 | 11.88 / 6.69 |
| ss_hot, -40 C | 727.9 | 448.9 | -0.009 | 4.268 | 2235 / 293.8 / 235.7 / 1467 | 382 to 1588 | 24.02 / 12.29 |
| ss_hot, 27 C | 707.3 | 424.9 | -0.486 | 3.113 | 1741 / 233.4 / 198.1 / 1457 | 378 to 1550 | 19.79 / 11.43 |
| ss_hot, 150 C | 690.2 | 414.1 | -0.710 | 1.570 | 1159 / 106.8 / 97.4 / 1352 | 370 to 1496 | 14.60 / 8.88 |
| ff_cold, -40 C | 872.7 | 517.4 | +1.223 | 1.670 | 1962 / 66.6 / 57.8 / 1479 | 649 to 1743 | 9.85 / 6.26 |
| ff_cold, 27 C | 893.8 | 474.6 | +0.473 | 1.116 | 1471 / 61.5 / 57.2 / 1398 | 652 to 1698 | 7.53 / 5.49 |
| ff_cold, 150 C | 1042.0 | 443.4 | -0.118 | 0.522 | 1083 / 31.5 / 30.4 / 1145 | 655 to 1616 | 6.69 / 3.19 |

Every point meets swing_hold, agc_restoring and agc_reference_supply (1.8 V). The smallest restoring current is 30.4 nA, 20 mV above the settled vctrl at ff_cold and 150 C, and the smallest gain margin is 3.19 dB, at the top of the range at the same point. The crossover spans 0.522 to 4.268 MHz and lies above 2 MHz at four points. Against the sign-off run on commit e1361b7 (README's results table) the swing deviation moves by at most 0.03 dB (ss_hot at -40 C, +0.02 to -0.009 dB), the smallest restoring current of a point by at most 2.9 nA (ss_hot at 27 C, 201 to 198.1 nA), the gain margins by at most 0.1 dB and the crossover by at most 0.01 MHz.

## Search and its cost

The bench finds the settled point from held runs with vctrl forced. A DC and small-signal survey of the front end gives the gain against vctrl and a seed, which lay within 18.2 mV of the root at the nine points. A first pair of held runs 20 mV either side of the seed brackets the root, and a second pair centred on its interpolated root narrows the bracket and gives the restoring points 20 mV either side. Both ends of the loop amplifier's reach ride in the first pair's ngspice run, and the typical reference runs the same search to its first bracketing pair. A point thus runs six held runs of its own in two ngspice runs and, but for the typical point, two of the reference in a third. On commit b8b367b a point cost 248 to 356 CPU seconds on a machine that other simulations loaded heavily, where the search of commit dbfd797 had cost 551 and 657 s at ss_hot, 150 C and ff_cold, -40 C. The runs, their cost, the cuts and what did not work are in the gain-loop bench notes.

## Block figures

The VGA figures come from the vga_ac testbench (input common mode 1.25 V, real rectifier load, ss_hot at 150 C and ff_cold at -40 C) and the rectifier figures from the rectifier_dc testbench, both on the schematic. The rectifier has not changed since its figures were taken.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| VGA gain at vctrl 0.5 / 0.9 / 1.3 / 1.6 V (dB) | -9.2 / 11.5 / 15.6 / 16.5 | -3.9 / 10.9 / 14.1 / 14.9 | -11.5 / 10.9 / 15.8 / 16.8 |
| VGA fitted slope over 0.5 to 1.6 V (dB/V), largest departure (dB) | 19.5, 8.7 | 14.3, 6.3 | 22.0, 9.0 |
| VGA bandwidth at vctrl 1.6 V (GHz) | 2.82 | 2.08 | 3.74 |
| VGA output common mode (V) | 1.171 | 1.112 | 1.234 |
| VGA supply (mA) | 2.44 | 1.95 | 3.00 |
| Replica input (mV) | 167.8 | 159.0 | 176.5 |
| Rectifier slope at 200 mV (V/V) | 1.02 | 1.21 | 0.69 |
| Rectifier supply with its bias leg (uA) | 110 | 108 | 112 |

The loop amplifier draws 5 uA in its transconductor, 20 uA in the hold follower and about 18 uA in its limit string and clamps, besides its 20 uA bias leg. In a rectifier-only run at tt, a 400 mVppd PRBS7 with 60 ps edges (20 to 80 %) balances rect against ref within 0.1 mV, and 120 ps edges lower rect by 4.2 mV, which the loop turns into 0.18 dB more swing.

## Gain range at ff and 150 C

At ff_cold and 150 C the loop settled at vctrl 1.275 V, 25 mV under the old top of the range (1.3 V), and the loop amplifier could drive vctrl past it. The CTLE gives the VGA 131 mVppd there against 223 mVppd at tt (held runs, schematic), so the VGA must give about 4.6 dB more gain than at tt. A DC sweep of the old VGA with 100 mV at its input rose monotonically to vctrl = 1.8 V at all nine points, but at ff_cold and 150 C by only 2.2 dB from 1.3 to 1.8 V, so the loop had run out of gain rather than passed a fold. Three things held the top of the law down:
- The law was centred on 7/12 of vdd, so 1.3 V reached only the middle of the steering range.
- The steering pair never took the whole tail. At vctrl 1.6 V, 11 % of the tail still went to the dump path, because the control currents through 6.5 kohm gave a gate difference of only 164 mV, with the tail node at 0.48 V.
- The gain pair's output resistance. At 1.6 V the gain pair gave 13.4 mS of gm and 1.15 mS of gds, which takes about a third off the 540 ohm load.

The last two figures come from an operating point at ff_cold and 150 C of an intermediate version, with the law already moved and 20 fingers of 5/0.15.

We moved the law down by vdd/12 (the control pair now compares vctrl with tap6), widened the gain pair to 20 fingers of 5/0.18 with drains shared in pairs (the drain junction on each output is 83 % of the old one), and raised the steering resistors to 8.4 kohm with a lower steering base. The loop amplifier's output is clamped between about 1/4 and 11/12 of vdd, and the agc bench finds that range at each point from two operating points of the loop amplifier alone. At ff_cold and 150 C the loop now settles at about 1.04 V, with 3.2 dB of swing to the top of the range and 6.7 dB to the bottom (held runs with data, table above). The price is the law, which is now S-shaped: over 0.5 to 1.6 V its straight-line fit departs by up to 8.7 dB at tt, and the loop crossover follows the local slope (see the table above).

Other steps that were tried, in DC sweeps at ss_hot and ff_cold at 150 C:
- 30 or 40 uA control tails, for a wider steering range: the steering gates rose with the common current, the steering pair went into triode and the top gain fell by 0.8 to 2.5 dB.
- A lower steering base with the same tail device: the tail device left its range, and at tt the output common mode fell by 250 mV at the top of the range.
- The gain pair's body tied to its source (an isolated p-well): 0.2 dB.

## Held output node at release

The held loop amplifier kept only its own output node, about 8 fF, so it integrated the rectifier error onto it and ran to a rail within tens of nanoseconds. In the loop_hold deck (release after 110 ns held, schematic, tt, 27 C) the old cell stepped vctrl by 8.8 mV at zero swing and 2.2 mV with data at release, with the output node 0.8 V and 0.6 V away from vctrl. The output node is now driven from a follower of vctrl while hold is asserted (an lvt five-transistor amplifier of 20 uA with unity feedback, switched in by a second transmission gate). The follower carries the transconductor's current, so the node sits 12 to 76 mV from vctrl, but the node is small and the step falls to 0.1 mV.

| loop_hold deck, schematic | tt, 27 C | ss_hot, 150 C | ff_cold, -40 C |
|---|---|---|---|
| Release step, zero swing (mV) | -0.08 | -0.09 | 0.07 |
| Release step, 400 mVppd 1010 pattern (mV) | 0.03 | -0.03 | 0.11 |
| Held output node from vctrl, zero swing (mV) | 75.9 | 39.3 | 57.3 |
| Held output node from vctrl, with data (mV) | 18.2 | 12.0 | 13.2 |
| vctrl slope after release, zero swing (mV/ns) | 1.94 | 1.01 | 2.78 |
| ngspice analysis time (s) | 15.5 | 16.5 | 13.4 |

The deck (`benches/loop_hold.sp`) was run in ngspice with each corner's model header and the vga, rectifier and loop_amp cells included ahead of it. The step is taken from vctrl 0.2 ns before the hold edge to a straight line fitted over 0.5 to 2.5 ns after it and carried back to the edge, so the integration after release is not counted. We have not run the deck near the bottom of the range, where the follower's lvt input pair runs out of headroom (estimated at about 0.55 V at vctrl).

## Restoring current from fixed points

The bench took its restoring currents near the settled point from whichever held runs the search had left on each side, which could lie a fraction of a millivolt from the root. It now forces vctrl 20 mV either side of the settled value and at both ends of the loop amplifier's range, in new held runs.

## What failed on the way

### Secant across a steep gain law

With the new law the first three held runs at tt (0.669, 0.805 and 0.9 V) bracketed the root, but the secant across the pair put it at 0.766 V, where the root lay near 0.744 V, and the run 20 mV under it came out at -14 nA, pushing away from the settled value. The loop current is nearly linear in rect - ref, but rect - ref is far from linear in vctrl, because the gain rises at 54 dB/V below the root and 33 dB/V above it. The search then narrowed the pair of runs around the root to 40 mV before it took the secant, which added one or two held runs. It now runs pairs 20 mV either side of a centre and interpolates the root against the surveyed gain instead of vctrl (Bench CPU time).

### Kit multiplier ignored

The first steering sweep drew 8 uA where 2.5 mA was expected. The kit's FET subcircuits take a `mult` parameter that never reaches the device, so `mult=64` built a single device. We use the instance multiplier `m=` on the X line, which ngspice applies to the devices inside. The same check on `sky130_fd_pr__res_high_po_1p41` showed that `m=2` does not put two resistors in parallel, so the VGA loads and the common-mode replica are drawn as separate unit instances.

### Tail device in triode

With the steering gates at 0.8 V the tail node sat between 60 and 170 mV. The tail device left saturation, and the load current and the output common mode (1.30 V down to 0.97 V) followed the gain setting. The steering gates now sit near 1.0 V, on a divider tap plus the control current, which puts the tail at about 0.3 V.

### Common-mode amplifier without gain

The replica loop first used a 2/1 pfet_01v8 mirror. That diode needs about 1.35 V at 10 uA, so the sense device ran in triode, the loop had no gain and the outputs sat 100 mV above cm_reference. A pfet_01v8_lvt 8/1 mirror fixed it, and the outputs now sit within 10 mV of 2/3 vdd.

### Pseudo-exponential control dropped

We tried a translinear law, in which scaled copies of the steering pair turn the control currents' ratio (1+x)/(1-x) into the tail split. Two things broke it:
- The vctrl device of the control pair starves below about 0.75 V. It needs about 0.6 V of gate-source voltage with body effect, and its tail needs 0.15 V, so its current collapses and the gain fell by 9 dB per 100 mV near 0.5 V.
- The steering pair runs in moderate inversion and needs about 240 mV of gate difference over the range, far more than two weak-inversion copies give at a bounded current ratio.

We kept the linear control, in which two equal resistors turn the control pair's current difference into the steering gate difference. Gain in dB is then close to linear between 0.6 and 1.0 V and compresses above, where the gain pair approaches its full tail.

### Loop bandwidth over temperature

With a five-transistor amplifier of 10 uA the loop crossed over at 0.39 MHz at 150 C and 1.26 MHz at -40 C (tt, AC run with the loop broken at vctrl). The VGA's slope in dB per volt at the settled gain halves from -40 to 150 C, because the steering pair's gate-difference scale follows kT/q. The amplifier's transconductance follows the mobility (a ratio of 1.4) and the rectifier added 1.17. A pfet_01v8_lvt triode resistor in series with the steering resistors did not help, because its threshold falls at 150 C as fast as its mobility does. The fix that held is centring. The crossover still moves by a factor of 2.8 from -40 to 150 C, and the integrating capacitor puts it between 0.63 and 1.79 MHz at tt, with 0.93 MHz at ss_hot and 1.43 MHz at ff_cold. These figures belong to the VGA before its law was moved for gain range (see Gain range at ff and 150 C), and the table above gives the present ones.

### Degenerated amplifier offset

To take the mobility out of the loop gain we degenerated the amplifier with 100 kohm between two 5 uA tails. Its transconductance then fell to about 10 uS, so the current mismatch of the two tails and of the lvt mirror came to the input divided by that small value: 16.5 mV sigma over 12 mismatch seeds at tt, which is about 0.7 dB of swing. We went back to a single tail with long devices (2/8 input pair, 2/8 pfet_01v8_lvt mirror), which gives 1.5 mV sigma and -1.1 mV systematic offset.

### Rectifier mismatch

The first rectifier, with 1/0.5 and 4/0.5 input devices, 8/1 tails and 0p35 load resistors, moved its balance point by 20 mV sigma over the same 12 seeds, about 0.9 dB of swing. A tail current error moves rect directly, so the tails are now 16/8, and the loads are 1p41 units. Widening the input devices helped far more than lengthening them. At 2/0.5 and 8/0.5 the balance moves by 7.9 mV sigma (0.36 dB), for about 30 fF on each VGA output. That is still above the 0.2 dB given to mismatch and offset, and the next step would be wider input devices at the cost of VGA bandwidth.

### Replica level after the rectifier grew

After the input devices were widened, the loop settled at 443 mVppd instead of 400 mVppd at tt (closed-loop PRBS7 bench). The wider devices run at a lower overdrive, so the rectifier compresses earlier and a data transition, where the differential passes through zero, pulls the mean further down (33 mV below the DC level of a 200 mV input, against 14 mV before). We recalibrated the replica ratio from 186 mV to 168 mV at 1.8 V. Tripling the tail current halved the sensitivity to edge rate (0.11 dB instead of 0.22 dB when the 20-80 % edge grows from 60 to 120 ps), but it raised the mismatch to 0.49 dB sigma and dropped the loop crossover at 150 C to 0.46 MHz, so we kept 20 uA tails.

### Rectifier tails in triode at ss_hot

With 16/8 tails (W/L of 2) the closed loop settled 0.6 dB above its tt swing at ss_hot, although the supply ratio alone should put it 0.45 dB below. At ss_hot the input common mode is 1.14 V, the tail node sits near 0.4 V, and a W/L of 2 needs about 0.4 V at 20 uA there, so the tails left saturation and the rectifier's response to a PRBS7 pattern drifted away from its DC replica (15.6 mV below ref, against 4.5 mV above it at tt, in a rectifier-only run). Tails of 32/4 (the same area, W/L of 8) keep the spread between tt, ss_hot and ff_cold within 6.5 mV, about 0.3 dB.

### Cost of the earlier searches

We measured where a held run's time goes with `rusage all` (agc bench, tt, 27 C, schematic, slicer clocks held). Of 68 s, the netlist's subcircuit and parameter expansion took 8 to 12 s and the transient 50 to 60 s, for 4590 time points and 12705 iterations over the 89 ns. In a 30 ns excerpt used only for profiling, taking the four slicers out cut the expansion from 12.3 to 2.0 s and the transient from 16.7 to 8.6 s, while replacing the channel by two resistors changed nothing. Most of the remaining time is the front end and the slicers' devices, which stay in the circuit as the VGA's load. An 80 ps step limit took 22 % off the time points, but we kept 40 ps.

The slicers now run with their clocks held low, as in the lane's pulse run, since they are only a load on the VGA here. The comparison below was made with the VGA of commit 954d8da (before the 0.18 um gain pair) and the search without the root narrowing, on the schematic, each pair from the same headers and netlist. The steering and gain-pair change after it does not touch the slicers' load.

| Figure | tt 27 C, clocked | tt 27 C, held clocks | ss_hot 150 C, clocked | ss_hot 150 C, held clocks | Tenth of the margin |
|---|---|---|---|---|---|
| swing_deviation_db | 0 | 0 | -0.627 | -0.685 | 0.08 (ss_hot) |
| vctrl_settled_mv | 714.6 | 715.3 | 652.3 | 651.6 | 21 (tt, to the range end) |
| swing_mvppd | 451.3 | 454.1 | 419.9 | 419.6 | |
| loop_bandwidth_mhz | 2.112 | 2.111 | 1.2303 | 1.2301 | 0.07 (ss_hot, to 2 MHz) |
| restoring_current_na | 1575 / 103.6 / 118.1 / 1456 | 1576 / 96.6 / 123.2 / 1456 | 1071 / 82.4 / 87.4 / 1331 | 1071 / 82.9 / 87.5 / 1332 | 9.6 (tt, -20 mV) |
| ngspice CPU (s) | 864 | 495 | 1182 | 682 | |

Every figure moves by less than a tenth of its margin. The margin of restoring_current_na is its distance from 1 nA, that of swing_deviation_db its distance from the nearer of +-1.5 dB, and that of vctrl_settled_mv its distance from the nearer end of the loop amplifier's range. The loop crossover is taken from an AC deck whose slicers are unclocked either way, so it moves only with the settled point. At tt it lies outside 0.5 to 2 MHz in both runs.

With the search's root narrowing added after this comparison, a whole agc run cost 641 to 1003 CPU seconds (commit 442c101). A run made 12 to 15 held runs of 55 to 75 s each, one ngspice session each, and about half of them went to the typical reference search that every point repeated, tt at 27 C included.

#### Search from a survey

The next search started from a survey of the front end, one ngspice session of about 15 CPU seconds, which the present search keeps. An operating point with the pattern source at rest gives ref, as before. Two DC sweeps of the forced vctrl from 0.3 V to vdd, with the pattern source held at its high and at its low level (+-0.4 V behind 2 x 50 ohm, through the channel), give the large-signal gain from the pattern source to the slicer input and the loop amplifier's current with a DC input. The current crosses zero at a lower vctrl with a DC input than with data (680 against 744 mV at tt, 27 C), and the first pair of held runs was centred 3.5 dB of surveyed gain above that crossing, an offset taken at tt, 27 C. Over 230 mV around the root at tt the held runs' eye amplitude follows the surveyed gain within 0.55 dB.

Held runs then go in pairs, 20 mV either side of a centre. Each held run was then an ngspice run of its own, two side by side, so a pair took the wall time of one run; one session for the pair (a control-block loop with `alter`) saved about 11 CPU seconds of parsing a run but doubled the wall time of the search, which every gain-loop, blocks and lane run waited on at the time. The zero of the loop current between the two runs of a bracketing pair is interpolated against the surveyed gain in dB, and the swing, rect and ref at the root with the same fraction. A straight secant in vctrl across the 40 mV pair put the root at 745.7 mV at tt, where the old search's narrow pair gave 744.2 mV. The agc run then ran the points of agc_restoring that the search lacked, both ends of the loop amplifier's range and 20 mV either side of the root, all four side by side. A search run within 1 mV of such a point stands for it. A pair on one side of the root places the next one from the secant of rect - ref against the surveyed gain, since the loop current saturates away from the root. Where the runs bracket the root but lie more than 40 mV apart, the next pair is centred where the line through the two runs nearest the root on one side crosses zero, on the side whose nearest run carries the smaller current; the straight line across the whole bracket, used before, lands near the bracket's unsaturated end, and with the CTLE fault at ff_cold (a bracket from 1332 to 1702 mV) the pairs crept towards the root by 30 mV a pair and the bench stopped after three. Without a pair of runs at most 40 mV apart around the root after five pairs, the bench fails. With the fault the blocks run at ff_cold now settles after four pairs (vctrl 1459 mV; `signoff sim` at ff_cold on a patched copy, schematic) and gives jtol_log10_ber -0.89. At tt and 27 C the agc run takes its own search as the reference, because its header differs from the typical one only in how it writes its numbers (`.temp 27.0`).

The table compares the search of commit 442c101 (before) with this one (after), each a `signoff sim` run of the agc bench from this branch's netlist. The ff_cold before column is the table row of commit 442c101, which was not run again on this branch. Its netlist differs only in the offset DAC's unit devices, which are off at code 0, and at tt and ss_hot the before runs repeat that table's figures.

| Figure | tt 27 C, before | tt 27 C, after | ss_hot 150 C, before | ss_hot 150 C, after | ff_cold 150 C, before | ff_cold 150 C, after | Tenth of the margin |
|---|---|---|---|---|---|---|---|
| vctrl_settled_mv | 744.15 | 744.37 | 689.18 | 689.15 | 1049.9 | 1049.78 | 24 (tt, to the range end) |
| swing_mvppd | 448.06 | 449.36 | 418.33 | 418.17 | 445.3 | 445.33 | |
| swing_deviation_db | 0 | 0 | -0.5963 | -0.6247 | -0.05 | -0.0782 | 0.09 (ss_hot) |
| loop_bandwidth_mhz | 2.5348 | 2.5382 | 1.5815 | 1.5820 | 0.52 | 0.5196 | 0.002 (ff_cold, to 0.5 MHz) |
| restoring_current_na | 1740 / 146.2 / 123.6 / 1479 | 1740 / 140.6 / 127.1 / 1479 | 1159 / 108.0 / 98.8 / 1359 | 1159 / 108.0 / 98.8 / 1359 | 1088 / 31 / 30 / 1142 | 1088 / 31.4 / 30.2 / 1142 | 12.3 (tt), 9.8 (ss_hot), 2.9 (ff_cold) |
| gain_margin_low_db / high_db | 17.44 / 9.41 | 17.47 / 9.38 | 14.69 / 8.99 | 14.69 / 9.00 | 6.8 / 3.1 | 6.77 / 3.11 | |
| Held runs (ngspice sessions) | 14 (14) | 4 (1) | 13 (13) | 8 (3) | | 8 (4) | |
| ngspice CPU (s) | 906.8 | 219.1 | 850.1 | 486.8 | 950.5 | 581.4 | |

Every figure moves by less than a tenth of its margin. The largest move against its margin is the restoring current 20 mV below the root at tt (-5.6 nA against 14.5), because the pair's runs sit 19.6 and 20.4 mV from the root there. The reference swing rises by 0.025 dB with the interpolation over 40 mV, and it enters swing_deviation_db at every point but tt at 27 C. At ff_cold the before figures are known only to the table's rounding, which leaves the loop crossover (0.52 against 0.5196 MHz) undecided within 0.002 MHz. The settled vctrl there moves by 0.1 mV. Replica input, range ends and the range-end restoring currents do not change.

The CPU seconds depend on the machine's load, which other runs shared. The same sessions at ss_hot and 150 C took 388 s in an earlier run of this search (a straight secant, otherwise the same held runs): survey 14.8 s, the four-run session 148.6 s, the re-centred pair 92.8 s, the loop AC run 5.6 s, the reference survey 15.7 s and the reference pair 109.0 s. In the run of the table the four-run session took 221.3 s and the pair 116.1 s. A lane-style call of settle_vctrl at tt, 27 C (the lane's prefix, no range ends) took 109.3 CPU seconds: a survey, the loop amplifier's two operating points and one pair.

The seed's offset is not the same at every corner. At ss_hot and 150 C the first pair was centred 12 mV above the root, and at ff_cold and 150 C 55 mV below it (the surveyed offset there is 4.1 dB against 3.0 dB at ss_hot), so those points run one or two more pairs than tt. A seed that follows the CTLE's high-frequency gain as well would take most of that out.

#### Shared searches

For a while the typical reference search and each corner's search were made once, kept under build/shared and read by every agc point, blocks run and lane that needed them (`benchlib.shared_result`, sign-off time notes). In the CI run on commit 1a65f48 the reference search took about 137 CPU seconds a point (survey 12.7 s, the pair 61.1 and 62.6 s, at tt and 150 C). Every bench now makes all that it reads (DR-28), so every point runs its own search and the reference again, and the cuts in the gain-loop bench notes pay for that. Before the sharing the agc run's own search had already run the range ends with its first pair and re-centred a pair on the root, as the present one does.

## Open items

- Loop bandwidth. The S-shaped law puts the crossover between 0.52 MHz (ff_cold, 150 C) and 4.27 MHz (ss_hot, -40 C). The four points above 2 MHz are tt and ss_hot at -40 and 27 C, which settle on the steep lower part of the law. A law whose gate-difference scale tracks kT/q and stays exponential up to the top of the range would take most of the spread out. A larger integrating capacitor alone would move ff_cold at 150 C below 0.5 MHz.
- Gain law. Over the loop amplifier's range the gain departs from its straight-line fit by up to 9 dB (vga_ac, ff_cold), and it is close to dB-linear only between about 0.6 and 1.0 V.
- Gain range. The smallest margin among the nine points is 3.19 dB, at the top of the range at ff_cold and 150 C, and the crossing of ff with 1.71 V at 150 C has 2.9 dB (see the crossed-corner notes). More would take a wider gain pair, which loads the CTLE and costs VGA bandwidth at ss_hot (2.08 GHz at 1.6 V now), or a loop amplifier that reaches higher at 1.71 V and 150 C (1.45 V now).
- Swing spread. ff_cold at -40 C holds the swing 1.22 dB above tt at 27 C, 0.28 dB inside swing_hold.
- Mismatch. Over 12 seeds at tt the rectifier's balance point moved by 8.2 mV sigma (0.41 dB) and the amplifier's offset by 1.5 mV sigma, against 0.2 dB in the swing budget (runs on the earlier VGA).
- Bench CPU time. A point costs 248 to 356 CPU seconds against 350 s in the bench table, and the upper end of that comes from a loaded machine (3.2 to 5.0 ms of matrix load a Newton iteration against about 2.5 ms on a quiet one). Its floor is eight held runs of about 6,700 iterations each, two surveys and three expansions of the netlist for held runs. A first pair that misses the root adds two held runs (gain-loop bench notes).
