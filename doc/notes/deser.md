# Deserialiser and divider notes

## Design

Every flop is a true single-phase clock (TSPC) flop with nfet_01v8_lvt and pfet_01v8. Each stage inverts, which the output drivers undo. A flop with reset clears both of its dynamic nodes, so a release while its clock is high is not taken as an edge, and its output rises on the first clock edge after release. The divider's first three synchroniser flops also carry keepers, so that they hold their reset state while the clocks stand (reset release, below).

The divider toggles one flop on ck0 (clk_div2) and a second on clk_div2 (clk_div4).

Each deserialiser shifts its slicer's q through four flops on its own clk. A Johnson counter on the falling edge of clk loads the four bits into a parallel register once every four clocks, half a clock period away from the shift edge. A second register retimes the word onto the falling edge of clk_div4, so q3..q0 change half a clk_div4 period away from its rising edge, where the logic captures. q0 is the earliest bit and q3 the latest.

The four counters must start in the order ck0, ck90, ck180, ck270, within one clock period. The four words that the logic captures on one clk_div4 edge then come from one run of 16 consecutive samples. A counter that starts a period early or late rotates its own slicer's bits by one sample against the others.

## Reset release

div_rst comes from power-on reset and can fall at any instant, before the clocks run as well as after. The divider synchronises it and releases each deserialiser on its own phase:

- Four flops on ck0 pass a one through on the ck0 edges after div_rst falls. The last drives run0, on the fourth edge. A release close to a ck0 edge has a whole period to settle in the first flop. div_rst clears the first three (sync1 to sync3); sync2_b clears the fourth and the three hand-off stages.
- run0 releases the divide flops and, through a two-inverter driver, rst0 to the ck0 deserialiser.
- A flop on ck90 takes run0 a quarter period later and drives rst90. A flop on ck180 takes run0 half a period later and drives rst180, and a flop on ck270 takes that a quarter period later and drives rst270. Each hand-off is taken ahead of its route driver, to keep the route off the hand-off path.

Every release therefore falls a fixed delay after its own clock's rising edge, while that clock is high, and its counter starts on the falling edge half a period later. The divide flops are released at the same ck0 edge as rst0, so clk_div4 keeps one relation to the four counters whatever instant div_rst falls (at ff, 1.89 V and 150 C only since the divide-by-two flop's pull-up stack was reordered, below). div_rst clears sync1 to sync3 itself and the rest of the chain through sync2_b, two gate delays later, so assertion does not wait for a clock.

The clocks may start long after div_rst falls, as when they are enabled after power-on reset ends. While a clock stands, a TSPC flop keeps its state only as charge: its output floats while the clock is low, and y while it is high, and at 150 C leakage moves either within a microsecond. So that nothing is released before the clocks run:

- sync1 to sync3 carry keepers. A minimum nfet switched by the flop's complement holds q low, and a minimum pfet switched by q holds y high, each fed by a saturated mirror device 0.5 um long. Two bias legs (a 4 um pfet and an 8 um nfet into diode-connected mirror devices) set 2.0 to 4.0 uA for the nfet keepers and 3.0 to 8.0 uA for the pfet keepers at the five points of the scratch decks (operating point of the divider), 30 times and more the leakage of one off device at ff and 150 C and an eighth or less of the stacks that a clock edge sets them against. sync1, whose input pair is left out, lets x float while ck0 stands high after the release, and a third keeper holds x low. Each keeper turns off once its flop takes a one.
- sync4 and the three hand-off stages carry none. Their reset devices take sync2_b in place of div_rst, so they stay statically cleared until the second ck0 edge, with their inputs high until run0 rises. The divide flops and the deserialisers' counters, cleared by run0 to run270 through static drivers, wait with them.

Keepers on the quarter-period flops would load the hand-off (design failures, below); at the second edge the clocks are running and every flop is refreshed each period. The keepers and the static clear keep the release and hand-off times of the divider without them: in scratch decks of the divider and deserialisers on ideal clocks (at tt, ss_hot, ff_cold, ss at -40 C and ff at 1.71 V and 150 C) every run and rst edge lay within 1 ps of the previous divider's, except run90 and rst90 at ss_hot and at ss and -40 C, 4 to 6 ps earlier.

The two extra synchroniser flops and the ck180 stage's source are for a clock that starts from a held level. The clock driver's coupled inputs then hold the held level and re-centre over about 30 ns at ss_hot (clock path notes). Meanwhile ck0 and ck90, from one preamp pair, run with short high phases and ck180 and ck270 with long ones, or the other way round after a held high. The gaps inside each pair stay near a quarter period, but ck180 follows ck90 by -32 ps at the first edge after a held low at ss_hot, 138 ps at the fourth and 312 ps settled. The ck180 stage therefore takes the release from run0, where the plan hands it on from the ck90 stage, with about 270 ps to spare at the fourth edge beyond the 180 ps that run0's hand-off takes at ss_hot, and the hold to the fourth edge lets the short high phases grow from about 300 ps to 470 ps at ss_hot before rst0 and rst90 land in them, up to 330 ps after their own edge.

A single release shared by the four deserialisers would have to fall while ck0 is high and ck270 is low, 312 to 625 ps after a ck0 rising edge. rst0 falls about 230 ps after ck0 at tt. Shared by all four, that release would start the ck270 counter first, which is why each counter has its own.

| Port | Direction | Function |
|---|---|---|
| ck0, ck90, ck180, ck270 | in | the four slicer clocks |
| div_rst | in | power-on reset, asynchronous, high clears |
| clk_div2, clk_div4 | out | ck0 / 2 and / 4 |
| rst0, rst90, rst180, rst270 | out | reset of the deserialiser on that phase, high clears |

Both cells are at their minimum for this function and timing, so they were left as they are when the interpolator's decode was redrawn. Every part below is one that the function or a timing fix needs, each flop is a 9-transistor TSPC stage (13 with the reset that clears both dynamic nodes, and 4 or 6 more with keepers), and every inverter either restores a polarity or drives a route.

| Part | Transistors | Why it is there |
|---|---|---|
| deser: local clocks | 6 | clk and clk_div4 inverted for the falling-edge stages, div_rst inverted for the reset pull-ups |
| deser: shift register | 36 | four samples on the slicer's own edge |
| deser: load counter | 28 | a divide by four needs two flops, and a Johnson loop of two inverting stages needs one inverter |
| deser: parallel register | 36 | load on its own phase (DR-13) |
| deser: retiming register | 36 | the second step onto clk_div4 (DR-13) |
| deser: output drivers | 12 | 200 um routes; q0 and q2 take two stages to undo the TSPC inversion |
| deser, each of four | 154 | |
| divider: reset synchroniser | 56 | four flops on ck0 (the first without its input pair) and the inverters between them, two for the synchronisation and two to hold the hand-off while the clock driver re-centres after a held clock |
| divider: keepers | 18 | a switch and a mirror device on q and on y of sync1 to sync3 and on x of sync1, and the two bias legs of the mirrors, to hold the reset state while the clocks stand |
| divider: hand-off stages | 39 | one flop on each of ck90, ck180 and ck270 (DR-24) |
| divider: release drivers | 26 | the hand-off taken ahead of each route driver, and the divide flops' reset |
| divider: divide by two and four | 26 | |
| divider: output buffers | 8 | clk_div2 and clk_div4 with 300 um of route |
| divider | 175 | |

Two cuts were weighed and not made. A latch in place of each retiming flop would save 5 transistors a bit, but the four deserialisers load from about three quarters of a period before a clk_div4 rising edge to just after it, so a latch transparent on either phase of clk_div4 would pass one of those loads to the logic within its 1.5 ns of setup or hold around that edge. Driving rst90 and rst270 straight from their flops, without the hand-off inverters that no later stage takes, would save 4 transistors each but move those releases earlier than the other two, which would change every release margin in the word-order and clock-start records for under 1 % of the clock path's devices.

## Word-order run

`benches/div_rst.sp` runs the divider and the four deserialisers on four bench clocks (800 MHz, 60 ps edges, through 50 ohm, with 15 fF of route and 8 fF for the slicer's clock pin on each phase). Each deserialiser's input is a bench source behind 200 ohm, for the slicer's latch, that starts to change 307 ps after its own clock edge and crosses mid-rail at 337 ps. The deck carries the routes of rx_clock and 2 fF for each logic input.

Each phase repeats the pattern 0 0 0 1 1 1 0 1, one bit a period, whose eight 4-bit windows all differ. ck90, ck180 and ck270 carry it 2, 4 and 6 periods ahead of ck0. In a word in time order, the window of each slicer's four bits is then the d0 window advanced by 2, 4 and 6. div_rst falls at eight instants, 31 to 1125 ps after a ck0 rising edge in steps of 156 ps, with 17.5 ns between a release and the next assertion. The words at the second and third clk_div4 rising edges after each release are read at vdd/2. A word counts as out of order if a bit lies between 20 and 80% of vdd, if a slicer's window is not one of the eight, if the windows are not advanced by 2, 4 and 6, or if the second word does not follow the first by four periods. The first edge is not read, because it can still present a word from before the release.

At about 9 to 10 CPU minutes a corner the run is a make target (`make div-rst-run`), not a sign-off row. Its records, with the command and commit of each, are in `runs/div_rst/`.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| words out of order (words read) | 0 (16) | 0 (16) | 0 (16) |
| latest release after its own clock's rising edge (ps) | 245 | 344 | 189 |
| least time from a hand-off to the edge that takes it, within its quarter or half period (ps) | 177 | 119 | 209 |
| ngspice analysis time (CPU s) | 252 | 266 | 272 |

These come from `make div-rst-run` on the schematic netlists of the present divider (records in `runs/div_rst/`, commit aeacb80, made beside the clock-start, clock-hold and 2 Gb/s records), and are those of the divider before its keepers to within 0.1 ps (commit f1c1467). The least hand-off time is the ck90 stage's, whose quarter period from run0 also feeds the ck180 stage, 8 to 11 ps less than on the divider with the chained hand-off (185, 130 and 215 ps, commit 92caf0f). `make crossed-div-rst` gave 0 of 16 out of order at ss, 1.71 V and -40 C (latest release 315 ps, least hand-off time 137 ps), ff, 1.71 V and 150 C (234 ps, 183 ps) and ff, 1.89 V and 150 C (211 ps, 196 ps), 369 to 384 s of analysis each. The latest release leaves at least 281 ps before its counter's falling edge, and every quarter-period hand-off at least 119 ps. The deck's bench clocks are in quadrature from their first edge, so it covers the release instant within a period and not the start of the clocks, which the clock-start run covers.

To see that the check catches the fault, we ran a scratch copy of the deck (not committed) on the previous divider, with div_rst driving the divider and all four deserialisers directly, at tt. It gave 12 of 16 words out of order. Only the releases 511 and 667 ps after a ck0 edge gave words in order, and at the other six one or two slicers' windows were a period off.

## Clock-start run

The word-order deck drives the divider from ideal clocks in quadrature. The clock-start run (`benches/clock_start.py`, `make clock-start`) starts the slice's own clock path instead: the bias cell and rx_clock with every load (slicers, divider, deserialisers and the logic's inputs), PI code 31, and I and Q held at a full differential low or high until 1.25 ns, Q a quarter period after I. div_rst falls at 0.5, 4, 8, 12, 16, 20, 25 and 40 ns, from before the clocks start to after the clock driver has re-centred, in a run of its own for each instant and held level, 16 runs a corner. Each run ends at least two words after the counters can have started, and `hibex-measure phase` reads each deserialiser's load edge (count1 rising) after the clk_div4 rising edge over those two words. A deserialiser counts as out of order if its load lies more than half a clock period from the same deserialiser's load after the 40 ns release from the same held level, or if the four loads do not follow one another in clock order, each within half a period of the one before and all within one period.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| deserialisers out of order (releases) | 0 (16) | 0 (16) | 0 (16) |
| d0, e0, d1, e1 loads after clk_div4 rises, 40 ns release from a held low (periods) | 3.44, 3.69, 3.94, 0.19 | 3.42, 3.66, 3.91, 0.16 | 3.46, 3.70, 3.95, 0.20 |
| largest spread of a load over the two words read (ps) | 8.3 | 25.7 | 4.5 |
| CPU of the 16 runs (s) | 3160 | 2851 | 3243 |

These come from `make clock-start` on commit acf5bc8 (`runs/clock_start/`), four ngspice runs at a time for one corner after another beside the clock-hold records and other work, up to ten ngspice runs on the machine, which is why the CPU is nearly twice that of the records before. On commit aeacb80, before the slicers' drain resets were widened, the same run gave the same count and loads to 0.01 period, with spreads of 7.4, 25.6 and 2.8 ps, and on the divider before its keepers (commit 3cc27ae) the same again. The `clock_start` bench of the sign-off reads the record of its corner and checks its command, exit status and netlist digest against its own netlist, for the rows `deser_start_order` (at most 0) and `deser_start_releases` (at least 16). At 1700 to 3400 CPU s a corner in the records so far, the runs are too long for CI. On the divider before its mend (commit 03a4d3c) the same run at ss_hot gave 13 deserialisers out of order (design failures, below). A scratch run of the 0.5, 4, 8 and 40 ns releases from both held levels at ss, 1.71 V and -40 C (resistors and capacitors high, as at ss_hot) gave 0 out of order, with the short high phases at 475 ps by the fourth ck0 edge against 469 ps at ss_hot.

## Clocks standing after the release

The clock-hold run (`benches/clock_start.py`, mode `clock_hold_run`, `make clock-hold`) takes the clock-start run's clock path, loads, PI code and held levels, releases div_rst at 0.5 ns while I and Q stand at a full differential low or high, and starts them 0.2 or 3 us later: four runs a point, each read as the clock-start runs are and judged against a reference run from the same held level with div_rst released 40 ns after the clocks start, 1.25 ns from the operating point. While I and Q stand, the clock driver's coupled inputs re-centre, and the slicer clocks stand at a rail: all four high at ss_hot from either level, and at ff, 1.89 V and 150 C all four high after a held low and ck0 and ck90 high with ck180 and ck270 low after a held high (read at the end of each stand on the divider before its mend).

Nothing switches while the clocks stand, so each case is two ngspice runs. The first, the stand, runs from the operating point with steps of up to 0.5 ns and keeps its last points; the node voltages at its end (`.ic` of every circuit node, the models' internal body nodes left to the solver) start the second, in which the clocks start at 1.25 ns with div_rst low and which takes the clock-start runs' 20 ps step limit. The split was checked against one run: the case held low for 0.2 us at ss_hot, run in one piece with the clocks starting at 201.25 ns (11571 time points, 397 s elapsed), put the four loads within 0.1 ps of the two-part run's (scratch run on commit aeacb80).

| Point | Deserialisers out of order (runs) | d0, e0, d1, e1 loads after clk_div4 rises, 3 us held low (periods) | Largest spread of a load over two words (ps) | CPU of the record (s) |
|---|---|---|---|---|
| tt | 0 (4) | 3.43, 3.68, 3.93, 0.19 | 4.3 | 1653 |
| ss_hot | 0 (4) | 3.39, 3.63, 3.90, 0.16 | 14.6 | 1577 |
| ff_cold | 0 (4) | 3.46, 3.70, 3.95, 0.20 | 4.1 | 1940 |
| ss, 1.71 V, -40 C (res and cap high) | 0 (4) | 3.42, 3.66, 3.93, 0.19 | 22.7 | 1766 |
| ff, 1.71 V, 150 C (res and cap low) | 0 (4) | 3.43, 3.68, 3.93, 0.18 | 3.0 | 1659 |
| ff, 1.89 V, 150 C (res and cap low) | 0 (4) | 3.44, 3.68, 3.94, 0.19 | 4.7 | 1765 |

These come from `make clock-hold` on commit acf5bc8 (`runs/clock_hold/`), four ngspice runs at a time at the locked corners and two at the crossings, beside the clock-start records and other work. On commit aeacb80, before the slicers' drain resets were widened, they gave the same counts and loads, spreads of 4.3, 14.7, 2.5, 22.1, 3.1 and 3.9 ps and 769 to 1117 CPU s a point. The `clock_hold` bench of the sign-off reads the record of its corner as the `clock_start` bench does, for the rows `deser_hold_order` (at most 0) and `deser_hold_runs` (at least 4); the crossings' records end with exit status 1 if any deserialiser is out of order. On the divider before its mend (commit 5f9ff9b) the run put 8 deserialisers out of order at ss_hot and 16 at ff, 1.89 V and 150 C (design failures, below).

## Lane release

The lane releases div_rst at 6 ns, a fixed time whatever phase the trained code gives ck0, as a power-on reset would. Its bench clock starts at its mean, so the hold to the fourth ck0 edge costs it nothing: the words are in order 15 ns after the release, and the lane compares them from 8 ns after its hold release or from then, whichever is later.

## Scratch figures before the synchroniser

The figures below come from a scratch deck with four deserialisers on ck0, ck90, ck180 and ck270 (ideal sources, 50 ps edges, 20 ohm), the divider on ck0, and each d a random pattern of 64 bits that changes 300 ps after its clock edge, behind 200 ohm (schematic). div_rst was released 450 ps after a ck0 rising edge. Every q carried 20 fF, clk_div4 30 fF. They predate the synchroniser and the hand-off chain and were not run again. The supply current leaves out the clock pins, which the sources drive.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| clk_div4 delay after the ck0 edge (ps) | 277 | 365 | 220 |
| closest change of q3..q0 to a clk_div4 rising edge (ns) | 2.23 | 2.15 | 2.28 |
| q0 sample at ck0 to the clk_div4 rising edge that presents it (ns) | 10.28 | 10.37 | 10.22 |
| supply current, four deserialisers and divider (uA) | 326 | 329 | 332 |

## Design failures

- **Release let through while the clocks stand at 150 C.** With div_rst released at 0.5 ns and I and Q held at a full differential low or high until 0.2 or 3 us, the clock-hold run (`make clock-hold`, below) put 8 deserialisers out of order over its four runs at ss_hot and 16 of 16 at ff, 1.89 V and 150 C, with resistors and capacitors low (records of commit 5f9ff9b, in the history of `runs/clock_hold/`). Every flop of the synchroniser and the hand-off was TSPC and held its reset state only as charge while its clock stood: the output floats while the clock is low and y while it is high, and at 150 C leakage took run0 to run270 high within about a microsecond at ss_hot and within tens of nanoseconds at ff, with no clock edge. The divide flops and the counters were then released and left in whatever state leakage gave them. No bench had held the clocks for more than 0.75 ns after a release. A first mend put a keeper on q and y of all seven flops, each a minimum switch in series with a 4 or 8 um long limiter (commit 30d0f98). Those limiters, in triode, hung their channel charge on the output and y through the switch, so run0 rose 91 ps later at ss_hot in a scratch deck of the divider on ideal clocks, and the word-order deck put 16 of 16 words out of order there, with the least hand-off time at 14.6 ps (record of commit 30d0f98, in the history of `runs/div_rst/ss_hot.txt`). The keepers are now on sync1 to sync3 alone, whose timing is a whole period, each fed by a saturated mirror device that puts no channel charge on the node, and sync2_b clears sync4 and the three hand-off stages statically until the second ck0 edge (reset release, above).
- **Words out of order after a held clock start.** A whole-slice run at ss_hot (CTLE extracted, PI code 31, I and Q held at a static differential low until 1.25 ns, div_rst released at 4 ns) gave 33 errors in 136 deserialised bits and 28 edge bits against held data, with a 310 mV eye and no error at the slicers. The clock driver's coupled inputs had charged to the held level, so ck0 first rose at 9.1 ns and ck180 followed ck90 by -35 to 250 ps over the first ten cycles. The ck180 hand-off stage, which took the release from the ck90 stage, took it a period late, the ck270 stage followed, and the d1 and e1 counters stayed a period late for as long as div_rst stayed low. The benches had not shown it because the bench clock starts from zero differential with a first high phase of a quarter period, and the word-order deck from four ideal sources in quadrature. The clock-start bench (`make clock-start`, below) showed it on the old divider at ss_hot: 13 of 64 deserialisers out of order over the 16 releases, d1 and e1 at every release from a held low from 0.5 to 20 ns and e1 alone at 25 ns, none from a held high (record of commit 03a4d3c, in the history of `runs/clock_start/ss_hot.txt`). The ck180 stage now takes the release from run0 with half a period to spare, and the synchroniser holds run0 to the fourth ck0 edge so that the short high phases of ck0 and ck90 have grown past the release delay (reset release, above).
- **Release taken as a clock edge at ff and 150 C.** At the crossing of ff, 1.89 V and 150 C (`make crossed-div-rst`) every word of the first check was marked out of order. The divide-by-two flop's pull-up stack ran vdd, the output's device, ck0's device and then the reset device at x. divider_reset always falls just after a ck0 rising edge, while ck0 is high. The node between ck0's device and the reset device had charged to about 2.05 V while ck0 was low, and when the reset device turned on it shared that charge with x, which was floating low. Both settled near 0.63 V, enough to turn on the lvt device of stage two at ff and 150 C, so the output rose 0.46 ns later with ck0 still high. The divide-by-four flop took that as an edge and gave a 0.54 ns runt on clk_div4, and the divider then ran one ck0 period late, so the words at the checked edges were read before some deserialisers had loaded (first release, 2.83 ns, scratch waveforms of the deck). At 1.71 V the same charge lifted x to 0.59 V for a whole ck0-low phase without a flip. The stack now runs vdd, the reset device, the output's device and ck0's device at x, so with ck0 high at the release ck0's device keeps the stack's charge off x. With the reordered stack the deck gave 0 of 16 words out of order at ff, 1.89 V and 150 C and at ff, 1.71 V and 150 C (scratch runs), and at tt, ss_hot, ff_cold and ss at -40 C (`signoff sim` in a scratch copy), with release and hand-off times within 0.3 ps of the records. The first synchroniser flop has the same stack, and at the first release its output also rises during the ck0-high phase of the release, which the second synchroniser flop absorbs. It has not been changed.
- **clk_div4 stuck low.** The first generated divider named an internal node of its /4 flop quarter_b, the same name as the clk_div4 buffer's input, so the flop's pull-down stack shorted into the buffer and clk_div4 never toggled. Flop internal nodes now carry their own names (x, y, stack1..stack4).
- **Slow edge on the /2 output.** With minimum devices the /2 flop's output, which also clocks the /4 flop, took about 500 ps to rise, because its stage-two pull-down was a stack of three 0.42 um devices. Both divider flops are now twice as wide.
- **Reset release taken as a clock edge.** The first reset forced only the precharged node y high and cut its pull-down. Released while the flop's clock was high, the pull-down came back with x already high, y fell, and the output rose at the release. In the four-phase run this started the ck180 and ck270 counters one clock early, and the words grouped as ck180, ck270, ck0, ck90 (tt). Reset now also pulls x low through a series PMOS cut, so the flop waits for the next rising edge. The same run then gave the words in phase order at every corner.
- **Word order set by the bench.** With one div_rst for the divider and all four deserialisers, the order held only for a release 312 to 625 ps after a ck0 rising edge, so the lane timed it from the trained code's ck0 phase. A power-on reset has no such relation to the clock. The divider now synchronises the release on ck0 and hands it to each deserialiser on its own phase (above).
- **Word-order deck too dear for a sign-off row.** The first deck ran 240 ns with a 20 ps step limit and cost 895 CPU s at tt, 527 s of it in device evaluation and 204 s in factoring. With KLU, no step limit and 16.4 ns a release, the deck ran 132.5 ns, factored in about 40 s and cost 345 to 496 s over the three corners, most of it still in device evaluation of the 743 transistors. That is too long for a sign-off row, so the run is a make target. With the two extra synchroniser flops each release takes 18.9 ns, and the deck runs 152.5 ns for 530 to 586 s.
- **Comparison read as a redirection.** In the deck's control block, `let code = 2 * code + (level > half)` failed with "RHS invalid" for every bit, because ngspice reads `>` in a `let` as output redirection. The comparisons use `gt` and `lt`.
