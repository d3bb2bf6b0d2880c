* ==============================================================================
* refdiv.spice  TSPC divide-by-two of the reference
* ==============================================================================
.subckt refdiv ref rst ref2 vdd vss

* input latch, transparent while ref is low
xm1   n1a   qb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, twice xm3
xm2   n1    ref   n1a   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm1, series clock device
xm3   n1    qb    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, single pull-down

* precharged stage, held low by rst
xm4   n2a   ref   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ two in series, so wider
xm5   n2    rst   n2a   vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xm4, series with it
xm6   n2    n1    n2b   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, twice minimum
xm7   n2b   ref   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm6, series clock device
xm8   n2    rst   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ n2 low lifts qb, so ref2 falls at once

* output latch, fed back as data
xm9   qb    n2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, balances the nMOS stack
xm10  qb    n2    n3a   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, twice minimum
xm11  n3a   ref   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm10, series clock device

* output buffer
xm12  ref2  qb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ pfd, retime and logic, about 30 fF
xm13  ref2  qb    vss   vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half of xm12, same 30 fF load

* wire loads
cw_qb   qb   vss 1f $ feedback to the input latch
cw_ref2 ref2 vss 5f $ about 60 um of met1 to pfd, retime and logic
.ends refdiv
