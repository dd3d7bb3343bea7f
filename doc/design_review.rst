Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second review of the plan followed. Each
finding below keeps its ID. "In place" means the test or run exists and runs
in CI; "block deck" means a plain ngspice deck in ``benches/`` that was run
while designing but is not a sign-off bench; "to come" means the part that
carries it is not built yet and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A swing reference of iref times one poly resistor moves the held swing
       by +1.8 dB at ss, res high, 150 C and -1.6 dB at ff, res low, -40 C.
     - blocks swing_hold
     - The rectifier's replica takes a res_high_po ratio of vdd, so only the
       supply moves the target (+-0.45 dB).
     - agc bench, all nine points, prints ``replica_input_mv``; ``swing_hold``
       (in place)
   * - DR-2
     - Coupling capacitors keep the operating point's charge, so the pad sits
       half a swing off for the whole lane.
     - blocks the lane
     - Floating differential transmitter at zero differential through the
       operating point, DC-coupled to the centre tap.
     - lane prints ``pad_mean_mv``, judged by the own row ``pad_balance``
       (within +-2 mV) (in place)
   * - DR-3
     - Phase against code taken at the interpolator leaves out about 0.3 to
       0.7 UI of clock-path delay, so the lane samples outside the eye.
     - blocks prbs_every_corner, model_sampling_margin
     - Phase is measured from the bench clock source to the slicer clock pins
       with real loads; the data delay runs from the transmitter to the
       slicer input, flight time included.
     - lane prints ``sampling_offset_ps`` (in place); model_sampling_margin
       (to come, with the model)
   * - DR-4
     - Settled-vctrl searches carrying the 71 ns flight cost 16 to 21 CPU
       hours a CI run.
     - schedule, time-outs
     - Flight time only in the lane; three held runs of a 10 ns pre-roll and
       one PRBS7 period; bench-clocked slicers in agc.
     - CPU time of each bench recorded at each landing (in place)
   * - DR-5
     - Eye width and eye height judged on the whole eye pass an eye that is
       too small at the sampling point.
     - blocks jitter_tolerance
     - A mask at ss_hot: 0.47 UI wide at +-22 mV and 120 mV high at the
       centre.
     - model eye width at the mask level and jtol at ss_hot (to come)
   * - DR-6
     - CDR latency makes a bang-bang loop hunt 0.16 to 0.22 UIpp; a snapshot
       code can sit 2.5 codes off lock.
     - blocks jitter_tolerance, eye_height_slow_hot
     - One code step every four words at most, fractional integral path, the
       lane takes the rounded mean code of the last 16 words, eye height at
       the code and one step either side.
     - lane prints ``eye_height_mv`` at three instants, each judged (in
       place); logic-bench lock case (to come)
   * - DR-7
     - Calibration with the VGA outputs shorted leaves 10 to 14 mV sigma of
       front-end offset untrimmed.
     - margin
     - AGC, hold, then CAL with the CTLE's first-stage gates isolated from
       the pads and tied to vcm; the trim spans +-60 mV.
     - ``cal_isolation_db`` of ``benches/ctle_ac.sp`` (block deck); the
       recorded pad-to-slicer offset run with 12 seeds (to come)
   * - DR-8
     - Interpolator linearity rested on an edge rate nobody set; the mean-step
       row could not fail.
     - blocks interpolator rows
     - clock_rx holds edges near 200 ps; the step row is the fitted slope;
       a locked row bounds the largest single step.
     - pi bench at every corner (to come)
   * - DR-9
     - A binary code glitches at 15-16 and 63-0 and can send a runt pulse
       into the divider.
     - margin
     - Gray code, one unit cell switched a step, a sign changing only at zero
       weight.
     - ``benches/pi_sweep.sp`` steps every boundary and the wrap (block
       deck); pi bench with the largest-step and lost-cycle rows (to come)
   * - DR-10
     - A margin scan with the whole CDR frozen drifts one code every 104 bits
       at 300 ppm.
     - schedule
     - Only the proportional path is frozen during a scan.
     - logic-bench case at +-300 ppm (to come; see the second review, case 3)
   * - DR-11
     - A tanh-law steering pair spreads the loop bandwidth fivefold.
     - settling, pattern rejection
     - Exponential-control VGA, gain in dB linear in vctrl.
     - agc bench prints ``loop_bandwidth_mhz`` at every point (in place)
   * - DR-12
     - A held-run search that finds rect = ref misses the OTA's offset and
       finite gain by 0.26 to 1 dB.
     - swing_hold, model agreement
     - Held runs force vctrl and find where the loop amplifier's mean output
       current is zero.
     - lane prints ``vctrl_drift_mv`` over the compared bits (in place)
   * - DR-13
     - Deserialiser reload races clk_div4, and a slipped edge bit never shows
       when only data is compared.
     - blocks the lane
     - Each deserialiser loads on its own phase and is retimed onto clk_div4;
       the lane checks every edge bit where no transition occurs.
     - locked row ``edge_path`` (in place)
   * - DR-14
     - A divider in reset gives the logic no clock, and a divider reset from
       that logic stops its own clock.
     - bring-up
     - div_rst from power-on reset, released first; the logic's reset is
       released on word_clk after the clock starts.
     - divider and deserialisers reset from div_rst in the lane (in place);
       Icarus reset test and logic-bench case (to come). The deserialisers
       start in phase order only when div_rst falls in a window of ck0, so a
       synchronised release is still to come (pending ``deser-reset-window``)
   * - DR-15
     - Long runs reach the first CTLE stage at about +-193 mV and compress by
       24 %.
     - model agreement
     - The first stage stays within 1 dB of linear to 400 mVppd.
     - ``stage1_p1db_dc_mvppd`` of ``benches/ctle_ac.sp`` (block deck);
       blocks bench print of the 1 dB point at every corner (to come)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A loop amplifier with swapped inputs settles at the same forced vctrl,
       so the held search and a short lane both pass while silicon runs to a
       rail; a loop that cannot leave a rail hides the same way.
     - swing_hold on silicon
     - The agc bench forces vctrl at each end of its range and on either side
       of the settled value and prints the loop amplifier's mean current,
       signed toward the settled value.
     - own row ``agc_restoring``, every value at least 1 nA (in place)
   * - 2
     - With no data at power-up the loop runs to full gain, CAL trims the
       chain there, and the offset left after the gain falls exceeds 12 mV
       with no error code.
     - residual offset
     - After the first CDR lock the sequencer repeats the AGC wait and CAL
       once and reacquires before READY; a late-data case in the logic bench.
     - to come with the logic (pending ``logic-late-data``)
   * - 3
     - During a margin scan the live integral path treats the offset edge
       votes as frequency and walks the code back, so the scan reports the
       wrong margin.
     - margin scan result
     - The integral register stops updating during each scan point while its
       stored frequency still drives the code; relock between points; a
       logic-bench scan against a known eye.
     - to come with the logic (pending ``logic-scan-integral-freeze``)
   * - 4
     - A reference search at the corner's own supply cancels the supply's
       -0.45 dB, so a loop with -1.75 dB of true error reports -1.3 dB.
     - swing_hold
     - The reference search always runs at 1.8 V, tt, 27 C, typical resistor
       and capacitor sections.
     - agc bench prints ``reference_vdd_v``, judged by the own row
       ``agc_reference_supply`` (in place)
