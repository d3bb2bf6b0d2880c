refbuf
======

The first Schmitt trigger used a 0.5 um stack and minimum-length feedback devices. Its upper threshold sat at 1.4 V and its delay near 1 ns, because the feedback nMOS overpowered the long stack. The stack was shortened to 0.2 um (pMOS) and 0.3 um (nMOS) and the feedback devices were lengthened to 1.5 um and 2 um.

A 20 ns threshold ramp read 0.4 V of hysteresis, because the buffer delay adds to each measured threshold on a fast ramp. The bench ramp was slowed to 200 ns a side, which reads 0.24 V at tt.

The lower threshold stays near vdd minus the pMOS threshold (0.77 V at tt) and hardly moved when the pMOS stack was widened from 1.26 um to 2 um, since the pMOS stack only conducts below that point. The stack is 1.6 um wide in the cell. The upper threshold is therefore set with the length of the feedback nMOS, which gives 0.24 V of hysteresis centred at 0.89 V.

A 3 um / 1.5 um output inverter gave 150 ps rising edges into 35 fF. It was raised to 8 um / 3.5 um behind a 2 um / 1 um predriver, which gives 69 ps at tt and 86 ps at ss_hot.

pulse
=====

The pulse-width chain of three inverters at 0.5 um length gave 437 ps at tt and 608 ps at ss_hot, and 0.3 um gave 219 ps, so the width does not scale linearly with length. A length of 0.38 um gives 300 ps at tt, 408 ps at ss_hot and 233 ps at ff_cold.

With a 12.5 ps LSB at tt the range at ff_cold would be about 930 ps, only 2% above the 909 ps that the trim needs. The 1 x 1 um MIM unit loses 25% of its value at the low capacitance corner, because the edge shrink of the capacitor model weighs heavily on a small plate, and the ff devices at -40 C charge the ramp faster as well. The ramp pMOS was sized for a 13.3 ps LSB at tt instead, which gives 987 ps at ff_cold.

In the first bench the supply power was stored with let after a transient run and read after the next one, and it was lost. ngspice puts such vectors in the plot of the run that was current, so the bench now stores its results in vectors made before the first run.

A comparison written with ">" inside a let statement is taken by the ngspice control shell as output redirection. It wrote an empty file named 0 into the working directory and left the vector unset. The benches write their conditions with gt and lt.
