* ==============================================================================
* lpf.spice  second-order loop filter on vctrl
* ==============================================================================
.subckt lpf vctrl vdd vss

* zero resistor
xr1   vctrl  zero  vss  sky130_fd_pr__res_high_po w=0.35 l=9.1 $ 26 squares, 10.0 kOhm with heads

* integrating capacitor
xc1   zero   vdd        sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 m=40 $ 30 um plates after edge bias, 1.80 pF each

* ripple capacitor
xc2   vctrl  vdd        sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35 m=2 $ 1.20 pF each

* wire loads
cw_vctrl vctrl vss 20f $ about 150 um of met2 to pump, tune and ring
cw_zero  zero  vss 10f $ resistor to the capacitor array
.ends lpf
