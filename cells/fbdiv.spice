* ==============================================================================
* fbdiv.spice  TSPC 2/3 chain dividing by 8 to 15
* ==============================================================================
.subckt fbdiv clk ratio0 ratio1 ratio2 fb vdd vss

* Logic sits only in the input latches. Inputs from flops on the same clock
* change while a precharged stage evaluates, and would discharge it late.
* Every flop output used is one that is never high two periods running, so
* none carries the dip that a TSPC output shows when it stays high.

* ------------------------------------------------------------------------------
* Cell 0, clocked by clk
* ------------------------------------------------------------------------------

* state latch, nor of q0 and e0 with ratio0
xm1   qu0    e0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 $ three in series, settles in half a 900 MHz period
xm2   qu0    ratio0 vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 $ same as xm1, parallel ratio input
xm3   qv0    q0     qu0    vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 $ same as xm1, three in series
xm4   qa0    clk    qv0    vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 $ same as xm1, clock device of the stack
xm5   qa0    q0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 nf=1 $ above minimum, cell 0 runs at full clk
xm6   qa0    e0     qw0    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 nf=1 $ same as xm5, series with xm7
xm7   qw0    ratio0 vss    vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 nf=1 $ same as xm6, series stack

* state precharged stage
xm8   qn0    clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ precharge, twice minimum
xm9   qn0    qa0    qx0    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, twice minimum
xm10  qx0    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm9, clocked foot

* state output
xm11  q0     qn0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 $ clocks cell 1
xm12  q0     qn0    qy0    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, twice minimum
xm13  qy0    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm12, clocked foot

* end of cycle when q0 and e1 are high
xm14  s0     e1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ nand pull-up, twice minimum
xm15  s0     q0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm14, parallel input
xm16  s0     e1     gx0    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, upsized for full clk rate
xm17  gx0    q0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm16, series stack

* end-of-cycle latch
xm18  eu0    s0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, twice minimum
xm19  ea0    clk    eu0    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm18, clock device
xm20  ea0    s0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, single pull-down

* end-of-cycle precharged stage
xm21  en0    clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ precharge, twice minimum
xm22  en0    ea0    ex0    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, twice minimum
xm23  ex0    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm22, clocked foot

* end-of-cycle output
xm24  e0     en0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fb latch and cell 0 logic
xm25  e0     en0    ey0    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, twice minimum
xm26  ey0    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm25, clocked foot

* ------------------------------------------------------------------------------
* Cell 1, clocked by q0
* ------------------------------------------------------------------------------

* state latch, nor of q1 and e1 with ratio1
xm27  qu1    e1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ cell 1 runs at a half or a third of clk
xm28  qu1    ratio1 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm27, parallel ratio input
xm29  qv1    q1     qu1    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm27, three in series
xm30  qa1    q0     qv1    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm27, clock device of the stack
xm31  qa1    q1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, cell 1 runs slower
xm32  qa1    e1     qw1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, series with xm33
xm33  qw1    ratio1 vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xm32, series stack

* state precharged stage
xm34  qn1    q0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ precharge, smaller than cell 0
xm35  qn1    qa1    qx1    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, smaller than cell 0
xm36  qx1    q0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm35, clocked foot

* state output
xm37  q1     qn1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, clocks cell 2
xm38  q1     qn1    qy1    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, smaller than cell 0
xm39  qy1    q0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm38, clocked foot

* end of cycle when q1 and e2 are high
xm40  s1     e2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ nand pull-up, smaller than cell 0
xm41  s1     q1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm40, parallel input
xm42  s1     e2     gx1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, series pair
xm43  gx1    q1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xm42, series stack

* end-of-cycle latch
xm44  eu1    s1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, smaller than cell 0
xm45  ea1    q0     eu1    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm44, clock device
xm46  ea1    s1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, single pull-down

* end-of-cycle precharged stage
xm47  en1    q0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ precharge, same as xm34
xm48  en1    ea1    ex1    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm35, series pull-down
xm49  ex1    q0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm48, clocked foot

* end-of-cycle output
xm50  e1     en1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ sized like the cell 1 stages
xm51  e1     en1    ey1    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pull-down, as wide as xm50
xm52  ey1    q0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm51, clocked foot

* ------------------------------------------------------------------------------
* Cell 2, clocked by q1
* ------------------------------------------------------------------------------

* state latch, nor of q2 and e2 with ratio2
xm53  qu2    e2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm27, cell 2 repeats cell 1
xm54  qu2    ratio2 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm28, cell 2 repeats cell 1
xm55  qv2    q2     qu2    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm29, cell 2 repeats cell 1
xm56  qa2    q1     qv2    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm30, cell 2 repeats cell 1
xm57  qa2    q2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xm31, cell 2 repeats cell 1
xm58  qa2    e2     qw2    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xm32, cell 2 repeats cell 1
xm59  qw2    ratio2 vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xm33, cell 2 repeats cell 1

* state precharged stage
xm60  qn2    q1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm34, cell 2 repeats cell 1
xm61  qn2    qa2    qx2    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm35, cell 2 repeats cell 1
xm62  qx2    q1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm36, cell 2 repeats cell 1

* state output
xm63  q2     qn2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm37, cell 2 repeats cell 1
xm64  q2     qn2    qy2    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm38, cell 2 repeats cell 1
xm65  qy2    q1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm39, cell 2 repeats cell 1

* last cell, end of cycle whenever q2 is high
xm66  s2     q2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ inverter, sized like the xm40 pull-up
xm67  s2     q2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, single pull-down

* end-of-cycle latch
xm68  eu2    s2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm44, cell 2 repeats cell 1
xm69  ea2    q1     eu2    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm45, cell 2 repeats cell 1
xm70  ea2    s2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xm46, cell 2 repeats cell 1

* end-of-cycle precharged stage
xm71  en2    q1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm47, cell 2 repeats cell 1
xm72  en2    ea2    ex2    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm48, cell 2 repeats cell 1
xm73  ex2    q1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm49, cell 2 repeats cell 1

* end-of-cycle output
xm74  e2     en2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm50, cell 2 repeats cell 1
xm75  e2     en2    ey2    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm51, cell 2 repeats cell 1
xm76  ey2    q1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as xm52, cell 2 repeats cell 1

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

* The e0 pulse lasts one clk period less a gate delay. fb is set by e0 and
* cleared when e1 falls, which widens it to at least one clk period.
xm77  fbn    e1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ single pMOS, clears fb when e1 falls
xm78  fbu    e0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ two in series, same as xm77
xm79  fbn    fb     fbu    vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xm78, fb holds the set
xm80  fbn    e1     fbx    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, twice minimum
xm81  fbx    e0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm80, e0 sets fb
xm82  fbx    fb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xm81, fb holds itself

* output driver
xm83  fb     fbn    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ pfd, retime and counter, about 25 fF
xm84  fb     fbn    vss    vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half of xm83, same fb load

* wire loads
cw_clk  clk  vss 3f $ clk spine to the cell 0 flops
cw_q0   q0   vss 3f $ cell 0 to cell 1
cw_q1   q1   vss 2f $ cell 1 to cell 2
cw_e0   e0   vss 1f $ local to the end-of-cycle flop
cw_e1   e1   vss 2f $ back to cell 0 and the output latch
cw_e2   e2   vss 2f $ back to cell 1
cw_fb   fb   vss 5f $ about 60 um of met1 to pfd, retime and counter
.ends fbdiv
