# Clock path design notes

The clock path is three cells. clock_rx terminates the bench's I and Q clocks and slows their edges in a resistor-loaded pair with a MIM load. phase_interp sums sixteen unit currents per output between I and Q (d) or between Q and -I (e), from one Gray code. clock_driver amplifies d and e in a CML preamp and converts them to CMOS in AC-coupled inverter chains.

## Interpolator decode

Unit j of each interpolator sits on the first input while (code + j) mod 32 < 16. The sixteen controls therefore run through a ring of 32 states that repeats every two quadrants, and each one-code step moves exactly one of them. The ring needs only the five lower bits of the binary code, and in Gray terms those are gray3..gray0 and the quadrant parity gray5 xor gray4.

The decode builds the ring from three of its positions. Unit 0 follows the quadrant parity and unit 8 follows gray3, and position 16 is the complement of position 0. Every other unit follows one of its two ring neighbours at a distance of 4, 2 or 1, chosen by gray2, gray1 or gray0:

| Units | Neighbours | Select |
|---|---|---|
| 4, 12 | 0 and 8, 8 and 16 | gray2 |
| 2, 6, 10, 14 | two positions either side | gray1 |
| odd units | one position either side | gray0 |

The generator derives each select polarity from the ring. The neighbour that a unit does not follow never moves in the same step, so a unit moves only when its own select bit changes.

Each choice is a multiplexer of two clocked inverters (8 transistors), followed by an inverter for the complementary control. Its inputs drive gates only, so a select edge never joins two control nets, and with equal inputs its output holds through any skew between a select bit and its complement. A transmission-gate multiplexer would have been half the size, but while the select pair overlaps it joins the two neighbours' control nets, one high and one low, in the step where that unit moves.

Each group of eight units flips the sign of an input only while all eight sit on the other input. Group b (units 8 to 15) follows gray4 for the first input and gray5 for the second. Group a flips where gray3 chooses between gray5 and gray4 (first input, codes 24 and 56) or between gray5 and the complement of gray4 (second input, codes 40 and 8). Each sign's two pass-gate controls come from two cross-coupled NAND gates, so the pass pair that opens waits for the other to close.

| Part | Transistors before | Transistors now |
|---|---|---|
| code buffers | 24 | 24 |
| position in the quadrant (thermometer) and quadrant parity | 144 | 12 |
| unit controls | 116 | 140 |
| signs | 48 | 52 |
| decode | 332 | 228 |
| analog core and mirror | 257 | 257 |
| phase_interp | 589 | 485 |

The generator checks its own decode before it writes the netlist, at switch level on the transistors that it writes. For each of the 64 codes it finds every control from the Gray inputs and checks that the units on the first input are the ring's and that the signed unit counts are the code's weights. For every step, 63 to 0 included, it checks that exactly one unit moves, that a sign changes only where its group has no unit on that input before or after, and, with the changing Gray bit held unknown through the step, that no other control can take an intermediate value. `python3 analog/generators/phase_interp.py --table` prints the controls and weights of every code, and `tests/test_phase_interp_decode.py` runs the check and shows that it refuses a swapped pair of code inputs and an AOI multiplexer, which can glitch.

The failures we met on the way are below, in the order we met them.

## Device multiplier ignored

The kit's transistor and resistor subcircuits take a `mult` parameter, but it only scales the mismatch term. ngspice multiplies an instance by `m` alone. A test deck showed a device with `mult=10` carrying the current of one. We use `m=` for every multiplied device, and give the same count as `mult=` too, so that a mismatch run draws the device as N units and not as one: the clock_rx tails (10), the clock_driver preamp tails (8) and the interpolator's unit current sources (8, through the generator). A clock sweep at tt gave the same edges with and without it (interpolator bench notes).

## Decode logic too slow to simulate

The first decode was a two-level cover of each of the 20 enables and signs over all six code bits. It had about 680 transistors, and a 55 ns piece of the 64-code bench took 4 CPU minutes at tt, most of it in the static logic, so the whole sweep would have taken about 20 minutes a corner. We rewrote it as a thermometer of the lower four Gray bits (which count up in even quadrants and down in odd ones) plus the quadrant parity. A unit enable is then one AOI gate on two thermometer outputs and the parity, and the logic shrank to about 300 transistors.

## Sign change on a live unit

With a plain thermometer order the last unit to leave I at code 16 is also the first to return at code 17, so the sign of I has to change in the same step that moves that unit, and the order of the two edges decides whether a one-code glitch appears. We ordered the units as a ring instead: unit j sits on I while (code + j) mod 32 < 16. Every unit then idles on the other input for 16 codes, and the units form two groups of eight whose idle windows overlap. Each group flips its I sign at a code where all of its units sit on Q, and its Q sign where all sit on I. The sign switches carry no current when they move, and every step still moves one unit.

## Weights set by the square root of the current

The first core summed each group's units into one shared pair per input and sign. Those pairs ran in their linear region, where the weight of a pair is its transconductance, so it grew as the square root of the number of units on it. The phase jumped 0.2 UI between codes 6 and 8. We gave every unit its own I pair and Q pair, and moved the sign into PMOS pass gates at the inputs of each group. Every pair now carries one unit current or none, and the weight is the count of units whatever the pair linearity.

## Phase lingering near the pure inputs

With one pole (the clock_rx load) the unit waveform had an exponential edge, and the phase stayed near I or Q for several codes and then moved fast at mid-quadrant. We added a 1 pF MIM to each summing node, a second pole near 250 ps with the 250 ohm load, which rounds the unit edge toward a sine.

## Clock driver settling and duty cycle

The first driver biased each first inverter by a feedback resistor from its own output. That holds the mean output at the mean input, not the trip point, so the duty cycle followed the code (49.5 to 57 %), and the bias drifted for 15 ns after start-up. We bias the four inputs from a shorted replica of the first inverter through 24 kohm instead. The bench clocks start from zero differential so that the operating point sits mid-swing, and with a first high phase of a quarter period so that the coupled inputs take no net charge when the clock starts (interpolator notes). A smaller resistor would settle the start faster in the circuit, but at 8 and 4 kohm the edges 2 to 3 periods after a code change lay up to 1.4 and 2.1 ps from their settled phase at ss_hot, against 0.6 ps at 24 kohm, so the resistor stays. A clock that starts from a held level finds the coupled inputs charged to it. After a held low at ss_hot ck0 first rises 7.9 ns after I starts, ck0 and ck90 run with high phases of 305 ps at first and 470 ps by the fourth cycle, ck180 and ck270 with 930 ps, and ck180 follows ck90 by -32 ps at first and comes within 5 ps of its settled 312 ps only by about 38 ns, while ck0 to ck90 and ck180 to ck270 stay within 6 ps of a quarter period (scratch run of the clock-start deck at ss_hot on the cells of commit 03a4d3c, div_rst released at 40 ns). After a held high the two pairs swap. The divider's release waits for it (deserialiser notes).

The driver's delay also followed the interpolator's code-dependent amplitude and slope by 20 ps at tt. A CML preamp with 900 ohm loads ahead of the inverters reduced that to about 10 ps at tt and 23 ps at ss_hot.

With the preamp in place ck0 was high for 49.0 to 50.4 % of the period over the 64 codes at tt. We widened the output PMOS to 14 um and the third-stage NMOS to 2.5 um and doubled the cross-coupling between the complementary halves. That centred the duty cycle in short runs at fixed codes, but over the full sweep it moved ck0 to 50.0 to 51.0 % at tt and 50.2 to 52.3 % at ss_hot, because the lvt NMOS and the standard PMOS do not track across corners. The spread over the codes (about 1 % at tt and 2 % at ss_hot) is the larger part, and it follows the code, so we read it as even-order content of the single-ended preamp outputs. Back at 12 um with the doubled cross-coupling, codes 0 to 16 gave 49.0 to 49.9 % at tt and 48.8 to 50.9 % at ss_hot, which would move ff_cold low instead. The duty-cycle target of 0.02 UI is not met at ss_hot yet, and the fix is a differential detector rather than sizing.

## Phase window straddling the next code

The first sweeps took the last rising edge of each two-period dwell. For codes whose edge fell late in the period, the interpolator's own crossing came after the next code change, so the code read late and the step into it read large and the step out small (0.030 then 0.011 UI around code 31 at tt). We now take the edge in a one-period window that starts 0.9 period plus the driver delay after the code change, which removed the pair of odd steps at tt. At ss_hot two periods a code leave no clean window, so a few steps still read 0.01 UI off. The block deck therefore holds each code for three periods and takes the edge from 1.4 periods after the change. The pi bench now reads the first and the settled edge of every one-code change, and the interpolator bench notes give how far after a change the phase is complete at each corner.

## Clock termination four times too high

The clock receivers' terminations were written as one `res_high_po_5p73` instance with `m=4` a side. ngspice ignores `m` on that kit wrapper (a lone instance with `m=4` draws the same current as one without), so each clock pair was terminated in about 400 ohm, not 100 ohm, and the receivers were sized for the 640 mVppd that a 400 ohm load takes from the bench source. We now write the four units out one a line, which gives 100 ohm, and the bench clock launches 640 mVppd into it (1.28 V open circuit behind 2 x 50 ohm). clock_rx then gives 0.60 Vppd with 195 ps edges (20-80 %) at tt, as before the fix (scratch transient of clock_rx alone with 30 fF a side).

## Sign pass pairs opened before the other closed

The first version of the present decode drove group b's sign pass gates straight from the code buffers (gray4, gray5 and their complements) and group a's from a multiplexer and an inverter. In one direction of every flip the pass pair that opens then turned on before the other had turned off, and for as long as the two nets overlapped the two pairs shorted the clock pair through the group's gate nodes. The slow edge of a small first-stage code buffer made that overlap longest for group b. The pi bench at ss_hot (commit de342e1) read the first ck90 edge after code 31 to 32 15 ps against the step, and the first edges after the group a flips at codes 24 and 40 5 to 7 ps past the settled step, so `max_step_ui` rose from 0.0512 to 0.0573. Each sign's two nets now come from cross-coupled NAND gates, so a pass pair opens only after the other has closed. The same bench (commit e7601d0) then read 7.8 ps at 31 to 32 and a `max_step_ui` of 0.0491.

Unit 0's controls then still came from the parity multiplexer's output, a stacked driver carrying two switch gates and three multiplexer inputs, with an edge of about 500 ps at ss_hot. Two inverters after the multiplexer (commit b5c13b5) took the first-edge move against the step at 63 to 0 from 7.8 to 3.4 ps and at 31 to 32 from 8.1 to 6.7 ps, in scratch runs of the pi bench's segment deck over codes 61 to 2 and 29 to 34 at ss_hot. Slower make edges on the sign pass gates (NAND pull-downs of 0.42/1 um) changed neither in the same scratch runs and were not kept.
