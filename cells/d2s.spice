* ==============================================================================
* d2s.spice  differential-to-CMOS slicer for the ring
* ==============================================================================
.subckt d2s inp inn out ib vdd vss

* bias and tail
xm0   ib    ib    vss   vss  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1 $ holds ib near 0.78 V
xm1   tail  ib    vss   vss  sky130_fd_pr__nfet_01v8     w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58  nf=1 $ 30 uA tail, long for headroom

* input pair and load diodes
xm2   da    inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1 $ lvt reaches 0.7 V common mode, near 2 fF
xm3   db    inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1 $ matched to xm2
xm4   da    da    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nf=1 $ small gate load keeps da fast
xm5   db    db    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nf=1 $ matched to xm4

* pull-down mirror
xm6   nb    db    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   nf=1 $ 4x copy of db, loads db as xm8 loads da
xm7   nb    nb    vss   vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.4  ad=0.435  as=0.435  pd=3.58   ps=3.58   nf=1 $ 0.4 um long for matching, 4x current keeps nb fast

* current comparator
* x is pulled up by four times the da current and down by about five times
* the db current, one mirror later. Both paths carry four times the pair's
* current so that they switch quickly, and nb is mirrored through long
* devices, since a current mismatch moves an edge by its share of the time x
* takes to slew. The extra pull-down takes back the lag of the nb mirror.
xm8   x     da    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   nf=1 $ four times xm4, same gate load as xm6
xm9   x     nb    vss   vss  sky130_fd_pr__nfet_01v8     w=1.95  l=0.4  ad=0.5655 as=0.5655 pd=4.48   ps=4.48   nf=1 $ 1.3 times xm7, centres the duty over corners

* inverter and driver
xm10  xb    x     vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   nf=1 $ trip above mid-supply
xm11  xb    x     vss   vss  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174  as=0.174  pd=1.78   ps=1.78   nf=1 $ kept at 0.6 um, xm10 sets the trip
xm12  out   xb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4.8   l=0.15 ad=1.392  as=1.392  pd=10.18  ps=10.18  nf=1 $ 15 fF in under 80 ps
xm13  out   xb    vss   vss  sky130_fd_pr__nfet_01v8     w=1.4   l=0.15 ad=0.406  as=0.406  pd=3.38   ps=3.38   nf=1 $ driver pull-down, 80 ps target on 15 fF

* wire loads
cw_x   x   vss 0.5f $ short run from the comparator to the inverter
cw_out out vss 5f $ route to mux or fbdiv
.ends d2s
