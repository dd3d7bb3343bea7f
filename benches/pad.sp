* hibex pad differential return loss

.include ../analog/rx_slice.sp
.include bench_sources.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* BIAS
* The bench's bias fixture; the clock cells' legs take a diode-connected load each.
xbias nb_ctle nb_vga nb_rect nb_loop nb_clkrx nb_pi vdd vss bench_bias
xload_nb_clkrx nb_clkrx vss bias_leg w=2 l=1
xload_nb_pi nb_pi vss bias_leg w=2 l=1

* PORT
* A floating source behind 50 ohm a side is the 100 ohm differential reference.
Vport port_p port_n dc 0 ac 1
Rport_p port_p pad_p 50
Rport_n port_n pad_n 50

* FRONT END
* Hold is set and vctrl comes from the bench, since the VGA's gain does not
* reach the pads and a free loop would sit at a rail with no data.
Vhold hold_source 0 {vdd}
Rhold hold_source hold 1k
Vcal cal_source 0 0
Rcal cal_source cal_en 1k
Vdac dac_source 0 0
Rdac dac_source dac 1k
Vvctrl vctrl_source 0 {vdd/2}
Rvctrl vctrl_source vctrl 1k
xfront pad_p pad_n nb_ctle nb_vga nb_rect nb_loop hold cal_en dac dac dac dac dac dac vctrl slc_p slc_n vdd vss rx_front

* SLICER LOAD
Vtrim trim_source 0 0
Rtrim trim_source trim 1k
Vclock clock_source 0 0
Rclock clock_source clock 50
xd0 slc_p slc_n clock trim trim trim trim trim d0 vdd vss slicer
xd1 slc_p slc_n clock trim trim trim trim trim d1 vdd vss slicer
xe0 slc_p slc_n clock trim trim trim trim trim e0 vdd vss slicer
xe1 slc_p slc_n clock trim trim trim trim trim e1 vdd vss slicer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* The linear grid puts a point on 800 MHz exactly, the top of the band.
ac lin 100 10e6 1e9
let zdiff = v(pad_p, pad_n) / (-i(vport))
wrdata pad.dat zdiff
rusage all
quit
.endc
.end
