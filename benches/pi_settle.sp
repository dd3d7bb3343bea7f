Clock path settling from the operating point and after a code change across a quadrant boundary
.include ../analog/rx_slice.sp
.include bench_sources.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref 0 iref 50u
Rref iref 0 1meg
xbias iref nb_ctle nb_vga nb_rect nb_loop nb_clkrx nb_pi vdd vss bias
Xload_nb_ctle nb_ctle nb_ctle vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_nb_vga nb_vga nb_vga vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_nb_rect nb_rect nb_rect vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_nb_loop nb_loop nb_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_iref iref vss 10f
Cw_nb_clkrx nb_clkrx vss 20f
Cw_nb_pi nb_pi vss 20f

* BENCH CLOCKS
* 800 MHz, Q a quarter period after I; I crosses zero rising at 30 ps plus whole periods
xsource_i ck_i_p ck_i_n bench_clock freq=800e6 delay=0
xsource_q ck_q_p ck_q_n bench_clock freq=800e6 delay=312.5p

* CODE
* 15 from the operating point, 16 from 60.75 ns and 17 from 85.75 ns: 48 periods of
* start-up, then 20 periods on each side of the boundary. The changes fall 0.6 period
* after an I edge, as in the pi bench's sweep.
Vgray5 gray5_source 0 0
Vgray4 gray4_source 0 pwl(0 0 60.75n 0 60.85n {vdd})
Vgray3 gray3_source 0 {vdd}
Vgray2 gray2_source 0 0
Vgray1 gray1_source 0 0
Vgray0 gray0_source 0 pwl(0 0 85.75n 0 85.85n {vdd})
Rgray5 gray5_source gray5 1k
Rgray4 gray4_source gray4 1k
Rgray3 gray3_source gray3 1k
Rgray2 gray2_source gray2 1k
Rgray1 gray1_source gray1 1k
Rgray0 gray0_source gray0 1k
Vdiv_rst div_rst_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Rdiv_rst div_rst_source div_rst 1k

* LOADS
* The slicers decide on a small DC differential with zero trim, and the logic's inputs
* load the words and clk_div4.
Vslc_p slc_p_source 0 {2*vdd/3 + 0.025}
Vslc_n slc_n_source 0 {2*vdd/3 - 0.025}
Rslc_p slc_p_source slc_p 200
Rslc_n slc_n_source slc_n 200
Cw_slc_p slc_p vss 20f
Cw_slc_n slc_n vss 20f
Rtrim trim 0 1k
Cin_dword7 dword7 0 2f
Cin_dword6 dword6 0 2f
Cin_dword5 dword5 0 2f
Cin_dword4 dword4 0 2f
Cin_dword3 dword3 0 2f
Cin_dword2 dword2 0 2f
Cin_dword1 dword1 0 2f
Cin_dword0 dword0 0 2f
Cin_eword7 eword7 0 2f
Cin_eword6 eword6 0 2f
Cin_eword5 eword5 0 2f
Cin_eword4 eword4 0 2f
Cin_eword3 eword3 0 2f
Cin_eword2 eword2 0 2f
Cin_eword1 eword1 0 2f
Cin_eword0 eword0 0 2f
Cin_clk_div4 clk_div4 0 2f

* CLOCK PATH
xclock ck_i_p ck_i_n ck_q_p ck_q_n nb_clkrx nb_pi slc_p slc_n div_rst
+ gray5 gray4 gray3 gray2 gray1 gray0
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ dword7 dword6 dword5 dword4 dword3 dword2 dword1 dword0
+ eword7 eword6 eword5 eword4 eword3 eword2 eword1 eword0
+ clk_div4 vdd vss rx_clock

* A 5 ps step limit keeps the interpolation of every edge crossing well under the
* 0.5 ps bound read below.
.options method=gear klu

.control
set num_threads=1
tran 5p 110.75n 0 5p

* EDGES
* Every rising mid-rail crossing at each slicer clock pin, as a phase after I's rising
* zero crossing. An edge up to 0.2 period after a change still carries the code before
* it, so a hold's edges run from 0.2 period after its change to 0.2 period after the next.
let period = 1.25n
meas tran supply find v(vdd) at=1n
let half = supply / 2
let clock_i = v(ck_i_p) - v(ck_i_n)
meas tran reference when clock_i=0 rise=1 td=1n
compose changes values 0 60.75n 85.75n 110.75n
compose codes values 15 16 17
compose bounds values 0.5 1.5
let worst_change = vector(2) * 0
let worst_start = vector(2) * 0
foreach pin ck0 ck90 ck180 ck270
  let times = vector(100) * 0
  let phases = vector(100) * 0
  let count = 0
  let after = 0.5n
  while after lt 110.75n - period
    meas tran edge when v(xclock.$pin)=$&half rise=1 td=$&after
    let times[count] = edge
    let phases[count] = edge - reference - period * floor((edge - reference) / period)
    let count = count + 1
    let after = edge + period / 2
  end

* SETTLING
* The divider and the deserialisers load each pin in a pattern that repeats every four
* periods (ck0 alternates by about 0.5 ps with clk_div2), so every edge is compared with
* the edge of its own place in that pattern among the last four of the hold. The hold
* settles at the first edge after which every edge lies within the bound.
  let hold = 0
  while hold lt 3
    let first = changes[hold] + 0.2 * period
    let last = changes[hold + 1] + 0.2 * period
    let final_index = 0
    let index = 0
    while index lt count
      if times[index] lt last
        let final_index = index
      end
      let index = index + 1
    end
    let code = codes[hold]
    let bound = 0
    while bound lt 2
      let limit = bounds[bound]
      let limit_s = limit * 1p
      let settled = times[final_index]
      let index = final_index
      while index ge 0
        if times[index] lt first
          break
        end
        let back = final_index - index
        let own = final_index - (back - 4 * floor(back / 4))
        let offset = phases[index] - phases[own]
        let offset = offset - period * floor(offset / period + 0.5)
        if abs(offset) gt limit_s
          break
        end
        let settled = times[index]
        let index = index - 1
      end
      if hold eq 0
        let value = settled * 1e9
        echo "$pin code $&code from the operating point: within $&limit ps from $&value ns"
        if value gt worst_start[bound]
          let worst_start[bound] = value
        end
      else
        let value = (settled - changes[hold]) / period
        echo "$pin code $&code after the change: within $&limit ps from $&value periods"
        if value gt worst_change[bound]
          let worst_change[bound] = value
        end
      end
      let bound = bound + 1
    end
    let final_ps = phases[final_index] * 1e12
    let drift = 0
    let ripple = 0
    let index = final_index - 3
    while index le final_index
      let offset = phases[index] - phases[index - 4]
      let offset = abs(offset - period * floor(offset / period + 0.5))
      if offset gt drift
        let drift = offset
      end
      let offset = phases[index] - phases[final_index]
      let offset = abs(offset - period * floor(offset / period + 0.5))
      if offset gt ripple
        let ripple = offset
      end
      let index = index + 1
    end
    let drift_ps = drift * 1e12
    let ripple_ps = ripple * 1e12
    echo "$pin code $&code final phase $&final_ps ps, last four edges within $&ripple_ps ps of it and within $&drift_ps ps of the four before"
    let hold = hold + 1
  end
end
let start_ns_0p5 = worst_start[0]
let start_ns_1p5 = worst_start[1]
let change_periods_0p5 = worst_change[0]
let change_periods_1p5 = worst_change[1]
print start_ns_0p5 start_ns_1p5 change_periods_0p5 change_periods_1p5
rusage all
quit
.endc
.end
