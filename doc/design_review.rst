.. ==============================================================================
.. design_review.rst  review findings, fixes and the runs that cover them
.. ==============================================================================

==========================
Nonivo design review table
==========================

1. Plan review
==============

The plan was read against the specification by reviewers with no part in it, who worked concrete cases through it by hand and reported only faults they could show. The plan was fixed before design work began. The table below gives each finding, its fix and the run that covers it in this first transistor cut. "Not covered yet" means that no bench of the project exercises the case today.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The oscillator gain is negative. With pfd up sourcing current, a late fb raises vctrl, slows the ring and runs vctrl to the window end.
     - high
     - The one loop inversion sits in the pump (up sinks current from vctrl). Benches carry the gain with its sign.
     - Oscillator bench prints the signed gain at both window ends and mid-window. Whole transistor loop at tt (lock rows). The fault that swaps the pump's up and down inputs must fail lock_typical.
   * - 2
     - With pMOS loads to vdd the outputs cross high, where a standard nfet switch with a vdd gate has no overdrive at slow, cold and 1.71 V.
     - high
     - The switch is a native nfet_03v3_nvt. The first-cut ring crosses near 1.09 V at tt and 0.69 V at ss_hot, which leaves 0.82 V and 1.23 V of overdrive. At ff_cold the swing shrinks and the crossing rises to 1.66 V, which leaves only 0.28 V.
     - Oscillator bench prints the overdrive, on-resistance and locking range at every corner. The ff_cold figure is under 0.3 V, and the slow, cold, 1.71 V crossing is not run yet.
   * - 3
     - The trim loses its phase reference when injection first snaps the ring late, so no early-to-late change exists.
     - high
     - Trim starts at mid code and steps toward the loop's phase, then bisects. A trim that reaches a range end is reported and the part stays in integer mode.
     - Not covered yet. The sequencer is not written. The loop bench sets the delay code from block runs.
   * - 4
     - The 100 MHz spur fails at ss_hot with a 6-bit delay line (44 ps misalignment, -29.6 dBc).
     - high
     - 7-bit delay with a 13.3 ps LSB at tt (1.69 ns range, 0.99 ns at ff_cold).
     - Pulse development bench at tt, ss_hot and ff_cold. The spur bench is not built yet.
   * - 5
     - The loop bandwidth exceeds 4 MHz at ss_hot with the first filter values and a 10 uA pump step.
     - high
     - 10 kohm (26 squares), 72 pF and 2.4 pF, 5 uA pump steps referenced to res_high_po.
     - Filter values read back in the pump development bench. The model bench (bandwidth and margin per ratio) is not built yet.
   * - 6
     - biasn cannot follow vctrl at the window bottom, so the second load stops tuning.
     - medium
     - The tuning window starts at 0.8 V, where the tune follower still holds biasn 0.2 V above ground at every corner.
     - Oscillator bench prints biasn at both window ends.
   * - 7
     - Loss of reference misses glitching, runt and decaying references.
     - high
     - One Schmitt reference input, windowed edge counting, injection gated by a divider window, refdiv reset before relock.
     - refbuf is built with 0.25 V of hysteresis (development bench). Detection, gating and the divider window are not built yet.
   * - 8
     - Loss-of-reference latency exceeds four periods because the PFD stretches the next fb period.
     - medium
     - Windowed counting asserts within one window, and the pump is held at once.
     - Not covered yet. The model with the logic is not built.
   * - 9
     - The clock mux hangs or passes runts when the ring clock stops.
     - high
     - Power-on reset to the reference and a select acknowledge. Mode changes wait for the acknowledge.
     - mux development bench (reset with clk_pll stopped high and low). The signed-off mux bench is not built yet.
   * - 10
     - The loop run is too short at ss_hot, and its CPU time was never measured.
     - medium
     - Injection at 3 us, stop at 4 us. A 100 ns slice at ss_hot is timed first.
     - Loop bench at tt. The CPU times are recorded in the README.

2. Second review of the plan
============================

A second reading of the plan and the specification found six more cases. Nothing was simulated for them. The table gives the state of each in this cut.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 25

   * - #
     - Failing case
     - Severity
     - Fix or rule
     - State
   * - 1
     - With the reference absent and the pump held, leakage walks vctrl to a rail. The ring runs away or stops, and the fb-clocked qualification of the returning reference never passes.
     - high
     - Park vctrl at a safe in-window level through the preset switch during loss, and qualify the returning reference with a count that does not need a running ring.
     - Not built yet (sequencer). Listed as an open item.
   * - 2
     - The delay is trimmed once. A later supply or temperature drift moves the pulse by about 80 ps, which breaks the 100 MHz spur limit.
     - high
     - Repeat the trim in service by one LSB steps. The spur bench trims at one extreme and measures at the other.
     - Not built yet (sequencer, spur bench). Listed as an open item.
   * - 3
     - The band is fixed at lock, so supply and temperature drift after lock can use up the tuning window.
     - high
     - Size each band for the worst drift after lock, and check in the oscillator bench that a band found at one extreme holds the target at the others.
     - Still open. scripts/drift_check.py, a run of the ring with its slicers on the schematic at typical process, found band 4 for 750 MHz at 1.89 V and -40 °C (497 to 1078 MHz across the window). At 1.71 V and 125 °C the same band covers only 445 to 626 MHz, so the part would lose lock. Listed as an open item.
   * - 4
     - Lock is declared on a ring that sits at its window end, over 1% off frequency, because a 64-cycle count cannot see it.
     - high
     - Also require every reference edge inside the window through both count windows before declaring lock.
     - Not built yet (sequencer). Listed as an open item.
   * - 5
     - Alternate injections meet opposite crossings, so a ring duty error of a few percent gives a 50 MHz spur near -30 dBc that the budget omits.
     - high
     - Compute spur_50m from the pump and the injected ring together, with mismatch in the ring, switches and pump.
     - Not built yet (spur bench). Listed as an open item.
   * - 6
     - The injection window spans about two ring cycles, so a glitch near the expected edge injects at a ring peak.
     - medium
     - After trim, gate the pulse with a window shorter than half a ring period, centred on the wanted crossing.
     - Not built yet (divider window). Listed as an open item.
