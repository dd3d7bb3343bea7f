Gain loop release from hold, with zero swing and with data
Vdd vdd 0 {vdd}
Vss vss 0 0
Inbias_rect vdd nbias_rect 20u
Inbias_loop vdd nbias_loop 20u
Inbias_vga vdd nbias_vga 20u

* DATA
* A 1010 pattern at 1.6 Gb/s, 400 mVppd on the VGA's output common mode of 2/3 vdd,
* behind the VGA's 600 ohm loads. Its amplitude control is zero for the first run.
Vswing swing 0 0.2
Vpattern pattern 0 pulse(-1 1 0 60p 60p 565p 1.25n)
Bdata_p data_p_source 0 v = {vdd*2/3} + v(swing) * v(pattern) / 2
Bdata_n data_n_source 0 v = {vdd*2/3} - v(swing) * v(pattern) / 2
Rdata_p data_p_source slc_p 600
Rdata_n data_n_source slc_n 600
Cw_slc_p slc_p vss 52f
Cw_slc_n slc_n vss 52f

* LOOP
Vhold hold_source 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
Rhold hold_source hold 1k
Cw_hold hold vss 10f
xrect slc_p slc_n rect ref nbias_rect vdd vss rectifier
xloop rect ref vctrl hold nbias_loop vdd vss loop_amp
Cw_rect rect vss 5f
Cw_ref ref vss 5f
Cw_vctrl vctrl vss 5f

* VGA AS THE LOAD ON VCTRL
Vcm in_cm 0 1.25
Rin_p in_cm in_p 100
Rin_n in_cm in_n 100
xvga in_p in_n out_p out_n vctrl nbias_vga vdd vss vga
Cw_out_p out_p vss 20f
Cw_out_n out_n vss 20f

.ic v(vctrl)=0.9

.control
set num_threads=1
alter vswing dc = 0
tran 10p 113n 0 20p
meas tran zero_before find v(vctrl) at=109.85n
meas tran zero_early find v(vctrl) at=110.55n
meas tran zero_late find v(vctrl) at=112.55n
meas tran zero_output find v(xloop.output) at=109.85n
let zero_slope = (zero_late - zero_early) / 2n
let release_step_zero_swing_mv = (zero_early - zero_slope * 0.5n - zero_before) * 1000
let held_offset_zero_swing_mv = (zero_output - zero_before) * 1000
let slew_zero_swing_mv_per_ns = zero_slope * 1e-6
echo "release_step_zero_swing_mv = $&release_step_zero_swing_mv"
echo "held_offset_zero_swing_mv = $&held_offset_zero_swing_mv"
echo "slew_zero_swing_mv_per_ns = $&slew_zero_swing_mv_per_ns"

alter vswing dc = 0.2
tran 10p 113n 0 20p
meas tran data_before find v(vctrl) at=109.85n
meas tran data_early find v(vctrl) at=110.55n
meas tran data_late find v(vctrl) at=112.55n
meas tran data_output find v(xloop.output) at=109.85n
let data_slope = (data_late - data_early) / 2n
let release_step_data_mv = (data_early - data_slope * 0.5n - data_before) * 1000
let held_offset_data_mv = (data_output - data_before) * 1000
let slew_data_mv_per_ns = data_slope * 1e-6
echo "release_step_data_mv = $&release_step_data_mv"
echo "held_offset_data_mv = $&held_offset_data_mv"
echo "slew_data_mv_per_ns = $&slew_data_mv_per_ns"
rusage all
.endc
.end
