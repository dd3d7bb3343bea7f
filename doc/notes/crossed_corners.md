# Crossed corners

The locked corners pair slow transistors with the low supply and high resistance and capacitance, and fast transistors with the high supply and low resistance and capacitance. These notes cover runs at crossings outside them. None of them is in the sign-off configuration or the limits, and the figures are judged here against the same rows only to show where the design stands.

## Gain loop

`make -j3 crossed-agc` runs the agc bench at six crossings and writes what each run prints, with its command, its commit and its exit status, to `runs/crossed_agc/NAME.txt`. The crossing of ff with 1.71 V at 150 C comes from `signoff sim` with `--at temp=150 --at vdd=1.71` on ff_cold. Its header is rewritten by `benches/agc.py header` for the other five (process, resistor and capacitor sections, supply and temperature), and the bench script runs on it with the same netlist. ss with res and cap high at -40 C is a point of ss_hot already, so the slow cold crossing takes typical resistors and capacitors.

| Crossing | Process | Res and cap | vdd (V) | Temp (C) |
|---|---|---|---|---|
| ss_1v71_m40 | ss | typical | 1.71 | -40 |
| ff_1v71_150 | ff | low | 1.71 | 150 |
| ss_rc_low_m40 | ss | low | 1.71 | -40 |
| ss_rc_low_150 | ss | low | 1.71 | 150 |
| ff_rc_high_m40 | ff | high | 1.89 | -40 |
| ff_rc_high_150 | ff | high | 1.89 | 150 |

The figures below come from those records (schematic, commit 442c101), with the same bench as the nine sign-off points: slicers with held clocks, restoring currents signed toward the settled vctrl, and margins from the eye amplitude at the ends of the loop amplifier's range.

| Crossing | Settled vctrl (mV) | Swing (mVppd) | Against tt (dB) | Loop crossover (MHz) | Restoring: low end / -20 mV / +20 mV / high end (nA) | loop_amp range (mV) | Margin below / above (dB) | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|
| ff_1v71_150 | 961.7 | 393.5 | -1.13 | 0.49 | 1116 / 30 / 30 / 1098 | 500 to 1446 | 11.3 / 2.9 | 674.1 |


