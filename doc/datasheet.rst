Hibex receiver slice datasheet
==============================

Hibex is a 1.6 Gb/s NRZ receiver slice on SKY130 for a camera or sensor hub
that takes its data over 15 m of shielded twisted pair in a vehicle harness.
It turns the differential signal at its pads into 16-bit data and edge words
on a 100 MHz word clock. Two CTLE stages equalise the cable, and an analog
gain loop holds the swing at the slicer input whatever the temperature, so
the four half-rate StrongARM slicers see nearly the same swing from -40 to
150 C.
A 6-bit phase interpolator, steered by a bang-bang CDR in the logic, places
the data and edge samples. The SystemVerilog logic also brings the slice up
from reset, cancels its offsets and checks PRBS7.

Every analog cell is a hand-written SPICE subcircuit in ``analog/``. The CTLE
is drawn (``layout/ctle.py``) and its extraction is simulated in every bench
that holds it. The other cells are simulated from their schematics with
junction areas and estimated wire loads. Each figure below names the run
that made it, and the runs, with their commands and commits, are listed at
the head of the results.

Block diagram
-------------

::

                                             offset_dac
                                                 |
   pad_p/n --> rx_pad --> termination --> ctle --+--> vga --+--> slicer d0 (ck0)   --> deser --+
                          100 ohm, vcm    2 stages     ^    +--> slicer d1 (ck180) --> deser --+--> dword[7:0]
                                          cal_en       |    +--> slicer e0 (ck90)  --> deser --+    eword[7:0]
                                                       |    +--> slicer e1 (ck270) --> deser --+    clk_div4
                                                       |    |
                                                       |    +--> rectifier --> loop_amp (hold) --+
                                                       |                                         |
                                                       +------------------ vctrl ----------------+

   ck_i, ck_q --> clock_rx --> phase_interp --> clock_driver --> ck0, ck90, ck180, ck270 --> slicers, deser
                               6-bit Gray                        divider (div_rst) --> clk_div4
   iref --> bias --> every analog block

   dword, eword, clk_div4 --> logic: deser_8to16, sequencer, offset_cal, cdr, prbs_check, registers
                              --> pi_gray, offset_dac, trims, hold, cal_en (100 MHz word_clk)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Parameter
     - Value
   * - data rate
     - 1.6 Gb/s NRZ, PRBS7 during training (the lock detector needs it)
   * - supply
     - 1.8 V +-5 % (1.71 to 1.89 V), one vdd for the whole slice
   * - junction temperature
     - -40 to 150 C
   * - clocks
     - quadrature 800 MHz (ck_i, ck_q), each 1.28 V open circuit behind
       2 x 50 ohm with 60 ps edges, half-rate sampling
   * - reference current
     - 50 uA into iref (bench source behind 1 Mohm)
   * - channel
     - 15 m of shielded twisted pair, modelled as a coupled RLGC ladder with
       16.0 dB of loss at 800 MHz and 0.30 dB at DC (the project's own model,
       no standard is claimed)
   * - latency of the cable
     - 71 ns, the flight time of the 15 m pair. The model carries all of it,
       while the benches run a 1 ns flight because the other 70 ns are
       exactly 56 clock periods and leave every code unchanged
   * - latency in the slice
     - a sample reaches dword and eword 5.6 to 10.3 ns after it is taken,
       the last bit of a word soonest (``rtl/README.md``). The pad-to-word
       latency as a whole has not been simulated

The benches judge the slice at three locked corners. The gain-loop bench
also runs each corner's process and supply at -40, 27 and 150 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors and capacitors
     - vdd (V)
     - Temperature (C)
   * - tt
     - typical
     - typical
     - 1.80
     - 27
   * - ss_hot
     - slow
     - high
     - 1.71
     - 150
   * - ff_cold
     - fast
     - low
     - 1.89
     - -40

The kit's digital Liberty stops at ss 100 C 1.60 V and ff -40 C 1.95 V, and
no Liberty exists at 150 C, so the logic is timed at those two corners. The
kit's stock OpenROAD flow routes the logic on sky130hd with both corners in
every step and a 5 % derate early and late (``flow/``, logic_flow bench):
0.130 ns of setup and 0.297 ns of hold slack at the slow corner, 1.846 ns
and 0.106 ns at the fast one, no route violation and no antenna violation,
with the 100 MHz word clock and the 200 MHz clk_div4 capture clock
constrained (``signoff sim`` of the logic_flow bench on commit b9579a2).

Ports
-----

The ports of ``rx_slice`` (``analog/rx_slice.sp``). Every control is a CMOS
level from the logic, and every digital output swings from vss to vdd.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Port
     - Direction
     - Function
   * - pad_p, pad_n
     - in
     - line input, 100 ohm differential to an on-die centre tap (vcm, 0.65
       of vdd), with the kit's ESD diodes
   * - ck_i_p, ck_i_n, ck_q_p, ck_q_n
     - in
     - 800 MHz quadrature clocks, each pair terminated in 100 ohm
   * - iref
     - in
     - 50 uA reference current
   * - div_rst
     - in
     - power-on reset of the divider and deserialisers, high clears. It may
       fall at any instant, before or after the clocks start and however
       long before, and the divider releases the deserialisers on the fourth
       ck0 edge after it
   * - hold
     - in
     - 1 freezes vctrl
   * - cal_en
     - in
     - 1 isolates the CTLE input from the pads and ties it to vcm
   * - dac5..dac0
     - in
     - offset DAC code, sign-magnitude (dac5 is the sign)
   * - gray5..gray0
     - in
     - interpolator code, Gray
   * - d0trim4..0, d1trim4..0, e0trim4..0, e1trim4..0
     - in
     - slicer trims, sign-magnitude (bit 4 is the sign)
   * - dword7..dword0
     - out
     - data bits at 200 MHz, dword0 earliest (d0, d1 alternately)
   * - eword7..eword0
     - out
     - edge bits, eword k between dword k and dword k+1
   * - clk_div4
     - out
     - 200 MHz word clock of the deserialisers (ck0 / 4)
   * - vdd, vss
     - supply
     - 1.8 V and ground

The logic's ports, states and timing are in ``rtl/README.md``.

Register map
------------

The register bus runs on word_clk. Writes take effect on the rising edge
where reg_write is 1, and at every rising edge reg_read_data takes the value
that the addressed register held before it. Unlisted addresses read 0.
Times are counted in words (16 UI, 10 ns).

.. list-table::
   :header-rows: 1
   :widths: 8 16 50 10 16

   * - Address
     - Name
     - Fields
     - Reset
     - Access
   * - 0x00
     - CONTROL
     - [0] enable, [1] restart, [2] scan_start
     - 0x0001
     - rw, restart and scan_start act on a 1 and read 0
   * - 0x01
     - STATUS
     - [2:0] state, [3] ready, [4] cal_fail, [5] lock, [6] prbs_sync,
       [7] scan_busy, [8] scan_done, [9] pass, [15:12] error_code
     - 0x0000
     - ro
   * - 0x02
     - PI_CODE
     - [5:0] applied binary code, [13:8] pi_gray
     - 0x0000
     - ro
   * - 0x03
     - DAC_CODE
     - [5:0] offset_dac
     - 0x0000
     - ro
   * - 0x04
     - TRIM_D
     - [4:0] trim_d0, [12:8] trim_d1
     - 0x0000
     - ro
   * - 0x05
     - TRIM_E
     - [4:0] trim_e0, [12:8] trim_e1
     - 0x0000
     - ro
   * - 0x06
     - CDR_FREQUENCY
     - [15:0] frequency register, signed, 2^-12 code an update
     - 0x0000
     - ro
   * - 0x07
     - PRBS_ERRORS
     - [15:0] checker flags counted in READY
     - 0x0000
     - ro, a write clears it and PRBS_WORDS
   * - 0x08
     - PRBS_WORDS
     - [15:0] words counted in READY
     - 0x0000
     - ro
   * - 0x09
     - SCAN_ERRORS
     - [15:0] flags of the last margin-scan point
     - 0x0000
     - ro
   * - 0x0A
     - AGC_WAIT
     - [15:0] words in AGC
     - 400
     - rw
   * - 0x0B
     - CAL_SETTLE
     - [15:0] words between a calibration code and its count
     - 8
     - rw
   * - 0x0C
     - CAL_TIMEOUT
     - [15:0] words allowed in CAL
     - 2000
     - rw
   * - 0x0D
     - CDR_TIMEOUT
     - [15:0] words allowed in CDR
     - 4000
     - rw
   * - 0x0E
     - LOCK_WINDOW
     - [15:0] words in a lock window, at least 8 for a lock
     - 256
     - rw
   * - 0x0F
     - SCAN_OFFSET
     - [5:0] signed code offset of a scan point
     - 0x0000
     - rw
   * - 0x10
     - SCAN_RELOCK
     - [15:0] words of tracking before a scan point
     - 1024
     - rw
   * - 0x11
     - SCAN_DWELL
     - [15:0] words counted at a scan point
     - 256
     - rw
   * - 0x12
     - CDR_KP
     - [6:0] proportional step in 1/256 code, a write above 64 stores 64
     - 64
     - rw
   * - 0x13
     - CDR_KI
     - [7:0] frequency step, 2^-12 code an update
     - 16
     - rw

Bring-up
--------

div_rst is released first, from power-on reset, so the divider runs before
the logic leaves reset. It may fall before the clocks start, however long
before, and the divider then holds its reset state and counts its four ck0
edges from the first. The logic's rst_n is asserted asynchronously and
released through two flops on clk_div4 and two on word_clk. With
CONTROL.enable set (its reset value) the sequencer then runs two passes. The
first runs the gain loop free, calibrates and locks, which proves that data
is present. The second repeats the wait and the calibration at the gain that
the data set, and its lock gives READY. A write of 0x0003 to CONTROL restarts
it from any state.

.. list-table::
   :header-rows: 1
   :widths: 8 10 8 8 66

   * - state
     - Name
     - hold
     - cal_en
     - What happens, and the bound on it
   * - 0
     - RESET
     - 0
     - 0
     - CDR cleared, leaves on the next word while enable = 1
   * - 1
     - AGC
     - 0
     - 0
     - gain loop free for AGC_WAIT words (4 us at reset, against the loop's
       0.71 us settling at ss_hot on the model, blocks run on commit
       c4d8ebd)
   * - 2
     - CAL
     - 1
     - 1
     - offset DAC searched on all four slicers, then each slicer's trim, by
       binary search on 64 decisions a code (about 670 words), FAIL after
       CAL_TIMEOUT words
   * - 3
     - CDR
     - 0
     - 0
     - the CDR tracks until a lock window is balanced and clean PRBS7, FAIL
       after CDR_TIMEOUT words
   * - 4
     - READY
     - 0
     - 0
     - ready = 1, the CDR tracks and PRBS_ERRORS counts
   * - 5
     - FAIL
     - 0
     - 0
     - error_code holds the cause until restart

.. list-table::
   :header-rows: 1
   :widths: 12 20 68

   * - error_code
     - Name
     - Set when
   * - 0
     - NONE
     -
   * - 1
     - CAL_TIMEOUT
     - calibration is not done within CAL_TIMEOUT words
   * - 2
     - DAC_RANGE
     - the offset DAC's decisions do not change sign between -31 and +31
   * - 3 to 6
     - TRIM_D0_RANGE, TRIM_D1_RANGE, TRIM_E0_RANGE, TRIM_E1_RANGE
     - that slicer's decisions do not change sign between trims -15 and +15
   * - 7
     - NO_DATA
     - no lock within CDR_TIMEOUT words in the first pass
   * - 8
     - LOCK_LOST
     - no lock within CDR_TIMEOUT words in the second pass

cal_fail is set with error codes 2 to 6. The logic bench
(``tests/cases/logic/``, 15 cases on the link model with made-up analog
figures) includes an offset beyond the trim range, a DAC out of range, data
that arrives late, never arrives or stops, and a reset in operation, and
every case passed in the CI run on commit 92caf0f.

The figure shows the bring-up at ss_hot on the link model, from
``hibex-model train --trace`` on the ss_hot parameter file of the CI run on
commit 92caf0f (seed 1, 1.5 ps rms of random jitter, 1.99 mV rms of noise).
READY comes at 25.5 us with PI code 45, DAC code 0 and every trim 0, the
codes that the lane of that run then ran on transistors. The model's slicers
carry only the nominal cell's offset (-0.02 mV), so the searches end at
zero. Between the two passes the code keeps turning by about 2.5 codes a
microsecond, although the transmitter runs at 0 ppm here. The CDR coasts
through AGC and CAL on its stored frequency, so the value left at the first
lock is not zero. The second pass locks one UI later (code 45 against 13).
The trace was not run again after the interpolator's decode was redrawn. On
the present cells the model trains the ss_hot lane to READY in 25.4 us, with
PI code 59, DAC code 0 and every trim 0 (lane run at ss_hot on commit
c4d8ebd).

.. image:: training_trace.png
   :alt: sequencer state, PI code, vctrl and the calibration codes from reset to READY at ss_hot

Results
-------

The lane runs the whole slice on transistors, pads, channel and the CTLE's
extraction included, at the codes that the logic found on the link model at
the same corner. ngspice's devices are silent in a transient run, and a
short run proves no low error rate: the lane compares at least 127 bits at
each corner, one PRBS7 period (136 in the runs below). Error rates come only
from the model, and each is an estimate from the Gaussian tails of the noise
and jitter that it states, over 2^20 bits per corner.

Every bench makes all that it reads in its own run folder, so each run below
stands alone. A ``signoff sim`` run holds one bench at one corner and judges
that corner's rows, but it is not a sign-off. The runs below took at most
two ngspice runs at a time each, on a machine that other simulations shared.
"Extracted CTLE" means the bench's netlist holds the CTLE's extraction and
every other cell's schematic, and "schematic" that the bench holds no CTLE.

.. list-table:: Runs behind the figures
   :header-rows: 1
   :widths: 14 56 30

   * - Run
     - Command and commit
     - Netlist
   * - CI run
     - ``.ci/run`` on a clean clone of commit 2a57b61: ``signoff run
       signoff/hibex.toml`` makes the lane, blocks, agc (nine points),
       slicer (12 seeds a corner), pad, logic and logic_flow benches, and
       ``signoff run signoff/ctle.toml`` the ctle_ac deck; the slice's run
       SIGNOFF OPEN with every open row on ``signoff/pending``, the CTLE's
       SIGNOFF PASS
     - extracted CTLE, every other cell schematic; the code sweep holds the
       clock path alone, the slicer bench one slicer
   * - clock-start, clock-hold
     - ``make clock-start`` and ``make clock-hold``, records on commit
       acf5bc8 (``runs/clock_start/``, ``runs/clock_hold/``), read by the
       sign-off's clock_start and clock_hold benches
     - schematic
   * - lane-2g
     - ``make lane-2g``, records on commit c58c27e (``runs/lane_2g/``), read
       by the sign-off's lane_2g bench
     - extracted CTLE

.. list-table:: Bits simulated per corner
   :header-rows: 1
   :widths: 40 25 35

   * - Run
     - Bits
     - Kind
   * - lane, bits compared with those sent
     - 128 at each corner (at least 127)
     - transistors, counted
   * - jitter case (``hibex-model jtol``)
     - 2^20 at each corner
     - model, estimate
   * - check after READY (``hibex-model train``)
     - 16384 at each corner
     - model, counted
   * - bathtub (``hibex-model bathtub``)
     - 2^20 a point, 33 points, ss_hot only
     - model, estimate

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 27

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Source
   * - PRBS7 errors at 1.6 Gb/s (bits compared)
     - 0 (at least 127)
     - 0 (128)
     - 0 (128)
     - 0 (128)
     - lane, transistors, extracted CTLE
   * - edge bits against the data
     - 0
     - 0
     - 0
     - 0
     - lane, transistors, extracted CTLE
   * - eye height at the slicer input, trained code and one step either
       side (mV)
     - at least 80 at ss_hot
     - 365, 373, 356
     - 294, 286, 292
     - 444, 441, 438
     - lane, transistors, extracted CTLE
   * - sampling margin, lane and model (ps)
     -
     - 250, 258
     - 238, 250
     - 225, 239
     - 273, 276
   * - model against the lane, eye height worst of three and sampling
       margin (%)
     - at most 20 each
     - 0.3, 4.8
     - 8.1, 6.1
     - 1.0, 1.3
     - lane and model
   * - trained PI code, DAC code, trims
     -
     - 3, 0, 0 0 0 0
     - 3, 0, 0 0 0 0
     - 58, 0, 0 0 0 0
     - 6, 0, 0 0 0 0
   * - energy per bit, clock buffers included (pJ)
     - at most 35 at tt
     - 20.4
     - 17.2
     - 24.2
     - lane, transistors, extracted CTLE
   * - vctrl step at release, drift over the compared bits (mV)
     - within +-1, +-10
     - +0.20, -1.50
     - +0.12, -0.26
     - +0.28, -2.37
     - lane, transistors, extracted CTLE
   * - mean differential pad voltage, first PRBS7 period (mV)
     - within +-2
     - 1.30
     - 1.41
     - 1.18
     - lane, transistors, extracted CTLE
   * - estimated log10 error rate with 0.25 UIpp at 20 MHz, 300 ppm,
       1.5 ps rms random jitter and the noise at the right (2^20 bits)
     - at most -12
     - -815 (2.01 mV rms)
     - -449 (1.94 mV rms)
     - -1058 (2.14 mV rms)
     - blocks, model
   * - gain-loop settling from power-up (us, stretch)
     - at most 2
     - 0.34
     - 0.70
     - 0.41
     - blocks, model
   * - slicer-input swing against tt at 27 C, at -40 / 27 / 150 C (dB)
     - within +-1.5
     - +0.41 / 0 / -0.22
     - -0.10 / -0.53 / -0.73
     - +1.25 / +0.56 / +0.02
     - agc, transistors, extracted CTLE
   * - loop amplifier's current toward the settled vctrl, least of four
       points, at -40 / 27 / 150 C (nA)
     - at least 1
     - 147 / 134 / 67
     - 235 / 202 / 106
     - 65 / 67 / 35
     - agc, transistors, extracted CTLE
   * - VGA gain left beyond the settled point, below / above, worst of the
       three temperatures (dB)
     - at least 3 (plan)
     - 11.3 / 7.4
     - 14.1 / 9.6
     - 6.0 / 4.0
     - agc, transistors, extracted CTLE
   * - gain-loop crossover at -40 / 27 / 150 C (MHz)
     - 0.5 to 2 (plan)
     - 3.68 / 2.67 / 1.27
     - 4.31 / 3.17 / 1.63
     - 1.72 / 1.13 / 0.56
     - agc, transistors, extracted CTLE
   * - differential return loss at the pads, worst up to 800 MHz (dB)
     - at least 12
     - 23.0
     - 19.5
     - 18.9
     - pad, transistors, extracted CTLE
   * - slicer offset after trim, worst of 12 mismatch samples (mV)
     - at most 12
     - 3.0
     - 2.6
     - 3.4
     - slicer, transistors, schematic
   * - interpolator INL, worst of the four pins (UI)
     - at most 0.083 at ss_hot
     - 0.0246
     - 0.0331
     - 0.0365
     - blocks, code sweep, transistors, schematic
   * - interpolator step, fitted slope over codes 0 to 63 (UI)
     - 0.030 to 0.0325 at ss_hot
     - 0.03138
     - 0.03146
     - 0.03140
     - blocks, code sweep, transistors, schematic
   * - largest single step, crossings and wrap included (UI)
     - at most 0.0625
     - 0.0414
     - 0.0470
     - 0.0475
     - blocks, code sweep, transistors, schematic
   * - divider cycles lost while the code steps
     - 0
     - 0
     - 0
     - 0
     - blocks, code sweep, transistors, schematic
   * - deserialisers out of order after a clock held low or high, 16
       div_rst releases from 0.5 to 40 ns
     - 0
     - 0
     - 0
     - 0
     - ``make clock-start`` on acf5bc8 (``runs/clock_start/``), clock path
       on transistors, schematic
   * - deserialisers out of order when the clocks start 0.2 or 3 us after
       div_rst falls, held low or high, 4 runs
     - 0
     - 0
     - 0
     - 0
     - ``make clock-hold`` on acf5bc8 (``runs/clock_hold/``), clock path on
       transistors, schematic; also 0 at ss, 1.71 V, -40 C and at ff, 1.71
       and 1.89 V, 150 C
   * - CTLE boost, gain at 800 MHz over DC, pads to CTLE output (dB)
     - at least 10
     - 11.93
     - 12.28
     - 11.25
     - ctle_ac, extracted CTLE (``signoff/ctle.toml``)
   * - PRBS7 errors at 2 Gb/s (bits compared, stretch)
     - 0
     - 0 (128)
     - no figure
     - 0 (128)
     - ``make lane-2g`` on c58c27e (``runs/lane_2g/``), transistors, extracted
       CTLE; at ss_hot the lane makes no data error in 136 bits, but 27 edge
       samples disagree with the data and the model's eye lies 24.4 % above
       the lane's (2 Gb/s lane notes)
   * - logic bench failed checks / cases / unknown outputs after reset
     - 0 / at least 8 / 0
     - 0 / 15 / 0
     -
     -
     - logic, CI run, model and Icarus

Every figure in the table was read from its run's own logs (``command.log``
of each bench and corner, and the CI run's table of values). The CI run met
every row that it printed at every corner. Its slice run ended SIGNOFF OPEN
with 36 of 43 items met, the seven open ones being the rows of the
harness-length mode and of the CDR that tracks 1 UIpp at 300 kHz, which are
not built yet, and all three planted faults caught. The CTLE's own run
ended SIGNOFF PASS with DRC, LVS and extraction. The planned
figures that are missed stand on ``signoff/pending`` with their runs. Among
them are the gain loop's crossover above 2 MHz at four of the nine points,
ck0's duty-cycle error at ss_hot and ff_cold, the CTLE's peaking a stage and
its isolation with cal_en high, the slicer's trim step above 4 mV and its
range under +-60 mV at ss, 1.71 V and -40 C, and the offset left after a
temperature move at fixed codes.

The eye below is the slicer input of the lane run at ss_hot (``lane.dat``,
commit c4d8ebd) beside the model's (``model_eye.dat`` of the same run, noise
and jitter off), each folded on its own recovered clock as the lane reads
it: the sampling instant is ck0's mean rising crossing over the compared
window plus the slicer's aperture delay (86.5 ps at ss_hot, in steady
state), and ``hibex-measure`` reads the height and margin at it. It is drawn
by ``doc/plots/lane_eye.py`` from that run's folder.

.. image:: lane_eye.png
   :alt: slicer-input eye at ss_hot, lane on transistors beside the link model

Area
----

Area is reported and not binding.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Block
     - Area
     - Source
   * - CTLE with its adders, drawn
     - 19,529 um2 (105.3 x 185.4 um)
     - ``layout/ctle.py``, lvs of the CTLE configuration in the CI run on
       commit 92caf0f
   * - logic, routed
     - 139,457 um2 die (373.4 um square), 5923 cells of 53,602 um2, 39 % of
       the core, besides tap and fill cells
     - stock OpenROAD flow on sky130hd, final report of the logic_flow
       bench (``signoff sim``) on commit b9579a2
   * - other analog cells
     - not drawn
     -

What was not run
----------------

- The lane at the crossed corners, and the lane with mismatch. Crossings
  were run for the agc, pad and slicer benches, the code sweep, the CTLE
  deck and the word-order deck (``runs/``), and mismatch for the slicers,
  the chain's offset and the offset run through the logic's calibration.
- A 2 Gb/s lane at ss_hot without edge errors, and any divider mended for a
  1 GHz clock.
- The logic's timing at 150 C, for which the kit has no Liberty.
- The pad-to-word latency as one figure, and any error rate on
  transistors beyond the 136 compared bits.
- Noise in a transient run. The model adds it from the ``.noise`` figure.
- Wire resistance in the CTLE's extraction, which holds capacitance only.
- The model's bathtub at tt and ff_cold, and a bathtub with the slicers'
  mismatch offsets.
- The bathtub at ss_hot and the bring-up trace on the present cells. Both
  come from the CI run on commit 92caf0f, before the interpolator's decode
  was redrawn and the slicers' thresholds were read in steady state, and
  neither was run again.

Link budget at ss_hot
---------------------

The budget runs from the transmitter through the channel, the CTLE and the
gain loop to the eye at the slicer input, then takes off the noise, the
offset left after calibration and every jitter term, and ends on the
sampling margin at an error rate of 1e-12. We set it at ss_hot, where the
eye is smallest, and compare it with the model's bathtub at the same corner.
Each term names its run. The plan's budget is given beside the figure, and
"(plan)" in place of a figure marks a term that no run measures. At 1e-12 a
Gaussian term counts 7.03 sigma a side.

.. list-table:: Swing and vertical terms
   :header-rows: 1
   :widths: 30 26 44

   * - Term
     - ss_hot
     - Source
   * - transmitter
     - 800 mVppd open circuit, 400 mVppd into the pair, 80 ps edges
     - bench transmitter, as the specification sets it
   * - channel loss
     - 16.0 dB at 800 MHz and 0.30 dB at DC, so the eye at the pads is
       closed (-12 mV)
     - ``benches/channel.sp`` AC run (channel notes), the same at every
       corner, and the PRBS7 eye at the pads (CTLE notes, schematic)
   * - CTLE
     - 12.28 dB of boost (-2.97 dB at DC, +9.31 dB at 800 MHz)
     - ctle_ac, extracted CTLE, ``signoff run signoff/ctle.toml`` on
       commit f09e894
   * - offset DAC ahead of the VGA
     - +-67.9 mV of range. The chain's offset is 8.0 mV rms, so 4 sigma lies
       inside the range with 24.5 mV to spare
     - block measurements of the lane run at ss_hot (commit c4d8ebd), and
       ``runs/offset_run/chain_ss_hot.txt`` (12 seeds, extracted CTLE)
   * - gain loop
     - vctrl settles at 690.2 mV, the VGA takes about 248 mVppd from the
       CTLE and holds 414.1 mVppd at the slicer input, -0.71 dB from tt at
       27 C, with 14.6 dB of gain left below and 8.9 dB above
     - agc run at ss_hot and 150 C, extracted CTLE (``signoff sim
       signoff/hibex.toml agc --corner ss_hot --at temp=150`` on commit
       4b31dfe, the same figures as on b8b367b)
   * - eye height at the slicer input, noiseless
     - 294.4 mV at the trained code, 285.8 mV worst of the code and one step
       either side (model 308.8 mV, and 283.8 mV as the model's
       peak-distortion bound from its pulse)
     - lane run at ss_hot in the CI run on commit 2a57b61, transistors,
       extracted CTLE
   * - noise
     - 1.99 mV rms at the slicer input, 14.0 mV a side at 1e-12 (plan: 10 mV
       a side)
     - ``.noise`` runs of the blocks run at ss_hot (commit c4d8ebd),
       interpolated to the vctrl where the model's loop settles
   * - offset left after calibration
     - 6.0 mV worst (3.6 mV rms) after the logic's calibration at 150 C
       and 2.5 mV worst in the slicer bench. Cooled to -40 C at fixed codes
       with the loop resettled, 15.8 mV worst (plan: 2 mV)
     - ``runs/offset_run/ss_hot.txt`` (12 seeds, schematic, made before the
       DAC was widened and not run again) and the slicer run on commit
       b5b1282
   * - slicer sensitivity
     - 0.0055 mV, the smallest input whose decision the slicer's SR latch
       holds before its clock falls and resets it, so that q is ready for the
       deserialiser's capture on the next rising edge (plan: 10 mV)
     - blocks run at ss_hot (commit c4d8ebd), schematic (slicer notes)
   * - level of the timing mask
     - +-20.0 mV measured (noise and calibrated offset), +-22 mV planned
       and +-29.8 mV after the move to -40 C
     - sum of the rows above
   * - vertical margin at 1e-12
     - 131 mV a side (150.9 - 14.0 - 6.0), 121 mV after the move to -40 C
     - from the rows above

The timing terms are peak to peak. The noiseless eye width at the mask level
comes from the waveform of the lane run at ss_hot (commit c4d8ebd), read
here by ``hibex-measure margin`` at thresholds of +-20.0, +-22 and +-29.8 mV
about the lane's own sampling instant (the narrower side of the two signs
is kept on each side). The crossings move by 1.03 to 1.05 ps a mV there.

.. list-table:: Timing terms at 1e-12 (1 UI = 625 ps)
   :header-rows: 1
   :widths: 30 14 14 42

   * - Term
     - Plan (UI)
     - ss_hot (UI)
     - Source
   * - eye width at +-22 mV, noiseless
     - at least 0.47
     - 0.720 (450 ps)
     - lane run at ss_hot, transistors, extracted CTLE: 252.0 ps left and
       198.0 ps right of the instant (0.727 UI at +-20.0 mV, 0.693 UI at
       +-29.8 mV, 0.793 UI at 0 V)
   * - random jitter, 1.5 ps rms
     - 0.034
     - 0.034 (21.1 ps)
     - assumed by the specification, not measured
   * - sinusoidal jitter, 0.25 UIpp at 20 MHz
     - 0.25
     - 0.25
     - applied. The CDR slews at most 7.8e5 UI/s against the sinusoid's
       1.6e7 UI/s, so it follows almost none of it
   * - 300 ppm frequency offset
     - 0
     - 0
     - taken up by the CDR's frequency register, which reaches 5.9e5 UI/s
       against the 4.8e5 UI/s of 300 ppm (``rtl/README.md``). The logic
       bench locks at +-300 ppm with no bit error (model, made-up figures),
       and what is left shows as hunting
   * - interpolator step
     -
     - 0.0315
     - code sweep of the blocks run at ss_hot (commit c4d8ebd), schematic:
       the fitted slope, with 0.0468 UI as the largest single step. It
       sets the hunting below
   * - CDR hunting
     - 0.06
     - 0.063 (2 steps)
     - the code moves at most one step an update and hunts over at most two
       (logic bench hunting case, model, made-up figures)
   * - interpolator INL
     -
     - 0.033
     - code sweep of the blocks run at ss_hot, schematic. It enters through
       the quadrature and step rows and is not added again
   * - quadrature error, edge to data, both sides
     - 0.08
     - 0.020 (2 x 6.4 ps)
     - phases of the same sweep (``pi_phases.txt``), worst of 64 codes of
       ck90 against ck0 and of ck270 against ck180, less a quarter period
   * - clock duty-cycle error
     - 0.02
     - 0.012 (7.6 ps)
     - the same phases, worst of ck180's rising edge against ck0's plus
       1 UI. ck0's own duty cycle reaches 0.047 UI in the clock-path sweeps
       (``signoff/pending``), but the slicers sample on rising edges
   * - slicer aperture window
     - 0.03
     - 0.03 (plan)
     - not measured. The aperture delay (86.5 ps) is measured and placed in
       the sampling instant of the lane and the model
   * - quarter-turn map error
     -
     - none
     - the model takes the phase of every code at the four pins from its
       run's own code sweep, so no code is mapped by a quarter turn
   * - jitter terms, sum
     - 0.474
     - 0.409 (256 ps)
     -
   * - **sampling margin at 1e-12, budget**
     - at least 0
     - **0.311 (194 ps), 0.156 UI a side**
     - eye width less the sum, 0.318 UI at +-20.0 mV and 0.284 UI after
       the move to -40 C

The model's bathtub at ss_hot comes from the CI run on commit 92caf0f and
was not run again after the interpolator's decode was redrawn and the
slicers' thresholds were read in steady state, so it sits beside that run's
budget and not the one above. It ran ``hibex-model bathtub`` on the ss_hot
parameter file of that run (``model_parameters.txt`` of its lane and blocks
runs, which were the same file), with 2^20 bits a point, seed 1 and the
bathtub's own settings: it trains the logic, holds the trained codes (PI
code 45, DAC 0, trims 0) and vctrl (686.4 mV), and moves every data sampling
instant from -0.5 to +0.5 UI in steps of 1/32 UI, with 1.99 mV rms of noise
and 1.5 ps rms of random jitter and no sinusoid or frequency offset. Its
phase table held the quadrature and duty-cycle errors that that run's
blocks bench measured in its clock sweep, mapped to code 45 by the quarter
turn (-2.3 and -0.5 ps there, against -6.9 and -9.0 ps in the readings of
that run's pi bench, both computed from its phase tables), and its slicers
held the nominal cell's offset. The run took 25 CPU s, and
``doc/plots/bathtub.py`` draws it.

.. list-table:: Against the model's bathtub (CI run on commit 92caf0f)
   :header-rows: 1
   :widths: 46 18 36

   * - Figure
     - ss_hot
     - Source
   * - estimated log10 error rate at the trained instant
     - -1367
     - bathtub, model, 1.99 mV rms of noise and 1.5 ps rms of random jitter
   * - eye width at an estimated 1e-12
     - 0.750 UI (469 ps), from -0.406 to +0.344 UI
     - bathtub, model, read to its 1/32 UI step
   * - less the terms that the bathtub leaves out: sinusoid 0.25, hunting
       0.063, aperture 0.03, calibrated offset 0.020 (2 x 6.0 mV at
       1.04 ps a mV)
     - 0.363 UI
     - that run's budget
   * - **sampling margin at 1e-12 from the bathtub**
     - **0.387 UI (242 ps)**
     - against 0.290 UI in that run's budget
   * - estimated log10 error rate of the jitter case, CDR running
     - -535
     - blocks, model: 0.25 UIpp at 20 MHz, 300 ppm, 1.5 ps rms, 1.99 mV rms,
       2^20 bits

The bathtub left 0.097 UI more than that run's budget, because it combines
the noise and the random jitter as Gaussian terms at each bit's own margin
where the budget adds them at full size, and because it sees the quadrature
and duty-cycle errors of the trained code only, where the budget takes the
worst of 64 codes. Both left margin at 1e-12, and the jitter case, which
runs the CDR with the sinusoid and the frequency offset, estimated far below
it. These are estimates from the model and the budget. The transistor lane
at ss_hot compared 136 bits with no error (lane run on commit c4d8ebd).

.. image:: bathtub.png
   :alt: estimated log10 error rate against the data sampling instant at ss_hot
