# 2 Gb/s lane notes

The lane runs at 2 Gb/s with the benches unchanged but for their bit rate. `benchlib` reads `HIBEX_BIT_RATE` (bits a second, 1.6e9 when unset) and sets UI from it. The bench clocks (I and Q at half the bit rate), the transmitter's PRBS7, the pulse fit at UI/64, the clock sweep's dwell of two periods and the 128 compared bits all follow UI. Each run makes its own search and block measurements at its own rate. The link model takes `ui` and `clock_period` from the parameter file that the lane's own block measurements write, and the logic counts word clock cycles, so training needs no change. The 70 ns of the cable beyond the bench's 1 ns flight are 70 clock periods at 2 Gb/s, a whole number as at 1.6 Gb/s, and the lane stops if a rate leaves a fraction there.

`make lane-2g` runs `signoff sim signoff/hibex.toml lane --corner C` with `HIBEX_BIT_RATE=2e9` at tt, ss_hot and ff_cold, one corner after another. Each record in runs/lane_2g/ holds the command, the commit, signoff's summary, the lane's own log, the digest of the run's netlist and the exit status. The `lane_2g` bench reads the record of its corner, checks the command, the rate, the exit status and the netlist digest against its own netlist, and prints the figures for the stretch row `prbs_2g`. It fails on a missing, failed, stale or unreadable record.

With the rate unset, the decks that the agc, blocks and lane benches write at tt (twelve decks and four transmitter patterns, written with ngspice stubbed out) are byte for byte those of the benches before the rate was added. A blocks run at tt with the rate unset (`signoff sim`, schematic with the CTLE extracted) printed the same 20 figures on commit 2f07b0d as on the commit before the rate, among them jtol_log10_ber -856.596 and agc_settling_us 0.4506.

## Results

Lane runs at 2 Gb/s (`make lane-2g`, schematic netlists with the CTLE extracted), at the codes that the logic found on the model from the lane's own block measurements at 2 Gb/s. The model's figures come from `hibex-model eye` on the same parameter file, with noise and jitter off.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| PI code, DAC code, trims | 0, 0, 0 0 0 0 | 21, 0, 0 0 0 0 | 4, 0, 0 0 0 0 |
| bit errors (bits compared), edge errors | 0 (128), 0 | 31 (128), 34 | 0 (128), 0 |
| eye height at the code and one step either side (mV) | 316.0, 312.9, 316.4 | 202.0, 194.8, 207.0 | 399.3, 391.0, 404.9 |
| model eye height, same instants (mV) | 331.7, 327.5, 332.4 | 211.1, 202.5, 217.0 | 378.3, 370.7, 381.8 |
| eye height error, worst of three (%) | 5.1 | 4.9 | 5.7 |
| sampling margin, lane and model (ps) | 201.3, 211.4 | 160.9, 163.3 | 207.0, 209.8 |
| settled vctrl, swing at the slicer input | 772.0 mV, 463.5 mVppd | 710.6 mV, 408.1 mVppd | 946.2 mV, 567.4 mVppd |
| slicer clock to q at 1 mV, sensitivity at half a period | 356 ps, 0.001 mV | 517 ps, 6.8 mV | 262 ps, 0.001 mV |
| quarter-turn map error of the clock sweep (ps) | 13.2 | 23.5 | 8.4 |
| energy (pJ/bit) | 16.6 | 14.1 | 19.6 |
| vctrl release step, drift (mV) | +0.15, -0.25 | +0.09, +0.54 | +0.18, -2.05 |

| CPU (s) | tt | ss_hot | ff_cold |
|---|---|---|---|
| gain-loop search and block measurements | 954 | 770 | 1182 |
| transistor run (102 ns) | 806 | 798 | 929 |
| whole lane | 1761 | 1569 | 2112 |
| wall time of the record | 21 min | 21 min | 25 min |

The three records ran one after another in 67 minutes of wall time and 5487 CPU s, with other simulations sharing the machine. A first tt run at commit 383be73, before the records carried the netlist digest, gave the same figures at 1919 CPU s. The `lane_2g` bench costs 4 to 5 CPU s a corner.

The tt and ff_cold lanes are error-free over 128 bits. At ss_hot every slicer decision is right, and the errors come from a deserialiser that starts a period late (below). At tt the eye is 316 mV against 385 mV at 1.6 Gb/s, and the sampling margin 201 ps of a 500 ps UI. A 128-bit run proves no error rate.

## Deserialiser out of step at ss_hot

At ss_hot the lane reads 31 bit errors and 34 edge errors in 128 bits with a 195 mV eye and 161 ps of sampling margin, so the slicers decide correctly and the words are wrong. In the lane's waveform every error lies in the bits of the d1 slicer (word positions 1, 3, 5 and 7, 6 to 9 errors each of 16), and the d0 bits are all right. Taking each d1 bit from the word position two bits earlier leaves 0 errors in 127 bits. The ck180 deserialiser therefore delivers the decision that the sender placed one of its own periods later, so its Johnson counter started one clock period late against ck0's. The words are stable at the clk_div4 edge (they change 320 to 420 ps after it), so the logic's capture is not the cause. The edge words were not traced bit by bit. In the scaled word-order deck below the ck90 and ck270 deserialisers are out of step as well.

The deserialisers each start on the falling edge of their own clock after their release, and the divider hands the release from ck0 through ck90 and ck180 to ck270 a quarter period at a time. At 1.6 Gb/s and ss_hot the div_rst deck gives 130 ps of slack in that hand-off out of 312 ps (runs/div_rst/ss_hot.txt). A copy of that deck with every time scaled to 1 GHz clocks (edges kept at 60 ps, decisions 270 ps after their clock edge, made under build/ and not committed) gives at ss_hot a hand-off slack of -8.4 ps, a release up to 403 ps after its own clock edge and 16 of 16 words out of order, at every one of the eight release instants (`signoff sim` on that copy, schematic, 357 s of analysis). The hand-off from one phase to the next is too slow for a 250 ps quarter period at ss_hot, so a later deserialiser is released a whole period late. This is the cause of the lane's errors at ss_hot. The divider has not been changed, because any change to its hand-off moves the 1.6 Gb/s word-order figures and needs the div_rst records made again.

## Slicer at half a 1 GHz period

The blocks bench reads the slicer's sensitivity as the input that resolves within half a clock period. At ss_hot the slicer's clock to q is 517 ps at 1 mV and 497 ps at 10 mV against the 500 ps half period, so the sensitivity reads 6.8 mV where tt and ff_cold resolve 1 uV in time. The model takes that figure, and the eye at the sampling instant is far above it, so it costs no decision in the lane.

## Clock sweep at ss_hot

Each code of the clock sweep is read from the edge expected 1.1 to 2.1 periods after the change, because a new code reaches the pins wholly only 0.95 of a 1.25 ns period after it at ss_hot (blocks bench notes). At 1 GHz that is up to 1.19 ns, which is later than 1.1 periods, so the first edge read after a change may still carry some of the last code. The ss_hot sweep's quarter-turn error is 23.5 ps against 15.7 ps at 1.6 Gb/s, and its steps range from -3 to 37 ps a code. The lane's sampling margin there differs from the model's by 1.5 %, so the phase table serves, but the dwell has not been lengthened for 2 Gb/s.
