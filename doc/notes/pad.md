# Pad bench notes

## Design

The pad bench measures the differential return loss that the receiver presents at its pads. `benches/pad.sp` drives the pads from a floating AC source behind 50 ohm a side, the 100 ohm differential reference, and loads them with the whole of `rx_front`: rx_pad, the termination, the CTLE with cal_en low, the offset DAC, the VGA, the rectifier and the loop amplifier, with the wire loads that `analog/rx_slice.sp` gives them (100 fF of pad metal and route a side). The four slicers hang on the VGA output with their clocks held low, as in the gain-loop bench. The bias cell takes the bench's 50 uA behind 1 Mohm, and its two clock legs end in diode loads, as in every other bench.

```
            50                 rx_front
 port_p ---/\/\--- pad_p --+-- rx_pad (ESD to vdd and vss), 100 fF pad metal and route
   |                       +-- termination, 2 x 50 ohm to vcm
 Vport ac 1                +-- ctle (cal_en low) -- offset_dac, vga -- 4 slicers (clocks held), rectifier, loop_amp
   |                       |
 port_n ---/\/\--- pad_n --+   (n side the same)
            50
```

Every control comes from its own source through 1 kohm: cal_en low, the DAC at code 0, hold high and vctrl at vdd/2. We hold the loop and set vctrl from the bench because the VGA's gain does not reach the pads, while a free loop with no data would sit at the end of its range.

The AC run steps from 10 MHz to 1 GHz in 10 MHz steps, so 800 MHz is a grid point, and writes zdiff = v(pad_p, pad_n) over the current into pad_p to `pad.dat`. The bench's post step runs `hibex-measure return-loss` on it with Z0 = 100 ohm and fmax = 800 MHz, which prints the smallest of -20 log10 |(Z - Z0)/(Z + Z0)| at or below 800 MHz as `return_loss_db`, with its frequency.

## Results

The figures below come from `signoff sim signoff/hibex.toml pad --corner CORNER --out build/sim/pad_CORNER` on commit 2e2afe8, on the schematic netlists of the leaf cells (no layout is extracted yet). CPU is user plus system time of the whole `signoff sim` command, the post step included.

| Corner | return_loss_db (at least 12) | worst at | zdiff at 10 MHz (ohm) | zdiff at 800 MHz (ohm) | CPU (s) |
|---|---|---|---|---|---|
| tt | 23.65 | 800 MHz | 100.1 - j0.2 | 95.9 - j12.2 | 5.9 |
| ss_hot | 19.76 | 800 MHz | 119.8 - j0.3 | 113.3 - j17.5 | 5.9 |
| ff_cold | 19.11 | 800 MHz | 84.4 - j0.1 | 81.8 - j8.8 | 7.4 |

The row is met at every corner with at least 7 dB to spare. The worst point is the top of the band at every corner. Within the ngspice run the operating point takes most of the time (1.9 to 3.2 s of analysis, 0.3 s of it the AC sweep), and reading the kit's models most of the rest.

At the corners the termination moves the most. It is 120 ohm differential at ss_hot (high poly corner at 150 °C) and 84 ohm at ff_cold (low corner at -40 °C), which alone limits the return loss to about 21 dB. The shunt capacitance at 800 MHz is about 520 fF a side at every corner. The CTLE's input is the largest part of it. In scratch copies of the tt run deck (schematic), tying the CTLE's inputs to vcm lowered it to 205 fF a side and raised the return loss to 31.8 dB, and also taking out rx_pad left 105 fF (the pad metal, the route and the termination) and 37.6 dB. So at tt the ESD diodes give about 100 fF a side and the CTLE's input about 315 fF, close to the 0.30 pF a side that the CTLE notes give for its coupling capacitor and pass-gate junctions.
