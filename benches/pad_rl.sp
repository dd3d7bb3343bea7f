* hibex pad differential input impedance

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* PAD AND TERMINATION
Vdiff pad_p pad_n dc 0 ac 1
xpad pad_p pad_n vdd vss rx_pad
xterm pad_p pad_n vcm vdd vss termination
Cw_pad_p pad_p vss 100f  $ 85 fF pad metal and 150 um route
Cw_pad_n pad_n vss 100f
Cw_vcm vcm vss 10f       $ 100 um

* CTLE
Ibias vdd nb_ctle 20u
Cw_nb_ctle nb_ctle vss 20f
Vcal cal_source 0 0
Rcal cal_source cal_en 1k
Cw_cal_en cal_en vss 10f
xctle pad_p pad_n vcm cal_en ctle_p ctle_n nb_ctle vdd vss ctle
Cw_ctle_p ctle_p vss 5f
Cw_ctle_n ctle_n vss 5f
Cvga_p ctle_p vss 30f  $ VGA input estimate
Cvga_n ctle_n vss 30f

.control
set num_threads=1
ac dec 50 10e6 2e9
let zdiff = v(pad_p, pad_n) / (-i(vdiff))
let zdiff_real = real(zdiff)
let zdiff_imag = imag(zdiff)
wrdata pad_rl.dat zdiff_real zdiff_imag
.endc
.end
