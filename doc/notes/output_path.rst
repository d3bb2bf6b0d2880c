d2s
===

The first slicer took its output from one of the two restoring inverters, and the cross-coupled pair between them was a quarter of their strength. The output followed the trip point of that one inverter, and the duty cycle was 51% at tt with rising edges of 110 ps. The restoring inverters were moved to a trip point near mid-supply (1.5 um / 0.6 um), the cross-coupled pair was raised to half their strength, and the output inverter was widened to 4.8 um / 1.4 um. This gives 49.8 to 50.4% at tt and edges near 60 ps.

With a 40 uA tail and full-current cross mirrors the slicer drew 0.31 to 0.33 mW at 750 MHz, over its 0.3 mW budget. The tail was cut to 30 uA, the cross mirrors run at half current and are mirrored up two times in the nMOS, and the dummy inverter that balances the two restoring inverters was replaced by a pure gate load (MOS devices with drain and source tied to their rail), so it no longer switches its own drains. The slicer now draws 0.29 mW at tt.

A 1 um / 1 um bias diode held ib at 0.88 V, above the range the bias cell is designed for. The diode was widened to 2 um / 1 um and the tail mirror to 6 um / 1 um, which puts ib at 0.78 V at every corner.

At ss_hot the duty cycle still drifts to 48.8% for a small swing at 1.5 V common mode, because the trip points of the restoring inverters move with the process. This is inside 50 +- 2% but uses most of the margin, and mismatch has not been simulated. The falling edge is 86 ps at ss_hot, above the 80 ps target, against 60 ps at tt.

mux
===

One ring phase made ngspice abort the transient without any message when the maximum step was 10 ps. With a 20 ps maximum step every case completes. The bench now checks that each transient reached its stop time, because a silent abort would otherwise leave the measurements of a short run.

rst clears the ring-side flops asynchronously, because the ring clock may be stopped. This can cut a running ring pulse short. The sequencer must therefore select the reference and wait for ack before it asserts rst while the ring clock is passed. The reference-side enable is set by the next falling reference edge, not by rst itself, so the reference always returns with a full pulse.

outbuf
======

The first output stage (80 um pMOS, 36 um nMOS) gave 157 ps rising edges into 1 pF. The pMOS was widened to 100 um, which gives 131 ps at tt and 155 ps at ss_hot.

The output was then 0.9% shorter high than the input, because the rising path through the chain was 12 ps slower than the falling path. The third-stage pMOS was reduced from 22 um to 19 um, which brings the distortion to +0.1% at tt, 0.0% at ss_hot and -0.25% at ff_cold.

In the first bench the end of the averaging window was read as the fifth rising edge after a crossing that was itself the delay reference. A measure whose delay falls exactly on a crossing skips that crossing, so the window held five periods instead of four and the frequency read 600 MHz. The window now ends at the fourth rising edge.
