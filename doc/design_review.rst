Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second review of the plan followed. The
first transistor lane was then reviewed from its netlists, waveforms, pending
list and bench costs, and the revised plan once more by a reviewer with the
specification, the plan and the first lane's notes. The signed-off slice
was reviewed from its netlists, the waveforms and logs of a clean-clone CI
run, the pending list and logic and model cases that the benches never ran,
and the revised plan and the revised CDR each went to one more reviewer. Each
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
       ``interpolator_max_step`` from the blocks bench's clock sweep at
       every corner (in place); the planted weight-bit fault fails
       ``interpolator_inl`` (in place)
   * - DR-9
     - A binary code glitches at 15-16 and 63-0 and can send a runt pulse
       into the divider.
     - margin
     - Gray code, one unit cell switched a step, a sign changing only at zero
       weight.
     - the blocks bench's clock sweep steps every boundary and the wrap
       with the divider, slicers and deserialisers as loads, with
       ``interpolator_max_step`` and ``interpolator_divider`` at every
       corner (in place); the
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
     - blocks bench's clock sweep at every corner (in place); the
       alternation came from the 1.5-period sweep reading edges before the
       step, and the circuit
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
     - One bias fixture for every bench (``bench_bias`` in
       ``benches/bench_sources.sp``).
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

The change that let the lane, blocks, agc and pi benches share one
interpolator sweep and one gain-loop search a corner (sign-off time notes) was
reviewed by a reviewer who had only the specification, the plan and a
description of the change.

This review is superseded. The sharing was removed after the review of the
signed-off slice (DR-28): every bench now makes all that it reads in its own
run folder, nothing is cached, no ngspice run takes a slot, and the pi bench's
sweep is made inside the blocks bench. RC-1, RC-2, RC-3, RC-7, RC-8 and RC-10
therefore no longer apply, because no result is shared and no slot exists.
RC-4 and RC-5 concern the agc bench's own search and still hold, and RC-6
still holds for the sweep that each blocks and lane run makes. RC-9's CPU
figures were taken with the sharing, and DR-43 replaces it.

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
     - no longer applies, since no result is shared (DR-28)
   * - RC-2
     - A cache that outlives a run would reuse another landing's simulations.
     - model from another run
     - ``make check`` empties ``build/shared`` before the sign-off run; a
       fault's copy takes the run's own.
     - no longer applies, since nothing is cached (DR-28)
   * - RC-3
     - The first run to ask makes the result and carries its CPU; a maker
       that is killed could leave waiters hanging or a partial result.
     - CPU limit, schedule
     - flock, released when a process ends, and an atomic rename of the
       result; a failed maker leaves the next run to make it.
     - no longer applies, since each run makes its own results (DR-28); the
       lane's CPU is printed by ``.ci/run`` (sign-off time notes)
   * - RC-4
     - Search runs reused as restoring points near the root would let
       agc_restoring flip.
     - agc_restoring
     - Only held PRBS7 runs within 1 mV of the settled vctrl +-20 mV or at a
       range end stand for a restoring point (about 7 nA of 58 to 140 nA).
     - still holds: the agc bench prints the points it takes from its own
       search (in place)
   * - RC-5
     - A root taken at a pair's midpoint could be 20 mV off.
     - model agreement
     - The root is interpolated in surveyed dB between the pair's runs, and
       the search fails after five pairs.
     - still holds: ``agc.settle_vctrl`` (in place)
   * - RC-6
     - The phase table is read two periods after each change, while the lane
       holds one code for 100 ns, so a slow tail would move the model's
       sampling instant.
     - model agreement
     - The same two-period reading as the blocks bench's own sweep before;
       codes that two segments read (after 12 ns and after two periods)
       agree within ``pi_repeat_spread_ps``.
     - still holds for each run's own sweep: rows
       ``model_sampling_margin`` and ``model_eye_height`` (in place); 20
       periods on each side of codes 15 to 16 and 16 to 17 at
       tt, ss_hot and ff_cold (``make pi-settle-run``): within 1.5 ps 2.3
       periods after a change and 23 ns after start-up at ss_hot, within
       0.5 ps after 4.8 periods and 31 ns (interpolator bench notes)
   * - RC-7
     - A search shared between clocked and unclocked slicer decks would mix
       two circuits.
     - model agreement
     - Every search runs the one deck, slicers unclocked (gain loop notes).
     - no longer applies, since no search is shared (DR-28)
   * - RC-8
     - Lock files that mark a slot by existing, or a waiter that holds one,
       could deadlock.
     - CI
     - flock slots held only while ngspice runs; the flow, the builds and
       the plain deck benches take none.
     - no longer applies, since no slot exists (DR-28)
   * - RC-9
     - No CPU budget shows that the change reaches 45 minutes.
     - CI time
     - CPU of each bench from the CI run, with the critical path.
     - superseded by DR-43: the CI run on commit e1361b7 (43 minutes, sign-off
       time notes) had results shared; CI's CPU in the sign-off time notes
   * - RC-10
     - The slot count must suit the faults and be the command's own option.
     - faults
     - ``signoff run -j``, the core count rounded up to a multiple of the
       slice's three faults; the layout fault stays in the CTLE's
       configuration.
     - no longer applies: ``make check`` gives ``signoff run`` the core
       count, since no slot exists

Review of the signed-off slice
------------------------------

The slice as signed off, with every specification row met and results shared
between benches, was reviewed from its netlists, the waveforms and logs of a
clean-clone CI run, the pending list and logic and model cases that its
benches never ran (DR-28 to DR-40). The revised plan then went to a reviewer
who worked cases by hand (DR-41 to DR-45), a jitter sweep on the ss_hot lane's
model parameters gave DR-46, and the revised CDR went to one more reviewer
(DR-47 to DR-51).

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-28
     - Benches read the sweep, search and block measurements that another
       bench had left in ``build/shared``, so a planted fault's copy could be
       judged on the clean circuit.
     - blocks sign-off
     - Every bench makes all that it reads, nothing is cached, and no bench
       waits for another.
     - every bench's own run folder (in place, with ``benchlib.shared_result``
       and the slots and their tests removed); CPU of each bench printed by
       ``.ci/run``, against its aim in the sign-off time notes; the
       logic_flow bench
       runs the flow from an empty folder and ``make check`` no longer
       starts it (in place, 768 CPU s on commit b9579a2)
   * - DR-29
     - The blocks bench read each slicer threshold at the first decision
       after reset, which overstates the trim against calibration with a
       running clock, and since every lane trains with no mismatch the error
       never showed.
     - model agreement
     - The trim table is read in steady state, and a recorded lane with a
       mismatch seed trains to non-zero codes on transistors.
     - the blocks bench's trim table in steady state (``benches/slicers.py``,
       slicer notes) (in place); ``make lane-mismatch`` with seed 4
       (``runs/lane_mismatch/``, outside CI): 0 errors in 136 bits at both
       corners with DAC -2 and non-zero trims, residuals within 3.08 mV at
       ff_cold; at ss_hot the residual read stops on overlapping decisions
       (pending ``lane-mismatch-residual``)
   * - DR-30
     - The slicer's threshold depends on its last decision, which is
       pattern-dependent offset that neither the model nor the timing mask
       carries.
     - vertical margin
     - Every internal node, the trim loads included, resets within the reset
       phase, and a row on the drawn slicer holds the shift to 2 mV.
     - own row ``slicer_memory`` in ``signoff/slicer.limits.toml``, with
       ``benches/slicer_memory.sp`` and the drawn slicer (to come, pending
       ``slicer-configuration`` and ``slicer-decision-memory``); the blocks
       bench prints the largest shift over the trim codes (in place). With
       the drain resets at 2 um (commit acf5bc8) a drain node with its whole
       trim load is back within 20 mV of vdd at ss, 1.71 V and -40 C, and
       the blocks bench's largest shift reads 0.08, 0.10 and 0.08 mV at tt,
       ss_hot and ff_cold (CI run on commit 2a57b61, schematic) against
       2.85, 6.57 and 1.55 mV before (slicer notes)
   * - DR-31
     - The slicer's sensitivity was the bench's smallest step, because a
       noiseless latch resolves any input given time.
     - eye budget
     - Sensitivity is the smallest input that still resolves in time for the
       deserialiser's capture at ss_hot.
     - the blocks bench's sensitivity, the smallest input whose decision the
       SR latch holds before the reset phase (``benches/slicers.py``, slicer
       notes) (in place); the datasheet's figure from the blocks bench at
       ss_hot on commit 87331b8 (schematic). At tt and ff_cold it reads the
       solver's floor
   * - DR-32
     - READY has no way out, so it stays high beyond 300 ppm and after the
       data stop while errors mount.
     - blocks fault handling
     - READY falls with a lock-lost code when the data stop, when the
       frequency register sits at its limit or when the running checker
       loses synchronisation, and the sequencer starts again.
     - logic-bench cases at 500 ppm and with data lost after READY (to come
       with the logic's harness and tracking work, pending ``hibex:spec:*``)
   * - DR-33
     - Heavy jitter from power-up upsets the data detector's count of
       transitions, so bring-up ends in NO_DATA with data present.
     - diagnosis
     - Data are detected from transitions on the data and edge slicers
       together, whatever the phase.
     - a logic-bench case with heavy jitter from power-up (to come, as DR-32)
   * - DR-34
     - At 2 Gb/s and ss_hot the divider's reset hand-off misses a quarter
       period, so the later deserialisers start a period late.
     - blocks prbs_2g
     - The hand-off meets a 250 ps quarter period at ss_hot with margin.
     - ``make lane-2g`` at tt, ss_hot and ff_cold and the word-order deck at
       1 GHz (to come, pending ``stretch-prbs-2g``)
   * - DR-35
     - With cal_en high the drawn CTLE passes data through the coupling
       inside its pass devices, so a transmitter that keeps sending disturbs
       calibration.
     - calibration
     - The drawing keeps the isolation above 50 dB.
     - ``cal_isolation_db`` of ``ctle_ac`` on the extraction, printed in the
       CTLE's run but held by no row; the redrawn CTLE (to come, pending
       ``budget-cal-isolation``)
   * - DR-36
     - A move in temperature at fixed codes after calibration leaves the
       slicers' offsets far beyond the offset budget.
     - offset in the field
     - None in this round. A later mode recalibrates or tracks the offset
       while READY.
     - pending ``budget-offset-temperature`` (``make offset-run``, outside
       CI)
   * - DR-37
     - ck0's duty error exceeds its budget at ss_hot and ff_cold and closes
       alternate eyes.
     - timing mask
     - With the 2 Gb/s work.
     - pending ``budget-clock-duty`` (to come)
   * - DR-38
     - hibex-model accepted settings that describe no link, hanging on one
       and printing error-free figures for others.
     - every model figure
     - Each is refused with a message and a non-zero exit.
     - model tests ``commands_refuse_settings_that_mean_nothing`` and
       ``link_settings_at_their_bounds`` (in place)
   * - DR-39
     - The logic bench passed cases that checked nothing, and a missing case
       file exited 0.
     - blocks the logic bench
     - Each is a failure.
     - model tests ``logic_refuses_cases_that_mean_nothing`` and
       ``tracking_without_ready_is_a_miss`` (in place)
   * - DR-40
     - hibex-measure read a last line cut before its exponent as a number.
     - every waveform figure
     - A last line without its end of line is refused.
     - measurement tests ``cut_last_line_fails``, ``garbled_lines_fail`` and
       ``interpolator_refuses_a_cut_schedule`` (in place)
   * - DR-41
     - Over-equalisation closes the eye from above and below, so a choice by
       eye width keeps the long harness setting at 4 m.
     - blocks harness_setting
     - The choice follows the vertical opening, scanned by stepping the
       slicers' thresholds together, and the width breaks ties.
     - ``harness_setting`` and a logic-bench case where each setting wins
       (to come, pending ``hibex:spec:harness_setting``)
   * - DR-42
     - The rectifier sees the equalised waveform, so the harness setting
       moves the settled gain by several dB and a search in the other
       setting starts the lane far off.
     - blocks swing_hold and drift at short harnesses
     - At least 3 dB of VGA range beyond the settled point in both settings
       at 4, 10 and 15 m, and the short lane's search runs after training in
       the chosen setting.
     - agc figures in both settings and the short lane's drift (to come,
       pending ``hibex:spec:prbs_short_harness`` and the other short-harness
       rows)
   * - DR-43
     - The first CPU table could not hold the benches once nothing was
       shared.
     - blocks landing on 2 cores
     - A table from measured floors, the interpolator's figures from the
       blocks bench's own sweep, and the short-harness lane as a recorded
       make target.
     - CPU printed by ``.ci/run`` and the blocks bench's own sweep (in
       place); each bench's CPU in the sign-off time notes; the
       short-harness lane (to come)
   * - DR-44
     - A lane run could not hold its bits, search and sweep in 1,000 CPU s.
     - blocks cpu-lane
     - 1,300 CPU s a lane run.
     - the lane's CPU printed by ``.ci/run`` (in place): 1303 s at ss_hot,
       1469 and 1599 s at tt and ff_cold; 604 to 794 s in the CI run on
       commit 0d4c416
   * - DR-45
     - A memory row at the chosen code of an unmismatched slicer reads near
       code 0, where the memory is smallest.
     - slicer_memory's reach
     - The row takes the worst of codes -15, 0 and +15, and ss at 1.71 V and
       -40 C is a fourth corner.
     - ``slicer_memory`` and the ``ss_cold`` corner in
       ``signoff/slicer.limits.toml``; the bench and the drawn slicer (to
       come, pending ``slicer-configuration``)
   * - DR-46
     - 300 ppm takes most of the CDR's slew, so it tracks little sinusoidal
       jitter at any frequency.
     - jitter tolerance
     - A loop that slews about one step every two words with its hunting
       inside 0.06 UI, a row at 1 UIpp and 300 kHz, and a tolerance curve in
       the datasheet.
     - ``jitter_tolerance_tracking`` and the datasheet's curve (to come,
       pending ``hibex:spec:jitter_tolerance_tracking``)
   * - DR-47
     - At one step every two words the staircase and the stale update hunt
       past the timing mask's 0.06 UI.
     - blocks the tracking row
     - At most one step a word, with the proportional gain set against the
       latency.
     - the tracking-error row (to come, as DR-46)
   * - DR-48
     - With the interpolator's INL at its limit the slowest codes fall behind
       the sinusoid's steepest slope.
     - tracking at a legal interpolator
     - The slew is budgeted on the slowest 8-code span, and a logic-bench
       case carries INL at its limit.
     - that logic-bench case (to come, as DR-46)
   * - DR-49
     - The frequency register cannot hold 300 ppm and the tracked sinusoid,
       so a lock-lost rule on time at the limit fires on a legal input.
     - blocks the lock watch (DR-32)
     - One step a word, which needs about half the register, and the rule
       counts time at the limit over several consecutive lock windows.
     - logic-bench cases at 300 kHz on 300 ppm and beyond the register's
       range (to come, as DR-46)
   * - DR-50
     - A faster integral path moves each margin-scan point by several codes,
       and a point beyond the eye's wall loses PRBS synchronisation, which
       the lock watch would take for lost lock.
     - blocks the margin scan and the harness choice
     - During a point the frequency is held at its 32-update average with
       the dwell sized from it, and the lock watch ignores the checker while
       a scan runs.
     - logic-bench case ``margin_scan`` against a known eye (in place for
       the present loop, to come with the faster one)
   * - DR-51
     - The eye alone tolerates so much jitter that a tracking row on error
       rate passes a loop that hunts.
     - the tracking row's reach
     - The model prints the peak-to-peak of sampling phase less data phase
       over the same bits, at 300 kHz and at 300 ppm alone, and an own row
       holds it to 0.06 UI.
     - that own row (to come, as DR-46)

Review of the divider's start from a held clock
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CS-1
     - A clock started from a held level brings ck180 within 140 ps of ck90,
       so d1 and e1 start a period late.
     - blocks words
     - The ck180 stage takes run0, and run0 waits for the fourth ck0 edge.
     - ``deser_start_order`` (``make clock-start``)
   * - CS-2
     - Clocks that stand microseconds after div_rst falls let leakage at
       150 C release the deserialisers out of order.
     - blocks words
     - Keepers on sync1 to sync3; sync2_b clears the later flops.
     - ``deser_hold_order`` (``make clock-hold``)
