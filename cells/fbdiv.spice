* ==============================================================================
* fbdiv.spice  TSPC 2/3 divider with fbq and reference windows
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
xm85  clkn   clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ mux gates and clkm only, so it follows clk closely
xm86  clkn   clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ half of the pull-up
xm87  clkm   clkn   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, isolates clkb from the mux clock
xm88  clkm   clkn   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
xm89  clkb   clkm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ four falling-edge flops and clkp
xm90  clkb   clkm   vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ half of the pull-up
xm91  clkp   clkb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ two rising-edge flops
xm92  clkp   clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half of the pull-up

* static ratio controls
xm93  r1b    ratio1 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static
xm94  r1b    ratio1 vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static
xm95  r2b    ratio2 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static
xm96  r2b    ratio2 vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static
xm97  r15b   ratio1 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum nand, static
xm98  r15b   ratio2 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm99  r15b   ratio1 r15s   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm100 r15s   ratio2 vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm101 r15    r15b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static
xm102 r15    r15b   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static

* state inverses
xm103 q0b    q0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small, keeps the load on q0 low
xm104 q0b    q0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
xm105 q1b    q1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small, keeps the load on q1 low
xm106 q1b    q1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
xm107 e2b    e2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small, keeps the load on e2 low
xm108 e2b    e2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* middle-state literals, polarity set by the ratio
* State (N-5)/2 is the only one with q0 = not ratio1, q1 = ratio1 xnor ratio2,
* q2 and e1 low and e2 = not ratio2, at ratios 11, 13 and 15 only. Other ratios
* still divide but get no second window and no fbq.
xm109 lq0    ratio1 q0b    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pass gate, static select
xm110 lq0    r1b    q0b    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm111 lq0    r1b    q0     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm112 lq0    ratio1 q0     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm113 lq1    r15    q1     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pass gate, static select
xm114 lq1    r15b   q1     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm115 lq1    r15b   q1b    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm116 lq1    r15    q1b    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm117 le2    ratio2 e2b    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pass gate, static select
xm118 le2    r2b    e2b    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm119 le2    r2b    e2     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm120 le2    ratio2 e2     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm121 mdec   lq0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum nand, settles within a cycle
xm122 mdec   lq1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm123 mdec   le2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm124 mdec   lq0    md1    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ three in series, above minimum
xm125 md1    lq1    md2    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above
xm126 md2    le2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above

* The two flops that read the state are clocked by clk, as cell 0 is, so they
* sample before q0 moves. Every later flop takes its input from a flop on the
* other clock edge, which leaves half a cycle for the buffered clocks.

* state N-2, decoded from q0, q1 and e2
xm127 p2u    q0b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ four in series, wider than cell 1
xm128 p2v    q1b    p2u    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the device above
xm129 p2w    e2b    p2v    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the device above
xm130 p2a    clk    p2w    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ clock device, kept small on clk
xm131 p2a    q0b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
xm132 p2a    q1b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
xm133 p2a    e2b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
xm134 p2n    clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ precharge, small load on clk
xm135 p2n    p2a    p2x    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm136 p2x    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, small load on clk
xm137 pre2   p2n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, drives gates only
xm138 pre2   p2n    p2y    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm139 p2y    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, small load on clk

xm140 pre2b  pre2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small
xm141 pre2b  pre2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* state (N-3)/2
xm142 m1u    mdec   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ four in series, wider than cell 1
xm143 m1v    q2     m1u    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the device above
xm144 m1w    e1     m1v    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the device above
xm145 m1a    clk    m1w    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ clock device, kept small on clk
xm146 m1a    mdec   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
xm147 m1a    q2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
xm148 m1a    e1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
xm149 m1n    clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ precharge, small load on clk
xm150 m1n    m1a    m1x    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm151 m1x    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, small load on clk
xm152 mid1   m1n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, drives gates only
xm153 mid1   m1n    m1y    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm154 m1y    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, small load on clk

xm155 mid1b  mid1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small
xm156 mid1b  mid1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* state N-2 half a cycle later
xm157 h2u    pre2b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, series with the clock device
xm158 h2a    clkb   h2u    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the data device above
xm159 h2a    pre2b  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, single pull-down
xm160 h2n    clkb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ precharge, as in cell 1
xm161 h2n    h2a    h2x    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm162 h2x    clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot
xm163 early  h2n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, drives gates only
xm164 early  h2n    h2y    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm165 h2y    clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot

xm166 earlyb early  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small
xm167 earlyb early  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* state (N-3)/2 half a cycle later
xm168 h3u    mid1b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, series with the clock device
xm169 h3a    clkb   h3u    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the data device above
xm170 h3a    mid1b  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, single pull-down
xm171 h3n    clkb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ precharge, as in cell 1
xm172 h3n    h3a    h3x    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm173 h3x    clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot
xm174 mhalf1 h3n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, drives gates only
xm175 mhalf1 h3n    h3y    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm176 h3y    clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot

xm177 mhalf1b mhalf1 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small
xm178 mhalf1b mhalf1 vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* state N-1
xm179 p1u    earlyb vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, series with the clock device
xm180 p1a    clkp   p1u    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the data device above
xm181 p1a    earlyb vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, single pull-down
xm182 p1n    clkp   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ precharge, as in cell 1
xm183 p1n    p1a    p1x    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm184 p1x    clkp   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot
xm185 pre1   p1n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, drives gates only
xm186 pre1   p1n    p1y    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm187 p1y    clkp   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot

xm188 pre1b  pre1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small
xm189 pre1b  pre1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* state (N-1)/2
xm190 m0u    mhalf1b vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, series with the clock device
xm191 m0a    clkp   m0u    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the data device above
xm192 m0a    mhalf1b vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, single pull-down
xm193 m0n    clkp   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ precharge, as in cell 1
xm194 m0n    m0a    m0x    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm195 m0x    clkp   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot
xm196 mid    m0n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, drives gates only
xm197 mid    m0n    m0y    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm198 m0y    clkp   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot

xm199 midb   mid    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ small
xm200 midb   mid    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* state N-1 half a cycle later
xm201 h1u    pre1b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, series with the clock device
xm202 h1a    clkb   h1u    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the data device above
xm203 h1a    pre1b  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, single pull-down
xm204 h1n    clkb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ precharge, as in cell 1
xm205 h1n    h1a    h1x    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm206 h1x    clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot
xm207 ehalf  h1n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, drives gates only
xm208 ehalf  h1n    h1y    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm209 h1y    clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot

* state (N-1)/2 half a cycle later
xm210 h0u    midb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, series with the clock device
xm211 h0a    clkb   h0u    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the data device above
xm212 h0a    midb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, single pull-down
xm213 h0n    clkb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ precharge, as in cell 1
xm214 h0n    h0a    h0x    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm215 h0x    clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot
xm216 mhalf  h0n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, drives gates only
xm217 mhalf  h0n    h0y    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ series pair, as in cell 1
xm218 h0y    clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above, clocked foot

* window inputs, low while the window is to be open
xm219 nxu    ehalf  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ two in series, drives nz through the mux
xm220 nx     mhalf1 nxu    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as the device above
xm221 nx     ehalf  vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ weak, so the window opens late at a rising clk edge
xm222 nx     mhalf1 vss    vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above
xm223 nyu    pre1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ two in series, drives nz through the mux
xm224 ny     mid    nyu    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as the device above
xm225 ny     pre1   vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ parallel pull-down
xm226 ny     mid    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the device above
xm227 wxu    early  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ four in series, settles within half a cycle
xm228 wxv    ehalf  wxu    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ same as the device above
xm229 wxw    mhalf1 wxv    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ same as the device above
xm230 wx     mhalf  wxw    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ same as the device above
xm231 wx     early  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
xm232 wx     ehalf  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm233 wx     mhalf1 vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm234 wx     mhalf  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm235 wyu    pre1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ four in series, settles within half a cycle
xm236 wyv    e0     wyu    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, keeps the load on e0 and so fb's delay
xm237 wyw    mid1   wyv    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ same as the device above
xm238 wy     mid    wyw    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ same as the device above
xm239 wy     pre1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
xm240 wy     e0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm241 wy     mid1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above
xm242 wy     mid    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as the device above

* The first half of each ring cycle comes from the falling-edge flops and the
* second half from the rising-edge flops, so each input is steady while it is
* passed and the window edges follow the clock edges through the mux alone.
xm243 nz     clk    nx     vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ x passes while clk is high
xm244 nz     clkn   nx     vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above
xm245 nz     clkn   ny     vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ y passes while clk is low
xm246 nz     clk    ny     vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above
xm247 wz     clk    wx     vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ x passes while clk is high
xm248 wz     clkn   wx     vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above
xm249 wz     clkn   wy     vss  sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ y passes while clk is low
xm250 wz     clk    wy     vdd  sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nf=1 $ same as the device above

* window outputs
xm251 nwin   nz     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ slower than the pull-down, keeps the window under a cycle
xm252 nwin   nz     vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ pulse latch and synchroniser, about 15 fF
xm253 win    wz     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the nwin driver
xm254 win    wz     vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as the nwin driver

* fbq, set half a cycle after state N-2 begins and cleared as state (N-3)/2 begins
xm255 fqu    mid1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ nor pull-up, two in series
xm256 fq     fqb    fqu    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the device above
xm257 fq     mid1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clears the latch
xm258 fq     fqb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, holds the latch
xm259 fqv    early  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ nor pull-up, two in series
xm260 fqb    fq     fqv    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the device above
xm261 fqb    early  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, sets the latch
xm262 fqb    fq     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, holds the latch
xm263 fbq    fqb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ sequencer flops, about 15 fF
xm264 fbq    fqb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ half of the pull-up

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
