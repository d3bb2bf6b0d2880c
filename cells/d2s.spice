* ==============================================================================
* d2s.spice  differential-to-CMOS slicer for the ring
* ==============================================================================
.subckt d2s inp inn out ib vdd vss

* bias and tail
xm0   ib    ib    vss   vss  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1 $ sinks the 10 uA bias
xm1   tail  ib    vss   vss  sky130_fd_pr__nfet_01v8     w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58  nf=1 $ 30 uA tail, long for headroom

* input pair
xm2   da    inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1 $ lvt keeps 0.9 V common mode in reach, 2 fF
xm3   db    inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1 $ matched to xm2

* load diodes
xm4   da    da    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1
xm5   db    db    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1

* cross mirrors
xm6   na    da    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nf=1 $ half current, mirrored up 2x below
xm7   na    na    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   nf=1
xm8   nb    db    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nf=1
xm9   nb    nb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   nf=1

* twin outputs
* x and y each get one direct pMOS edge and one mirrored nMOS edge per
* transition, in opposite order, so the cross-coupled pair below sees balanced
* timing and the duty cycle does not follow the input common mode.
xm10  x     da    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1
xm11  x     nb    vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nf=1
xm12  y     db    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1
xm13  y     na    vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nf=1

* restoring inverters
xm14  xb    x     vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   nf=1 $ trip point near mid-supply
xm15  xb    x     vss   vss  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174  as=0.174  pd=1.78   ps=1.78   nf=1
xm16  yb    y     vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   nf=1
xm17  yb    y     vss   vss  sky130_fd_pr__nfet_01v8     w=0.6   l=0.15 ad=0.174  as=0.174  pd=1.78   ps=1.78   nf=1

* cross-coupled pair
xm18  xb    yb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1 $ about half the inverter strength
xm19  xb    yb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xm20  yb    xb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xm21  yb    xb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1

* driver and matched gate load
xm22  out   xb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4.8   l=0.15 ad=1.392  as=1.392  pd=10.18  ps=10.18  nf=1 $ 15 fF in under 80 ps
xm23  out   xb    vss   vss  sky130_fd_pr__nfet_01v8     w=1.4   l=0.15 ad=0.406  as=0.406  pd=3.38   ps=3.38   nf=1
xm24  vdd   yb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4.8   l=0.15 ad=1.392  as=1.392  pd=10.18  ps=10.18  nf=1 $ gate load on yb to match xb
xm25  vss   yb    vss   vss  sky130_fd_pr__nfet_01v8     w=1.4   l=0.15 ad=0.406  as=0.406  pd=3.38   ps=3.38   nf=1

* wire loads
cw_out out vss 5f $ route to mux or fbdiv
.ends d2s
