# 2 Gb/s lane notes

The lane runs at 2 Gb/s with the benches unchanged but for their bit rate. `benchlib` reads `HIBEX_BIT_RATE` (bits a second, 1.6e9 when unset) and sets UI from it. The bench clocks (I and Q at half the bit rate), the transmitter's PRBS7, the pulse fit at UI/64, the clock sweep's dwell of two periods and the 128 compared bits all follow UI. Each run makes its own search and block measurements at its own rate. The link model takes `ui` and `clock_period` from the parameter file that the lane's own block measurements write, and the logic counts word clock cycles, so training needs no change. The 70 ns of the cable beyond the bench's 1 ns flight are 70 clock periods at 2 Gb/s, a whole number as at 1.6 Gb/s, and the lane stops if a rate leaves a fraction there.

`make lane-2g` runs `signoff sim signoff/hibex.toml lane --corner C` with `HIBEX_BIT_RATE=2e9` at tt, ss_hot and ff_cold, one corner after another. Each record in runs/lane_2g/ holds the command, the commit, signoff's summary, the lane's own log, the digest of the run's netlist and the exit status. The `lane_2g` bench reads the record of its corner, checks the command, the rate, the exit status and the netlist digest against its own netlist, and prints the figures for the stretch row `prbs_2g`. It fails on a missing, failed, stale or unreadable record.

With the rate unset, the decks that the agc, blocks and lane benches write at tt (twelve decks and four transmitter patterns, written with ngspice stubbed out) are byte for byte those of the benches before the rate was added. A blocks run at tt with the rate unset (`signoff sim`, schematic with the CTLE extracted) printed the same 20 figures on commit 2f07b0d as on the commit before the rate, among them jtol_log10_ber -856.596 and agc_settling_us 0.4506.

## Results

Lane runs at 2 Gb/s (`make lane-2g` on commit c58c27e, schematic netlists with the CTLE extracted), at the codes that the logic found on the model from the lane's own block measurements at 2 Gb/s. The model's figures come from `hibex-model eye` on the same parameter file, with noise and jitter off.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| PI code, DAC code, trims | 1, 0, 0 0 0 0 | 55, 0, 0 0 0 0 | 5, 0, 0 0 0 0 |
| bit errors (bits compared), edge errors | 0 (128), 0 | 0 (136), 27 of 67 | 0 (128), 0 |
| eye height at the code and one step either side (mV) | 293.1, 290.2, 293.7 | 161.5, 159.4, 160.4 | 403.6, 398.5, 406.2 |
| model eye height, same instants (mV) | 328.1, 327.4, 325.6 | 198.0, 198.3, 194.9 | 432.3, 427.8, 432.2 |
| eye height error, worst of three (%) | 12.8 | 24.4 | 7.3 |
| sampling margin, lane and model (ps) | 181.3, 190.6 | 154.4, 161.6 | 208.4, 208.9 |
| energy (pJ/bit) | 16.7 | 14.1 | 19.7 |
| vctrl release step, drift (mV) | +0.12, -0.61 | +0.07, +0.05 | +0.18, -1.97 |
| CPU of the whole lane (s) | 1230 | 1163 | 1500 |

The three records ran side by side, two ngspice runs each (`HIBEX_SIMULATIONS=2`). The `lane_2g` bench costs 4 to 5 CPU s a corner. The tt and ff_cold lanes are error-free and meet every row that the lane judges. At ss_hot the lane now trains and compares 136 bits with no data error, but 27 of the 67 edge samples that lie where the data do not change disagree with the data, and the model's eye is 24.4 % above the lane's, so the record ends with exit status 1 and the `lane_2g` bench gives no figure there. A run of 128 or 136 bits proves no error rate.

On commit aeacb80, with the slicers' 1 um drain resets and the CTLE's 1.6 um return resistors, tt gave 0 errors in 136 bits with eyes of 312 to 314 mV, ff_cold 0 in 128 with 396 to 400 mV, and ss_hot stopped before training in the slicer's trim table (below). On commit c9e4e6f, before the rectifier curve's close points were averaged, the model's loop at tt ran to the top rail on a curve that fell at its end (blocks bench notes, failures met), and its eye read 189 % above the lane's.

## Trim table at ss_hot

With the slicers' 1 um drain resets the lane stopped at ss_hot in its block measurements, before training, because the slicer's trim was not monotonic at a 1 GHz clock. After a zero, code -8 read 16.56 to 16.63 mV and code -7 lay beyond 17.09 mV, and after a one code -7 read 27.78 to 27.84 mV against 27.31 to 27.38 mV at code -8 (`runs/lane_2g/ss_hot.txt` of commit 0d4c416). A drain node that carried its trim load did not reach vdd within the 500 ps reset phase, so the trim depended on the decision before (slicer notes, design failures). With 2 um drain resets the trim table reads at every code, and the lane trains there.

The record before those (commit 28eaf53, on the divider that handed the release from ck90 to ck180 and on the slicer measurement before its steady-state reads) reached the transistor run at ss_hot and gave 31 errors in 128 bits, all in the d1 bits, with every slicer decision right. A copy of the word-order deck with every time scaled to 1 GHz clocks gave a hand-off slack of -8.4 ps there, so a later deserialiser was released a whole period late. The present divider gives the ck180 stage half a period from run0, but the ck90 and ck270 stages still take the release a quarter period after their source, and that has not been run at 1 GHz again. The edge errors of the present ss_hot record have not been traced to the slicer, the deserialisers or the divider.

## Slicer at half a 1 GHz period

The blocks bench reads the slicer's sensitivity as the input that resolves within half a clock period. In the ss_hot record on commit 28eaf53 the slicer's clock to q is 517 ps at 1 mV and 497 ps at 10 mV against the 500 ps half period, so the sensitivity reads 6.8 mV where tt and ff_cold resolve 1 uV in time. The model takes that figure, and the eye at the sampling instant is far above it, so it costs no decision in the lane.

## Clock sweep at ss_hot

Each code of the clock sweep is read from the edge expected 1.1 to 2.1 periods after the change, because a new code reaches the pins wholly only 0.95 of a 1.25 ns period after it at ss_hot (blocks bench notes). At 1 GHz that is up to 1.19 ns, which is later than 1.1 periods, so the first edge read after a change may still carry some of the last code. In the ss_hot record on commit 28eaf53 the sweep's quarter-turn error is 23.5 ps against 15.7 ps at 1.6 Gb/s, and its steps range from -3 to 37 ps a code. The lane's sampling margin there differs from the model's by 1.5 %, so the phase table serves, but the dwell has not been lengthened for 2 Gb/s.
