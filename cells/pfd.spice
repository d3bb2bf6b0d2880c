* ==============================================================================
* pfd.spice  tri-state phase-frequency detector with reset delay
* ==============================================================================
.subckt pfd ref2 fb up upb dn dnb vdd vss

* input inverters, the same as in retime
xm1   rb     ref2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ twice the nMOS, same as in retime
xm2   rb     ref2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half of xm1, same as in retime
xm3   fbb    fb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xm1, fb and ref2 load alike
xm4   fbb    fb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as xm2, fb and ref2 load alike

* ------------------------------------------------------------------------------
* Up side, set by rising ref2
* ------------------------------------------------------------------------------

* arm node, low while ref2 is low
xm5   au     rstb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ fast reset of the state
xm6   au     rb     aux    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, au falls over the low phase
xm7   aux    rstb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, series with xm6

* state, high from the ref2 edge until reset
xm8   us     au     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ two in series, fast set on ref2
xm9   u      rb     us     vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ same as xm8, series stack
xm10  u      rb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm11, u low while ref2 low
xm11  u      au     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ widened to shorten the reset path

* complementary drivers
xm12  ui     u      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice xm13, sets the up path delay
xm13  ui     u      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, half of xm12
xm14  ut     vss    u      vdd  sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 nf=1 $ pass gate sized to the inverter delay
xm15  ut     vdd    u      vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ widened with xm14 to match the inverter
xm16  up     ui     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ pump switch gates, 12 fF with wire
xm17  up     ui     vss    vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half of xm16, pump switch gates
xm18  upb    ut     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as xm16, up and upb alike
xm19  upb    ut     vss    vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xm17, up and upb alike

* ------------------------------------------------------------------------------
* Down side, set by rising fb
* ------------------------------------------------------------------------------

* arm node, low while fb is low
xm20  ad     rstb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ same as xm5, down side mirrors up
xm21  ad     fbb    adx    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xm6, down side mirrors up
xm22  adx    rstb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xm7, down side mirrors up

* state, high from the fb edge until reset
xm23  ds     ad     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ same as xm8, down side mirrors up
xm24  d      fbb    ds     vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ same as xm9, down side mirrors up
xm25  d      fbb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm10, down side mirrors up
xm26  d      ad     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm11, down side mirrors up

* complementary drivers
xm27  di     d      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm12, down side mirrors up
xm28  di     d      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xm13, down side mirrors up
xm29  dt     vss    d      vdd  sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 nf=1 $ same as xm14, down side mirrors up
xm30  dt     vdd    d      vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ same as xm15, down side mirrors up
xm31  dn     di     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as xm16, down side mirrors up
xm32  dn     di     vss    vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xm17, down side mirrors up
xm33  dnb    dt     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as xm18, down side mirrors up
xm34  dnb    dt     vss    vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xm19, down side mirrors up

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

* Both states high clear the arm nodes after a nand and two inverters. The
* delay keeps both outputs on for about 200 ps, so the pump has no dead zone.
xm35  rn     u      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ nand pull-up, twice minimum
xm36  rn     d      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm35, parallel input
xm37  rn     u      rx     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, twice minimum
xm38  rx     d      vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm37, series stack
xm39  rd     rn     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice the nMOS, reset delay stage
xm40  rd     rn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, reset delay stage
xm41  rstb   rd     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm39, drives the rstb gates
xm42  rstb   rd     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xm40, reset delay stage

* wire loads
cw_up   up   vss 4f $ to the pump switches
cw_upb  upb  vss 4f $ to the pump switches
cw_dn   dn   vss 4f $ to the pump switches
cw_dnb  dnb  vss 4f $ to the pump switches
cw_rstb rstb vss 2f $ reset line to both flops
.ends pfd
