# Lane bench notes

The lane bench picks the interpolator code from two short runs at the corner and then runs the whole slice behind the 71 ns channel. The cases below are the ones that did not work at first.

## Pulse peak is not the eye centre

We first placed the sampling instant at the peak of the single-bit response at the slicer input, as the plan suggests. On the stand-in front end the lane then sampled 88 ps after the centre of the PRBS7 eye, and on the transistor CTLE and VGA (tt, 1 ns flight) the peak lies 39 ps after the eye centre. Residual post-cursor ISI moves the widest opening ahead of the peak. The pulse run now carries one PRBS7 period after the single bit, and the code is chosen against the eye centre that hibex-measure finds in that period. The pulse still gives the absolute delay, which sets when hold is released and where the pad window lies.

## Interpolator code sweep too slow

We first swept all 64 codes in one transient through the whole slice, two clock periods a code. The transistor clock path costs several CPU seconds per simulated nanosecond, so that sweep alone would have taken over ten CPU minutes. Codes 32 to 63 put ck0 where ck180 sits for codes 0 to 31, so the first half of the range already holds every data sampling instant modulo one UI. The sweep now steps codes 0 to 31 for 1.5 clock periods each, through rx_clock alone (bias, clock path, slicers, divider and deserialisers with their wire loads), with the slicer inputs held at a 50 mV DC differential. The front end does not move the clock phase and was about half the cost of the sweep.

## Phase window one period long

With a window of exactly one clock period starting half a period after each code change, code 10 at tt had its ck0 edge on the window boundary and the phase measurement found no crossing. The window now opens 0.45 period after the change and closes at the next change, so it always holds one or two edges of the settled code.

## Clocks late at ss_hot

At ss_hot the code sweep failed because ck0 had no edge for codes 0 and 1. With the code held at 0, ck0 stays at vdd from the operating point until 7.9 ns, although d_p and d_n already swing about 195 mV from the start, so the clock driver is slow to leave its operating point. The sweep and the div_rst release now wait until 12 ns. The release has to wait as well, because the deserialisers take their word order from the first clock edges after it.

## Pulse run through the whole slice

The pulse run first used the whole slice with the bench clocks held at DC, so that slicer kickback stayed off the pulse. It still took minutes for 7 ns, because every clock-path transistor is evaluated at the fine steps of the pulse edges. The pulse deck now holds only the bias cell, rx_front and the four slicers with their clocks held low, which load the VGA as in the lane.

## Deserialiser word order

We first released div_rst an eighth of a period before a ck0 rising edge, from the stand-in deserialisers. The transistor deserialisers count on the falling edge of their own clock, and they start in phase order only when div_rst falls while ck0 is high and ck270 is low. The bench now releases it 3/8 of a period after a ck0 rising edge at the slicer pin, at the chosen code.

## Time step

With a 5 ps step limit the transistor slice took about 9 CPU seconds per simulated nanosecond. The rx_clock level alone has about 8900 circuit equations, and most steps were held at the limit between clock edges. We use a 20 ps limit with gear integration and the KLU solver. Against 5 ps at tt, the eye height of the PRBS7 period at the slicer input moved by 2.5 mV, the eye centre by 1 ps and the ck0 phase by at most 3 ps over four codes. The 20 ps limit made the pulse run 2.8 times and the code sweep 1.4 times shorter. The whole lane at tt still takes about 33 CPU minutes, 21 of them in the 190 ns main run, against the 15 minutes planned for the main run, because the slice holds about 1900 transistors (589 in the interpolator and 616 in the four deserialisers).
