# Deserialiser and divider notes

## Design

Every flop is a true single-phase clock (TSPC) flop with nfet_01v8_lvt and pfet_01v8. Each stage inverts, which the output drivers undo. A flop with reset clears both of its dynamic nodes, so a release while its clock is high is not taken as an edge, and its output rises on the first clock edge after release.

The divider toggles one flop on ck0 (clk_div2) and a second on clk_div2 (clk_div4).

Each deserialiser shifts its slicer's q through four flops on its own clk. A Johnson counter on the falling edge of clk loads the four bits into a parallel register once every four clocks, half a clock period away from the shift edge. A second register retimes the word onto the falling edge of clk_div4, so q3..q0 change half a clk_div4 period away from its rising edge, where the logic captures. q0 is the earliest bit and q3 the latest.

The four counters must start in the order ck0, ck90, ck180, ck270, within one clock period. The four words that the logic captures on one clk_div4 edge then come from one run of 16 consecutive samples. A counter that starts a period early or late rotates its own slicer's bits by one sample against the others.

## Reset release

div_rst comes from power-on reset and can fall at any instant. The divider synchronises it and releases each deserialiser on its own phase:

- Two flops on ck0 are cleared by div_rst and pass a one through on the ck0 edges after it falls. The second drives run0. A release close to a ck0 edge therefore has a whole period to settle in the first flop.
- run0 releases the divide flops and, through a two-inverter driver, rst0 to the ck0 deserialiser.
- A flop on ck90 takes run0 a quarter period later and drives rst90, a flop on ck180 takes that and drives rst180, and a flop on ck270 drives rst270. Each hand-off is taken ahead of its route driver, to keep the route off the quarter-period path.

Every release therefore falls a fixed delay after its own clock's rising edge, while that clock is high, and its counter starts on the falling edge half a period later. The divide flops are released at the same ck0 edge as rst0, so clk_div4 keeps one relation to the four counters whatever instant div_rst falls (at ff, 1.89 V and 150 C only since the divide-by-two flop's pull-up stack was reordered, below). Every flop of the chain is cleared by div_rst itself, and assertion does not wait for a clock.

A single release shared by the four deserialisers would have to fall while ck0 is high and ck270 is low, 312 to 625 ps after a ck0 rising edge. rst0 falls about 230 ps after ck0 at tt. Shared by all four, that release would start the ck270 counter first, which is why each counter has its own.

| Port | Direction | Function |
|---|---|---|
| ck0, ck90, ck180, ck270 | in | the four slicer clocks |
| div_rst | in | power-on reset, asynchronous, high clears |
| clk_div2, clk_div4 | out | ck0 / 2 and / 4 |
| rst0, rst90, rst180, rst270 | out | reset of the deserialiser on that phase, high clears |

Both cells are at their minimum for this function and timing, so they were left as they are when the interpolator's decode was redrawn. Every part below is one that the function or a timing fix needs, each flop is a 9-transistor TSPC stage (13 with the reset that clears both dynamic nodes), and every inverter either restores a polarity or drives a route.

| Part | Transistors | Why it is there |
|---|---|---|
| deser: local clocks | 6 | clk and clk_div4 inverted for the falling-edge stages, div_rst inverted for the reset pull-ups |
| deser: shift register | 36 | four samples on the slicer's own edge |
| deser: load counter | 28 | a divide by four needs two flops, and a Johnson loop of two inverting stages needs one inverter |
| deser: parallel register | 36 | load on its own phase (DR-13) |
| deser: retiming register | 36 | the second step onto clk_div4 (DR-13) |
| deser: output drivers | 12 | 200 um routes; q0 and q2 take two stages to undo the TSPC inversion |
| deser, each of four | 154 | |
| divider: reset synchroniser | 26 | two flops on ck0 (the first without its input pair) and the inverters between them |
| divider: hand-off stages | 39 | one flop on each of ck90, ck180 and ck270 (DR-24) |
| divider: release drivers | 26 | the hand-off taken ahead of each route driver (DR-34), and the divide flops' reset |
| divider: divide by two and four | 26 | |
| divider: output buffers | 8 | clk_div2 and clk_div4 with 300 um of route |
| divider | 127 | |

Two cuts were weighed and not made. A latch in place of each retiming flop would save 5 transistors a bit, but the four deserialisers load from about three quarters of a period before a clk_div4 rising edge to just after it, so a latch transparent on either phase of clk_div4 would pass one of those loads to the logic within its 1.5 ns of setup or hold around that edge. Driving rst270 straight from its flop, without the hand-off stage that no later phase takes, would save 4 transistors but move that release earlier than the other three, and the divider's hand-off timing was set by the 2 Gb/s fix (DR-34). A cut of under 1 % of the clock path's devices did not justify new word-order records.

## Word-order run

`benches/div_rst.sp` runs the divider and the four deserialisers on four bench clocks (800 MHz, 60 ps edges, through 50 ohm, with 15 fF of route and 8 fF for the slicer's clock pin on each phase). Each deserialiser's input is a bench source behind 200 ohm, for the slicer's latch, that starts to change 307 ps after its own clock edge and crosses mid-rail at 337 ps. The deck carries the routes of rx_clock and 2 fF for each logic input.

Each phase repeats the pattern 0 0 0 1 1 1 0 1, one bit a period, whose eight 4-bit windows all differ. ck90, ck180 and ck270 carry it 2, 4 and 6 periods ahead of ck0. In a word in time order, the window of each slicer's four bits is then the d0 window advanced by 2, 4 and 6. div_rst falls at eight instants, 31 to 1125 ps after a ck0 rising edge in steps of 156 ps, with 15 ns between a release and the next assertion. The words at the second and third clk_div4 rising edges after each release are read at vdd/2. A word counts as out of order if a bit lies between 20 and 80% of vdd, if a slicer's window is not one of the eight, if the windows are not advanced by 2, 4 and 6, or if the second word does not follow the first by four periods. The first edge is not read, because it can still present a word from before the release.

At 6 to 8 CPU minutes a corner the run is a make target (`make div-rst-run`), not a sign-off row. Its records, with the command and commit of each, are in `runs/div_rst/`.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| words out of order (words read) | 0 (16) | 0 (16) | 0 (16) |
| latest release after its own clock's rising edge (ps) | 234 | 327 | 180 |
| least time from a hand-off to the next phase's edge (ps) | 185 | 130 | 215 |
| ngspice analysis time (CPU s) | 493 | 472 | 505 |

These come from `make div-rst-run` on the schematic netlists, with the divider's reordered pull-up stack (records in `runs/div_rst/`, commit 92caf0f, made while nothing else ran but the other records). The first records, on the divider before the reorder (ss_hot at commit 8a0a520, tt and ff_cold at 59c2f8b), gave the same release and hand-off times within 0.3 ps and analysis times of 371, 496 and 345 s. `make crossed-div-rst` gave 0 of 16 out of order at ss, 1.71 V and -40 C (latest release 302 ps, least hand-off time 145 ps), ff, 1.71 V and 150 C (223 ps, 191 ps) and ff, 1.89 V and 150 C (201 ps, 204 ps), the last of which gave 16 of 16 before the reorder. The latest release leaves at least 298 ps before its counter's falling edge, and every hand-off at least 130 ps of its quarter period. At the first instant, 31 ps after a ck0 edge, the first synchroniser flop took that same edge at tt and the next one at ss_hot and ff_cold, and the words were in order either way.

To see that the check catches the fault, we ran a scratch copy of the deck (not committed) on the previous divider, with div_rst driving the divider and all four deserialisers directly, at tt. It gave 12 of 16 words out of order. Only the releases 511 and 667 ps after a ck0 edge gave words in order, and at the other six one or two slicers' windows were a period off.

## Lane release

The lane now releases div_rst at 12 ns, a fixed time whatever phase the trained code gives ck0, as a power-on reset would. We ran it once at ss_hot on the schematic netlists (`signoff sim signoff/hibex.toml lane --corner ss_hot`, commit 8a0a520). At the trained PI code 44, div_rst fell 307 ps after a ck0 rising edge at the d0 slicer pin, just before the 312 ps at which the window of a shared release would open. The lane compared 128 bits with 0 bit errors and 0 edge errors, and the eye height was 324.8 mV at the code and 335.3 and 311.7 mV one step either side. The whole lane took 1317 CPU s, 642 s of it in the transistor run.

## Scratch figures before the synchroniser

The figures below come from a scratch deck with four deserialisers on ck0, ck90, ck180 and ck270 (ideal sources, 50 ps edges, 20 ohm), the divider on ck0, and each d a random pattern of 64 bits that changes 300 ps after its clock edge, behind 200 ohm (schematic). div_rst was released 450 ps after a ck0 rising edge. Every q carried 20 fF, clk_div4 30 fF. They predate the synchroniser and the hand-off chain and were not run again. The supply current leaves out the clock pins, which the sources drive.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| clk_div4 delay after the ck0 edge (ps) | 277 | 365 | 220 |
| closest change of q3..q0 to a clk_div4 rising edge (ns) | 2.23 | 2.15 | 2.28 |
| q0 sample at ck0 to the clk_div4 rising edge that presents it (ns) | 10.28 | 10.37 | 10.22 |
| supply current, four deserialisers and divider (uA) | 326 | 329 | 332 |

## Design failures

- **Release taken as a clock edge at ff and 150 C.** At the crossing of ff, 1.89 V and 150 C (`make crossed-div-rst`) every word of the first check was marked out of order. The divide-by-two flop's pull-up stack ran vdd, the output's device, ck0's device and then the reset device at x. divider_reset always falls just after a ck0 rising edge, while ck0 is high. The node between ck0's device and the reset device had charged to about 2.05 V while ck0 was low, and when the reset device turned on it shared that charge with x, which was floating low. Both settled near 0.63 V, enough to turn on the lvt device of stage two at ff and 150 C, so the output rose 0.46 ns later with ck0 still high. The divide-by-four flop took that as an edge and gave a 0.54 ns runt on clk_div4, and the divider then ran one ck0 period late, so the words at the checked edges were read before some deserialisers had loaded (first release, 2.83 ns, scratch waveforms of the deck). At 1.71 V the same charge lifted x to 0.59 V for a whole ck0-low phase without a flip. The stack now runs vdd, the reset device, the output's device and ck0's device at x, so with ck0 high at the release ck0's device keeps the stack's charge off x. With the reordered stack the deck gave 0 of 16 words out of order at ff, 1.89 V and 150 C and at ff, 1.71 V and 150 C (scratch runs), and at tt, ss_hot, ff_cold and ss at -40 C (`signoff sim` in a scratch copy), with release and hand-off times within 0.3 ps of the records. The first synchroniser flop has the same stack, and at the first release its output also rises during the ck0-high phase of the release, which the second synchroniser flop absorbs. It has not been changed.
- **clk_div4 stuck low.** The first generated divider named an internal node of its /4 flop quarter_b, the same name as the clk_div4 buffer's input, so the flop's pull-down stack shorted into the buffer and clk_div4 never toggled. Flop internal nodes now carry their own names (x, y, stack1..stack4).
- **Slow edge on the /2 output.** With minimum devices the /2 flop's output, which also clocks the /4 flop, took about 500 ps to rise, because its stage-two pull-down was a stack of three 0.42 um devices. Both divider flops are now twice as wide.
- **Reset release taken as a clock edge.** The first reset forced only the precharged node y high and cut its pull-down. Released while the flop's clock was high, the pull-down came back with x already high, y fell, and the output rose at the release. In the four-phase run this started the ck180 and ck270 counters one clock early, and the words grouped as ck180, ck270, ck0, ck90 (tt). Reset now also pulls x low through a series PMOS cut, so the flop waits for the next rising edge. The same run then gave the words in phase order at every corner.
- **Word order set by the bench.** With one div_rst for the divider and all four deserialisers, the order held only for a release 312 to 625 ps after a ck0 rising edge, so the lane timed it from the trained code's ck0 phase. A power-on reset has no such relation to the clock. The divider now synchronises the release on ck0 and hands it through ck90, ck180 and ck270 (above).
- **Word-order deck too dear for a sign-off row.** The first deck ran 240 ns with a 20 ps step limit and cost 895 CPU s at tt, 527 s of it in device evaluation and 204 s in factoring. With KLU, no step limit and 16.4 ns a release, the deck runs 132.5 ns, factors in about 40 s and costs 345 to 496 s over the three corners, most of it still in device evaluation of the 743 transistors. That is too long for a sign-off row, so the run is a make target.
- **Comparison read as a redirection.** In the deck's control block, `let code = 2 * code + (level > half)` failed with "RHS invalid" for every bit, because ngspice reads `>` in a `let` as output redirection. The comparisons use `gt` and `lt`.
