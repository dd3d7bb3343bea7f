Clock path phase against interpolator code, all 64 codes and the wrap
Vdd vdd 0 {vdd}
Vsupply_rx vdd vdd_rx 0
Vsupply_pi vdd vdd_pi 0
Vsupply_driver vdd vdd_driver 0
Iref vdd iref 50u
xbias iref nb_ctle nb_vga nb_rect nb_loop nb_clkrx nb_pi vdd 0 bias
* unused bias legs into a diode each
xsink_ctle nb_ctle nb_ctle 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_vga nb_vga nb_vga 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_rect nb_rect nb_rect 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_loop nb_loop nb_loop 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BENCH CLOCKS
* Floating, 800 mVppd open circuit behind 2 x 50 ohm, 60 ps edges. A one-shot
* step in series starts each clock from zero differential, so the operating
* point sits mid-swing and the clock driver starts settled.
Vclock_i src_i_p mid_i pulse(0 0.8 2.470000e-09 60p 60p 5.650000e-10 1.250000e-09)
Vstart_i mid_i src_i_n pulse(0 -0.4 1.845000e-09 60p 60p 1 2)
Rsource_i_p src_i_p ck_i_p 50
Rsource_i_n src_i_n ck_i_n 50
Vclock_q src_q_p mid_q pulse(0 0.8 2.782500e-09 60p 60p 5.650000e-10 1.250000e-09)
Vstart_q mid_q src_q_n pulse(0 -0.4 2.157500e-09 60p 60p 1 2)
Rsource_q_p src_q_p ck_q_p 50
Rsource_q_n src_q_n ck_q_n 50

* GRAY CODE
* Codes 0 to 63 and back to 0, 3 clock periods each, 100 ps edges through 100 ohm.
Vcode5 drive5 0 pwl(0.0000n {0*vdd} 129.3750n {0*vdd} 129.4750n {1*vdd} 249.3750n {1*vdd} 249.4750n {0*vdd})
Rcode5 drive5 gray5 100
Vcode4 drive4 0 pwl(0.0000n {0*vdd} 69.3750n {0*vdd} 69.4750n {1*vdd} 189.3750n {1*vdd} 189.4750n {0*vdd})
Rcode4 drive4 gray4 100
Vcode3 drive3 0 pwl(0.0000n {0*vdd} 39.3750n {0*vdd} 39.4750n {1*vdd} 99.3750n {1*vdd} 99.4750n {0*vdd} 159.3750n {0*vdd} 159.4750n {1*vdd} 219.3750n {1*vdd} 219.4750n {0*vdd})
Rcode3 drive3 gray3 100
Vcode2 drive2 0 pwl(0.0000n {0*vdd} 24.3750n {0*vdd} 24.4750n {1*vdd} 54.3750n {1*vdd} 54.4750n {0*vdd} 84.3750n {0*vdd} 84.4750n {1*vdd} 114.3750n {1*vdd} 114.4750n {0*vdd} 144.3750n {0*vdd} 144.4750n {1*vdd} 174.3750n {1*vdd} 174.4750n {0*vdd} 204.3750n {0*vdd} 204.4750n {1*vdd} 234.3750n {1*vdd} 234.4750n {0*vdd})
Rcode2 drive2 gray2 100
Vcode1 drive1 0 pwl(0.0000n {0*vdd} 16.8750n {0*vdd} 16.9750n {1*vdd} 31.8750n {1*vdd} 31.9750n {0*vdd} 46.8750n {0*vdd} 46.9750n {1*vdd} 61.8750n {1*vdd} 61.9750n {0*vdd} 76.8750n {0*vdd} 76.9750n {1*vdd} 91.8750n {1*vdd} 91.9750n {0*vdd} 106.8750n {0*vdd} 106.9750n {1*vdd} 121.8750n {1*vdd} 121.9750n {0*vdd} 136.8750n {0*vdd} 136.9750n {1*vdd} 151.8750n {1*vdd} 151.9750n {0*vdd} 166.8750n {0*vdd} 166.9750n {1*vdd} 181.8750n {1*vdd} 181.9750n {0*vdd} 196.8750n {0*vdd} 196.9750n {1*vdd} 211.8750n {1*vdd} 211.9750n {0*vdd} 226.8750n {0*vdd} 226.9750n {1*vdd} 241.8750n {1*vdd} 241.9750n {0*vdd})
Rcode1 drive1 gray1 100
Vcode0 drive0 0 pwl(0.0000n {0*vdd} 13.1250n {0*vdd} 13.2250n {1*vdd} 20.6250n {1*vdd} 20.7250n {0*vdd} 28.1250n {0*vdd} 28.2250n {1*vdd} 35.6250n {1*vdd} 35.7250n {0*vdd} 43.1250n {0*vdd} 43.2250n {1*vdd} 50.6250n {1*vdd} 50.7250n {0*vdd} 58.1250n {0*vdd} 58.2250n {1*vdd} 65.6250n {1*vdd} 65.7250n {0*vdd} 73.1250n {0*vdd} 73.2250n {1*vdd} 80.6250n {1*vdd} 80.7250n {0*vdd} 88.1250n {0*vdd} 88.2250n {1*vdd} 95.6250n {1*vdd} 95.7250n {0*vdd} 103.1250n {0*vdd} 103.2250n {1*vdd} 110.6250n {1*vdd} 110.7250n {0*vdd} 118.1250n {0*vdd} 118.2250n {1*vdd} 125.6250n {1*vdd} 125.7250n {0*vdd} 133.1250n {0*vdd} 133.2250n {1*vdd} 140.6250n {1*vdd} 140.7250n {0*vdd} 148.1250n {0*vdd} 148.2250n {1*vdd} 155.6250n {1*vdd} 155.7250n {0*vdd} 163.1250n {0*vdd} 163.2250n {1*vdd} 170.6250n {1*vdd} 170.7250n {0*vdd} 178.1250n {0*vdd} 178.2250n {1*vdd} 185.6250n {1*vdd} 185.7250n {0*vdd} 193.1250n {0*vdd} 193.2250n {1*vdd} 200.6250n {1*vdd} 200.7250n {0*vdd} 208.1250n {0*vdd} 208.2250n {1*vdd} 215.6250n {1*vdd} 215.7250n {0*vdd} 223.1250n {0*vdd} 223.2250n {1*vdd} 230.6250n {1*vdd} 230.7250n {0*vdd} 238.1250n {0*vdd} 238.2250n {1*vdd} 245.6250n {1*vdd} 245.7250n {0*vdd})
Rcode0 drive0 gray0 100

* CLOCK PATH
xrx ck_i_p ck_i_n ck_q_p ck_q_n i_p i_n q_p q_n nb_clkrx vdd_rx 0 clock_rx
xpi i_p i_n q_p q_n gray5 gray4 gray3 gray2 gray1 gray0 d_p d_n e_p e_n nb_pi vdd_pi 0 phase_interp
xdriver d_p d_n e_p e_n ck0 ck90 ck180 ck270 vdd_driver 0 clock_driver

* WIRE LOADS
Cw_ck_i_p ck_i_p 0 10f  $ 100 um
Cw_ck_i_n ck_i_n 0 10f  $ 100 um
Cw_ck_q_p ck_q_p 0 10f  $ 100 um
Cw_ck_q_n ck_q_n 0 10f  $ 100 um
Cw_i_p i_p 0 5f  $ 50 um
Cw_i_n i_n 0 5f  $ 50 um
Cw_q_p q_p 0 5f  $ 50 um
Cw_q_n q_n 0 5f  $ 50 um
Cw_d_p d_p 0 5f  $ 50 um
Cw_d_n d_n 0 5f  $ 50 um
Cw_e_p e_p 0 5f  $ 50 um
Cw_e_n e_n 0 5f  $ 50 um
Cw_nb_clkrx nb_clkrx 0 20f  $ 200 um
Cw_nb_pi nb_pi 0 20f  $ 200 um
Cw_gray5 gray5 0 10f  $ 100 um
Cw_gray4 gray4 0 10f  $ 100 um
Cw_gray3 gray3 0 10f  $ 100 um
Cw_gray2 gray2 0 10f  $ 100 um
Cw_gray1 gray1 0 10f  $ 100 um
Cw_gray0 gray0 0 10f  $ 100 um

* CLOCK PIN LOADS
* Slicer 15 fF, deserialiser 10 fF and 150 um of route on each phase, and the
* divider 5 fF on ck0, until those cells are placed here.
Cload_ck0 ck0 0 45f
Cload_ck90 ck90 0 40f
Cload_ck180 ck180 0 40f
Cload_ck270 ck270 0 40f

.tran 2p 255.2500n 0 5p

.control
set num_threads=1
run
let period = 1.25e-09
let ui = 6.25e-10
let first_window = 1.1125e-08
let dwell = 3.75e-09
let reference = 2.5e-09
let codes = 65
let half = mean(v(vdd)) / 2
let phase_d = vector(codes)
let phase_e = vector(codes)
let high_time = vector(codes)

* PHASE AT EACH CODE
* One period from 1.4 periods after the code change, so the interpolator
* has settled and its crossing lies inside the code. Phases in UI after the
* bench I edge.
let index = 0
while index < codes
  let window = first_window + index * dwell
  meas tran rise_d when v(ck0)=$&half rise=1 td=$&window
  meas tran rise_e when v(ck90)=$&half rise=1 td=$&window
  meas tran fall_d when v(ck0)=$&half fall=1 td=$&window
  let phase_d[index] = (rise_d - window) / ui
  let phase_e[index] = (rise_e - window) / ui
  let high_time[index] = (fall_d - rise_d) / period
  if high_time[index] < 0
    let high_time[index] = high_time[index] + 1
  end
  let index = index + 1
end
let offset = 1.8000

* UNWRAP
let index = 1
while index < codes
  let step = phase_d[index] - phase_d[index - 1]
  if step < -1
    let phase_d[index] = phase_d[index] + 2
  end
  if step > 1
    let phase_d[index] = phase_d[index] - 2
  end
  let step = phase_e[index] - phase_e[index - 1]
  if step < -1
    let phase_e[index] = phase_e[index] + 2
  end
  if step > 1
    let phase_e[index] = phase_e[index] - 2
  end
  let index = index + 1
end

* FIT OVER CODES 0 TO 63
let code = vector(64)
let fit_d = vector(64)
let fit_e = vector(64)
let index = 0
while index < 64
  let fit_d[index] = phase_d[index]
  let fit_e[index] = phase_e[index]
  let index = index + 1
end
let code_mean = mean(code)
let sum_xx = mean((code - code_mean) * (code - code_mean))
let slope_d = mean((code - code_mean) * (fit_d - mean(fit_d))) / sum_xx
let slope_e = mean((code - code_mean) * (fit_e - mean(fit_e))) / sum_xx
let inl_d = vecmax(abs(fit_d - mean(fit_d) - slope_d * (code - code_mean)))
let inl_e = vecmax(abs(fit_e - mean(fit_e) - slope_e * (code - code_mean)))

* LARGEST STEP, THE WRAP INCLUDED
let max_step_d = 0
let max_step_e = 0
let index = 1
while index < codes
  let step = abs(phase_d[index] - phase_d[index - 1])
  if step > max_step_d
    let max_step_d = step
  end
  let step = abs(phase_e[index] - phase_e[index - 1])
  if step > max_step_e
    let max_step_e = step
  end
  let index = index + 1
end

* FIGURES
let inl_ui = inl_d
if inl_e > inl_d
  let inl_ui = inl_e
end
let step_ui = slope_d
if abs(slope_e - 0.03125) > abs(slope_d - 0.03125)
  let step_ui = slope_e
end
let max_step_ui = max_step_d
if max_step_e > max_step_d
  let max_step_ui = max_step_e
end
let duty_error_ui = vecmax(abs(high_time - 0.5)) * 2
let delay_ui = phase_d[0] + offset
while delay_ui >= 2
  let delay_ui = delay_ui - 2
end
let insertion_delay_ps = delay_ui * ui * 1e12
let edge_offset_ui = mean(phase_e - phase_d)
let settle = 1e-08
meas tran current_rx avg i(Vsupply_rx) from=$&settle
meas tran current_pi avg i(Vsupply_pi) from=$&settle
meas tran current_driver avg i(Vsupply_driver) from=$&settle
let clock_rx_ma = current_rx * 1e3
let phase_interp_ma = current_pi * 1e3
let clock_driver_ma = current_driver * 1e3
print inl_ui step_ui max_step_ui duty_error_ui insertion_delay_ps edge_offset_ui
print clock_rx_ma phase_interp_ma clock_driver_ma
let code_phase_d_ui = phase_d + offset
let code_phase_e_ui = phase_e + offset
wrdata pi_phase.txt code_phase_d_ui code_phase_e_ui
.endc

.end
