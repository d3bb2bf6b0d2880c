#!/usr/bin/env python3
# ==============================================================================
# loop.py  whole transistor loop at 750 MHz, integer then injected
# ==============================================================================

import sys

import numpy as np

from benches import ring
from nonivo import codes, measure, ngspice
from nonivo.ngspice import SimulationError

RATIO = 15
REFERENCE_PERIOD = 10e-9
COMPARE_PERIOD = 20e-9
VCTRL_OFFSET = 0.05        # V, start off the lock value
PHASE_START = 2e-9         # s, fb late at the first comparison
RING_START = 20e-9         # s
PHASE_READ = 95e-9         # s, fb edges read here to place the reference
REFERENCE_EDGE = 200e-12   # s
REFDIV_RELEASE = 99e-9     # s, before the reference is shifted
PUMP_RELEASE = 104e-9      # s, just before the first ref2 edge at 105 ns
FIRST_COMPARE = 105e-9     # s, first ref2 rising edge after the reset, before the shift
INJECTION_ON = 3e-6
STOP = 4e-6
EXTEND = 0.5e-6            # s, added while vctrl still moves after injection
MAX_EXTENSIONS = 1
MAX_STOP = STOP + MAX_EXTENSIONS * EXTEND
SLOPE_SPAN = 20 * 20e-9   # s, the last 20 comparisons
CYCLES = 20
GUARD = 0.2                # V, a run whose vctrl strays this far from lock has slipped


# ------------------------------------------------------------------------------
# Block delays for the trim plant
# ------------------------------------------------------------------------------

def pulse_delays(corner):
    """Delay from ref_in to ref2 rising and to the injection pulse centre, by code."""
    vdd = corner.vdd
    probe = (0, 64, 127)
    lines = ngspice.header_lines(corner) + [
        f"vdd     vdd   0  {vdd:g}",
        f"vref    ref_s 0  pulse(0 {vdd:g} 5n 200p 200p 4.8n 10n)",
        "rref    ref_s ref_in 50",
        "vrst    rst   0  0",
        f"ven     en    0  {vdd:g}",
        f"vwin    win   0  {vdd:g}",
    ] + [f"vcode{bit} code{bit} 0 0" for bit in range(7)] + [
        "xrefbuf ref_in ref vdd 0 refbuf",
        "xrefdiv ref rst ref2 vdd 0 refdiv",
        "xpulse  ref code0 code1 code2 code3 code4 code5 code6 en win inj vdd 0 pulse",
    ] + next_stages(vdd)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in probe:
        control += ["reset"] + [f"alter vcode{bit} dc={vdd * b:g}" for bit, b in enumerate(codes.bits(code, 7))] + [
            "tran 5p 40n 0 5p", f"wrdata delay{code}.txt v(ref_in) v(ref2) v(inj)"]
    control += ["quit", ".endc", ".end"]
    folder = corner.folder / "delay"
    ngspice.run("\n".join(["* delay"] + lines + control) + "\n", folder, "delay")
    half = vdd / 2
    pulse_centre, refdiv = {}, []
    for code in probe:
        wave = measure.read_wrdata(folder / f"delay{code}.txt")
        t = wave["time"]
        edges = measure.crossings(t, wave["v(ref_in)"], half, "rise")
        rise = measure.crossings(t, wave["v(inj)"], half, "rise")
        fall = measure.crossings(t, wave["v(inj)"], half, "fall")
        fall = fall[fall > rise[0]]
        centres = 0.5 * (rise[:fall.size] + fall[:rise.size])
        pulse_centre[code] = float(np.median([c - edges[edges < c][-1] for c in centres[1:]]))
        ref2 = measure.crossings(t, wave["v(ref2)"], half, "rise")
        refdiv += [r - edges[edges < r][-1] for r in ref2]
    slope = (pulse_centre[127] - pulse_centre[0]) / 127
    return pulse_centre[0], slope, float(np.median(refdiv))


def next_stages(vdd):
    """The blocks that load ref, ref2 and inj in the product, with their other inputs held.

    Lumped capacitors in their place put the pulse 36 ps early against ref2
    at tt, about three delay LSB.
    """
    return [
        "vfbq    fbq   0  0",
        "xpfd    ref2 fbq up upb dn dnb vdd 0 pfd",
        "xretime ref2 fbq late vdd 0 retime",
        "vmuxsel muxsel 0 0",
        f"vmuxrst muxrst 0 {vdd:g}",
        "vpll    pll   0  0",
        "xmux    ref pll muxsel muxrst clk ack vdd 0 mux",
        "vctrl   vctrl 0  1.0",
        "vbiasn  biasn 0  0.5",
        "vringen ringen 0 0",
        "iring   vdd   ib 10u",
    ] + [f"vband{bit} band{bit} 0 0" for bit in range(6)] + [
        "xring   vctrl biasn band0 band1 band2 band3 band4 band5 inj ringen ib",
        "+       p0 p1 p2 p3 n0 n1 n2 n3 vdd 0 ring",
    ]


def feedback_delay(corner, band, vctrl):
    """Delay from a stage-0 crossing to the fb edge it makes, modulo half a ring period."""
    vdd = corner.vdd
    lines = [line for line in ring.circuit(corner, False) if not line.startswith("cout1")]
    lines += [f"vratio  ratio 0 {vdd:g}",
              "xfbdiv  out1 ratio ratio ratio fb vdd 0 fbdiv",
              "vref2   ref2q 0 0",
              "xpfd    ref2q fb up upb dn dnb vdd 0 pfd",
              "xretime ref2q fb late vdd 0 retime"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    control += ring.band_sources(band, vdd) + [f"alter vctrl dc={vctrl:.4f}",
                                                "tran 16p 120n 0 16p", "wrdata fbdelay.txt v(p0) v(n0) v(fb)",
                                                "quit", ".endc", ".end"]
    folder = corner.folder / "fbdelay"
    ngspice.run("\n".join(["* fbdelay"] + lines + control) + "\n", folder, "fbdelay")
    wave = measure.read_wrdata(folder / "fbdelay.txt")
    t = wave["time"]
    diff = wave["v(p0)"] - wave["v(n0)"]
    crossings = np.sort(np.concatenate([measure.crossings(t, diff, 0.0, "rise"),
                                        measure.crossings(t, diff, 0.0, "fall")]))
    crossings = crossings[crossings > 40e-9]
    half_period = float(np.median(np.diff(crossings)))
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > 60e-9]
    if fb.size < 2:
        raise SimulationError("the divider gave fewer than two edges")
    delays = [(edge - crossings[crossings < edge][-1]) % half_period for edge in fb]
    return float(np.median(delays)), half_period


# ------------------------------------------------------------------------------
# Whole loop
# ------------------------------------------------------------------------------

def loop_deck(corner, band, pump_code, code, vctrl_start, refdiv_delay, stop, injection, settle_rate=None):
    vdd = corner.vdd
    bits = {f"band{i}": b for i, b in enumerate(codes.bits(band, 6))}
    bits.update({f"pcode{i}": b for i, b in enumerate(codes.bits(pump_code, 4))})
    bits.update({f"dcode{i}": b for i, b in enumerate(codes.bits(code, 7))})
    bits.update({f"ratio{i}": b for i, b in enumerate(codes.RATIO_BITS[RATIO])})
    bits.update({"bias_en": 1, "win": 1, "pre": 0, "mux_sel": 1})
    edge = "60p"
    lines = ngspice.header_lines(corner) + [
        f".include {ngspice.repository_path('netlist/nonivo.spice')}",
        f"vsup     vdd    0  {vdd:g}",
        # The reference and its reset and pump release move by v(shift), which
        # the control block sets once the ring's fb phase is known.
        "vshift   shift  0  0",
        f"bref     ref_s  0  v = {vdd:g} * {reference_wave('time - v(shift)')}",
        "rref     ref_s  ref_in 50",
        "cload    clk_out 0 1p",
    ]
    for name, value in bits.items():
        lines += [f"v{name}  {name}_s 0 {vdd * value:g}", f"r{name}  {name}_s {name} 1k"]
    timed = {
        "ring_en": f"pulse(0 {vdd:g} {RING_START:.4e} {edge} {edge} 1 2)",
        "mux_rst": f"pulse({vdd:g} 0 10n {edge} {edge} 1 2)",
        "inj_en": (f"pulse(0 {vdd:g} {INJECTION_ON:.4e} {edge} {edge} 1 2)" if injection else "0"),
    }
    for name, source in timed.items():
        lines += [f"v{name}  {name}_s 0 {source}", f"r{name}  {name}_s {name} 1k"]
    shifted = {
        "refdiv_rst": f"{vdd:g} * (1 - {ramp(f'time - v(shift) - {REFDIV_RELEASE:.4e}', edge)})",
        "pump_en": f"{vdd:g} * {ramp(f'time - v(shift) - {PUMP_RELEASE:.4e}', edge)}",
    }
    for name, expression in shifted.items():
        lines += [f"b{name}  {name}_s 0 v = {expression}", f"r{name}  {name}_s {name} 1k"]
    lines += [
        "xtop     ref_in clk_out vctrl band0 band1 band2 band3 band4 band5",
        "+        pcode0 pcode1 pcode2 pcode3 dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6",
        "+        ratio0 ratio1 ratio2 bias_en ring_en pump_en pre inj_en win refdiv_rst",
        "+        mux_sel mux_rst mux_ack late vdd 0 nonivo",
        f".ic v(vctrl)={vctrl_start:.4f} v(xtop.xlpf.zero)={vctrl_start:.4f}",
    ]
    step = 1.0 / (50 * 750e6)
    low, high = vctrl_start - VCTRL_OFFSET - GUARD, vctrl_start - VCTRL_OFFSET + GUARD
    guards = [f"stop when v(vctrl) < {low:.4f}", f"stop when v(vctrl) > {high:.4f}"]
    saved = "v(xtop.ref2) v(xtop.fb) v(clk_out) v(vctrl) i(vsup) v(xtop.inj)"
    half = vdd / 2
    first_reference = FIRST_COMPARE + REFERENCE_EDGE / 2 + refdiv_delay
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"save {saved}",
               f"stop when time > {PHASE_READ:.4e}",
               f"tran {step:.4e} {(stop if settle_rate is None else MAX_STOP):.4e} 0 {step:.4e}",

               # place the reference so that fb is PHASE_START late at the first comparison
               f"meas tran fb_last when v(xtop.fb)={half:g} rise=last",
               f"meas tran fb_second when v(xtop.fb)={half:g} rise=2",
               f"meas tran fb_third when v(xtop.fb)={half:g} rise=3",
               "let fb_period = fb_third - fb_second",
               f"let lead = fb_last - {first_reference + PHASE_START:.6e}",
               "let ref_shift = lead - fb_period * floor(lead / fb_period)",
               'echo "fb_period = $&fb_period"',
               'echo "ref_shift = $&ref_shift"',
               "delete all",
               "alter vshift dc = $&ref_shift"] + guards
    if settle_rate is None:
        control += ["resume"]
    else:
        # Injection pins the PFD phase while the integrator may still be moving, so
        # the run goes on in steps of EXTEND until vctrl's rate over the last
        # SLOPE_SPAN falls under settle_rate, or it strays out of its guards.
        control += [f"stop when time > {stop:.4e}",
                    "resume",
                    "let extensions = 0",
                    f"let next = {stop:.4e}",
                    f"while extensions lt {MAX_EXTENSIONS}",
                    "  let last = time[length(time)-1]",
                    "  let short = next - last",
                    f"  if short gt {COMPARE_PERIOD:.4e}",
                    "    break",
                    "  end",
                    f"  let early_from = last - {SLOPE_SPAN:.4e}",
                    f"  let early_to = last - {SLOPE_SPAN / 2:.4e}",
                    "  meas tran early avg v(vctrl) from=$&early_from to=$&early_to",
                    "  meas tran late avg v(vctrl) from=$&early_to to=$&last",
                    f"  let rate = abs(late - early) / {SLOPE_SPAN / 2:.4e}",
                    f"  if rate lt {settle_rate:.4e}",
                    "    break",
                    "  end",
                    "  delete all",
                    f"  let next = last + {EXTEND:.4e}"] + [f"  {guard}" for guard in guards] + [
                    "  stop when time > $&next",
                    "  resume",
                    "  let extensions = extensions + 1",
                    "end",
                    "let run_end = time[length(time)-1]",
                    'echo "run_end = $&run_end"',
                    'echo "extensions = $&extensions"']
    control += [f"wrdata loop.txt {saved}", "quit", ".endc", ".end"]
    return "\n".join(["* nonivo loop"] + [line for line in lines if line] + control) + "\n"


def run_loop(corner, name, band, pump_code, code, vctrl_start, refdiv_delay, stop, injection, settle_rate=None):
    deck = loop_deck(corner, band, pump_code, code, vctrl_start, refdiv_delay, stop, injection, settle_rate)
    folder = corner.folder / name
    log = ngspice.run(deck, folder, name, breakpoints=True)
    wave = measure.read_wrdata(folder / "loop.txt")
    placed = ngspice.figures(log, ["fb_period", "ref_shift"])
    check_placement(placed, wave, corner.vdd)
    if settle_rate is not None:
        check_end(wave, ngspice.figures(log, ["run_end", "extensions"]), stop, vctrl_start - VCTRL_OFFSET)
    return wave, log, placed


def reference_wave(argument):
    """Trapezoid of the 100 MHz reference, 0 to 1, rising at 5 ns + k x 10 ns of its argument."""
    cycle = f"(({argument}) - 5e-9 - {REFERENCE_PERIOD:.4e} * floor((({argument}) - 5e-9) / {REFERENCE_PERIOD:.4e}))"
    high = REFERENCE_PERIOD / 2 - REFERENCE_EDGE
    # the step keeps the wave low before its first rise, as a pulse source would
    return (f"u(({argument}) - 1e-9) * min(1, max(0, min({cycle} / {REFERENCE_EDGE:.4e}, "
            f"({high + 2 * REFERENCE_EDGE:.4e} - {cycle}) / {REFERENCE_EDGE:.4e})))")


def ramp(argument, edge):
    """0 before its argument reaches zero, 1 once it passes the edge time."""
    return f"min(1, max(0, ({argument}) / {edge}))"


def check_placement(placed, wave, vdd):
    """The reference must have moved before the reference domain left its reset."""
    period = placed["fb_period"]
    if not 0.8 * COMPARE_PERIOD < period < 1.25 * COMPARE_PERIOD:
        raise SimulationError(f"fb period {period * 1e9:.2f} ns read before the reference was placed")
    if not 0 <= placed["ref_shift"] < period:
        raise SimulationError(f"reference shift {placed['ref_shift'] * 1e9:.2f} ns outside one fb period")
    edges = measure.crossings(wave["time"], wave["v(xtop.ref2)"], vdd / 2, "rise")
    if edges.size and edges[0] < PHASE_READ:
        raise SimulationError("ref2 rose before the reference was placed")


def check_end(wave, printed, stop, lock):
    """A paused and resumed run must end at a breakpoint or at a guard."""
    t, vctrl = wave["time"], wave["v(vctrl)"]
    end = printed["run_end"]
    if abs(t[-1] - end) > 1e-12:
        raise SimulationError(f"the record ends at {t[-1]:.4e} s, the run at {end:.4e} s")
    breakpoints = [stop + k * EXTEND for k in range(MAX_EXTENSIONS + 1)]
    if any(abs(end - point) < 2 * COMPARE_PERIOD for point in breakpoints):
        return
    if abs(vctrl[-1] - lock) > GUARD - 0.005:
        return          # a guard stopped a slipping loop, which the figures report
    raise SimulationError(f"the run stopped at {end * 1e6:.3f} us, off its breakpoints and guards")


def first_error(wave, vdd):
    edges, errors = measure.phase_errors(wave["time"], wave["v(xtop.ref2)"], wave["v(xtop.fb)"], vdd / 2)
    later = errors[edges > FIRST_COMPARE - 1e-9]
    if later.size == 0:
        raise SimulationError("no comparison after the divider reset")
    return float(later[0])


def lock_window(t, ref2, fb, level, start, end):
    """Phase error and drift over the comparisons in [start, end].

    A ref2 edge with no fb edge within half a period counts as unlocked, and both
    figures are then half a comparison period, the largest the PFD can show.
    """
    edges, errors = measure.phase_errors(t, ref2, fb, level)
    references = measure.crossings(t, ref2, level, "rise")
    expected = np.count_nonzero((references > start) & (references < end))
    matched = np.count_nonzero((edges > start) & (edges < end))
    if matched < expected or expected < CYCLES:
        print(f"{expected - matched} of {expected} reference edges had no fb edge within half a period",
              file=sys.stderr)
        return {"phase_error": COMPARE_PERIOD / 2, "phase_drift": COMPARE_PERIOD / 2}
    return measure.lock_figures(errors[(edges > start) & (edges < end)], CYCLES)
