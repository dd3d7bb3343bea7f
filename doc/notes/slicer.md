# Slicer notes

## Design

The slicer is a StrongARM latch on nfet_01v8_lvt. The input pair is 3/0.18 um, chosen for offset against input load, with a 2/0.15 clocked tail. Both latch nodes and both drain nodes of the pair are reset to vdd while clk is low, so no decision is remembered into the next one. Each latch node drives one minimum inverter, and a NOR SR latch behind the inverters holds q from one evaluation to the next. q = 1 when v(in_p) - v(in_n) plus the trim is positive at the rising edge of clk.

The trim works on the drain nodes of the input pair. A PMOS switch connects a binary-weighted load (0.52, 1.04, 2.08 and 4.16 um wide) to one drain node, and the loaded node falls more slowly, so that side loses. trim4 = 0 loads drain_n and adds the magnitude to the input, trim4 = 1 loads drain_p and subtracts it. A NAND of each magnitude bit with the sign drives the switches. Each drain node also carries 12 fF of MIM, because the bare node moves the threshold by about 20 mV per fF.

The trim step follows the PMOS switches and the MIM, so it moves with the corner. The unit is sized for the slow corner, where the range is smallest, and the step at tt is therefore above 4 mV. At ss_hot the positive side still ends 5 mV short of +60 mV.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| offset at code 0 (mV) | -0.25 | -1.75 | -0.25 |
| trim at code 1 (mV) | +8.0 | +6.0 | +9.0 |
| trim at code 15 (mV) | +78.0 | +55.0 | +97.0 |
| trim at code 17 (mV) | -8.0 | -7.0 | -9.0 |
| trim at code 31 (mV) | -81.5 | -59.5 | -97.5 |
| clk to q, 10 mVppd, rise / fall (ps) | 297 / 350 | 536 / 604 | 261 / 302 |
| clk to q, 400 mVppd, rise / fall (ps) | 249 / 303 | 413 / 481 | 207 / 249 |
| supply current at 800 MHz (uA) | 97 | 100 | 89 |
| input capacitance, reset / evaluate (fF) | 2.2 / 5.1 | 2.3 / 4.9 | 2.2 / 5.2 |

The offset is what the slicer adds to the input, so q = 1 when v(in_p) - v(in_n) plus the offset is positive. Trim figures are taken against code 0 (codes 1 and 15) or code 16 (codes 17 and 31). They come from a slow differential ramp of 0.5 mV a clock at 800 MHz, one slicer a code in one ngspice run, each input behind 300 ohm, common mode 1.2 V (schematic). A scan of all 32 codes at tt on the previous sizing (0.42 um unit, 13.5 fF of MIM) was monotonic, with a mean step of 4.4 mV, steps from 1.9 mV (code 7 to 8) to 6.9 mV (code 0 to 1) and a range of +66 and -66.5 mV. The present unit is 1.24 times wider on 0.9 times the MIM, so the same binary structure gives about 5.2 mV a step at tt. Clock-to-q is taken from a toggling input behind 300 ohm and 5 fF a side at common mode 1.2 V (tt) and 1.0 V (ss_hot, ff_cold). At 1.35 V common mode ss_hot gives 408 / 476 ps at 10 mVppd and ff_cold 203 / 245 ps. Without noise the latch resolves 2 mVppd within 630 ps at every corner, so the 10 mV sensitivity is set by noise and offset, not by regeneration time. The input capacitance is the AC admittance at 800 MHz with clk held low or high (common mode 1.2, 1.0 and 1.35 V). The kickback peaks at 23 to 37 mV on each input behind 300 ohm and 5 fF, mostly in common mode.

The block decks `benches/slicer_offset.sp` (codes 0, 1, 15, 16 and 31, 3.1 CPU minutes at tt) and `benches/slicer_speed.sp` (about 7 CPU seconds) repeat these figures. At tt they print offset -0.25 mV, step 8 mV, +78 / -81.5 mV, clock-to-q 350 and 302 ps, 97 uA and 33.5 mV of kickback.

The cell holds 69 transistors and two MIM capacitors. The 34 transistors of the trim decode are static.

## Design failures

- **Hysteresis from the SR latch.** The first cell hung a NAND SR latch directly on the latch nodes. With trim at code 0 the threshold sat between +4 and +8 mV in a DC run and near +9 mV in a rising ramp (tt). The NAND inputs load the latch nodes differently depending on the state the latch holds, so the last decision leaned on the next. One minimum inverter on each latch node, with a NOR SR latch behind them, removed it.
- **Current trim too strong.** An NMOS from each drain node to the tail, gated by the trim bit, moved the threshold by 17 mV for a 0.42/1 um device, four times the step. A longer device would have added several fF of gate to the drain node for every unit, so we dropped current trim.
- **Resistor trim ruled by its own capacitance.** A res_high_po leg from the drain node to the tail (73 kohm for the LSB) gave 18 mV for one unit and 28 mV for two. Fed from vdd instead, it gave 5.3, 2.8 and 4.3 mV for codes 1, 2 and 8. The drain node is so light that the resistor's distributed capacitance, not its current, set the shift. An NMOS switch at the vdd end barely acted at all, because it conducts only once the drain falls below vdd - Vt, after the decision is made.
- **Switched loads.** PMOS switches act from the start of evaluation, since a PMOS conducts well near vdd, and with the fixed MIM load the trim became monotonic.
- **Trim range short at ss_hot.** With the 0.42 um unit and 13.5 fF of MIM the range was +66 / -66.5 mV at tt and +81 / -82 mV at ff_cold but at most +46 / -49 mV at ss_hot, where the PMOS switches are weakest and the MIM is at its high corner. We widened the unit to 0.52 um and cut the MIM to 12 fF, which gives +55 / -59.5 mV at ss_hot.
- **Incomplete reset.** With 0.5 and 0.6 um reset PMOS the drain nodes reached only 1.77 V by the next rising edge (tt), and the side that had won recovered faster through its latch device. All four reset devices are now 1 um wide.

## Mismatch bench

`benches/slicer.sp` is the `slicer` bench of `signoff/hibex.toml`. One ngspice run holds one mismatch sample, so the trim search and the residual see the same devices. The slicer is driven through 300 ohm and 5 fF a side, as from the VGA, about a common mode of 2/3 of vdd (1.20, 1.14 and 1.26 V at tt, ss_hot and ff_cold, the slicer-input common mode of the blocks bench's held runs at ss_hot and ff_cold). The clock runs at 800 MHz through 50 ohm and 15 fF with 60 ps edges, and each trim bit comes from its own source through 1 kohm and 5 fF. Every step of a search is a fresh transient from the operating point with the input held, and the decision is read at the latch nodes 500 ps after a rising clock. The deck runs these searches, each with a fixed number of steps:

| Search | Steps | Bracket |
|---|---|---|
| threshold at code 0 | 11 | +-150 mV |
| trim code, from the decision at zero input over signed codes -15 to +15 | 5 | -16 to +16 |
| thresholds at the two codes either side of the cancelling point | 11 each | 40 mV on the expected side, 2 mV on the other; +-200 mV at an end code |
| thresholds at codes +15 and -15 | 11 each | 20 to 200 mV from the threshold at code 0 |
| threshold at the chosen code, third decision | 11 | +-10 mV about the second decision's |

A threshold within a thousandth of the span from either end of its bracket is reported as an error, and the run then prints no figure. The chosen code is the one of the two whose threshold lies nearer zero. `residual_offset_mv` is the larger magnitude of that code's threshold at the second and at the third decision. The trim ranges are the threshold at code 0 less those at +15 and -15, and `trim_step_mv` is their difference over 30 codes.

The first decision after reset shows much more trim than the later ones, and the later ones alternate between two thresholds from one clock to the next. In sample 1 at tt (second / third / first decision) the range at code +15 is 78.2 / 81.6 / 93.2 mV and the residual 0.98 / 1.68 / 2.07 mV. The fourth and fifth decisions repeat the second and third. The searches therefore read the second decision, and the residual is read at the third as well. With the deserialiser on q the thresholds of that sample agreed with the wire-only load to six digits, but the run cost over twenty times as much, so the bench loads q with its 4 fF of wire alone.

The figures below come from `signoff sim signoff/hibex.toml slicer --corner C --samples 12 -j 2` (schematic, seeds 1 to 12, runs in `build/sim/slicer_C`). Every sample meets the 12 mV row.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| residual after trim, worst (mV) | 3.53 | 5.71 | 3.83 |
| residual, second decision alone, worst (mV) | 3.40 | 2.34 | 3.83 |
| offset at code 0, lowest to highest (mV) | -12.8 to +13.5 | -10.9 to +12.7 | -13.3 to +13.5 |
| offset at code 0, standard deviation over the samples (mV) | 8.9 | 8.2 | 9.1 |
| chosen trim codes | -2 to +2 | -3 to +3 | -2 to +1 |
| trim range at +15 (mV) | +75.6 to +78.4 | +47.9 to +52.1 | +100.8 to +103.0 |
| trim range at -15 (mV) | -75.9 to -78.6 | -46.5 to -52.6 | -101.1 to -102.8 |
| mean step (mV) | 5.07 to 5.23 | 3.20 to 3.41 | 6.73 to 6.85 |
| CPU a run, ngspice analysis (s) | 22 to 35 | 20 to 37 | 19 to 27 |

The CPU figures were taken with two runs at once on a machine shared with other simulations. At tt one run alone took 26 s.

### Trim short of the plan at a running clock

At ss_hot the trim covers only +-46.5 to +-52.6 mV once the clock runs, against the planned +-60 mV. Sample 1 at ss_hot gives +79.3 / -79.5 mV at the first decision after reset and +49.7 / -49.5 mV at the second. The blocks bench reads the first decision after reset (78.5 mV at +15 at ss_hot, nominal devices), so the model's `trim_offset` overstates the trim in operation. The ramp figures above come from a running clock and agree with this bench within the difference in common mode. The offsets of these samples stay within 13.6 mV, under a third of the range, so the residual is still met. At ss_hot the second and third decisions also differ by up to 3.4 mV at the chosen code (samples 1 and 4), against at most 0.7 mV at tt and 0.07 mV at ff_cold, which suggests that the reset does not settle within a clock period there. Neither effect was traced further, and the cell is unchanged.
