Slicer offset and trim from a slow ramp at 800 MHz
Vdd vdd 0 {vdd}
Vss vss 0 0
Vone one 0 {vdd}
Vzero zero 0 0
Vcm in_cm 0 1.2
Vclock clock_source 0 pulse(0 {vdd} 0.6n 50p 50p 575p 1.25n)

* Each code gets its own ramp of 0.5 mV a clock around its expected threshold.

* CODE 0
Vramp_code0 ramp_code0_p in_cm pwl(0 -0.00500 5.0n -0.00500 55.0n 0.00500)
Eramp_code0 ramp_code0_n in_cm ramp_code0_p in_cm -1
Rin_code0_p ramp_code0_p slice_code0_p 300
Rin_code0_n ramp_code0_n slice_code0_n 300
Cw_code0_p slice_code0_p vss 5f
Cw_code0_n slice_code0_n vss 5f
Rclock_code0 clock_source clock_code0 50
xcode0 slice_code0_p slice_code0_n clock_code0 zero zero zero zero zero q_code0 vdd vss slicer
Cw_q_code0 q_code0 vss 6f

* CODE 1
Vramp_code1 ramp_code1_p in_cm pwl(0 -0.00800 5.0n -0.00800 55.0n 0.00200)
Eramp_code1 ramp_code1_n in_cm ramp_code1_p in_cm -1
Rin_code1_p ramp_code1_p slice_code1_p 300
Rin_code1_n ramp_code1_n slice_code1_n 300
Cw_code1_p slice_code1_p vss 5f
Cw_code1_n slice_code1_n vss 5f
Rclock_code1 clock_source clock_code1 50
xcode1 slice_code1_p slice_code1_n clock_code1 zero zero zero zero one q_code1 vdd vss slicer
Cw_q_code1 q_code1 vss 6f

* CODE 15
Vramp_code15 ramp_code15_p in_cm pwl(0 -0.05750 5.0n -0.05750 155.0n -0.02750)
Eramp_code15 ramp_code15_n in_cm ramp_code15_p in_cm -1
Rin_code15_p ramp_code15_p slice_code15_p 300
Rin_code15_n ramp_code15_n slice_code15_n 300
Cw_code15_p slice_code15_p vss 5f
Cw_code15_n slice_code15_n vss 5f
Rclock_code15 clock_source clock_code15 50
xcode15 slice_code15_p slice_code15_n clock_code15 zero one one one one q_code15 vdd vss slicer
Cw_q_code15 q_code15 vss 6f

* CODE 16
Vramp_code16 ramp_code16_p in_cm pwl(0 -0.00500 5.0n -0.00500 55.0n 0.00500)
Eramp_code16 ramp_code16_n in_cm ramp_code16_p in_cm -1
Rin_code16_p ramp_code16_p slice_code16_p 300
Rin_code16_n ramp_code16_n slice_code16_n 300
Cw_code16_p slice_code16_p vss 5f
Cw_code16_n slice_code16_n vss 5f
Rclock_code16 clock_source clock_code16 50
xcode16 slice_code16_p slice_code16_n clock_code16 one zero zero zero zero q_code16 vdd vss slicer
Cw_q_code16 q_code16 vss 6f

* CODE 31
Vramp_code31 ramp_code31_p in_cm pwl(0 0.02750 5.0n 0.02750 155.0n 0.05750)
Eramp_code31 ramp_code31_n in_cm ramp_code31_p in_cm -1
Rin_code31_p ramp_code31_p slice_code31_p 300
Rin_code31_n ramp_code31_n slice_code31_n 300
Cw_code31_p slice_code31_p vss 5f
Cw_code31_n slice_code31_n vss 5f
Rclock_code31 clock_source clock_code31 50
xcode31 slice_code31_p slice_code31_n clock_code31 one one one one one q_code31 vdd vss slicer
Cw_q_code31 q_code31 vss 6f

.control
set num_threads=1
tran 5p 157.0n 0 5p
let half = vdd/2
meas tran flip_code0 when v(q_code0)=half rise=last
let edge_code0 = 0.625e-9 + floor((flip_code0 - 0.625e-9) / 1.25e-9) * 1.25e-9
let shift_code0 = -(-10.0 + 20.0 * (edge_code0 - 5.0e-9) / 50.0e-9)
meas tran flip_code1 when v(q_code1)=half rise=last
let edge_code1 = 0.625e-9 + floor((flip_code1 - 0.625e-9) / 1.25e-9) * 1.25e-9
let shift_code1 = -(-16.0 + 20.0 * (edge_code1 - 5.0e-9) / 50.0e-9)
meas tran flip_code15 when v(q_code15)=half rise=last
let edge_code15 = 0.625e-9 + floor((flip_code15 - 0.625e-9) / 1.25e-9) * 1.25e-9
let shift_code15 = -(-115.0 + 60.0 * (edge_code15 - 5.0e-9) / 150.0e-9)
meas tran flip_code16 when v(q_code16)=half rise=last
let edge_code16 = 0.625e-9 + floor((flip_code16 - 0.625e-9) / 1.25e-9) * 1.25e-9
let shift_code16 = -(-10.0 + 20.0 * (edge_code16 - 5.0e-9) / 50.0e-9)
meas tran flip_code31 when v(q_code31)=half rise=last
let edge_code31 = 0.625e-9 + floor((flip_code31 - 0.625e-9) / 1.25e-9) * 1.25e-9
let shift_code31 = -(55.0 + 60.0 * (edge_code31 - 5.0e-9) / 150.0e-9)
let offset_mv = shift_code0
let trim_step_mv = shift_code1 - shift_code0
let trim_max_mv = shift_code15 - shift_code0
let trim_min_mv = shift_code31 - shift_code16
let sign_zero_mv = shift_code16 - shift_code0
echo "offset_mv = $&offset_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_max_mv = $&trim_max_mv"
echo "trim_min_mv = $&trim_min_mv"
echo "sign_zero_mv = $&sign_zero_mv"
.endc
.end
