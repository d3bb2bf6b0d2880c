* ==============================================================================
* fbdiv.spice  TSPC 2/3 chain dividing by 8 to 15
* ==============================================================================
.subckt fbdiv clk ratio0 ratio1 ratio2 fb fbq win nwin vdd vss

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

* ------------------------------------------------------------------------------
* Windows and fbq
* ------------------------------------------------------------------------------

* clock inverse for the window muxes, and the clocks of the later flops
xm85  clkn   clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ mux gates and clkm only, so it follows clk closely
xm86  clkn   clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half of the pull-up
xm87  clkd   vdd    clk    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ always on, delays clk by about one inverter
xm88  clkd   vss    clk    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm89  clkm   clkn   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small, isolates clkb from the mux clock
xm90  clkm   clkn   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
xm91  clkb   clkm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ four falling-edge flops and clkp
xm92  clkb   clkm   vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ half of the pull-up
xm93  clkp   clkb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ two rising-edge flops
xm94  clkp   clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half of the pull-up

* static ratio controls
xm95  r1b    ratio1 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static
xm96  r1b    ratio1 vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static
xm97  r2b    ratio2 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static
xm98  r2b    ratio2 vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static
xm99  r15b   ratio1 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum nand, static
xm100 r15b   ratio2 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm101 r15b   ratio1 r15s   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm102 r15s   ratio2 vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm103 r15    r15b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static
xm104 r15    r15b   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static

* state inverses
xm105 q0b    q0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small, keeps the load on q0 low
xm106 q0b    q0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
xm107 q1b    q1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small, keeps the load on q1 low
xm108 q1b    q1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
xm109 e2b    e2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small, keeps the load on e2 low
xm110 e2b    e2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* middle-state literals, polarity set by the ratio
xm111 lq0    ratio1 q0b    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pass gate, static select
xm112 lq0    r1b    q0b    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm113 lq0    r1b    q0     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm114 lq0    ratio1 q0     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm115 lq1    r15    q1     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pass gate, static select
xm116 lq1    r15b   q1     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm117 lq1    r15b   q1b    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm118 lq1    r15    q1b    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm119 le2    ratio2 e2b    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pass gate, static select
xm120 le2    r2b    e2b    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm121 le2    r2b    e2     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm122 le2    ratio2 e2     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm123 mdec   lq0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum nand, settles within a cycle
xm124 mdec   lq1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm125 mdec   le2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm126 mdec   lq0    md1    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ three in series, above minimum
xm127 md1    lq1    md2    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above
xm128 md2    le2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above

* The two flops that read the state are clocked by clk, as cell 0 is, so they
* sample before q0 moves. Every later flop takes its input from a flop on the
* other clock edge, which leaves half a cycle for the buffered clocks.

* state N-2, decoded from q0, q1 and e2
xm129 p2u    q0b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ four in series, wider than cell 1
xm130 p2v    q1b    p2u    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the device above
xm131 p2w    e2b    p2v    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the device above
xm132 p2a    clk    p2w    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the device above, clock device
xm133 p2a    q0b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
xm134 p2a    q1b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
xm135 p2a    e2b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
xm136 p2n    clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ precharge, small load on clk
xm137 p2n    p2a    p2x    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm138 p2x    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, small load on clk
xm139 pre2   p2n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, drives gates only
xm140 pre2   p2n    p2y    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm141 p2y    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, small load on clk

xm142 pre2b  pre2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small
xm143 pre2b  pre2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* state (N-3)/2
xm144 m1u    mdec   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ four in series, wider than cell 1
xm145 m1v    q2     m1u    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the device above
xm146 m1w    e1     m1v    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the device above
xm147 m1a    clk    m1w    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the device above, clock device
xm148 m1a    mdec   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
xm149 m1a    q2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
xm150 m1a    e1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
xm151 m1n    clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ precharge, small load on clk
xm152 m1n    m1a    m1x    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm153 m1x    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, small load on clk
xm154 mid1   m1n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, drives gates only
xm155 mid1   m1n    m1y    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm156 m1y    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, small load on clk

xm157 mid1b  mid1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small
xm158 mid1b  mid1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* state N-2 half a cycle later
xm159 h2u    pre2b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, series with the clock device
xm160 h2a    clkb   h2u    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the data device above
xm161 h2a    pre2b  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, single pull-down
xm162 h2n    clkb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ precharge, as in cell 1
xm163 h2n    h2a    h2x    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm164 h2x    clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot
xm165 early  h2n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, drives gates only
xm166 early  h2n    h2y    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm167 h2y    clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot

xm168 earlyb early  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small
xm169 earlyb early  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* state (N-3)/2 half a cycle later
xm170 h3u    mid1b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, series with the clock device
xm171 h3a    clkb   h3u    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the data device above
xm172 h3a    mid1b  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, single pull-down
xm173 h3n    clkb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ precharge, as in cell 1
xm174 h3n    h3a    h3x    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm175 h3x    clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot
xm176 mhalf1 h3n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, drives gates only
xm177 mhalf1 h3n    h3y    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm178 h3y    clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot

xm179 mhalf1b mhalf1 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small
xm180 mhalf1b mhalf1 vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* state N-1
xm181 p1u    earlyb vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, series with the clock device
xm182 p1a    clkp   p1u    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the data device above
xm183 p1a    earlyb vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, single pull-down
xm184 p1n    clkp   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ precharge, as in cell 1
xm185 p1n    p1a    p1x    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm186 p1x    clkp   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot
xm187 pre1   p1n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, drives gates only
xm188 pre1   p1n    p1y    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm189 p1y    clkp   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot

xm190 pre1b  pre1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small
xm191 pre1b  pre1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* state (N-1)/2
xm192 m0u    mhalf1b vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, series with the clock device
xm193 m0a    clkp   m0u    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the data device above
xm194 m0a    mhalf1b vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, single pull-down
xm195 m0n    clkp   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ precharge, as in cell 1
xm196 m0n    m0a    m0x    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm197 m0x    clkp   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot
xm198 mid    m0n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, drives gates only
xm199 mid    m0n    m0y    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm200 m0y    clkp   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot

xm201 midb   mid    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small
xm202 midb   mid    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* state N-1 half a cycle later
xm203 h1u    pre1b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, series with the clock device
xm204 h1a    clkb   h1u    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the data device above
xm205 h1a    pre1b  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, single pull-down
xm206 h1n    clkb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ precharge, as in cell 1
xm207 h1n    h1a    h1x    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm208 h1x    clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot
xm209 ehalf  h1n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, drives gates only
xm210 ehalf  h1n    h1y    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm211 h1y    clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot

* state (N-1)/2 half a cycle later
xm212 h0u    midb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, series with the clock device
xm213 h0a    clkb   h0u    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the data device above
xm214 h0a    midb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, single pull-down
xm215 h0n    clkb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ precharge, as in cell 1
xm216 h0n    h0a    h0x    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm217 h0x    clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot
xm218 mhalf  h0n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, drives gates only
xm219 mhalf  h0n    h0y    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm220 h0y    clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot

* window inputs, low while the window is to be open
xm221 nxu    ehalf  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ two in series, drives nz through the mux
xm222 nx     mhalf1 nxu    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ same as the device above
xm223 nx     ehalf  vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ parallel pull-down
xm224 nx     mhalf1 vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the device above
xm225 nyu    pre1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ two in series, drives nz through the mux
xm226 ny     mid    nyu    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ same as the device above
xm227 ny     pre1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ parallel pull-down
xm228 ny     mid    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the device above
xm229 wxu    early  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ four in series, settles within half a cycle
xm230 wxv    ehalf  wxu    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the device above
xm231 wxw    mhalf1 wxv    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the device above
xm232 wx     mhalf  wxw    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the device above
xm233 wx     early  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
xm234 wx     ehalf  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm235 wx     mhalf1 vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm236 wx     mhalf  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm237 wyu    pre1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ four in series, settles within half a cycle
xm238 wyv    e0     wyu    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the device above, small load on e0
xm239 wyw    mid1   wyv    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the device above
xm240 wy     mid    wyw    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the device above
xm241 wy     pre1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
xm242 wy     e0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm243 wy     mid1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm244 wy     mid    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above

* The first half of each ring cycle comes from the falling-edge flops and the
* second half from the rising-edge flops, so each input is steady while it is
* passed and the window edges follow the clock edges through the mux alone.
xm245 nz     clkd   nx     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ x passes while clk is high
xm246 nz     clkn   nx     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the device above
xm247 nz     clkn   ny     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ y passes while clk is low
xm248 nz     clkd   ny     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the device above
xm249 wz     clkd   wx     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ x passes while clk is high
xm250 wz     clkn   wx     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the device above
xm251 wz     clkn   wy     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ y passes while clk is low
xm252 wz     clkd   wy     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the device above

* window outputs
xm253 nwin   nz     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ slower than the pull-down, keeps the window under a cycle
xm254 nwin   nz     vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ pulse latch and synchroniser, about 15 fF
xm255 win    wz     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ same as the nwin driver
xm256 win    wz     vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ same as the nwin driver

* fbq, set half a cycle after state N-2 begins and cleared as state (N-3)/2 begins
xm257 fqu    mid1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ nor pull-up, two in series
xm258 fq     fqb    fqu    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the device above
xm259 fq     mid1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clears the latch
xm260 fq     fqb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, holds the latch
xm261 fqv    early  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ nor pull-up, two in series
xm262 fqb    fq     fqv    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the device above
xm263 fqb    early  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, sets the latch
xm264 fqb    fq     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, holds the latch
xm265 fbq    fqb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ sequencer flops, about 15 fF
xm266 fbq    fqb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ half of the pull-up

* wire loads
cw_clk  clk  vss 3f $ clk spine to the cell 0 flops
cw_q0   q0   vss 3f $ cell 0 to cell 1
cw_q1   q1   vss 2f $ cell 1 to cell 2
cw_e0   e0   vss 1f $ local to the end-of-cycle flop
cw_e1   e1   vss 2f $ back to cell 0 and the output latch
cw_e2   e2   vss 2f $ back to cell 1
cw_fb   fb   vss 5f $ about 60 um of met1 to pfd, retime and counter
cw_clkn clkn vss 2f $ to the two window muxes
cw_clkb clkb vss 2f $ falling-edge flops
cw_fbq  fbq  vss 5f $ route to the sequencer
cw_win  win  vss 5f $ route to the pulse cell and the sequencer
cw_nwin nwin vss 5f $ route to the pulse cell
.ends fbdiv
