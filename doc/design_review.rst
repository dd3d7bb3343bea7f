Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second review of the plan followed. The
first transistor lane was then reviewed from its netlists, waveforms, pending
list and bench costs, and the revised plan once more by a reviewer with the
specification, the plan and the first lane's notes. Each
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
     - lane prints ``sampling_offset_ps`` and the model's
       ``model_sampling_offset_ps``; ``model_sampling_margin`` (in place)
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
     - blocks bench prints ``jtol_log10_ber`` at every corner, judged by
       ``jitter_tolerance`` (in place); the eye width at the mask level with
       the worst trim residual (to come with the datasheet's link budget)
   * - DR-6
     - CDR latency makes a bang-bang loop hunt 0.16 to 0.22 UIpp; a snapshot
       code can sit 2.5 codes off lock.
     - blocks jitter_tolerance, eye_height_slow_hot
     - One code step every four words at most, fractional integral path, the
       lane takes the rounded mean code of the last 16 words, eye height at
       the code and one step either side.
     - lane prints ``eye_height_mv`` at three instants, each judged, at the
       rounded mean code of the last 16 words (in place); logic-bench case
       ``hunting``, locked without jitter within two codes (in place)
   * - DR-7
     - Calibration with the VGA outputs shorted leaves 10 to 14 mV sigma of
       front-end offset untrimmed.
     - margin
     - AGC, hold, then CAL with the CTLE's first-stage gates isolated from
       the pads and tied to vcm; the trim spans +-60 mV.
     - ``cal_isolation_db`` of ``benches/ctle_ac.sp`` (block deck); the
       logic-bench calibration cases (in place); ``make offset-run`` with 12
       seeds at ss_hot, ff_cold and ff at 1.71 V and 150 C (outside CI,
       ``runs/offset_run/``): the residual stays within 6.1 mV at the
       calibration temperature, and a move to the other end of the
       temperature range at fixed codes leaves up to 27.6 mV (pending
       ``budget-offset-temperature``)
   * - DR-8
     - Interpolator linearity rested on an edge rate nobody set; the mean-step
       row could not fail.
     - blocks interpolator rows
     - clock_rx holds edges near 200 ps; the step row is the fitted slope;
       a locked row bounds the largest single step.
     - ``interpolator_inl``, ``interpolator_step`` and
       ``interpolator_max_step`` from the pi bench at every corner (in
       place); the planted weight-bit fault fails ``interpolator_inl`` (in
       place)
   * - DR-9
     - A binary code glitches at 15-16 and 63-0 and can send a runt pulse
       into the divider.
     - margin
     - Gray code, one unit cell switched a step, a sign changing only at zero
       weight.
     - the pi bench steps every boundary and the wrap with the divider,
       slicers and deserialisers as loads, with ``interpolator_max_step``
       and ``interpolator_divider`` at every corner (in place); the
       interpolator's generator checks every code and step of its decode at
       switch level, glitches included (``tests/test_phase_interp_decode.py``)
   * - DR-10
     - A margin scan with the whole CDR frozen drifts one code every 104 bits
       at 300 ppm.
     - schedule
     - Only the proportional path is frozen during a scan.
     - logic-bench case ``margin_scan`` at 0 and +-300 ppm (in place)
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
       Icarus reset test ``logic_reset`` and logic-bench case
       ``reset_in_operation`` (in place). The deserialisers start in phase
       order only when div_rst falls in a window of ck0, so a synchronised
       release is still to come (pending ``deser-reset-window``)
   * - DR-15
     - Long runs reach the first CTLE stage at about +-193 mV and compress by
       24 %.
     - model agreement
     - The first stage stays within 1 dB of linear to 400 mVppd.
     - ``stage1_p1db_dc_mvppd`` of ``benches/ctle_ac.sp`` (block deck);
       the blocks bench prints the first stage's 1 dB point at every corner
       (in place)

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
     - logic-bench case ``late_data`` (in place)
   * - 3
     - During a margin scan the live integral path treats the offset edge
       votes as frequency and walks the code back, so the scan reports the
       wrong margin.
     - margin scan result
     - The integral register stops updating during each scan point while its
       stored frequency still drives the code; relock between points; a
       logic-bench scan against a known eye.
     - logic-bench case ``margin_scan`` (in place)
   * - 4
     - A reference search at the corner's own supply cancels the supply's
       -0.45 dB, so a loop with -1.75 dB of true error reports -1.3 dB.
     - swing_hold
     - The reference search always runs at 1.8 V, tt, 27 C, typical resistor
       and capacitor sections.
     - agc bench prints ``reference_vdd_v``, judged by the own row
       ``agc_reference_supply`` (in place)

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-16
     - At ff, 1.89 V, 150 C the loop settles 25 mV under the top of the VGA's
       range, and past the top the gain folds, so a loop started there
       latches at the rail.
     - swing_hold, start-up
     - The VGA's control law moves down by vdd/12 with a wider gain pair, so
       at least 3.1 dB of gain remains beyond the settled point at both ends
       at every locked point; loop_amp's output is clamped to 1/4 to 11/12
       of vdd, inside the VGA's monotonic range.
     - own row ``agc_restoring`` at all nine points; crossed-corner agc runs
       (``make crossed-agc``, recorded in ``runs/crossed_agc/``)
   * - DR-17
     - The lane releases its loop out of equilibrium: vctrl steps 6 to 7 mV
       at release and drifts 27 to 43 mV over the compared bits.
     - model agreement
     - vctrl, rect and ref start at the search's values; hold is released
       after three rectifier time constants of data.
     - own rows ``lane_release_step`` (within +-1 mV) and
       ``lane_vctrl_drift`` (within +-10 mV)
   * - DR-18
     - The deserialisers' word order depends on when the bench releases
       div_rst.
     - bring-up
     - The release is retimed into the ck0 domain inside the divider.
     - ``make div-rst-run`` (``benches/div_rst.sp``, eight release instants
       over one clock period, records in ``runs/div_rst/``, outside CI);
       the lane releases div_rst at a fixed 12 ns (in place)
   * - DR-19
     - The first lane's agc and lane benches alone took 253 CPU minutes.
     - CI time
     - A 1 ns flight in every bench, slicers held in the agc bench once a
       recorded run showed the figures move by under a tenth of their
       margins, and a CPU target a bench.
     - wall and CPU time printed by ``.ci/run``
   * - DR-20
     - The interpolator's steps alternate (9 and 57 ps at ss_hot) in a
       1.5-period sweep.
     - interpolator_max_step
     - The phase must settle within two clock periods; the pi bench reads the
       settled phase and the first edge after each change.
     - pi bench at every corner (in place); the alternation came from the
       1.5-period sweep reading edges before the step, and the circuit
       settled within 0.6 ps two periods after a change (interpolator bench
       notes); with the redrawn decode it settles within 1.5 ps 2.3 periods
       after a change at ss_hot and within 0.5 ps after 4.8
       (``make pi-settle-run``)
   * - DR-21
     - The chain's offset exceeds the trim at 4 sigma.
     - yield
     - Offset DAC ahead of the VGA (DR-26).
     - chain records of ``make offset-run`` (12 seeds at tt, ss_hot,
       ff_cold and ff at 1.71 V and 150 C): the DAC's smallest range exceeds
       4 sigma of the chain's offset by 19 to 24 mV; the logic-bench
       calibration cases (in place); the offset run through calibration
       (outside CI, pending ``budget-offset-temperature``)
   * - DR-22
     - The agc and lane benches returned the iref source resistance to
       different rails.
     - lane start, model agreement
     - One bias fixture for every bench (``benchlib.bias_source_lines``).
     - every bench's deck (in place)
   * - DR-23
     - The revised CPU targets summed to more than CI can give.
     - CI time
     - CI's wall time on 8 cores is the budget, no bench run over 25 CPU
       minutes.
     - wall and CPU time printed by ``.ci/run``
   * - DR-24
     - A release of div_rst retimed on ck0's rising edge alone misses the
       deserialisers' window.
     - bring-up
     - Release synchronised on ck0 and handed on through ck90, ck180 and
       ck270.
     - ``make div-rst-run`` at tt, ss_hot and ff_cold, 0 of 16 words out of
       order at each release instant (outside CI); every lane (in place)
   * - DR-25
     - The held loop amplifier's output, about 8 fF, rails during a hold and
       dumps 3 to 7 mV onto vctrl at release.
     - model agreement
     - While held, a unity-gain copy of vctrl drives the amplifier's output
       node through a second switch.
     - ``benches/loop_hold.sp`` (block deck); own row ``lane_release_step``
   * - DR-26
     - The offset trim sits behind the variable gain, so it covers 1.9 sigma
       at ff and 150 C and is wrong once the gain moves.
     - yield, timing mask
     - A sign-magnitude offset DAC at the CTLE's outputs, searched first on
       the four slicers together; the trims then take their own slicers.
     - chain records of ``make offset-run`` (12 seeds at tt, ss_hot,
       ff_cold and ff at 1.71 V and 150 C): the DAC's smallest range exceeds
       4 sigma of the chain's offset by 19 to 24 mV; the logic-bench
       calibration cases (in place); the offset run through calibration
       (outside CI, pending ``budget-offset-temperature``)
   * - DR-27
     - The restoring current was judged at whichever points the search left.
     - agc_restoring
     - Fixed points 20 mV either side of the settled vctrl and both ends of
       the range.
     - own row ``agc_restoring`` at all nine points (in place)

Review of the shared bench runs
-------------------------------

The change that lets the lane, blocks, agc and pi benches share one
interpolator sweep and one gain-loop search a corner (sign-off time notes) was
reviewed by a reviewer who had only the specification, the plan and a
description of the change.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC-1
     - A key that names subcircuits could miss an edit elsewhere, and a fault
       copy would read the clean result.
     - hides a fault
     - The keys hold the text of the header and of every subcircuit that the
       decks instantiate, and the decks include only that text; the bench
       sources, the measurement tool and the ngspice version are hashed in.
     - ``tests/test_shared_keys.py``: each cell moves exactly the keys whose
       decks simulate it (in place); each bench prints whether it made or read
       a shared result
   * - RC-2
     - A cache that outlives a run would reuse another landing's simulations.
     - model from another run
     - ``make check`` empties ``build/shared`` before the sign-off run; a
       fault's copy takes the run's own.
     - Makefile ``check`` (in place)
   * - RC-3
     - The first run to ask makes the result and carries its CPU; a maker
       that is killed could leave waiters hanging or a partial result.
     - CPU limit, schedule
     - flock, released when a process ends, and an atomic rename of the
       result; a failed maker leaves the next run to make it.
     - ``benchlib.shared_result``; the lane's CPU stays on the pending list
       (``cpu-lane``)
   * - RC-4
     - Search runs reused as restoring points near the root would let
       agc_restoring flip.
     - agc_restoring
     - Only held PRBS7 runs within 1 mV of the settled vctrl +-20 mV or at a
       range end stand for a restoring point (about 7 nA of 58 to 140 nA).
     - agc bench prints the points it reuses (in place)
   * - RC-5
     - A root taken at a pair's midpoint could be 20 mV off.
     - model agreement
     - The root is interpolated in surveyed dB between the pair's runs, and
       the search fails after five pairs.
     - ``agc.settle_vctrl`` (in place)
   * - RC-6
     - The phase table is read two periods after each change, while the lane
       holds one code for 100 ns, so a slow tail would move the model's
       sampling instant.
     - model agreement
     - The same two-period reading as the blocks bench's own sweep before;
       codes that two segments read (after 12 ns and after two periods)
       agree within ``pi_repeat_spread_ps``.
     - rows ``model_sampling_margin`` and ``model_eye_height``
       (in place); 20 periods on each side of codes 15 to 16 and 16 to 17 at
       tt, ss_hot and ff_cold (``make pi-settle-run``): within 1.5 ps 2.3
       periods after a change and 23 ns after start-up at ss_hot, within
       0.5 ps after 4.8 periods and 31 ns (interpolator bench notes)
   * - RC-7
     - A search shared between clocked and unclocked slicer decks would mix
       two circuits.
     - model agreement
     - Every search runs the one deck, slicers unclocked (gain loop notes).
     - ``agc.search_key`` holds the slicer clocking
   * - RC-8
     - Lock files that mark a slot by existing, or a waiter that holds one,
       could deadlock.
     - CI
     - flock slots held only while ngspice runs; the flow, the builds and
       the plain deck benches take none.
     - ``benchlib.simulation_slot`` (in place)
   * - RC-9
     - No CPU budget shows that the change reaches 45 minutes.
     - CI time
     - CPU of each bench from the CI run, with the critical path.
     - sign-off time notes, CPU of each bench in the CI run on commit
       e1361b7 (43 minutes)
   * - RC-10
     - The slot count must suit the faults and be the command's own option.
     - faults
     - ``signoff run -j``, the core count rounded up to a multiple of the
       slice's three faults; the layout fault stays in the CTLE's
       configuration.
     - Makefile ``check`` (in place)
