* Offset DAC on the CTLE, DC transfer with the input isolated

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
* vctrl is held mid-range; the VGA is only the CTLE's load here.
vvctrl vctrl 0 0.9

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

.control
set num_threads=1
* Every operating point here ends in gmin stepping, so the plain Newton start is skipped.
option noopiter

* CODE 0
op
let chain_offset = v(ctle_p) - v(ctle_n)
let ctle_cm = (v(ctle_p) + v(ctle_n))/2
print chain_offset ctle_cm
let high = v(vdd)
set high = "$&high"
set table = ( )
set common = ( )

* SIGNED CODES -31 TO +31
* Each value is the change of v(ctle_p) - v(ctle_n) from code 0.
foreach code -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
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
  let added = v(ctle_p) - v(ctle_n) - op1.chain_offset
  let cm = (v(ctle_p) + v(ctle_n))/2
  set table = ( $table "$&added" )
  set common = ( $common "$&cm" )
end

* TABLES
echo dac_offset $table
setplot const
let dac_offset = vector(63)
let dac_cm = vector(63)
let index = 0
foreach value $table
  let dac_offset[index] = $value
  let index = index + 1
end
let index = 0
foreach value $common
  let dac_cm[index] = $value
  let index = index + 1
end
let step = dac_offset[1,62] - dac_offset[0,61]
let lsb = (dac_offset[62] - dac_offset[0])/62
let dnl = step/lsb - 1
let dac_lsb_mv = lsb*1e3
let dac_step_max_mv = vecmax(step)*1e3
let dac_step_min_mv = vecmin(step)*1e3
let dac_dnl_max_lsb = vecmax(abs(dnl))
let dac_range_low_mv = dac_offset[0]*1e3
let dac_range_high_mv = dac_offset[62]*1e3
let chain_offset_mv = op1.chain_offset*1e3
let ctle_cm_code0_v = op1.ctle_cm
let ctle_cm_min_v = vecmin(dac_cm)
let ctle_cm_max_v = vecmax(dac_cm)
print chain_offset_mv dac_lsb_mv dac_step_min_mv dac_step_max_mv dac_dnl_max_lsb dac_range_low_mv dac_range_high_mv ctle_cm_code0_v ctle_cm_min_v ctle_cm_max_v
rusage all
.endc
.end
