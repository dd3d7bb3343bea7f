# Clock path design notes

The clock path is three cells. clock_rx terminates the bench's I and Q clocks and slows their edges in a resistor-loaded pair with a MIM load. phase_interp sums sixteen unit currents per output between I and Q (d) or between Q and -I (e), from one Gray code. clock_driver amplifies d and e in a CML preamp and converts them to CMOS in AC-coupled inverter chains.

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

The first driver biased each first inverter by a feedback resistor from its own output. That holds the mean output at the mean input, not the trip point, so the duty cycle followed the code (49.5 to 57 %), and the bias drifted for 15 ns after start-up. We bias the four inputs from a shorted replica of the first inverter through 24 kohm instead. The bench clocks start from zero differential so that the operating point sits mid-swing.

The driver's delay also followed the interpolator's code-dependent amplitude and slope by 20 ps at tt. A CML preamp with 900 ohm loads ahead of the inverters reduced that to about 10 ps at tt and 23 ps at ss_hot.

With the preamp in place ck0 was high for 49.0 to 50.4 % of the period over the 64 codes at tt. We widened the output PMOS to 14 um and the third-stage NMOS to 2.5 um and doubled the cross-coupling between the complementary halves. That centred the duty cycle in short runs at fixed codes, but over the full sweep it moved ck0 to 50.0 to 51.0 % at tt and 50.2 to 52.3 % at ss_hot, because the lvt NMOS and the standard PMOS do not track across corners. The spread over the codes (about 1 % at tt and 2 % at ss_hot) is the larger part, and it follows the code, so we read it as even-order content of the single-ended preamp outputs. Back at 12 um with the doubled cross-coupling, codes 0 to 16 gave 49.0 to 49.9 % at tt and 48.8 to 50.9 % at ss_hot, which would move ff_cold low instead. The duty-cycle target of 0.02 UI is not met at ss_hot yet, and the fix is a differential detector rather than sizing.

## Phase window straddling the next code

The first sweeps took the last rising edge of each two-period dwell. For codes whose edge fell late in the period, the interpolator's own crossing came after the next code change, so the code read late and the step into it read large and the step out small (0.030 then 0.011 UI around code 31 at tt). We now take the edge in a one-period window that starts 0.9 period plus the driver delay after the code change, which removed the pair of odd steps at tt. At ss_hot two periods a code leave no clean window, so a few steps still read 0.01 UI off. The block deck therefore holds each code for three periods and takes the edge from 1.4 periods after the change. The pi bench now reads the first and the settled edge of every one-code change, and the interpolator bench notes give how far after a change the phase is complete at each corner.

## Clock termination four times too high

The clock receivers' terminations were written as one `res_high_po_5p73` instance with `m=4` a side. ngspice ignores `m` on that kit wrapper (a lone instance with `m=4` draws the same current as one without), so each clock pair was terminated in about 400 ohm, not 100 ohm, and the receivers were sized for the 640 mVppd that a 400 ohm load takes from the bench source. We now write the four units out one a line, which gives 100 ohm, and the bench clock launches 640 mVppd into it (1.28 V open circuit behind 2 x 50 ohm). clock_rx then gives 0.60 Vppd with 195 ps edges (20-80 %) at tt, as before the fix (scratch transient of clock_rx alone with 30 fF a side).
