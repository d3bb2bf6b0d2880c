* ==============================================================================
* pulse.spice  trimmable delay and injection pulse generator
* ==============================================================================
.subckt pulse ref code0 code1 code2 code3 code4 code5 code6 en win narrow phase_a phase_b inj vdd vss

* enable and window
xen1   d_b      en       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static input
xen2   d_b      win      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xen1, static window input
xen3   d_b      en       en_s     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static input
xen4   en_s     win      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static input

* reference inverse
xri1   ref_b    ref      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice the nMOS for equal edges
xri2   ref_b    ref      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, drives latch gates only

* gate latch, open while ref is low
* A static latch holds the gate through the high phase, so a window edge
* that lands after the reference edge can neither cut a pulse nor start one.
xlt1   d_b      ref_b    hold     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pass gate, latch input
xlt2   d_b      ref      hold     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pass gate, latch input
xlg1   g        hold     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice xlg2, drives the ramp gate
xlg2   g        hold     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, half of xlg1
xlf1   hold_p   g        vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clocked feedback holds the gate
xlf2   hold     ref_b    hold_p   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clocked feedback holds the gate
xlf3   hold     ref      hold_n   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clocked feedback holds the gate
xlf4   hold_n   g        vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clocked feedback holds the gate

* ramp gate
* The ramp is a NAND whose pull-down runs through xrr, so it falls from vdd
* with a time constant R x C. It is sensed at a trip point that hardly moves
* with vdd, so the delay grows with the supply and cancels the faster gates
* around it.
xrp1   ramp     ref      vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ precharges the full bank within the low phase
xrp2   ramp     g        vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as xrp1, holds the ramp high while gated off
xrr    ramp     tail     vss      sky130_fd_pr__res_high_po w=0.69 l=6 $ about 3.4 kOhm, sets the LSB with the unit capacitor
xrn1   tail     ref      tail_n   vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ wide, so its resistance stays small beside xrr
xrn2   tail_n   g        vss      vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ same as xrn1, series stack

* binary capacitor bank
* Every bit is built from 2^k copies of one 1 x 1 um capacitor and one switch,
* so the weights stay exactly binary at every corner and the delay cannot step
* back at a major carry. The switch sits on the ground side to keep a full vdd
* of gate drive whatever the ramp voltage.
xsw0   bank0    code0    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1 mult=1 $ unit switch, bit k uses 2^k units
xsw1   bank1    code1    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=2 mult=2 $ two unit switches, bit 1 weight
xsw2   bank2    code2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=4 mult=4 $ four unit switches, bit 2 weight
xsw3   bank3    code3    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=8 mult=8 $ eight unit switches, bit 3 weight
xsw4   bank4    code4    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=16 mult=16 $ 16 unit switches, bit 4 weight
xsw5   bank5    code5    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=32 mult=32 $ 32 unit switches, bit 5 weight
xsw6   bank6    code6    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=64 mult=64 $ 64 unit switches, bit 6 weight
xcap0  ramp     bank0    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 $ about 2.6 fF, one LSB
xcap1  ramp     bank1    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 $ two unit caps, bit 1 weight
xcap2  ramp     bank2    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 $ four unit caps, bit 2 weight
xcap3  ramp     bank3    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 $ eight unit caps, bit 3 weight
xcap4  ramp     bank4    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 $ 16 unit caps, bit 4 weight
xcap5  ramp     bank5    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 $ 32 unit caps, bit 5 weight
xcap6  ramp     bank6    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=64 $ 64 unit caps, bit 6 weight

* trip reference
xtr    trip     vdd      vss      sky130_fd_pr__res_xhigh_po w=0.35 l=17 $ about 100 kOhm, near 4 uA into the diodes
xtd1   trip     trip     mid      vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ wide diode, trip moves little with vdd
xtd2   mid      mid      vss      vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ same as xtd1, stacked
xtc    trip     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1 $ about 55 fF, limits the dip as the ramp falls

* threshold detector
* xde1 turns on one gate-source voltage below trip, near 0.4 V on the ramp at
* tt. sensed is a dynamic node: xde2 precharges it while ref is low and xde3
* only keeps it against leakage.
xde1   sensed   trip     ramp     vss  sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ common gate, wide for a sharp turn-on
xde2   sensed   ref      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, precharge within the low phase
xde3   sensed   vss      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper, about 1 uA at most
xde4   edge     sensed   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 nf=1 $ 1.12 um holds the delay with the window's load added
xde5   edge     sensed   vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ resets edge at precharge, same width as xde4

* pulse width delay
xdl1   late1    edge     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel sets the pulse width
xdl2   late1    edge     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 0.38 um like xdl1, sets the pulse width
xdl3   late2    late1    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 0.38 um like xdl1, sets the pulse width
xdl4   late2    late1    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 0.38 um like xdl1, sets the pulse width
xdl5   late_b   late2    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 0.38 um like xdl1, sets the pulse width
xdl6   late_b   late2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 0.38 um like xdl1, sets the pulse width

* edge to pulse
xpg1   inj_b    edge     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives the output stage gates
xpg2   inj_b    late_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xpg1, late_b input
xpg3   inj_b    edge     inj_n    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ edge at the output node for speed
xpg4   inj_n    late_b   inj_m    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xpg3, series stack
xpg5   inj_b    allow    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, only holds inj_b while shut
xpg6   inj_m    allow    vss      vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ six times xpg4, so the stack is hardly slower

* narrow window phases
xwa1   phase_a_b phase_a   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice xwa2, light load on the slicer
xwa2   phase_a_b phase_a   vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, light load on the slicer
xwa3   phase_a_d phase_a_b vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ drives two window gates
xwa4   phase_a_d phase_a_b vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ half of xwa3
xwb1   phase_b_b phase_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ drives two window gates
xwb2   phase_b_b phase_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ half of xwb1
xwm1   narrow_b  narrow    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static input
xwm2   narrow_b  narrow    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static input

* window clock
* edge_b is precharged while ref is low and falls as edge rises, so edge
* carries one small gate. With narrow low the clock stays off and allow is
* held high.
xwc1   edge_p    ref       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, precharge within the low phase
xwc2   edge_b    narrow_b  edge_p    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, no precharge with narrow low
xwc3   edge_b    edge      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, the only load on edge
xwc4   edge_b    narrow_b  vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clock off with narrow low
xwc5   fired     edge_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice xwc6 for equal edges
xwc6   fired     edge_b    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, one clock gate

* narrow window latch, open until edge rises
* allow follows the window, low while the phases differ, and floats once
* edge_b and fired have switched, a gate delay after edge rises. A window edge
* after that can neither start a pulse nor cut one, and allow has to hold only
* until late_b ends the pulse.
xwn1   allow     edge_b    shut_c    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ clock next to allow, no charge sharing
xwn2   shut_c    phase_a_d shut_a    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ three-high stack into xpg6
xwn3   shut_a    phase_b_b vss       vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ same as xwn2
xwn4   shut_c    phase_a_b shut_b    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ same as xwn2
xwn5   shut_b    phase_b   vss       vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ same as xwn2
xwp1   allow     narrow    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static, holds allow high with narrow low
xwp2   allow     fired     open_c    vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ clock next to allow, no charge sharing
xwp3   open_c    phase_a_d open_m    vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ three-high stack into xpg6
xwp4   open_c    phase_b_b open_m    vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ same as xwp3
xwp5   open_m    phase_a_b vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ same as xwp3
xwp6   open_m    phase_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ same as xwp3

* output driver
xob1   inj      inj_b    vdd      vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ inj edges near 60 ps into 25 fF
xob2   inj      inj_b    vss      vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ half of xob1, 25 fF inj load

* wire loads
cw_ramp  ramp     vss  6f $ top plates of the 127-unit array, about 60 um of met4
cw_edge  edge     vss  1f $ local to the pulse NAND
.ends pulse
