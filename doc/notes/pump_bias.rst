bias
====

With standard pfet_01v8 mirrors the source-gate drop at 10 uA was 1.2 to 1.4 V, which put the gate line near 0.3 V at 1.71 V and left the ratio device of the beta multiplier with about 0.2 V. The mirrors and outputs were moved to pfet_01v8_lvt, whose drop is about 0.9 V.

With 4 um / 2 um core devices the output moved 15 %/V with supply, because the drain-voltage difference between the two branches of the loop is amplified by the loop. The core and the output mirrors were lengthened to 8 um / 4 um, which gives 9 to 12 %/V over the three corners.

The start-up sense device was first a full copy of the diode, so it released the kick once about 1 uA flowed and the core then grew slowly on its own. It was cut to a quarter copy, which holds the kick until about 4 uA, and the output now reaches 90% about 300 ns after en rises at tt. The rest of that time is spent slewing the 2 pF of mirror gates on the gate line.

The output of a constant-gm reference follows the mobility and the square of the resistor. It stays between 9.8 and 10.6 uA at tt, ss_hot and ff_cold, where the resistor corner offsets the mobility, but reads 6.9 uA at ss, -40 C, 1.71 V with resistors high and 15.4 uA at ff, 125 C, 1.71 V with resistors low. Consumers that need an absolute current must reference it themselves.

pump
====

The first DAC units ran in weak inversion (nMOS 4 um / 2 um, pMOS mirror 64 um / 2 um). Drain-induced barrier lowering made the source current 5 to 13% larger than the sink at code 0. The nMOS units were changed to 1 um / 4 um and the pMOS mirror to 80 um / 4 um, which brings code 5 within 2.8% over vctrl 0.5 to 1.3 V at tt. At code 0 both currents stay within 4% of nominal, but they differ by up to 5.6% at vctrl 0.5 V.

At code 15 the source current fell 15% at vctrl 1.3 V, because two 2 um steering switches in series dropped 0.3 V at 80 uA. The switches were widened and the series enable switches were removed, which leaves 3.5% at 1.3 V.

The first cell drove each switch pair straight from the pfd pairs, with the vctrl switch of one side on upb-type timing and of the other side on the opposite one. The vctrl and dummy switches overlapped on one edge and left a gap on the other, differently on the two sides, so a 200 ps dn pulse delivered 3.5 to 4.7 fC where the same up pulse drew 5.6 to 6.6 fC, and simultaneous 200 ps pulses left -1.5 fC on the filter. Each side now makes its own lead and lag pair from one input (upb for the sink, dn for the source), so both sides lose the same overlap charge. The net charge of simultaneous 200 ps pulses is now 0.06 to 0.08 fC at tt and at most 0.85 fC at the corners. The inputs up and dnb are not used.

A series enable switch in the vctrl path gave that path more resistance than the dummy path, so the current-source node moved about 30 mV on every steering edge. Removing it alone left the vctrl switch toggling onto a floating node while en was low, and vctrl drifted 0.58 mV in 1 us of dn pulses. en now gates the first gate of each drive (NAND for the source, NOR for the sink), which parks both sides on the dummy, and the drift is below 10 uV.

The preset buffer first used lvt pMOS loads. The output device leaked 16 nA into vctrl at 125 C with pre low, which is 0.28 mV/us on the held filter and about 19 ps of static phase offset in lock at ss_hot. Standard-threshold loads leak 0.2 nA.

The preset buffer does not bring vctrl within 20 mV in 1 us. It is a single-stage amplifier with a transconductance near 1 mS, and its output resistance of about 1 kOhm forms a divider with the 10 kOhm filter resistor while C1 charges (R C1 is 0.72 us at tt and 0.94 us at ss_hot). vctrl is 24 to 30 mV off the preset level at 1 us at tt and 35 to 47 mV at ss_hot, and reaches 20 mV after 1.1 to 1.3 us at tt and 1.6 to 1.8 us at ss_hot. Doubling the tail current only brought the error at 1 us to 15 mV. pre must be held about 4 us for a release step below 2 mV at tt; after 5 us the step is 1.6 mV at tt and 7.8 mV at ss_hot. A two-stage class-AB buffer would be needed to meet 1 us.

The dummy follower can source or sink only its 10 uA tail. If up or dn is held for more than about a third of each cycle at code 5 (an eighth at code 15), the dummy drifts toward a rail and the current source nodes dump charge into vctrl when the steering returns. This only happens during acquisition.

At ff, 125 C, 1.71 V the up and down currents differ by up to 8.1%, at vctrl 1.3 V, where the source mirror has 0.4 V left. This is above the top of the tuning window at 1.71 V.

The bench first read the supply from a vector named vdd, which in a dc sweep plot is the node voltage over the sweep, so the nominal current became a vector and the deviation read 44%. The supply is now passed as the parameter vsupply.

Integrating the current of the ammeter between pump and filter gave charges that moved with the maximum time step, because trapezoidal integration rings on that branch current. The charge per comparison is now read from the voltages on C1 and C2, with their values taken from the ac analysis of the same run.

lpf
===

The kit's MIM subcircuit declares a mult parameter but does not use it, so an instance with mult=40 gave 1.8 pF instead of 72 pF. The units use the instance multiplier m, which ngspice applies to the whole subcircuit, and the filter measures 10.02 kOhm, 72.0 pF and 2.42 pF at tt with the wire loads.
