ring
====

The first ring had no tail current. The input pair and the latch pulled the outputs straight to ground against the pMOS loads, so the stage was ratioed. Depending on the load strength the ring either stalled with every output low, stopped in a latched state, or ran with a tuning range of more than 3:1 across the window. A tail source was added to each stage (mirrored 67 times from the 10 uA bias), which fixes the current and lets the loads set the swing and the delay.

Loads of sky130_fd_pr__pfet_01v8 barely conducted inside the tuning window. At 0.3 um length and small width the device's threshold is near 0.9 V at tt, so a gate at 0.95 V left 0.34 uA per um. The loads were changed to pfet_01v8_lvt at 0.35 um, its shortest length, which gives 23 uA per um at the same gate voltage.

With only the vctrl and biasn loads, the relative oscillator gain is about the inverse of the loads' overdrive, near 1.5 /V, because both loads weaken together across the window. A third pMOS load with its gate on vss was added as a fixed conductance, which brings the gain at mid-window to about -470 MHz/V at tt (oscillator bench, before the resize below). The gain still rises to about -1 GHz/V at the window bottom, where the vctrl load dominates, so the gain spread at the lock point is wider than the 1.5:1 that the loop plan assumes.

The first tail mirror diode was 0.4 um wide, below the kit's narrowest bin, and ngspice stopped with "could not find a valid modelname". It is 0.42 um.

With the slicers on all four stages the fastest band reached only 788 MHz at ss_hot, under the 800 MHz that range_high asks for. The tails and the three loads were made about 10% stronger (tail 28 um, loads 3.4, 1.75 and 3.4 um), which raised band 0 at the window bottom to about 840 MHz at ss_hot and the ring's share of the supply current by the same 10%.

The first-cut ring spreads widely over corners. Band 0 at the window bottom runs near 840 MHz at ss_hot, where the tails starve and the outputs swing rail to rail, and near 2 GHz at ff_cold, where the cold lvt loads are strong and the swing falls to about 0.8 V near 1.5 V common mode. The outputs then cross near 1.67 V, and the injection switch keeps only about 0.28 V of overdrive. A replica bias that holds the swing is the expected fix. Until then the band bank carries the spread, and the d2s slicer must accept the ff_cold common mode.

tune
====

A 2 um by 0.5 um lvt follower at 10 uA dropped 0.68 V from vctrl to biasn, mostly body effect, so biasn reached 0.2 V only at 0.85 V of vctrl. The follower was widened to 8 um, which drops about 0.58 V and holds biasn at 0.22 V or more at vctrl = 0.8 V at every corner. The tuning window was then set to start at 0.8 V, not 0.6 V.

Benches
=======

In ngspice, reset after alter undoes the alter, so a band sweep with alter before reset ran every band at the first band's setting and printed identical results. The alter commands now follow the reset.

Vectors made with let after an op belong to that op's plot and are not seen after the next op, so the on-resistance of the injection switch could not be computed in the deck. The bench now echoes each current and computes the resistance in Python.

The last time point of a transient can fall a rounding short of the stop time, so a window ending at the stop time was rejected as outside the data. Windows are clipped to the last point.

The first locking-range check compared the mean frequency over a window that held a non-integer number of reference periods. The injection disturbs each crossing differently within a period, so a locked ring read 750.06 MHz. The check now requires the ring's phase at every other reference edge to stay within 10 ps over 160 ns, and the frequency to be within 1% of 750 MHz, because the ring can also lock to 700 or 800 MHz, where every reference edge still meets a crossing.

Behavioural loop
================

The behavioural loop first ran vctrl from 1.0 V down to 0.2 V within 250 ns with no pump current. With uic the internal node of the filter started at 0 V, and the 72 pF capacitor pulled vctrl down through the 10 kohm resistor. Both filter nodes now get the same initial condition, in the behavioural deck and in the loop bench.

Loop bench
==========

The first whole-loop run was stopped by the 30-minute limit of the bench before it reached 4 us. A 60 ns slice with the ring running took about 20 s at tt, and the mux (154 transistors of static flops) and the four 26-transistor slicers made up about a third of the devices. The mux was redrawn with 71 transistors and the slicer with 14, and the limit of the bench was raised to 60 minutes so that a loaded machine cannot stop a healthy run.

The bench first timed the ring's enable against the second ref2 edge after the divider reset. The first comparison, at the first ref2 edge, already drives the pump, and its proportional kick through the 10 kohm resistor moved the ring by about 450 ps before the second one, so the run started with 1.55 ns instead of 2 ns. The enable is now timed against the first ref2 edge.
