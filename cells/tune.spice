* ==============================================================================
* tune.spice  level shifter from vctrl to the second load bias
* ==============================================================================
.subckt tune vctrl biasn ib vdd vss

* bias mirror, 10 uA in and out
xdiode   ib     ib     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for matching
xsink    biasn  ib     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA, saturated from 0.2 V

* follower, about 0.45 V down
xshift   vdd    vctrl  biasn  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps biasn above 0.2 V at the window bottom

* ripple filter
* The filter pole sits near 60 MHz, well above the loop bandwidth, and keeps ring
* edges coupled through the load gates off biasn. It returns to vdd like the loop
* filter, so a supply step moves biasn with the load sources.
xcap     biasn  vdd    sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 0.27 pF

* wire loads
cwbiasn  biasn  vss    10f $ runs along all eight loads
.ends tune
