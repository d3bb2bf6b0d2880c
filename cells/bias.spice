* ==============================================================================
* bias.spice  constant-gm current reference with start-up
* ==============================================================================
.subckt bias en ib0 ib1 ib2 ib3 ib4 ib5 ib6 vdd vss

* enable inverter
xinvp  enb  en   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nMOS, static enable input
xinvn  enb  en   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static enable input

* beta multiplier
xn1    nb   nb   vss  vss  sky130_fd_pr__nfet_01v8     w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for matching to xn2
xn2    pb   nb   sr   vss  sky130_fd_pr__nfet_01v8     w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 $ ratio 4
xp1    nb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps pb above 0.6 V at 1.71 V
xp2    pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode, same as xp1 for a 1:1 loop
xr1    sr   vss  vss       sky130_fd_pr__res_high_po   w=0.35 l=7.8 $ sets 10 uA at tt

* start-up
xsu1   kick enb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
xsu2   kick nb   vss  vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of xn1, releases the kick above about 4 uA
xsu3   pb   kick nb   vss  sky130_fd_pr__nfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick switch, short L to start the core

* power down
xoff1  pb   en   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static switch, holds pb at vdd when off
xoff2  nb   enb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static switch holds nb low
xoff3  kick enb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, clears the kick when off

* output mirrors
xo0    ib0  pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy of xp2, 8/4 for supply rejection
xo1    ib1  pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy of xp2, 8/4 for supply rejection
xo2    ib2  pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy of xp2, 8/4 for supply rejection
xo3    ib3  pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy of xp2, 8/4 for supply rejection
xo4    ib4  pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy of xp2, 8/4 for supply rejection
xo5    ib5  pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy of xp2, 8/4 for supply rejection
xo6    ib6  pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy of xp2, 8/4 for supply rejection

* wire loads
cw_pb  pb   vss  15f $ gate line along the mirror row
cw_ib0 ib0  vss  40f $ about 300 um of met2 to each consumer
cw_ib1 ib1  vss  40f $ same run as ib0
cw_ib2 ib2  vss  40f $ same run as ib0
cw_ib3 ib3  vss  40f $ same run as ib0
cw_ib4 ib4  vss  40f $ same run as ib0
cw_ib5 ib5  vss  40f $ same run as ib0
cw_ib6 ib6  vss  40f $ same run as ib0
.ends bias
