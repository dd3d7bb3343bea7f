# Logic notes

## Design

The logic is seven SystemVerilog modules in `rtl/`, one a file, with hibex_logic on top. Its ports, registers, sequencer states and error codes are tabled in `rtl/README.md`, which also gives every reset value and the rules that a testbench needs.

Everything but the capture registers runs on word_clk, which is clk_div4 divided by two in a flop. dword and eword are captured on clk_div4, paired into a holding register on the edge where word_clk falls, and read into the word register half a word_clk period later. rst_n clears every flop asynchronously, so the outputs are known from the moment it is asserted and before any clock runs. Its release passes two flops on clk_div4, which start word_clk, and two on word_clk, which release the rest. div_rst comes from power-on reset and is released first, so the logic never holds its own clock in reset.

After reset the sequencer runs the gain loop free for AGC_WAIT words, then holds it and isolates the CTLE input for calibration, then releases both and waits for the CDR to lock. The first lock proves that data is present, so the sequencer runs AGC, CAL and CDR once more and gives READY only after the second lock. This repeats the gain-loop wait and the calibration at the gain that data sets, for a link whose data arrives late. Every wait is bounded by a register, and an expired wait or a calibration out of range leaves the sequencer in FAIL with an error code until restart.

Calibration searches the offset DAC on the decisions of all four slicers, which cancels the chain's common offset ahead of the VGA, and then each slicer's trim on that slicer's decisions with the DAC held. A search checks that the two ends of the range read on opposite sides of 32 ones in 64 decisions and then halves the interval, keeping whichever final code reads nearer 32.

The CDR is a bang-bang loop with a proportional path and a frequency register. We chose an update every four words because a code reaches a complete word three words after it is written, so every decision is made on samples taken at the last code. The votes are counted from the holding register in the half period before the word register loads, and the three words between updates compute the three possible results, so the update is a selection and the loop keeps its four-word latency within a 10 ns cycle. kp is held at or below 1/4 code and the frequency at or below 3/4 code an update, so no update moves the code by more than one step.

We judge lock from two facts over a window of words: the decisions went both ways, each in at least a quarter of the updates, and the PRBS7 checker flagged nothing. The first shows that the loop has settled with its frequency taken up, the second that data is there. The PRBS7 checker is self-synchronising, predicting every bit from the received bits 6 and 7 places earlier. The margin scan moves the applied code to an offset one step an update, with the proportional path and the frequency update stopped while the stored frequency is still added to the phase, and relocks before every point.

## Checks

| Run | Command | Result |
|---|---|---|
| Lint | `make logic-lint` (verilator 5.046 `--lint-only -Wall`) | no warnings, no waivers |
| Reset test | `make logic-reset` (Icarus 13.0, `-g2012`) | `unknown_outputs = 0` over 36 checks, `word_clk_edges_in_reset = 0` |
| PRBS7 checker | `make logic-prbs` (Icarus) | `failures = 0`, `cases = 5` (PRBS7 twice, inverted, stuck at zero, stuck at one) |
| Generic synthesis | `make logic-synth` (Yosys 0.69, read_slang) | 4791 generic cells, no latches, no conflicting drivers |
| Timing estimate | `make logic-timing` | see below |

The reset test asserts rst_n with no clock, checks every output, starts clk_div4 with rst_n still low, checks again, releases rst_n between clock edges and runs about 620 words, reading all 32 register addresses on the way.

`tests/logic/link_tb.sv` is a development testbench that runs hibex_logic around a behavioural slice in Icarus: PRBS7 at 1.6 Gb/s with 200 mV levels and a 100 ps ramp into each transition, 8 ps rms jitter, 2 mV rms noise, a 30 mV chain offset, slicer offsets of +12, -20, +6 and -9 mV, 4 mV DAC and trim steps, and the deserialiser's presentation delay. It is not the logic bench, which closes the loops around the link model. `make logic-link LINK_ARGS="+run_us=40 ..."` runs it, and the runs below used its defaults (seed 1) and `+run_us=40` with the arguments shown.

| Arguments | State | READY (us) | DAC | Trims d0 d1 e0 e1 | Frequency | Code range in READY | PRBS flags |
|---|---|---|---|---|---|---|---|
| none | READY | 26.8 | -7 | -3 4 -2 2 | 32 | 46..48 | 0 in 1329 words |
| `+jitter=0` | READY | 29.0 | -6 | -5 3 -3 1 | 0 | 14..15 | 0 in 1108 words |
| `+ppm=300` | READY | 29.2 | -7 | -4 4 -2 2 | 2512 | wraps | 0 in 1093 words |
| `+ppm=-300` | READY | 29.6 | -7 | -4 4 -2 2 | -2496 | wraps | 0 in 1049 words |
| `+data_start_us=15` | READY | 33.3 | -6 | -5 4 -3 1 | 16 | 14..16 | 0 in 681 words |
| `+chain_offset=0.3` | FAIL, error 2 | | -31 | 0 0 0 0 | | | |
| `+offset_d1=0.1` | FAIL, error 4 | | -10 | -1 -15 0 0 | | | |

The residual offsets after calibration were within 2 mV on every slicer, half a 4 mV step. At +-300 ppm the frequency register settled at 0.61 code an update, the value that 300 ppm needs. Without jitter the code stayed on two codes.

A scan of 40 points from -20 to +19 codes (`+scan=40 +run_us=35`, reset SCAN_RELOCK and SCAN_DWELL) found the error-free range from -15 to +14 codes at 0 ppm, from -14 to +13 at +300 ppm and from -14 to +14 at -300 ppm. The centres lie within half a code of each other and the widths within two codes. Past the walls (from -18 and +19 codes out) the checker reads the neighbouring bit and counts nothing.

With `tests/faults/cdr_votes.patch` applied to a copy, the same testbench never locks and ends in FAIL with error 7 (NO_DATA) after CDR_TIMEOUT.

The timing estimate (`make logic-timing`) maps the logic onto sky130_fd_sc_hd at ss, 100 °C and 1.60 V with Yosys and abc, then buffers and sizes it in OpenROAD without placement, with ideal clocks and met2 wire estimates. With clk_div4 at 5 ns the worst setup slack was 0.75 ns, on the CDR's phase candidates, and the worst hold slack 0.51 ns. With `CLK_DIV4_PERIOD=4.25` (an 8.5 ns word_clk) sizing still closed every path, worst setup slack 0.04 ns, which leaves about 15% for wires, clock tree and the 5% derate. The mapped netlist has about 4070 cells and 39900 um2 of cell area. The stock flow is the real check and has not been run.

## Design failures

- **A stream stuck at zero read as clean PRBS7.** The self-synchronising prediction b[n] = b[n-6] xor b[n-7] holds for all zeros, so a dead link would have counted no errors. The checker now also flags a bit that ends a run of seven zeros. `make logic-prbs` fails its zeros case against the earlier checker and passes now.
- **False lock without data.** The first lock detector looked only at the balance of the decisions. With the input at rest the slicers decide on noise, the votes balance, and a late-data run locked at 11.9 us with data due at 12 us. Lock now also needs a window of words without a PRBS7 flag, and a flagged word restarts the window.
- **Calibration passed through in the second pass.** offset_cal still showed the first pass's result in the first word of the second CAL, while it was taking cal_start, so the sequencer would have gone straight to CDR. The sequencer ignores done and fail in the first word of CAL. This was found by reading the code before any run.
- **Search arithmetic too deep.** Counting the ones, choosing the next interval and converting to sign-magnitude in one word took 20 ns at ss in the first timing estimate. The search now takes one step of arithmetic a word (APPLY, SETTLE, COUNT, DECIDE, NEXT).
- **Decision path too deep.** Vote counting, the decision, the lock detector's counts and its compare ran in one word, 17.7 ns at ss. The votes are now counted in groups of four pairs from the holding register in the half period before the word register loads, the lock detector counts the decisions one word later, and the frequency limits moved off the phase path.
- **Phase adder too slow.** After the checker change the estimate moved the worst path to the 18-bit phase add in the CDR's second stage (0.05 ns of slack at 5 ns, -0.46 ns at 4.25 ns). The code bits are now added both ways and chosen by the fraction's carry.
- **Scan points drifted.** With a 256-word relock and a 1024-word dwell, a scan point started with the frequency register still wound up from the previous point's return (240, 0.06 code an update, at 0 ppm), so the phase drifted 15 codes during the dwell and points near the centre counted errors. The reset values are now a 1024-word relock and a 256-word dwell.
- **Flops never reset in the development testbench.** rst_n started low from its declaration, so Icarus saw no negative edge and every flop stayed unknown. The testbench now drives rst_n high, then low, then high. The reset test starts the same way.
- **Repeated bits at the code wrap in the development testbench.** The behavioural slice kept its word timing on a fixed clock, so a wrap from 63 to 0 moved the samples back by two UI and repeated two bits at +-300 ppm. The real divider runs on the interpolated clock, so the testbench now unwraps the phase.
