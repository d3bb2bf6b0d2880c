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
     - Pulse development bench at tt, ss_hot and ff_cold. Spur bench rows spur_50m and spur_100m at every corner (met, README section 5.11).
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
     - Injection at 3 us, stop at 4 us. A 100 ns slice at ss_hot is timed first. The settling run now turns injection on when the sequencer's trim does around the model (5.18 us at tt) and stops 1.3 us later (design notes, section 36).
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
     - Spur bench: spur_50m is the worse of the closed loop's sideband and the in-phase sum of the pump and ring terms, and spur_50m_mismatch runs five samples with mismatch in every block (met, README section 5.11).
   * - 6
     - The injection window spans about two ring cycles, so a glitch near the expected edge injects at a ring peak.
     - medium
     - After trim, gate the pulse with a window shorter than half a ring period, centred on the wanted crossing.
     - Built in the pulse cell and the sequencer (inj_narrow). Window bench rows window_stray_pulses and window_missed_pulses at every corner: every true pulse passes, but the extra edge 1 ns early is not stopped (open, design notes section 38).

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
     - By construction in cells/ring.spice (ring_stage is placed four times). The spur bench prints the held crossings' rising-less-falling difference and the ring term at 50 MHz (README section 5.11).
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
     - Model bench locking-range rows and spur bench row spur_100m at every corner (README section 5.11).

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

5. Review of the drawn ring, the sequencer and the model
========================================================

The landed design was read as a designer reads it: the cells, the top level, the RTL, the benches, the model, the sign-off configuration and the datasheet's figures. Four short schematic ring runs at ss_hot and ff_cold, with three, four and five fixed-load fingers, were made for finding 26, and the whole sign-off was run again on a clean clone. The plan was revised in sections 2 to 5, and the revision was read again by a reviewer with no part in it (findings 31 to 35). Findings 36 to 39 come from transistor runs on the extracted ring: the ten transistor cycles of the tt loop bench run again for 1.25 µs with a 90 mV supply ramp or one extra reference edge, and the loop bench at one supply and temperature inside the specification's ranges. No requirement was eased. "Not built yet" means that the fix is a later part of the work, and the test column names the row that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - The sequencer cannot be wired to the analog top. It reads clk_ref, fb, fbq and win, but the top keeps fb and the buffered reference inside, takes win as an input that feeds only the pulse cell, and no cell makes fbq or win. Wired as it stands, the loss-of-reference flops (clocked by fbq) never clock, and every transistor loop run has win tied high, so the pulse is never gated.
     - blocking
     - fbdiv decodes fbq and win on ring edges, and the top brings out every signal the sequencer reads. A test matches the ports, and a co-simulation bench (d_cosim) runs the sequencer against the transistors.
     - Not built yet; a port-matching test, and transistor bench rows lor_transistor_periods and glitch_pulses at every corner.
   * - 24
     - On a loss of reference the sequencer presets vctrl to mid-window, so the kept clock jumps to the band's window-centre frequency: 624 against 550 MHz (13.5% fast) on band 63 at ff_cold, about 3% at ss_hot.
     - serious
     - vctrl is held. After a long loss it is walked toward the slow end only.
     - Not built yet; model-with-logic row holdover_overspeed_pct at every corner, and logic bench cases.
   * - 25
     - The loop bench took the slope-implied detuning as 2π f e fL while the plant pulls by fL sin(4π e), so its share was half the true one: 26.6% at tt is 44.7%. With injection on, the loop is first order with τ = 4π f fL C / (abs(Kvco) Icp f_cmp) = 14.5 µs at tt, and the settling run stops 1.5 µs after injection; its extrapolated end grew from 45% to 67% between 4.5 and 5.5 µs.
     - blocking
     - The detuning is read through the plant's own relation, tested against a plant run. The model runs the injected loop for five time constants, and the held detuning on transistors becomes a row.
     - Loop bench row injection_detuning, now computed from the plant's own held-phase relation. A model run of the injected loop over five time constants with the in-service retrim acting (model bench figures of the settled vctrl and the held detuning). A unit test against a plant run. The settling run now turns injection on when the sequencer's trim does and places its pull where the pulse falls into the ring (design notes, section 36).
   * - 26
     - The extracted ring runs at 0.61 to 0.64 of its schematic and covers 1.52 to 1 over corners (band 0 at ss_hot 792.6 MHz, band 63 at ff_cold 520.8 MHz), where 1.6 to 1 is needed. Half of each output's 64 to 66 fF is fixed, so more bank capacitance costs the fast end. On the schematic (33 fF a net), five fixed-load fingers in place of four raised band 0 at ss_hot from 910.7 to 1008.6 MHz, and three lowered band 63 at ff_cold from 438.8 to 360.4 MHz.
     - serious
     - A coarse range of fixed-load fingers, each switched between vfix and vdd, searched before the band.
     - Not built yet; ring bench rows range_low, range_high and range_high_headroom at every corner and crossing.
   * - 27
     - The sequencer draws 3.41 mW routed against 1 mW, and the part 14.06 mW against 14 mW. 243 flops and their clock tree at 100 MHz take 1.86 mW with every data input still.
     - serious
     - Sequence, timers and windows on a slow clock from the reference, or gated once locked. Loss of reference and the bus stay on the fast clocks.
     - Not built yet. Two gating attempts outside the repository read 2.67 and 3.39 mW in the flow bench (design notes section 39); row logic_power and the total-power goal stay open.
   * - 28
     - Two of five mismatch samples at tt read 54.8 and 58.7% output duty while the stage-3 difference stays at 49.2 to 51.4%. The slicer's comparator node is pulled down one minimum-size mirror later than it is pulled up, and slews in 170 to 290 ps.
     - serious
     - A duty-cycle corrector that senses the output and trims the slicer.
     - The duty-cycle corrector is not built. The slicer's comparator paths now run at four times the pair's current with a 0.4 µm pull-down mirror, and the output bench's five samples at tt read 48.8 to 52.5% (row duty_mismatch met; design notes section 40).
   * - 29
     - Sign-off of commit 7ed9cd1 took 81 minutes against the 30-minute aim and a 120-minute hard limit: three benches characterise the ring and bisect the locking range at every corner, and the faults rerun the loop and model benches. In a clean-clone run with three to six more ngspice processes on the machine, the mux bench was stopped at its 20-minute limit and the ring and model benches at their 90-minute limits, so every row of those benches read not measured, and the whole run passed two hours.
     - serious
     - Each bench measures by the cheapest run that gives its figure. The ring's injection rows move to the model bench, faults run on the shortest bench, and each bench's limit is at least twice its time inside a whole run.
     - Each bench prints its wall time and its ngspice run count. The whole continuous-integration run's time and the slowest benches are recorded in the datasheet (section 7, Sign-off).
   * - 30
     - The block measurements imported the ring and loop benches, closing a circle of three files, so the measurement layer depended on the benches above it.
     - low
     - Block measurements in nonivo/.
     - By construction: the ring runs and the pulse and divider delays live in nonivo/ (nonivo/ring.py, nonivo/delays.py), and the co-simulation runner sits beside the sequencer harness in benches/sequencer/. Nothing in nonivo/ or model/ imports a bench.
   * - 31
     - The closed loop holds a detuning Δ = fL sin(4π f m), and the 100 MHz sideband is Δ x 10 ns, so -30 dBc allows 3.16 MHz whatever fL is; at fL = 14 MHz the old bound of a quarter of the locking range already fails it. A 90 mV step at 0.1 MHz per mV adds 9 MHz, which with 2.75 MHz held exceeds an 11 MHz range. The ten transistor cycles hold 34.7 ps at ss_hot, about 4.1 MHz, a -28 dBc spur. The plan's spur formula used sin(2π f m).
     - serious
     - Held detuning at most 1.5 MHz (about 12 ps of m). Spur formula with sin(4π f m). The retrim reads the drift with injection gated off, which sees m. The spur bench measures at the held detuning.
     - Loop bench row injection_equilibrium_mhz (at most 1.5 MHz at every corner). The spur bench draws its closed run to the steady-state vctrl from the held phase's measured sensitivity (spur_100m, README section 5.11).
   * - 32
     - One fb count in 1.28 µs is 11.7 MHz, so a 100 mV step at ss_hot (32.7 MHz) reads 2, 3 or 4 counts (-28%, +8%, +43%). A pump code corrected from it leaves the spread at 0.68 to 1.36, and a one-count reading asks for 2.2 times the current.
     - serious
     - No gain correction from fb counts. The model bench runs at the passive crossings, and only where its rows miss is the gain counted in ring cycles by a gated TSPC counter.
     - Not built yet; model bench rows bandwidth and phase_margin at the crossings.
   * - 33
     - The reference clock and anything derived from it stop with the reference, so a holdover timer or walk on that clock never runs, and the last edges of a decaying reference can leave a slow domain half updated.
     - blocking
     - Timer and walk in the fb domain. The slow clock is gated glitch-free on loss, and its domain is reset before restart.
     - Not built yet; logic bench cases for a long loss and a decaying reference.
   * - 34
     - A walked ring never qualifies the returning reference. Windows tiled on fb hold two reference edges every 1/δ windows when the ring is δ slow, so sixteen good windows in a row need δ under 6%. After the walk at tt the ring is 16.7% slow (every sixth window bad), and a clean reference is never taken back.
     - blocking
     - Qualify on the reference's own regularity: ring cycles counted between reference edges, sixteen periods agreeing within one cycle.
     - Not built yet; logic bench case with a long loss, the walk, a clean return and relock.
   * - 35
     - Range search 2.56 µs, gain counts 2.56 µs, slow-clock hand-offs 2.8 µs and a trim whose 16 samples come 80 ns apart on ref/8 (16.3 µs) give 44.5 µs against 40 µs, and a 20 µs lock timeout from reset would fail every part.
     - serious
     - Trim majority in the fast domain (0.4 µs a trial), timeout counted from the end of the band search, lock budget rewritten at 32 µs.
     - Not built yet; model-with-logic row lock_time.
   * - 36
     - At one supply and temperature inside the specification's ranges, the sequencer around the model locked on band 20 while the bench's block runs had measured bands 17 to 19, so the bench stopped after 42 minutes with every lock row unmeasured. Run by hand on band 20's measured curve the loop held lock (41.6 ps), but the detuning share read 27.7% (with the 2π form) and the output duty 53.7%.
     - serious
     - A bench measures the band the sequencer settles on, whichever it is.
     - The loop bench measures the band the sequencer settles on when its block runs did not.
   * - 37
     - A 90 mV supply ramp over 1 µs on the ten transistor cycles at tt held 266 ps of PFD error and moved the output 225 to 230 ps, where the model bench gives 109 ps for the same step (limit 150 ps). The transistors held 0.2 of a cycle without slipping, past the 0.125-cycle peak of the model's sin(4π e), so the held phase against detuning is not a sine.
     - serious
     - Measure the held phase against detuning on transistors (one slow detuning ramp a side gives the whole curve and the slip point) and use that curve in the model, the spur budget and the supply-step row. Confirm the step once on transistors.
     - The held-phase curve from one slow detuning ramp a side (model and loop benches), used by the plant, the settling run's oscillator and the supply-step row. The ramp held 0.13 cycles at tt before it slipped, like the sine, so the 0.2 cycles of the supply ramp is not the curve's. The transistor ramp, run once a corner (make supply-ramp), moved the output 176 to 506 ps, because the pulse delay follows the supply (-2.49 ns/V at tt). The model now carries that slope. The pulse cell's bank now discharges through a resistor to a trip point that hardly moves with the supply (-0.26 ns/V at tt), and the model's step reads 76, 121 and 54 ps (met), while the transistor ramps move the output 138 to 222 ps, which the model's missing output-path and divider slopes leave open (design notes, sections 33 and 35).
   * - 38
     - One extra reference edge 1 ns before a true one, injection on, tt: the pulse cell put no pulse into the ring, but refdiv counted the edge and ref2 moved by 10 ns. With no logic acting, the pump ran the ring about 4% fast for 230 ns (7.1 ring periods) and left the loop pinned about 470 ps off 1 µs later, vctrl 37 mV from its lock value.
     - serious
     - The loss-of-reference path on transistors holds the pump within the glitch's own window, so the ring keeps its frequency, and then relocks.
     - Not built yet; glitch case of the co-simulation transistor bench: no pulse, and the ring frequency within 1% through the next microsecond.
   * - 39
     - In the run of finding 36 the step from band 19 to band 20 was 14.2 MHz at the window centre, where its neighbours stepped 3.4 to 4.4 MHz: about three steps at the bit-2 carry.
     - low
     - Bank weights checked in the extracted ring. The ring bench prints the largest band step against the median.
     - Not built yet; ring bench row of the largest band step against the median.

6. Review of injection in service
=================================

The landed design after the held-injection work was read as a designer reads it: the pulse cell with its resistor-discharge delay and ring-phase window, the slicer, the top level, the sequencer's narrow-window and retrim logic, and the window, spur, model and loop benches. The whole sign-off was run again on a clean clone, and its logs, parameter files, co-simulation results and window waveforms were read. No requirement was eased. Rows 43 and 44 are built by the work that follows injection in service, and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 40
     - With narrow high the pulse cell's gate node fell no lower than 1.08 V at tt and 1.48 V at ss_hot, and the window bench counted the same stray pulses with narrow high as low (2, 1 and 2). The early edge started the ramp, its 150 ps low gap did not precharge the bank again, and the pulse landed about 1 ns early in place of the true one, which the missed count left out as a touched edge. A window made from ring phases repeats every half ring cycle, where the early edge lies 90°, 54° and 18° from the true one at 750, 650 and 550 MHz.
     - blocking
     - The feedback divider decodes a wide window (two ring cycles) and a narrow window (one ring cycle) around each expected reference edge from its own count, on both ring edges, and the pulse cell's gate latch samples the selected one at the reference edge. The ring-phase latch is gone.
     - Window bench rows window_stray_pulses and window_missed_pulses at ratios 11, 13 and 15, centred and detuned 3 MHz either way, with extra edges 1 and 2 ns early and two runts; a true pulse moved by more than 100 ps counts as missed. Edges 0.5 ns early and 0.3 ns late are printed. The loop bench's ten transistor cycles raise the narrow window three pulses after injection.
   * - 41
     - In the model bench's injected run at tt the retrims stepped the code 66, 65, 64 and the held detuning grew to about 4 MHz. The retrim at 107.4 µs gated injection for three cycles, the ring drifted 0.12 of a cycle, the narrow window stopped 9 pulses, the PFD error ran from 172 to 3378 ps, and loss of lock handed the output back to the reference. At ss_hot the same happened at 64.5 and 127.3 µs. The failed sequencer checks were printed only as log lines.
     - blocking
     - The retrim drops the narrow window for the wide one and raises it again 20 injected cycles after its last gap. The code moves only after three retrims in a row read the same sign, the first and last 42 µs apart, longer than the 22 to 28 µs time constant.
     - Model bench row sequencer_check_failures at every corner. Logic bench case retrim_held, a retrim with 4 MHz held.
   * - 42
     - The ramp tripped one gate-source drop below a diode stack, so the delay followed the threshold. The 127-code range was 1.54, 2.47 and 0.95 ns and the LSB 12.2, 19.4 and 7.5 ps (tt, ss_hot, ff_cold). At 550 MHz and ff_cold, code 64 reached 458 ps upward against the 455 ps that a quarter ring period needs, and at ss_hot half an LSB was about 1.7 MHz of held detuning against 1.5 MHz.
     - serious
     - The ramp trips at a fixed fraction of vdd, set by a res_high_po divider, through a replica of the detector's gate-source drop, so the delay follows R x C. The code has an eighth bit and the trim starts at code 128. A sink of three replica currents from the trip level holds the supply slope down, and the code reaches the bank through a latch a bit that is open only from the pulse until ref falls, so a code step no longer kicks the ring.
     - Model bench rows pulse_lsb (at most 11 ps) and pulse_reach (at least 500 ps from code 128 either way) at every corner, and supply_step (137.7 ps at ss_hot in a model bench at that corner). The delay table at ff, 1.71 V, -40 °C (make pulse-table), recorded in the datasheet with the lateness of the first pulse after a code step (13.5 ps at tt) and after the enable, which stays open (pulse_code_step_kick).
   * - 43
     - The spur bench draws vctrl to the steady state implied by its own trim and reads 140 ns, about 0.5% of the injected time constant, and never runs a retrim. In the model's in-service runs the held detuning reached about 4 MHz, which by Δ x 10 ns is -28 to -29 dBc at 100 MHz.
     - serious
     - Spur bench at the code and held detuning where the in-service retrim leaves the loop, pump offset from its own closed deck; five mismatch samples at ss_hot as a recorded make target.
     - Spur bench rows spur_50m_in_service and spur_100m_in_service at every corner, the ring held at the slowest and fastest detuning of the model's five injected time constants with the retrim acting (-36.4 dBc worst, tt). The make target at ss_hot with samples is not built.
   * - 44
     - The loop bench prints one supply figure (11.08 mW at tt) and the routed sequencer draws 3.23 mW, 14.31 mW against 14. The output buffer's load alone is 2.43 mW and the four slicers 1.14 mW, although only one slicer drives the output and one feeds nothing.
     - serious
     - Each block on its own supply in the loop bench, a power table by block in the datasheet, unused slicers reduced to what loads the ring alike, and the sequencer on a slow clock.
     - Not built yet; loop bench power by block and the total-power goal.
   * - 45
     - Output duty 46.5% at ss, -40 °C: fixed slicer skews did not track process and temperature.
     - low
     - Output slicer of two complementary halves on stage 3.
     - Duty 47.55 to 51.30% over 20 ends; injection_equilibrium 2.05 MHz at ff_cold, listed (design notes, section 51).
