Slicer offset, trim and residual offset after trim, one mismatch sample
Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUT
* The common mode follows 2/3 of the supply, the slicer-input common mode of the
* blocks bench's held runs (1.14 V at ss_hot, 1.26 V at ff_cold).
Vcm input_cm 0 {2*vdd/3}
Vhalf_p source_p input_cm 0
Vhalf_n input_cm source_n 0
Rin_p source_p in_p 300          ; VGA output
Rin_n source_n in_n 300
Cw_in_p in_p vss 5f
Cw_in_n in_n vss 5f

* CLOCK
* 800 MHz with 60 ps edges, rising mid-rail at 0.3, 1.55 and 2.8 ns
Vclock clock_source 0 pulse(0 {vdd} 0.27n 60p 60p 565p 1.25n)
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

.control
set num_threads=1

* Every step is a fresh transient from the operating point, with the input held
* and the clock running. The decision is read at the latch nodes 500 ps after
* the clock's mid-rail crossing. The first decision after reset shows more trim
* than the later ones, and the later ones alternate between two thresholds, so
* the searches read the second decision and the residual is read at the third
* as well. Shell variables carry the searches across the plots.
let supply = @vdd[dc]
set supply = "$&supply"
set failed = 0

foreach search 1 2 3 4 5 6 7

* SEARCH SETUP
* 1: threshold at code 0. 2: the trim code, from the decision at zero input,
* which is 1 exactly where the trim outweighs the offset; -16 and 16 stand for
* never and always. 3 and 4: thresholds at the codes either side of that point,
* within a step of zero, or at the end code over +-200 mV when the offset lies
* beyond the range. 5 and 6: codes 15 and -15, 20 to 200 mV from the threshold
* at code 0. 7: the chosen code at the third decision, within 10 mV of the second.
  set steps = 11
  set stop = 2.05n
  if $search = 1
    set code = 0
    set low = -0.15
    set high = 0.15
  end
  if $search = 2
    set steps = 5
    set code_below = -16
    set code_above = 16
  end
  if $search = 3
    let code = $code_above
    let low = -0.04
    let high = 0.002
    if (code > 15) | ($code_below < -15)
      let low = -0.2
      let high = 0.2
    end
    if code > 15
      let code = 15
    end
    set code = "$&code"
    set low = "$&low"
    set high = "$&high"
  end
  if $search = 4
    let code = $code_below
    let low = -0.002
    let high = 0.04
    if (code < -15) | ($code_above > 15)
      let low = -0.2
      let high = 0.2
    end
    if code < -15
      let code = -15
    end
    set code = "$&code"
    set low = "$&low"
    set high = "$&high"
  end
  if $search = 5
    set code = 15
    let low = $threshold_1 - 0.2
    let high = $threshold_1 - 0.02
    set low = "$&low"
    set high = "$&high"
  end
  if $search = 6
    set code = -15
    let low = $threshold_1 + 0.02
    let high = $threshold_1 + 0.2
    set low = "$&low"
    set high = "$&high"
  end
  if $search = 7
    set stop = 3.3n
    let chosen = $threshold_3
    let code = $code_3
    if abs($threshold_4) < abs($threshold_3)
      let chosen = $threshold_4
      let code = $code_4
    end
    let low = chosen - 0.01
    let high = chosen + 0.01
    set chosen = "$&chosen"
    set code = "$&code"
    set low = "$&low"
    set high = "$&high"
  end
  set bracket_low = $low
  set bracket_high = $high

* BISECTION
* Searches of fewer steps sit out the rest of the loop.
  set count = 0
  repeat 11
    let count = $count + 1
    set count = "$&count"
    if $count < ($steps + 0.5)
      let middle = (($low) + ($high)) / 2
      if $search = 2
        let code = floor((($code_below) + ($code_above)) / 2)
        set code = "$&code"
        let middle = 0
      end
      set middle = "$&middle"
      let half = middle / 2
      alter vhalf_p dc = $&half
      alter vhalf_n dc = $&half

      let magnitude = abs(($code))
      let negative = ($code) lt 0
      let level4 = negative * $supply
      let level3 = (floor(magnitude / 8) - 2 * floor(magnitude / 16)) * $supply
      let level2 = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * $supply
      let level1 = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * $supply
      let level0 = (magnitude - 2 * floor(magnitude / 2)) * $supply
      alter vtrim4 dc = $&level4
      alter vtrim3 dc = $&level3
      alter vtrim2 dc = $&level2
      alter vtrim1 dc = $&level1
      alter vtrim0 dc = $&level0

      tran 5p $stop 0 5p
      let latch = v(xslicer.latch_n) - v(xslicer.latch_p)
      let decision = latch[length(latch) - 1]
      if $search = 2
        if decision > 0
          set code_above = $code
        else
          set code_below = $code
        end
      else
        if decision > 0
          set high = $middle
        else
          set low = $middle
        end
      end
      destroy all
    end
  end

* BRACKET CHECK
* A threshold within a thousandth of the span from either end has left its bracket.
  if $search = 2
    echo "trim code search: $code_below $code_above"
  else
    let margin = 1e-3 * (($bracket_high) - ($bracket_low))
    let threshold = (($low) + ($high)) / 2
    if (($low) - ($bracket_low) < margin) | (($bracket_high) - ($high) < margin)
      echo "error: search $search at code $code ends at $low $high, the edge of its bracket $bracket_low $bracket_high"
      set failed = 1
    end
    set threshold_$search = "$&threshold"
    set code_$search = $code
    echo "threshold at code $code: $&threshold V"
    destroy all
  end
end

* FIGURES
* q = 1 above the threshold, so the offset is minus the threshold at code 0 and
* the trim a code adds is the threshold at code 0 less its own.
if $failed = 0
  let offset_mv = -1000 * $threshold_1
  let trim_code = $code_7
  let residual_second_mv = 1000 * abs($chosen)
  let residual_third_mv = 1000 * abs($threshold_7)
  let residual_offset_mv = residual_second_mv
  if residual_third_mv > residual_second_mv
    let residual_offset_mv = residual_third_mv
  end
  let trim_range_positive_mv = 1000 * ($threshold_1 - $threshold_5)
  let trim_range_negative_mv = 1000 * ($threshold_1 - $threshold_6)
  let trim_step_mv = (trim_range_positive_mv - trim_range_negative_mv) / 30
  echo "offset_mv = $&offset_mv"
  echo "trim_code = $&trim_code"
  echo "residual_second_mv = $&residual_second_mv"
  echo "residual_third_mv = $&residual_third_mv"
  echo "residual_offset_mv = $&residual_offset_mv"
  echo "trim_range_positive_mv = $&trim_range_positive_mv"
  echo "trim_range_negative_mv = $&trim_range_negative_mv"
  echo "trim_step_mv = $&trim_step_mv"
end
rusage all
.endc
.end
