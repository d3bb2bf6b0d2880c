* ==============================================================================
* outbuf.spice  tapered clock driver into the 1 pF pad load
* ==============================================================================
.subckt outbuf in out vdd vss

* first stage
xm1   n1    in    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.1   l=0.15 ad=0.319  as=0.319  pd=2.78   ps=2.78   nf=1 $ light load on the mux
xm2   n1    in    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   nf=1 $ about half of xm1, light mux load

* second stage
xm3   n2    n1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4.4   l=0.15 ad=0.638  as=0.638  pd=4.98   ps=4.98   nf=2 $ taper of 4 from xm1
xm4   n2    n1    vss   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1 $ taper of 4 from xm2

* third stage
xm5   n3    n2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=19    l=0.15 ad=2.755  as=2.755  pd=20.16  ps=20.16  nf=4 $ trimmed against xm3 for equal rise and fall delay
xm6   n3    n2    vss   vss  sky130_fd_pr__nfet_01v8     w=8     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   nf=2 $ taper of 4 from xm4

* output stage
xm7   out   n3    vdd   vdd  sky130_fd_pr__pfet_01v8     w=100   l=0.15 ad=14.5   as=14.5   pd=105.8  ps=105.8  nf=20 $ 1 pF rise near 130 ps
xm8   out   n3    vss   vss  sky130_fd_pr__nfet_01v8     w=36    l=0.15 ad=5.22   as=5.22   pd=38.32  ps=38.32  nf=8 $ 1 pF fall near 120 ps

* wire loads
cw_n3  n3  vss 8f  $ gate bus across the output fingers
cw_out out vss 10f $ route to the pad
.ends outbuf
