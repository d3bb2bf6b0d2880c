* ==============================================================================
* retime.spice  bang-bang flop sampling fb on rising ref2
* ==============================================================================
.subckt retime ref2 fb late vdd vss

* input inverters, the same as in pfd
xm1   rb     ref2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ twice the nMOS, same as in pfd
xm2   rb     ref2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half of xm1, same as in pfd
xm3   fbb    fb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xm1, fb and ref2 load alike
xm4   fbb    fb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as xm2, fb and ref2 load alike

* both race nodes cleared while ref2 and fb are low
xm5   ra     rb     rx     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clears ra with both inputs low
xm6   rx     fbb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, series with xm5
xm7   fa     fbb    fx     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xm5, mirror half clears fa
xm8   fx     rb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xm6, mirror half

* The two halves are mirror images, so the first rising input wins with no
* built-in offset. A winning fa is held by its charge once fb falls, until
* ref2 falls, so ref2 cannot win a second time within one cycle.
xm9   rt     rb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ race input, same as xm12 for no offset
xm10  ra     fa     rt     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm13, symmetric race
xm11  ra     fa     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum lockout, same as xm14
xm12  ft     fbb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ race input, same as xm9 for no offset
xm13  fa     ra     ft     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm10, symmetric race
xm14  fa     ra     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xm11, symmetric race

* set-reset latch holds the decision through the clear
xm15  lbx    ra     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ two in series, so wider than the nMOS
xm16  lateb  late   lbx    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xm15, series stack
xm17  lateb  ra     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, ra sets the latch
xm18  lateb  late   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, latch feedback
xm19  lx     fa     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xm15, symmetric latch
xm20  late   lateb  lx     vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ logic input, 8 fF with wire
xm21  late   fa     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xm17, symmetric latch
xm22  late   lateb  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xm18, symmetric latch

* wire loads
cw_late late vss 3f $ about 40 um of met1 to the logic
.ends retime
