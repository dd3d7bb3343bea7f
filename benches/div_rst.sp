Divider reset release at eight instants over one clock period, word order of four deserialisers
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS
* 800 MHz with 60 ps edges through 50 ohm, ck0 rising mid-rail at 0.3 ns plus
* whole periods and each later phase a quarter period behind
Vck0 ck0_source 0 pulse(0 {vdd} 0.27n 60p 60p 565p 1.25n)
Vck90 ck90_source 0 pulse(0 {vdd} 0.5825n 60p 60p 565p 1.25n)
Vck180 ck180_source 0 pulse(0 {vdd} 0.895n 60p 60p 565p 1.25n)
Vck270 ck270_source 0 pulse(0 {vdd} 1.2075n 60p 60p 565p 1.25n)
Rck0 ck0_source ck0 50
Rck90 ck90_source ck90 50
Rck180 ck180_source ck180 50
Rck270 ck270_source ck270 50
Cw_ck0 ck0 vss 15f               $ 150 um
Cw_ck90 ck90 vss 15f             $ 150 um
Cw_ck180 ck180 vss 15f           $ 150 um
Cw_ck270 ck270 vss 15f           $ 150 um
Cslicer_ck0 ck0 vss 8f           ; slicer clock pin
Cslicer_ck90 ck90 vss 8f
Cslicer_ck180 ck180 vss 8f
Cslicer_ck270 ck270 vss 8f

* SLICER DECISIONS
* Each phase repeats an 8-bit pattern, one bit a period, 307 ps after its own
* rising edge, behind 200 ohm for the slicer's latch. The pattern
* 0 0 0 1 1 1 0 1 has eight different 4-bit windows, and ck90, ck180 and ck270
* carry it 2, 4 and 6 periods ahead of ck0, so a deserialiser that starts a
* period early or late shows in its own word.
Vd0 d0_source 0 pwl(0n {vdd} 0.607n {vdd} 0.667n 0 4.357n 0 4.417n {vdd} 8.107n {vdd} 8.167n 0 9.357n 0 9.417n {vdd} 10n {vdd}) r=0
Ve0 e0_source 0 pwl(0n 0 1.857n 0 1.917n {vdd} 5.607n {vdd} 5.667n 0 6.857n 0 6.917n {vdd} 8.107n {vdd} 8.167n 0 10n 0) r=0 td=0.3125n
Vd1 d1_source 0 pwl(0n {vdd} 3.107n {vdd} 3.167n 0 4.357n 0 4.417n {vdd} 5.607n {vdd} 5.667n 0 9.357n 0 9.417n {vdd} 10n {vdd}) r=0 td=0.625n
Ve1 e1_source 0 pwl(0n {vdd} 0.607n {vdd} 0.667n 0 1.857n 0 1.917n {vdd} 3.107n {vdd} 3.167n 0 6.857n 0 6.917n {vdd} 10n {vdd}) r=0 td=0.9375n
Rd0 d0_source d0 200
Re0 e0_source e0 200
Rd1 d1_source d1 200
Re1 e1_source e1 200
Cw_d0 d0 vss 4f                  $ 40 um
Cw_e0 e0 vss 4f                  $ 40 um
Cw_d1 d1 vss 4f                  $ 40 um
Cw_e1 e1 vss 4f                  $ 40 um

* RESET
* div_rst falls (ramp midpoint) at 2.803 ns and then every 18.90625 ns, 15 and
* 1/8 periods, so the eight releases step by 156 ps through one ck0 period. It
* is asserted again 17.5 ns after each release, once the words have been read.
Vdiv_rst div_rst_source 0 pwl(0 {vdd} 2.75300n {vdd} 2.85300n 0
+ 20.25300n 0 20.35300n {vdd} 21.65925n {vdd} 21.75925n 0
+ 39.15925n 0 39.25925n {vdd} 40.56550n {vdd} 40.66550n 0
+ 58.06550n 0 58.16550n {vdd} 59.47175n {vdd} 59.57175n 0
+ 76.97175n 0 77.07175n {vdd} 78.37800n {vdd} 78.47800n 0
+ 95.87800n 0 95.97800n {vdd} 97.28425n {vdd} 97.38425n 0
+ 114.78425n 0 114.88425n {vdd} 116.19050n {vdd} 116.29050n 0
+ 133.69050n 0 133.79050n {vdd} 135.09675n {vdd} 135.19675n 0)
Rdiv_rst div_rst_source div_rst 1k
Cw_div_rst div_rst vss 20f       $ 200 um

* DIVIDER AND DESERIALISERS
xdiv ck0 ck90 ck180 ck270 div_rst clk_div2 clk_div4 rst0 rst90 rst180 rst270 vdd vss divider
xdesd0 d0 ck0 clk_div4 rst0 dword6 dword4 dword2 dword0 vdd vss deser
xdesd1 d1 ck180 clk_div4 rst180 dword7 dword5 dword3 dword1 vdd vss deser
xdese0 e0 ck90 clk_div4 rst90 eword6 eword4 eword2 eword0 vdd vss deser
xdese1 e1 ck270 clk_div4 rst270 eword7 eword5 eword3 eword1 vdd vss deser
Cw_clk_div2 clk_div2 vss 5f      $ 50 um
Cw_clk_div4 clk_div4 vss 32f     $ 300 um and the logic's input
Cw_rst0 rst0 vss 15f             $ 150 um
Cw_rst90 rst90 vss 15f           $ 150 um
Cw_rst180 rst180 vss 15f         $ 150 um
Cw_rst270 rst270 vss 15f         $ 150 um
Cw_dword7 dword7 vss 22f         $ 200 um and the logic's input
Cw_dword6 dword6 vss 22f
Cw_dword5 dword5 vss 22f
Cw_dword4 dword4 vss 22f
Cw_dword3 dword3 vss 22f
Cw_dword2 dword2 vss 22f
Cw_dword1 dword1 vss 22f
Cw_dword0 dword0 vss 22f
Cw_eword7 eword7 vss 22f
Cw_eword6 eword6 vss 22f
Cw_eword5 eword5 vss 22f
Cw_eword4 eword4 vss 22f
Cw_eword3 eword3 vss 22f
Cw_eword2 eword2 vss 22f
Cw_eword1 eword1 vss 22f
Cw_eword0 eword0 vss 22f

.options klu
.control
set num_threads=1
let supply = @vdd[dc]
let half = supply / 2

* The eight 4-bit windows of the pattern, numbered by their first bit
compose windows values 1 3 7 14 13 10 4 8

tran 10p 152.5n

* WORDS
* The words at the second and third clk_div4 rising edges after each release
* are read. The first edge can still present a word from before the release.
let out_of_order = 0
let checked = 0
let latest_release = 0
let least_slack = 1
let instant = 0
set instant = 0
repeat 8
  let instant = instant + 1
  set instant = "$&instant"
  meas tran release when v(div_rst)=$&half fall=$instant
  let offset = release - 0.3e-9 - 1.25e-9 * floor((release - 0.3e-9) / 1.25e-9)
  let offset_ps = offset * 1e12
  echo "release $instant: $&offset_ps ps after a ck0 rising edge"

  let phase = 0
  foreach name rst0 rst90 rst180 rst270
    meas tran fall when v($name)=$&half fall=1 td=$&release
    let origin = 0.3e-9 + phase * 0.3125e-9
    let after_edge = fall - origin - 1.25e-9 * floor((fall - origin) / 1.25e-9)
    if after_edge gt latest_release
      let latest_release = after_edge
    end
    let phase = phase + 1
  end

  * hand0 feeds the ck90 stage a quarter period ahead and the ck180 stage half a
  * period ahead, hand180 the ck270 stage a quarter period ahead.
  let pair = 0
  foreach name hand0 hand0 hand180
    meas tran fall when v(xdiv.$name)=$&half fall=1 td=$&release
    let origin = 0.3e-9 + 0.3125e-9 * (pair gt 1) * 2
    let window = 0.3125e-9 * (1 + (pair eq 1))
    let slack = window - (fall - origin - 1.25e-9 * floor((fall - origin) / 1.25e-9))
    if slack lt least_slack
      let least_slack = slack
    end
    let pair = pair + 1
  end

  let previous = -1
  foreach edge_number 2 3
    meas tran edge when v(clk_div4)=$&half rise=$edge_number td=$&release
    let bad = 0
    let code = 0
    let bits = 0
    let sub = 0
    let first = -1
    set found_text = ""
    foreach name dword0 dword2 dword4 dword6 eword0 eword2 eword4 eword6 dword1 dword3 dword5 dword7 eword1 eword3 eword5 eword7
      meas tran level find v($name) at=$&edge
      if (level gt 0.2 * supply) & (level lt 0.8 * supply)
        let bad = 1
      end
      let code = 2 * code + (level gt half)
      let bits = bits + 1
      if bits = 4
        let found = -1
        let position = 0
        repeat 8
          if code = windows[position]
            let found = position
          end
          let position = position + 1
        end
        if found lt 0
          let bad = 1
        end
        if sub = 0
          let first = found
        end
        let difference = found - first - 2 * sub
        if difference - 8 * floor(difference / 8) ne 0
          let bad = 1
        end
        set found_text = "$found_text $&found"
        let sub = sub + 1
        let bits = 0
        let code = 0
      end
    end
    if previous ge 0
      let difference = first - previous - 4
      if difference - 8 * floor(difference / 8) ne 0
        let bad = 1
      end
    end
    let previous = first
    let checked = checked + 1
    let out_of_order = out_of_order + bad
    echo "  clk_div4 edge $edge_number: windows of d0 e0 d1 e1$found_text, out of order $&bad"
  end
end

* FIGURES
let release_after_own_edge_ps = latest_release * 1e12
let handoff_slack_ps = least_slack * 1e12
echo "words_checked = $&checked"
echo "words_out_of_order = $&out_of_order"
echo "release_after_own_edge_ps = $&release_after_own_edge_ps"
echo "handoff_slack_ps = $&handoff_slack_ps"
rusage all
.endc
.end
