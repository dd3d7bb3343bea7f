# Slicer notes

## Design

The slicer is a StrongARM latch on nfet_01v8_lvt. The input pair is 3/0.18 um, chosen for offset against input load, with a 2/0.15 clocked tail. Both latch nodes and both drain nodes of the pair are reset to vdd while clk is low, the latch nodes through 1 um PMOS and the drain nodes through 2 um, so that a drain node carrying its whole trim load is back within 20 mV of vdd before the next rising edge at ss, 1.71 V and -40 C. A node left short starts its evaluation ahead, which takes back part of its own trim and makes the threshold depend on the decision before (Thresholds in steady state, design failures). Each latch node drives one minimum inverter, and a NOR SR latch behind the inverters holds q from one evaluation to the next. q = 1 when v(in_p) - v(in_n) plus the trim is positive at the rising edge of clk.

The trim works on the drain nodes of the input pair. A PMOS switch connects a binary-weighted load (0.44, 0.88, 1.76 and 3.52 um wide) to one drain node, and the loaded node falls more slowly, so that side loses. trim4 = 0 loads drain_n and adds the magnitude to the input, trim4 = 1 loads drain_p and subtracts it. A NAND of each magnitude bit with the sign drives the switches. Each drain node also carries 12 fF of MIM, because the bare node moves the threshold by about 20 mV per fF.

The trim step moves with the corner, mostly because a given load moves the threshold in proportion to the input pair's overdrive. An ideal 1 fF on one drain node moves it by 5.6 mV at ss, 1.71 V and -40 C, 6.3 mV at ss_hot, 9.1 mV at tt and 11.9 mV at ff_cold (scratch runs of the mismatch bench's first seed, commit c924119). The switches' channel charge adds a smaller spread of its own. The unit keeps the step at tt near 5.2 mV, as before the drain resets were widened, and the range then covers four standard deviations of the slicer's own offset at every corner and crossing (Mismatch bench, crossed-corner notes).

| Figure | tt | ss_hot | ff_cold | ss, 1.71 V, -40 C |
|---|---|---|---|---|
| trim range at +15 / -15, 12 seeds, steady state (mV) | +78.1 to +79.5 / -77.7 to -79.2 | +65.6 to +67.2 / -65.8 to -67.1 | +91.9 to +93.9 / -91.9 to -93.7 | +46.6 to +48.6 / -46.9 to -48.5 |
| mean step (mV) | 5.19 to 5.29 | 4.38 to 4.48 | 6.13 to 6.25 | 3.12 to 3.24 |
| four standard deviations of the offset at code 0 (mV) | 36.0 | 35.6 | 36.0 | 36.6 |
| clock to q, 10 / 400 mVppd (ps) | 353 / 304 | 515 / 437 | 260 / 226 | 445 / 390 |
| supply current at 800 MHz (uA) | 97.8 | 105.4 | 91.9 | 99.0 |
| kickback on one input (mV) | 33.3 | 28.0 | 34.5 | 30.7 |

The trim rows come from the slicer bench on commit acf5bc8 (`signoff sim signoff/hibex.toml slicer --samples 12`, schematic, the tt run in a scratch folder and the others from `make crossed-slicer`, `runs/crossed_slicer/`). The speed rows come from `benches/slicer_speed.sp` behind the same bench's corner headers with mismatch off (scratch runs, schematic, commit acf5bc8). The deck holds the input common mode at 1.2 V, and the clock-to-q figure is the later of rise and fall. Against the 1 um drain resets the same deck gives 3, 10, 1 and 10 ps more clock-to-q at tt, ss_hot, ff_cold and the crossing, and 0.7 to 2.3 uA more supply current, since the wider devices add junction to the drain nodes.

On the 1 um drain resets and without noise the latch resolved 2 mVppd within 630 ps at every corner, so the 10 mV sensitivity is set by noise and offset, not by regeneration time. The input capacitance, 2.2 to 2.3 fF with clk low and 4.9 to 5.2 fF with clk high at 800 MHz, was read on the 1 um drain resets (AC admittance at common mode 1.2, 1.0 and 1.35 V) and not again. The kickback is mostly in common mode. The block deck `benches/slicer_offset.sp` reads the trim at the first decision after reset and was used only while sizing the first cell.

The cell holds 69 transistors and two MIM capacitors. The 34 transistors of the trim decode are static.

## Thresholds in steady state

Calibration counts 64 decisions of one slicer with its input held and the clock running, and looks for the code whose count of ones lies nearest half (`rtl/offset_cal.sv`). The slicer's threshold shifts with its last decision: it is higher after a one than after a zero at every corner, and the decision two back moves it by at most 6 uV (tt, codes 0 and +-15). With the input between the two thresholds the decisions alternate, and with noise the chain of decisions gives exactly half ones where the input lies midway between the threshold after a zero and the threshold after a one, whatever the noise's size. The benches therefore read a slicer's threshold as that mean, each half in the decision that follows a preset decision 60 mV beyond the level under test, with the clock's reset phase between them. The first decision after the operating point, which the benches read before, starts from a reset that has had all the time it needs, and shows far more trim.

The figures below are the nominal cell's on the 1 um drain resets and the 0.52 um trim unit, from the blocks bench (`signoff sim signoff/hibex.toml blocks --corner C`, schematic) on commit 87331b8 against the first decision after reset on commit 998ad24. Thresholds are the input at which q turns one, and the trim a code adds is the threshold at code 0 less its own.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| threshold at code 0 after a zero / after a one (mV) | -0.164 / +0.273 | -1.117 / +1.195 | +0.055 / +0.102 |
| trim at code +15, steady state (mV) | 79.14 | 53.20 | 102.79 |
| trim at code +15, first decision after reset (mV) | 93.3 | 78.5 | 110.4 |
| trim at code +1, steady state (mV) | 7.59 | 5.73 | 9.55 |
| largest shift with the last decision over the 31 codes (mV) | 2.85 | 6.57 | 1.55 |
| aperture, steady state / first decision (ps) | 50.2 / 55.3 | 86.5 / 96.6 | 30.8 / 33.6 |
| sensitivity (uV) | 1 (the solver's floor) | 5.63 | 1 (the solver's floor) |

With the 2 um drain resets and the 0.44 um unit the same bench in the CI run on commit 2a57b61 gives the figures below (schematic). The threshold no longer moves with the last decision by more than 0.1 mV at any code, and the steady trim at +15 at ss_hot is 66.0 mV, where the first decision after reset had shown 78.5 mV on the old cell.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| threshold at code 0, after a zero and after a one (mV) | -0.039 | -0.023 | -0.055 |
| trim at code +15, steady state (mV) | 78.7 | 66.0 | 92.8 |
| trim at code +1, steady state (mV) | 6.63 | 5.58 | 8.02 |
| largest shift with the last decision over the 31 codes (mV) | 0.08 | 0.10 | 0.08 |
| aperture, steady state (ps) | 52.7 | 92.9 | 32.4 |
| sensitivity (uV) | 1 (the solver's floor) | 7.14 | 1 (the solver's floor) |

In steady state the trim's steps no longer add up: at tt code +15 gives 16 mV less than its four bits one at a time, and code 7 lies 3.1 mV off the line between codes 4 and 8. The bench therefore reads codes 0, +-1, +-2, +-4, +-8 and +-15 within wide brackets and every other code within 5 mV of the line between the two read either side, inside the span between them, which the trim's monotonic steps guarantee.

### Sensitivity

The deserialiser captures q on the next rising edge of the slicer's own clock, and the SR latch holds q through the reset phase between. The StrongARM regenerates only while the clock is high: from the clock's falling edge the reset devices pull the latch nodes back to vdd and end the set or clear pulse. A decision is counted complete once the SR latch has flipped, both its outputs past mid-rail, before the clock's falling mid-rail crossing at the slicer pin, and q must then cross mid-rail before the capture edge. `sensitivity` is the smallest input beyond the threshold, on the worse sign, that meets both: two slicers at code 0 read their threshold after a zero and after a one again (to 10 nV), and then take levels of 10 mV, 1 mV, 100 uV, 10 uV and 1 uV beyond it, each after a preset decision the other way, and the level is interpolated in its logarithm between the two levels whose flips straddle the falling edge.

| Level beyond the threshold | 10 mV | 1 mV | 100 uV | 10 uV | 1 uV |
|---|---|---|---|---|---|
| SR latch flip / q at ss_hot, worse sign (ps after the clock) | 456 / 508 | 505 / 557 | 559 / 611 | 612 / 664 | 664 / 716 |
| SR latch flip / q at tt (ps) | 302 / 336 | 335 / 369 | 374 / 407 | 413 / 446 | 452 / 485 |
| SR latch flip / q at ff_cold (ps) | 218 / 240 | 242 / 264 | 270 / 292 | 298 / 320 | 326 / 349 |

The clock falls 625 ps after it rises and rises again at 1250 ps, so at ss_hot the latch holds 5.63 uV in time, with q about 570 ps ahead of the capture edge. At tt and ff_cold the latch holds even 1 uV long before the clock falls, and at 39 and 28 ps a decade the level at the falling edge would lie below 0.1 nV, far below what the solver resolves, so the bench gives 1 uV. In a noiseless run the latch resolves any level given time, so this figure belongs to the timing of the clock and not to the latch's noise, which no transient here carries.

The levels lie within microvolts of a threshold that the solver itself moves. The sensitivity run therefore takes a 5 ps step limit and the default tolerances and reads its thresholds again on the same slicers, since the thresholds of the trim table, at 20 ps and trtol=1, lie up to 15 uV from those the 5 ps runs give. In scratch runs at ss_hot (schematic, the same deck with the clock's first edge at 0.3 ns), tightening the tolerances to reltol 1e-5, vntol 1e-9 and abstol 1e-15 moved the threshold after a zero by 0.26 uV and after a one by 0.01 uV, reltol 1e-6 with vntol 1e-10 and abstol 1e-16 moved them by a further 0.01 and 0.03 uV, and reltol 1e-7 stopped at the first clock edge with a time step too small. The flips at 10 uV moved by 0.1 ps and at 1 uV by 2.4 ps, and the level from 6.1 to 6.0 uV. The solver therefore resolves the input to about 0.3 uV at the default tolerances, which is why the smallest level is 1 uV, and to about 0.03 uV at the tightest that runs. By the capture edge alone, with no deadline at the reset phase, the latch still gave the right q at 10 nV at ss_hot (the latch nodes split 653 ps after the clock, after it had fallen) and kept the old q at 1 nV, so that criterion lies below what the solver resolves at every corner.

## Design failures

- **Hysteresis from the SR latch.** The first cell hung a NAND SR latch directly on the latch nodes. With trim at code 0 the threshold sat between +4 and +8 mV in a DC run and near +9 mV in a rising ramp (tt). The NAND inputs load the latch nodes differently depending on the state the latch holds, so the last decision leaned on the next. One minimum inverter on each latch node, with a NOR SR latch behind them, removed it.
- **Current trim too strong.** An NMOS from each drain node to the tail, gated by the trim bit, moved the threshold by 17 mV for a 0.42/1 um device, four times the step. A longer device would have added several fF of gate to the drain node for every unit, so we dropped current trim.
- **Resistor trim ruled by its own capacitance.** A res_high_po leg from the drain node to the tail (73 kohm for the LSB) gave 18 mV for one unit and 28 mV for two. Fed from vdd instead, it gave 5.3, 2.8 and 4.3 mV for codes 1, 2 and 8. The drain node is so light that the resistor's distributed capacitance, not its current, set the shift. An NMOS switch at the vdd end barely acted at all, because it conducts only once the drain falls below vdd - Vt, after the decision is made.
- **Switched loads.** PMOS switches act from the start of evaluation, since a PMOS conducts well near vdd, and with the fixed MIM load the trim became monotonic.
- **Trim range short at ss_hot.** With the 0.42 um unit and 13.5 fF of MIM the range was +66 / -66.5 mV at tt and +81 / -82 mV at ff_cold but at most +46 / -49 mV at ss_hot, where the PMOS switches are weakest and the MIM is at its high corner. We widened the unit to 0.52 um and cut the MIM to 12 fF, which gives +55 / -59.5 mV at ss_hot.
- **Incomplete reset.** With 0.5 and 0.6 um reset PMOS the drain nodes reached only 1.77 V by the next rising edge (tt), and the side that had won recovered faster through its latch device. All four reset devices were widened to 1 um.
- **Trim range short at ss, 1.71 V and -40 C.** With 1 um drain resets the trim spanned only +-29 to 33 mV there (slicer bench, two seeds, commit c924119), under the 36.6 mV of four standard deviations of the slicer's own offset, and the threshold after a one lay 9 mV above that after a zero at code +15 (scratch ramp, mismatch off). We first took the cause for the switches' channel charge, which fades as |Vtp| rises, and put a MOS capacitor behind each switch. The range at ff_cold grew from +-102 to +-146 mV while that at the crossing stayed at +38 / -22 mV (scratch runs, first seed). The drain waveforms then showed the real cause. At code +15 the loaded drain node stood at 1.48 V at the next rising edge against 1.64 V on the other side, so it started its evaluation ahead and won back part of the trim. With 2 um drain resets it stands within 20 mV of vdd, the range at the crossing is +-46.6 mV and the shift at code +-15 is within the ramp's 1 mV step. The unit went from 0.52 to 0.44 um to keep the tt step near 5.2 mV.

## Mismatch bench

`benches/slicer.sp` is the `slicer` bench of `signoff/hibex.toml`. One ngspice run holds one mismatch sample, so the code search and the residual see the same devices. The slicer is driven through 300 ohm and 5 fF a side, as from the VGA, about a common mode of 2/3 of vdd (1.20, 1.14 and 1.26 V at tt, ss_hot and ff_cold, the slicer-input common mode of the blocks bench's front runs). The clock runs at 800 MHz through 50 ohm and 15 fF with 60 ps edges, and each trim bit comes from its own source through 1 kohm and 5 fF.

Every threshold is read as in the blocks bench: the mean of the threshold after a zero and the threshold after a one, each by bisection in the decision that follows a preset decision 60 mV beyond the level, in a fresh transient from the operating point with the clock running and the decision read at the latch nodes 437 ps after its clock edge. The run is a state machine of at most 200 such transients:

| Step | Bisection steps, each history | Bracket |
|---|---|---|
| threshold at code 0 | 11 | +-150 mV |
| thresholds at codes +15 and -15 | 11 each | 20 to 200 mV from the threshold at code 0 |
| calibration's binary search from -15 and +15: each trial code classed by its decisions at zero input after a zero and after a one | one transient each | both one: the threshold lies below zero; both zero: above |
| a trial code whose two decisions differ | 10 | +-20 mV |
| thresholds at the final pair of adjacent codes | 10 each | +-20 mV |

The chosen code is the one of the final pair whose threshold lies nearer zero, as calibration chooses the count nearer half, and `residual_offset_mv` is the magnitude of that threshold. A threshold within a thousandth of the span from either end of its bracket, an offset beyond the trim range or searches unfinished after 200 transients are errors, and the run then prints no figure. The run also prints the residual's halves after a zero and after a one, the pattern-dependent part that calibration cannot trim, and the trim ranges at +-15 with their mean step.

Before this, the bench held the input at its level from the operating point and read the second decision (and the third for the residual), so it saw the threshold after whatever the first decision had been. Near code 0, where the first decision's threshold lies between the two steady ones, the second decision is not monotonic in the input, and the code search read the sign of the second decision at zero input. The residual was the larger of the thresholds at the second and third decisions, not the point that calibration's count finds.

The figures below come from `signoff sim signoff/hibex.toml slicer --corner C --samples 12 -j 2` (schematic, seeds 1 to 12) on commit acf5bc8, with 2 um drain resets and the 0.44 um trim unit (the ss_hot and ff_cold runs are the locked points of `make crossed-slicer`). The rows marked before are the cell with 1 um drain resets and the 0.52 um unit, on the same deck at commit b5b1282. Every sample meets the 12 mV row.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| residual after trim, worst (mV) | 3.03 | 2.64 | 3.42 |
| residual after trim, worst, before (mV) | 3.38 | 2.52 | 3.89 |
| its halves: after a zero / after a one, worst (mV) | 3.03 / 3.03 | 2.64 / 2.64 | 3.42 / 3.42 |
| its halves, before (mV) | 3.18 / 3.57 | 3.77 / 2.64 | 3.85 / 4.04 |
| offset at code 0, lowest to highest (mV) | -13.3 to +13.3 | -13.1 to +13.1 | -13.3 to +13.4 |
| offset at code 0, standard deviation over the samples (mV) | 9.0 | 8.9 | 9.0 |
| chosen trim codes | -2 to +2 | -2 to +2 | -2 to +2 |
| trim range at +15 (mV) | +78.1 to +79.5 | +65.6 to +67.2 | +91.9 to +93.9 |
| trim range at -15 (mV) | -77.7 to -79.2 | -65.8 to -67.1 | -91.9 to -93.7 |
| trim range at +15 / -15, before (mV) | +77.6 to +80.1 / -78.0 to -79.9 | +52.1 to +54.5 / -51.9 to -54.9 | +101.7 to +104.3 / -101.5 to -104.2 |
| mean step (mV) | 5.19 to 5.29 | 4.38 to 4.48 | 6.13 to 6.25 |
| mean step, before (mV) | 5.19 to 5.33 | 3.48 to 3.64 | 6.80 to 6.95 |
| ngspice time a sample (s) | 21.2 | 20.0 | 19.0 |

At ss_hot the trim now covers +-65.6 mV, past the planned +-60 mV that the 1 um drain resets left 5 to 8 mV short. The steps are no coarser than before at any corner. The halves after a zero and after a one agree at every chosen code, where at ss_hot they differed by up to 3.3 mV before, so the threshold near the chosen codes no longer moves with the last decision within the bench's resolution. At the crossing of ss, 1.71 V and -40 C the trim spans +-46.6 to +-48.6 mV against +-21.5 mV on the older bench and cell (crossed-corner notes).

The CPU went down from the step limit: each transient runs 1.84 ns at a 20 ps limit with trtol=1 where the old ones ran 2.05 to 3.3 ns at 5 ps. On four slicers at tt a 14-step search of codes +-15 in both histories took 13.2 s with these settings, 16.6 s at 10 ps and the default tolerance and 35.8 s at 5 ps, and gave thresholds within 0.01 to 0.07 mV, 0.13 to 0.14 mV and 0.04 mV of a 2.5 ps limit (55 s); at ss_hot the 20 ps thresholds lay within 0.2 mV of it (scratch runs, schematic).

## Bench failures

- **The second decision is not monotonic.** With the input held from the operating point, the second decision's threshold is the one after whatever the first decision was, and at code 0 the first decision's threshold lies between the two steady ones (ss_hot: +0.02 mV against -1.12 and +1.20 mV). Over that stretch the second decision reads zero, one, zero and one as the input rises, so a bisection can settle on any of three crossings. The benches now set the last decision with a preset cycle.
- **Six digits in an echoed number.** ngspice's `$&vector` prints six significant digits, so a bisection that carried its brackets in shell variables stalled at 10 nV. The brackets now stay in vectors of the const plot, which `alter` reads at full precision.
- **`destroy all` took the decision with it.** The first state machine computed the decision in the transient's plot and tested it after `destroy all`, which had removed it, so every bisection walked to the top of its bracket. Every value that outlives a transient is now a const-plot vector.
- **No min() in ngspice.** The bracket check first used `min(a, b)`, which ngspice 45 does not have; it is four comparisons now.
- **The single bits do not add.** The first trim search in the blocks bench placed each code's bracket +-3 mV about the sum of its bits' steps, and code -15 hit the edge: in steady state it lies 16 mV short of the sum at tt. The brackets now lie about the line between the codes read either side.
- **Thresholds of the coarse settings for the sensitivity's levels.** The first sensitivity run took its levels from the trim table's thresholds at code 0 (20 ps, trtol=1) and ran the levels at 5 ps in another session. At 1 uV both signs decided the wrong way at tt, since the thresholds differ by up to 15 uV between the settings and move with the time grid that the other slicers of a run set. The thresholds are now read again in the sensitivity run, on the same two slicers and at its settings.
