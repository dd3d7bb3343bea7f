* RX FRONT END
* Wire loads follow 1 fF per 10 um of estimated route with a 2 fF floor. The
* slicer-input nets (slc_p, slc_n) carry their whole route to the four slicers
* here, so a bench that hangs slicers on rx_front adds no further load.
.subckt rx_front pad_p pad_n nb_ctle nb_vga nb_rect nb_loop hold cal_en
+ dac5 dac4 dac3 dac2 dac1 dac0 vctrl slc_p slc_n vdd vss
xpad pad_p pad_n vdd vss rx_pad
xterm pad_p pad_n vcm vdd vss termination
xctle pad_p pad_n vcm cal_en ctle_p ctle_n nb_ctle vdd vss ctle
xdac ctle_p ctle_n dac5 dac4 dac3 dac2 dac1 dac0 nb_ctle vdd vss offset_dac
xvga ctle_p ctle_n slc_p slc_n vctrl nb_vga vdd vss vga
xrect slc_p slc_n rect ref nb_rect vdd vss rectifier
xloop rect ref vctrl hold nb_loop vdd vss loop_amp

* pad to termination and CTLE
Cw_pad_p pad_p vss 100f  $ 85 fF pad metal and 150 um
Cw_pad_n pad_n vss 100f  $ 85 fF pad metal and 150 um
Cw_vcm vcm vss 10f       $ 100 um

* CTLE to VGA
Cw_ctle_p ctle_p vss 2f  $ 20 um
Cw_ctle_n ctle_n vss 2f  $ 20 um

* VGA to slicers and rectifier
Cw_slc_p slc_p vss 20f   $ 200 um
Cw_slc_n slc_n vss 20f   $ 200 um

* gain loop
Cw_rect rect vss 5f      $ 50 um
Cw_ref ref vss 5f        $ 50 um
Cw_vctrl vctrl vss 5f    $ 50 um

* bias legs and controls
Cw_nb_ctle nb_ctle vss 20f  $ 200 um
Cw_nb_vga nb_vga vss 20f    $ 200 um
Cw_nb_rect nb_rect vss 20f  $ 200 um
Cw_nb_loop nb_loop vss 20f  $ 200 um
Cw_hold hold vss 10f        $ 100 um
Cw_cal_en cal_en vss 10f    $ 100 um
Cw_dac5 dac5 vss 10f        $ 100 um
Cw_dac4 dac4 vss 10f        $ 100 um
Cw_dac3 dac3 vss 10f        $ 100 um
Cw_dac2 dac2 vss 10f        $ 100 um
Cw_dac1 dac1 vss 10f        $ 100 um
Cw_dac0 dac0 vss 10f        $ 100 um
.ends rx_front

* RX CLOCK AND SAMPLERS
* Time order of the deserialised words, earliest bit first:
*   dword0 d0.q0, dword1 d1.q0, dword2 d0.q1, dword3 d1.q1, ... dword7 d1.q3
*   eword0 e0.q0, eword1 e1.q0, eword2 e0.q1, eword3 e1.q1, ... eword7 e1.q3
* Slicer d0 samples on ck0 and d1 on ck180. Edge slicer e0 (ck90) samples
* half a UI after d0, so edge bit k lies between data bits k and k+1. The
* divider hands the release of div_rst to each deserialiser on its own phase,
* so they start counting on ck0, ck90, ck180 and ck270 in turn whenever
* div_rst falls.
.subckt rx_clock ck_i_p ck_i_n ck_q_p ck_q_n nb_clkrx nb_pi slc_p slc_n div_rst
+ gray5 gray4 gray3 gray2 gray1 gray0
+ d0trim4 d0trim3 d0trim2 d0trim1 d0trim0
+ d1trim4 d1trim3 d1trim2 d1trim1 d1trim0
+ e0trim4 e0trim3 e0trim2 e0trim1 e0trim0
+ e1trim4 e1trim3 e1trim2 e1trim1 e1trim0
+ dword7 dword6 dword5 dword4 dword3 dword2 dword1 dword0
+ eword7 eword6 eword5 eword4 eword3 eword2 eword1 eword0
+ clk_div4 vdd vss

* CLOCK PATH
xclkrx ck_i_p ck_i_n ck_q_p ck_q_n i_p i_n q_p q_n nb_clkrx vdd vss clock_rx
xpi i_p i_n q_p q_n gray5 gray4 gray3 gray2 gray1 gray0 d_p d_n e_p e_n nb_pi vdd vss phase_interp
xckdrv d_p d_n e_p e_n ck0 ck90 ck180 ck270 vdd vss clock_driver

Cw_ck_i_p ck_i_p vss 10f    $ 100 um
Cw_ck_i_n ck_i_n vss 10f    $ 100 um
Cw_ck_q_p ck_q_p vss 10f    $ 100 um
Cw_ck_q_n ck_q_n vss 10f    $ 100 um
Cw_i_p i_p vss 5f           $ 50 um
Cw_i_n i_n vss 5f           $ 50 um
Cw_q_p q_p vss 5f           $ 50 um
Cw_q_n q_n vss 5f           $ 50 um
Cw_gray5 gray5 vss 10f      $ 100 um
Cw_gray4 gray4 vss 10f      $ 100 um
Cw_gray3 gray3 vss 10f      $ 100 um
Cw_gray2 gray2 vss 10f      $ 100 um
Cw_gray1 gray1 vss 10f      $ 100 um
Cw_gray0 gray0 vss 10f      $ 100 um
Cw_d_p d_p vss 5f           $ 50 um
Cw_d_n d_n vss 5f           $ 50 um
Cw_e_p e_p vss 5f           $ 50 um
Cw_e_n e_n vss 5f           $ 50 um

* slicer, deserialiser and divider clocks
Cw_ck0 ck0 vss 15f          $ 150 um
Cw_ck90 ck90 vss 15f        $ 150 um
Cw_ck180 ck180 vss 15f      $ 150 um
Cw_ck270 ck270 vss 15f      $ 150 um

* SLICERS
xd0 slc_p slc_n ck0 d0trim4 d0trim3 d0trim2 d0trim1 d0trim0 d0 vdd vss slicer
xd1 slc_p slc_n ck180 d1trim4 d1trim3 d1trim2 d1trim1 d1trim0 d1 vdd vss slicer
xe0 slc_p slc_n ck90 e0trim4 e0trim3 e0trim2 e0trim1 e0trim0 e0 vdd vss slicer
xe1 slc_p slc_n ck270 e1trim4 e1trim3 e1trim2 e1trim1 e1trim0 e1 vdd vss slicer

Cw_d0 d0 vss 4f             $ 40 um
Cw_d1 d1 vss 4f             $ 40 um
Cw_e0 e0 vss 4f             $ 40 um
Cw_e1 e1 vss 4f             $ 40 um
Cw_d0trim4 d0trim4 vss 5f   $ 50 um
Cw_d0trim3 d0trim3 vss 5f   $ 50 um
Cw_d0trim2 d0trim2 vss 5f   $ 50 um
Cw_d0trim1 d0trim1 vss 5f   $ 50 um
Cw_d0trim0 d0trim0 vss 5f   $ 50 um
Cw_d1trim4 d1trim4 vss 5f   $ 50 um
Cw_d1trim3 d1trim3 vss 5f   $ 50 um
Cw_d1trim2 d1trim2 vss 5f   $ 50 um
Cw_d1trim1 d1trim1 vss 5f   $ 50 um
Cw_d1trim0 d1trim0 vss 5f   $ 50 um
Cw_e0trim4 e0trim4 vss 5f   $ 50 um
Cw_e0trim3 e0trim3 vss 5f   $ 50 um
Cw_e0trim2 e0trim2 vss 5f   $ 50 um
Cw_e0trim1 e0trim1 vss 5f   $ 50 um
Cw_e0trim0 e0trim0 vss 5f   $ 50 um
Cw_e1trim4 e1trim4 vss 5f   $ 50 um
Cw_e1trim3 e1trim3 vss 5f   $ 50 um
Cw_e1trim2 e1trim2 vss 5f   $ 50 um
Cw_e1trim1 e1trim1 vss 5f   $ 50 um
Cw_e1trim0 e1trim0 vss 5f   $ 50 um

* DIVIDER AND DESERIALISERS
xdiv ck0 ck90 ck180 ck270 div_rst clk_div2 clk_div4 rst0 rst90 rst180 rst270 vdd vss divider
xdesd0 d0 ck0 clk_div4 rst0 dword6 dword4 dword2 dword0 vdd vss deser
xdesd1 d1 ck180 clk_div4 rst180 dword7 dword5 dword3 dword1 vdd vss deser
xdese0 e0 ck90 clk_div4 rst90 eword6 eword4 eword2 eword0 vdd vss deser
xdese1 e1 ck270 clk_div4 rst270 eword7 eword5 eword3 eword1 vdd vss deser

Cw_clk_div2 clk_div2 vss 5f   $ 50 um
Cw_clk_div4 clk_div4 vss 30f  $ 300 um
Cw_div_rst div_rst vss 20f    $ 200 um
Cw_rst0 rst0 vss 15f          $ 150 um
Cw_rst90 rst90 vss 15f        $ 150 um
Cw_rst180 rst180 vss 15f      $ 150 um
Cw_rst270 rst270 vss 15f      $ 150 um
Cw_dword7 dword7 vss 20f      $ 200 um
Cw_dword6 dword6 vss 20f      $ 200 um
Cw_dword5 dword5 vss 20f      $ 200 um
Cw_dword4 dword4 vss 20f      $ 200 um
Cw_dword3 dword3 vss 20f      $ 200 um
Cw_dword2 dword2 vss 20f      $ 200 um
Cw_dword1 dword1 vss 20f      $ 200 um
Cw_dword0 dword0 vss 20f      $ 200 um
Cw_eword7 eword7 vss 20f      $ 200 um
Cw_eword6 eword6 vss 20f      $ 200 um
Cw_eword5 eword5 vss 20f      $ 200 um
Cw_eword4 eword4 vss 20f      $ 200 um
Cw_eword3 eword3 vss 20f      $ 200 um
Cw_eword2 eword2 vss 20f      $ 200 um
Cw_eword1 eword1 vss 20f      $ 200 um
Cw_eword0 eword0 vss 20f      $ 200 um
.ends rx_clock

* RX SLICE
.subckt rx_slice pad_p pad_n ck_i_p ck_i_n ck_q_p ck_q_n iref div_rst hold cal_en
+ dac5 dac4 dac3 dac2 dac1 dac0
+ gray5 gray4 gray3 gray2 gray1 gray0
+ d0trim4 d0trim3 d0trim2 d0trim1 d0trim0
+ d1trim4 d1trim3 d1trim2 d1trim1 d1trim0
+ e0trim4 e0trim3 e0trim2 e0trim1 e0trim0
+ e1trim4 e1trim3 e1trim2 e1trim1 e1trim0
+ dword7 dword6 dword5 dword4 dword3 dword2 dword1 dword0
+ eword7 eword6 eword5 eword4 eword3 eword2 eword1 eword0
+ clk_div4 vdd vss

* BIAS
xbias iref nb_ctle nb_vga nb_rect nb_loop nb_clkrx nb_pi vdd vss bias
Cw_iref iref vss 10f        $ 100 um
Cw_nb_clkrx nb_clkrx vss 20f  $ 200 um
Cw_nb_pi nb_pi vss 20f      $ 200 um

* DATA PATH
xfront pad_p pad_n nb_ctle nb_vga nb_rect nb_loop hold cal_en
+ dac5 dac4 dac3 dac2 dac1 dac0 vctrl slc_p slc_n vdd vss rx_front

* CLOCK PATH AND SAMPLERS
xclock ck_i_p ck_i_n ck_q_p ck_q_n nb_clkrx nb_pi slc_p slc_n div_rst
+ gray5 gray4 gray3 gray2 gray1 gray0
+ d0trim4 d0trim3 d0trim2 d0trim1 d0trim0
+ d1trim4 d1trim3 d1trim2 d1trim1 d1trim0
+ e0trim4 e0trim3 e0trim2 e0trim1 e0trim0
+ e1trim4 e1trim3 e1trim2 e1trim1 e1trim0
+ dword7 dword6 dword5 dword4 dword3 dword2 dword1 dword0
+ eword7 eword6 eword5 eword4 eword3 eword2 eword1 eword0
+ clk_div4 vdd vss rx_clock
.ends rx_slice
