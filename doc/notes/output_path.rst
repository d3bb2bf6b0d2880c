d2s
===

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

mux
===

The mux contains three falling-edge master-slave flops and one OAI22 gate, 71 transistors in all against 154 in the first version. The ring flop is clocked by clk_pll and sets en_pll when sel is high and the reference path is off. The reference flop is clocked by clk_ref and sets en_ref when sel is low and the ring path is off. Each enable therefore changes only while its own clock is low, and the OAI22 gate passes clk_pll & en_pll | clk_ref & en_ref without slicing a pulse. A third flop on clk_ref samples en_pll and drives ack.

Each side has one synchronising flop instead of two. A marginal sample in the ring flop must resolve within the low half of a ring cycle, about 0.55 ns at 750 MHz once the clock-to-output delay is taken off, where the first version allowed one and a half cycles. A sample still unresolved at the next rising edge gives a runt on clk. The mux switches only a few times per lock sequence, so the exposure is small, but the failure rate has not been simulated. The reference-side flops have half a reference period (5 ns) to resolve. Every master closes a full-strength clocked feedback loop, so a marginal sample regenerates as fast as in a normal cross-coupled pair. The slaves are held by weak keepers (0.42 um / 2 um), because either clock can stop in either state.

rst clears en_pll through the ring slave and forces the ring master off, so it needs no clk_pll. This can cut a running ring pulse short. The sequencer must therefore select the reference and wait for ack before it asserts rst while the ring clock is passed. rst also forces the reference master on, and en_ref follows as soon as the reference slave is open, which is only while clk_ref is low. The reference therefore always returns with a full pulse.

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

outbuf
======

The first output stage (80 um pMOS, 36 um nMOS) gave 157 ps rising edges into 1 pF. The pMOS was widened to 100 um, which gives 131 ps at tt and 155 ps at ss_hot.

The output was then 0.9% shorter high than the input, because the rising path through the chain was 12 ps slower than the falling path. The third-stage pMOS was reduced from 22 um to 19 um, which brings the distortion to +0.1% at tt, 0.0% at ss_hot and -0.25% at ff_cold.

In the first bench the end of the averaging window was read as the fifth rising edge after a crossing that was itself the delay reference. A measure whose delay falls exactly on a crossing skips that crossing, so the window held five periods instead of four and the frequency read 600 MHz. The window now ends at the fourth rising edge.
