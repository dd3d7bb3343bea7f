Slicer clock to q, supply current and kickback at 800 MHz
Vdd vdd 0 {vdd}
Vss vss 0 0
Vzero zero 0 0
Vcm in_cm 0 1.2
Vclock clock_source 0 pulse(0 {vdd} 0.6n 50p 50p 575p 1.25n)

* SMALL INPUT, 10 MVPPD
* The input toggles at the clock's falling edges, so every decision flips q.
Vsmall small_p in_cm pulse(-2.5m 2.5m 0 30p 30p 1.22n 2.5n)
Esmall small_n in_cm small_p in_cm -1
Rsmall_p small_p slice_small_p 300
Rsmall_n small_n slice_small_n 300
Cw_small_p slice_small_p vss 5f
Cw_small_n slice_small_n vss 5f
Rclock_small clock_source clock_small 50
Vsupply_small vdd vdd_small 0
xsmall slice_small_p slice_small_n clock_small zero zero zero zero zero q_small vdd_small vss slicer
Cw_q_small q_small vss 6f

* LARGE INPUT, 400 MVPPD
Vlarge large_p in_cm pulse(-100m 100m 0 30p 30p 1.22n 2.5n)
Elarge large_n in_cm large_p in_cm -1
Rlarge_p large_p slice_large_p 300
Rlarge_n large_n slice_large_n 300
Cw_large_p slice_large_p vss 5f
Cw_large_n slice_large_n vss 5f
Rclock_large clock_source clock_large 50
xlarge slice_large_p slice_large_n clock_large zero zero zero zero zero q_large vdd vss slicer
Cw_q_large q_large vss 6f

.control
set num_threads=1
tran 2p 12n 0 5p
let half = vdd/2
meas tran clock_7 when v(clock_small)=half rise=7
meas tran clock_8 when v(clock_small)=half rise=8
meas tran small_rise when v(q_small)=half rise=1 td=8.13n
meas tran small_fall when v(q_small)=half fall=1 td=9.38n
meas tran large_rise when v(q_large)=half rise=1 td=8.13n
meas tran large_fall when v(q_large)=half fall=1 td=9.38n
meas tran supply avg i(vsupply_small) from=5.6n to=10.6n
let clk_to_q_small_ps = max(small_rise - clock_7, small_fall - clock_8) * 1e12
let clk_to_q_large_ps = max(large_rise - clock_7, large_fall - clock_8) * 1e12
let supply_ua = supply * 1e6
let kickback_mv = vecmax(abs(v(slice_small_p) - v(small_p))) * 1000
echo "clk_to_q_10mvppd_ps = $&clk_to_q_small_ps"
echo "clk_to_q_400mvppd_ps = $&clk_to_q_large_ps"
echo "supply_ua = $&supply_ua"
echo "kickback_mv = $&kickback_mv"
.endc
.end
