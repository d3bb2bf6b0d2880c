.. ==============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ==============================================================================

===================
Nonivo design notes
===================

Each note records a failure met while the design was built, with its cause and the fix. Figures are from the development benches in benches/blocks and from the oscillator and loop benches, on the schematic, at the corner named.

1. ring
=======

The first ring had no tail current. The input pair and the latch pulled the outputs straight to ground against the pMOS loads, so the stage was ratioed. Depending on the load strength the ring either stalled with every output low, stopped in a latched state, or ran with a tuning range of more than 3:1 across the window. A tail source was added to each stage (mirrored 67 times from the 10 uA bias), which fixes the current and lets the loads set the swing and the delay.

Loads of sky130_fd_pr__pfet_01v8 barely conducted inside the tuning window. At 0.3 um length and small width the device's threshold is near 0.9 V at tt, so a gate at 0.95 V left 0.34 uA per um. The loads were changed to pfet_01v8_lvt at 0.35 um, its shortest length, which gives 23 uA per um at the same gate voltage.

With only the vctrl and biasn loads, the relative oscillator gain is about the inverse of the loads' overdrive, near 1.5 /V, because both loads weaken together across the window. A third pMOS load with its gate on vss was added as a fixed conductance, which brings the gain at mid-window to about -470 MHz/V at tt (oscillator bench, before the resize below). The gain still rises to about -1 GHz/V at the window bottom, where the vctrl load dominates, so the gain spread at the lock point is wider than the 1.5:1 that the loop plan assumes.

The first tail mirror diode was 0.4 um wide, below the kit's narrowest bin, and ngspice stopped with "could not find a valid modelname". It is 0.42 um.

With the slicers on all four stages the fastest band reached only 788 MHz at ss_hot, under the 800 MHz that range_high asks for. The tails and the three loads were made about 10% stronger (tail 28 um, loads 3.4, 1.75 and 3.4 um), which raised band 0 at the window bottom to about 840 MHz at ss_hot and the ring's share of the supply current by the same 10%.

The first-cut ring spreads widely over corners. Band 0 at the window bottom runs near 840 MHz at ss_hot, where the tails starve and the outputs swing rail to rail, and near 2 GHz at ff_cold, where the cold lvt loads are strong and the swing falls to about 0.8 V near 1.5 V common mode. The outputs then cross near 1.67 V, and the injection switch keeps only about 0.28 V of overdrive. A replica bias that holds the swing is the expected fix. Until then the band bank carries the spread, and the d2s slicer must accept the ff_cold common mode.

2. tune
=======

A 2 um by 0.5 um lvt follower at 10 uA dropped 0.68 V from vctrl to biasn, mostly body effect, so biasn reached 0.2 V only at 0.85 V of vctrl. The follower was widened to 8 um, which drops about 0.58 V and holds biasn at 0.22 V or more at vctrl = 0.8 V at every corner. The tuning window was then set to start at 0.8 V, not 0.6 V.

3. Oscillator bench
===================

In ngspice, reset after alter undoes the alter, so a band sweep with alter before reset ran every band at the first band's setting and printed identical results. The alter commands now follow the reset.

Vectors made with let after an op belong to that op's plot and are not seen after the next op, so the on-resistance of the injection switch could not be computed in the deck. The bench now echoes each current and computes the resistance in Python.

The last time point of a transient can fall a rounding short of the stop time, so a window ending at the stop time was rejected as outside the data. Windows are clipped to the last point.

The first locking-range check compared the mean frequency over a window that held a non-integer number of reference periods. The injection disturbs each crossing differently within a period, so a locked ring read 750.06 MHz. The check now requires the ring's phase at every other reference edge to stay within 10 ps over 160 ns, and the frequency to be within 1% of 750 MHz, because the ring can also lock to 700 or 800 MHz, where every reference edge still meets a crossing.

4. Behavioural loop
===================

The behavioural loop first ran vctrl from 1.0 V down to 0.2 V within 250 ns with no pump current. With uic the internal node of the filter started at 0 V, and the 72 pF capacitor pulled vctrl down through the 10 kohm resistor. Both filter nodes now get the same initial condition, in the behavioural deck and in the loop bench.

5. Loop bench
=============

The first whole-loop run was stopped by the 30-minute limit of the bench before it reached 4 us. A 60 ns slice with the ring running took about 20 s at tt, and the mux (154 transistors of static flops) and the four 26-transistor slicers made up about a third of the devices. The mux was redrawn with 71 transistors and the slicer with 14, and the limit of the bench was raised to 60 minutes so that a loaded machine cannot stop a healthy run.

The bench first timed the ring's enable against the second ref2 edge after the divider reset. The first comparison, at the first ref2 edge, already drives the pump, and its proportional kick through the 10 kohm resistor moved the ring by about 450 ps before the second one, so the run started with 1.55 ns instead of 2 ns. The enable was then timed against the first ref2 edge, and the run started with 1.45 ns. The ring's start-up does not shift exactly with its enable, so the bench now makes a second 150 ns run, reads the first comparison and corrects the enable by what is left, which gave 2.00 ns at tt.

At ss_hot the injected loop holds a static PFD error of 160 ps, over the 150 ps of lock_corners (whole sign-off run, schematic). The integer loop is still settling when injection turns on at 3 us (197 ps over the last 20 cycles before it), and the delay code comes from block runs rather than a trim, so the injected phase sits off the loop's. This is not fixed yet. The trim of the sequencer is the expected fix, and the row stays open.

The bench stops a run whose vctrl leaves the tuning window by 0.35 V, so that a lost loop ends early. With the pump's up and down inputs swapped, vctrl climbed only to 1.37 V in 4 us at tt, because the pump's source loses compliance above about 1.3 V. The fault run therefore runs the full 4 us (about 18 minutes) and is caught by its missing fb edges, not by the early stop.

6. bias
=======

With standard pfet_01v8 mirrors the source-gate drop at 10 uA was 1.2 to 1.4 V, which put the gate line near 0.3 V at 1.71 V and left the ratio device of the beta multiplier with about 0.2 V. The mirrors and outputs were moved to pfet_01v8_lvt, whose drop is about 0.9 V.

With 4 um / 2 um core devices the output moved 15 %/V with supply, because the drain-voltage difference between the two branches of the loop is amplified by the loop. The core and the output mirrors were lengthened to 8 um / 4 um, which gives 9 to 12 %/V over the three corners.

The start-up sense device was first a full copy of the diode, so it released the kick once about 1 uA flowed and the core then grew slowly on its own. It was cut to a quarter copy, which holds the kick until about 4 uA, and the output now reaches 90% about 300 ns after en rises at tt. The rest of that time is spent slewing the 2 pF of mirror gates on the gate line.

The output of a constant-gm reference follows the mobility and the square of the resistor. It stays between 9.8 and 10.6 uA at tt, ss_hot and ff_cold, where the resistor corner offsets the mobility, but reads 6.9 uA at ss, -40 C, 1.71 V with resistors high and 15.4 uA at ff, 125 C, 1.71 V with resistors low. Consumers that need an absolute current must reference it themselves.

7. pump
=======

The first DAC units ran in weak inversion (nMOS 4 um / 2 um, pMOS mirror 64 um / 2 um). Drain-induced barrier lowering made the source current 5 to 13% larger than the sink at code 0. The nMOS units were changed to 1 um / 4 um and the pMOS mirror to 80 um / 4 um, which brings code 5 within 2.8% over vctrl 0.5 to 1.3 V at tt. At code 0 both currents stay within 4% of nominal, but they differ by up to 5.6% at vctrl 0.5 V.

At code 15 the source current fell 15% at vctrl 1.3 V, because two 2 um steering switches in series dropped 0.3 V at 80 uA. The switches were widened and the series enable switches were removed, which leaves 3.5% at 1.3 V.

The first cell drove each switch pair straight from the pfd pairs, with the vctrl switch of one side on upb-type timing and of the other side on the opposite one. The vctrl and dummy switches overlapped on one edge and left a gap on the other, differently on the two sides, so a 200 ps dn pulse delivered 3.5 to 4.7 fC where the same up pulse drew 5.6 to 6.6 fC, and simultaneous 200 ps pulses left -1.5 fC on the filter. Each side now makes its own lead and lag pair from one input, so both sides lose the same overlap charge. The net charge of simultaneous 200 ps pulses was then 0.06 to 0.08 fC at tt and at most 0.85 fC at the corners.

A series enable switch in the vctrl path gave that path more resistance than the dummy path, so the current-source node moved about 30 mV on every steering edge. Removing it alone left the vctrl switch toggling onto a floating node while en was low, and vctrl drifted 0.58 mV in 1 us of dn pulses. en now gates the first gate of each drive, which parks both sides on the dummy, and the drift is below 10 uV.

The preset buffer first used lvt pMOS loads. The output device leaked 16 nA into vctrl at 125 C with pre low, which is 0.28 mV/us on the held filter and about 19 ps of static phase offset in lock at ss_hot. Standard-threshold loads leak 0.2 nA.

The preset buffer does not bring vctrl within 20 mV in 1 us. It is a single-stage amplifier with a transconductance near 1 mS, and its output resistance of about 1 kOhm forms a divider with the 10 kOhm filter resistor while C1 charges (R C1 is 0.72 us at tt and 0.94 us at ss_hot). vctrl is 24 to 30 mV off the preset level at 1 us at tt and 35 to 47 mV at ss_hot, and reaches 20 mV after 1.1 to 1.3 us at tt and 1.6 to 1.8 us at ss_hot. Doubling the tail current only brought the error at 1 us to 15 mV. pre must be held about 4 us for a release step below 2 mV at tt; after 5 us the step is 1.6 mV at tt and 7.8 mV at ss_hot. A two-stage class-AB buffer would be needed to meet 1 us.

The dummy follower can source or sink only its 10 uA tail. If up or dn is held for more than about a third of each cycle at code 5 (an eighth at code 15), the dummy drifts toward a rail and the current source nodes dump charge into vctrl when the steering returns. This only happens during acquisition.

At ff, 125 C, 1.71 V the up and down currents differ by up to 8.1%, at vctrl 1.3 V, where the source mirror has 0.4 V left. This is above the top of the tuning window at 1.71 V.

The bench first read the supply from a vector named vdd, which in a dc sweep plot is the node voltage over the sweep, so the nominal current became a vector and the deviation read 44%. The supply is now passed as the parameter vsupply.

Integrating the current of the ammeter between pump and filter gave charges that moved with the maximum time step, because trapezoidal integration rings on that branch current. The charge per comparison is now read from the voltages on C1 and C2, with their values taken from the ac analysis of the same run.

8. lpf
======

The kit's MIM subcircuit declares a mult parameter but does not use it, so an instance with mult=40 gave 1.8 pF instead of 72 pF. The units use the instance multiplier m, which ngspice applies to the whole subcircuit, and the filter measures 10.02 kOhm, 72.0 pF and 2.42 pF at tt with the wire loads.

9. fbdiv
========

The first cut took fb from the end-of-cycle flop e0 through two inverters. The e0 output rises two stages after the clk edge and falls one stage after the next, so fb was high for one clk period less about 60 ps (1051 ps at 900 MHz and tt against a 1111 ps period). fb is now set by e0 and cleared when e1 falls. This keeps it high for at least one clk period (2322 ps at 900 MHz for the odd ratios) at the cost of four transistors, 84 in all.

10. refdiv
==========

The bench first read the free-running period at fixed times. The phase of ref2 depends on the state that the operating point leaves in the flop, and at ff_cold it came up inverted, so the window straddled a reset and the bench reported 25 MHz with a failed measurement. The bench now applies a reset from power-up, which fixes the phase, and measures the free-running period before the next reset. The cell was not changed.

11. pfd
=======

The first sizing gave 237 ps pulses for aligned inputs, and upb fell 21 ps after up rose, so the pair crossed at 1.08 V. The pass gate in the upb path was widened to 0.74 and 0.64 um to match the inverter in the up path, and the arm-node pull-up and state pull-down were widened to shorten the reset path. At tt the aligned pulses are now 197 ps wide, the skew is under 1 ps and the pairs cross at 0.90 V.

12. retime
==========

The first cut was a TSPC flop clocked by the inverted ref2. Its input latch keeps pulling up after the clock edge and halts the precharged stage, so fb had to be more than 52 ps late to read as late at tt, and fb 30 ps late was misread. Weakening the input pMOS swung the offset from +52 ps to -58 ps over a small range of sizes, and the sizing that centred tt (-1 ps) spread from -18 ps at ff_cold to +12 ps at ss_hot. The flop was replaced by a mirror-symmetric race latch and a set-reset latch. The schematic offset is now within 0.1 ps at tt, ss_hot and ff_cold, at 22 transistors rather than about 15. No mismatch run has been made, so the offset that device mismatch gives is not known.

A plain cross-coupled nand arbiter on ref2 and fb was rejected on analysis before simulation. When fb wins and then falls while ref2 is still high, the ref2 side wins a second time and sets late. In the race latch a winning fb node is held by its charge until ref2 falls, and both nodes are cleared only while both inputs are low. The held node droops by less than 2 mV over 7.5 ns at ff, 1.71 V and 125 °C.

In the bench, vectors created after a transient belong to that run's plot and are lost once the next run starts, which broke a loop counter. Counters are now created before the first analysis, and the bisection bounds are kept in shell variables.

13. refbuf
==========

The first Schmitt trigger used a 0.5 um stack and minimum-length feedback devices. Its upper threshold sat at 1.4 V and its delay near 1 ns, because the feedback nMOS overpowered the long stack. The stack was shortened to 0.2 um (pMOS) and 0.3 um (nMOS) and the feedback devices were lengthened to 1.5 um and 2 um.

A 20 ns threshold ramp read 0.4 V of hysteresis, because the buffer delay adds to each measured threshold on a fast ramp. The bench ramp was slowed to 200 ns a side, which reads 0.24 V at tt.

The lower threshold stays near vdd minus the pMOS threshold (0.77 V at tt) and hardly moved when the pMOS stack was widened from 1.26 um to 2 um, since the pMOS stack only conducts below that point. The stack is 1.6 um wide in the cell. The upper threshold is therefore set with the length of the feedback nMOS, which gives 0.24 V of hysteresis centred at 0.89 V.

A 3 um / 1.5 um output inverter gave 150 ps rising edges into 35 fF. It was raised to 8 um / 3.5 um behind a 2 um / 1 um predriver, which gives 69 ps at tt and 86 ps at ss_hot.

14. pulse
=========

The pulse-width chain of three inverters at 0.5 um length gave 437 ps at tt and 608 ps at ss_hot, and 0.3 um gave 219 ps, so the width does not scale linearly with length. A length of 0.38 um gives 300 ps at tt, 408 ps at ss_hot and 233 ps at ff_cold.

With a 12.5 ps LSB at tt the range at ff_cold would be about 930 ps, only 2% above the 909 ps that the trim needs. The 1 x 1 um MIM unit loses 25% of its value at the low capacitance corner, because the edge shrink of the capacitor model weighs heavily on a small plate, and the ff devices at -40 C charge the ramp faster as well. The ramp pMOS was sized for a 13.3 ps LSB at tt instead, which gives 987 ps at ff_cold.

In the first bench the supply power was stored with let after a transient run and read after the next one, and it was lost. ngspice puts such vectors in the plot of the run that was current, so the bench now stores its results in vectors made before the first run.

A comparison written with ">" inside a let statement is taken by the ngspice control shell as output redirection. It wrote an empty file named 0 into the working directory and left the vector unset. The benches write their conditions with gt and lt.

15. d2s
=======

The slicer is a current comparator of 14 transistors. An lvt nMOS pair on a 30 uA tail feeds two pMOS diodes. Node x is pulled up by twice the current of one diode and pulled down by twice the current of the other through an nMOS mirror, so it swings rail to rail. One inverter and the output driver (4.8 um / 1.4 um) restore the edges. The earlier 26-transistor slicer balanced the mirror delay with twin outputs and a cross-coupled pair, but four copies on the ring put about 100 transistors into the loop simulation.

The bench drives the slicer through 2 kohm from sine sources at 550, 750 and 1000 MHz, with common modes from 0.7 V to 0.22 V below the supply (1.67 V at ff_cold) and 0.4 to 1.2 Vpp on each side, into 10 fF plus the 5 fF wire load. The results are summarized in the following table.

======================================  ==============  ==============  ==============
Figure                                  tt              ss_hot          ff_cold
======================================  ==============  ==============  ==============
Duty, all cases (%)                     48.4 to 52.0    46.2 to 51.4    49.5 to 52.8
Duty, 750 MHz (%)                       48.5 to 51.5    46.6 to 51.1    49.8 to 52.2
Delay, worst (ps)                       350             432             282
10-90% edge, worst (ps)                 66              84              62
Power at 750 MHz, 1.2 V, 0.4 Vpp (mW)   0.20            0.19            0.22
Power at 750 MHz, worst case (mW)       0.21            0.21            0.23
Input capacitance, small signal (fF)    2.2 to 2.6      2.1 to 2.5      2.2 to 2.7
Input capacitance, large signal (fF)    up to 3.04      up to 3.05      up to 3.06
======================================  ==============  ==============  ==============

A first version with 12 transistors compared the mirrored current of one diode against a fixed 30 uA pull-down taken from ib. Node x then swung only from 0.08 V to 1.25 V at tt and slewed at about 2 V/ns, and the duty cycle was 30 to 44%. The fixed pull-down was replaced by the mirrored current of the other diode, so the pull-up turns off as the pull-down turns on and x swings to within 0.1 V of both rails.

The pull-down arrives one mirror later than the pull-up. With a 1 um / 0.6 um inverter after x the duty cycle was 50.3 to 54.7% at tt and grew with frequency, which points to a fixed skew of about 30 ps. Running the mirror at twice the current to match the loading of da and db made it worse (52.6 to 56.1%). The inverter pMOS was widened to 1.5 um instead, which moves its trip point above mid-supply and takes the skew back at tt. This correction does not track the process, so the duty cycle reads low at ss_hot and high at ff_cold.

At ss_hot a common mode of 1.5 V on a 1.71 V supply leaves the pair in triode, with the tail node near 0.7 V and the drains between 0.71 V and 1.06 V. The decision then slows, and the duty cycle falls to 46.2 to 47.6%. Wider diodes and larger mirror ratios did not help. The ring crosses near 0.7 V at ss_hot, where the duty cycle is 48.9 to 51.4%. At ff_cold a large swing at 1 GHz reaches 52.8%. At ss_hot the falling edge reaches 84 ps at 1.5 V common mode, against the 80 ps target. Mismatch has not been simulated.

A 1 um / 1 um bias diode held ib at 0.88 V, above the range the bias cell is designed for. The diode is 2 um / 1 um and the tail mirror 6 um / 1 um, which puts ib at 0.78 V at every corner.

16. mux
=======

The mux contains three falling-edge master-slave flops and one OAI22 gate, 71 transistors in all against 154 in the first version (76 with the reset delay of section 28). The ring flop is clocked by clk_pll and sets en_pll when sel is high and the reference path is off. The reference flop is clocked by clk_ref and sets en_ref when sel is low and the ring path is off. Each enable therefore changes only while its own clock is low, and the OAI22 gate passes clk_pll & en_pll | clk_ref & en_ref without slicing a pulse. A third flop on clk_ref samples en_pll and drives ack.

Each side has one synchronising flop instead of two. A marginal sample in the ring flop must resolve within the low half of a ring cycle, about 0.55 ns at 750 MHz once the clock-to-output delay is taken off, where the first version allowed one and a half cycles. A sample still unresolved at the next rising edge gives a runt on clk. The mux switches only a few times per lock sequence, so the exposure is small, but the failure rate has not been simulated. The reference-side flops have half a reference period (5 ns) to resolve. Every master closes a full-strength clocked feedback loop, so a marginal sample regenerates as fast as in a normal cross-coupled pair. The slaves are held by weak keepers (0.42 um / 2 um), because either clock can stop in either state.

rst acts through a delayed copy, rst_late (section 28). rst_late clears en_pll through the ring slave and forces the ring master off, so it needs no clk_pll. It also forces the reference master on, and en_ref follows once the reference slave is open, which is only while clk_ref is low.

The reference request reads the ring slave node directly, while the acknowledge flop reads a copy of en_pll two inverters later. When en_pll falls close to a reference edge and the two flops disagree, ack falls one reference period after the reference is passed, never before.

The bench drives the clocks through inverter pairs and loads the mux with outbuf and 1 pF. It toggles sel at six ring phases with a 750 MHz ring, and stops the ring high or low while it is passed before sel falls and rst is asserted. The results are summarized in the following table.

======================================  ==============  ==============  ==============
Figure                                  tt              ss_hot          ff_cold
======================================  ==============  ==============  ==============
Shortest high pulse (ps)                665             669             671
Shortest low pulse (ps)                 658             648             654
Duty shift at 750 MHz (%)               -0.28           +0.13           -0.04
Power at 750 MHz (mW)                   0.081           0.077           0.086
ack rise after sel rise (ns)            11.3            11.4            11.2
ack fall after rst, dead ring (ns)      6.4             6.4             6.3
Bench CPU time, 8 transients (s)        26              25              29
======================================  ==============  ==============  ==============

The bench reports the first reference pulse after ack falls. It reads +4.9 ns when both reference-side flops take the same sample and -5.1 ns when ack falls one period late. At tt a sweep of the ring phase in 20 ps steps gave no pulse shorter than 656 ps, and ack never fell before the reference was passed.

With the first version, one ring phase made ngspice abort the transient without any message when the maximum step was 10 ps. With a 20 ps maximum step every case completes. The bench checks that each transient reached its stop time, because a silent abort would otherwise leave the measurements of a short run.

In the first cut of this design the keepers were 0.42 um / 1 um against 0.42 um transmission gates and a gate whose pull-up was two 1.26 um pMOS in series. The keeper won the ring slave node, which sat at 0.8 V, and the output never switched to the ring. The keepers were lengthened to 2 um, the transmission gates widened to 0.64 um and the series pull-ups to 1.68 um.

The OAI22 gate with 2 um pMOS and 1 um nMOS delayed the rising edge of clk, so the passed ring clock lost 2.5% of duty. With 4.2 um pMOS and 1.5 um nMOS the shift is within 0.3% at all three corners.

In the first cut the reference request and the acknowledge flop both read the buffered en_pll, and ack fell one reference period before the reference was passed in one of the six phases. Moving the reference request to the ring slave node still left a window about 15 ps wide, found with a fine phase sweep. There the reference master had taken the new value, but its keeper loop regenerated so slowly that the slave node pulled it back when the slave opened. The masters were given clocked feedback, which closed the window.

17. outbuf
==========

The first output stage (80 um pMOS, 36 um nMOS) gave 157 ps rising edges into 1 pF. The pMOS was widened to 100 um, which gives 131 ps at tt and 155 ps at ss_hot.

The output was then 0.9% shorter high than the input, because the rising path through the chain was 12 ps slower than the falling path. The third-stage pMOS was reduced from 22 um to 19 um, which brings the distortion to +0.1% at tt, 0.0% at ss_hot and -0.25% at ff_cold.

In the first bench the end of the averaging window was read as the fifth rising edge after a crossing that was itself the delay reference. A measure whose delay falls exactly on a crossing skips that crossing, so the window held five periods instead of four and the frequency read 600 MHz. The window now ends at the fourth rising edge.

18. Sequencer and its plant
===========================

Failures met and their fixes
----------------------------

Each failure below was met while bringing up the sequencer and its bench around the time-step plant at the
typical parameter set (tests/cases/plant_tt.json). The cause and the fix are given for each.

.. list-table:: Failures met
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Icarus rejected the count window module with a syntax error
     - ``inside`` is a SystemVerilog keyword and was used as a port name
     - the port is ``edges_inside``
   * - the cocotb runner failed before simulating (no attribute ``_vhdl_sources``)
     - a runner object used only for ``test()`` does not know the language of the top level
     - ``hdl_toplevel_lang="verilog"`` is passed to ``test()``
   * - a failing cocotb test escaped ``cosim.run`` as an uncaught exit
     - the runner ends a failed run with ``SystemExit``, which is not an ``Exception``
     - ``SystemExit`` is caught and raised again as ``CosimError``
   * - lock, bypass and override cases ran at the reset defaults
     - the first bus write was issued on a falling reference edge while reset was still asserted
     - bus cycles start 60 ns after reset release, once the reset synchroniser has let go
   * - relock and mode-change cases stopped right after the disturbance and reported no relock
     - the relock predicate saw the old lock, which is still asserted for a few cycles after the event
     - the predicate first waits for lock to drop after the event, then for it to return
   * - a single missing reference edge asserted hold for 10 ns but never set the sticky flag
     - each window's result is shown for half an fb period from one fbq edge to the other, and a flag
       clocked on the rising edge only misses every window displayed from a rising edge
     - the sticky flag has one flop on each fbq edge
   * - the slowly decaying reference never returned
     - the decay edit dropped every edge after its end as well, so no return followed
     - edges from the end of the decay are kept, and a stop or a return can follow
   * - the 70 MHz reference was taken back as good after 16 cycles, and the output moved to it
     - the first qualification counted reference cycles with no time base
     - the fbq domain flags every fb period with exactly two reference edges, and 16 reference cycles of
       such periods qualify the return. The parked ring runs at its band's window-centre frequency, within
       half a band step of the target, which is close enough to refuse 70 MHz. When the ring is dead (no
       fbq edge for 15 reference cycles) the reference alone is counted, so the return never needs a
       running ring (bench case lor_ring_stopped).
   * - in-service retrim moved the code only half the way after a 4 LSB drift
     - with the pump held but injection on, the loop's integrator keeps the detuning that absorbs the
       misalignment, so the crossing stays where the loop put it and fb stays on ref2: the retime reading
       carries no sign. With a static PFD offset it would even walk the code to an end.
     - the in-service reading holds the pump and gates injection for three reference cycles in each of
       four rounds. The ring drifts by its detuning in each gap, whose sign is the sign of the
       misalignment, so an early majority moves the code down one LSB, a late one up, and a tie leaves it.
       The first trim keeps injection on, because there the loop locked without it and no detuning exists.
   * - a 32-cycle gap for the in-service reading slipped the ring and tripped loss of reference with the
       ss_hot parameter set (locking range 7.5 MHz, 20.8 ps LSB)
     - a detuning near the locking range moves the crossing by up to 0.075 cycles a period, so 32 cycles
       passes a quarter period and injection captures another crossing
     - gaps of three cycles, four rounds (0.64 us of pump hold)
   * - with the corner parameter sets the retrim moved the code the wrong way
     - with injection on, the loop nulls its phase error only slowly (the injection holds the phase while
       the integrator moves), and a retrim every 5.12 us read a loop that had not settled
     - retrim every 20.48 us. At the tt and ff_cold sets the code then settles within half an LSB of where
       the loop needs no detuning. At ss_hot it still dithers between 80 and 81 against about 76, because
       the phase error there has not settled within 20 us either (21 to 69 ps at the PFD); this stays open.
   * - the trim after a band override ended 2 LSB from the alignment code
     - lock is declared after two good count windows, while the phase of a loop that started far from its
       lock point is still settling, so the ring was still detuned during the trim readings
     - the loop runs 1 us in integer lock before the pump is held for the trim (lock time 23.0 to 24.0 us at
       tt); the error is now 1 LSB, the resolution of the search
   * - lor_periods read 3.92
     - the stopped-reference edit was applied after the plant had already used the edge at that instant,
       so the last good edge was taken one period early
     - edits start 1 ps after the current time; the figure is 2.92 periods
   * - the injection locking-range test saw no injection at a small detuning
     - the pulse fires only inside win, so a ring started at a random phase drifts for microseconds before
       it reaches the window
     - ``Plant.align`` puts the first fb edge at a chosen phase error from the first ref2 edge
   * - the band search kept band 3 where band 4 is nearer in frequency
     - at the window centre the two bands count 66 and 62 (776 and 729 MHz against 750 MHz), a tie at one
       count of resolution
     - none in the logic. The bench accepts any band within one count of the best and checks that vctrl
       at lock lies in the middle half of the window.

Plant modelling choices
-----------------------

Injection pulls the nearest crossing of either polarity by the locking range times sin(4 pi e), with e the
crossing error in ring cycles, and the pull is capped at 1.5 e. With the sine alone a ring locks exactly when
its detuning lies within the range on its own side, and in lock the loop detunes the ring until the crossing
sits where the PFD wants it, as the plan describes. The cap matters only above a locking range of 11.9 MHz at
100 MHz injection, where one pulse would throw the crossing past the pulse centre; the range is still exact up
to 18.75 MHz.

Bands that the parameter set does not measure are interpolated in log frequency between the nearest measured
bands, because the block benches measure only the bands near each target and the search visits all 64.

The static PFD and pump offset is carried as a late fb edge at the PFD (or a late ref2 edge when negative).
Supply pushing is not modelled in the plant.

Known costs
-----------

Each in-service retrim holds the pump for 0.64 us and gates injection for three reference cycles in each of
four rounds, so the output phase moves by up to three periods of the ring's detuning in each gap. The reading
settles where the loop needs no detuning, which is the PFD's null and not the retime flop's, so it also removes
the static offset between the two that the first trim leaves (about 30 ps in the block runs). The gap is short,
so a detuning must move fb by more than that offset within three cycles to be read at all, which leaves a dead
band of roughly 15 ps of misalignment at a 7.5 MHz locking range.

19. Phase-noise estimates
=========================

Each note below was met while building the phase-noise estimates of nonivo/noise.py (ring, pulse and pump), on the schematic at tt, ss_hot and ff_cold.

``noise v(sense) vdd lin 2 1e3 1e8`` printed only a warning ("Noise input source vdd has
no AC value") and ``doAnalyses: ac input not found``, and every later ``let`` failed. The
input source of ``noise`` must carry an AC value. The source that holds the measured node
is now given ``ac 1`` and named as the input source, so the same source serves the
admittance run that reads the node capacitance.

After ``noise`` the current plot is the integrated one (``noise2``), which has no
``onoise_spectrum``. ``setplot noise1`` works once, but the plot names count up from run to
run. ``setplot previous`` right after each ``noise`` reaches the spectral plot every time.
``destroy all`` at the end of each bias point keeps memory flat.

``meas dc trip ...`` prints ``trip = ...`` by itself, so an ``echo "trip = ..."`` gave the
figure twice and the log reader refused it. The measured vector now has another name.

Some kicks gave ISF values near 100 to 200 instead of about 1. The crossing index of each
stage was rounded from (crossing - kick) / period, and a stage whose crossings fall half a
cycle from the kick rounded one way before the kick and the other way after it, so one
whole cycle entered the fitted step. Crossings are now counted along the record, and a
missing or doubled crossing raises an error.

Kicks about one cycle apart in phase gave 0.33 and 0.51 at the same phase. The ring is
still slowing down long after start-up (the period grows from 1542 ps at 20 ns to 1535 ps
at 380 ns at tt, band 2, 0.99 V; the floating bottom plates of the switched-off band
capacitors charge through leakage), and a fit with one fixed period turns that drift into a
false step. The fit now carries a term in the square of (crossing - kick) / period. A term
in the square of the crossing count is not enough, because the stages cross at different
times within a cycle, which the synthetic test with a chirped ring shows.

The same drift means the kicks do not walk round the cycle exactly once, so the half kick
that checks linearity is not placed in the long run but in a short run of its own with
only the first kick, which reaches the same phase exactly.

A straight 1/f line through 1 kHz and 100 MHz gave a negative white part where p0 is
low. The spectrum of the noise current into p0 falls as about f^-0.8 from 1 kHz to
1 MHz and then drops steeply from 10 MHz to 200 MHz, where the tune filter (near 60 MHz)
and the bias lines cut the bias noise, and it is flat from 1 to 10 GHz. The white level of
the ring nodes is now read at 1 GHz and the flicker term is matched at 1 MHz, the middle
of the jitter band. The pump and the pulse use 1 MHz and 100 MHz.

The noise current into p0 with the shared bias held by sources (biasn and ib_ring) is up
to 100 times lower than without them while p0 is low. That part is the same source at
every node, so it adds in amplitude over the eight nodes, not in power. It is now found as
the difference of two runs (bias free and bias held) and weighted by 64 instead of 8.
Holding one bias node at a time showed that ib_ring (the bias current and the ring's
0.42/0.3 reference diode, mirrored 1:67 into the tails) sets L(1 MHz) at tt, and that
biasn alone would give about 15 dB less.

The ring cell was rebuilt during the runs (cells/ring.spice changed at 14:42) with a
replica amplifier that drives the tails (ntail) and a diode for the fixed loads (vfix),
both inside the cell. Holding biasn and ib_ring then left that bias noise in the "ring
devices" part, where it was weighted as independent from node to node. The internal nodes
that every repeated stage instance shares are now found from the cell text and held too
(as xring.ntail and xring.vfix). At tt, L(1 MHz) moved from -79.5 to -75.2 dBc/Hz.

Because the shared bias sets the figure, the ISF and the frozen-point currents are checked
against a direct run. A 1 uA DC current into biasn changes the current into p0 at each
frozen point, and the ISF turns that into a frequency shift of -1204 kHz at tt. A free run
with the same current shifts by -1171 kHz. With 0.1 uA into vfix the two are -3901 and
-3680 kHz, and into ntail -285 and -365 kHz. The biasn case now runs inside every ring
estimate, and a ratio outside 0.5 to 2 fails it.

20. Block characterisation and model
====================================

Each note below was met while building the block characterisation (nonivo/characterise.py) and the phase-domain model, on the schematic at tt, ss_hot and ff_cold.

The first deck ran three comparisons and read the charge of the third. The charge of the
first, second and third comparison agreed within 0.02 fC, so the deck now stops after the
first comparison (11 ns) and reads it. 10 s at tt.

21 flops at 2 ps steps over two 50 MHz edges. ref2 now runs at 100 MHz in that deck (the flop
clears within the 5 ns low phase), the flops sit 4 ps apart, and the run stops at 20 ns. 17 s.

At exactly zero delay the flop is at its decision point, and the two edges went different
ways. Such a delay is now marked undecided, and the offset is the middle between the last
early and the first late delay around it. An undecided delay away from the step still fails.

The ring bench's transient runs started up to three ngspice processes, a module constant,
so characterise fed them one run at a time from its own pool of two. They now take a
workers argument, two by default.

pytest.approx has an absolute tolerance of 1e-12, which passed -2 ps against -1 ps and any
femtocoulomb charge. The tests use approx with abs=0.

Scratch runs use a header with the kit's section written out, as sign-off does.

The first guess came from one straight period line through bands 0 and 16, but the bank
bends at its small codes (band 0 ran at 1.40 GHz at ff_cold), so the search took several
rounds of five runs. The guess now interpolates the period between the two measured bands
nearest the target, and each round asks for the guess and its two neighbours only.

A comparison of numpy floats gave numpy booleans in "reached", which json cannot write.
They are converted to bool; a test now dumps the band-search result.

The ring bench gained its own window(corner) (DC sweep of tune, biasn at 0.2 V). characterise
now calls it instead of keeping a second copy.

At zero delay the pump delivered 1.3 fC more from the source than into the sink each
comparison, and the loop answered by holding fb about 32 ps late at tt. With each side of the
pump driven alone from the real pfd (tt, code 5, vctrl 1.0 V) the sink gave 3.77 fC and the
source 5.29 fC. The source switch gate (a nand on dn) was on for 226 ps and the sink switch
gate (a nor on upb) for 175 ps, for pfd pulses near 200 ps, because the pfd's upb runs 15 to
25 ps shorter than up and the nand stretched the source pulse by 25 ps. Halving the source
switch moved the offset only from 32.1 to 30.9 ps, so switch charge was not the cause. The
sink side now takes up through the same nand as the source side takes dn, followed by an
inverter, and both nands have input pMOS twice their nMOS so that they rise as fast as they
fall. upb and dnb are left open and up and dn carry the same load. The gate pulses are now 199
and 193 ps for 198 ps pfd pulses, and the zero-charge delay at the lock code and window centre
is 0.8 ps at tt, -1.0 ps at ss_hot and 3.3 ps at ff_cold (32.2, 24.6 and 31.1 ps before), with
the pump currents unchanged at every code. An inverter of 1.68 / 0.84 um gave 6.4 ps at tt
with the old source nand, one of 3.36 / 0.84 um gave -18.3 ps, and a 3.36 um en pMOS in the
nands gave -1.0 to -2.7 ps at tt and ss_hot but 1.5 ps at ff_cold. At codes 0 and 15, which
the pump table does not use, the offset is still 21 to 40 ps and -1 to -11 ps.

Once nonivo/pump_table.py appeared, the model tests read its codes and the table test saw
the real module through the package attribute. An autouse fixture now installs a fixed table
(code 5 everywhere) both in sys.modules and on the nonivo package.

At tt and ss_hot the ring bench's locking range is 0 MHz on the fast side. The noise model
first refused such input; it now uses the smaller side as before, so a side that does not
lock leaves the ring to the loop alone and the jitter row fails with a figure.

21. Repaired ring
=================

The notes below were met while repairing the ring after the review of the first cut, on the schematic at the corners named.

The ring keeps its four latch stages and pMOS loads, but the tail current is now set by a replica half stage. A 5-transistor amplifier drives the four tails so that the replica's low level sits on a reference about 1 V below vdd (node swing), which holds the swing and the common mode over corners. The loads are a tuning load on vctrl, a second load on biasn and a fixed load on vfix. vfix comes from an lvt pMOS diode on vdd, so every load gate is referenced to vdd. Each stage is one subcircuit (ring_stage) with its own injection switch and hold device, and only stage 0 drives them, so all eight outputs carry the same load. Each output has its own 6-bit bank (ring_bank) of 1 x 1 um MIM units.

Adding the sixth bit to the first-cut bank put 32 more 2 x 2 um units on every node. The junctions of the off switches alone slowed band 0, and at ss_hot no band reached 750 MHz. The bank now uses 1 x 1 um units (about 2.6 fF), which give steps of 2.8 to 2.9% at tt with the off bank counted in the node capacitance.

With only the vctrl and biasn loads on a replica-biased stage, the ring tuned 2.7:1 over the window, because both loads weaken together. The fixed load now carries most of the stage current, and the tuning window covers about 1.28:1, with Kvco near -300 to -400 MHz/V at the lock points at tt.

The temperature coefficient of the ring is set by how hard vfix drives the fixed loads. With the vfix diode at 0.42 um / 1 um the ring ran 10 to 13% slower at 125 C than at -40 C, because the fixed loads sat above their zero-temperature-coefficient drive. At 0.42 um / 0.35 um it ran fast when hot. The diode is 0.42 um / 0.47 um, which leaves the ring within +2 to -4% between 1.89 V, -40 C and 1.71 V, 125 C at fixed vdd - vctrl.

The first swing reference was a standard pMOS diode. Its threshold falls when hot, so the swing shrank and the ring ran 28% faster at 125 C than at -40 C. An lvt diode (0.42 um / 0.5 um) near its zero-temperature-coefficient point holds the swing within 20 mV over temperature.

The replica must be a scaled copy of one side of a stage, and scaling the loads by four put them under the minimum width. Every stage device is now two fingers of the replica device, so the replica carries half a side's current and matches the stage exactly.

Supply pushing at fixed vdd - vctrl was 0.117 MHz per mV at tt. Replacing vfix, biasn and the swing reference by ideal vdd-referenced sources one at a time showed that vfix caused about 0.064 MHz per mV. Its 10 uA sink lost about 1.7% of current per 100 mV to channel-length modulation, which moved vfix by 5 mV. An lvt cascode on the tail bias now isolates the sink. The remainder comes from the junction capacitances of the nMOS devices, which see the outputs move with vdd. The swing reference sink was shortened to 0.5 um on purpose, so the swing grows about 8 mV per 100 mV of supply, which slows the ring and cancels most of it. The pushing is now 0.078 to 0.082 MHz per mV at tt, ss_hot and ff_cold.

The tune ripple capacitor returned to vss, which pinned biasn to ground for fast supply steps. It now returns to vdd like the loop filter capacitors.

The DC sweep that measures the window bottom writes its sweep column as v-sweep, which the wrdata reader of transient runs refuses. The bench reads that file with a reader of its own that fails on a missing column, a short file or a garbled number.

Injection by shorting stage 0 pulls the ring up. With the 4 um / 0.5 um native switch driven by the pulse cell, the free-running ring at 750 MHz ran at 754.5 MHz with injection on and did not lock, and only a ring 0.5 to 6.5 MHz slower than 750 MHz locked. A short pulse that reduces the swing of stage 0 brings its next crossing forward at almost every phase, so it can advance the ring but hardly delay it. Wider switches moved the limit on the slow side (6 um and 8 um both held a ring 12 MHz slow) but none locked a faster ring, and a 16 um switch locked the ring to 700 MHz, where every pulse meets a crossing of the same polarity.

At ss_hot the injected ring locked on neither side. Runs of 320 ns with the ring 8, 12 and 16 MHz slow all ended near 750.4 to 750.6 MHz with the phase still moving 10 to 13 ps every 20 ns, which is a slow beat just outside lock rather than a settling lock. A ring at zero offset was pulled up to 760.6 MHz. The pull-up and the lock range both scale with the injection strength, and at ss_hot the lock range is narrower than the pull-up. At ff_cold the range was 1.5 MHz fast and 6.4 MHz slow.

Wider injection switches were tried at tt, with each offset taken from that variant's own free-running frequency. Switches of 6 to 16 um held a ring 6 to 12 MHz slow but no faster ring. A 24 um switch held a ring 6 MHz fast but not 10 MHz, and the junctions of the eight switches (one per stage, for equal loading) slowed the free-running ring by 11%, which would take band 0 at ss_hot to about 806 MHz. At ss_hot the same switch in four fingers slowed the free-running ring by 7%, and every offset from 10 MHz fast to 15 MHz slow ended between 750.2 and 751.1 MHz with the phase still moving. The 4 um switch was kept, and the locking range is open.

At slow process, 1.71 V and -40 C the outputs cross at 1.43 V and the native switch has 0.24 V of overdrive, under the 0.3 V the plan asks for. A longer swing diode (0.42 um / 0.7 um) lowered the crossing to 1.40 V and raised the overdrive to 0.27 V, but the pushing at ss_hot rose to 0.100 MHz per mV, so it was not kept.

The binary bank is not exactly binary at its major carries, because the off-state junctions of the units do not scale with the capacitors in series with them. The steps from band 15 to 16 and from band 31 to 32 are the largest, 3.0% at tt and 3.4% at ss_hot, and adjacent bands still overlap by at least 19%.

A band table of 128 separate runs would have taken several minutes at each corner. The bench steps the band code inside one run per chunk of bands, with 2 cycles to settle and 5 cycles to count after each step, and the whole bench takes about 5.6 minutes a corner on three workers.

22. Ring injection and shared bias, second pass
===============================================

Shared-bias flicker. The noise estimate put the free-running ring at -76.0 dBc/Hz at 1 MHz at tt (kit tt, band 10,
vctrl 1.0). Every device that sets vfix, swing and the ib mirror (the two lvt diodes, xbias and the three sinks) was
given 25 times its gate area at the same W/L. Longer channels moved the levels (vfix fell from 0.839 V to 0.712 V), so
the diode and sink widths were trimmed back until vfix, swing, ntail and the sink currents matched the first cut
within 3 mV and 1%. The estimate moved to -77.7 dBc/Hz and h3 fell from 4.9e10 to 3.3e10, so these devices carried
about a third of the flicker.

The ring bench at tt with the enlarged bias (and the 10 um injection variant below) missed the drift row by 22 mV: the
band found at 1.89 V, -40 C was 9 and at 1.71 V, 125 C was 4, against 11 and 9 before. The longer lvt diodes sit at a
different point relative to their zero-temperature-coefficient drive, and the ring now runs slower when hot. The two
changes were not separated in that run. Moving vfix back onto its ZTC point needs a new diode length found over
temperature, so the bias devices were returned to their first sizes for this pass and the 1.7 dB was given up.

Enlarging the replica amplifier 25 times (10 um / 2.5 um) put a pole on its mirror node and on rep near the loop's
crossover, and ntail oscillated with 86 mV peak to peak. At 9 times the area (6 um / 1.5 um) with the pair alone it
still oscillated with the 0.2 pF ntail capacitor, and was stable only with 0.8 pF. That variant left h3 unchanged
(3.32e10), so the amplifier is not the remaining source, and the amplifier and its capacitor were returned to their
first sizes. What is left is most likely the replica half stage (its tail of 9.6 um / 0.3 um sets every stage tail
through the loop with a gain of two) and the tune cell on biasn. Enlarging the replica tail needs the four stage tails
to follow it, which loads ntail with about 5 pF, and was not tried in this pass.

Injection symmetry. Shorting the stage-0 outputs for the pulse pulls the ring fast at almost every pulse phase. A
latch stage crosses when its input edge has undone the swing held on its outputs, and a short during the flat part of
the cycle leaves less swing to undo, so the next crossing comes early. Only a pulse that straddles a crossing delays it,
and the average of the phase response is an advance. At tt the injected ring ran 4.5 MHz above its free-running
frequency and only slower rings locked.

Attempt 1, a stronger short. The native 4 um / 0.5 um switch was replaced by a pMOS switch (4 um / 0.15 um, gate driven
low through an inverter in the ring cell). With its gate at vss it has about 0.9 V of overdrive at the crossing against
0.39 V for the native device, and its gate capacitance is smaller. At tt a ring 8 MHz slow locked and one 8 MHz fast
did not (761.6 MHz). A stronger short scales the average pull with the phase-dependent part, so the range stays on the
slow side.

Attempt 2, a narrower pulse. The pulse-width chain of the pulse cell was shortened from 0.38 um to 0.15 um channels,
which gave a 107 ps pulse at tt, with an 8 um pMOS switch. The ring 8 MHz fast ran at 762.9 MHz and the ring 8 MHz
slow no longer held. A short pulse still resets the swing at every flat-top phase, so it did not change the sign of the
average, and it weakened the phase-dependent part. The pulse cell was left as it was.

Attempt 3, a boost pair. A cross-coupled nMOS pair on the stage-0 outputs, its source switched to vss by the pulse,
drives the outputs apart while the short pulls them together. During the flat part it restores the swing the short
removes, and before a crossing it holds the old state against the input, so on its own it delays the ring at almost
every phase. Its width sets the average pull against the short. With the 4 um pMOS switch and a 0.84 um pair the tt
ring 8 MHz fast ended at 749.9 MHz and the ring 8 MHz slow at 750.5 MHz, both still drifting. With a 1.26 um pair both
held lock, with the switch at 4 um and at 6 um.

Attempt 4, balance and strength. With a 10 um pMOS switch and a 2.1 um boost pair the tt bench measured 23.6 MHz fast
and 7.1 MHz slow, so the pair now outweighed the short by about 8 MHz and the range, 30.7 MHz wide, was more than the 15
MHz each side allows. The short's pull saturates once the switch holds the outputs together (4 um and 10 um pull about
the same), while the pair's pull grows with its width. At ss_hot the same sizes pulled rings 8 MHz fast and 8 MHz slow
to within 2.7 MHz and 0.1 MHz of 750 MHz, with the phase still closing by 5 to 10 ps every 20 ns at 160 ns, a lock that
settles slowly rather than a beat. The bench lock runs were lengthened from 160 ns to 240 ns for this reason.

With the bias back at its first sizes, an 8 um switch and a 1.26 um pair, the tt bench measured 18.0 MHz fast and 12.0
MHz slow, and every other row held (drift headroom 103.8 mV, so the drift miss above came from the bias change). The
range is now on both sides, centred 3 MHz on the fast side and 30 MHz wide. A narrower range needs a weaker short and
pair together, at the same ratio of pull.

At ss_hot the same sizes measured 5.6 MHz fast and 4.9 MHz slow, so the average pulls balance there as well, but the
range is a third as wide as at tt. The pair and the short both weaken at slow, hot and 1.71 V, and the pulse cell's
pulse widens from 305 ps to 410 ps, which puts more of each pulse on the flat part of the cycle. A range of 7.5 to 15
MHz each side at every corner needs the injection strength to vary by less than two to one across corners, and this
pair and switch vary by about three to one. The junctions of the eight switches and pairs also slowed band 0 at ss_hot
from 906 MHz to 851 MHz. The locking range is still open at ss_hot, and at tt the fast side is 3 MHz over its limit.

The first ff_cold bench with the new ring stopped on a timestep error in a band sweep, at the step from band 31 to 32
where all six bits flip at once with 50 ps edges. The same deck ran with gear integration, and with trap once the band
edges were slowed to 200 ps, so the band sources in the bench now switch in 200 ps. The tt and ss_hot figures above
were taken with the 50 ps edges.

At ff_cold the bench measured 21.0 MHz fast and 7.9 MHz slow. The pair outweighs the short more at fast, cold corners
than at tt, the opposite of ss_hot, so the balance of the two pulls also moves with process and temperature.

Shared-bias flicker, third attempt. The first two were the larger bias devices and the larger replica amplifier
above. This time a kit resistor (xhigh_po 0.35 x 200 um, 1.475 MOhm) and a 1.1 pF lvt pMOS capacitor to
vdd were placed between each of the vfix and swing diodes and the lines they feed, with a switch that shorts each
resistor while the ring is held off. The corner is near 98 kHz, and DC levels moved by under 1 uV. The noise estimate
gave -79.8, -82.6 and -79.0 dBc/Hz at 1 MHz at tt, ss_hot and ff_cold, 3.2 to 4.1 dB lower, with the replica tail now
carrying about 65% of the noise current into p0 at tt. Scaling the ring term by the square root of h3 (not a model run)
puts the jitter near 6 ps at tt, 9.4 ps at ss_hot and 8.7 ps at ff_cold, so ss_hot would still miss 9 ps. The ring bench
at tt held every row that passed before, but the fast locking range moved from 18.0 to 21.0 MHz and the slow one from
12.0 to 9.4 MHz. When the ring starts, its load gates couple about 3 mV onto vfix, which the filter now lets settle
with 1.6 us instead of a few nanoseconds, so the free-running ring drifts about 2 MHz over several microseconds after
its enable, the kind of drift that the bank keepers below were added to remove from the loop bench. The filters also
add about 700 um2. They were not kept in this pass. Filtering ntail into the stage tails as well gave -83.1 dBc/Hz at
tt, but with the tails held above 100 kHz the ring's gain there rises from -402 to -895 MHz/V, which the loop and model
would have to follow. The jitter row stays open after these three attempts. With the bank keepers and without the filters, the model bench
at commit 173bfa6 gave 9.67 ps at tt, 5.35 ps at ss_hot and 13.9 ps at ff_cold.

23. Model and loop benches
==========================

With the filter capacitors returned to vdd, the behavioural loop deck ran vctrl to 1.76 V. It starts with uic, so the supply node rose from 0 V at the first step and its 1.8 V step coupled through C1 and C2 onto vctrl. The deck now sets the initial condition of vdd as well. The transistor loop deck computes its operating point with the .ic values and is not affected.

The loop run goes on past injection in steps while vctrl still moves, through 'stop when' breakpoints and resume in the control block. Each breakpoint prints "simulation interrupted", which the deck runner took as a failed run. The runner now accepts that line only right after a breakpoint message, and the bench checks that the run ended at a breakpoint or at a guard.

The first comparison of model and transistors read a 45% error at ff_cold (settling 2.26 against 1.42 µs, peak excursion 47 against 26 mV). The transistor run had started with 400 ps at its first comparison, not the 2 ns its timing runs aimed at, while the model started from 2 ns. The model now starts from the error the transistor run really had, and the same run then agreed within 8%.

With the pump's up and down inputs swapped, the block measurements refused the part (negative sink current, then a charge that fell with the fb delay), so the fault run crashed instead of failing its lock row. The measurements now report a reversed pump and give the model the magnitudes, and the loop bench runs the part on transistors, where vctrl left its guard band after 0.75 µs at tt and the run reported no lock (the fault applied to a copy, `signoff sim` of the loop bench).

Around a ring whose injection locked on one side only, the sequencer's trim failed and left the part in integer mode, and the stopped-reference case then read 2343 periods, because it timed the fall of an injection enable that was never high. A part in integer mode shows its detection by the pump hold, which the case now reads.

In the first whole sign-off run the ring bench took over 20 minutes at every corner, against 6 minutes on an idle machine, because the three corners of every bench ran at once on eight cores. It was stopped by its time limit and its rows were not measured. The limits of the ring, model and logic benches were raised to 45, 45 and 30 minutes and that of the loop bench to 90.

In the sign-off run of commit 232e588 the loop runs started 3.2 ns (tt) and 7.5 ns (ss_hot) off at their first comparison, not the 2 ns aimed at. The ring's enable time is found from two 150 ns timing runs, and the long run did not reproduce their first comparison. At ss_hot the integer loop was still 373 ps off when injection came on at 3 µs, and the loop then held the ring 21.9 MHz slow, beyond its 4.9 MHz locking range, so lock_corners read 457 ps, and the model comparison read 65.8%. A latch ring that starts from rest does not start at a repeatable phase, so the timing runs could not place it. The reference now moves instead of the ring. The reference source and the release of the reference divider and of the pump follow a shift voltage, the long run pauses at 95 ns, reads the last fb edge and the fb period, and sets the shift so that fb is 2 ns late at the first comparison before the reference domain leaves its reset. A 400 ns run at tt read 1.80 ns at its first comparison, with the refdiv delay taken as 0.30 ns against the 0.52 ns measured, which accounts for the difference. The bench now refuses a first comparison more than 0.5 ns from the step it placed.

The first runs with the placed reference (commit 5c65711, tt and ss_hot, each bench alone) started 2.01 and 1.93 ns late, as aimed. At ss_hot the integer loop overshot to -276 ps and then came back by only about 50 ps a microsecond, with vctrl still climbing 3.9 mV/µs at 3 µs. The free-running ring showed why. At ss_hot, band 1 and vctrl 0.9445 V it ran at 754.3 MHz 50 ns after its enable and at 765.9 MHz 2.3 µs later, still rising. The bottom plates of the bank units that are switched off float, and they settle through junction leakage over microseconds once the outputs start to swing. The loop tracked that ramp with a steady error, so the response never came within 10% of its first error and there was no model comparison, and the injected loop then held a ring that kept moving. A long pMOS keeper (0.42 / 8 um) from each off bit to vdd held the plates but its gate capacitance slowed the same ring to 589.6 MHz. A minimum pMOS keeper from each bit's bottom plate to its own top plate, gated by the bit, holds the off plates at the output's level. The same ring then ran at 764.3 MHz within 0.1 MHz from 50 ns to 1.1 µs, faster than before, because the off switches' junctions are now reverse biased by about 1.3 V. One keeper serves a bit whatever its weight. The lock bands moved down by one to three codes, and the pump table was generated again from ring runs at the three corners.

At tt the same run held fb 151 ps late once injection came on, with the integer loop settled to 9 ps before it. The loop record put the pulse centre 1327 ps after ref2, where the model had 1280 ps. The delay decks loaded ref2 and the pulse with 25 fF and ref with 15 fF. With the pfd and retime flop on ref2, the stopped ring on inj and the mux on ref, the same deck gives 1314 ps, and those blocks now load the delay and fb decks. The rest of the error was the ring's drift, which had detuned it by about 4 MHz by then, and the crossing that injection holds, which the model placed at the pulse centre. The ring bench now reads the crossing held at zero detuning (23 ps after the pulse centre at tt and 7 ps before it at ss_hot in a first run with the keepers), and the model's plant pulls the crossing to that point, so the sequencer's trim around the model allows for it.

With the keepers, the tt run (commit 845cbbb) and the model from the same presets followed each other's phase error within about 3% at every comparison (1960, 3495, 2951 and 2174 ps against 1949, 3435, 2910 and 2157 ps at 0.1, 0.3, 0.5 and 0.7 µs), yet the comparison read 37%, from peak excursions of vctrl of 49.4 and 31.0 mV. The transistor figure was the preset vctrl held before the first comparison, while the model records vctrl only at the later edge of each comparison, once the pump has delivered that comparison's charge. The transistor vctrl is now sampled at the same instants, and the same record then gives 34.1 against 31.1 mV and an 8.9% error.

Even with the delays and the held crossing in the model, the injected loop at tt and ff_cold (commit 845cbbb) put fb 125 and 105 ps later against the pulse centre than the model, so the trimmed code left that much for the integrator to work off through a detuned ring, and injection_detuning read 63% and 53%. The held crossing is read on stage 0, and the fb delay in a free-running ring, but fb comes from stage 1 through its slicer and the divider, and the injection bends the cycle after each pulse. At tt, band 8 and zero detuning, the delay from a stage-0 crossing to the next stage-1 crossing is 166.6 ps with a spread of 0.2 ps in the free-running ring and 174 to 176 ps with a spread of 29 to 32 ps in the injected one. Which of the 15 cycles between fb edges the divider counts from is set at start-up, so the crossing that makes fb can sit well off the evenly spaced crossings that the model assumes. On the chip the trim reads fb against ref2 through the retiming flop and takes this in, but the loop bench takes its code from the sequencer around the model. This is not mended yet. The code should come from the sequencer's RTL driving short transistor trim runs, or the model should carry the bent cycle of the injected ring. At ss_hot (commit 233a6ed) the integer loop, slower there, was still 102 ps off at 2.9 µs, and the injected loop held 167 ps at the end of the run, so lock_corners missed at ss_hot on this second attempt.

The first ss_hot run after the keepers stopped before its transient with a KeyError: the sequencer's neighbour count settled on band 1, and the block runs had measured curves only for the band nearest each target. Both neighbours of the lock band are now measured, and a band without a curve stops the bench with a plain message. The first model benches after the delay decks gained their real next stages stopped on an unknown subcircuit, because the model bench's cell list lacked the mux; it now lists it.

In the same run the ff_cold loop bench stopped after its transient, because the integer-mode response never settled within 10% of its first error, and it printed no figure at all. The comparison now gives way in that case: the bench prints the loop's figures, says why there is no comparison, and model_agreement reads as not measured. This change was not run again on transistors.

24. Bent cycle in the model, and the loop bench in two runs
===========================================================

The continuous-integration job of commit 56704a2 did not finish within its two hours. The model bench at tt passed its 45-minute limit while every bench ran at once, and the whole transistor loop took 37 to 55 minutes of transient a corner after 19 to 41 minutes of block runs and presets. The specification asks for two runs in place of one whole loop where it would take over 30 minutes a corner, and the loop bench now makes them (section 7 of the README). Block runs that the ring, model and loop benches of one corner share, and that the fault runs repeat in their copies of the repository, are now made once: each ngspice run is kept under a key made of its deck and the text of the cells it reaches (removed again, section 25).

The bend of the injected cycle is now measured. The held-crossing run of the ring bench records the divider clock (the slicer on stage 1), and each rising clock edge is placed against the crossing that the last pulse held, less the clock delay of the free-running ring. At tt, band 8 and zero detuning (run of the blocks at commit 581ad4f, outside sign-off on the kit's tt section, schematic) the clock edge comes 135 to 146 ps late at every one of the 15 half periods after the held crossing: injection pins the stage-0 crossing, and the other stages lag it by nearly the same amount all through the cycle. The model's plant now delays each divider edge, and the retiming flop's view of fb, by the bend read at its half period, and the sequencer's trim around the model moved from code 48 to code 37 at tt.

On transistors the new code holds. Ten reference cycles with every block on transistors, started in lock with fb 200 ps late, then injected, held fb -4.9 ps from ref2 at code 37 and 132.9 ps at code 48, the code the model had given without the bend (same runs). The 133 ps agrees with the 130 ps that the whole transistor loop held at tt with code 48 (section 23).

The first behavioural oscillator pulled its phase through the pulse as a continuous rate, sin(4 pi e) scaled so that the pull over a pulse would match the plant's. A pulse 300 ps wide that pulls up to 0.2 cycles is strong enough to stop such an oscillator within the pulse (the pull rate exceeds the ring's own 750 MHz), so its held crossing sat 82 ps late and the settling run at code 37 held 80 ps where the transistors held -5 ps. The oscillator now pulls as the plant does: while inj is high it tracks the crossing error that the pulse centre sees, holds it when inj falls, and pays the plant's pull, sign(e) min(reach |sin 4 pi e|, 1.5 |e|), into its phase over about 50 ps. Alone with ideal pulses it then holds its crossing within 3 ps of the measured point, and it held lock 10 MHz slow and 17 MHz fast and slipped 12 MHz slow and 18.5 MHz fast, against a locking range of 10.9 MHz slow and 19.9 MHz fast (runs of the oscillator alone at the tt parameters, outside sign-off); the fast side thus reads about 10% narrow. The settling run at tt with code 37 then held 16.0 ps, with a drift of 3.7 ps, and the slope of vctrl implied 8.7% of the locking range (same runs).

The first whole sign-off run with the two runs (commit 1554cf5, clean clone) failed on two bench faults, both mended: the ring bench named the band it read injection at lock_band, which hid the function of that name, so it stopped before its first figure at every corner; and at tt the settling run ended one 5 ps step past its 4 µs breakpoint, which ngspice prints to six digits as 4.00001 µs, and the bench's end check, which compared the record's end with the printed one to 1 ps, refused it. The run now prints its end as whole nanoseconds and the rest, and the check still holds the record's end to 1 ps of it. The same run's ss_hot and ff_cold loops held 28.2 and 32.1 ps with 21.6% and 13.7% of the locking range implied, and the ten transistor cycles held 17.1 and -5.7 ps with the trimmed codes 42 and 12; the loop bench at tt alone (commit d9cfdf9, `signoff sim`) then held 9.8 ps with 3.8%, and its transistor cycles 7.2 ps with code 38.

Three faults of the new parts were met while they were built, and are mended. The behavioural oscillator's phase sits on a 1 F integrator with no path to ground at DC; with a 1 TΩ leak the operating point put the detuning current across it and gave the phase node about 1e19 V, so the first settling deck read an fb period of 0.19 ns. The integrator's current is now zero until the transient starts. Its pull, held when inj falls, was at first also fed into the phase while inj was high and the error was being tracked, which pulled 0.21 cycles a pulse instead of 0.008 and locked the oscillator 21.5 MHz fast, beyond its 19.9 MHz range; the pull is now paid only after the pulse (runs of the oscillator alone, outside sign-off). And the first continuous-integration run with kept runs stopped in `make build`: the netlist check includes the kit through $PDK_ROOT, which the key did not expand, and a missing include stopped the key. Include paths are now expanded, and a deck whose includes cannot all be read runs unkept, so ngspice reports the missing file itself.

The continuous-integration run of commit 23a5f36 failed its filter-resistor fault: in the fault's copy the model bench at ff_cold read an empty half-kick record of the ring-noise runs. Those runs go three at a time in one folder, and a kept run took every file that changed in its folder while it ran, so it had kept another run's record half written, and copying it back later overwrote the good one. A kept run now holds only the files that its own wrdata and write commands name, and is not kept unless it wrote them all; entries of the older form are not read.

25. Benches without shared runs
===============================

The kept runs of section 24 broke a rule of the Notes on signoff, ngspice and the kits (section 1, item 6), that benches share no results and write no cache. Every ngspice run was stored in build/run_cache under a key made of its deck and the cells it reached, and the ring, model and loop benches of a corner, and the fault runs in copies of the repository, read each other's runs from that store. The store and its key are removed. The netlist reading that the settling run needs to take the product's top level is kept on its own, in nonivo/decks.py.

Every bench now makes each run it reads, in its own run folder. The ring bench runs the sequencer's band search itself to find the band and vctrl at which it reads the locking range, and the model and loop benches each make their own block measurements and injection figures. A deck that a bench ran twice in one run is now run once. The tuning window is measured once and also serves the injection figures, and the middle point of each band curve is the band search's run of that band at the window centre.

At tt, one bench at a time through `signoff sim` on the schematic, the ring bench took 12.4 minutes, the model bench 13.7 and the loop bench 16.6, of which 13.4 went to its block measurements and presets (97 s when the runs were kept). Every figure the three benches printed was the same as in the last whole run.

26. Drawn ring
==============

The ring is drawn by layout/ring.tcl from the kit's Magic device generators: four stage cells in one row in slot order 0, 1, 3, 2, each with its outp bank above the core and its outn bank below as a mirror image, the bias, replica and injection driver at the left end, and metal4 tracks over the cores for the ring nets. The generator refuses a MIM capacitor under 2 x 2 um unless its minimum is given as 1 um, which Magic's own rule (capm.1) allows, so the bank's 1 x 1 um units are drawn with `wmin 1 lmin 1`.

The first layout, with the two-finger stages and a bank whose units each had their own bottom plate joined by metal2 lanes, ran at 0.58 of its schematic in the ring-alone bench: 589 MHz at tt and 777 MHz at ff_cold at band 0, where the schematic without wire loads gave 1020 and 1358 MHz, and under 500 MHz at ss_hot (signoff run of signoff/ring.toml, extracted). Every ring net carried 55 fF of wiring, against the 12 fF that the schematic's floorplan estimate had put there. Two causes were about equal. Removing the ring nets' own wiring from the extracted netlist raised tt to 818 MHz, and removing only the capacitance of the unit bottom-plate nets to everything but the output raised it to 804 MHz. An off bit's bottom plate follows the output through its keeper, so the 1.0 to 3.6 fF per unit from its lanes to vss and the band lines sits in series with the unit and loads the output at every band. Doubling the stage devices in the same extracted netlist gave 923 MHz, and tripling them 1107 MHz.

Three changes followed. The stages now have four fingers a side (input pair, latch, tail and the three loads), with the injection switch, boost pair, boost source switch, hold pair and injection driver doubled with them, which raised the ring's share of the supply from 3.6 to 5.9 mW at tt. The bank was redrawn with neighbouring units of one bit on one bottom plate and each switch drain straight under its plate, which cut the band-0 load from 61.6 to 46.9 fF. The stage and top were redrawn with the banks above and below each core, which halved the slot pitch to 22 um, and the ring nets now carry 32 to 35 fF outside the bank, about 11 fF of it the devices' own diffusion. The ring alone then ran at 933, 729 and 1209 MHz at band 0 (tt, ss_hot, ff_cold). A wider swing diode (0.84 um, swing reference 160 mV lower) gave only 2.5% more (956 and 746 MHz at tt and ss_hot, ring alone) and was not kept.

Magic extracts every finger and every capacitor unit as its own instance, 1466 in the ring, and a band sweep of the ring bench had not finished after 25 minutes at tt. nonivo/parallel.py merges the parallel fingers and units into instances with m, with the junction areas of each net summed, which leaves 235 instances. The ring alone gave 933.065 MHz at tt with both netlists, and the merged one ran in 52 s against over 160 s. The models configuration simulates the merged netlist through its `extracted` key.

With the extracted ring in the loop, the settling run at tt (sign-off run of commit ba63e1a, stopped before its end) held 56 ps with a drift of 3.2 ps, but vctrl still moved 0.77 mV/µs at 4.5 µs, the run's end, and the detuning held and still implied read 26.6% of the locking range against 25%. The run was allowed to go on for up to three 0.5 µs steps, to 5.5 µs (sign-off run of commit 83fd474). It then held 45.7 ps, but vctrl moved faster at the end (1.19 mV/µs) and the share read 39.3%, so vctrl drifts rather than settles, and the limit of one step was restored. The drift's cause is not found yet. A slow change of the extracted ring's frequency after its enable, as the floating plates gave before the keepers (section 23), is the first suspect, because each off unit's plate now carries about 1 fF more to vss and its band line. The same run's model bench at tt put the jitter estimate at 3.62 ps (ring term 3.47 ps) and the supply step at 109 ps. The doubled stages carry twice the current into the same swing, and the slow side of the locking range widened from 10.9 to 12.4 MHz, so the jitter and supply-step rows are no longer listed as open.

27. End band at the slow corner, and shorter fault runs
=======================================================

The continuous-integration run of commit 8903d1e failed at ss_hot: the sequencer, run in Icarus around the model fitted there, set cal_failed and never locked, so the model bench had no lock time and the loop bench no presets. The extracted ring's band 0 gives 796.5 MHz at the window bottom but 725.7 MHz at the window centre (0.942 V), where the sequencer presets vctrl for its band search; 64 ref2 cycles then count 61 or 62 fb cycles, and the neighbour step refused any count under 63. Yet 750 MHz lies inside the window on band 0, at 0.869 V. The neighbour step now takes an end band short of the target (band 0 below it, band 63 above it) straight to lock when its count lies within 4 of the target; from its centre to either end the window moves the ring about 6 counts at the slow corner's gain, and the lock deadline still fails a band that the loop cannot pull in. Two sequencer scenarios hold it (end_band_fast and end_band_slow, 4.5% off the target at the centre), and both failed on the former logic. The model bench at ff_cold then failed the same way at ratio 11: band 63 gives 624 MHz at the window centre and reaches 550 MHz only at 1.25 V, near the window top (1.34 V), 9 counts past the target at the preset. The limit was raised to 10 counts, since the window moves the ring 6 counts (band 0 at 750 MHz, ss_hot) to 11 counts (band 63 at 550 MHz, ff_cold) from its centre to its end. Around the model fitted at ff_cold (commit 39216a9, the sequencer in Icarus outside the bench on the parameters that the model bench fitted) the sequencer then locked at ratio 11 on band 63 with vctrl at 1.25 V, outside the middle half of the window, which the range_low shortfall explains. The model bench at ff_cold then passed every row (commit 39216a9, `signoff sim`): margins of 64.1 to 64.5 deg, bandwidths of 1.77 to 2.40 MHz, a jitter estimate of 6.00 ps, lock in 20.8 to 26.0 us and a supply step of 110 ps. A ring parked at the preset after a loss of reference on such a band runs 13% fast, and the sequencer's count of two reference edges in each fb period cannot qualify the returning reference; that case is listed open. With the first change (commit 1d74bd5, `signoff sim` at ss_hot) the model bench locked at every ratio in 21.5 to 23.3 us, with margins of 64.8 to 65.8 deg and a jitter estimate of 2.01 ps, and the loop bench held 23.0 ps with a drift of 0.64 ps, vctrl 16.5% off centre and a detuning share of 6.7% on band 0.

That run's fault stage took 37 minutes, most of it the pump_swap fault, which runs the whole loop bench at tt on a reversed pump to show the loop run away. For a while the block measurements refused a reversed pump as soon as its currents were read, so the loop bench stopped within 1.7 minutes (`signoff sim` on a copy with the patch applied). The sign-off run of commit 7ed9cd1 then failed that fault, because a row that reads no value does not count as a row that went from pass to fail, so the refusal was taken out and the loop bench again runs the reversed pump until the loop slips. The ring bench ran the sequencer's band search for all three ratios and the neighbours of the lock band only to find the band and vctrl at which it reads the locking range; it now searches for the lock ratio alone and measures that band's curve, which gives the same band and vctrl from fewer runs.

28. Chip reset with the ring passed
===================================

The sequencer's asynchronous reset raises mux_rst and drops mux_sel together at any phase of a ring that the mux is passing, and it cannot select the reference and wait for ack first. rst cleared en_pll through the ring slave at once, so a reset during a high half of clk_pll cut that pulse short. A copy of the mux deck with sel low and rst high together at 16 phases of one ring period gave high pulses of 211, 170 and 141 ps (tt, ss_hot, ff_cold, schematic, outside sign-off).

Every reset path in the mux now takes rst_late, made by a slow inverter and a restoring inverter. The slow inverter's nMOS is 0.42 um / 3 um and drives a 3 um / 2 um gate capacitor, while its pMOS is short, so only the assertion is delayed. rst_late follows rst by 2.92, 4.49 and 1.87 ns and releases 0.36, 0.45 and 0.28 ns after it (tt, ss_hot, ff_cold; the cell alone with the sign-off header of each corner). Meanwhile the low sel reaches the ring master through its request gate, and a running ring is turned off at a clk_pll fall as in any other switch. The delayed clear therefore acts only on a ring that has stopped. A ring that stops high keeps its last pulse until rst_late, at least the delay less half a ring period. A 2 um nMOS gave 1.24 ns at ff_cold and would leave about 0.6 ns, so the length is 3 um.

The ring master also takes rst_late. Forced by rst itself, it cleared en_pll through the slave, which is open while clk_pll is low, and a reset just before a clk_pll rise left en_pll half cleared as the slave closed. A sweep of the reset in 2 ps steps at tt gave high pulses of 474.6, 565.9, 594.3 and 609.0 ps on four successive steps (a copy of the mux deck outside sign-off). With the master on rst_late, sweeps in 2 ps and 15 ps steps over the same edge gave no pulse shorter than the ring's own.

The mux bench resets a passed ring at 16 phases, 1/16 of a ring period apart, and twice more with the ring stopping high or low just after the reset. Each case must end on the reference with ack clear. All 66 cases passed, with shortest pulses of 651.2, 649.9 and 643.2 ps (`signoff sim` at tt, ss_hot and ff_cold, working tree of commit 72de81b, schematic). The pulse that the delayed reset ends in reset_stops_high lasted 2.75, 4.44 and 1.64 ns.

rst_late still sets en_ref asynchronously, as rst did before. In a sweep of the reset in 2.5 ps steps at tt, one step started the first reference pulse 1.0 ns late and it lasted 3.99 ns, and from the next step on the reference returned one period later. The window is under 2.5 ps in a 10 ns period. The bench places its resets so that rst_late lands in the low half of the reference at every corner.

29. Output duty with mismatch, and the sequencer's power
========================================================

The output bench runs the extracted ring free at band 10 through the stage-3 slicer, the mux and outbuf into 1 pF, with the kit's mismatch enabled. Its first runs put the ring's own duty at 47.8 to 53.4% over the five samples, because the kit scales a transistor's mismatch by 1/sqrt(l w mult) and ignores ngspice's m, so every merged group of fingers and every m device in the cells had the mismatch of one finger. A check with 40 nfet_01v8 of 1 x 0.15 um at 0.9 V gave a current spread of 16.1% with m=4 against 9.2% with m=4 mult=4. Every MOSFET with m now carries mult as well, in the cells and in the merged extracted netlist (LVS still matches, because the kit's Netgen set-up drops mult). The ring's duty then spread 49.2 to 51.4%, but the output still read 47.9 to 57.2% (commit 9a33095, `signoff sim` at tt, five samples). The slicer adds up to 7 points. Its comparator node is pulled up and down through minimum-length mirrors, whose mismatch unbalances the node's 170 to 290 ps edges. Mirrors twice as long and twice as wide at the same current made the slicer too slow to swing that node fully (34.8% duty without mismatch, a copy outside the repository), so the fix needs another slicer design, and duty_mismatch is open.

The sequencer through the OpenROAD flow routes cleanly with 1.14 ns of setup and 0.12 ns of hold slack at the slow and fast corners, but takes 3.41 mW at typical against 1 mW (flow bench, working tree of commit df54024). With every data input held still the clocks alone take 1.86 mW, 0.92 mW in the clock pins of 243 flops and 0.94 mW in the clock tree. Yosys's clockgate pass (21 gates) read 2.67 mW after clock tree synthesis in a trial outside sign-off, with -0.03 ns of hold slack before repair, and was not kept. logic_power and the total-power goal are open.

30. Locking range from a detuning ramp, and the time of a whole run
===================================================================

The sign-off run of commit 7ed9cd1 took 81 minutes in continuous integration against the 30 aimed at. The ring, model and loop benches each measured the injection locking range at their corner by bisection, 18 injected runs of 240 ns a corner and bench, and at tt, with the three benches at once on eight cores (`signoff sim`, commit 4c21094), the bisection alone took 5.7 of the model bench's 10.8 minutes. The ring bench also ran the sequencer's band search only to find the band at which it read the locking range, which the model bench reads again at the same band.

The locking range and the held phase now come from one run a side. vctrl is held at the band's 750 MHz point for 140 ns, where the held crossing and the divider clock offsets are read, and then ramped over 600 ns so that the free-running ring moves 24 MHz off the target, 0.4 MHz a reference period, against a locking time of about 80 ns. Each pulse's crossing offset gives the held error, and the recorded vctrl through the gain fit gives the detuning. A ring that passes its edge on a ramp lingers there for several pulses before it visibly slips, so the detuning of the last held pulse read 1.6 to 2 MHz high (15.90 and 13.95 MHz at tt). Each pulse pulls the crossing back by the detuning's advance less the walk that remains, so the detuning less the walk is what the pull holds still, and its peak is the locking range. At tt, band 10, the ramp gave 14.21 and 12.51 MHz (fast, slow) in 112 s of wall time, and bisection 13.875 and 12.375 MHz, with final brackets of 13.875 to 14.25 and 12.375 to 12.75 MHz, in 235 s (`make lock-range-check`, once, extracted ring, the machine loaded by other runs). To save time in continuous integration the ramp was then tried at 400 ns, 0.6 MHz a reference period, and the held crossing is now the mean of its rising and falling values, which an odd count of pulses in the read span had biased. With the hold also cut to 120 ns it gave 14.41 and 12.50 MHz in 90 s (the same check, run once more at commit 8c41ef8), 0.16 MHz above the bisection's final bracket on the fast side and inside it on the slow side, so the faster ramp reads the fast side about 0.2 MHz high. Neither shortening was kept. The hold cut to 120 ns (read from 40 ns) stopped the loop bench at ss_hot, where the ring's crossings still spread 13.8 ps over the read span against the 10 ps allowed, and at 0.6 MHz a period the 1 MHz bins of the held-phase curve held one or two pulses each, so that at ff_cold the held error did not rise with the detuning and the bench stopped (`signoff sim`, commit 7d6e997). The ramp is back at 140 ns and 0.4 MHz a period. At tt the ring held 0.128 cycles on the fast side and 0.126 on the slow side at the slip, close to the 0.125 of the sine, and at ss_hot the slow side reached 0.18 cycles (model benches of the sign-off run of commit 6778294). Near zero the curve is about twice as steep as the sine of the same range at tt and ff_cold (doc/plots/held_phase.png). The 0.2 of a cycle that a supply ramp held on transistors at tt is therefore not the curve's own reach (section 33).

The injection rows (locking range on each side and supply pushing) are printed by the model bench, which measures them at the sequencer's band for the model, and the ring bench keeps the band table, the gain fits, the overdrive, the loop-gain spread and the drift row. At tt with the three benches at once (`signoff sim`, commit 6778294) the ring bench took 3.0 minutes instead of 7.8, the model bench 7.5 instead of 10.8 and the loop bench 9.4 instead of 13.2. Every bench now prints its wall time and its ngspice run count, and `make lock` runs its three benches at once.

31. Held detuning
=================

The loop bench took the detuning that the slope of vctrl implies as 2 pi f e fL, while the plant and the settling run's oscillator pull by fL sin(4 pi e), whose small-signal term is twice that. The share of the locking range is now read through the held-phase curve, as the plant reads it, and its test takes its known answer from a plant run. At tt the share read 48.0% where the former relation gave 26.6% (loop bench, `signoff sim`, commit 6778294), so injection_detuning is further from its limit than it seemed.

The plant, the settling run's oscillator and the supply-step row now pull by the measured curve. With the restoring pull twice what the former supply-step equations used (sin(2 pi e) with the locking range), the model's supply step at tt fell from 109 to 53.1 ps (model bench, same run).

With injection on the loop is first order. Its time constant, from the curve's small-signal slope with the filter zero's R C1 added, is 35.5 us at tt, and the sequencer in Icarus around the model ran on for five of them after lock with the in-service retrim acting. The retrim moved the delay code 3 steps, from 34 to 31, and the held detuning settled at -5.3 MHz (model bench, same run), where the transistors' held error at code 34 implies 0.13 MHz. The retrim gates injection and reads the free ring's drift, which is the loop's held detuning, and that detuning follows a code step only over the time constant. The retrim interval of 20.48 us is shorter than that, so each retrim reads the detuning that its own last step has not yet removed, and steps again. trim_in_service stays open with this case.

That time constant came from a slope read over 1e-6 cycles either side of zero, where a first curve point of 0.1 ps and 0.65 MHz, inside the crossing's own scatter, made it 565 us at tt in one run (model bench, working tree after commit 8c41ef8). The small-signal slope is now a line through the origin fitted to each side's points up to 60% of its range, and the curve's first 1 MHz bin is left out, so the curve runs straight from the origin to its second bin. The time constant then read 28.2, 28.1 and 21.7 us, and the retrim moved the code 1, 1 and 5 steps down and left the held detuning at -2.0, -1.7 and -5.3 MHz (tt, ss_hot, ff_cold; model bench, sign-off run of commit 20c2f83).

32. The band the sequencer settles on
=====================================

At one supply and temperature inside the specification's ranges the sequencer around the model locked on band 20, while the loop bench's block runs had measured bands 17 to 19, and the bench stopped after 42 minutes with every lock row unmeasured. A band without a curve is now measured when the sequencer settles on it (seven points over the window), and the loop runs on it. The injection figures stay those of the band nearest the window centre, which is the lock band or its neighbour.

33. Supply step on transistors
==============================

Ten reference cycles with every block on transistors, held through a 90 mV supply ramp over 1 us that starts 200 ns after injection is on (`make supply-ramp`, once a corner, extracted ring, commit 6778294 with the target's own code), moved the output against the 750 MHz grid by -258 and +313 ps at tt (rising and falling supply), -399 and +506 ps at ss_hot and -176 and +207 ps at ff_cold, and the PFD error by -206 and +272, -337 and +447, and -147 and +169 ps. None slipped within the run, and the output stayed where the ramp left it. The model bench gave 31 to 91 ps for the same ramp.

The ring follows the pulses, and the pulses follow the supply. At tt and code 64 the reference buffer and pulse cell put the pulse centre 2273.9, 2018.3 and 1826.2 ps after the reference edge at 1.71, 1.80 and 1.89 V, a slope of -2.49 ns/V, while ref2 moves by only -0.18 ns/V (nonivo/supply.py, model bench at tt). The model now shifts the held crossing by the pulse delay's slope and the PFD's reference by ref2's, and its supply step at tt rose from 53.1 to 256.7 ps (246 ps rising, 257 ps falling), against 258 and 313 ps on transistors (model bench, `signoff sim` on the working tree after commit 8c41ef8). The delay curve is not straight (256 ps for -90 mV, 192 ps for +90 mV), and the divider and output delays also move with the supply, which the model does not carry, so it still reads 12 to 56 ps short at tt. supply_step is open.

Left to run on for 60 us, the model slips about 16 us after the ramp in either direction: the loop pulls fb back onto ref2, which did not move, against pulses that moved 224 ps, so the held error heads for -0.156 cycles, past the slip points of 0.132 and -0.142 cycles at tt. The five microseconds over which the row is read do not show it. A pulse delay that follows the supply is therefore a fault of the design and not only of the figure. The pulse path needs a delay that does not follow the supply, or the ref2 path one that follows it alike.

34. Held detuning after trim
============================

The closed injected loop settles with the ring detuned by the held-phase curve at the error between the injected phase and the loop's own zero (injection_equilibrium, at most 1.5 MHz). The ten transistor cycles of the loop bench show that error at the code that the sequencer's trim found around the model. Three attempts were made.

1. The trim around the plant with the measured held-phase curve (sign-off run of commit 6778294) chose codes 34, 70 and 11 (tt, ss_hot, ff_cold). The transistors held fb -0.8, 34.7 and 1.0 ps late, and the row read 0.13, 5.81 and 0.55 MHz. The curve is about twice as steep near zero as the sine, so 1.5 MHz allows only about 6 ps, while the delay step is 13.3, 20.8 and 7.8 ps.
2. The pulse delay bows by 16.1, 27.2 and 8.7 ps at code 64 against the straight line through codes 0 and 127, which the plant had used. Measured at five codes and interpolated, it moved the codes to 33, 68 and 10, and the transistors held -22.6, -13.3 and -16.1 ps (`make lock` at tt on commit c292523, `signoff sim` at ss_hot and ff_cold on commit 7d6e997). At tt the row read 3.60 MHz. The plant's trim thus lands one or two steps from the transistors' best code, on either side, and a better delay model alone does not close that.
3. On the part the trim reads the retime flop on the transistors and ends within half a step of its turn. The loop bench now moves the model's code once by the error that its first ten cycles held, over the local delay step, and runs the ten cycles again at that code. The codes became 35, 69 and 12, the transistors held 2.9, 6.3 and -2.2 ps, and the row read 0.58, 1.13 and 1.42 MHz (`signoff sim`, commit 7d6e997 at tt and commit 0c414d5 at ss_hot and ff_cold). The row is met, with ff_cold close to its limit, and the delay step at ss_hot (20.8 ps) leaves no margin for a code one step off.

35. A pulse delay that does not follow the supply
=================================================

The pulse cell's ramp was a pMOS current source charging the capacitor bank, sensed by an inverter. A higher supply drove the source harder and lowered nothing else, so the delay fell 2.49 ns/V at tt and code 64 (section 33). The ramp is now a NAND whose pull-down runs through a res_high_po resistor (0.69 um by 6 um, about 3.4 kOhm) and two 6 um / 0.15 um nMOS in series, so the bank falls from vdd with the time constant R C. A common-gate nMOS (16 um / 0.5 um) senses it against a trip node made by a res_xhigh_po resistor (0.35 um by 17 um, about 100 kOhm) into two stacked 8 um / 1 um diode nMOS and a 5 x 5 um MIM capacitor, which moves only 0.07 V per V of supply, and pulls down a node precharged while ref is low and kept by a 0.42 um / 16 um pMOS. The time to trip, R C ln(vdd / Vtrip), grows with the supply and cancels the faster gates around it.

Tried first in decks of the pulse path outside the repository (extracted ring, commit 20c2f83), the slope at code 64 fell from -2.49, -3.34 and -1.59 ns/V to -0.26, -0.35 and -0.19 ns/V (tt, ss_hot, ff_cold), with a mean step of 12.2, 19.4 and 7.5 ps, a range of 1544, 2468 and 950 ps and the pulse width unchanged, for 3.6 uA of standing current. The development bench of the cell at tt (benches/blocks/pulse.sp, schematic) reads a step of 11.7 to 13.2 ps, a range of 1535 ps, a width of 301 ps at every code and no pulse with en or win low.

The pulse-noise estimate read the former cell's inner nodes. It now times the resistor discharge in a transient, holds the ramp at its level at the trip for the current noise, and holds it where the detector turns in dc for the detector's noise, which carries the trip reference's own noise. A resistor forgets early noise with the time constant R C, so the ramp counts for tau / 2 (1 - exp(-2 T / tau)) of its duration T, which a unit test checks against the variance summed step by step. At code 64 the pulse's edge noise is 1.01, 1.09 and 0.94 ps rms (tt, ss_hot, ff_cold, against 1.10, 1.61 and 0.75 ps for the former cell), and the jitter estimate's pulse term 0.68, 1.00 and 0.48 ps (model benches, `signoff sim` on the working tree after commit 72e05dc, extracted ring).

With the new cell the model's supply step reads 76.4, 121.2 and 53.9 ps against at most 150 (the same model benches), and the row is met. Ten transistor cycles held through the same 90 mV ramps (`make supply-ramp`, same working tree, at the sequencer's code around the model) moved the output -152 and +162 ps at tt, -179 and +222 ps at ss_hot and -138 and +139 ps at ff_cold, and the PFD error -89 and +114, -105 and +154, and -91 and +98 ps, with no slip, where the former cell gave -258 and +313, -399 and +506, and -176 and +207 ps. The transistors still move the output about twice as far as the model says. The output moves 41 to 74 ps more than the PFD error, which is the supply slope of the ring's slicer, the mux and the output buffer into 1 pF; the model carries the slopes of the pulse path and of ref2 only, and neither those output delays nor the feedback divider's. Until the model carries them the transistor figure stays listed open (supply_step_transistor).

36. Injection in the settling run
=================================

The settling run turned injection on at 3 us with the pump running, while the sequencer around the model keeps the integer loop in LOCK for 4.08 us at tt and 1 us more before its trim, and holds the pump while it trims. At 3 us the integer loop still held 38 ps (model) to 80 ps (settling run) of its 2 ns step, and injection froze that into vctrl's slope, which the detuning share reads. Attempts on injection_detuning (at most 25%), all with the pulse cell of section 35 and `signoff sim` on the working tree after commit 72e05dc, extracted ring:

1. Injection placed as the sequencer places it: after its own time in LOCK and its 1 us of integer lock (5.18 us at tt), the pump held 0.3 us in place of the trim's hold, then 1 us with the pump on. At tt the integer loop had settled to 17 to 19 ps before injection, but the share read 122.5%: the injected phase sat 50 ps before ref2, where the ten transistor cycles at the same code 67 held fb 1.6 ps early.
2. The settling run put a 10 fF capacitor in place of the ring on the pulse cell's output. The ring's input there is the gate of its pulse inverter (two 4 um pMOS, two 2 um nMOS) with its wiring, heavier than that. In the pulse-path deck at code 67 the pulse centre sits 1831 ps after ref2 with the ring in place and 1773 ps into 10 fF, and the pulse falls 43 ps later into the ring. The plant and the trim take the pulse from the deck with the ring, so the settling run's pulses came about 60 ps early against the model that chose their code. With the former cell the same load put them the other way, 60 ps late at tt against -22.6 ps on transistors (sign-off run of commit 20c2f83), which was most of that run's 85% share. The idle ring itself as the load put the pulse within 7 ps of the deck, but made a 600 ns slice of the run 2.7 times slower (62 s against 23 s). The bench therefore measures the fall's difference at the corner in two short runs of the pulse path (43.2, 66.1 and 29.1 ps at tt, ss_hot and ff_cold) and the oscillator places its pull that much later. The share then read 69.2, 6.1 and 4.8% (tt, ss_hot, ff_cold), and every other row of the loop bench was met.
3. At tt the settling run's integer loop settles with fb 18 to 20 ps late, while the pump offset that the model takes, measured with both pfd inputs from the same edge driver, is -0.4 ps, and the injected phase held fb 6 ps early, so the pump kept pulling. The behavioural fb edge rises in 54 ps from 10 to 90%, the divider's in 85 ps. With the behavioural edge slowed to match, the share read 69.4% at tt, unchanged, and the edge was left as it was.
4. On the part the trim ends at the code that the ten transistor cycles move the model's code to (section 34), so the settling run now runs at that code too, after the first ten cycles. The share read 39.8, 41.1 and 48.3% (tt, ss_hot, ff_cold), against 69.2, 6.1 and 4.8% at the model's code: one delay step (12, 19 and 8 ps) moved the share by 30 to 44 points at every corner, and toward the limit only at tt. Near zero the held-phase curve is about twice as steep as the sine, so 25% of the locking range is about 10 ps of held error, and the settling run's own zero, set by a behavioural fb edge against a transistor ref2, sits 13 to 39 ps from the pump offset that the model takes. The settling run cannot resolve the row to that error. The ten transistor cycles, every block on transistors, leave the closed loop 0.23, 0.32 and 0.56 MHz from the target at the same code (injection_equilibrium), 1.6 to 5% of the locking range. The settling run stays at the moved code, which holds the worst corner lowest, and injection_detuning is listed open with 39.8 to 48.3%.

37. Spur bench
==============

The spur bench trims the delay on transistors as the sequencer does (pump held, injection on at code 64, steps of 8 codes toward the loop's phase, three halvings), reads the injected ring's alternating-crossing term over the end of the trim's hold, and then runs the closed loop at the trimmed code. The sidebands come from the output's rising edge times against an ideal 750 MHz grid, and the 50 MHz figure is the worse of the closed loop's own sideband and the in-phase sum of the pump's term (vctrl ripple through the measured gain) and the ring term. Three faults were found and mended before the bench went into the configuration.

1. A time window over the record could gain or lose an edge at either end, so with mismatch a record did not span a whole number of 50 MHz periods and the sample stopped. A record is now a set count of edges from its start (90 edges, twelve injections, in the closed loop and 45 over the hold).
2. The first trim reading came two comparisons after injection went on. From a free ring the first pulses took three comparisons to capture the phase at ss_hot, so the detuned probe that gives the held phase's sensitivity still moved 27.6 ps between its two comparisons and the bench stopped, and at ff_cold the sensitivity came out ten times too large. The first reading now waits four comparisons.
3. The closed run started at the trimmed code and the steady-state vctrl, and at ff_cold its first pulses captured the ring one crossing over, so fb sat 650 ps late with injection holding the ring and the pump pulling against it (spur_50m -25.2 dBc, 2.4 mV of 50 MHz ripple). The trim run started 1.2 mV away had landed on the right crossing: near the middle between two crossings the first kicks of a strong pulse (15 MHz of locking range) decide the crossing by small differences. The closed run now repeats the trim's code steps from the trim's own vctrl, so the ring follows the same crossing, and then draws both filter nodes to the steady-state vctrl for 20 ns with the pump held before the pump is released. Its comparisons then follow the trim run's to within 3 ps at tt and ss_hot and within 78 ps during the capture at ff_cold, on the same crossing, and settle within 9 ps of the pump offset at every corner (`signoff sim` at each corner, working tree after commit 2f1b005, extracted ring).

The transistor feedback divider replaced an event-driven divide-by-15 in the same change, and the bench now reads the whole top level but the mux and output buffer.

38. Narrow injection window
===========================

After the trim the sequencer raises inj_narrow, and the pulse cell may then start a pulse only inside a window made from ring phases, so that a stray reference edge puts no pulse into the ring. The wide divider window stays alone during the trim, while the ring is not yet held to the pulse. The cell latches the window at the rise of its internal edge, which starts the pulse, so a window edge after that can neither start a pulse nor cut one. The window is open while the stage-1 slicer (fbclk) and the stage-2 slicer (clk2) agree, 135 degrees of every half ring cycle, because successive pulses meet stage-0 crossings of opposite polarity. With narrow low the cell is as before: the pulse delay moves by +0.5, +0.7 to +1.1 and -3.6 ps and the width by -2.7, -4.1 and -1.4 ps (tt, ss_hot, ff_cold, benches/blocks/pulse.sp).

Attempt 1 misses its row. The window bench (benches/window.py) holds the extracted ring at 750 MHz with the pulse cell and raises narrow after six pulses of the wide window. Every true edge still gave its pulse at every corner (window_missed_pulses 0), but the extra edge 1 ns early fired at every corner, and a runt of 0.6 vdd for 3 ns fired through the reference buffer at tt and ff_cold (stray pulses 2, 1 and 2 at tt, ss_hot and ff_cold; `signoff sim` on the working tree after commit 0f709e2, extracted ring). The latched instant comes a fixed time before the crossing that the pulse meets, and the slicers add their own delay, 565 ps at ff_cold, 645 ps at tt and 777 ps at ss_hot in all. Against the ring's phases that instant therefore moves by about 100 degrees over the corners and from 550 to 750 MHz (runs of the kit's process corners with typical passives at each ratio). A 90-degree window of the stage-0 and stage-2 slicers cannot hold that spread, and the 135-degree window that holds every true pulse leaves a closed gap of 37 degrees, about 137 ps at 750 MHz. An extra edge 1 ns early lands 270 degrees, or 90 degrees modulo the half cycle, from the true pulse, outside that gap. A faster latch that closed the gap at ss_hot blocked true pulses at 750 MHz and was dropped. Rejecting the extra edge needs a window chosen by ratio, which the sequencer knows, or phases with much less fixed delay than the slicers.

39. Sequencer power
===================

The routed sequencer reads 3.23 mW at typical in the flow bench against the 1 mW of logic_power (flow/run.py on the working tree after commit 2f1b005 with the inj_narrow output, before the gating below). OpenSTA takes its default input activity of 0.1 on every data input, and with every data input held still the clocks alone take 1.85 mW, 0.92 mW in the clock pins of the flops and 0.93 mW in the clock tree. Two attempts were made, both outside the repository.

1. Yosys's clockgate pass put 21 gates into the netlist, and the routed design read 2.67 mW after clock tree synthesis (commit 7ed9cd1's RTL).
2. Explicit gates of the kit's sky130_fd_sc_hd__dlclkp_1 on four groups: the sequence block, enabled in every state but bypass, failed and run, and in run one reference cycle in eight (its timer then steps by eight); the 16-sample majority, enabled only during a trial; the count window, enabled while it counts; and the register writes, enabled on a write, a change or a loss of reference. 171 of 247 flops sit behind the gates; 44 stay on clk_ref (synchronisers, read-back, reset and reference count) and 32 on fb and fbq. Timing held (setup 1.15 ns, hold 0.10 ns, no routing violation) and the logic bench passed (lock at ratio 15 in 24.0 µs), but the flow figure rose to 3.39 mW. OpenSTA derives each gate's enable from signal probabilities, puts the sequence gate on 0.84 of the time and the window gate on all of it, and so credits little of the gating, while the four gates and their enable logic add about 0.2 mW. With the enables set as they stand in lock (sequence one cycle in eight, the other three off) and data held still, the clocks take 0.86 mW, 0.33 mW in the flop pins and 0.53 mW in the tree. The data activity of the default estimate, 1.2 to 1.4 mW of the figure, is then above the limit by itself.

The row therefore needs both fewer clocked flops in lock, as a slow clock from the reference would give, and a power figure read with the sequencer's own activity in lock rather than the default estimate.

40. Slicer duty under mismatch
==============================

In the output bench two of five mismatch samples at tt missed the duty row (52.2, 52.4, 54.8, 48.1 and 58.7%, sign-off run of commit 7ed9cd1), while the stage-3 difference stayed within 49.2 to 51.4%. In the slicer, x is pulled up by a pMOS copy of the da current and pulled down through a second, nMOS mirror of db (nb), and the nb mirror was made of minimum-length devices (0.5 and 1 µm wide, 0.15 µm long). A current mismatch moves an edge by its share of the time x takes to slew, so a few percent in the small mirror moved one edge by tens of picoseconds, and one point of duty is 13.3 ps at 750 MHz.

1. Mirrors twice as long and wide at the same current made the slicer too slow to swing x fully (duty 34.8% without mismatch).
2. Twin comparator nodes with cross-coupled inverters between their outputs, so that both edges pass the same number of mirrors, were slower (417 to 488 ps against 291 ps) and spread the duty 2.0 to 2.7 points over mismatch draws in a bench of the slicer alone, against 4.9 points for the original.
3. The original structure at four times the pair's current in both comparator paths, with the nb mirror 0.4 µm long: xm6 4 µm (a 4x copy of db, loading db as xm8 loads da), xm7 1.5 / 0.4 µm, xm8 4 µm, and xm9 1.95 / 0.4 µm, 1.3 times xm7, which centres the duty over the corners. The spread in the slicer-alone bench fell to about 1.2 points over 24 draws. The output bench's five samples at tt read 50.1, 48.8, 52.5, 51.1 and 52.3% and the row is met, with 0.5 points of margin at sample 3 (`signoff sim signoff/nonivo.toml output --corner tt` on the working tree after commit fd8a9f3, extracted ring). Without mismatch the output reads 49.6, 50.1 and 50.5% at tt, ss_hot and ff_cold. The slicer's delay at tt went from 299 and 288 ps to 304 and 288 ps (rise and fall), the mux bench at tt still reads 652.6 ps, and each slicer draws about 159 µA in place of 112 µA in the slicer-alone bench (schematic). The loop bench's supply power at tt rose from 10.74 to 11.08 mW (sign-off runs of commits fd8a9f3 and e68fd50), which put the total-power goal at 14.31 mW against 14.

The pulse cell's new nets of section 38 (allow, edge_b, fired and the buffered phases) carry no wire load, where ramp and edge do. They are local to the cell, about 1 fF each, and were left out because every figure of that section and of the sign-off run of commit e68fd50 comes from the cell without them.

41. Windows from the feedback divider
=====================================

The ring-phase window of section 38 stopped nothing. With narrow high the gate node fell no lower than 1.08 V at tt, the extra edge 1 ns early started the ramp, and its 150 ps low gap did not precharge the bank again, so the pulse landed about 1 ns early in place of the true one. The feedback divider now decodes the windows from its own count, and the pulse cell's gate latch samples the selected one at the reference edge, so an edge outside it starts no ramp and the bank stays precharged for the true edge.

The divider registers states N-2 and (N-3)/2 on clk, shifts them on both clock edges, and muxes the falling-edge copies into the first half of each ring cycle and the rising-edge ones into the second, because every second reference edge falls half a ring cycle into a divider state. Three faults were met on the way (development bench benches/blocks/fbdiv.sp, schematic).

1. The decode flops first ran from a two-inverter copy of clk, which rose about 250 ps after clk and after q0 had moved, so state N-2 was never captured. The two flops that read the state are now clocked by clk itself, and every later flop takes its input from a flop on the other clock edge.
2. With the muxes switched from a buffered clock pair the windows came 90 to 110 ps late at 750 MHz. The pass gates now take clk and one inverse of it.
3. The skew between clk and its inverse held the window around the second expected edge open for 1.02 to 1.05 ring cycles. Its opening is now slowed, and both windows stay at or below 0.987 cycles, at a cost of about 10 ps of centring.

The window bench places the reference so that fb lands on ref2, as the loop would, and trims the code in one reading after five pulses. At ratio 11, centred, at tt and ss_hot the trim stepped the code up by 21 and fb landed 251 ps late, since the pulse cell's first pulse after a code change comes late and kicks the ring. A second reading three pulses later (attempt 1) read the ring before it had recovered and left fb up to 528 ps off at other points, so it was dropped; the bench now judges every point and reports the worst placement as the row window_placement. The narrow window is centred on the expected reference edges within 47 to 73 ps at every corner and ratio (limit 91 ps), late in every case, and the wide window within 61 to 142 ps. The added clk load moved fb's delay at tt from 255 to 268 ps, and the divider draws 0.20 mW at 750 MHz in place of 0.05 mW.

42. Pulse delay set by R x C
============================

The resistor-discharge cell of section 33 tripped one gate-source drop below a diode stack, so its LSB spread 2.6 to 1 over corners (7.5 to 19.4 ps). The ramp now trips at a fixed fraction of vdd set by a res_high_po divider, through a small replica of the detector's device stacked on that level, and the bank has an eighth bit. Six faults were met (development bench benches/blocks/pulse.sp and the model bench, schematic), and the sixth is still open.

1. R x C spread more than planned. The 1 x 1 µm MIM unit is mostly edge and reads 1.98, 2.65 and 3.46 fF at low, nominal and high capacitance, and res_high_po adds 1.39 to 1, so the ramp alone spread 2.58 to 1 against the 2.79 to 1 that the 11 ps LSB and the 500 ps reach allow together. The bank switches were widened (2 x 16 µm) and the detector made nearly independent of the ramp's slope.
2. With only a keeper the detector tripped early on slow ramps, and with a mirrored pull-up equal to the replica current it tripped late. Both bent the delay curve by 8 to 10%. The pull-up is now half the matched current, with about 40 µA in the mirror.
3. The detector cannot pull its output below the ramp (about 0.5 V), against the next inverter's threshold of about 0.75 V, so the edge came 100 ps late and followed the supply. A skewed inverter and a pull-down fed back from the edge, released while ref is low, mend it.
4. At ss_hot the gate latch, driving the ramp switch directly, was still half way after the 150 ps low gap before a true edge, and the true pulse came 86 to 240 ps late. The latch now has a lightly loaded holding node and its own driver for the gate, and the true pulse moves 11 ps.
5. The replica's current lifted the trip level by an amount that falls with the supply. A sink of 1.5 replica currents from the level moved the pulse path's slope at ss_hot from -0.82 to -0.75 ns/V and the model's supply_step there from 151.5 to 145.8 ps.
6. With the pulse-width chain at 0.34 µm and the reference buffer of section 43, supply_step read 155.3 ps at ss_hot against 150. A sink of three replica currents, which lowers the level by a share that grows with the supply, with the ramp resistor shortened from 3.45 to 2.83 µm to hold the LSB, moved the slope at code 128 from -0.59, -0.78 and -0.42 ns/V to -0.45, -0.58 and -0.33 ns/V (tt, ss_hot, ff_cold; development runs of the pulse path at the model bench's three supplies). In the clean-clone sign-off run of commit 118264f the model bench then read supply_step 89.7, 138.0 and 65.0 ps, pulse_lsb 10.71 ps at ss_hot and pulse_reach 503.6 ps at ff_cold, all met. In the same run the window bench at tt, ratio 13 with the ring 3 MHz slow, trimmed from code 148 to 117 in one step, and when narrow was raised the window opened only about 100 ps before the reference edge. The next pulse was refused, the ring drifted, and every later pulse was lost, so the bench had no clean pulse to read and stopped. The former sink was restored, and supply_step stays open with this second attempt. A sink of four replica currents gained 0.1 ns/V more but lifted the LSB at ss_hot against the reach at ff_cold by 3%, which the two limits do not leave room for. The same sink went back in with the code latches below, which end the kick. The model bench at ss_hot then read supply_step 137.7 ps, pulse_lsb 10.70 ps and pulse_reach 1256.4 ps, and the window bench at tt counted no stray and no missed pulse, ratio 13 with the ring 3 MHz slow included (`signoff sim` of each at that corner on the working tree after commit fc0dab4, extracted ring).

The delay follows the supply more than the former cell's did at its trim code, because the former threshold-based trip gave a rising supply slope that a fixed fraction of vdd removes. The pulse is 262 ps wide at tt but 373 ps at ss_hot and 195 ps at ff_cold, since the width still comes from a chain of gates.

The first pulse after the code steps comes late. Stepping from 128 to 127 and back delays it by 481 and 472 ps at tt and by 764 and 743 ps at ss_hot, and the first pulse after the enable by 577 ps at tt (`make pulse-table` on commit 985ce4d, extracted ring). An off bit's plate is left at ground with its capacitor charged to vdd, the next ramp pulls it below ground, and the clamped junction slows that ramp. Two cures were tried in development runs. A pfet that ties an off unit's plate to the ramp removed the lateness, but its channel loads the ramp and cut the LSB by 22% at ss_hot and 34% at ff_cold, so the reach at ff_cold fell to 341 ps. A keeper that holds idle plates at vdd while ref is low also removed it, but it lets go after ref rises, while the ramp already falls. The LSB fell by about a quarter and the step from 128 to 127 came out 40 ps the wrong way.

The latches were made on the sink of three replica currents and the 2.83 µm ramp resistor (item 6 above), on which the cell without them delayed the first pulse after the steps by 517 and 509 ps at tt and 818 and 799 ps at ss_hot (`make pulse-table` on commit 11aaea0). The code now reaches the bank through one latch a bit, and the latches are open only from the pulse until ref falls. A flag set by inj and cleared while ref is low opens them, so a bit is released while the ramp lies below the trip level. Its plate keeps at most the level's charge, which the next ramp cannot pull below ground before it trips. A code step therefore reaches the bank one pulse later than before. While the cell is disabled (en and g both low) the latches pass the code at once. The ramp is then held at vdd and an idle plate leaks to ground whatever the latch holds, so holding the code would gain nothing, and the first pulse after the enable has the code set before it. A window shut with en high holds the code until the next trip, one reference edge later. Two faults were met (development runs of the pulse path, extracted ring).

7. The flag was first taken from the detector's edge through a minimum gate, about 1 fF more on that node. It slowed the detector's regeneration and delayed every pulse by 7.5 ps at tt and about 6 ps at ff_cold. The flag is now set by inj, where the same gate sits beside the ring's input and moves the pulse by about 1 ps.
8. With the flag driving the latches through a NOR gate and two inverters, and a 1 µm driver nfet, bit 7 was released well below the trip level. A plate released lower floats higher on the next ramp, so after the steps from 128 to 127 and back the delay rose by only 4.0 ps from 127 to 128 at tt and 2.1 ps at ff_cold, against 3.9 ps at ff_cold in runs held at each code. The flag now drives a single gate that clocks the latches, and the driver nfet is 2 µm wide, which gave 5.9 and 2.9 ps.

The table below compares the first pulse after the enable and after the steps without and with the latches (`make pulse-table` on commits 11aaea0 and 44360c6, extracted ring).

=============================================  ===========  ===========  ===========
Lateness of the first pulse (ps)               tt           ss_hot       ff_cold
=============================================  ===========  ===========  ===========
after the enable, former cell                  604.8        951.3        379.9
after the enable, latched code                 605.0        951.4        380.0
after code 128 to 127, former cell             516.6        817.7        296.2
after code 128 to 127, latched code            13.5         21.8         7.7
after code 127 to 128, former cell             508.5        798.5        291.5
after code 127 to 128, latched code            -6.2         -10.1        -2.9
=============================================  ===========  ===========  ===========

The first pulse after a step still carries the former code, so it differs from the steady ones by about one code step. The LSB, reach and width moved by at most 1.1 ps, and the supply slope at code 128 read -0.455 and -0.579 ns/V at tt and ss_hot against -0.454 and -0.578 ns/V without the latches (development runs of the pulse path at the three supplies of the model bench). A step made while the ramp falls, 0.8 ns after ref_in rises, moved that pulse by -352 and -354 ps at tt without the latches and now moves it by 0.4 ps either way, because the step waits for the trip (a development deck of the pulse path with the code steps of the table, extracted ring).

The first pulse after the enable is as late as before, because a plate left idle while the ramp is held at vdd leaks to ground, and only a device on the plates, which loads the ramp, could hold it (pulse_code_step_kick). A released plate also floats slightly above the level at which a plate clamped since the operating point sits, so after the steps the delay at code 128 reads 7.4, 12.6 and 5.0 ps below the table at tt, ss_hot and ff_cold. Most of that is the table's own slow settling from the operating point. At ss_hot, into a lumped 25 fF load, code 127 held from the operating point read 8.0 ps above the released plates at the first pulse after the step and 2.8 ps above them 350 ns later.

43. Reference buffer and a short low gap
========================================

With the divider's windows the window bench counted no stray pulse, but the true pulse after an extra edge 1 or 2 ns early was lost at every operating point (missed 18 at tt and at ss_hot, window bench with the former buffer). The Schmitt reference buffer swallowed the 150 ps low gap between the extra edge and the true one, so the pulse cell never saw the true edge. Its pMOS stack is now 3.2 / 0.15 µm in place of 1.6 / 0.2 µm, and its nMOS stack 0.84 µm wide in place of 0.42 µm, which keeps the thresholds near vdd/2. The buffered reference now falls and rises again inside the gap at tt, ss_hot and ff_cold (a development deck of the buffer alone with a 50 Ω source and 100 ps edges, schematic), and the buffer's delay at tt fell from 351 and 319 ps to 292 and 245 ps (rise and fall, benches/blocks/refbuf.sp).

44. Retrims in service
======================

The retrim kept the narrow window through its three-cycle gaps in injection. With 4 MHz held the ring drifts about 0.12 of a cycle in a gap, the narrow window refused the returning pulses, and the model lost lock at every second retrim at tt and ss_hot. The retrim now drops the narrow window for the wide one and restores it 20 injected cycles after its last gap. Each retrim also read a held detuning that follows a code step only over the 22 to 28 µs injected time constant, while retrims come every 20.48 µs, so the code walked 1 to 5 steps. It now steps only after three retrims in a row read the same sign, the first and last 42 µs apart.

Two faults of the time-step model were mended with it. The plant reset the injected ring's divider lateness (about 110 ps at tt) to zero one period after the last pulse, so every retrim gap saw fb early and the retrim settled about 3 MHz off. A free ring now keeps the lateness of its last pulse. The plant gated its pulses at ±45 degrees of the crossing, which the transistors never gave, and now gates on the divider's expected edge, ±0.5 ring cycle narrow and ±1 cycle wide. From code 128 the trim reaches the crossing half a ring period above the one that code 64 reached, and there the plant holds the code 2.3 steps from the scenarios' alignment and settles 0.98 MHz where the held-phase curve at the code's offset gives 0.75 MHz; the two unit tests stay in as listed misses (plant_second_crossing in signoff/pending).

The loop bench at the three corners with the new cells and the narrow window raised in the ten transistor cycles (`signoff sim` on commit 1cd064a, extracted ring) met every lock row: phase error 34.1, 35.8 and 22.8 ps, drift 18.0, 0.02 and 4.5 ps, duty 49.7, 50.4 and 50.3%, injection_equilibrium 0.91, 0.41 and 1.33 MHz, and supply power 11.34, 10.74 and 13.19 mW (tt, ss_hot, ff_cold). injection_detuning stays open at 96.4, 46.0 and 38.9%.


45. Spur bench time
===================

The spur bench at tt, ss_hot and every mismatch sample ran past its 40-minute limit in the clean-clone sign-off run of commit 64faa81, so spur_50m, spur_50m_mismatch and spur_100m gave no value. The closed run replays the trim's code steps through one behavioural source a code bit, and each step nested the whole former level twice inside the new one. The deck of ff_cold, with about twenty steps, was 72 MB, with 9 MB on each bit's line, and ngspice evaluated those expressions at every time point. Each change now adds its own 60 ps ramp to the first level, so the source grows by one term a change. The limit was raised to 90 minutes, twice the bench's time in a loaded run.


46. Shared measurements and the faults
======================================

The faults' copies of the project remade every block measurement, because a patch to the pump or the filter changed the key of the shared measurements. The filter and the pump are now measured at every run, outside the shared set, and the key leaves out the lpf and pump cells. While a shared measurement runs, ngspice refuses any deck that places a cell left out of its key. In the clean-clone run of commit a6b5b18 that refusal also stopped the model bench at tt and ff_cold, because the pump-noise run, which places the pump, ran beside the shared injection figures. Only the filter is now left out of the injection figures' key. The faults took 6.3 minutes in that run, against 13.7 minutes in the job of commit e68fd50, but the sign-off command did not simulate filter_resistor_half there, since phase_margin already failed without it. The refusal holds for every run of the bench process, not only for the shared measurement's own decks, so a deck run beside a shared measurement must not place a cell left out of its key. With that mended, the faults took 8.4 minutes in the clean-clone run of commit 01551c6, each of the three simulated and caught.


47. Spurs at the detuning held in service
=========================================

The spur bench trimmed once, drew vctrl to the steady state of that trim and read twelve injections, so it read the sidebands only at the detuning of the first trim. In service the loop holds the ring at whatever detuning the code and the retrim leave, and each reference period the pulse takes back, in one kick, the phase that the ring drifts in 10 ns, so the 100 MHz sideband grows with that detuning. The datasheet gave the model's held detuning after five injected time constants as 0.07, -2.37 and -3.40 MHz (tt, ss_hot, ff_cold), which the bench never read. Those figures came from the tree after commit 72e05dc, with the pulse cell of section 35, before the eight-bit code, the three-reading retrim of section 44 and the plant's fix that keeps the lateness of the last pulse through a retrim gap.

The spur bench now runs the sequencer around the model for five time constants with the retrim acting, from the shared block measurements, and holds the ring with the pump off at the slowest and the fastest detuning after lock. On the design of commit 35144d7 the model leaves -1.26 and +0.02 MHz at tt, -0.98 and +0.57 MHz at ss_hot and -0.47 and +0.11 MHz at ff_cold. The code toggles between two neighbouring codes about 1 MHz of held detuning apart at every corner, because the held-phase curve near zero moves 0.1 to 0.2 MHz a picosecond and the delay step is 4 to 10 ps. The worse of the two read -36.4, -37.7 and -42.6 dBc at 100 MHz and -46.0, -52.8 and -40.3 dBc at 50 MHz (spur benches, `signoff sim` with no samples on the tree of commit 22d78b3, extracted ring), so both new rows are met. The same figures came out of the clean-clone sign-off run of commit f223d06, where the case took 9.1, 7.9 and 22.3 minutes and the whole run 80 minutes, against 65 before it, so the spur bench's limit went from 90 to 120 minutes. Held 1.6 and 2.2 MHz slow at ss_hot the ring read -33.8 and -31.7 dBc at 100 MHz, and 2.0 MHz slow at tt -32.8 dBc (development runs of the bench's own functions), which leaves more than 1 MHz of held detuning in hand. The circuit was not changed.

A ninth delay bit halves the step at the same reach, and with it the toggle. A bank of 511 units with a second ramp resistor in parallel read pulse_lsb 3.43, 5.34 and 2.12 ps and pulse_reach 812.6, 1255.7 and 505.8 ps (`make pulse-table` on a development copy of the cell, not committed), and the model with its pulse table scaled to half the step about code 128 left the slowest in-service detuning at -0.62 MHz at tt and -0.22 MHz at ss_hot. At ff_cold the halved reach did not serve the eight-bit trim, so that case gave no figure. It was not taken, since the rows are met and it would change the sequencer, the registers and every bench that drives the code.


48. Output duty at the supply and temperature ends
==================================================

The output bench ran only at the three sign-off corners, and the crossings ran the mux bench, whose slicer input is a trapezoid shaped like the tt ring. Run at the ends of supply and temperature, the output bench reads 46.55 and 46.56% at ss, -40 °C (1.71 and 1.89 V, high passives) and 46.51% at ss, 1.89 V, -40 °C with low passives, against 47 to 53, and 52.64% at ff, 1.71 V, 125 °C (row duty_supply_temperature of the crossings configuration, on the working tree after commit 0c94a41, extracted ring). The slicer's balance rests on two fixed skews: its pull-down mirror is 1.3 times its reference, and its inverter trips above mid-supply to take back the lag of that mirror. Neither tracks process and temperature, so from a 50.0% ring the slicer reads 46.4 to 47.5% at ss and -40 °C and up to 50.6% at 125 °C, and the mux and outbuf add up to 2.2 points when hot. An offset alone cannot bring both ends inside 47 to 53%.

A slicer made of two complementary halves was first tried on a development copy, with no junction areas on its devices. The input pair and its diodes stay; a second comparator node, pulled up by a copy of the other branch and down through a mirror of the first, gives the complement, and a cross-coupled inverter pair between the two inverted nodes pulls them together, so each half's mirror lag and trip offset act against the other's. Mirrors 3 times the pair's branch (3 / 0.15 µm pMOS, 1.12 / 0.4 µm nMOS), first inverters 1.2 / 0.6 µm, cross-coupled pair 0.84 / 0.42 µm, driver 4.8 / 2.8 µm with a copy on the complement node. Without a skew it read 50.3 to 52.9% at clk_out over the twelve ends of tt, ss_hot and ff_cold. A pull-down 1.3 times its reference on one half, and 1 / 1.3 on the other, so that both halves trip at the same input offset, read 42.3 to 48.2%, with the shift 1.7 times larger at ss, -40 °C than at 125 °C. With 1.07 and 1 / 1.07 it read 48.33% (ss, 1.71 V, -40 °C, high passives) to 51.69% (ff, 1.71 V, 125 °C, low passives) over all 20 ends of the five corners (the same `signoff sim` commands on the development copy, extracted ring, schematic slicers, mux and outbuf). The slicer alone then reads 48.5 to 50.2%. It draws 0.414 mW at 750 MHz against 0.282 mW (benches/blocks/d2s.sp at tt on that copy), 0.13 mW more if only the output slicer takes it.

With the junction areas of every device, the same cell went in as d2s_out, the slicer of stage 3 only, so that the feedback divider's clock did not move (commit bc44023), and was taken out again (commit 24e3272). The trials below are `signoff sim` runs of the output bench on development copies (extracted ring, schematic slicers, mux and outbuf).

1. Skew 1.07: 48.58 to 51.91% over the 20 ends, but duty_mismatch read 51.50, 50.09, 53.14, 51.21 and 53.33% over its five samples at tt, two missed. The samples' stage-3 difference is the same as with d2s (49.2 to 51.4%), and the mean of the five at clk_out moved from 50.96% to 51.85%.
2. Mirrors 2 times the branch (2 / 0.15 and 0.75 / 0.4 µm), skew 1.07: 49.06 to 52.18% over the 20 ends, 50.82 to 54.33% over the five samples, and 0.380 mW in place of 0.445.
3. Skew 1.13: 48.66 to 52.12% over the samples, but 46.68% at ss, 1.71 V, -40 °C with high passives and 46.93% with low passives.
4. Skew 1.1 (xm9 1.23 µm, xm17 1.02 µm): 47.67 to 51.42% over the 20 ends and 50.9, 49.4, 52.5, 50.6 and 52.8% over the five samples, so both rows were met, with 0.67 and 0.24 points of margin. The mux bench (schematic cells, no ring) read 651.2, 641.9 and 656.9 ps at tt, ss_hot and ff_cold and 587.8 to 654.3 ps at the four crossings, every case passing. The cell drew 0.445 mW at 750 MHz against 0.282 mW for d2s (benches/blocks at tt), 0.16 mW more, about 1.1% of the total power.

A skew step that moves the samples by 0.6 points moves the ss, -40 °C ends by 0.9 to 1.0, so with these devices the two rows cannot both hold more than about 0.4 points of margin. The spread over mismatch is about the same for both slicers, so it comes mostly from the input stage that they share. In a development deck of the slicer alone with the kit's mismatch (40 draws at tt, a 750 MHz sine of 0.5 V peak to peak about 1.5 V through 2 kohm, not committed) the duty's standard deviation was 1.87 points for d2s and 1.81 and 1.82 for d2s_out at skews 1.07 and 1.1; the same draws with a pair twice as wide read 1.77, so the load diodes (1 / 0.15 µm) are the likelier source. Diodes of 2 / 0.3 µm read 3.44, because da and db slewed slower, and nMOS mirrors 0.8 µm long read 2.00.

The clean-clone run of commit 2dd6e83 (.ci/run, empty HOME, eight cores) met duty_mismatch with the same five figures, but it failed, and took over two and a half hours. The spur bench at ff_cold passed its 120-minute limit in its in-service runs, so spur_50m and spur_100m read no value there. Most of that time was the machine's: the ring, model and window benches, which do not place d2s_out, took 22.4 to 22.9, 47.2 to 51.1 and 36.9 to 45.6 minutes, 1.8 to 2.5 times their times at the same corners in the clean-clone run of commit 118264f. The rest was the cell's: the first 150 ns of the spur bench's closed deck at ff_cold ran about 1.37 times slower with d2s_out than with d2s on stage 3 (89 against 122 ns of simulated time in the same wall time, side by side), where at tt the free run took 167 against 161 s. The settling run of the loop bench drops the cells that read the ring, but its list named d2s and not d2s_out, so the output slicer stayed in with its inputs floating, and the run stopped on a singular matrix at p3, leaving every loop row without a value. The list was mended in commit dc2b0a9 and not run. The cell was then taken out, so the design is that of commit 2cbfb05 and the miss stays listed (crossing_duty). A next attempt first has to find what makes the cell slow to simulate at ff_cold; the copy driver's output, which carries no load but its own drains, and the cross-coupled pair are the first places to look.

The cost was the driver's copy on the complement node. It drove outb, which carried nothing but its own drains, so at ff, -40 °C it was the fastest node of the top level (51 V/ns, against 35 V/ns at clk_pll and 25 V/ns with d2s) and crossed the supply in one or two 26.7 ps steps, and the rejected steps came right after its edges. Over the first 100 ns of the spur bench's closed deck at ff_cold the unchanged cell took 27650 Newton iterations, the cell without the copy 19885, without the cross-coupled pair 20546, and d2s 19436. Wiring caps of 2 fF on x and y left 27490. A load on outb was no clean cure: 2 fF left 27472, and 5 and 25 fF gave 20684 and 20720 but still 403 to 460 rejected points. The copy's drains now sit on its own rails, so yb keeps the same gate load and the halves stay balanced, and outb is gone. Over the first 150 ns of the same deck, side by side, the cell now took 30679 iterations and 141.1 s of transient analysis, d2s on stage 3 29916 and 142.1 s, and the former cell 42949 and 192.9 s. At tt the cell took 26917 iterations and 120.3 s against 25902 and 117.9 s.

The cell went back in (commit 0c034b8), with the settling run's list mended, and was left out again because it moved injection_equilibrium past its limit at ff_cold (section 50). It is in the design again since commit bb3a8d8 (section 51). On the same cells, `signoff sim` runs (extracted ring, schematic slicers, mux and outbuf) read duty_mismatch 50.81, 49.35, 52.37, 50.50 and 52.64% at tt, duty_supply_temperature 47.55 to 51.30% over the 20 ends, with 0.55 points of margin at ss, 1.71 V, -40 °C, and mux_pulse 659.6 ps at ff_cold. The slicer draws 0.429 mW at 750 MHz against 0.282 mW for d2s, which raises the total-power goal's figure from 14.80 to about 14.95 mW, 1% of it.


49. Continuous-integration time
===============================

Earlier runs, as the datasheet gave them before this change: the continuous-integration job for commit 64faa81 (`.ci/run` on a clean clone with an empty HOME, eight cores) failed after 94 minutes, because the spur bench at tt and at every mismatch sample ran past its 40-minute limit (design notes, section 45). Three changes followed: the spur bench's code source grows by one term a step, the window bench makes one locked run an operating point in place of two, and the model and loop benches share their block measurements at a corner. A clean-clone run of commit 118264f then finished the rows of `signoff/nonivo.toml` in 71.8 minutes, with two ngspice runs of a development bench beside it for most of that time, and was stopped in its faults after 78 minutes. It failed because its pulse cell, since taken back (design notes, section 42), left the window bench at tt with no pulse to read. Its spur rows were met at every corner and sample. A clean-clone run of commit 985ce4d, with two ngspice runs of a development bench beside it for its first 25 minutes, ended the rows of `signoff/nonivo.toml` SIGNOFF OPEN after 50.1 minutes of sign-off and 61 minutes from its start, with every failed row on the pending list; its spur bench took 32.1, 28.7 and 24.9 minutes at tt, ss_hot and ff_cold, its window bench 10.8, 10.4 and 11.0 minutes and its loop bench 12.7, 12.2 and 13.8 minutes. The whole run is therefore still longer than the 65 minutes of the clean-clone run of commit 4e23460 and the 30 aimed at. The sign-off command runs eight bench corners at a time, and the spur bench's eight (three corners and five samples) hold most of those places for half an hour, so the loop and window benches, which start last, finish last. A clean-clone run of commit a6b5b18 on an otherwise idle machine took 64 minutes: 2 minutes before sign-off, 56.6 minutes for the rows of `signoff/nonivo.toml` and 6.3 minutes for the faults. It failed, because the model bench stopped at tt and ff_cold (design notes, section 46). A clean-clone run of commit 01551c6, with that mended, took 65 minutes on an otherwise idle machine: 55.4 minutes for the rows of `signoff/nonivo.toml` and 8.4 minutes for the faults, all three of which were caught. Every failed row was on the pending list, and the run failed only because injection_detuning was met (24.5, 4.0 and 19.3% at tt, ss_hot and ff_cold, loop benches, extracted ring) while its pending row still stood; the row is gone since. supply_step read 89.7, 137.7 and 66.0 ps in the same run. A clean-clone run of commit f223d06, with the spur bench's in-service case, took 80 minutes on an otherwise idle machine: 1.8 minutes of unit tests, 69.4 minutes for the rows of `signoff/nonivo.toml` and 9.3 minutes for the faults, all three caught, and every failed row was on the pending list. Its spur benches took 40.0, 34.7 and 55.7 minutes at tt, ss_hot and ff_cold, of which the in-service case took 9.1, 7.9 and 22.3 minutes, mostly its two transistor runs, which replay the trim's code steps (17 trials at ff_cold). The loop benches therefore started 42 minutes into the run and took 26.4, 25.5 and 28.7 minutes. The spur bench's limit went from 90 to 120 minutes, twice its longest time in that run. A clean-clone run of commit ed19788, which only shares the replayed-trim run between the closed and in-service records, took 75.6 minutes on an otherwise idle machine: 1.8 minutes of unit tests, 64.1 minutes for the rows of `signoff/nonivo.toml` and 9.2 minutes for the faults, all three caught, with every failed row on the pending list and the same in-service figures. Its spur benches took 40.3, 37.1 and 51.0 minutes (in-service case 8.1, 7.4 and 18.4) and its loop benches 20.8, 20.2 and 22.9. A clean-clone run of commit 2dd6e83, which put the output slicer of design notes section 48 on stage 3, took 169.0 minutes on an otherwise idle machine of eight 2.0 GHz cores and failed (exit 2): 142.5 minutes for the rows of `signoff/nonivo.toml` and 23.1 minutes for the faults. The spur bench at ff_cold passed its 120-minute limit, the loop bench's settling run stopped at every corner because it kept that slicer with its inputs floating, and pump_swap could catch nothing, since lock_typical already read no value. On that machine the ring, model and window benches, which that slicer does not touch, took 1.8 to 2.5 times their times in the table below. The slicer was taken out again (commit 24e3272), so the tree is again that of commit 2cbfb05, and no clean-clone run of it was made on that machine.

The landing run of commit a4c6c37, whose benches and cells are those of commit 2cbfb05, passed the 120 minutes a landing may take, where the same tree had passed in 106 minutes. The sign-off phase is bound by processor time. In the clean-clone run of commit 2dd6e83 on an eight-core 2.0 GHz machine it drew 1135 processor-minutes, and the spur bench held about 38% of the ngspice time, the model bench 24%, the window bench 20%, the ring bench 10% and the loop bench 6%.

The spur bench's closed run and its two in-service runs each repeated the trim's code steps from the start, about 480 ns of the whole top level at tt and 600 ns at ff_cold, before their 20 ns draw and 120 ns record. The trim run now saves its state at the end of its hold with ngspice's snsave, and the three runs load it with snload, set the altered sources (the reference shift and the code) again and run about 180 ns each, all three at once. In a development deck of the top level (not committed), a run continued from a snapshot gave the same clk_pll edges as the uninterrupted run to 0.001 ps at tt, and the same vctrl, fb and clk_pll values at the time compared with the kit's mismatch on, so a sample keeps its devices. A short or damaged snapshot does not stop ngspice, which only prints the vectors it could not read, so the bench fails on those lines. At tt (`signoff sim signoff/nonivo.toml spur --corner tt --samples 0`, working tree after commit 2cbfb05, extracted ring) the closed run took 4.5 minutes, against about 22 minutes for the replayed run in the run of commit 2dd6e83, and spur_50m, spur_100m and the two in-service rows read -47.5, -38.4, -45.7 and -36.4 dBc, against -45.8, -38.2, -46.0 and -36.4 dBc with the replayed runs.

A reading of the other benches found about 7% of their processor time that could be cut without changing what they measure. The detuning ramps of the locking range ran on for about 250 ns after the slip that ends their reading (they now stop, below), and their first 140 ns are the same for both sides. The supply deck's middle run repeats a run of the delay table, and the half-kick run of the noise estimate repeats 80% of the kicked run. These last three are not made. The window bench's nine locked runs a corner differ from their start and are read to their end, so nothing there can go.

Two faults of the continued runs showed only in clean-clone runs. The stop command printed the run's end to four digits and the bench checked it at full precision, so a run that stopped at its first point past the printed end read as short (578.2 against 578.2 ns at ss_hot, run of commit deaddec); the times are now printed to six digits and checked as printed. And snload sets the devices up at 27 °C before it restores the corner's temperature, and resume keeps them so. The development runs were at tt, 27 °C, where that makes no difference, but in the run of commit 5f76b74 the continued runs at ss_hot ran the ring at about 940 MHz, and the bench stopped on an irregular output edge. An altermod sets every device up again at the restored temperature, so each continued run now starts with one on a resistor of the default model, whose tc1 is 0 already. The first 6 ns of that ss_hot closed run then read 750.4 MHz, against 938.6 MHz without it. In that run, stopped after 74 minutes, the ring benches took 22.9 to 23.2 minutes, the model benches 57.0 to 61.9 minutes and the spur bench at tt 67.2 minutes, all three spur corners and two samples running beside the model benches. In the run of commit deaddec, stopped after 60 minutes, they had taken 19.2 to 19.8 and 46.1 to 51.4 minutes.

The landing run of the tree with the continued runs was not made. A profile of one corner (`signoff sim` at tt, one bench at a time, working tree after commit 658ef7f, extracted ring) gave the processor time of each bench's ngspice runs: 4021 s for the window bench (its nine locked runs 309 to 422 s each), 3090 s for the model bench with the block measurements that the loop and spur benches share (the two detuning ramps 504 and 501 s, the pulse delay table 404 s, the kicked ring of the noise estimate 378 s), 1410 s for the ring bench and 1623 s of the loop bench's own runs (settling run 786 s, the two runs of ten transistor cycles 340 and 361 s). The spur bench's own runs at tt took about 1900 s, and at each mismatch sample about 1500 s (trim 563 s, detuned run 271 s). Over the three corners and five samples this comes to about 50000 s before the faults, or 104 minutes on eight cores at best.

The sign-off starts the benches of every corner together, and each bench runs up to three ngspice runs at once, so a whole run kept two to four runs on each core. That costs processor time as well as waiting. The window bench's free-run deck at tt (25 ns of the free ring, run by hand on the working tree after commit 658ef7f) took 33 s of processor time with 4 other runs on the eight-core machine, 40 s with 7 and 46 s with 22. Every ngspice run of the project's benches now first takes one of as many slots as the machine has processors. A slot is a lock file in the machine's temporary folder, which the faults' copies of the project share, and the kernel frees it when a bench dies. Each try comes after a random wait of up to 0.2 s, so a bench that has just freed a slot does not take it again ahead of those waiting. The sign-off's own mux and output decks take no slot.

The detuning ramps ran 600 ns, and at tt the stop below found the slip 370 and 420 ns into them. Each run now pauses at every reference period from 160 ns on, compares the first stage-0 crossing 0.3 ns after the last pulse's fall with the one two pulses before, and ends 20 ns after two periods in a row walked more than 0.05 cycles, twice the walk at which the reading counts a pulse as unheld. The first form read the crossing nearest the pulse centre, as the reading does, but took the first one after a quarter cycle before the centre. In the clean-clone run of commit af8c6c0 the slow ramp at ss_hot then stopped at 490 ns on a ring that still held, and the model bench failed there. The pulse shortens the half cycle around it, to 0.55 ns there, so a half-cycle window can hold two crossings. Once the held crossing had moved 0.22 ns after the centre, the one before it, 0.33 ns before the centre, fell inside the window and was read, and the run saw a walk of 0.1 cycles where the nearest crossing had moved 0.013. The crossing is now read after the pulse has ended, and a record that stops without the slip that the reading finds makes both ramps run again to their end, so the stop can cost time but not a figure. With the first form of the stop (below) the two ramps at tt took 291 and 262 s in place of 504 and 501 s, ending at 580 and 530 ns, and every figure of the model bench was the same to six digits (the fitted parameters within 1e-10 of each other, relative; `signoff sim` model at tt, extracted ring). With the present form the clean-clone run of commit 6e27c63 ended them at 570 and 550 ns, in 300 and 265 s, and read the same locking range, 13.98 and 12.56 MHz, and the same jitter, static phase and supply step. The filter fault reran the model bench's noise estimate at every corner although neither the ring's nor the pulse cell's decks place the filter or the pump; those two estimates are now shared through `build/cache` under a key that leaves both cells out, and the pump's noise runs after them, outside that key.


The clean-clone run of commit 6e27c63 (eight 2.0 GHz cores, otherwise idle) took 107.4 minutes and 742 processor-minutes: 97.2 minutes for the rows of `signoff/nonivo.toml`, the longest benches the loop at ff_cold (39.3 minutes), the spur at ff_cold (41.4) and the model at ff_cold (38.5), and 7.0 minutes for the faults, all three caught. Every detuning ramp stopped on the slip that its reading found, and none ran again. The ring bench took 26.7 minutes at tt against its 30-minute limit, because with the slots it shares the machine with the model and spur benches from the start, so the ring, model and loop limits went to twice their longest time in that run. The clean-clone run of commit 4742e02, the same benches without the output slicer, took 96.3 minutes and 703 processor-minutes and exited 0: 89.1 minutes for the rows of `signoff/nonivo.toml`, the longest benches the spur at ff_cold (43.7 minutes) and the model at tt (34.2), and 3.7 minutes for the faults, all three caught. The clean-clone run of commit 832753d, with the output slicer on stage 3 again (section 51), took 78.0 minutes and 520 processor-minutes and exited 0: 70.9 minutes for the rows of `signoff/nonivo.toml`, the longest benches the window at ff_cold (30.9 minutes), the loop at ff_cold (29.0) and the spur at tt (28.3), and 4.6 minutes for the faults, all three caught.


50. Injection equilibrium at ff_cold with the output slicer
============================================================

Commits named in sections 48 to 50 that are not in this history (0c034b8, 24e3272, 2dd6e83, 5f76b74, 658ef7f, 6e27c63, a4c6c37, af8c6c0, bc44023, dc2b0a9, deaddec) were made on a development branch that was not kept. Their code is that of commits ee24114 (the output slicer) and 28e482e (the continuous-integration time of section 49), and the clean-clone run of commit 6e27c63 ran the code of those two commits with the ring, model and loop benches' former time limits.

The clean-clone run of commit 6e27c63 read injection_equilibrium 2.05 MHz at ff_cold against at most 1.5, where the loop benches before the output slicer of section 48 read 0.23, 0.32 and 0.56 MHz (tt, ss_hot, ff_cold). The same run read 0.83 and 0.51 MHz at tt and ss_hot. The ten transistor cycles at ff_cold held fb 6.97 ps early at the model's code 31 and 5.45 ps early at code 32, where the bench moved it, and with the pump's offset of 3.2 ps that leaves 8.7 ps on the steep start of the held-phase curve. A `signoff sim` loop run at ff_cold on commit b7821ff (extracted ring) read the same figures.

The ten-cycle deck of that run at code 32, rerun with d2s in place of d2s_out on stage 3 and nothing else changed, held fb 13.0 ps late, 18.5 ps from the 5.45 ps early of the deck as run. With the mux and output buffer replaced by the block decks' 20 fF on the slicer's output it held fb 10.44 ps late with d2s_out and 18.01 ps late with d2s. The bench's one move of the code assumes fb moves a whole pulse step (4.2 ps at ff_cold) a code, where it moved 1.5 ps from code 31 to 32.

Attempt 1 placed d2s_out on stage 3 in every block deck that holds the ring (`ring.circuit` and the ring noise deck), as the top level does, so that the model would be fitted to the loaded ring. At ff_cold (`signoff sim` model and loop benches, extracted ring) it moved the injection offset from 47.9 to 47.5 ps, the fb delay from 603.4 to 603.1 ps and the locking range from 12.84 and 11.23 to 13.00 and 11.35 MHz. The model's code stayed 31, and the ten transistor cycles there held fb 7.3 ps early against 6.97. It was left out.

Attempt 2 looked at where the ten cycles start. The ff_cold deck of commit b7821ff was run by hand with one change at a time. With injection and the pump held off, the whole top level ran 751.8 MHz at the model's lock vctrl of 1.0215 V, and before injection the deck with d2s on stage 3 ran the same as the deck with d2s_out (751.0 and 751.6 MHz over 40 to 70 and 70 to 100 ns in both). So the output slicer does not move the free ring; it moves the phase at which injection holds a ring that runs 1.8 MHz fast. Halving the longest step read 752.3 to 752.9 MHz before injection and moved the held fb by 1 ps. At 1.0253 V, where the model's curve moved by those 1.8 MHz puts the top level at 750 MHz, codes 24, 27, 31 and 32 held fb -1.72, +7.45, +27.79 and +30.30 ps late: 4.2 ps a code, the model's pulse step. On the part the integer lock sets vctrl on the transistor ring, and the trim reads the retime flop there, so the bench's start at the model's vctrl puts the model's frequency error into the held error.

The loop bench was changed on that account (commit 8d321b1, reverted after): a 150 ns free run of the whole top level at the model's lock, injection off and the pump never released, read the ring at fbclk from 100 ns on, and both ten-cycle runs started where the model's curve, moved by the difference, gives 750 MHz. It read 753.05, 752.80 and 751.82 MHz at tt, ss_hot and ff_cold. Run by hand on the presets of `signoff sim` loop runs at each corner (commit b7821ff), the model's codes 76, 149 and 31 held fb 15.4, 33.1 and 27.8 ps late, the moved codes 73, 146 and 24 held -1.67, +5.04 and -1.72 ps, and injection_equilibrium read 0.26, 0.84 and 1.42 MHz. At ff_cold the trim's target, the flop's turn at -2 ps, sits 5.2 ps from the pump's offset of +3.2 ps, and on the steep held-phase curve there that gap alone holds 1.47 MHz (0.33 and 0.29 MHz at tt and ss_hot), so the row's margin there rests on where the half step of the code falls. But the bench's settling run goes at the moved code, and its ring is the model's. At the moved codes 73, 146 and 24 its detuning held and still implied read 104%, 3.9% and 72% of the locking range, and at the model's codes 76 and 149 12.4% and 76.7% (tt, ss_hot), against the injection_detuning row's 25%. A code moves that share by 30 to 44 points (section 36), and neither code serves all three corners, so the changed bench would fail a row that the former bench meets at every corner.

The output slicer is therefore left out, as a failed attempt at the duty miss, which stays listed (crossing_duty), and the tree's cells are again those of commit 2cbfb05. The clean-clone run of commit 4742e02, with those cells, read injection_equilibrium 0.17, 0.73 and 1.21 MHz and injection_detuning 24.5, 4.0 and 19.3% (tt, ss_hot, ff_cold), so both rows hold with under 0.5 MHz and 0.5 points of margin at one corner. The start of the ten cycles at the model's vctrl is listed (loop_cycles_start) as a known weakness of the loop bench. Two cures remain: a settling run whose code is found in its own world, as the trim would find it for that ring, and a retime flop whose turn sits on the pump's offset, so that the trim ends where the loop settles. Section 51 puts the output slicer back and lists injection_equilibrium in its place.


51. The output slicer kept against injection_equilibrium
========================================================

With d2s on stage 3 the output duty misses its row at slow transistors and -40 °C: duty_supply_temperature reads 46.51 to 46.56% at ss, -40 °C (section 48), and the loop bench at the crossing ss_cold (ss, 1.71 V, -40 °C, high passives; `signoff sim crossings/crossings.toml loop --corner ss_cold --samples 0` on commit 1c8ddbf, extracted ring) reads 46.69% at clk_out in ten reference cycles with every block on transistors. The output slicer of section 48 meets the duty at all 20 ends but moves injection_equilibrium at ff_cold past its 1.5 MHz (section 50).

The duty row is a row of the specification at every corner, and its corners take in every crossing of the supply and temperature ranges. The 1.5 MHz of injection_equilibrium is the project's own limit, which no row of the specification sets. The rows of the specification that the held detuning bears on are the sidebands at 50 and 100 MHz, in service included, and the lock rows. So the slicer stays if those rows, and every other row of the specification, hold at each corner where they held without it.

Commit bb3a8d8 puts the cell of commit ee24114 back on stage 3, with the settling run's list of replaced cells naming it, and changes no bench. The runs below are `signoff sim` on that commit (extracted ring, schematic slicers, mux and outbuf), with no mismatch samples but the output bench's five at tt, all at once on eight cores; the comparison runs are the same loop benches on commit 1c8ddbf, with d2s on stage 3.

- Output bench: duty_supply_temperature 47.55 to 51.30% over the 20 ends, with 0.55 points of margin at ss, 1.71 V, -40 °C; duty_mismatch 50.81, 49.35, 52.37, 50.50 and 52.64%.
- Mux bench: mux_pulse 650.2, 641.3 and 659.6 ps at tt, ss_hot and ff_cold, 587.9 to 651.5 ps at the four crossings, 66 of 66 cases passing at each.
- Loop bench: the duty 49.2, 48.9 and 49.8% at tt, ss_hot and ff_cold and 47.4% at ss_cold (49.7, 50.4, 50.3 and 46.7% with d2s); the lock rows 34.4, 35.7 and 29.4 ps of phase error and 13.4, 7.3 and 5.2 ps of drift, the same as with d2s, since the settling run leaves the slicers out; the blocks' power 11.51, 10.91 and 13.29 mW (11.36, 10.76 and 13.12 with d2s), which puts the total-power goal at 14.98 mW in place of 14.83 with the same sequencer figure, 1% more.
- Spur bench: spur_50m -50.1, -54.6 and -39.6 dBc, spur_100m -44.6, -44.0 and -40.6 dBc, spur_50m_in_service -45.0, -52.5 and -38.6 dBc and spur_100m_in_service -36.3, -38.2 and -41.4 dBc, every row met.
- injection_equilibrium: 0.83, 0.51 and 2.05 MHz (0.17, 0.73 and 1.21 MHz with d2s). The ten transistor cycles held fb 16.0 ps early, 2.0 ps late and 7.0 ps early at the model's codes 76, 149 and 31, and -4.5, +2.0 and -5.5 ps at the moved codes 78, 149 and 32, where d2s on stage 3 held -1.2, +4.0 and -0.9 ps.

Every row of the specification that held with d2s holds with the slicer, so the slicer stays and injection_equilibrium is listed open with its figure and cause. The loop bench is not changed to meet it.

The mismatch samples of the spur bench were not run in those development runs. In the clean-clone run of commit 832753d they met spur_50m_mismatch (-33.2 dBc at worst), but spur_100m, which no sign-off row gates under mismatch, read -29.7 dBc in sample 2, 0.3 dB over the specification's -30 dBc. With d2s on stage 3 the same five samples (`signoff sim signoff/nonivo.toml spur --corner tt --samples 5` on commit 1c8ddbf) read -37.5, -41.4, -42.3, -34.8 and -30.5 dBc, where the run of commit e68fd50 had read -30.0 dBc in sample 5. In sample 2 the trim ended at code 72 with the output slicer and at code 160 with d2s. The pump's offset, measured in a block deck without either slicer, is the same in both trees at every sample, but the trims on the top level differ at every sample, as they would if the slicer's 12 more devices, placed ahead of the divider and pulse cell, moved those cells' mismatch draws; that was not traced. So the 100 MHz sideband under mismatch sits near the limit with either slicer, and which sample crosses it depends on the draws. The duty row is a row at every corner, and this sample figure is not a corner's, so the slicer stays and the figure is listed (spur_100m_samples).

At ss_cold injection_detuning reads 31.5% against 25, with either slicer, because the settling run leaves the slicers out and both trees move the model's code from 148 to 149. The sign-off does not run that crossing, so the miss is listed (crossing_injection_detuning).
