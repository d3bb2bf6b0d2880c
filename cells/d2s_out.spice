* ==============================================================================
* d2s_out.spice  differential-to-CMOS slicer for the output stage
* ==============================================================================
* The slicer of ring stage 3, which feeds the mux and the output buffer. It
* keeps the input pair of d2s, so the ring sees the same load, and builds two
* current comparators of opposite sense. In each, the rising edge is pulled up
* straight from a load diode and the falling edge one mirror later through an
* nMOS copy, which lags more with slow devices and cold. The true comparator x
* is slow to fall where the complement y is slow to rise, and a cross-coupled
* pair between their inverted nodes pulls the two together, so the lag acts on
* both output edges alike and cancels over process and temperature. What is
* left is centred by a small skew of the pull-downs, 1.1 either way.
.subckt d2s_out inp inn out ib vdd vss

* bias and tail, as in d2s
xm0   ib    ib    vss   vss  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1 $ holds ib near 0.78 V
xm1   tail  ib    vss   vss  sky130_fd_pr__nfet_01v8     w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58  nf=1 $ 30 uA tail, long for headroom

* input pair and load diodes, as in d2s
xm2   da    inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1 $ lvt reaches 0.7 V common mode, near 2 fF
xm3   db    inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1 $ matched to xm2
xm4   da    da    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nf=1 $ small gate load keeps da fast
xm5   db    db    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nf=1 $ matched to xm4

* true comparator: x high when inp is above inn
xm6   nb    db    vdd   vdd  sky130_fd_pr__pfet_01v8     w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   nf=1 $ 3x copy of db; da and db each drive two 3x gates
xm7   nb    nb    vss   vss  sky130_fd_pr__nfet_01v8     w=1.12  l=0.4  ad=0.3248 as=0.3248 pd=2.82   ps=2.82   nf=1 $ 0.4 um long for matching
xm8   x     da    vdd   vdd  sky130_fd_pr__pfet_01v8     w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   nf=1 $ pull-up straight from da, matched to xm6
xm9   x     nb    vss   vss  sky130_fd_pr__nfet_01v8     w=1.23  l=0.4  ad=0.3567 as=0.3567 pd=3.04   ps=3.04   nf=1 $ 1.1 times xm7: x rises late, centres the duty over corners and mismatch

* complement comparator: y high when inn is above inp
xm14  na    da    vdd   vdd  sky130_fd_pr__pfet_01v8     w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   nf=1 $ 3x copy of da, mirror of xm6
xm15  na    na    vss   vss  sky130_fd_pr__nfet_01v8     w=1.12  l=0.4  ad=0.3248 as=0.3248 pd=2.82   ps=2.82   nf=1 $ matched to xm7
xm16  y     db    vdd   vdd  sky130_fd_pr__pfet_01v8     w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   nf=1 $ pull-up straight from db, matched to xm8
xm17  y     na    vss   vss  sky130_fd_pr__nfet_01v8     w=1.02  l=0.4  ad=0.2958 as=0.2958 pd=2.62   ps=2.62   nf=1 $ 1/1.1 times xm15: y rises early, so not-y switches with x

* first inverters, one on each comparator
xm10  xb    x     vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.2   l=0.15 ad=0.348  as=0.348  pd=2.98   ps=2.98   nf=1 $ trip near mid-supply, small load on x
xm11  xb    x     vss   vss  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174  as=0.174  pd=1.78   ps=1.78   nf=1 $ 2 to 1 with xm10
xm18  yb    y     vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.2   l=0.15 ad=0.348  as=0.348  pd=2.98   ps=2.98   nf=1 $ matched to xm10
xm19  yb    y     vss   vss  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174  as=0.174  pd=1.78   ps=1.78   nf=1 $ matched to xm11

* cross-coupled pair: holds xb and yb opposite, weaker than the first inverters
xm20  yb    xb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1 $ 0.7 times xm10, overridden by an inverter that switches
xm21  yb    xb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ smallest 2 to 1 with xm20
xm22  xb    yb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1 $ matched to xm20
xm23  xb    yb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ matched to xm21

* driver, and its gate load copied on yb so that both inverted nodes carry one
* load. The copy's drains are tied to its sources: as an inverter into nothing
* but its own drains it was the fastest node of the top level (51 V/ns at ff,
* -40 C), and the whole-top decks took about 40% more Newton iterations.
xm12  out   xb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4.8   l=0.15 ad=1.392  as=1.392  pd=10.18  ps=10.18  nf=1 $ 15 fF in under 80 ps
xm13  out   xb    vss   vss  sky130_fd_pr__nfet_01v8     w=2.8   l=0.15 ad=0.812  as=0.812  pd=6.18   ps=6.18   nf=1 $ near symmetric edges at clk_pll, so the mux sees the duty set above
xm24  vdd   yb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4.8   l=0.15 ad=1.392  as=1.392  pd=10.18  ps=10.18  nf=1 $ gate of xm12 on yb, no switching drain
xm25  vss   yb    vss   vss  sky130_fd_pr__nfet_01v8     w=2.8   l=0.15 ad=0.812  as=0.812  pd=6.18   ps=6.18   nf=1 $ gate of xm13 on yb, no switching drain

* wire loads
cw_x   x   vss 0.5f $ short run from the comparator to the inverter
cw_y   y   vss 0.5f $ as cw_x
cw_out out vss 5f $ route to the mux
.ends d2s_out
