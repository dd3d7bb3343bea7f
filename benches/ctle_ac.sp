* CTLE block bench

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vcommon vcm 0 {0.65*vdd}
ibias vdd nbias 20u
vcal_low cal_low 0 0
vcal_high cal_high 0 {vdd}

* SOURCE
* A floating 100 ohm source into the 100 ohm termination, so each pad sees 25 ohm.
.param amplitude=0.01
vdrive drive 0 dc 0 ac 1 sin(0 {amplitude} 100e6)
edrive_p src_p vcm drive 0 0.5
edrive_n src_n vcm drive 0 -0.5
rsource_p src_p pad_p 50
rsource_n src_n pad_n 50
rterm_p pad_p vcm 50
rterm_n pad_n vcm 50
cpad_p pad_p 0 200f
cpad_n pad_n 0 200f
xdut pad_p pad_n vcm cal_low out_p out_n nbias vdd 0 ctle
Cw_out_p out_p 0 2f
Cw_out_n out_n 0 2f
cvga_p out_p 0 25f
cvga_n out_n 0 25f

* ISOLATED COPY
rsource_cal_p src_p padc_p 50
rsource_cal_n src_n padc_n 50
rterm_cal_p padc_p vcm 50
rterm_cal_n padc_n vcm 50
cpad_cal_p padc_p 0 200f
cpad_cal_n padc_n 0 200f
xcal padc_p padc_n vcm cal_high outc_p outc_n nbiasc vdd 0 ctle
ibias_cal vdd nbiasc 20u
Cw_outc_p outc_p 0 2f
Cw_outc_n outc_n 0 2f
cvgac_p outc_p 0 25f
cvgac_n outc_n 0 25f

* OUTPUT IMPEDANCE COPY
rquiet_p quiet_p vcm 25
rquiet_n quiet_n vcm 25
xzout quiet_p quiet_n vcm cal_low outz_p outz_n nbiasz vdd 0 ctle
ibias_zout vdd nbiasz 20u
Cw_outz_p outz_p 0 2f
Cw_outz_n outz_n 0 2f
cvgaz_p outz_p 0 25f
cvgaz_n outz_n 0 25f
itest_p 0 outz_p dc 0 ac 0.5
itest_n 0 outz_n dc 0 ac -0.5

.control
set num_threads=1

* BIAS POINT
op
* The two other copies draw the same current.
let supply_current_ma = -i(vsupply)*1e3/3
let output_cm_v = (v(out_p)+v(out_n))/2
let mid_cm_v = (v(xdut.mid_p)+v(xdut.mid_n))/2
print supply_current_ma output_cm_v mid_cm_v

* AC GAIN
ac dec 50 1e6 20e9
let gain = db((v(out_p)-v(out_n))/(v(pad_p)-v(pad_n)))
let stage1 = db((v(xdut.mid_p)-v(xdut.mid_n))/(v(pad_p)-v(pad_n)))
let pass = db((v(xdut.gate_p)-v(xdut.gate_n))/(v(pad_p)-v(pad_n)))
let feedthrough = db((v(outc_p)-v(outc_n))/(v(padc_p)-v(padc_n)))
meas ac gain_dc find gain at=1e6
meas ac gain_nyquist find gain at=800e6
meas ac gain_peak max gain
meas ac stage1_dc find stage1 at=1e6
meas ac stage1_nyquist find stage1 at=800e6
meas ac stage1_100mhz find stage1 at=100e6
let level_3db = gain_peak - 3
meas ac f_3db when gain=level_3db fall=last
meas ac f_pass when pass=-3
meas ac feedthrough_max max feedthrough
meas ac gain_cal_dc find feedthrough at=1e6
let gain_dc_db = gain_dc
let gain_800mhz_db = gain_nyquist
let gain_peak_db = gain_peak
let boost_db = gain_nyquist - gain_dc
let stage1_peaking_db = stage1_nyquist - stage1_dc
let stage2_peaking_db = boost_db - stage1_peaking_db
let bandwidth_3db_ghz = f_3db/1e9
let pass_gate_pole_ghz = f_pass/1e9
let cal_isolation_db = gain_peak - feedthrough_max
let zout = db(v(outz_p)-v(outz_n))
meas ac zout_low find zout at=1e6
let zout_3db = zout_low - 3
meas ac f_zout when zout=zout_3db
let output_pole_ghz = f_zout/1e9
print gain_dc_db gain_800mhz_db gain_peak_db boost_db stage1_peaking_db stage2_peaking_db bandwidth_3db_ghz output_pole_ghz pass_gate_pole_ghz cal_isolation_db

* STAGE 1 COMPRESSION AT DC
* The source sweeps to 2.4 V differential, so the pads reach 1.2 V, well past the 1 dB point.
* The sweep steps over zero, where the ratio is undefined, and takes the small-signal
* gain at its point nearest zero (index 120, -10 mV).
dc vdrive -2.41 2.41 0.02
let pad = v(pad_p)-v(pad_n)
let mid = v(xdut.mid_p)-v(xdut.mid_n)
let small = mid[120]/pad[120]
let compression = db(mid/(pad*small))
meas dc pad_1db find pad when compression=-1 cross=last
meas dc compression_400 find compression when pad=0.2 cross=last
let stage1_p1db_dc_mvppd = 2e3*pad_1db
let stage1_compression_dc_400mvppd_db = compression_400
print stage1_p1db_dc_mvppd stage1_compression_dc_400mvppd_db

* STAGE 1 COMPRESSION AT 100 MHZ
* 0.4 V peak at the source gives 400 mVppd at the pads.
alterparam amplitude=0.4
reset
tran 5p 40n 20n
let pad = v(pad_p)-v(pad_n)
let mid = v(xdut.mid_p)-v(xdut.mid_n)
meas tran pad_max max pad
meas tran pad_min min pad
meas tran mid_max max mid
meas tran mid_min min mid
let stage1_compression_100mhz_400mvppd_db = db((mid_max-mid_min)/(pad_max-pad_min)) - ac1.stage1_100mhz
print stage1_compression_100mhz_400mvppd_db
let cal_transient = v(outc_p)-v(outc_n)
meas tran cal_max max cal_transient
meas tran cal_min min cal_transient
let cal_output_swing_mvpp = (cal_max-cal_min)*1e3
print cal_output_swing_mvpp

rusage all
.endc
.end
