# Gain loop design notes

The gain loop holds the slicer-input swing with three cells. The vga cell steers a fixed tail between a gain pair and a dump path, so the load current and the output common mode stay put while the gain moves. The rectifier cell sums the wide sides of two crossed 1:4 pairs and compares the result with an identical replica fed from a resistor ratio of vdd. The loop_amp cell integrates rect - ref on a MIM capacitor at vctrl and opens its output through a transmission gate when hold is asserted.

## Settled loop

The figures come from schematic runs of vga, rectifier and loop_amp with the bias cell, a 32 fF stand-in for the four slicer inputs and 20 fF of wire on each VGA output. The closed-loop bench drives the VGA with a PRBS7 source of 200 mVppd at 1.6 Gb/s (100 ps edges, 60 ps from 20 to 80 %) through 2 x 100 ohm at a common mode of 1.25 V, and takes the eye amplitude over the last PRBS7 period of 1 us. The crossover comes from an AC run with the loop broken at vctrl and a DC input of 100 mV.

| Corner | Settled vctrl (V) | Eye amplitude (mVppd) | Against tt (dB) | Crossover (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|
| tt, 27 C | 0.852 | 402.1 | 0 | 1.28 | 73 |
| tt, -40 C | 0.866 | 407.9 | +0.13 | 1.79 | 67 |
| tt, 150 C | 0.860 | 401.7 | -0.01 | 0.63 | 83 |
| ss_hot | 0.771 | 399.8 | -0.05 | 0.93 | 74 |
| ff_cold | 0.941 | 420.1 | +0.38 | 1.43 | 75 |
| ff, 1.89 V, 150 C | 0.969 | 406.7 | +0.10 | 0.48 | 87 |
| ss, 1.71 V, -40 C | 0.806 | 397.9 | -0.09 | 2.40 | 53 |

At tt the loop also settles from vctrl = 0.5 V and from 1.3 V, keeps vctrl within 0.1 mV over 0.5 us with hold asserted (after a 10 mV step at start-up), and gives 399.2 and 403.5 mVppd with the input common mode at 1.1 and 1.45 V.

## Block figures

The VGA figures come from the vga_ac testbench (input common mode 1.25 V, real rectifier load) and the rectifier figures from the rectifier_dc testbench, both on the schematic.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| VGA gain at vctrl 0.5 / 0.9 / 1.3 V (dB) | -6.1 / 8.1 / 12.3 | -1.6 / 8.4 / 11.3 | -7.9 / 7.0 / 12.1 |
| VGA fitted slope (dB/V), largest departure (dB) | 21.8, 3.4 | 14.9, 2.7 | 24.6, 2.9 |
| VGA bandwidth at vctrl 1.3 V (GHz) | 3.37 | 2.41 | 4.54 |
| VGA output common mode (V) | 1.195 | 1.132 | 1.256 |
| VGA supply (mA) | 2.35 | 1.89 | 2.90 |
| Replica input (mV) | 167.8 | 159.0 | 176.5 |
| Rectifier slope at 200 mV (V/V) | 1.02 | 1.21 | 0.69 |
| Rectifier supply with its bias leg (uA) | 110 | 108 | 112 |

The loop amplifier draws 5 uA besides its 20 uA bias leg. In a rectifier-only run at tt, a 400 mVppd PRBS7 with 60 ps edges (20 to 80 %) balances rect against ref within 0.1 mV, and 120 ps edges lower rect by 4.2 mV, which the loop turns into 0.18 dB more swing.

## Kit multiplier ignored

The first steering sweep drew 8 uA where 2.5 mA was expected. The kit's FET subcircuits take a `mult` parameter that never reaches the device, so `mult=64` built a single device. We use the instance multiplier `m=` on the X line, which ngspice applies to the devices inside. The same check on `sky130_fd_pr__res_high_po_1p41` showed that `m=2` does not put two resistors in parallel, so the VGA loads and the common-mode replica are drawn as separate unit instances.

## Tail device in triode

With the steering gates at 0.8 V the tail node sat between 60 and 170 mV. The tail device left saturation, and the load current and the output common mode (1.30 V down to 0.97 V) followed the gain setting. The steering gates now sit near 1.0 V, on a divider tap plus the control current, which puts the tail at about 0.3 V.

## Common-mode amplifier without gain

The replica loop first used a 2/1 pfet_01v8 mirror. That diode needs about 1.35 V at 10 uA, so the sense device ran in triode, the loop had no gain and the outputs sat 100 mV above cm_reference. A pfet_01v8_lvt 8/1 mirror fixed it, and the outputs now sit within 10 mV of 2/3 vdd.

## Pseudo-exponential control dropped

We tried a translinear law, in which scaled copies of the steering pair turn the control currents' ratio (1+x)/(1-x) into the tail split. Two things broke it:
- The vctrl device of the control pair starves below about 0.75 V. It needs about 0.6 V of gate-source voltage with body effect, and its tail needs 0.15 V, so its current collapses and the gain fell by 9 dB per 100 mV near 0.5 V.
- The steering pair runs in moderate inversion and needs about 240 mV of gate difference over the range, far more than two weak-inversion copies give at a bounded current ratio.

We kept the linear control, in which two equal resistors turn the control pair's current difference into the steering gate difference. Gain in dB is then close to linear between 0.6 and 1.0 V and compresses above, where the gain pair approaches its full tail.

## Loop bandwidth over temperature

With a five-transistor amplifier of 10 uA the loop crossed over at 0.39 MHz at 150 C and 1.26 MHz at -40 C (tt, AC run with the loop broken at vctrl). The VGA's slope in dB per volt at the settled gain halves from -40 to 150 C, because the steering pair's gate-difference scale follows kT/q. The amplifier's transconductance follows the mobility (a ratio of 1.4) and the rectifier added 1.17. A pfet_01v8_lvt triode resistor in series with the steering resistors did not help, because its threshold falls at 150 C as fast as its mobility does. The fix that held is centring. The crossover still moves by a factor of 2.8 from -40 to 150 C, and the integrating capacitor puts it between 0.63 and 1.79 MHz at tt, with 0.93 MHz at ss_hot and 1.43 MHz at ff_cold.

## Degenerated amplifier offset

To take the mobility out of the loop gain we degenerated the amplifier with 100 kohm between two 5 uA tails. Its transconductance then fell to about 10 uS, so the current mismatch of the two tails and of the lvt mirror came to the input divided by that small value: 16.5 mV sigma over 12 mismatch seeds at tt, which is about 0.7 dB of swing. We went back to a single tail with long devices (2/8 input pair, 2/8 pfet_01v8_lvt mirror), which gives 1.5 mV sigma and -1.1 mV systematic offset.

## Rectifier mismatch

The first rectifier, with 1/0.5 and 4/0.5 input devices, 8/1 tails and 0p35 load resistors, moved its balance point by 20 mV sigma over the same 12 seeds, about 0.9 dB of swing. A tail current error moves rect directly, so the tails are now 16/8, and the loads are 1p41 units. Widening the input devices helped far more than lengthening them. At 2/0.5 and 8/0.5 the balance moves by 7.9 mV sigma (0.36 dB), for about 30 fF on each VGA output. That is still above the 0.2 dB given to mismatch and offset, and the next step would be wider input devices at the cost of VGA bandwidth.

## Replica level after the rectifier grew

After the input devices were widened, the loop settled at 443 mVppd instead of 400 mVppd at tt (closed-loop PRBS7 bench). The wider devices run at a lower overdrive, so the rectifier compresses earlier and a data transition, where the differential passes through zero, pulls the mean further down (33 mV below the DC level of a 200 mV input, against 14 mV before). We recalibrated the replica ratio from 186 mV to 168 mV at 1.8 V. Tripling the tail current halved the sensitivity to edge rate (0.11 dB instead of 0.22 dB when the 20-80 % edge grows from 60 to 120 ps), but it raised the mismatch to 0.49 dB sigma and dropped the loop crossover at 150 C to 0.46 MHz, so we kept 20 uA tails.

## Rectifier tails in triode at ss_hot

With 16/8 tails (W/L of 2) the closed loop settled 0.6 dB above its tt swing at ss_hot, although the supply ratio alone should put it 0.45 dB below. At ss_hot the input common mode is 1.14 V, the tail node sits near 0.4 V, and a W/L of 2 needs about 0.4 V at 20 uA there, so the tails left saturation and the rectifier's response to a PRBS7 pattern drifted away from its DC replica (15.6 mV below ref, against 4.5 mV above it at tt, in a rectifier-only run). Tails of 32/4 (the same area, W/L of 8) keep the spread between tt, ss_hot and ff_cold within 6.5 mV, about 0.3 dB.

## Open items

- Loop bandwidth at the cross corners. An AC run with the loop broken at vctrl gives 0.48 MHz at ff, 1.89 V, 150 C and 2.4 MHz at ss, 1.71 V, -40 C, just outside 0.5 to 2 MHz. The VGA's slope at the settled gain moves by a factor of 3.4 between them. A steering law whose gate-difference scale tracks kT/q would remove most of it.
- Gain law. Over 0.5 to 1.3 V the gain departs from its straight-line fit (21.8 dB/V at tt) by up to 3.4 dB, because the gain flattens below 0.6 V, where the control pair starves, and compresses above 1.0 V.
- Mismatch. Over 12 seeds at tt the rectifier's balance point moves by 8.2 mV sigma (0.41 dB) and the amplifier's offset by 1.5 mV sigma, against 0.2 dB in the swing budget.
