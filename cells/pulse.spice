* ==============================================================================
* pulse.spice  trimmable delay and injection pulse generator
* ==============================================================================
.subckt pulse ref code0 code1 code2 code3 code4 code5 code6 en win inj vdd vss

* enable and window
xen1   d_b      en       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static input
xen2   d_b      win      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xen1, static window input
xen3   d_b      en       en_s     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static input
xen4   en_s     win      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static input

* reference inverse
xri1   ref_b    ref      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice the nMOS for equal edges
xri2   ref_b    ref      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, drives latch gates only

* gate latch, open while ref is low
* A static latch holds the gate through the high phase, so a window edge
* that lands after the reference edge can neither cut a pulse nor start one.
xlt1   d_b      ref_b    hold     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pass gate, latch input
xlt2   d_b      ref      hold     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pass gate, latch input
xlg1   g        hold     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice xlg2, drives the start nand
xlg2   g        hold     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, half of xlg1
xlf1   hold_p   g        vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clocked feedback holds the gate
xlf2   hold     ref_b    hold_p   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clocked feedback holds the gate
xlf3   hold     ref      hold_n   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clocked feedback holds the gate
xlf4   hold_n   g        vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clocked feedback holds the gate

* start
xst1   start_b  ref      vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives the ramp driver gates
xst2   start_b  g        vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xst1, g input of the nand
xst3   start_b  ref      start_n  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ ref at the output node for speed
xst4   start_n  g        vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xst3, series stack

* ramp driver
xrp    ramp     start_b  vdd      vdd  sky130_fd_pr__pfet_01v8 w=2.7 l=0.35 ad=0.783 as=0.783 pd=5.98 ps=5.98 nf=1 $ sets the ramp current and so the LSB
xrn    ramp     start_b  vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ empties the bank within the low phase

* binary capacitor bank
* Every bit is built from 2^k copies of one 1 x 1 um capacitor and one switch,
* so the weights stay exactly binary at every corner and the delay cannot step
* back at a major carry. The switch sits on the ground side to keep a full vdd
* of gate drive whatever the ramp voltage.
xsw0   bank0    code0    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1 mult=1 $ unit switch, bit k uses 2^k units
xsw1   bank1    code1    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=2 mult=2 $ two unit switches, bit 1 weight
xsw2   bank2    code2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=4 mult=4 $ four unit switches, bit 2 weight
xsw3   bank3    code3    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=8 mult=8 $ eight unit switches, bit 3 weight
xsw4   bank4    code4    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=16 mult=16 $ 16 unit switches, bit 4 weight
xsw5   bank5    code5    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=32 mult=32 $ 32 unit switches, bit 5 weight
xsw6   bank6    code6    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=64 mult=64 $ 64 unit switches, bit 6 weight
xcap0  ramp     bank0    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 $ about 2.6 fF, one LSB
xcap1  ramp     bank1    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 $ two unit caps, bit 1 weight
xcap2  ramp     bank2    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 $ four unit caps, bit 2 weight
xcap3  ramp     bank3    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 $ eight unit caps, bit 3 weight
xcap4  ramp     bank4    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 $ 16 unit caps, bit 4 weight
xcap5  ramp     bank5    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 $ 32 unit caps, bit 5 weight
xcap6  ramp     bank6    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=64 $ 64 unit caps, bit 6 weight

* threshold detector
xde1   edge_b   ramp     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ small, ramp crosses slowly
xde2   edge_b   ramp     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, light load on the ramp
xde3   edge     edge_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ twice the nMOS, drives the chain and nand
xde4   edge     edge_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half of xde3

* pulse width delay
xdl1   late1    edge     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel sets the pulse width
xdl2   late1    edge     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 0.38 um like xdl1, sets the pulse width
xdl3   late2    late1    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 0.38 um like xdl1, sets the pulse width
xdl4   late2    late1    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 0.38 um like xdl1, sets the pulse width
xdl5   late_b   late2    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 0.38 um like xdl1, sets the pulse width
xdl6   late_b   late2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 0.38 um like xdl1, sets the pulse width

* edge to pulse
xpg1   inj_b    edge     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives the output stage gates
xpg2   inj_b    late_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xpg1, late_b input
xpg3   inj_b    edge     inj_n    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ edge at the output node for speed
xpg4   inj_n    late_b   vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xpg3, series stack

* output driver
xob1   inj      inj_b    vdd      vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ inj edges near 60 ps into 25 fF
xob2   inj      inj_b    vss      vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ half of xob1, 25 fF inj load

* wire loads
cw_ramp  ramp     vss  6f $ top plates of the 127-unit array, about 60 um of met4
cw_start start_b  vss  2f $ about 20 um of met1 to the ramp driver
cw_edge  edge     vss  1f $ local to the pulse NAND
.ends pulse
