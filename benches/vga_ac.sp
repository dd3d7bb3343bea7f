VGA gain against vctrl, bandwidth and common mode
Vdd vdd 0 {vdd}
Vss vss 0 0
Inbias vdd nbias 20u
Vcm in_cm 0 1.25
Vin_p in_p in_cm dc 0 ac 0.5
Vin_n in_n in_cm dc 0 ac -0.5
Vctrl vctrl 0 0.9
Vsupply_vga vdd vdd_vga 0
xvga in_p in_n out_p out_n vctrl nbias vdd_vga vss vga

* LOAD
* Four slicer inputs at 8 fF a side stand in for the slicers, with the real rectifier.
xrect out_p out_n rect ref nbias_rect vdd vss rectifier
Inbias_rect vdd nbias_rect 20u
Cslicer_p out_p vss 32f
Cslicer_n out_n vss 32f
Cw_out_p out_p vss 20f
Cw_out_n out_n vss 20f
Cw_in_p in_p vss 5f
Cw_in_n in_n vss 5f

.control
set num_threads=1
* The loop amplifier reaches about 0.5 to 1.6 V.
let vctrl_points = vector(12) * 0.1 + 0.5
let gain_points = vector(12)
let index = 0
while index < 12
  alter vctrl dc = vctrl_points[index]
  ac lin 1 1e6 1e6
  let gain_points[index] = db(v(out_p) - v(out_n))
  let index = index + 1
end
let gain_at_0v5_db = gain_points[0]
let gain_at_0v9_db = gain_points[4]
let gain_at_1v3_db = gain_points[8]
let gain_at_1v6_db = gain_points[11]
let mean_vctrl = mean(vctrl_points)
let mean_gain = mean(gain_points)
let sum_xy = 0
let sum_xx = 0
let index = 0
while index < 12
  let dx = vctrl_points[index] - mean_vctrl
  let sum_xy = sum_xy + dx * (gain_points[index] - mean_gain)
  let sum_xx = sum_xx + dx * dx
  let index = index + 1
end
let fit_slope_db_per_v = sum_xy / sum_xx
let fit_error_db = 0
let index = 0
while index < 12
  let residual = abs(gain_points[index] - mean_gain - fit_slope_db_per_v * (vctrl_points[index] - mean_vctrl))
  if residual > fit_error_db
    let fit_error_db = residual
  end
  let index = index + 1
end
let step_low = gain_points[5] - gain_points[3]
let step_high = gain_points[7] - gain_points[5]
let slope_ratio_mid = step_low / step_high
echo "gain_at_0v5_db = $&gain_at_0v5_db"
echo "gain_at_0v9_db = $&gain_at_0v9_db"
echo "gain_at_1v3_db = $&gain_at_1v3_db"
echo "gain_at_1v6_db = $&gain_at_1v6_db"
echo "fit_slope_db_per_v = $&fit_slope_db_per_v"
echo "fit_error_db = $&fit_error_db"
echo "slope_ratio_mid = $&slope_ratio_mid"

alter vctrl dc = 1.6
op
let output_cm_v = (v(out_p) + v(out_n)) / 2
let supply_ma = i(vsupply_vga) * 1000
echo "output_cm_v = $&output_cm_v"
echo "supply_ma = $&supply_ma"
ac dec 40 1e7 2e10
let response = db(v(out_p) - v(out_n))
meas ac reference_db find response at=1e7
let corner_level = reference_db - 3
meas ac bandwidth_hz when response=corner_level fall=1
let bandwidth_ghz = bandwidth_hz / 1e9
echo "bandwidth_ghz = $&bandwidth_ghz"
.endc
.end
