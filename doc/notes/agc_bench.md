# Gain-loop bench notes

The agc bench finds the settled vctrl from held runs, each a 10 ns pre-roll and one PRBS7 period with vctrl forced by a source and hold low. The settled value is where the loop amplifier's mean output current over the period is zero. The cases below are the ones where the search or the bench did not work at first.

## Secant on a saturated OTA current

With behavioural models of the gain-loop cells (agc bench, tt, 27 C), a plain secant on the loop current, started at 0.9 V and at the vctrl that the VGA's law predicts for 400 mVppd, threw the third run to the edge of the search range (0.3 V). Both first runs sat where the OTA's output current is already close to its limit, so the current hardly changed between them and the secant extrapolated far. The mean of rect - ref stays smooth over the whole range, so we place the third run from the secant of rect - ref instead. The settled value itself still comes from the loop current, taken from the closest pair of runs whose currents have opposite signs, so the OTA's offset and finite gain stay in it.

## Rectifier output not settled in the pre-roll

The first held runs with the transistor CTLE, VGA, rectifier and loop amplifier (agc bench, tt, 27 C, schematic, slicers still modelled as their input capacitance) settled at vctrl = 1.195 V with 756 mVppd at the slicer input, although the loop aims at about 400 mVppd. The rectifier averages on rect through about 2 pF and 19 kohm, so its time constant (near 40 ns) is four times the 10 ns pre-roll. Every run started rect at its zero-swing operating point and spent most of the PRBS7 period climbing, so the mean of rect - ref read low and the search chased a larger swing. We now start rect at balance with an initial condition equal to ref at the operating point (ref sees only its DC input, so it is settled there). Near the settled vctrl rect then starts where it ends. At the range ends it starts on the far side of its final value, which shrinks the restoring current but never turns its sign. With this start the same cells settle at 0.860 V and 445 mVppd.

## CPU time of a held run

With the four transistor slicers on the VGA output, a held run took about 150 s of CPU (agc bench, tt, 27 C, schematic) (ngspice's default truncation tolerance, 10 ps step limit), and a whole agc run at tt took 757 s. The slicers set the time step, and their devices dominate the matrix load, so neither KLU nor smooth clock sources without breakpoints helped. A truncation tolerance of 20 with a 40 ps step limit brings a held run to about 83 s. At the settled vctrl it moved the mean loop current from -25.8 to -25.5 nA and the eye amplitude from 449.6 to 447.6 mVppd (0.04 dB), which we accept because the reference runs with the same settings.

## Held clocks and a surveyed search

The notes above describe the first lane's bench, whose slicers were clocked by the bench and whose search was a secant of three held runs. The slicers now load the VGA with their clocks held, after a recorded comparison showed every figure moving by less than a tenth of its margin, and the search starts from a DC survey of the front end and runs held runs in pairs 20 mV either side of a centre. Both changes, their figures and their cost are in the gain-loop notes (sections "Bench CPU time" and "Search from a survey").
