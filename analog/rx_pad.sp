.subckt rx_pad pad_p pad_n vdd vss
* Each pad carries 200 fF at tt: about 100 fF of ESD diodes here and 85 fF of
* pad metal, which the level above places with the 15 fF route to the
* termination as Cw_pad_p and Cw_pad_n (100 fF each).
*
* The kit's _esd diodes are used because the plain pd2nw_05v5 drew microamps
* of false reverse current in ngspice (its terminal currents did not add up),
* enough to lift vcm by 0.12 V. The _esd form, with its own series resistor,
* does not.

* ESD TO VSS
Xesd_vss_p vss pad_p sky130_fd_pr__diode_pw2nd_05v5_esd area=41 perim=44.1  ; 2.05 x 20 um, 58 fF at 1.17 V
Xesd_vss_n vss pad_n sky130_fd_pr__diode_pw2nd_05v5_esd area=41 perim=44.1

* ESD TO VDD
Xesd_vdd_p pad_p vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=43 perim=44.3  ; 2.15 x 20 um, 43 fF at 0.63 V reverse
Xesd_vdd_n pad_n vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=43 perim=44.3
.ends rx_pad
