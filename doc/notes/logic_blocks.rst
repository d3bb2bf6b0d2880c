fbdiv
=====

The first cut took fb from the end-of-cycle flop e0 through two inverters. The
e0 output rises two stages after the clk edge and falls one stage after the
next, so fb was high for one clk period less about 60 ps (1051 ps at 900 MHz
and tt against a 1111 ps period). fb is now set by e0 and cleared when e1
falls. This keeps it high for at least one clk period (2322 ps at 900 MHz for
the odd ratios) at the cost of four transistors, 84 in all.

refdiv
======

The bench first read the free-running period at fixed times. The phase of
ref2 depends on the state that the operating point leaves in the flop, and at
ff_cold it came up inverted, so the window straddled a reset and the bench
reported 25 MHz with a failed measurement. The bench now applies a reset from
power-up, which fixes the phase, and measures the free-running period before
the next reset. The cell was not changed.

pfd
===

The first sizing gave 237 ps pulses for aligned inputs, and upb fell 21 ps
after up rose, so the pair crossed at 1.08 V. The pass gate in the upb path
was widened to 0.74 and 0.64 um to match the inverter in the up path, and the
arm-node pull-up and state pull-down were widened to shorten the reset path.
At tt the aligned pulses are now 197 ps wide, the skew is under 1 ps and the
pairs cross at 0.90 V.

retime
======

The first cut was a TSPC flop clocked by the inverted ref2. Its input latch
keeps pulling up after the clock edge and halts the precharged stage, so fb
had to be more than 52 ps late to read as late at tt, and fb 30 ps late was
misread. Weakening the input pMOS swung the offset from +52 ps to -58 ps over
a small range of sizes, and the sizing that centred tt (-1 ps) spread from
-18 ps at ff_cold to +12 ps at ss_hot. The flop was replaced by a
mirror-symmetric race latch and a set-reset latch. The schematic offset is
now within 0.1 ps at tt, ss_hot and ff_cold, at 22 transistors rather than
about 15. No mismatch run has been made, so the offset that device mismatch
gives is not known.

A plain cross-coupled nand arbiter on ref2 and fb was rejected on analysis
before simulation. When fb wins and then falls while ref2 is still high, the
ref2 side wins a second time and sets late. In the race latch a winning fb
node is held by its charge until ref2 falls, and both nodes are cleared only
while both inputs are low. The held node droops by less than 2 mV over 7.5 ns
at ff, 1.71 V and 125 °C.

In the bench, vectors created after a transient belong to that run's plot and
are lost once the next run starts, which broke a loop counter. Counters are now
created before the first analysis, and the bisection bounds are kept in shell
variables.
