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
