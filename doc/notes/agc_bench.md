# Gain-loop bench notes

The agc bench runs at every corner and at -40, 27 and 150 °C, and each point makes all that it reads in its own run folder. A DC survey of the front end seeds the search, which runs held runs in pairs 20 mV either side of a centre, each a 10 ns pre-roll and one PRBS7 period with vctrl forced by a source and hold low, until a pair within 40 mV lies either side of the root. The settled value is where the loop amplifier's mean output current over the period is zero, interpolated against the surveyed gain. The bench then runs held runs at both ends of the loop amplifier's reach and 20 mV either side of the settled point (taking those that the search already ran), and an AC run with the loop broken for its crossover. The swing is judged against the search at the typical point (tt sections, 27 °C, 1.8 V): at every other point the bench runs that search too, in the subfolder `reference`, beside its own, and at the typical point it reuses its own. The slicers load the VGA with their clocks held low through 50 ohm, the fixture that the blocks bench's front-end decks use as well. The transmitter's first bit leaves at 1 ns, as in every bench.

The gain-loop search (`agc.settle_vctrl`) also serves the blocks and lane benches, each of which runs it in its own folder at its own corner. The cases below are the ones where the search or the bench did not work at first.

## Figures

Two points run on commit dbfd797 with `signoff sim signoff/hibex.toml agc --corner tt --at temp=27` and `--corner ss_hot --at temp=150` (CTLE extracted, every other cell from its schematic, `HIBEX_SIMULATIONS=1` on a machine that other simulations shared). Every figure that the sign-off run on commit e1361b7 printed for these points (README's results table) came out the same: the transmitter already started at 1 ns here, and the decks differ from that run's only in how the fixtures are written.

| Figure | tt, 27 °C | ss_hot, 150 °C |
|---|---|---|
| settled vctrl (mV) | 744.4 | 690.0 |
| slicer-input swing (mVppd) | 450.0 | 414.5 |
| swing against the typical point (dB) | 0 | -0.71 |
| loop amplifier's current toward the settled vctrl: low end, -20 mV, +20 mV, high end (nA) | 1740, 140, 125, 1476 | 1159, 107, 97, 1353 |
| vctrl reach of the loop amplifier (mV) | 500 to 1624 | 370 to 1496 |
| VGA gain left below / above the settled point (dB) | 17.4 / 9.3 | 14.6 / 8.9 |
| loop crossover (MHz) | 2.54 | 1.57 |
| held runs (search, restoring points, reference search) | 2, 2, none | 2, 4, 2 |
| CPU of the ngspice runs (s) | 235 | 539 |

At tt the search's two held runs lie 20 mV either side of the settled point within 0.3 mV, so they serve as its restoring points. At ss_hot the point runs the typical reference's survey and two held runs beside its own, and its search's runs miss the restoring points by more than 1 mV, so it runs all four. A held run costs 55 to 68 CPU s.

## Secant on a saturated OTA current

With behavioural models of the gain-loop cells (agc bench, tt, 27 C), a plain secant on the loop current, started at 0.9 V and at the vctrl that the VGA's law predicts for 400 mVppd, threw the third run to the edge of the search range (0.3 V). Both first runs sat where the OTA's output current is already close to its limit, so the current hardly changed between them and the secant extrapolated far. The mean of rect - ref stays smooth over the whole range, so we place the third run from the secant of rect - ref instead. The settled value itself still comes from the loop current, taken from the closest pair of runs whose currents have opposite signs, so the OTA's offset and finite gain stay in it.

## Rectifier output not settled in the pre-roll

The first held runs with the transistor CTLE, VGA, rectifier and loop amplifier (agc bench, tt, 27 C, schematic, slicers still modelled as their input capacitance) settled at vctrl = 1.195 V with 756 mVppd at the slicer input, although the loop aims at about 400 mVppd. The rectifier averages on rect through about 2 pF and 19 kohm, so its time constant (near 40 ns) is four times the 10 ns pre-roll. Every run started rect at its zero-swing operating point and spent most of the PRBS7 period climbing, so the mean of rect - ref read low and the search chased a larger swing. We now start rect at balance with an initial condition equal to ref at the operating point (ref sees only its DC input, so it is settled there). Near the settled vctrl rect then starts where it ends. At the range ends it starts on the far side of its final value, which shrinks the restoring current but never turns its sign. With this start the same cells settle at 0.860 V and 445 mVppd.

## CPU time of a held run

With the four transistor slicers on the VGA output, a held run took about 150 s of CPU (agc bench, tt, 27 C, schematic) (ngspice's default truncation tolerance, 10 ps step limit), and a whole agc run at tt took 757 s. The slicers set the time step, and their devices dominate the matrix load, so neither KLU nor smooth clock sources without breakpoints helped. A truncation tolerance of 20 with a 40 ps step limit brings a held run to about 83 s. At the settled vctrl it moved the mean loop current from -25.8 to -25.5 nA and the eye amplitude from 449.6 to 447.6 mVppd (0.04 dB), which we accept because the reference runs with the same settings.

## Held clocks and a surveyed search

The notes above describe the first lane's bench, whose slicers were clocked by the bench and whose search was a secant of three held runs. The slicers now load the VGA with their clocks held, after a recorded comparison showed every figure moving by less than a tenth of its margin, and the search starts from a DC survey of the front end and runs held runs in pairs 20 mV either side of a centre. Both changes, their figures and their cost are in the gain-loop notes (sections "Bench CPU time" and "Search from a survey").
