* ==============================================================================
* refbuf.spice  Schmitt-trigger input buffer of the reference
* ==============================================================================
.subckt refbuf ref_in ref vdd vss

* Schmitt trigger
xsp1   upper    ref_in   vdd      vdd  sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=7.18 ps=7.18 nf=1 $ wide and short, sense rises within a 150 ps low gap
xsp2   sense    ref_in   upper    vdd  sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=7.18 ps=7.18 nf=1 $ same as xsp1, series stack
xsn2   sense    ref_in   lower    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ long channel limits crowbar on a sine, width keeps the thresholds near vdd/2
xsn1   lower    ref_in   vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xsn2, series stack

* hysteresis feedback
xsn3   vdd      sense    lower    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak feedback, about 0.2 V of hysteresis
xsp3   vss      sense    upper    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak feedback, lower threshold set by the stack

* output buffer
xbf1   sharp    sense    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ small load on the Schmitt node
xbf2   sharp    sense    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, half of xbf1
xbf3   drive    sharp    vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ predriver for the 8 um output pMOS
xbf4   drive    sharp    vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half of xbf3, predriver nMOS
xbf5   ref      drive    vdd      vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 nf=4 $ edges under 100 ps into 35 fF at ss_hot
xbf6   ref      drive    vss      vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nf=2 $ sized with xbf5 for 35 fF edges

* wire loads
cw_sense sense    vss  0.5f $ local to the Schmitt stack
cw_drive drive    vss  1f $ predriver to the output stage
.ends refbuf
