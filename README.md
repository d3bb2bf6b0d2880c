# Nonivo

Nonivo is a 550 to 750 MHz clock generator for SKY130 at 1.8 V (1.71 to 1.89 V) and -40 to 125 °C. A 100 MHz reference is injected into a four-stage differential ring that runs at 5.5, 6.5 or 7.5 times its rate. Every rising reference edge fires a short pulse into a pMOS switch across one ring stage, with a cross-coupled boost pair that balances its pull, and because successive pulses meet crossings of opposite polarity, the half-integral ratio still locks. A charge-pump loop at 50 MHz (reference divided by two, feedback divided by 11, 13 or 15) sets the frequency, and the injection suppresses the ring's phase noise out to its locking range. A SystemVerilog sequencer powers the part up, finds its band, locks, trims the injection delay and hands the output from the reference to the PLL.

Every analog block is a hand-written SPICE subcircuit on the kit's devices. The ring, with its band banks, injection switches and replica bias, is also drawn in Magic from the kit's device generators, and every bench simulates its extracted netlist. The loop locks in ngspice with injection on at every corner, in a settling run with the oscillator and feedback divider behavioural and in ten reference cycles with every block on transistors, and a phase-domain model in Python, fitted at each corner from the blocks' own runs, predicts its bandwidth, margin, jitter and lock time. Section 8 lists what is open.

## 1. Block diagram

The signal path is shown below. Each analog box is one cell in `cells/`, `netlist/nonivo.spice` wires them, and the sequencer (`rtl/`) drives the codes and enables.

```
 ref_in ──► refbuf ──┬──► refdiv ÷2 ── ref2 ──► pfd ──► pump ──► lpf ──► vctrl ──► tune ── biasn
 (Schmitt)           │                  │        ▲        ▲                 │                 │
                     │              retime ◄── fb │      code               ▼                 ▼
                     │                  ▲         │               band ──► ring (4 stages) ◄──┘
                     │                  └── fbdiv ÷11/13/15 ◄── d2s ◄──── stage 1  │
                     ├──► pulse ── inj ──────────────────────────────────► stage 0 │
                     │   (8-bit delay, windows from fbdiv)                         │
                     │                                      d2s_out ◄──── stage 3 ─┘
                     │                                       │
                     ├───────────────────────────────────► mux ──► outbuf ──► clk_out (1 pF)
                     │
                     └──► ctrl (sequencer, registers, band counter, loss of reference)
                           drives band, pump code, delay code, ratio, enables, preset and mux select

 bias (constant-gm with start-up) feeds tune, ring, the four slicers and the pump.
```

The oscillator gain is negative (raising vctrl weakens the pMOS loads), so the one loop inversion sits in the pump, where pfd up sinks current from vctrl. Both filter capacitors, the tune ripple capacitor and the gate of the ring's fixed loads are referenced to vdd, like the loads' sources, so a supply step moves the ring little at fixed vdd - vctrl.

## 2. Ports

The analog top level (`netlist/nonivo.spice`, subcircuit `nonivo`) has the ports below. The sequencer drives every control port in the product, and the benches drive them as preset codes.

| Port | Direction | Function |
|---|---|---|
| ref_in | in | 100 MHz reference |
| clk_out | out | output clock, drives 1 pF |
| vctrl | analog | filter node, brought out for the benches |
| band0..band5 | in | ring band code, band5 most significant, higher code slower |
| pcode0..pcode3 | in | pump current code, 5 µA x (code + 1) |
| dcode0..dcode7 | in | injection delay code, 256 steps of at most 11 ps |
| ratio0..ratio2 | in | feedback ratio 11, 13 or 15 |
| bias_en, ring_en | in | bias and ring enables |
| pump_en, pre | in | pump enable (low holds the filter) and preset of vctrl to mid-window |
| inj_en, narrow | in | injection enable, and the select of the divider's narrow window in place of its wide one after the trim |
| fbq, win | out | the feedback divider's quarter-period clock and wide window, for the sequencer |
| refdiv_rst | in | reset of the reference divider |
| mux_sel, mux_rst, mux_ack | in, in, out | output mux select, power-on reset and acknowledge |
| late | out | retime flop, fb later than ref2 |
| vdd, vss | supply | 1.8 V and ground |

The sequencer `nonivo_ctrl` runs on the buffered reference. Its ports are listed below. Every input from another clock passes a two-flop synchroniser.

| Port | Direction | Function |
|---|---|---|
| clk_ref, rst_n | in | reference clock, asynchronous reset (low) |
| fb, fbq, win | in | feedback clock, a 50% clock rising a quarter reference period before fb, divider window |
| late, mux_ack | in | retime flop and mux acknowledge |
| bus_we, bus_addr[1:0], bus_wdata[15:0], bus_rdata[15:0] | in, out | register bus on clk_ref |
| bias_en, ring_en, pump_en, pump_pre, inj_en, inj_narrow, refdiv_rst, mux_sel, mux_rst | out | analog enables; inj_narrow drives the top level's narrow |
| band[5:0], pcode[3:0], dcode[7:0], ratio[2:0] | out | codes |

## 3. Registers

The registers are written and read over the synchronous bus. A write of an unsupported mode or ratio is refused, sets the bad-write flag and changes nothing.

| Address | Register | Bits |
|---|---|---|
| 0 | MODE | [1:0] mode (0 bypass, 1 integer, 2 injected), [3:2] ratio (0 for 11, 1 for 13, 2 for 15), [4] restart (write) |
| 1 | BAND | [5:0] band (reads the band in use), [6] override |
| 2 | DELAY | [7:0] delay code (reads the code in use), [8] override |
| 3 | STATUS | [3:0] state, [4] locked, [5] calibration failed, [6] trim failed, [7] loss of reference (sticky, write 1 to clear), [8] bad write (write 1 to clear), [12:9] pump code |

Reset leaves the part in injected mode at ratio 15 with no override.

## 4. Operation

After reset the output runs on the reference. The sequencer powers the bias for 2 µs and then searches the band with injection off and vctrl preset to mid-window. The search is binary over all 64 bands, counting fb cycles in windows of 64 ref2 cycles, and ends with a count of the two neighbours of the band found. Band 0 short of the target at the preset, or band 63 past it, goes to lock on its own when its count lies within 10 of the target, because the window can pull the ring 6 to 11 counts from its centre; further off, calibration fails at once, and a band that the loop cannot pull in fails at the lock deadline. The pump code then comes from a table indexed by band and ratio, generated from ring runs at the three corners, which holds Icp x |Kvco| / N near its nominal value. Lock is declared when two successive windows count 64 ± 1 and every reference edge falls inside the divider window. After 1 µs in integer lock the pump is held, injection is turned on at delay code 128 of 256, and the delay is trimmed by steps of 8 toward the loop's phase and three halvings, reading the retime flop as the majority of 16 samples. The pump is released with injection on, and the mux moves to the PLL after its acknowledge. A trim that reaches either end of the code range leaves the part locked in integer mode, with the trim-failed flag set.

In service the sequencer retrims every 20.48 µs. It holds the pump, drops the narrow window for the wide one and gates injection for three reference cycles in each of four rounds, reading the direction the free ring drifts. The narrow window returns eight cycles after the retrim ends, 20 injected cycles after its last gap, because with 4 MHz held the ring drifts about 0.12 of a cycle in a gap, which the narrow window would refuse. The held detuning follows a code step only over the injected time constant (22 to 28 µs), so the code moves one step only after three retrims in a row read the same sign, the first and last 42 µs apart.

Loss of reference is counted in the fb domain, in two windows per fb period bounded by the edges of fbq, and any window whose reference count is not one asserts it. Injection is gated off and the pump held at once, vctrl is parked at mid-window by the preset, and the output stays on the ring. The returning reference is taken back after 16 good cycles (counted against the parked ring, or on its own where the ring has stopped), the mux returns to the reference, refdiv is reset and the part relocks from the band search. Every mode change or restart first selects the reference and waits for the mux's acknowledge. A chip reset cannot wait, so the mux delays its own reset (section 5.7).

The pulse cell fires only inside a window that the feedback divider decodes from its own count and that the cell samples at the reference edge: the wide window, about two ring cycles around each expected reference edge, during the trim, and after a successful trim, when the sequencer raises inj_narrow, the narrow window, one ring cycle around each expected edge (section 5.12).

### 4.1 Integration

The part runs from one 1.8 V supply (1.71 to 1.89 V) for the analog blocks and the sequencer, and takes a 100 MHz CMOS reference at ref_in. clk_out is specified into 1 pF and carries the reference until the sequencer has locked and trimmed, then the ring clock. Every mux handover keeps its shortest pulse at 550 ps or more (mux bench, section 5.7, schematic), so a clock tree can be fed from it from reset. The register bus is synchronous to the buffered reference, so the SoC must write it from that clock domain or through its own synchroniser. STATUS reports lock, calibration and trim failures, and a sticky loss-of-reference flag. The model puts the lock 20.4 to 23.6 µs after reset at the sign-off corners (section 5.2), within the 40 µs of the specification.

Today the analog top (`netlist/nonivo.spice`) and the sequencer are delivered apart. The analog blocks are schematics, except the ring, which is drawn and extracted. The sequencer is built by `make flow` on sky130hd, and its GDS is not kept in the repository. The feedback divider now makes fbq and win and the top level brings them out, but it still keeps fb and the buffered reference internal, so the two halves cannot yet be wired together port to port.

## 5. Results

Every figure in this section names its run. The extracted-ring figures of sections 5.1 to 5.4 come from the sign-off run of commit 20c2f83 (`.ci/run` on a clean clone with an empty HOME, on eight cores), whose ring bench figures are the same to every printed digit as those of the runs of commits ba63e1a, 83fd474 and 7ed9cd1. The schematic figures beside them come from the sign-off run of commit efe460a, whose ring had two-finger stages and the floorplan's estimated wire loads in place of a layout.

### 5.1 Oscillator

The ring bench runs the extracted ring with its tune follower, bias and four slicers (schematics), and drives the injection switch from the refbuf and pulse cell fed through 50 ohm. The locking range and the supply pushing in the table are printed by the model bench, which measures them at the band and vctrl of the sequencer's band search (band 10 at tt, 0 at ss_hot, 34 at ff_cold) with one detuning ramp a side (section 5.4). The other rows are the ring bench's, from its own band table.

| Figure | tt | ss_hot | ff_cold | Schematic, efe460a (tt, ss_hot, ff_cold) | Limit |
|---|---|---|---|---|---|
| lowest frequency, band 63 at the window top (MHz) | 411.4 | 326.5 | 520.8 | 275.5, 208.1, 377.5 | at most 500 |
| highest frequency, band 0 at the window bottom (MHz) | 956.6 | 792.6 | 1188 | 1054, 860.6, 1340 | at least 800; 920 (project row) |
| smallest overlap of adjacent bands (%) | 26.6 | 18.2 | 38.0 | 26.3, 17.6, 37.7 | at least 3 |
| largest step between adjacent bands (%) | 2.34 | 2.63 | 2.28 | 4.58, 4.79, 4.49 | about 4 (plan) |
| measured window, where biasn is 0.2 V, to vdd - 0.55 V (V) | 0.755 to 1.25 | 0.724 to 1.16 | 0.773 to 1.34 | the same | |
| band used for 550, 650, 750 MHz | 42, 23, 11 | 20, 8, 0 | 63, 56, 35 | 24 15 9, 12 6 2, 46 32 23 | |
| Kvco at the lock point, ratios 11, 13, 15, fitted over 120 mV at five points (MHz/V) | -301, -354, -402 | -252, -293, -327 | -357, -414, -478 | | |
| Icp x \|Kvco\| / N against nominal, worst of the three ratios (%) | 9.0 | 7.0 | 8.2 | 4.5, 4.4, 10.9 | at most 25 (project row) |
| supply pushing at fixed vdd - vctrl, model bench (MHz/mV) | 0.080 | 0.090 | 0.076 | 0.085, 0.098, 0.085 | at most 0.1 (project row) |
| injection locking range, ring faster than 750 MHz, model bench, detuning ramp (MHz) | 14.2 | 13.2 | 13.2 | 19.9, 14.6, 21.4 (bisection) | 7.5 to 15 (project row) |
| injection locking range, ring slower than 750 MHz, model bench, detuning ramp (MHz) | 12.6 | 12.9 | 11.2 | 10.9, 13.1, 7.9 (bisection) | 7.5 to 15 (project row) |
| stage-0 crossing (V) | 1.57 | 1.46 | 1.65 | 1.51, 1.40, 1.60 | |
| injection switch overdrive and on-resistance at the crossing | 0.75 V, 270 ohm | 0.80 V, 331 ohm | 0.72 V, 222 ohm | 0.64 V, 0.67 V, 0.63 V | at least 0.3 V (project row) |
| 750 MHz inside the window with the band of the other extreme (mV) | -23 | -20 | -20 | 114, 180, 90 | at least 0 (project row) |
| band found at 1.89 V, -40 °C and at 1.71 V, 125 °C | 15, 7 | 4, 0 | 35, 31 | 9 7, 2 2, 23 19 | |
| ring power (mW) | 5.87 | 5.66 | 6.94 | 3.59, 3.35, 4.10 | 4.5 at tt (plan) |

The drawn ring runs at 0.62 (tt), 0.64 (ss_hot) and 0.61 (ff_cold) of its own schematic. These ratios come from the ring-alone row of `signoff/ring.toml` at band 0 with vctrl at 0.725 V: 933.1, 729.5 and 1209 MHz extracted (sign-off run of signoff/ring.toml, commit ba63e1a) against 1496, 1144 and 1994 MHz on the same schematic without wire loads (`signoff sim --schematic`). Each ring net carries 64 to 66 fF in the extracted netlist, about half of it in its band bank. To bring the ring back near its range, every stage device was doubled, which raised the ring's power by 2.3 mW at tt (design notes, section 26). The locking range now lies inside 7.5 to 15 MHz on both sides at every corner. Four rows miss. range_high misses by 7 MHz at ss_hot, range_low by 21 MHz at ff_cold, and the drift row by 20 to 23 mV at every corner. The ring's range over corners, band 0 at ss_hot against band 63 at ff_cold, is 1.52 to 1, and 800 and 500 MHz need 1.6. The fixed capacitance of the drawn wiring takes that share of the bank's tuning range.

The tuning curves at tt, drawn by `scripts/tuning_plot.py` from its own runs of the ring bench's band sweep on the extracted ring (the layout of commit 9b5c99c, outside sign-off), are below.

![tuning curves at tt](doc/plots/tuning_tt.png)

### 5.2 Model

The model bench measures every block at its corner through the sign-off's header and netlist, fits the phase-domain model to those runs, and runs the sequencer's RTL in Icarus around the time-step model. Its figures are model figures. Jitter and phase noise are estimates from simulated sensitivities (the impulse sensitivity function from 20 to 50 charge kicks in one transient) and device noise (.noise at bias points of the cycle), because ngspice has no periodic noise analysis and its devices are silent in transient.

The table below comes from the model bench run alone at each corner (`signoff sim`) on the working tree after commit 72e05dc, with the pulse cell whose delay does not follow the supply (design notes, section 35), on the extracted ring, and the last column from the schematic run of commit efe460a.

| Figure | tt | ss_hot | ff_cold | Schematic, efe460a (tt, ss_hot, ff_cold) | Limit |
|---|---|---|---|---|---|
| closed-loop bandwidth, three ratios at seven points of the window (MHz) | 1.44 to 2.00 | 1.57 to 1.86 | 1.76 to 2.38 | 1.51 to 1.81, 1.46 to 1.69, 1.45 to 2.19 | 1 to 4 |
| phase margin, same points (deg) | 64.9 to 65.6 | 64.8 to 65.8 | 64.1 to 64.5 | 65.3 to 65.6, 65.4 to 66.1, 63.7 to 64.5 | at least 55 |
| random jitter estimate, 10 kHz to 50 MHz, 750 MHz, injection on (ps) | 3.56 | 1.89 | 6.03 | 9.67, 5.35, 13.9 | at most 9 (stretch 7) |
| its ring term (ps) | 3.41 | 1.37 | 5.97 | 9.62, 5.15, 13.9 | |
| its pulse, pump, resistor and reference terms (ps) | 0.68, 0.67, 0.22, 0.29 | 1.00, 0.75, 0.19, 0.30 | 0.48, 0.62, 0.25, 0.28 | 0.67 0.69 0.26 0.28, 1.21 0.72 0.21 0.30, 0.34 0.71 0.33 0.25 | |
| static phase error after trim (ps) | 7.7 | 12.4 | 9.0 | 9.2, 11.9, 9.1 | stretch, at most 30 |
| output phase step after a 90 mV supply step with a 1 µs edge, with the pulse delay's supply slope (ps) | 76.4 | 121.2 | 53.9 | 137, 136, 168 (former cell, without the slope) | at most 150 (project row) |
| lock from reset to the output on the PLL, ratios 11, 13, 15 (µs) | 21.5, 22.7, 23.5 | 21.6, 22.0, 22.4 | 20.4, 23.6, 23.4 | 22.3 21.5 24.7, 22.3 21.5 24.4, 22.8 21.5 25.9 | at most 40 |
| loss of reference, last good edge to injection off (periods) | 2.87 | 2.86 | 2.88 | 2.86, 2.86, 2.88 | at most 4 |

At ss_hot the sequencer locks at 750 MHz on band 0, which gives 725.7 MHz at the window centre, and at ff_cold at 550 MHz on band 63 with vctrl at 1.25 V, outside the middle half of the window, both through the end-band rule of section 4. The ring term still dominates the jitter. On the schematic it missed the row at tt and ff_cold, where the injection cleaned the free-running ring only out to a slow side of 10.9 and 7.9 MHz. The doubled stages of the drawn ring carry twice the current into the same swing, and their slow side is 11.3 to 12.8 MHz at every corner, so the estimate at tt fell from 9.67 to 3.57 ps. The supply step met its row only once the pulse delay stopped following the supply (section 5.4); with the former cell the model read 258, 362 and 168 ps once it carried that cell's slope. The static phase error fell from 36 to 41 ps (model bench in the sign-off run of commit 7b5a81d) to 9 to 12 ps once the pump's steering gates were made alike on both sides.

The phase noise by source at 750 MHz, drawn by `scripts/noise_plot.py` from the parameters the model bench fitted at tt, and the lock from reset of the sequencer around the model at tt, drawn by `scripts/reset_plot.py`, are below. Both are model figures, drawn by `scripts/noise_plot.py` and `scripts/reset_plot.py` from the model bench at tt of `make lock` on a clean clone of commit c292523, on the extracted ring.

![phase noise by source at tt](doc/plots/phase_noise_tt.png)

![lock from reset at tt](doc/plots/reset_tt.png)

### 5.3 Loop

The loop bench makes two runs from the presets that the sequencer found around the model at each corner (all three trims passed): the settling run, with the oscillator and feedback divider behavioural and fitted at the corner and every other block on transistors, and ten reference cycles with every block on transistors, started in lock (section 7). Settling figures are read over the last 20 comparisons of the settling run. The model's plant and the behavioural oscillator both carry the bend of the injected cycle: at zero detuning the divider clock comes 140 to 154 ps (tt), 140 to 166 ps (ss_hot) and 127 to 141 ps (ff_cold) later against the crossing that the pulse holds than the free-running ring would put it.

The table below comes from the loop bench run alone at each corner (`signoff sim signoff/nonivo.toml loop --corner CORNER --samples 0`) on commit bb3a8d8, on the extracted ring. The last column is the same bench at the crossing ss_cold (`signoff sim crossings/crossings.toml loop --corner ss_cold --samples 0`: slow transistors, high passives, 1.71 V, -40 °C), which sign-off does not run. Both runs go at the code that the ten transistor cycles move the model's code to. The settling run turns injection on as the sequencer's trim does (5.18 to 5.19 µs) and ends 1.8 µs later with vctrl still moving, because the injected loop's time constant is 22 to 28 µs (section 5.4), so the detuning share counts the detuning that the slope still implies through the held-phase curve (design notes, section 36).

| Figure | tt | ss_hot | ff_cold | ss_cold (crossing) | Limit |
|---|---|---|---|---|---|
| band, pump code, delay code from the sequencer around the model | 11, 5, 76 | 0, 6, 149 | 36, 4, 31 | 0, 6, 148 | |
| Ten reference cycles on transistors, started in lock | | | | | |
| PFD error held at the model's delay code (ps) | -16.0 | +2.0 | -7.0 | -14.0 | |
| delay code moved by that error, and the error held there (ps) | 78, -4.5 | 149, +2.0 | 32, -5.5 | 149, -7.7 | |
| detuning the closed loop settles to from that error (MHz) | 0.83 | 0.51 | 2.05 | 0.22 | at most 1.5 (project row) |
| ring cycles the divider counts between fb edges | 15 | 15 | 15 | 15 | 15 (project row) |
| change of vctrl after a first comparison 200 ps late (mV), and its sign | -1.34, right | -1.29, right | -1.86, right | -1.67, right | right (project row) |
| output duty cycle into 1 pF, last eight reference cycles (%) | 49.2 | 48.9 | 49.8 | 47.4 | 47 to 53 |
| supply power of the blocks, same cycles (mW) | 11.51 | 10.91 | 13.29 | 8.87 | at most 14 at tt |
| output frequency, same cycles (MHz) | 750.0 | 750.3 | 750.0 | 750.0 | |
| Settling run, at the moved code | | | | | |
| phase error at the first comparison, placed at 2 ns (ps) | 1969 | 2021 | 2010 | 2011 | |
| largest PFD phase error, last 20 comparisons (ps) | 34.4 | 35.7 | 29.4 | 36.1 | at most 150 |
| change of the mean phase error, last 20 comparisons (ps) | 13.4 | 7.3 | 5.2 | 6.9 | at most 20 |
| largest phase error in integer mode, last 20 comparisons before 3 µs (ps) | 87.2 | 138.7 | 37.4 | 89.4 | |
| injection on, and the end of the run (µs) | 5.19, 6.99 | 5.19, 6.99 | 5.18, 6.98 | 5.18, 6.98 | |
| pulse's fall into the ring after its fall into the run's 10 fF stand-in (ps) | 41.2 | 64.8 | 27.1 | 51.4 | |
| vctrl at the end against the window centre (% of the window) | 3.2 | 17.1 | 6.1 | 7.7 | at most 25 (project row) |
| vctrl slope over the last 20 comparisons (mV/µs) | 0.25 | -0.03 | 0.18 | 0.67 | |
| detuning held by the loop, ring faster positive (MHz) | -0.28 | -0.29 | -0.23 | +0.48 | |
| detuning the slope implies through the held-phase curve (MHz) | 2.80 | -0.24 | 1.94 | 5.66 | |
| detuning held and still implied, share of the locking range (%) | 24.5 | 4.0 | 19.3 | 31.5 | at most 25 (project row) |
| time to settle within 10% after the first comparison, settling run and model (µs) | 1.86, 1.84 | 2.28, 2.34 | 1.42, 1.40 | 2.06, 2.18 | |
| peak excursion of vctrl, settling run and model (mV) | 32.1, 27.1 | 35.0, 30.7 | 27.7, 26.0 | 33.9, 29.3 | |
| model against the settling run, worse of the two (%) | 15.3 | 12.4 | 6.1 | 13.4 | at most 20 |

Every row of the specification in the table is met at the three sign-off corners and at ss_cold. The same runs on commit 1c8ddbf, with d2s on stage 3 in place of the output slicer, read the output duty 49.7, 50.4, 50.3 and 46.7% and the blocks' power 11.36, 10.76, 13.12 and 8.76 mW (tt, ss_hot, ff_cold, ss_cold), so the slicer takes 0.11 to 0.17 mW more; the settling run, which leaves every slicer out, read the same figures at the same codes. Two project rows are missed: injection_equilibrium at ff_cold (section 5.4) and injection_detuning at ss_cold, which is listed open (section 8). One delay step moves the settling run's detuning share by 30 to 44 points (design notes, section 36), so the share at each corner rests on where the code's half step falls. The bench took 39, 36, 44 and 38 minutes at tt, ss_hot, ff_cold and ss_cold, the four run at once with three spur benches and the output and mux benches.

The settling run at tt, drawn by `scripts/lock_plot.py` from the loop bench at tt of the table above, is below; the dashed line is the first injection pulse.

![settling run at tt](doc/plots/lock_tt.png)

Before the bend was in the model, the whole transistor loop held 129.9, 167.0 and 117.4 ps with codes 48, 49 and 30 (loop bench at commits 845cbbb and 233a6ed, one corner at a time), and injection_detuning read 63, 81 and 53%: the trim around the model had placed fb 105 to 125 ps late against the injected ring. With the bend, the ten transistor cycles held -5.7 to 17.1 ps with the new codes on the schematic ring (sign-off run of commit efe460a), and on the extracted ring the model's code lands one or two delay steps from the transistors' best code (design notes, sections 24 and 34). The whole transistor loop at 750 MHz has not been run again on the extracted ring.

The whole transistor loop ran once at 550 and 650 MHz at tt on the extracted ring (`make loop-ratios`, commit 67e1e76, outside sign-off), from presets that the sequencer found around the model at that ratio. The two runs are judged by the loop bench's rows. The divider-count and correction rows belong to the ten transistor cycles, which the whole loop does not make, so they read as not measured there.

| Figure, whole transistor loop at tt | 550 MHz | 650 MHz | Limit |
|---|---|---|---|
| band, pump code, delay code | 42, 4, 79 | 23, 5, 57 | |
| phase error at the first comparison (ps) | 1932 | 1921 | |
| largest PFD phase error, last 20 comparisons (ps) | 25.0 | 49.7 | at most 150 |
| change of the mean phase error, last 20 comparisons (ps) | 0.64 | 0.50 | at most 20 |
| vctrl at the end against the window centre (% of the window) | 1.1 | 3.1 | at most 25 (project row) |
| vctrl slope at the end, 4.5 µs (mV/µs) | 0.50 | -0.96 | |
| detuning share, against the locking range measured at 750 MHz (%) | 27.8 | 29.9 | at most 25 at 750 MHz (project row) |
| model against the run (%) | 9.1 | 6.9 | at most 20 |
| output duty cycle into 1 pF (%) | 49.7 | 49.8 | 47 to 53 |
| supply power of the blocks (mW) | 9.61 | 10.01 | |
| output frequency (MHz) | 549.99 | 650.01 | |
| presets and loop, wall time with the machine loaded (min) | 23.7, 29.8 | 23.9, 30.4 | |

Both lock with injection on. The detuning share is taken against the locking range at 750 MHz, which the bench measures, so it is only a guide at the other ratios, where it reads as high as at 750 MHz.

### 5.4 Held injection

Injection holds the ring's stage-0 crossing near the pulse centre, and the detuning it can hold grows with how far the crossing moves. The model and loop benches measure that curve at their corner with one slow detuning ramp a side. vctrl is held at the band's 750 MHz point for 140 ns, where the held crossing and the divider clock offsets are read, and then ramped over 600 ns so that the free-running ring moves 24 MHz off the target (0.4 MHz a reference period). Each pulse gives the held error from its crossing and the detuning from the recorded vctrl through the gain fit. A ring that passes its edge on a ramp lingers there for a few pulses, so the locking range is the peak of the detuning less the walk that each pulse leaves. The run compares the first crossing from 0.3 ns after each pulse's fall with the one two pulses before and ends 20 ns after two periods in a row have walked 0.05 cycles a period, twice the walk that the reading counts as a slip, so only the held branch is simulated. Both ramps are run again to their end if a record stops without the slip that the reading finds. At tt this gave 14.21 and 12.51 MHz (fast and slow), where bisection found 13.875 to 14.25 and 12.375 to 12.75 MHz (`make lock-range-check`, once, commit 6778294, extracted ring), in half the wall time.

The curves below, drawn by `scripts/held_plot.py` from the parameters that the model bench fitted at each corner in the sign-off run of commit 20c2f83, are model inputs measured on the extracted ring. Near zero they are about twice as steep as the sine of the same range at tt and ff_cold, and they reach about 0.13 cycles at the slip, 0.18 on the slow side at ss_hot. The plant, the settling run's oscillator and the supply-step row pull by these curves.

![held phase against detuning](doc/plots/held_phase.png)

The figures below come from the model and loop benches run alone at each corner (`signoff sim`) on the working tree after commit 72e05dc, with the pulse cell whose delay does not follow the supply, on the extracted ring, and the transistor ramps from `make supply-ramp` on the same tree, once a corner at the sequencer's code around the model. The model figures are marked as such.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| locking range, ring faster and slower, model bench (MHz) | 14.3, 12.6 | 13.3, 12.9 | 13.2, 11.2 | 7.5 to 15 (project rows) |
| detuning held and implied by the settling run's slope, share of the locking range (%) | 39.8 | 41.1 | 48.3 | at most 25 (project row) |
| detuning the closed loop settles to, ten transistor cycles at the moved code (MHz) | 0.23 | 0.32 | 0.56 | at most 1.5 (project row) |
| output step after a 90 mV supply ramp (model, ps) | 76.4 | 121.2 | 53.9 | at most 150 (project row) |
| output movement on transistors, rising and falling supply (ps) | -152, +162 | -179, +222 | -138, +139 | |
| PFD error's change on transistors, rising and falling supply (ps) | -89, +114 | -105, +154 | -91, +98 | |
| former pulse cell: model step, and output movement on transistors (ps) | 258; -258, +313 | 362; -399, +506 | 168; -176, +207 | |

With injection on the loop is first order, with a time constant of 22 to 28 µs (model). The settling run stops 1.3 µs after the pump comes back on, so its vctrl still moves at its end, and the detuning that the slope implies, read through the curve as the plant reads it, takes 40 to 48% of the locking range. That share moves by 30 to 44 points for one delay step, and the settling run's own zero, set by its behavioural fb edge, sits 13 to 39 ps from the model's pump offset, where 25% of the range is about 10 ps of held error; injection_detuning is open with four attempts (design notes, section 36).

The sequencer in Icarus around the model runs on for five time constants after lock with the in-service retrim acting. Each retrim gates injection and reads the free ring's drift, which is the loop's held detuning. That detuning follows a code step only over the time constant, so the code moves one step after three agreeing readings, and in service it toggles between the two codes on either side of the reading's zero, about 1 MHz of held detuning apart. The table below comes from the model benches (`signoff sim` at each corner on commit 35144d7, extracted ring), and the slowest and fastest held detuning after lock from the spur benches, which run the same co-simulation on the same measurements (`signoff sim signoff/nonivo.toml spur --samples 0` at each corner on the tree of commit 22d78b3). All are model figures.

| Figure (model) | tt | ss_hot | ff_cold |
|---|---|---|---|
| injected loop's time constant (µs) | 27.1 | 27.8 | 21.5 |
| delay code at lock, and the code at the end of the run | 76, 78 | 149, 148 | 31, 32 |
| held detuning at the end of the run, ring faster positive (MHz) | +0.01 | -0.98 | +0.11 |
| slowest and fastest held detuning after lock (MHz) | -1.26, +0.02 | -0.98, +0.57 | -0.47, +0.11 |

At tt the trim leaves the ring 1.26 MHz slow and the retrim takes two steps back within the run, and at ss_hot and ff_cold it moves one step. Run on for twelve time constants (development runs of the same co-simulation with the model benches' parameters) the code kept toggling between the same two codes, and the slowest detuning moved by at most 0.05 MHz. The spur bench reads the sidebands with the ring held at both extremes (section 5.11).

The ten transistor cycles start in lock at the code that the sequencer's trim found around the model. On the part the trim reads the retime flop on the transistors and ends within half a step of its turn, so the bench moves the model's code once by the error that its own ten cycles held, over the local delay step, and runs the cycles again at that code. The detuning the closed loop settles to is the held-phase curve at that error, less the pump's offset (injection_equilibrium, at most 1.5 MHz). In the loop benches of commit bb3a8d8 (`signoff sim`, extracted ring) the model's codes 76, 149 and 31 held fb 16.0 ps early, 2.0 ps late and 7.0 ps early on transistors (tt, ss_hot, ff_cold), the moved codes 78, 149 and 32 held -4.5, +2.0 and -5.5 ps, and the detuning the loop settles to read 0.83, 0.51 and 2.05 MHz, so the row is missed at ff_cold and listed open (section 8). The cycles start at the model's lock vctrl, where the whole top level on transistors runs free 1.8 to 3.0 MHz fast (free runs on the presets of `signoff sim` loop runs, commit b7821ff, with the output slicer, whose free run at ff_cold is the same as with d2s), so the held error carries that frequency error; that start is listed open (loop_cycles_start, design notes, section 50). The output slicer does not move the free ring but moves the phase at which injection holds it: with d2s on stage 3 the clean-clone run of commit 4742e02 read 0.17, 0.73 and 1.21 MHz. The slicer stays, because it meets the specification's duty row at every end of supply and temperature (section 5.10), and this project row does not outweigh it (design notes, section 51).

With the former pulse cell a 90 mV supply ramp moved the output by 176 to 506 ps on transistors: the reference buffer and pulse cell delayed the pulse by 2.49 ns/V less as the supply rose (tt, code 64), ref2 by only 0.18 ns/V, so the pulses moved about 224 ps and the ring followed them, and run on for 60 µs the model slipped about 16 µs after the ramp (design notes, section 33). The pulse cell now discharges its bank through a resistor to a trip point that hardly moves with the supply, so the delay's slope is -0.26, -0.35 and -0.19 ns/V (design notes, section 35). The model's step is 76, 121 and 54 ps, and ten transistor cycles held through the same ramps (`make supply-ramp`) move the output -152 and +162, -179 and +222, and -138 and +139 ps. The transistors still move the output about twice as far as the model says: 41 to 74 ps of it is the supply slope of the slicer, mux and output buffer, which the model does not carry, nor the feedback divider's, so the transistor figure stays listed open (supply_step_transistor).

### 5.5 Logic

The logic bench ran its 42 cases around the time-step model with the typical parameter set and the Icarus reset test (sign-off run of commit e68fd50, 230 s). It printed failures = 0 and unknown_outputs = 0. The newest case, lor_stray_edge, puts an extra reference edge a quarter ring cycle after a good one and requires the model's narrow window to stop its pulse, and the lock, trim, mode-change, override, loss-of-reference and retrim cases check inj_narrow: low through the trim, high after a good trim, never with an override code or after a failed trim, low within four reference periods of a lost reference and unchanged through a retrim. The model now gates its pulses as the divider's windows do, on the reference edge's distance from the edge the divider expects, ±0.5 ring cycle narrow and ±1 cycle wide. The sequencer of commit af5caa1, with the eight-bit code and the retrim of section 4, passed 47 cases with failures = 0 and unknown_outputs = 0 (`signoff sim signoff/nonivo.toml logic` on that commit). The new case retrim_held holds the ring 4 MHz off through a retrim and checks that no pulse is stopped, the loop does not slip, the narrow window drops and returns, and one reading does not move the code. lor_stray_edge now puts its extra edge 1 ns after a good one, since a quarter ring cycle lies inside the narrow window. The planted loss-of-reference fault makes 15 checks fail in four cases (sign-off run of commit 7ed9cd1).

### 5.6 Layout

The ring is drawn by `layout/ring.tcl`, which places the kit's Magic device generators and wires them with explicit rectangles and vias. The four stage cells stand in one row in slot order 0, 1, 3, 2, so that the return hop from stage 3 is no longer than the others, and each has its outp band bank above the core and its outn bank below as a mirror image. The ring nets run on metal4 over the cores, and the shorter hops are stretched so that every ring net carries the same wiring within 8%. Each bank places its 63 units of 1 x 1 µm common-centroid on an 8 x 8 grid, with the two largest bits split into mirrored rows. The bias, replica, replica amplifier, their MIM capacitors and the injection driver sit at the left end.

The block is 133.1 x 74.2 µm (9804 µm² as the sign-off reports it). Magic's full rules and the kit's KLayout deck find no error, and the extracted netlist matches `cells/ring.spice` in LVS (`signoff run signoff/ring.toml`). The picture below is drawn by `scripts/layout_plot.py` from the GDS that `make layout` builds.

![drawn ring](doc/plots/layout_ring.png)

### 5.7 Output mux

The mux bench (`benches/mux.sp`) runs 66 cases at each corner, on the mux, the output slicer (d2s_out), refbuf and outbuf into 1 pF. The slicer is driven by trapezoids shaped like the ring's outputs (vdd - 0.57 V to vdd - 0.02 V, 300 ps edges, 750 MHz), and refbuf by a 100 MHz source through 50 ohm. Every case starts with the ring side of the mux set and its reference side clear. sel is toggled at 40 phases, 250 ps apart against the reference and 1/40 of a ring period apart against clk_pll. Two cases hold clk_pll high or low through the power-on reset, six stop the ring while it is passed or during a switch, and eighteen assert a chip reset (sel low and rst high together) at 16 phases of a running ring and twice more with the ring stopping high or low just after it. Every case must pass the ring clock where selected and end on the reference with ack clear. The mux acts on rst through a copy delayed by 1.9 to 4.5 ns, by which time the low sel has turned a running ring off at a clk_pll fall, so only a stopped ring is cleared asynchronously (design notes, section 28). The figures below come from `signoff sim crossings/crossings.toml output mux` on commit bb3a8d8, which runs the mux bench at the three sign-off corners and the four crossings of section 5.10 (schematic cells; the bench has no ring).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| shortest pulse at clk_out, any case (ps) | 650.2 | 641.3 | 659.6 | at least 550 |
| shortest high and low pulse (ps) | 650.2, 665.4 | 641.3, 665.8 | 659.7, 659.6 | |
| cases passing | 66 of 66 | 66 of 66 | 66 of 66 | every case |

The shortest pulses are the ring's own half periods after the slicer and outbuf, so no switch shortened a pulse.

### 5.8 Output duty

The output bench runs the extracted ring free at band 10 with vctrl held at 1.01 V. Its bias, tune follower and slicers are loaded as in the top level, and the output slicer on stage 3 drives the mux and outbuf into 1 pF. The mux is taken out of reset and selected as the sequencer does after lock. Every point of the path is then read over 30 cycles from 3 ns after the acknowledge, which at 750 MHz span four reference periods. The figures below come from `signoff sim crossings/crossings.toml output mux` on commit bb3a8d8, which runs the row's five mismatch samples at tt (extracted ring, schematic slicers, mux and outbuf).

| Figure | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 | Limit |
|---|---|---|---|---|---|---|
| duty at clk_out (%) | 50.8 | 49.3 | 52.4 | 50.5 | 52.6 | 47 to 53 |
| duty of the stage-3 difference (%) | 51.1 | 49.5 | 50.1 | 51.4 | 49.2 | |
| duty after the slicer (%) | 50.0 | 48.7 | 52.6 | 50.5 | 52.3 | |
| duty after the mux (%) | 49.9 | 48.9 | 52.7 | 50.7 | 52.3 | |

The row is met, with 0.4 points of margin at sample 5. The output slicer keeps the input pair of the other slicers, so the ring sees four equal loads, and builds two current comparators of opposite sense. In each, one edge is pulled up straight from a load diode and the other comes one nMOS mirror later, which lags more with slow devices and cold; the true comparator lags on its fall and the complement on its rise, and a cross-coupled pair between their inverted nodes pulls the two together, so the lag acts on both output edges alike. A pull-down skew of 1.1 either way centres what is left (design notes, section 48). Without mismatch the output reads 49.3, 49.1 and 49.8% at tt, ss_hot and ff_cold (`signoff sim signoff/nonivo.toml output --corner tt,ss_hot,ff_cold --samples 0` on commit bb3a8d8), and the slicer alone 48.8, 48.4 and 49.0%. The spread over mismatch is about the same for both slicers, so it comes mostly from the input stage that they share: in a development deck of the slicer alone with the kit's mismatch (40 draws, tt, not committed) the duty's standard deviation is 1.82 points for the output slicer and 1.87 for d2s. The driver's copy on the complement node keeps only its gate load, with its drains on its own rails, so both inverted nodes carry one load and no node of the cell switches into nothing. The output slicer draws 0.429 mW at 750 MHz against 0.282 mW for d2s, and its longest delay is 435 ps against 375 ps (`benches/blocks/d2s_out.sp` and `d2s.sp` at tt, schematic).

The kit scales a transistor's mismatch by 1/sqrt(l w mult), and not by ngspice's m. Every MOSFET with m in the cells and in the merged extracted netlist now carries mult as well, so a group of parallel devices gets the mismatch of its whole area. Before that, the ring's own duty in those samples spread 47.8 to 53.4%.

### 5.9 Logic flow

The sequencer is taken through the stock OpenROAD-flow-scripts on sky130hd by `flow/run.py`, the flow bench. Yosys reads the SystemVerilog with its built-in slang front end. The flow repairs setup and hold at the slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) Liberty corners together, with a hold margin of 0.1 ns. The routed design is then timed by OpenSTA at each corner alone, on the parasitics extracted from it, with 5% early and late derates on cells and nets. Power is read at the typical corner (tt, 25 °C, 1.80 V) with fb and fbq at their 50 MHz in lock and OpenSTA's default input activity of 0.1.

The constraints (`flow/constraint.sdc`) time clk_ref at 10 ns, and fb and fbq at 9 ns, the fastest that the divider gives during the band search. Every crossing between the three clocks, and every analog input, ends on a two-flop synchroniser and is bounded to 3 ns. The band count is bounded to one reference period, as is the gating of inj_en, pump_en and pump_pre from the fbq flops.

The flow bench (`signoff sim signoff/nonivo.toml flow`, working tree of commit df54024) gave the figures below. It ran in 7.5 minutes.

| Figure | Value | Limit |
|---|---|---|
| violations after detailed routing | 0 | 0 |
| worst setup slack, slow and fast (ns) | 1.14 (slow; fast 2.48) | at least 0 |
| worst hold slack, slow and fast (ns) | 0.12 (fast; slow 0.22) | at least 0 |
| power at typical (mW) | 3.41 | at most 1 |
| cells without fill and taps, of which flops | 1598, 243 | |
| cell area (µm²) and utilisation | 15789, 47% | |

The sign-off run of commit 7ed9cd1 read 0 violations, 1.16 ns of setup slack, 0.12 ns of hold slack and 3.45 mW. The power row is missed. With every data input held still the clocks alone take 1.86 mW, 0.92 mW in the clock pins of the 243 flops and 0.94 mW in the clock tree, so the row needs clock gating or fewer flops on clk_ref rather than a quieter activity. A trial synthesis with Yosys's clockgate pass (21 gates) read 2.67 mW after clock tree synthesis, outside sign-off.

### 5.10 Crossings

The sign-off corners move the resistors and capacitors with the transistors, and pair slow process with heat and fast process with cold. The specification's ranges also allow the crossings below. `crossings/crossings.toml` includes the sign-off configuration and adds them as corners, so each bench is judged on the same rows as in sign-off. They are run outside continuous integration by `make crossings`, which runs the ring, mux and model benches once at each crossing, then the output bench at tt, ss_hot, ff_cold and the two passive crossings, and prints the rows of each run. The figures below come from the same `signoff sim` commands that the target runs, started two at a time on an eight-core machine that was also running other benches, which took about 45 minutes for the twelve runs (3 to 10 minutes each).

The crossings are listed below.

| Corner | Process | Supply (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| ss_hot_passives_low | ss | 1.71 | 125 | low |
| ff_cold_passives_high | ff | 1.89 | -40 | high |

The oscillator figures below come from `signoff sim crossings/crossings.toml ring --corner CORNER --samples 0` on commit 2f1b005, on the extracted ring with the tune follower, bias, slicers, refbuf and pulse cell as schematics. Each run took 3 to 3.5 minutes with three ngspice processes, two benches at a time. The supply pushing and locking range rows are now measured by the model bench and are in the second table.

| Row | ss_cold | ff_hot_low | ss_hot_passives_low | ff_cold_passives_high | Limit |
|---|---|---|---|---|---|
| range_low (MHz) | 330.3 | 492.8 | 508.8, missed | 337.4 | at most 500 |
| range_high (MHz) | 805.4 | 985.9 | 920.2 | 1067.5 | at least 800 |
| band_overlap (%) | 15.5 | 23.7 | 13.8 | 45.1 | at least 3 |
| injection_overdrive (V) | 0.52 | 0.86 | 0.73 | 0.74 | at least 0.3 |
| loop_gain_spread (%) | 17.9 | 11.7 | 35.9, missed | 44.1, missed | at most 25 |
| drift_after_lock (mV) | -20.1, missed | 86.3 | -26.9, missed | -40.9, missed | at least 0 |
| range_high_headroom (MHz) | 805.4, missed | 985.9 | 920.2 | 1067.5 | at least 920 |
| band for 750 MHz, and its vctrl (V) | 0, 0.96 | 19, 0.92 | 16, 0.94 | 11, 1.03 | |
| ring power (mW) | 4.09 | 7.08 | 7.66 | 5.87 | |

ff_hot_low meets every row. Besides the drift and headroom rows, which are open at the sign-off corners too, the other three crossings miss rows that the sign-off corners meet. The loop-gain spread reaches 35.9% at ss_hot_passives_low, where Icp x |Kvco| / N is 36% low at ratio 11 (band 63), and 44.1% at ff_cold_passives_high, 44% high at ratio 13 (band 20). The pump table, indexed by band and ratio, was made at the three sign-off corners, where the band implies the gain, and with the capacitors against the transistors it no longer does. The slowest band reaches 508.8 MHz at ss_hot_passives_low, where low capacitors shorten the bank's range as at ff_cold. The drift row is met at ff_hot_low, where ff_cold, with the same process and passives, misses it (section 5.1). The bench searches four bands either side of the corner's own band, so the drift figure depends on the corner it is run from.

The model figures below come from `signoff sim crossings/crossings.toml model --corner CORNER --samples 0` on commit 2f1b005 (extracted ring, schematic blocks, the pulse cell with the resistor discharge). Each run took 7.5 to 9 minutes, two benches at a time.

| Row | ss_cold | ff_hot_low | ss_hot_passives_low | ff_cold_passives_high | Limit |
|---|---|---|---|---|---|
| supply_pushing (MHz/mV) | 0.102, missed | not measured | 0.166, missed | 0.435, missed | at most 0.1 |
| locking_range_fast (MHz) | 19.7, missed | not measured | 10.4 | 15.5, missed | 7.5 to 15 |
| locking_range_slow (MHz) | 11.2 | not measured | 12.1 | 10.8 | 7.5 to 15 |
| bandwidth (MHz) | 1.60 to 2.23 | not measured | 1.04 to 1.28 | 1.85 to 3.08 | 1 to 4 |
| phase_margin (deg) | 63.8 to 65.8 | not measured | 60.9 to 63.0 | 59.6 to 64.9 | at least 55 |
| jitter (ps) | 5.86 | not measured | 1.68 | 6.54 | at most 9 |
| lock_time (µs) | 21.9 to 23.5 | not measured | 20.0 to 23.9 | 21.5 to 23.9 | at most 40 |
| loss_of_reference (periods) | 2.86 | not measured | 2.87 | 2.87 | at most 4 |
| supply_step (ps) | 181.3, missed | not measured | 1440, missed | 2740, missed | at most 150 |

At ff_hot_low the bench stopped before its figures, as it did with the former pulse cell, because the noise estimate's linearity check read 11.1% against its 10% limit, so every model row there is unmeasured. Supply pushing sets the other misses. The 90 mV step moves the free ring by 9.2 MHz at ss_cold, by 15.0 MHz at ss_hot_passives_low and by 39.2 MHz at ff_cold_passives_high, and at the two passive crossings that is more than the locking range on its side, so the ring slips past the pulses before the loop can follow, and the supply step reads one or two ring periods. The locking range on the fast side is 19.7 MHz at ss_cold, where the ring draws 4.09 mW against 5.66 mW at ss_hot with the same switch on-resistance, so the pulse is stronger against the ring. Bandwidth and phase margin stay within their rows at every crossing that ran, although the pump table leaves the loop gain 36% low and 44% high at the passive crossings.

The mux figures come from `signoff sim crossings/crossings.toml output mux` on commit bb3a8d8 (66 cases, schematic cells), two runs at a time beside seven loop and spur benches.

| Figure | ss_cold | ff_hot_low | ss_hot_passives_low | ff_cold_passives_high | Limit |
|---|---|---|---|---|---|
| shortest pulse at clk_out, any case (ps) | 587.9 | 641.1 | 643.2 | 651.5 | at least 550 |
| shortest high pulse (ps) | 587.9 | 673.6 | 643.2 | 651.5 | |
| shortest low pulse (ps) | 680.3 | 641.1 | 663.8 | 668.2 | |
| cases that produced their pulses | 66 of 66 | 66 of 66 | 66 of 66 | 66 of 66 | every case |

Every case passes at every crossing. At ss_cold a switch (select phase 29) cuts a high pulse to 587.9 ps, 42 ps short of the 630.0 ps that the slicer and outbuf give the ring-shaped drive there. From that drive the output slicer and outbuf give about 48.0% duty at ss_cold and 51.2% at ff_hot_low.

The output duty has a row of its own in `crossings/crossings.toml`, duty_supply_temperature, with the duty row's 47 to 53%. It runs the output bench of section 5.8 at 1.71 and 1.89 V and at -40 and 125 °C at each corner that it is started at, which makes 20 ends of supply and temperature over the five process and passive corners below. The figures come from the same run on commit bb3a8d8 (extracted ring, schematic slicers, mux and outbuf); a corner's four ends take about a minute alone, run at once. The whole loop at ss, 1.71 V, -40 °C with high passives (the loop bench at the crossing ss_cold, section 5.3) reads 47.4% at clk_out, where the same bench with d2s on stage 3 read 46.69% (commit 1c8ddbf), below the row.

| Process, passives | 1.71 V, -40 °C | 1.89 V, -40 °C | 1.71 V, 125 °C | 1.89 V, 125 °C |
|---|---|---|---|---|
| tt, typical | 48.68 | 48.57 | 50.04 | 49.80 |
| ss, high | 47.55 | 47.69 | 49.06 | 49.00 |
| ss, low | 47.82 | 47.78 | 49.38 | 49.33 |
| ff, low | 50.32 | 49.77 | 51.30 | 51.05 |
| ff, high | 49.56 | 49.20 | 50.55 | 50.25 |

Duty at clk_out in %. The row is met at every end, with 0.55 points of margin at ss, 1.71 V, -40 °C. The ring's own duty is 50.0% at every end. The output slicer reads 47.8 to 49.9% over the 20 ends, and the mux and outbuf add -1.1 to +0.7 points at -40 °C and +0.6 to +1.9 points at 125 °C.

Section 8 lists each of these misses.

### 5.11 Spurs

The spur bench (`benches/spur.py`) runs the whole top level but the mux and output buffer on transistors, with the output read at clk_pll. It searches the lock band, places vctrl at the 750 MHz point of the loop's own deck, and trims the delay as the sequencer does, with the pump held and one reading of the retime flop a comparison. Over the end of the trim's hold it reads the injected ring's alternating-crossing term, and a second run 2 MHz detuned gives the held phase's sensitivity, from which the steady-state vctrl follows. The trim run saves its state at the end of the hold (ngspice's snsave), and the closed run loads it (snload), sets its devices up again at the corner's temperature (snload leaves them at 27 °C) and sets the altered sources again, so it keeps the trim's crossing and, in a mismatch sample, its devices. It draws the filter to that vctrl with the pump held, releases the pump 1 ns before the second comparison after the draw and records twelve injections. The draw is made by two ideal current sources in the bench, one on vctrl and one on the filter's zero node, each proportional to the node's distance from the target and on for 20 ns only. They stand in for the loop's own settling over its 22 to 28 µs time constant, like an initial condition, and are off before the pump is released and the record starts. Sidebands come from the rising edge times of clk_pll against an ideal 750 MHz grid. spur_50m is the worse of the closed loop's own 50 MHz sideband and the in-phase sum of the pump's term (the vctrl ripple through the gain measured in the same run) and the ring term. The closed run raises the narrow window of section 5.12 when it releases the pump.

In service the loop holds the ring at whatever detuning the trimmed code and the retrim leave, and each reference period the pulse takes back, in one kick, the phase that the detuned ring drifts in 10 ns, so the 100 MHz sideband grows with that detuning. At the nominal corners the bench therefore also runs the sequencer around the model for five injected time constants with the retrim acting (section 5.4), from the block measurements it shares with the model and loop benches, and takes the slowest and the fastest held detuning after lock. Two more runs go on from the same saved state beside the closed run, draw the filter so that the free ring sits at each of those detunings and keep the pump held, so that injection holds the ring there, and record twelve injections. spur_50m_in_service and spur_100m_in_service are the worse sideband of the two. The bench prints the co-simulation's failed checks as service_model_check_failures; the same scenario on the same shared measurements is the model bench's, whose sequencer_check_failures row counts them. The mismatch samples gate only spur_50m and skip this case, because the shared measurements would be made afresh for each sample's devices.

The figures below come from `signoff sim signoff/nonivo.toml spur --samples 0` at each corner on the tree of commit 22d78b3 (extracted ring, schematic blocks), and the clean-clone sign-off run of commit f223d06 printed the same spur figures. The held detuning of the closed run is the trim's misalignment from the pump offset over the held phase's sensitivity.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| band, trimmed code, trials | 10, 74, 11 | 0, 146, 7 | 34, 27, 17 | |
| Closed loop at the trimmed code | | | | |
| held detuning, ring faster positive (MHz) | -0.97 | -0.28 | -1.06 | |
| spur_50m (dBc) | -45.8 | -58.5 | -44.5 | at most -30 |
| spur_100m (dBc) | -38.2 | -43.6 | -37.6 | at most -30 |
| pump term at 50 MHz (dBc) | -112.0 | -88.1 | -83.5 | |
| ring term at 50 MHz (dBc) | -58.7 | -58.8 | -49.4 | |
| vctrl ripple at 50 and 100 MHz (µV) | 0.6, 38.2 | 12.0, 35.2 | 13.8, 39.1 | |
| held crossing, rising less falling (ps) | 0.6 | -0.3 | -0.2 | |
| pulses in the 12-injection record | 12 | 12 | 12 | |
| Pump held, ring at the model's slowest in-service detuning | | | | |
| held detuning (MHz) | -1.26 | -0.98 | -0.47 | |
| sidebands at 50 and 100 MHz (dBc) | -46.0, -36.4 | -52.8, -37.7 | -40.3, -42.6 | |
| Pump held, ring at the model's fastest in-service detuning | | | | |
| held detuning (MHz) | +0.02 | +0.57 | +0.11 | |
| sidebands at 50 and 100 MHz (dBc) | -56.9, -45.4 | -54.2, -43.4 | -53.1, -45.5 | |
| spur_50m_in_service (dBc) | -46.0 | -52.8 | -40.3 | at most -30 |
| spur_100m_in_service (dBc) | -36.4 | -37.7 | -42.6 | at most -30 |

Every row is met. The slow extreme is the worse one at every corner. On commit bb3a8d8, with the output slicer on stage 3 (`signoff sim signoff/nonivo.toml spur --corner CORNER --samples 0`, extracted ring, the three corners at once beside the loop benches), spur_50m read -50.1, -54.6 and -39.6 dBc, spur_100m -44.6, -44.0 and -40.6 dBc, spur_50m_in_service -45.0, -52.5 and -38.6 dBc and spur_100m_in_service -36.3, -38.2 and -41.4 dBc (tt, ss_hot, ff_cold), every row met. Development runs of the same case held further off (the bench's own functions on the run folders above, outside sign-off) read -33.8 and -31.7 dBc at 100 MHz with the ring 1.6 and 2.2 MHz slow at ss_hot and -32.8 dBc with it 2.0 MHz slow at tt, so the in-service case has more than 1 MHz of held detuning in hand on the slow side. In the same way clk_out, behind the mux and the output buffer into 1 pF, read within 1.5 dB of clk_pll at both sidebands, 0.98 and 1.6 MHz slow at ss_hot and 1.26 MHz slow at tt. The case took 13 to 18 minutes a corner in these runs, most of it the shared block measurements, which the spur bench made itself because no model bench had run on the same sources; in a sign-off run the model bench makes them first.

In the sign-off run of commit e68fd50, with mismatch in the ring, the injection switch, the pump and every other block, the five samples at tt read spur_50m -38.2, -33.0, -41.5, -34.6 and -33.1 dBc (spur_50m_mismatch, at most -30) and spur_100m -38.6, -36.2, -40.5, -32.2 and -30.0 dBc, which has no mismatch row but is within 0.03 dB of the limit in sample 5. In the clean-clone run of commit 832753d, with the output slicer, the five samples read spur_50m -39.5, -34.1, -41.1, -34.4 and -33.2 dBc and spur_100m -36.7, -29.7, -39.7, -38.3 and -32.7 dBc, so sample 2 is 0.3 dB over the specification's -30 dBc at 100 MHz, which no sign-off row gates under mismatch; it is listed open (spur_100m_samples). The same samples on commit 1c8ddbf, with d2s on stage 3 (`signoff sim signoff/nonivo.toml spur --corner tt --samples 5`, extracted ring), read spur_50m -37.3, -35.8, -41.1, -34.9 and -34.0 dBc and spur_100m -37.5, -41.4, -42.3, -34.8 and -30.5 dBc. In sample 2 the trim ended at code 72 with the output slicer and at code 160 with d2s, and at code 72 fb moves 4.6 ps for each MHz of detuning against 10.4 ps at code 160, so the misalignment of 14.7 ps held there is a larger detuning. The pump's offset, measured in a block deck without either slicer, is the same in both trees at every sample, while the trims on the top level differ at every sample, as they would if the 12 devices that the output slicer adds ahead of the divider and pulse cell in the netlist moved those cells' mismatch draws; which draws move was not traced. The ring term carries the 50 MHz sideband in every sample, since mismatch makes the pulses hold rising and falling crossings up to about 11 ps apart. Runs of the same bench before the narrow window (`signoff sim`, working tree after commit 2f1b005) read spur_50m -52.2, -51.8 and -35.8 dBc and spur_100m -40.4, -40.6 and -41.2 dBc at the three corners; the trimmed code at ff_cold was then 66, one step lower, and its ring term -40.1 dBc.

### 5.12 Injection windows

The pulse cell starts a pulse only if the window that its gate latch samples at the reference edge is open, so an edge outside it starts no ramp and the bank stays precharged for the true edge. The feedback divider decodes both windows from its own count: the wide window, about two ring cycles around each expected reference edge, serves during the trim, and the narrow window, one ring cycle around each expected edge, serves once the sequencer raises inj_narrow after a good trim. Every second reference edge falls half a ring cycle into a divider state, so the narrow window is decoded on both ring edges. An extra edge 1 ns early is 0.55 of a ring cycle early at 550 MHz and 0.75 at 750 MHz, outside the narrow window. The divider's development bench (`benches/blocks/fbdiv.sp`, schematic) puts the narrow window's centre 47 to 73 ps after the expected edges at every corner and ratio, against the 91 ps by which an edge 1 ns early clears a one-cycle window at 550 MHz, and its width at 0.94 to 0.99 ring cycles.

The window bench (`benches/window.py`) holds the extracted ring with the pulse cell at ratios 11, 13 and 15, with the free ring centred on the target and detuned 3 MHz either way, and the windows from the transistor divider clocked by the stage-1 slicer. Each operating point is one locked run. It places the reference so that fb lands on ref2, as the loop would, trims the code in two readings and raises narrow. Seven clean edges follow, and then the run sends an extra edge 1 ns and 2 ns before a true one, a runt of 150 ps and a runt of 0.6 vdd for 3 ns, two true edges apart. A true pulse belongs at its reference edge plus the pulse delay, which is the median over the clean edges. A pulse that no true edge put there is stray and counts against the case of the nearest true edge, and a true pulse that is missing or moved by more than 100 ps is missed. An extra edge also clocks the reference divider, so fb is compared with ref2 only on the clean edges, three times. The narrow window's margins are read at the ref rises of the true edges. An edge inside the window cannot be told from a true one, so an extra edge 0.5 ns before and one 0.3 ns after a true edge end the run and are printed, and no row gates them. Their pulses move the ring and its window by design, so the margins leave their edges out.

The window bench at tt (`signoff sim` on commit 0f7fe42, extracted ring, beside a sign-off run) counted no stray and no missed pulse over every ratio, detuning and case. The trim left fb 250 ps from ref2 at ratio 11, centred, and within 29 ps at the other points, and the narrow window's margins were at least 415 ps after its opening and 651 ps before its closing. At every point the closing margin reads 11 to 28 ps less at the true edges of the extra-edge and runt cases than at the clean edges, which alone give 668 ps. An extra edge 0.5 ns early moved the true pulse by -18 to -222 ps and one 0.3 ns late by +300 to +306 ps, and neither added a pulse. The earlier bench, with a clean and a glitch run at each point, counted no stray and no missed pulse at ff_cold (`signoff sim` on commit 1cd064a, 1083 s with other runs beside it), where an extra edge 0.5 ns early moved the true pulse by -9 to -173 ps and one 0.3 ns late by +242 to +284 ps. Its runs at tt and ss_hot on commit bd84c38 left fb 251 ps from ref2 at ratio 11, centred, and its run at ff_cold left 164 ps at ratio 13, centred (window_placement, listed open), because the pulse cell kicks the ring once at each code step (design notes, section 41).

With the former reference buffer the true edge after an extra one was lost at every operating point, because the buffer swallowed the 150 ps low gap between them (design notes, section 43).

### 5.13 Pulse delay

The pulse cell discharges a binary bank of 255 MIM units through a res_high_po resistor and trips at a fixed fraction of vdd through a replica of its detector's gate-source drop, so the delay follows R x C (design notes, section 42). The code has eight bits and the trim starts at code 128. It reaches the bank through one latch a bit, open only from the pulse until ref falls, so a bit is released while the ramp lies below the trip level and a code step takes effect at the second pulse after it. While the cell is disabled the latches pass the code, so the first pulse after the enable has it. The table below is the pulse-path delay, from ref_in through the reference buffer to the pulse centre, at the probe codes, from `make pulse-table` on commit 44360c6 (extracted ring, schematic blocks), including ff at 1.71 V and -40 °C with low passives. Its last three lines say how much later than the steady pulses the first pulse comes after the cell is enabled and after the code steps from 128 to 127 and back.

| Code | tt | ss_hot | ff_cold | ff, 1.71 V, -40 °C |
|---|---|---|---|---|
| 0 (ps) | 1050.3 | 1382.2 | 805.2 | 904.9 |
| 64 (ps) | 1489.1 | 2067.2 | 1076.5 | 1175.7 |
| 128 (ps) | 1909.9 | 2720.7 | 1338.1 | 1436.0 |
| 192 (ps) | 2321.8 | 3359.4 | 1594.4 | 1690.6 |
| 255 (ps) | 2722.0 | 3977.5 | 1843.0 | 1937.2 |
| largest step between probe codes, pulse_lsb (ps) | 6.86 | 10.70 | 4.24 | 4.23 |
| smaller reach from code 128, pulse_reach (ps) | 812.1 | 1256.7 | 504.9 | 501.2 |
| pulse width (ps) | 272.6 | 388.8 | 202.5 | 249.0 |
| first pulse after the enable, late by (ps) | 605.0 | 951.4 | 380.0 | 358.4 |
| first pulse after code 128 to 127, late by (ps) | 13.5 | 21.8 | 7.7 | 8.7 |
| first pulse after code 127 to 128, late by (ps) | -6.2 | -10.1 | -2.9 | -3.1 |

pulse_lsb (at most 11 ps) and pulse_reach (at least 500 ps, a quarter of the 550 MHz ring period and 10%) are rows of the model bench at every corner. The width lies outside 250 to 350 ps at ss_hot and ff_cold, as the former cell's did, because it comes from a chain of gates (pulse_width_corners in `signoff/pending`). A sink of three replica currents from the trip level makes the delay at code 128 follow the supply by -0.45, -0.58 and -0.33 ns/V at tt, ss_hot and ff_cold, against -0.59, -0.78 and -0.42 ns/V with the former 1.5, and the latches left it within 0.001 ns/V at tt and ss_hot (development runs of the pulse path, design notes, section 42). The first pulse after a code step still carries the former code, so it differs from the steady ones by about one code step, where the former cell delayed it by 292 to 818 ps. The first pulse after the enable still comes late, because an idle plate leaks to ground while the ramp is held at vdd (pulse_code_step_kick in `signoff/pending`). After a step the released plates float slightly higher than plates clamped since the operating point, so the delay at code 128 reads 5 to 13 ps below the table, most of which is the table's own slow settling (design notes, section 42).

## 6. Getting started

The project needs ngspice, Icarus Verilog, Magic and Netgen, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt` (NumPy, SciPy, Matplotlib, pytest, cocotb, KLayout's Python module), and the sign-off command `signoff`, which is the project's sign-off tool and is installed on the project's machines. Only a run whose last line is SIGNOFF PASS is signed off. Today the whole run ends SIGNOFF OPEN, because the items in `signoff/pending` are not built or not met.

Two commands do everything from a fresh clone.

| Command | What it does |
|---|---|
| `make lock` | installs what is missing, parses every cell, builds and extracts the drawn ring, runs the ring, model and loop benches at tt through `signoff sim`, prints the table of rows that signoff leaves for each (met, missed or not measured) and draws the plots into `doc/plots/` |
| `make test` | installs what is missing, runs the unit tests, parses every cell, builds and extracts the drawn ring and runs `signoff run` on `signoff/ring.toml` and `signoff/nonivo.toml`, the whole sign-off at every corner (what continuous integration runs, through `.ci/run`) |

`make lock` was run on a clean clone of commit e01605d with an empty HOME, on an otherwise idle machine with eight cores. It runs its three benches at once. It ran to its end in 16.2 minutes (the ring, model and loop benches took 2.8, 6.8 and 12.1 minutes) and exited 0, and drew the plots of section 5. Of the 30 rows it printed at tt, 28 were met (two of them stretch rows) and 2 were missed: drift_after_lock (-23.2 mV against at least 0) and injection_detuning (39.8% against 25). `signoff sim` exits 1 after a bench with a missed row, and `make lock` says so and goes on. On commit c292523 it took 11.6 minutes; the loop bench's settling run is now longer (section 7). Before the benches ran at once and the locking range came from a ramp, `make lock` took 108 minutes on a clean clone, part of it beside another run.

`make layout` builds `build/layout/ring.gds` from `layout/ring.tcl`, extracts it with `signoff extract` and merges its parallel devices (section 7). Other targets are `make ring`, `make model`, `make loop` and `make logic` (one bench at tt), `make loop-full` (the whole loop on transistors at one corner and ratio, `CORNER=tt` and `RATIO=15` by default), `make loop-ratios` (the whole loop at 550 and 650 MHz at tt, both at once), `make flow` (the sequencer through the OpenROAD flow, about 8 minutes), `make crossings` (the ring, mux and model benches once at each crossing of section 5.10, about 80 minutes one run after another, and the output bench at 20 ends of supply and temperature, about 5 minutes more, outside sign-off), `make pump-table` (regenerates the pump table from runs of the extracted ring at the three corners), `make drift` (a band found at one supply and temperature extreme run at the other), `make lock-range-check` (the detuning ramps against the bisection of the locking range at tt), `make supply-ramp` (the ten transistor cycles held through a 90 mV supply ramp of each sign, once a corner), `make held-plot` (the held-phase curves from the model benches of the last `signoff run`), `make behavioural` (the integer loop with behavioural stand-ins, never signed off) and `make blocks` (every block's development bench at tt).

## 7. Sign-off

`signoff/nonivo.toml` is a configuration of kind models. It includes `signoff/nonivo.limits.toml`, the project's copy of the locked limits, lists the fourteen leaf cells and adds the rows of the design review. The ring has its layout key there, so every bench that places the ring simulates its extracted netlist. The benches are listed below.

`signoff/ring.toml` is the drawn ring's configuration, of kind analog. It runs Magic's DRC and the kit's KLayout deck on the GDS, LVS against `cells/ring.spice`, capacitance-only extraction, and one row on the ring alone (`benches/drawn/ring_alone.sp`): band 0 with vctrl at 0.725 V, biasn at 0.2 V and slicer-sized loads must run at 750 MHz or more, the top of the output range.

Magic extracts every finger and every capacitor unit as its own instance, 1466 in the ring, which made a band sweep of the ring bench several times slower. `make layout` therefore merges the parallel ones into instances with m (`nonivo/parallel.py`, which sums the junction areas of each net), leaving 235, and the models configuration simulates that netlist through the cell's `extracted` key; the sign-off command checks that it matches the schematic and holds Magic's capacitance. The ring alone ran at 933.065 MHz at tt from both netlists.

| Bench | Command | What it prints |
|---|---|---|
| ring | `benches/ring.py` | all 64 bands at both ends of the measured window (f_min_mhz, f_max_mhz, overlap_pct), five-point gain fits for each ratio, switch overdrive, the pump table's loop-gain spread and the drift row |
| model | `benches/pll.py model` | block measurements at the corner (window, pump current for every code, filter, pulse delay at five codes with pulse_lsb_ps and pulse_reach_ps, pulse and ref2 delays against the supply, refdiv and fb delays, pump and flop offsets, band curves), the injection figures from one detuning ramp a side (locking range on each side, held-phase curve, held crossing) and supply pushing, the noise estimates, then bandwidth_mhz and phase_margin_deg for each ratio at seven points of the window, jitter_ps with each source's share, static_phase_ps, supply_step_ps, lock_time_us and lor_periods from the sequencer's RTL in Icarus around the time-step model, and the injected loop run on for five time constants with the retrim acting; sequencer_check_failures counts every failed check of those co-simulations |
| loop | `benches/pll.py loop` | the same block measurements, the sequencer around the model for the band, pump code and delay code (a band it settles on that the block runs did not measure is measured then), then two runs at 750 MHz in place of one whole transistor loop, both at the code that the first ten transistor cycles move the model's code to. The settling run (every block on transistors but the oscillator and feedback divider, which are behavioural and fitted at the corner) gives phase_error_ps, phase_drift_ps, vctrl against the window, its slope and the detuning it implies, and model_error_pct. Ten reference cycles with every block on transistors, started in lock, give fb_ring_cycles, correction_sign, the error that injection holds and the detuning the closed loop settles to from it (injection_equilibrium_mhz), duty_pct, power_mw and the output frequency |
| mux | `benches/mux.sp` | the mux between refbuf, the output slicer and outbuf into 1 pF, sel toggled at 40 phases, clk_pll stopped high and low at power-up, the ring dying during a switch: min_pulse_ps |
| output | `benches/output.sp` | the extracted ring free at band 10 through the output slicer on stage 3, the mux and outbuf into 1 pF, with mismatch: duty_pct, and the duty at the stage-3 difference, after the slicer and after the mux |
| spur | `benches/spur.py` | the lock band and its gain, the trim on transistors, the held phase's sensitivity from a detuned run, then the closed loop from the trim's saved state: spur_50m_dbc and spur_100m_dbc from the output's edge times, with the pump and ring terms, the vctrl ripple and the held crossings; at the nominal corners the sequencer around the model through five injected time constants, and two runs from the same state with the pump held and the ring at the slowest and fastest detuning of that run: spur_50m_service_dbc and spur_100m_service_dbc |
| window | `benches/window.py` | the extracted ring held by the pulse cell at 550, 650 and 750 MHz, centred and detuned 3 MHz either way, the windows from the transistor divider, narrow high, extra reference edges 1 and 2 ns early and two runts: stray_pulses, missed_pulses, each case's counts, the window margins, and what edges 0.5 ns early and 0.3 ns late inside the window do |
| flow | `flow/run.py` | the sequencer through OpenROAD-flow-scripts on sky130hd, then OpenSTA on the routed design at the slow and fast Liberty corners and at typical: route_violations, setup_slack_ns, hold_slack_ns, power_mw |
| logic | `benches/logic.py` | 42 self-checking cases of the sequencer around the time-step model with a fixed parameter set (`tests/cases/plant_tt.json`), and the Icarus reset test: failures, unknown_outputs |

The whole transistor loop took 37 to 55 minutes of transient a corner in continuous integration, over the 30 minutes a corner above which the specification asks for two runs in its place, so the loop bench makes two.

The settling run starts in integer mode with vctrl 50 mV above its lock value and fb 2 ns late at the first comparison, and turns injection on as the sequencer around the model does at that corner: after its time in LOCK and the 1 µs of integer lock before its trim (5.08 µs at tt), with the pump held while it trims. The trim's hold is cut to 0.3 µs, since only the ring's phase moves while the pump is held and injection pulls it in within about 100 ns. The pump then comes on again and the run goes on for 1 µs. Its oscillator and feedback divider are behavioural, fitted at the corner: the ring's phase integrates the measured frequency of the preset band against vctrl; each injection pulse from the transistor pulse cell pulls the phase as the model's plant does, toward the crossing that the ring bench measured the injected ring to hold, by at most the measured locking range times the reference period; and fb rises when the phase, less the measured fb delay and the bend of the injected cycle, passes a multiple of 15. A 10 fF capacitor stands in for the ring on the pulse cell's output, into which the pulse falls about 43 ps earlier than into the ring at tt; the bench measures that difference at the corner in two runs of the pulse path and places the pull where the ring's pulse would fall. Every other block is on transistors: bias, reference buffer and divider, PFD, retiming flop, pump, filter and pulse cell (the output mux and buffer are left out, as nothing in the loop reads them). The run pauses at 95 ns, reads the fb phase and moves the reference, its divider release and the pump release together to set the 2 ns step. While vctrl still moves faster than a slope that implies 5% of the locking range, it goes on for one more 0.5 µs step. A run whose vctrl strays 0.2 V from its lock value has slipped, stops there and reports half a comparison period as its error. model_error_pct compares the settling run with the time-step model from the same presets on the integer-mode response to the 2 ns step: the worse of the errors in the time to settle within 10% and in the peak excursion of vctrl.

The ten transistor cycles start with vctrl at the preset band's 750 MHz point and the reference placed so that fb is 200 ps late at the first comparison, which the pump alone corrects; injection comes on 5 ns later with the trimmed code, and the narrow window from the divider is raised three pulses after that, as in service. fb_ring_cycles is the count of divider clock edges between fb edges farthest from 15, correction_sign is +1 when vctrl moves after the first comparison in the direction that speeds the ring for a late fb, and duty, power and output frequency are read over the last eight reference cycles. The whole transistor loop is still available as `make loop-full` (one corner, about an hour), outside sign-off.

Every bench makes each ngspice run that it reads, in its own run folder, and reads no run of another bench or of a fault's copy of the repository, with one exception: the model, loop and spur benches share their block measurements at a corner through `build/cache`, under a key of every input those measurements read (below). A fresh clone starts with no cache. The filter and the pump are measured at every run and stay out of the shared block measurements, whose key leaves out the lpf and pump cells, and the detuning ramps' key leaves out the lpf cell. The model bench's noise estimates of the ring and the pulse cell are shared the same way, under a key that leaves out the lpf and pump cells, and the pump's own noise runs follow them at every run. A fault whose patch changes only the filter therefore reads the main run's measurements and those two noise estimates from the copy of `build/cache` in its copy of the project, one that changes the pump remakes the ramps, and one that changes another cell or a Python source makes its own. While a shared measurement runs, any deck in the same bench that places a cell left out of its key fails. Within one run a bench reuses what it has already made: the tuning window is measured once and serves the gain fits and the injection figures, and the band search's run of a band at the window centre is the middle point of that band's curve.

Four faults are planted, each a patch applied to a copy of the project. The table gives each with the row it must fail.

| Fault | Slip | Row it must fail |
|---|---|---|
| `tests/faults/pump_swap.patch` | the pump's up and down inputs swapped | lock_typical |
| `tests/faults/filter_resistor_half.patch` | the filter's zero resistor drawn at half its length | phase_margin |
| `tests/faults/lor_edge.patch` | a loss-of-reference synchroniser flop clocked on the wrong fbq edge | logic_bench |
| `tests/faults/bank_unit_open.patch` | the via from one band switch's drain to its unit's bottom plate left out in every bank (`signoff/ring.toml`) | lvs |

Where the block measurements find the pump reversed, as under pump_swap, the loop bench makes its settling run alone, which slips, and no transistor cycles, since ten cycles started in lock show nothing of a loop that cannot hold one.

Continuous integration runs the unit tests, draws and extracts the ring, runs both sign-off configurations at once and then the faults. The sign-off phase is bound by processor time, and the sign-off starts the benches of every corner together, each with up to three ngspice runs at a time. Every ngspice run of the project's benches therefore first takes one of as many slots as the machine has processors, lock files in the machine's temporary folder that the faults' copies of the project share (`nonivo/ngspice.py`). On an eight-core machine the window bench's 25 ns free-run deck at tt (run by hand on a development tree before the slots, commit 658ef7f, which is not in this history; design notes, section 50) took 33 s of processor time beside 4 other runs, 40 s beside 7 and 46 s beside 22. The mux and output decks, which the sign-off runs itself, take no slot. The detuning ramps end 20 ns after the slip (section 5.4). In the clean-clone run of commit 4742e02 they ended at 570 and 550 ns at tt (fast and slow) in 272 and 304 s, where full ramps had taken 504 and 501 s (`signoff sim` model at tt on a development tree before the stop), with the same locking range, 13.98 and 12.56 MHz. The filter fault reads the ring's and pulse cell's noise estimates from the main run. `.ci/run` on a clean clone of commit 832753d with an empty HOME, on an otherwise idle machine of eight 2.0 GHz cores, took 78.0 minutes and 520 processor-minutes, and exited 0 (design notes, section 49 gives the earlier runs). The rows of `signoff/nonivo.toml` took 70.9 minutes and ended SIGNOFF OPEN with every failed row on the pending list, and the faults took 4.6 minutes, all three caught. Its loop benches read the same figures as the loop table of section 5.3: injection_equilibrium 0.83, 0.51 and 2.05 MHz and injection_detuning 24.5, 4.0 and 19.3% (tt, ss_hot, ff_cold). A clean-clone run of commit f5e7ad2, which changes only the docs and a pending line that gates nothing, took 83.4 minutes and 589 processor-minutes on the same machine and exited 0: 75.1 minutes for the rows, with the same figures, and 5.3 minutes for the faults, all three caught. The clean-clone runs of commits 4742e02 and 6f9b505, with d2s on stage 3, took 96.3 and 64.2 minutes on the same kind of machine and exited 0; every bench of the first took about a third more processor time than in the second, so run times on this machine vary by that much with no change to the tree. The table below gives each bench's wall time in the run of commit 832753d as the bench printed it (the mux and output benches print none, and theirs are their ngspice runs' times), its ngspice run count and its limit. The ring, model and loop limits are twice their longest time in the clean-clone run of the same benches with the output slicer of design notes section 48 (107.4 minutes, design notes, section 50), as a bench stopped at its limit gives no figure.

| Bench | tt | ss_hot | ff_cold | ngspice runs a corner | Limit (minutes) |
|---|---|---|---|---|---|
| ring | 12.2 | 15.9 | 16.5 | 53 | 60 |
| model | 22.7 | 14.9 | 18.7 | 61 to 75 | 80 |
| loop (block measurements read from the model bench's) | 19.2 | 18.7 | 29.0 | 7 to 15 | 80 |
| spur (five mismatch samples at tt: 18.0 to 26.7) | 28.3 | 17.5 | 27.6 | 17 to 24 | 120 |
| window (three ratios, one locked run a point) | 20.1 | 21.7 | 30.9 | 22 | 70 |
| mux | 5.1 | 5.1 | 5.8 | 1 | 35 |
| output, five mismatch samples at tt | 1.4 to 1.7 | | | 1 | 20 |
| logic | 2.7 | | | none (Icarus) | 20 |
| flow | 8.4 | | | none (OpenROAD) | 40 |

The window, spur and model benches cost most, and the sign-off starts the loop and window benches last. The model, loop and spur benches make the same block measurements and detuning ramps at a corner, so the first of them to reach that step makes them and stores them in `build/cache`, and the others wait for it and read them (`nonivo/cache.py`). The spur bench reaches that step only after its own transistor runs, and lists the model bench's cells so that its key is the same. The key holds the corner, its header and cell netlist (less the cells named above), the arguments, the project's Python sources and the ngspice version, so any change makes them afresh, and no bench reads a result of an earlier run of other sources. The loop bench's settling run now runs 7 µs, since injection goes on when the sequencer's trim does, and it follows the first ten transistor cycles rather than running beside them. The faults rerun the loop bench at tt (pump_swap) and the model bench at every corner (filter_resistor_half). A machine with two cores would take about four times as long, which is over the 120 minutes a landing may take.

The former job for commit 7ed9cd1 failed one fault, pump_swap, because the block measurements then refused a reversed pump and the loop bench stopped with no figure, which does not count as a row that went from pass to fail (design notes, section 27). The refusal was taken out again.

## 8. Open items

`signoff/pending` lists every row of the specification that is not met and every part that is not built, each with its reason, and continuous integration prints it. The limits themselves are never eased.

## 9. Repository

The repository is laid out as below.

| Path | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block, with the reason for each size beside the device |
| `layout/ring.tcl` | the Magic script that draws the ring |
| `netlist/nonivo.spice` | the top level, which only wires the blocks |
| `rtl/` | the sequencer in SystemVerilog, one module a file; `pump_table.svh` is generated by `scripts/pump_table.py` |
| `model/` | the phase-domain model (linear loop, noise, static phase and supply step) and the time-step plant |
| `benches/ring.py`, `benches/pll.py`, `benches/spur.py`, `benches/logic.py`, `benches/mux.sp`, `benches/output.sp` | the sign-off benches; `benches/loop.py` holds the loop decks and the behavioural oscillator of the settling run |
| `benches/sequencer/` | the cocotb harness, its cases, the co-simulation runner and the Icarus reset testbench |
| `flow/` | the OpenROAD flow script of the sequencer, its settings, constraints and timing script |
| `benches/drawn/` | the ring-alone deck of the drawn ring's configuration |
| `benches/blocks/`, `benches/dev/` | development benches of each block and the behavioural integer loop |
| `nonivo/` | block measurements (ring runs, detuning ramps, pulse and divider delays, supply slopes, characterisation), noise estimates, the ngspice runner, the netlist readers, the merge of parallel extracted devices, and the code tables; nothing here imports a bench |
| `scripts/` | netlist check, pump-table generator, plots (the layout picture from the built GDS) and development checks |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | unit tests, test inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | design review table, design notes and plots |

All Python packages named in the specification (NumPy, SciPy) and cocotb are served by the registry and used as they are.
