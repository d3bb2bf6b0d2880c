* ==============================================================================
* ring.spice  four-stage latch ring, replica bias, band bank
* ==============================================================================

* ------------------------------------------------------------------------------
* Band bank, one on every ring output
* ------------------------------------------------------------------------------
* Every bit is built from 2^k copies of one 1 x 1 um capacitor and one minimum
* switch, so the weights stay binary at every corner. The unit sets the step at
* the fast end, because the off bank already adds its switch junctions to the node.
* An off bit's bottom plate is tied to its own top plate by a keeper. Left
* floating, it settled through junction leakage over microseconds, and the ring
* drifted 12 MHz in 2.3 us at ss_hot; tied, it sits at the output's level and
* its switch junctions stay reverse biased.
.subckt ring_bank node band0 band1 band2 band3 band4 band5 vdd vss
xcap0  node   unit0  sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 $ about 2.6 fF, one step of 3 to 4% at band 0
xcap1  node   unit1  sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 $ binary weight of the 1 x 1 um unit
xcap2  node   unit2  sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 $ binary weight of the 1 x 1 um unit
xcap3  node   unit3  sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 $ binary weight of the 1 x 1 um unit
xcap4  node   unit4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 $ binary weight of the 1 x 1 um unit
xcap5  node   unit5  sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 $ binary weight of the 1 x 1 um unit
xsw0   unit0  band0  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1 $ minimum, 3 kohm on, under 10 ps with its unit
xsw1   unit1  band1  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ one minimum switch a unit, same RC as bit 0
xsw2   unit2  band2  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ one minimum switch a unit, same RC as bit 0
xsw3   unit3  band3  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ one minimum switch a unit, same RC as bit 0
xsw4   unit4  band4  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ one minimum switch a unit, same RC as bit 0
xsw5   unit5  band5  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ one minimum switch a unit, same RC as bit 0
xkeep0 node   band0  unit0  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, on while the bit is off, off while it is on
xkeep1 node   band1  unit1  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum keeper a bit, whatever its weight
xkeep2 node   band2  unit2  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum keeper a bit, whatever its weight
xkeep3 node   band3  unit3  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum keeper a bit, whatever its weight
xkeep4 node   band4  unit4  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum keeper a bit, whatever its weight
xkeep5 node   band5  unit5  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum keeper a bit, whatever its weight
.ends ring_bank

* ------------------------------------------------------------------------------
* Delay stage
* ------------------------------------------------------------------------------
* Every stage carries the injection switch, the boost pair and a hold device,
* so all eight outputs see the same load. Stages 1 to 3 hold them off.
.subckt ring_stage inp inn outp outn vctrl biasn vfix ntail injb boost hold
+ band0 band1 band2 band3 band4 band5 vdd vss

* Every device of the stage is four fingers a side. The drawn wiring and the
* bank's plates add about 55 fF to every output, and with two fingers the
* extracted ring ran at 0.58 of its schematic, under 600 MHz at tt.

* input pair and latch
xinp   outn   inp    tail  vss  sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=4 mult=4 $ twice the latch, so the input wins
xinn   outp   inn    tail  vss  sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=4 mult=4 $ twice the latch, so the input wins
xlatp  outn   outp   tail  vss  sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=4 mult=4 $ sharpens the crossing
xlatn  outp   outn   tail  vss  sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=4 mult=4 $ sharpens the crossing
xtail  tail   ntail  vss   vss  sky130_fd_pr__nfet_01v8 w=9.6 l=0.3 ad=2.784 as=2.784 pd=19.78 ps=19.78 m=4 mult=4 $ four replica tails

* loads
xlcp   outp   vctrl  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=4 mult=4 $ tuning load, strong at the window bottom
xlcn   outn   vctrl  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=4 mult=4 $ tuning load, strong at the window bottom
xlbp   outp   biasn  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=4 mult=4 $ keeps the gain up at the window top
xlbn   outn   biasn  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=4 mult=4 $ keeps the gain up at the window top
xlfp   outp   vfix   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ fixed load, holds the gain near -400 MHz/V
xlfn   outn   vfix   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ fixed load, holds the gain near -400 MHz/V

* injection
* Shorting the outputs alone pulls the ring fast at almost every pulse phase,
* because it shrinks the swing the next input edge must undo. The boost pair
* regenerates the outputs apart during the same pulse and delays the next
* crossing, so the average pull cancels and the phase-dependent part is left.
xinj   outp   injb   outn  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ gate at vss leaves about 0.6 V of overdrive at the crossing, scaled with the stage
xbstp  outn   outp   bsrc  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=2 mult=2 $ sets the delay pull against xinj, scaled with the stage
xbstn  outp   outn   bsrc  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=2 mult=2 $ matched to xbstp
xbsts  bsrc   boost  vss   vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=2 mult=2 $ on for the pulse only
xholdp outp   hold   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ beats the four-finger loads while the ring is off
xholdn outn   vss    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ dummy, same drain as xholdp

* band banks
xbankp outp   band0 band1 band2 band3 band4 band5 vdd vss ring_bank $ same bank on both outputs
xbankn outn   band0 band1 band2 band3 band4 band5 vdd vss ring_bank $ same bank on both outputs

.ends ring_stage

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
.subckt ring vctrl biasn band0 band1 band2 band3 band4 band5 inj en ib p0 p1 p2 p3 n0 n1 n2 n3 vdd vss

* stages, inputs of stage 0 crossed to close the ring
xstage0  n3 p3 p0 n0 vctrl biasn vfix ntail injb inj hold band0 band1 band2 band3 band4 band5 vdd vss ring_stage $ one of four equal stages, only stage 0 takes the pulse
xstage1  p0 n0 p1 n1 vctrl biasn vfix ntail vdd vss vss  band0 band1 band2 band3 band4 band5 vdd vss ring_stage $ one of four equal stages, only stage 0 takes the pulse
xstage2  p1 n1 p2 n2 vctrl biasn vfix ntail vdd vss vss  band0 band1 band2 band3 band4 band5 vdd vss ring_stage $ one of four equal stages, only stage 0 takes the pulse
xstage3  p2 n2 p3 n3 vctrl biasn vfix ntail vdd vss vss  band0 band1 band2 band3 band4 band5 vdd vss ring_stage $ one of four equal stages, only stage 0 takes the pulse

* bias mirror, 10 uA in
xbias    ib     ib     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for matching
xsinkf   vfixc  ib     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA
xcascf   vfix   ntail  vfixc  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, vfix must not follow the supply through xsinkf
xsinkr   swing  ib     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ short on purpose, see the swing reference
xsinka   amptail ib    vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA

* fixed-load gate
* The diode sits near its zero-temperature-coefficient point, so vfix stays
* about 1 V below vdd from -40 to 125 C and follows the supply.
xdiodef  vfix   vfix   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.47 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the fixed loads to their ZTC drive
xcapf    vfix   vdd    sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 0.14 pF, keeps ring edges off vfix

* swing reference, about 1 V below vdd
* The short sink lets the swing grow by about 8 mV per 100 mV of supply. The
* larger swing slows the ring and cancels most of the pushing left by the
* junction capacitances, which see the outputs move with vdd.
xdiodes  swing  swing  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longer than xdiodef for a 1 V swing
xcaps    swing  vdd    sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 0.05 pF, keeps ring edges off the swing reference

* replica half stage, half of one side of a stage
xreplc   rep    vctrl  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ one finger of xlcp
xreplb   rep    biasn  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ one finger of xlbp
xreplf   rep    vfix   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of xlfp
xrepon   rep    vdd    reptail vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ input and latch finger, fully on
xrept    reptail ntail vss    vss  sky130_fd_pr__nfet_01v8 w=9.6 l=0.3 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ one finger of xtail

* replica amplifier, holds rep at the swing reference through the tails
xampr    ampd   rep    amptail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for inputs near 0.7 V at ss_hot
xamps    ntail  swing  amptail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xampr
xampm    ampd   ampd   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load of the replica amplifier, same size as xampo
xampo    ntail  ampd   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output side of the mirror, drives ntail
xcapt    ntail  vss    sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, dominant pole of the replica loop

* injection driver, the switch gate is active low
xinjp    injb   inj    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ twice xinjn, for the doubled switch gate
xinjn    injb   inj    vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ drives the doubled switch gate within the pulse edge

* enable, holds p0 low while off
xenn     hold   en     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static enable input
xenp     hold   en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nMOS, static enable input

.ends ring
