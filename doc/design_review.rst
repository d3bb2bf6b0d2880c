.. ==============================================================================
.. design_review.rst  review findings, fixes and the runs that cover them
.. ==============================================================================

==========================
Nonivo design review table
==========================

1. Plan review
==============

The plan was read against the specification by reviewers with no part in it, who worked concrete cases through it by hand and reported only faults they could show. The plan was fixed before design work began. The table below gives each finding, its fix and the run that covers it today. "Not covered yet" means that no bench of the project exercises the case.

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
     - The first cut used a native nfet_03v3_nvt, which kept only 0.28 V at ff_cold. The repaired ring holds its low level about 1 V below vdd with a replica bias, and the switch is a pMOS with its gate pulled to vss during the pulse, which keeps well over 0.3 V at the crossing.
     - Ring bench row injection_overdrive at every corner. One run outside continuous integration at slow process, 1.71 V and -40 °C (band 20, mid-window, schematic) gave 0.38 V.
   * - 3
     - The trim loses its phase reference when injection first snaps the ring late, so no early-to-late change exists.
     - high
     - Trim starts at mid code and steps toward the loop's phase, then bisects. A trim that reaches a range end is reported and the part stays in integer mode.
     - Logic bench cases trim_below_start, trim_above_start and trim_end (sequencer around the time-step model). The loop bench takes its delay code from the sequencer's trim around the model fitted at its corner.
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
     - refbuf is built with 0.25 V of hysteresis (development bench). Logic bench cases for a stopped reference, an extra edge, a missing edge, a runt, 70 MHz and a slow decay, each in both windows of an fb period. The divider window and its quarter-period clock exist in the model only, not yet in the transistor divider (open item fbdiv_windows).
   * - 8
     - Loss-of-reference latency exceeds four periods because the PFD stretches the next fb period.
     - medium
     - Windowed counting asserts within one window, and the pump is held at once.
     - Model bench row loss_of_reference at every corner (lor_periods from the last good edge), and the logic bench's loss cases.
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

A second reading of the plan and the specification found six more cases. Nothing was simulated for them in that reading. The table gives the state of each today.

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
     - Built in the sequencer. The loss cases of the logic bench check that vctrl is parked inside the window before the return, and the case lor_ring_stopped takes the reference back with the ring dead.
   * - 2
     - The delay is trimmed once. A later supply or temperature drift moves the pulse by about 80 ps, which breaks the 100 MHz spur limit.
     - high
     - Repeat the trim in service by one LSB steps. The spur bench trims at one extreme and measures at the other.
     - The retrim in service is built in the sequencer (logic bench case retrim at the typical parameter set). With the ss_hot parameter set it dithers between codes 80 and 81 against about 76, and the spur bench that trims at one extreme and measures at the other is not built yet. Listed as an open item.
   * - 3
     - The band is fixed at lock, so supply and temperature drift after lock can use up the tuning window.
     - high
     - Size each band for the worst drift after lock, and check in the oscillator bench that a band found at one extreme holds the target at the others.
     - The ring bench row drift_after_lock runs the band found at 1.89 V and -40 °C at 1.71 V and 125 °C and the reverse at each process corner. It was met on the schematic. On the extracted ring 750 MHz falls 20 to 23 mV outside the window at every corner (ring benches through `signoff sim`), so it is an open item.
   * - 4
     - Lock is declared on a ring that sits at its window end, over 1% off frequency, because a 64-cycle count cannot see it.
     - high
     - Also require every reference edge inside the window through both count windows before declaring lock.
     - Built in the sequencer. In the logic bench case band_gap, a band 1% off, every lock window counted 64 +-1 but none had every reference edge inside the window, and lock was not declared.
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

3. Review of the first transistor cut
=====================================

The first transistor cut was read as a designer reads it, and three short ring runs and one ring bench run at slow process, 1.71 V and -40 °C were made for it. The plan was revised in sections 2, 3, 4 and 6, and the revision was read again by a reviewer with no part in it (findings 18 to 22). The table gives each finding and the run that covers it now. Figures are given once, in the datasheet (README, section 5), each with its run.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - The ring ran at 667, 753 and 817 MHz at 1.71, 1.80 and 1.89 V with vctrl fixed (0.83 MHz per mV), because the loads' sources sit on vdd and every gate reference sat on ground.
     - high
     - Both filter capacitors and the tune ripple capacitor return to vdd, and the fixed loads' gate comes from a vdd-referenced diode (vfix) behind a cascoded sink.
     - Ring bench row supply_pushing (at most 0.1 MHz per mV at fixed vdd - vctrl), every corner. Met.
   * - 12
     - The stage-0 crossing moved from 0.69 V to 1.66 V over corners, and the locking range was lopsided (5.3/0.5 MHz at tt, 0/10.4 MHz at ff_cold).
     - high
     - A replica half stage and amplifier set the tail current so that the low level sits about 1 V below vdd at every corner. The injection shorts stage 0 through a pMOS switch, and a cross-coupled boost pair switched by the same pulse pushes the outputs apart, so that the average pull of the short is cancelled and the range lies on both sides. Every stage carries the switch and the pair, and only stage 0's are driven.
     - Ring bench rows injection_overdrive and locking_range_fast, locking_range_slow (7.5 to 15 MHz, found by bisection with the refbuf and pulse cell from a 50 ohm source). The schematic's fast side was over 15 MHz at tt and ff_cold. On the extracted ring, with the stages doubled, both sides lie between 11.25 and 13.9 MHz at every corner (ring benches through `signoff sim`). Met.
   * - 13
     - Gains read from 20 mV steps scattered by ±50%, and the true gain at the lock point ran from -530 to -1200 MHz/V, which put ff_cold's bandwidth over 4 MHz.
     - high
     - Kvco is fitted over 120 mV at five points around each ratio's lock point. The fixed loads flatten the gain, and the pump code follows a table by band and ratio, generated by scripts/pump_table.py from ring runs at the three corners.
     - Ring bench row loop_gain_spread (at most ±25%). Model bench rows bandwidth and phase_margin for each ratio at seven points across the window. Met.
   * - 14
     - At ss_hot the PFD error held 157 to 162 ps while vctrl still ramped at -1.2 to -1.4 mV/µs, because injection pins the phase while the integrator moves.
     - high
     - The loop bench takes its band, pump code and delay code from the sequencer's own searches around the model fitted at its corner, runs on past injection in 0.5 µs steps until vctrl's slope implies under 5% of the locking range, and prints the slope and the detuning held and still implied. The runs behind it found three more causes, now mended: the run started up to 7.5 ns off its 2 ns step (the reference is now placed from the run's own fb phase), the off units of the band bank floated and drifted the ring by 12 MHz over 2.3 µs at ss_hot (each off bit's bottom plate is now held by a keeper), the model placed the held crossing at the pulse centre with delays read into lumped loads (the ring bench now reads the held crossing, and the delay decks load each block with its real next stage), and the model took the injected ring's crossings as evenly spaced, while injection bends the cycle so that the divider clock comes about 140 ps late at tt (the ring bench now reads the bend at each half period after the held crossing, and the model's plant carries it, so the trim around the model allows for it).
     - Loop bench row injection_detuning (at most 25% of the locking range) and lock_corners.
   * - 15
     - The loop bench's band search stopped at band 7, so ff_cold locked at 1.18 V instead of near mid-window.
     - medium
     - The sequencer searches all 64 bands and ends with a count of the two neighbours. The bench no longer searches on its own.
     - Loop bench row vctrl_centre (within the middle half of the measured window).
   * - 16
     - The enable hold device loaded p0 only.
     - low
     - Every stage output carries the same hold device and injection switch, driven or tied off.
     - By construction in cells/ring.spice (ring_stage is placed four times). No bench measures the duty error yet (spur bench, open item).
   * - 17
     - The whole CI run took 51 minutes, mainly because the pump-swap fault reran the whole 4 µs loop.
     - medium
     - A loop run whose vctrl strays 0.2 V from its lock value stops there and reports no lock. The whole transistor loop, 37 to 55 minutes of transient a corner, is replaced in sign-off by the specification's two runs: a settling run with the oscillator and feedback divider behavioural, fitted at the corner, and ten reference cycles on transistors started in lock. Each bench makes its own block runs, and the extracted ring is simulated with its parallel devices merged.
     - Whole-run time recorded in the datasheet; loop bench rows divider_count and correction_sign for the transistor cycles.
   * - 18
     - The fixed loads' gates sat on vss, which alone left about 0.16 MHz per mV.
     - medium
     - The fixed loads' gate is vfix, referenced to vdd.
     - Ring bench row supply_pushing. Met.
   * - 19
     - Band 8 served 550 MHz at tt and 750 MHz at ff_cold, which need pump codes 4 and 1, so one code per band was +47%/-39% off.
     - high
     - The table is indexed by band and ratio.
     - Ring bench row loop_gain_spread; model bench bandwidth and phase_margin for each ratio.
   * - 20
     - With 8% band steps the middle-third rule was unreachable at ss_hot.
     - high
     - Six-bit bank of 1 x 1 µm MIM units on every output, steps of 2.5 to 3.4%, and the neighbour count at the end of the search.
     - Loop bench row vctrl_centre; ring bench band_overlap and drift_after_lock.
   * - 21
     - At 0.1 MHz per mV a 90 mV supply step leaves a 7.5 MHz locking range and the ring slips.
     - medium
     - The model checks a 90 mV step with a 1 µs edge from the measured pushing and locking range. A regulated ring supply is the fallback where it fails.
     - Model bench row supply_step (at most 150 ps).
   * - 22
     - The 100 MHz spur grows with the locking range, so an 18 ps budget gave -32.5 dBc at 27.9 MHz.
     - high
     - Locking range 1 to 2% on each side. The retrim in service holds the misalignment.
     - Ring bench locking-range rows. The spur bench is not built yet (open item).

4. Repairs of the first cut
===========================

Each repair of the review of the first cut has a row in signoff/nonivo.toml beside the included limits, which gates once met. The table names the row and the bench. Its figures are in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Repair
     - Row (bench)
     - Failing case it covers
   * - Supply pushing
     - supply_pushing (ring)
     - 0.83 MHz per mV in the first cut (findings 11, 18)
   * - Injection strength and common mode
     - locking_range_fast, locking_range_slow, injection_overdrive (ring)
     - 0.28 V of overdrive and a lopsided range (findings 12, 22)
   * - Gain spread and pump table
     - loop_gain_spread (ring); bandwidth, phase_margin (model)
     - Gain from 20 mV steps and one code per band (findings 13, 19)
   * - Band search and window
     - vctrl_centre (loop); band_overlap (ring)
     - Search stopped at band 7, 8% steps (findings 15, 20)
   * - Drift after lock
     - drift_after_lock (ring)
     - Second review, case 3
   * - Lock shown, not proven
     - injection_detuning (loop); lock_corners
     - vctrl still ramping under a pinned phase (finding 14)
   * - Supply step
     - supply_step (model)
     - Finding 21
   * - Headroom for extraction
     - range_high_headroom, range_high, range_low (ring); ring_fast_end (ring configuration)
     - An extracted ring runs at 0.45 to 0.8 of its bare schematic. The drawn ring ran at 0.61 to 0.64 of it with four-finger stages, and misses range_high at ss_hot and range_low at ff_cold (open items)
