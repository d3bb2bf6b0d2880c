* ==============================================================================
* pulse.spice  trimmable delay and injection pulse generator
* ==============================================================================

* ------------------------------------------------------------------------------
* Code latch, one a bit
* ------------------------------------------------------------------------------
* Every bit has the same latch and the same driver, sized for the 128 switch
* gates of bit 7, so all bits of a carry switch together.
.subckt pulse_bit code open open_b gate vdd vss

* pass gate
xpn    stored   open     code     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, the feedback is cut while open
xpp    stored   open_b   code     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, same as xpn

* store and clocked feedback
xsp    stored_b stored   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ twice xsn, a bit is released on this edge
xsn    stored_b stored   vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ half of xsp
xfp1   keep_p   stored_b vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, only holds stored
xfp2   stored   open     keep_p   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, only holds stored
xfn2   stored   open_b   keep_n   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, only holds stored
xfn1   keep_n   stored_b vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, only holds stored

* switch gate driver
xdp    gate     stored_b vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ turns bit 7 on in about 480 ps, well before ref falls
xdn    gate     stored_b vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as wide as xdp, releases bit 7 in about 140 ps

.ends pulse_bit

* ------------------------------------------------------------------------------
* Pulse cell
* ------------------------------------------------------------------------------
.subckt pulse ref code0 code1 code2 code3 code4 code5 code6 code7 en win nwin narrow inj vdd vss

* window select and enable
* d is high when en is high and the window chosen by narrow is open.
xwm1   narrow_b narrow   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static input
xwm2   narrow_b narrow   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static input
xen1   d_b      en       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static input
xen2   sel_p    narrow   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two-high pull-up stack
xen3   sel_p    nwin     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two-high pull-up stack
xen4   d_b      narrow_b sel_p    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two-high pull-up stack
xen5   d_b      win      sel_p    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two-high pull-up stack
xen6   d_b      en       sel_n    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ three-high pull-down stack
xen7   sel_n    narrow   nar_n    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ three-high pull-down stack
xen8   nar_n    nwin     vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ three-high pull-down stack
xen9   sel_n    narrow_b wide_n   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ three-high pull-down stack
xen10  wide_n   win      vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ three-high pull-down stack

xen11  d        d_b      vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ drives the latch input within a short low phase
xen12  d        d_b      vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ half of xen11

* reference inverse
xri1   ref_b    ref      vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ opens the latch early in a short low phase
xri2   ref_b    ref      vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ half of xri1

* gate latch, open while ref is low
* The latch holds the gate through the high phase, so a window edge after the
* reference edge can neither cut a pulse nor start one. An edge taken with the
* window shut leaves the ramp precharged, and the latch must settle within the
* 150 ps that ref may stay low before the true edge, so hold carries one small
* gate and g has its own driver.
xlt1   d        ref_b    hold     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ pass gate, settles hold within a short low phase
xlt2   d        ref      hold     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xlt1
xlg1   g_b      hold     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ small, hold carries little besides the feedback
xlg2   g_b      hold     vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ wider than xlg1, since g_b must fall fast to open the ramp
xlf1   hold_p   g_b      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clocked feedback holds the gate
xlf2   hold     ref_b    hold_p   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clocked feedback holds the gate
xlf3   hold     ref      hold_n   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clocked feedback holds the gate
xlf4   hold_n   g_b      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clocked feedback holds the gate
xlb1   g        g_b      vdd      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ turns xrn2 fully on within a short low phase
xlb2   g        g_b      vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ turns xrn2 off, no timing need

* ramp
* The ramp falls from vdd through xrr into the bank, so it crosses a fixed
* fraction of vdd a time R x C later whatever the supply.
xrp1   ramp     ref      vdd      vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ precharges the full 255-unit bank within the low phase
xrp2   ramp     g        vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ holds the ramp high while gated off
xrr    ramp     tail     vss      sky130_fd_pr__res_high_po w=0.69 l=2.83 $ about 1.6 kOhm, LSB near 7 ps at tt with the unit capacitor and the lowered level
xrn1   tail     ref      tail_n   vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ wide, so its resistance stays small beside xrr
xrn2   tail_n   g        vss      vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ same as xrn1, series stack

* binary capacitor bank
* Every bit is built from 2^k copies of one 1 x 1 um capacitor and one switch,
* so the weights stay exactly binary at every corner and the delay cannot step
* back at a major carry. The switch sits on the ground side to keep a full vdd
* of gate drive whatever the ramp voltage.
xsw0   bank0    gate0    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1 mult=1 $ unit switch, bit k uses 2^k units
xsw1   bank1    gate1    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=2 mult=2 $ two unit switches, bit 1 weight
xsw2   bank2    gate2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=4 mult=4 $ four unit switches, bit 2 weight
xsw3   bank3    gate3    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=8 mult=8 $ eight unit switches, bit 3 weight
xsw4   bank4    gate4    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=16 mult=16 $ 16 unit switches, bit 4 weight
xsw5   bank5    gate5    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=32 mult=32 $ 32 unit switches, bit 5 weight
xsw6   bank6    gate6    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=64 mult=64 $ 64 unit switches, bit 6 weight
xsw7   bank7    gate7    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=128 mult=128 $ 128 unit switches, bit 7 weight
xcap0  ramp     bank0    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 $ about 2.6 fF, one LSB
xcap1  ramp     bank1    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 $ two unit caps, bit 1 weight
xcap2  ramp     bank2    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 $ four unit caps, bit 2 weight
xcap3  ramp     bank3    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 $ eight unit caps, bit 3 weight
xcap4  ramp     bank4    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 $ 16 unit caps, bit 4 weight
xcap5  ramp     bank5    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 $ 32 unit caps, bit 5 weight
xcap6  ramp     bank6    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=64 $ 64 unit caps, bit 6 weight
xcap7  ramp     bank7    sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=128 $ 128 unit caps, bit 7 weight

* trip reference
* level is a fixed fraction of vdd, and trip sits one replica gate-source drop
* above it, so xde1 draws its share of the mirror current as the ramp passes
* level, whatever the threshold. xmn1 takes two replica currents more out of
* level than the replica puts in. That draw grows with the supply, so the
* ramp's delay rises with vdd and offsets most of the faster gates after it.
xtu    vdd      level    vss      sky130_fd_pr__res_high_po w=0.35 l=31 $ divider top
xtl    level    vss      vss      sky130_fd_pr__res_high_po w=0.35 l=13 $ divider bottom, sets the trip fraction
xlc    level    vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1 $ about 55 fF, holds level while the ramp falls
xmb    pbias    vss      vss      sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ about 46 kOhm, near 20 uA through the mirror diode
xmp0   pbias    pbias    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=2 mult=2 $ mirror diode, two units
xmp1   trip     pbias    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1 mult=1 $ replica current, one unit
xmp2   sensed   pbias    vdd      vdd  sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.725 as=1.45 pd=3.08 ps=6.16 nf=2 $ five replica currents against ten widths, trips a little above level
xmp3   nbias    pbias    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1 mult=1 $ copy of the replica current for the sink
xmn0   nbias    nbias    vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ sink mirror diode, long for matching
xmn1   level    nbias    vss      vss  sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ takes three replica currents out of level
xtd    trip     trip     level    vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ replica of xde1 at one tenth of its width
xtc    trip     vss      sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=1 $ about 130 fF, limits the dip as the ramp falls

* threshold detector
* xde2 precharges sensed while ref is low, and xmp2 holds it up until xde1
* draws more than the pull-up. xde6 then completes the fall, because the
* detector alone leaves sensed falling slowly beside a slow ramp.
xde1   sensed   trip     ramp     vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ common gate, ten replica widths
xde2   sensed   ref      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, precharge within the low phase
xde4   edge     sensed   vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ wide, so edge rises while sensed is still well above the ramp
xde5   edge     sensed   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, so edge switches early in the fall of sensed
xde6   sensed   edge     snap     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ regenerative pull-down once edge starts to rise
xde7   snap     ref      vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ frees sensed for the precharge while ref is low

* pulse width delay
xdl1   late1    edge     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel sets the pulse width
xdl2   late1    edge     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same length as xdl1, sets the pulse width
xdl3   late2    late1    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same length as xdl1, sets the pulse width
xdl4   late2    late1    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same length as xdl1, sets the pulse width
xdl5   late_b   late2    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same length as xdl1, sets the pulse width
xdl6   late_b   late2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same length as xdl1, sets the pulse width

* edge to pulse
xpg1   inj_b    edge     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives the output stage gates
xpg2   inj_b    late_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xpg1, late_b input
xpg3   inj_b    edge     inj_n    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ edge at the output node for speed
xpg4   inj_n    late_b   vss      vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ same as xpg3, series stack

* output driver
xob1   inj      inj_b    vdd      vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ inj edges near 60 ps into 25 fF
xob2   inj      inj_b    vss      vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ half of xob1, 25 fF inj load

* trip flag, set by the pulse and cleared while ref is low
* The flag is taken from inj, because any load on edge slows the detector's
* regeneration (1 fF there delayed the pulse by 7.5 ps at tt).
xtf1   flag_b   ref      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clears the flag while ref is low
xtf2   flag_b   inj      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, sets the flag, under 1 fF beside the ring on inj
xtf3   flag     flag_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice xtf4, drives only the keeper
xtf4   flag     flag_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, drives only the keeper
xtf5   flag_b   flag     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long, weak keeper that xtf2 overrides
xtf6   flag_b   flag     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long, weak keeper that xtf1 overrides

* code latch clock
* The latches pass the code from the pulse until ref falls, while the ramp lies
* below the trip level, so a released plate keeps at most the level's charge.
* While the cell is disabled (en and g low) they pass it at once, so the first
* pulse after the enable has the code set before it.
xco1   open     flag_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ opens the latches soon after the pulse starts
xco2   open     en       open_p   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two-high stack, no timing need
xco3   open_p   g        vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two-high stack, one small gate on g
xco4   open     flag_b   open_n   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two-high stack, shuts the latches soon after ref falls
xco5   open_n   en       vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xco4
xco6   open_n   g        vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xco4, one small gate on g
xco7   open_b   open     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ drives eight pass gates and feedbacks
xco8   open_b   open     vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ half of xco7

* code latches
xbit0  code0    open     open_b   gate0    vdd  vss  pulse_bit $ one latch a bit
xbit1  code1    open     open_b   gate1    vdd  vss  pulse_bit $ one latch a bit
xbit2  code2    open     open_b   gate2    vdd  vss  pulse_bit $ one latch a bit
xbit3  code3    open     open_b   gate3    vdd  vss  pulse_bit $ one latch a bit
xbit4  code4    open     open_b   gate4    vdd  vss  pulse_bit $ one latch a bit
xbit5  code5    open     open_b   gate5    vdd  vss  pulse_bit $ one latch a bit
xbit6  code6    open     open_b   gate6    vdd  vss  pulse_bit $ one latch a bit
xbit7  code7    open     open_b   gate7    vdd  vss  pulse_bit $ one latch a bit

* wire loads
cw_ramp  ramp     vss  10f $ top plates of the 255-unit array, about 100 um of met4
cw_edge  edge     vss  1f $ local to the pulse NAND
cw_trip  trip     vss  1f $ replica to the detector gate
cw_d     d        vss  1f $ window select to the latch
cw_open  open     vss  3f $ along the eight code latches
cw_openb open_b   vss  3f $ along the eight code latches
cw_g0    gate0    vss  1f $ bit 0 switch gate line
cw_g1    gate1    vss  1f $ bit 1 switch gate line
cw_g2    gate2    vss  1f $ bit 2 switch gate line
cw_g3    gate3    vss  1f $ bit 3 switch gate line
cw_g4    gate4    vss  2f $ bit 4 switch gate line
cw_g5    gate5    vss  3f $ bit 5 switch gate line
cw_g6    gate6    vss  5f $ bit 6 switch gate line
cw_g7    gate7    vss  8f $ bit 7 switch gate line, across half the array
.ends pulse
