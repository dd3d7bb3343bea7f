* Bench transmitter, clock and bias sources

* BIAS
* The reference current of every bench: 50 uA behind 1 Mohm to ground, as the
* slice's own bias input would see it.
.subckt bench_reference iref
Iref 0 iref 50u
Rref iref 0 1meg
.ends bench_reference

* The bias cell and its wires as rx_slice has them, for decks that hold parts of
* the slice. A leg whose cell the deck leaves out takes a bias_leg in its place.
.subckt bench_bias nb_ctle nb_vga nb_rect nb_loop nb_clkrx nb_pi vdd vss
xreference iref bench_reference
xbias iref nb_ctle nb_vga nb_rect nb_loop nb_clkrx nb_pi vdd vss bias
Cw_iref iref vss 10f
Cw_nb_clkrx nb_clkrx vss 20f
Cw_nb_pi nb_pi vss 20f
.ends bench_bias

* A diode-connected load that keeps a bias leg at its operating point in the slice.
.subckt bias_leg leg vss params: w=2 l=1
Xload leg leg vss vss sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends bias_leg

* TRANSMITTER
* ngspice 45 has no PWL file= form, so the pattern is a SPICE line: the bench
* script writes bench_tx.pwl into the run folder with write_prbs7_pwl (a single
* "Vpattern pattern_p pattern_n pwl(...)" line, or a Bpattern behavioural source
* with the same points for the lane) and ngspice runs there. This
* relative .include looks in the working folder first and then beside this file,
* where an idle bench_tx.pwl keeps clock-only decks from failing. The source
* floats, so its common mode is the receiver's centre tap through the channel,
* and it reads zero until its first edge so that the operating point carries no
* differential charge.
.subckt bench_tx out_p out_n params: rsource=50 cpad=200f
.include bench_tx.pwl
Rsource_p pattern_p out_p {rsource}
Rsource_n pattern_n out_n {rsource}
Cpad_p out_p 0 {cpad}  $ pad and ESD
Cpad_n out_n 0 {cpad}
.ends bench_tx

* CLOCK
* edge is the whole linear ramp (36 ps from 20 % to 80 %). The rising
* differential edge starts at delay and crosses zero half an edge later. The
* source floats, so the receiving termination sets its common mode. The
* 1.28 V open-circuit swing launches 640 mVppd into clock_rx's 100 ohm.
* The differential stays at zero until a quarter period after the first edge,
* so the operating point sees the clock at its mean and the first high phase
* lasts a quarter period. The clock's running integral then swings about zero
* from the start, and the clock driver's coupled inputs take no net charge:
* after a first high phase of half a period they took about 20 ns at ss_hot to
* come within 1.5 ps, from a full low longer still.
* The trapezoid is a clipped triangle in a behavioural source, since a pulse
* source puts four breakpoints in every period and ngspice cuts its step after
* each one: the clock path's runs take about a quarter fewer time points, and
* the slicer clock edges move by about 1 ps, alike at all four pins.
* freq follows the bench's bit rate and has no default: without it the slope
* reads inf and ngspice stops on the source.
.subckt bench_clock out_p out_n params: freq=0 delay=0 vppd=1.28 edge=60p rsource=50
Bclock clock_p clock_n v = ({vppd/2}) * max(-1, min(1, ({1/(freq*edge*3.141592653589793)})
+ * asin(sin(({2*3.141592653589793*freq}) * (time - ({delay+edge/2})))))) * max(0, min(1, (time - ({delay+0.25/freq})) * ({2/edge})))
Rsource_p clock_p out_p {rsource}
Rsource_n clock_n out_n {rsource}
.ends bench_clock

* CLOCK HELD BEFORE IT STARTS
* The same trapezoid, held at a full differential low (level -1) or high (+1)
* until start, as a clock that is enabled after power-up or a source that
* comes up late. The first edge leaves the held level at start, so the
* waveform has no step. The clock driver's coupled inputs have then charged to
* the held level and re-centre after the start.
.subckt bench_clock_held out_p out_n params: freq=0 start=0 level=-1 vppd=1.28 edge=60p rsource=50
Bclock clock_p clock_n v = ({vppd/2}) * ({level} + u(time - {start}) * (max(-1, min(1, ({1/(freq*edge*3.141592653589793)})
+ * asin(sin(({2*3.141592653589793*freq}) * (time - ({start + edge/2 - (level + 1) * 0.25 / freq})))))) - {level}))
Rsource_p clock_p out_p {rsource}
Rsource_n clock_n out_n {rsource}
.ends bench_clock_held
