# Deserialiser and divider notes

## Design

Every flop is a true single-phase clock (TSPC) flop with nfet_01v8_lvt and pfet_01v8. Each stage inverts, which the output drivers undo. A flop with reset clears both of its dynamic nodes, so a release while its clock is high is not taken as an edge, and its output rises on the first clock edge after release.

The divider toggles one flop on ck0 (clk_div2) and a second on clk_div2 (clk_div4). Both are held low by div_rst, and clk_div4 rises 220 to 365 ps after a ck0 edge.

Each deserialiser shifts its slicer's q through four flops on its own clk. A Johnson counter on the falling edge of clk, reset by div_rst, loads the four bits into a parallel register once every four clocks, half a clock period away from the shift edge. A second register retimes the word onto the falling edge of clk_div4, so q3..q0 change half a clk_div4 period away from its rising edge, where the logic captures. q0 is the earliest bit and q3 the latest.

div_rst must be released while ck0 is high and ck270 is low (a 312 ps window in every ck0 period). The four counters then start in the order ck0, ck90, ck180, ck270, and the four words that the logic captures on one clk_div4 edge come from one run of 16 consecutive samples. A release outside the window rotates the grouping by one clock for one or more phases.

| Cell | Transistors |
|---|---|
| deser | 154 |
| divider | 36 |

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| clk_div4 delay after the ck0 edge (ps) | 277 | 365 | 220 |
| closest change of q3..q0 to a clk_div4 rising edge (ns) | 2.23 | 2.15 | 2.28 |
| q0 sample at ck0 to the clk_div4 rising edge that presents it (ns) | 10.28 | 10.37 | 10.22 |
| supply current, four deserialisers and divider (uA) | 326 | 329 | 332 |

These come from a scratch deck with four deserialisers on ck0, ck90, ck180 and ck270 (ideal sources, 50 ps edges, 20 ohm), the divider on ck0, and each d a random pattern of 64 bits that changes 300 ps after its clock edge, behind 200 ohm (schematic). div_rst is released 450 ps after a ck0 rising edge. Every q carries 20 fF, clk_div4 30 fF. All four deserialisers give 12 of 12 words that match their input bits, with the four q0 samples 312 ps apart in phase order ck0, ck90, ck180, ck270 at every corner. The supply current leaves out the clock pins, which the sources drive.

## Design failures

- **clk_div4 stuck low.** The first generated divider named an internal node of its /4 flop quarter_b, the same name as the clk_div4 buffer's input, so the flop's pull-down stack shorted into the buffer and clk_div4 never toggled. Flop internal nodes now carry their own names (x, y, stack1..stack4).
- **Slow edge on the /2 output.** With minimum devices the /2 flop's output, which also clocks the /4 flop, took about 500 ps to rise, because its stage-two pull-down was a stack of three 0.42 um devices. Both divider flops are now twice as wide.
- **Reset release taken as a clock edge.** The first reset forced only the precharged node y high and cut its pull-down. Released while the flop's clock was high, the pull-down came back with x already high, y fell, and the output rose at the release. In the four-phase run this started the ck180 and ck270 counters one clock early, and the words grouped as ck180, ck270, ck0, ck90 (tt). Reset now also pulls x low through a series PMOS cut, so the flop waits for the next rising edge. The same run then gave the words in phase order at every corner.
