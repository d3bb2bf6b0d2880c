# Nonivo

Nonivo is a 550 to 750 MHz clock generator for SKY130 at 1.8 V (1.71 to 1.89 V) and -40 to 125 °C. A 100 MHz reference is injected into a four-stage differential ring that runs at 5.5, 6.5 or 7.5 times its rate. Every rising reference edge fires a short pulse into a native nMOS switch across one ring stage, and because successive pulses meet crossings of opposite polarity, the half-integral ratio still locks. A charge-pump loop at 50 MHz (reference divided by two, feedback divided by 11, 13 or 15) sets the frequency, and the injection suppresses the ring's phase noise out to its locking range.

This is the first transistor cut. Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the whole loop locks in ngspice at the typical corner with injection on. The sequencer, the phase-domain model and the drawn ring are not built yet (section 5).

## 1. Block diagram

The signal path is shown below. Each box is one cell in `cells/`, and `netlist/nonivo.spice` wires them.

```
 ref_in ──► refbuf ──┬──► refdiv ÷2 ── ref2 ──► pfd ──► pump ──► lpf ──► vctrl ──► tune ── biasn
 (Schmitt)           │                  │        ▲        ▲                 │                 │
                     │              retime ◄── fb │      code               ▼                 ▼
                     │                  ▲         │               band ──► ring (4 stages) ◄──┘
                     │                  └── fbdiv ÷11/13/15 ◄── d2s ◄──── stage 1  │
                     ├──► pulse ── inj ──────────────────────────────────► stage 0 │
                     │   (7-bit delay)                                             │
                     │                                      d2s ◄──────── stage 3 ─┘
                     │                                       │
                     └───────────────────────────────────► mux ──► outbuf ──► clk_out (1 pF)

 bias (constant-gm with start-up) feeds tune, ring, the four slicers and the pump.
```

The oscillator gain is negative (raising vctrl weakens the pMOS loads), so the one loop inversion sits in the pump, where pfd up sinks current from vctrl.

## 2. Results

The figures below come from runs of the project's benches on the schematic, with estimated wire loads. The run is named above each table. No figure here comes from the model or from an extracted layout, because neither exists yet.

The oscillator bench runs the ring with its tune follower, bias and four slicers. The rows below were printed by the ring bench in the whole sign-off run (`signoff run signoff/nonivo.toml`, the continuous-integration job) on the schematic. The locking range was read with free-running offsets of 0.25, 0.5, 1, 2 and 4% on each side.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| lowest frequency, band 31 at the window top (MHz) | 118.3 | 76.9 | 208.6 | at most 500 |
| highest frequency, band 0 at the window bottom (MHz) | 1146 | 840.5 | 2123 | at least 800 |
| smallest overlap of adjacent bands (%) | 20.4 | 22.7 | 78.9 | at least 3 |
| band nearest 750 MHz | 2 | 0 | 9 | |
| gain at window bottom, middle, top (MHz/V) | -1046, -239, -579 | -770, -715, -590 | -1077, -1198, -1015 | |
| biasn at window bottom and top (V) | 0.236, 0.620 | 0.258, 0.560 | 0.222, 0.688 | at least 0.2 |
| output crossing of stage 0 (V) | 1.09 | 0.69 | 1.66 | |
| injection switch overdrive at the crossing (V) | 0.82 | 1.23 | 0.28 | at least 0.3 (plan) |
| injection switch on-resistance at the crossing (ohm) | 701 | 858 | 1103 | |
| locking range, ring faster and slower than 750 MHz (MHz) | 5.3, 0.5 | 27.9 (largest step tried), 5.8 | 0, 10.4 | |

The tuning window runs from 0.8 V to vdd - 0.55 V. The locking range is lopsided at every corner, and the ring also locks to 700 and 800 MHz, where every reference edge still meets a crossing.

The whole transistor loop was run at each corner by the loop bench in the same sign-off run, on the schematic, with injection on from 3 µs. Figures are read over the last 20 comparison cycles (3.6 to 4.0 µs).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| largest PFD phase error (ps) | 28.6 | 159.9 | 16.8 | at most 150 |
| change of the mean phase error (ps) | 0.09 | 4.17 | 1.53 | at most 20 |
| output duty cycle into 1 pF (%) | 51.8 | 52.2 | 51.2 | 47 to 53 |
| supply power of the blocks (mW) | 8.50 | 7.35 | 8.05 | at most 14 at tt |
| output frequency (MHz) | 750.01 | 749.99 | 749.99 | |
| phase error at the first comparison (ps) | 1997 | 1995 | 1995 | |
| largest phase error in integer mode, last 20 cycles before 3 µs (ps) | 62.7 | 197.2 | 68.1 | |
| band, pump code, delay code found | 2, 3, 52 | 0, 3, 50 | 7, 3, 35 | |
| vctrl at lock (V) | 0.990 | 0.919 | 1.182 | |

At ss_hot the loop has not finished settling by 3 µs, and the delay code, which comes from block runs rather than a trim, leaves a static error of 160 ps after injection. That row is open. The lock transient at tt is in `doc/plots/lock_tt.png` and the tuning curves in `doc/plots/tuning_tt.png`, both drawn from schematic runs by `scripts/lock_plot.py` and `scripts/tuning_plot.py` (`make plots`).

![lock transient at tt](doc/plots/lock_tt.png)

![tuning curves at tt](doc/plots/tuning_tt.png)

## 3. Getting started

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`, which is the project's sign-off tool and is installed on the project's machines. Only a run whose last line is SIGNOFF PASS is signed off. Today the whole run ends SIGNOFF OPEN, because the items in `signoff/pending` are not built or not met.

Two commands do everything from a fresh clone:

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages, parses every cell, runs the whole transistor loop at tt (`signoff sim signoff/nonivo.toml loop --corner tt`) and draws the lock transient and the tuning curves into `doc/plots/` |
| `make test` | installs the Python packages, runs the unit tests, parses every cell and runs `signoff run signoff/nonivo.toml`, the whole sign-off at every corner (this is what continuous integration runs, through `.ci/run`) |

Other targets are `make ring` (oscillator bench at tt), `make behavioural` (the integer loop with behavioural stand-ins, a development deck that is never signed off), `make blocks` (every block's development bench at tt) and `make drift` (a band found at 1.89 V and -40 °C run again at 1.71 V and 125 °C, which fails today).

## 4. Sign-off

`signoff/nonivo.toml` is a configuration of kind models. It includes `signoff/nonivo.limits.toml`, the project's copy of the locked limits, and lists the fourteen leaf cells. Two benches are defined.

| Bench | Command | What it prints |
|---|---|---|
| ring | `benches/ring.py` | every band at both ends of the tuning window, started from rest: f_min_mhz, f_max_mhz, overlap_pct; the signed gain at both ends and mid-window of the band nearest 750 MHz; biasn at both window ends; the injection switch's overdrive and on-resistance at the output crossing; the locking range on each side |
| loop | `benches/loop.py` | the whole transistor loop at 750 MHz: phase_error_ps, phase_drift_ps, duty_pct and power_mw over the last 20 comparison cycles, with the preset codes it found |

The loop bench first finds its own presets from short block runs at its corner. The band and the lock value of vctrl come from the ring with its slicers, the pump code from the band table in `nonivo/codes.py`, and the delay code from the pulse delay, the refdiv delay and the delay from a stage-0 crossing to fb. Two 150 ns runs of the whole loop then time the ring's enable so that fb is 2 ns late at the first comparison. The main run starts in integer mode with vctrl 50 mV above its lock value, enables injection at 3 µs and stops at 4 µs. A run in which vctrl leaves the tuning window is stopped there and reported as unlocked, with the phase error set to half a comparison period.

One fault is planted: `tests/faults/pump_swap.patch` swaps the pump's up and down inputs in a copy of the project, and it must fail lock_typical.

### CPU time of the loop run

A 100 ns slice of the whole loop at ss_hot, run with `scripts/time_slice.py` before the corner runs, took 19.0 s of CPU, which projects 12.7 minutes for the 4 µs run. The real runs took longer, because the injected part costs more time steps than the slice and because up to seven ngspice processes shared the machine's eight cores. The times below are wall-clock times of the bench on one thread, from the sign-off run in section 2, in which the three corners and the ring benches ran side by side.

| Corner | Presets (block runs and two timing runs) | Loop run |
|---|---|---|
| tt | 4.2 min | 20.9 min |
| ss_hot | 4.1 min | 18.9 min |
| ff_cold | 4.4 min | 23.3 min |

The runs stay under the 30 minutes above which the specification allows the two-run form, but tt and ff_cold are above the 20-minute target. The whole sign-off run took about an hour on eight cores, over the 30 minutes that continuous integration aims at, because the fault reruns the full loop at tt after the three corner runs. The bench may take up to 60 minutes before the sign-off stops it, so that a loaded machine cannot fail a healthy run. The first complete run, with a 154-transistor mux and 26-transistor slicers, was stopped by the sign-off's 30-minute limit, which is why both blocks were made lighter (design notes, loop bench).

## 5. Open items

`signoff/pending` lists every row of the specification that is not met and every part that is not built, each with its reason, and continuous integration prints it. The main open parts are the sequencer (`ctrl`), the phase-domain model, the drawn ring, the spur, mux and output benches, and three of the four faults. The limits themselves are never eased.

## 6. Repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block, with the reason for each size beside the device |
| `netlist/nonivo.spice` | the top level, which only wires the blocks |
| `benches/ring.py`, `benches/loop.py` | the two sign-off benches |
| `benches/blocks/` | development benches of each block (plain ngspice decks) |
| `benches/dev/` | the behavioural integer loop, development only |
| `nonivo/` | measurement code (edges, phase error, duty, power), the ngspice runner and the code tables |
| `scripts/` | netlist check, plots and the CPU-time slice |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | unit tests, test inputs in `tests/cases/`, the planted fault in `tests/faults/` |
| `doc/` | design review table, design notes and plots |

All Python packages named in the specification (NumPy, SciPy) are served by the registry and used as they are.
