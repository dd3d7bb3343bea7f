Rectifier output against DC input amplitude, and its replica
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsupply_rect vdd vdd_rect 0
Inbias vdd_rect nbias 20u
Vcm in_cm 0 {vdd*2/3}
Vdiff diff 0 0
Ein_p in_p in_cm diff 0 0.5
Ein_n in_n in_cm diff 0 -0.5
xrect in_p in_n rect ref nbias vdd_rect vss rectifier
Cw_rect rect vss 5f
Cw_ref ref vss 5f

.control
set num_threads=1
op
let replica_input_mv = (v(xrect.rep_p) - v(xrect.rep_n)) * 1000
let replica_cm_v = (v(xrect.rep_p) + v(xrect.rep_n)) / 2
let supply_ua = i(vsupply_rect) * 1e6
echo "replica_input_mv = $&replica_input_mv"
echo "replica_cm_v = $&replica_cm_v"
echo "supply_ua = $&supply_ua"
dc vdiff -0.4 0.4 0.01
let error = (v(rect) - v(ref)) * 1000
meas dc rect_error_at_zero_mv find error at=0
meas dc rect_error_at_100mv_mv find error at=0.1
meas dc rect_error_at_200mv_mv find error at=0.2
meas dc rect_error_at_minus_200mv_mv find error at=-0.2
meas dc rect_error_at_300mv_mv find error at=0.3
let slope = deriv(v(rect))
meas dc slope_at_200mv find slope at=0.2
meas dc balance_mv when error=0 cross=last
let balance_mv = balance_mv * 1000
echo "balance_input_mv = $&balance_mv"
.endc
.end
