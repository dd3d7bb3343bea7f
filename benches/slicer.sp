Slicer offset, trim and residual offset after trim, one mismatch sample
Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUT
* The common mode follows 2/3 of the supply, the slicer-input common mode of the
* blocks bench's front runs (1.14 V at ss_hot, 1.26 V at ff_cold). The preset source
* sets the decision before the one under test.
Vcm input_cm 0 {2*vdd/3}
Vhalf_p level_p input_cm 0
Vhalf_n input_cm level_n 0
Vpreset_p source_p level_p pwl(0 0 1 0)
Vpreset_n level_n source_n pwl(0 0 1 0)
Rin_p source_p in_p 300          ; VGA output
Rin_n source_n in_n 300
Cw_in_p in_p vss 5f
Cw_in_n in_n vss 5f

* CLOCK
* 800 MHz with 60 ps edges, rising mid-rail at 0.15, 1.40 and 2.65 ns
Vclock clock_source 0 pulse(0 {vdd} 0.12n 60p 60p 565p 1.25n)
Rclock clock_source clock 50
Cw_clock clock vss 15f           $ 150 um

* TRIM
Vtrim4 trim4_source 0 0
Vtrim3 trim3_source 0 0
Vtrim2 trim2_source 0 0
Vtrim1 trim1_source 0 0
Vtrim0 trim0_source 0 0
Rtrim4 trim4_source trim4 1k
Rtrim3 trim3_source trim3 1k
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k
Cw_trim4 trim4 vss 5f            $ 50 um
Cw_trim3 trim3 vss 5f            $ 50 um
Cw_trim2 trim2 vss 5f            $ 50 um
Cw_trim1 trim1 vss 5f            $ 50 um
Cw_trim0 trim0 vss 5f            $ 50 um

* SLICER
* The deserialiser on q is left off. With it the thresholds agreed to six digits,
* but its dynamic nodes made the run twenty times dearer.
xslicer in_p in_n clock trim4 trim3 trim2 trim1 trim0 q vdd vss slicer
Cw_q q vss 4f                    $ 40 um

* A 20 ps step limit with trtol=1 reads thresholds within 0.2 mV of a 2.5 ps limit
* at a fifth of the cost (slicer notes).
.options trtol=1

.control
set num_threads=1

* Every run is a fresh transient from the operating point through two clock cycles:
* a preset decision 60 mV beyond the level on the side of the history, then the
* decision under test, read at the latch nodes 437 ps after its clock edge. The
* slicer shifts its threshold with the decision before, and calibration's count of
* 64 decisions makes half where the input lies midway between the threshold after a
* zero and the threshold after a one, so every threshold below is that mean, each half
* read after its own preset decision. The run is a state machine, one transient a
* step, its state in the const plot at full precision:
*   1 to 3  thresholds at codes 0, +15 and -15 (11 steps each history)
*   4       calibration's binary search from -15 and +15, each trial code classed by the
*           decisions at zero input after a zero and after a one
*   5       a trial code whose two decisions differ: its threshold (10 steps)
*   6, 7    thresholds at the final pair of codes (10 steps), the chosen code the one
*           nearer zero, as the count nearer half is
setplot const
let supply = @vdd[dc]
let failed = 0
let state = 1
let history = 0
let steps = 0
let code = 0
let span = 0.15
let centre_0 = 0
let centre_1 = 0
let count = 11
let low = -15
let high = 15
let trial = 0
let decided_0 = 0
let middle = 0
let one = 0
let threshold_0 = 0
let threshold_15 = 0
let threshold_m15 = 0
let threshold_low = 0
let threshold_high = 0
let low_0 = 0
let high_0 = 0
let low_1 = 0
let high_1 = 0
let after_zero_0 = 0
let after_one_0 = 0
let low_after_zero = 0
let low_after_one = 0
let high_after_zero = 0
let high_after_one = 0
let start = 1

repeat 200
  if const.state < 8

* SETUP
* A search starts with its code and the brackets of both histories, centre +- span.
    if const.start > 0
      let const.start = 0
      let const.steps = 0
      let const.history = 0
      let const.low_0 = const.centre_0 - const.span
      let const.high_0 = const.centre_0 + const.span
      let const.low_1 = const.centre_1 - const.span
      let const.high_1 = const.centre_1 + const.span
    end

* TRIM CODE AND PRESET
    let magnitude = abs(const.code)
    let level4 = (const.code lt 0) * const.supply
    let level3 = (floor(magnitude / 8) - 2 * floor(magnitude / 16)) * const.supply
    let level2 = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * const.supply
    let level1 = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * const.supply
    let level0 = (magnitude - 2 * floor(magnitude / 2)) * const.supply
    alter vtrim4 dc = level4
    alter vtrim3 dc = level3
    alter vtrim2 dc = level2
    alter vtrim1 dc = level1
    alter vtrim0 dc = level0
    if const.history = 0
      alter @vpreset_p[pwl] = [ 0 -0.03 0.875n -0.03 0.925n 0 ]
      alter @vpreset_n[pwl] = [ 0 -0.03 0.875n -0.03 0.925n 0 ]
      let const.middle = (const.low_0 + const.high_0) / 2
    else
      alter @vpreset_p[pwl] = [ 0 0.03 0.875n 0.03 0.925n 0 ]
      alter @vpreset_n[pwl] = [ 0 0.03 0.875n 0.03 0.925n 0 ]
      let const.middle = (const.low_1 + const.high_1) / 2
    end
    if const.state = 4
      let const.middle = 0
    end
    let half = const.middle / 2
    alter vhalf_p dc = half
    alter vhalf_n dc = half

    tran 20p 1.84n 0 20p
    let latch = v(xslicer.latch_n) - v(xslicer.latch_p)
    let decision = latch[length(latch) - 1]
    let const.one = decision gt 0
    destroy all

* CLASSIFICATION OF A TRIAL CODE
    if const.state = 4
      if const.history = 0
        let const.decided_0 = const.one
        let const.history = 1
      else
        let const.history = 0
        if const.decided_0 = const.one
          if const.one > 0
            let const.high = const.trial
          else
            let const.low = const.trial
          end
        else
          let const.state = 5
          let const.start = 1
          let const.code = const.trial
          let const.span = 0.02
          let const.centre_0 = 0
          let const.centre_1 = 0
          let const.count = 10
        end
      end
    else

* BISECTION STEP
      if const.history = 0
        if const.one > 0
          let const.high_0 = const.middle
        else
          let const.low_0 = const.middle
        end
        let const.history = 1
      else
        if const.one > 0
          let const.high_1 = const.middle
        else
          let const.low_1 = const.middle
        end
        let const.history = 0
        let const.steps = const.steps + 1
      end

* A FINISHED SEARCH
* Its mean threshold, a bracket check, and the next state's code and brackets.
      if const.steps > const.count - 0.5
        let margin = 1e-3 * 2 * const.span
        let inside = 1
        if const.low_0 - const.centre_0 + const.span < margin
          let inside = 0
        end
        if const.centre_0 + const.span - const.high_0 < margin
          let inside = 0
        end
        if const.low_1 - const.centre_1 + const.span < margin
          let inside = 0
        end
        if const.centre_1 + const.span - const.high_1 < margin
          let inside = 0
        end
        if inside = 0
          let edge_code = const.code
          echo "error: the search at code $&edge_code ends at the edge of its bracket"
          let const.failed = 1
        end
        let threshold = (const.low_0 + const.high_0 + const.low_1 + const.high_1) / 4
        let const.start = 1
        if const.state = 1
          let const.threshold_0 = threshold
          let const.after_zero_0 = (const.low_0 + const.high_0) / 2
          let const.after_one_0 = (const.low_1 + const.high_1) / 2
          let const.state = 2
          let const.code = 15
          let const.span = 0.09
          let const.centre_0 = threshold - 0.11
          let const.centre_1 = threshold - 0.11
        else
          if const.state = 2
            let const.threshold_15 = threshold
            let const.state = 3
            let const.code = -15
            let const.centre_0 = const.threshold_0 + 0.11
            let const.centre_1 = const.threshold_0 + 0.11
          else
            if const.state = 3
              let const.threshold_m15 = threshold
              let const.state = 4
            else
              if const.state = 5
                if threshold < 0
                  let const.high = const.trial
                else
                  let const.low = const.trial
                end
                let const.state = 4
              else
                if const.state = 6
                  let const.threshold_low = threshold
                  let const.low_after_zero = (const.low_0 + const.high_0) / 2
                  let const.low_after_one = (const.low_1 + const.high_1) / 2
                  let const.state = 7
                  let const.code = const.high
                else
                  let const.threshold_high = threshold
                  let const.high_after_zero = (const.low_0 + const.high_0) / 2
                  let const.high_after_one = (const.low_1 + const.high_1) / 2
                  let const.state = 8
                end
              end
            end
          end
        end
      end
    end

* NEXT TRIAL
* Calibration fails where code -15 still decides one or +15 zero; the pair of codes
* then has no zero between them, and the run stops with an error.
    if const.state = 4
      if const.history = 0
        if const.start > 0
          let const.start = 0
          if (const.threshold_m15 < 0) | (const.threshold_15 > 0)
            echo "error: the offset lies beyond the trim range"
            let const.failed = 1
            let const.state = 8
          end
        end
        if const.high - const.low > 1.5
          let const.trial = floor((const.low + const.high) / 2)
          let const.code = const.trial
        else
          let const.state = 6
          let const.start = 1
          let const.code = const.low
          let const.span = 0.02
          let const.centre_0 = 0
          let const.centre_1 = 0
          let const.count = 10
        end
      end
    end
  end
end

if const.state < 8
  echo "error: the searches did not finish in 200 transients"
  let const.failed = 1
end

* FIGURES
* q = 1 above the threshold, so the offset is minus the threshold at code 0 and the
* trim a code adds is the threshold at code 0 less its own.
if const.failed = 0
  let offset_mv = -1000 * const.threshold_0
  let offset_after_zero_mv = -1000 * const.after_zero_0
  let offset_after_one_mv = -1000 * const.after_one_0
  let trim_code = const.low
  let residual_offset_mv = 1000 * abs(const.threshold_low)
  let residual_after_zero_mv = 1000 * abs(const.low_after_zero)
  let residual_after_one_mv = 1000 * abs(const.low_after_one)
  if abs(const.threshold_high) < abs(const.threshold_low)
    let trim_code = const.high
    let residual_offset_mv = 1000 * abs(const.threshold_high)
    let residual_after_zero_mv = 1000 * abs(const.high_after_zero)
    let residual_after_one_mv = 1000 * abs(const.high_after_one)
  end
  let trim_range_positive_mv = 1000 * (const.threshold_0 - const.threshold_15)
  let trim_range_negative_mv = 1000 * (const.threshold_0 - const.threshold_m15)
  let trim_step_mv = (trim_range_positive_mv - trim_range_negative_mv) / 30
  echo "offset_mv = $&offset_mv"
  echo "offset_after_zero_mv = $&offset_after_zero_mv"
  echo "offset_after_one_mv = $&offset_after_one_mv"
  echo "trim_code = $&trim_code"
  echo "residual_offset_mv = $&residual_offset_mv"
  echo "residual_after_zero_mv = $&residual_after_zero_mv"
  echo "residual_after_one_mv = $&residual_after_one_mv"
  echo "trim_range_positive_mv = $&trim_range_positive_mv"
  echo "trim_range_negative_mv = $&trim_range_negative_mv"
  echo "trim_step_mv = $&trim_step_mv"
end
rusage all
.endc
.end
