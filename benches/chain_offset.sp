* Chain offset ahead of the VGA and the offset DAC's cost in bandwidth

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
Iref 0 iref 50u
Rref iref 0 1meg
xbias iref nb_ctle nb_vga nb_rect nb_loop nb_clkrx nb_pi vdd 0 bias
Cw_iref iref 0 10f

* CONTROLS
vcal cal_en 0 {vdd}
vdac5 dac5 0 0
vdac4 dac4 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0
* vctrl is held mid-range unless the caller sets it near the corner's settled value.
vvctrl vctrl 0 0.9

* SOURCE
* A floating 100 ohm source, as in the CTLE block bench, but into the real
* termination, which also sets the common mode.
vdrive drive 0 dc 0 ac 1
edrive_p src_p src_mid drive 0 0.5
edrive_n src_n src_mid drive 0 -0.5
rmid src_mid vcm 1meg
rsource_p src_p pad_p 50
rsource_n src_n pad_n 50
cpad_p pad_p 0 200f
cpad_n pad_n 0 200f

* PADS TO VGA, AS IN RX_FRONT
xpad pad_p pad_n vdd 0 rx_pad
xterm pad_p pad_n vcm vdd 0 termination
xctle pad_p pad_n vcm cal_en ctle_p ctle_n nb_ctle vdd 0 ctle
xdac ctle_p ctle_n dac5 dac4 dac3 dac2 dac1 dac0 nb_ctle vdd 0 offset_dac
xvga ctle_p ctle_n slc_p slc_n vctrl nb_vga vdd 0 vga

Cw_pad_p pad_p 0 100f
Cw_pad_n pad_n 0 100f
Cw_vcm vcm 0 10f
Cw_ctle_p ctle_p 0 2f
Cw_ctle_n ctle_n 0 2f
Cw_slc_p slc_p 0 52f  $ route and four slicer inputs
Cw_slc_n slc_n 0 52f
Cw_nb_ctle nb_ctle 0 20f
Cw_nb_vga nb_vga 0 20f
Cw_cal_en cal_en 0 10f
Cw_dac5 dac5 0 10f
Cw_dac4 dac4 0 10f
Cw_dac3 dac3 0 10f
Cw_dac2 dac2 0 10f
Cw_dac1 dac1 0 10f
Cw_dac0 dac0 0 10f

* REFERENCE CHAIN WITHOUT THE DAC
* Same source, pads and loads, on its own bias leg.
rsource_ref_p src_p padr_p 50
rsource_ref_n src_n padr_n 50
cpad_ref_p padr_p 0 200f
cpad_ref_n padr_n 0 200f
Iref_ref 0 irefr 50u
Rref_ref irefr 0 1meg
xbias_ref irefr nbr_ctle nbr_vga nbr_rect nbr_loop nbr_clkrx nbr_pi vdd 0 bias
xpad_ref padr_p padr_n vdd 0 rx_pad
xterm_ref padr_p padr_n vcmr vdd 0 termination
xctle_ref padr_p padr_n vcmr cal_en ctler_p ctler_n nbr_ctle vdd 0 ctle
xvga_ref ctler_p ctler_n slcr_p slcr_n vctrl nbr_vga vdd 0 vga
Cw_ref_pad_p padr_p 0 100f
Cw_ref_pad_n padr_n 0 100f
Cw_ref_vcm vcmr 0 10f
Cw_ref_ctle_p ctler_p 0 2f
Cw_ref_ctle_n ctler_n 0 2f
Cw_ref_slc_p slcr_p 0 52f
Cw_ref_slc_n slcr_n 0 52f
Cw_ref_nb_ctle nbr_ctle 0 20f
Cw_ref_nb_vga nbr_vga 0 20f

.control
set num_threads=1
* Every operating point here ends in gmin stepping, so the plain Newton start is skipped.
option noopiter

* CODE 0, INPUT ISOLATED
op
let offset = v(ctle_p) - v(ctle_n)
let chain_offset_mv = offset*1e3
let reference_offset_mv = (v(ctler_p) - v(ctler_n))*1e3
let ctle_cm_v = (v(ctle_p) + v(ctle_n))/2
let slicer_input_offset_mv = (v(slc_p) - v(slc_n))*1e3
let slicer_input_cm_v = (v(slc_p) + v(slc_n))/2
print chain_offset_mv reference_offset_mv ctle_cm_v slicer_input_offset_mv slicer_input_cm_v
let high = v(vdd)
set high = "$&high"
set zero = "$&offset"
let slicer_zero = v(slc_p) - v(slc_n)
set slicer_zero = "$&slicer_zero"

* CODES AROUND THE CARRIES AND AT FULL SCALE
* Each is printed against code 0 of the same sample.
foreach code -31 -16 -15 -8 -7 -1 1 7 8 15 16 31
  let magnitude = abs($code)
  let level5 = $high * ($code lt 0)
  let level4 = $high * (floor(magnitude/16) - 2*floor(magnitude/32))
  let level3 = $high * (floor(magnitude/8) - 2*floor(magnitude/16))
  let level2 = $high * (floor(magnitude/4) - 2*floor(magnitude/8))
  let level1 = $high * (floor(magnitude/2) - 2*floor(magnitude/4))
  let level0 = $high * (magnitude - 2*floor(magnitude/2))
  alter vdac5 dc = $&level5
  alter vdac4 dc = $&level4
  alter vdac3 dc = $&level3
  alter vdac2 dc = $&level2
  alter vdac1 dc = $&level1
  alter vdac0 dc = $&level0
  op
  let added_mv = (v(ctle_p) - v(ctle_n) - $zero)*1e3
  let cm_v = (v(ctle_p) + v(ctle_n))/2
  let slicer_added_mv = (v(slc_p) - v(slc_n) - $slicer_zero)*1e3
  echo "code $code added_mv $&added_mv cm_v $&cm_v slicer_added_mv $&slicer_added_mv"
end

* GAIN FROM THE PADS, DAC AT CODE +31 AND AT CODE 0
alter vcal dc = 0
op
ac dec 20 1e8 1e10
let gain = db((v(ctle_p)-v(ctle_n))/(v(pad_p)-v(pad_n)))
meas ac gain_fullscale_800mhz_db find gain at=800e6
set fullscale = "$&gain_fullscale_800mhz_db"
alter vdac4 dc = 0
alter vdac3 dc = 0
alter vdac2 dc = 0
alter vdac1 dc = 0
alter vdac0 dc = 0
op
ac dec 20 1e8 1e10
let gain = db((v(ctle_p)-v(ctle_n))/(v(pad_p)-v(pad_n)))
let gain_ref = db((v(ctler_p)-v(ctler_n))/(v(padr_p)-v(padr_n)))
meas ac gain_800mhz_db find gain at=800e6
meas ac gain_reference_800mhz_db find gain_ref at=800e6
let gain_fullscale_800mhz_db = $fullscale
meas ac gain_peak_db max gain
meas ac gain_reference_peak_db max gain_ref
let gain_level = gain_peak_db - 3
let gain_ref_level = gain_reference_peak_db - 3
meas ac bandwidth_hz when gain=gain_level fall=last
meas ac bandwidth_reference_hz when gain_ref=gain_ref_level fall=last
let gain_cost_800mhz_db = gain_reference_800mhz_db - gain_800mhz_db
let bandwidth_ghz = bandwidth_hz/1e9
let bandwidth_reference_ghz = bandwidth_reference_hz/1e9
print gain_800mhz_db gain_fullscale_800mhz_db gain_reference_800mhz_db gain_cost_800mhz_db bandwidth_ghz bandwidth_reference_ghz
rusage all
.endc
.end
