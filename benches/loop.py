#!/usr/bin/env python3
# ==============================================================================
# loop.py  whole transistor loop at 750 MHz, integer then injected
# ==============================================================================

import math
import pathlib
import sys

import numpy as np

from nonivo import codes, decks, measure, ngspice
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
SLOPE_SPAN = 20 * 20e-9   # s, the last 20 comparisons
CYCLES = 20
GUARD = 0.2                # V, a run whose vctrl strays this far from lock has slipped

# ten reference cycles on transistors, started in lock
SHORT_PHASE = 0.2e-9       # s, fb late at the first comparison, for the pump to correct
SHORT_INJECTION = FIRST_COMPARE + 5e-9   # s, after the first comparison, moved with the reference
SHORT_NARROW = SHORT_INJECTION + 3 * REFERENCE_PERIOD   # s, narrow window after three pulses, as in service
SHORT_CYCLES = 10          # reference cycles after the first comparison
SHORT_STOP = FIRST_COMPARE + COMPARE_PERIOD + SHORT_CYCLES * REFERENCE_PERIOD + 5e-9
SHORT_SPAN = 8 * REFERENCE_PERIOD        # s, output figures over the last eight reference cycles
SHORT_HELD = 3             # last comparisons whose mean is the held error


# ------------------------------------------------------------------------------
# Whole loop
# ------------------------------------------------------------------------------

class Form:
    """How a loop run is built: which top level, its step, the placed error and the injection start.

    top "nonivo" is every block on transistors; "settle" puts the behavioural
    oscillator and feedback divider (standin_lines) in place of the ring, tune,
    slicers and fbdiv, and leaves out the output mux and buffer, which nothing
    in the loop reads. injection_at None switches injection on at INJECTION_ON;
    a time switches it on that long after the reference domain's release,
    moved with the reference like the pump release. trim, a pair (time,
    hold), does what the sequencer does at its trim instead: injection on and
    the pump held from that time after the release, the pump on again hold
    later. supply holds pwl points
    for vsup as (time in s, volts above the corner's vdd), in absolute time and
    not moved with the reference. Without points vsup stays at vdd.
    """

    def __init__(self, top="nonivo", step=1.0 / (50 * 750e6), phase_start=PHASE_START, injection_at=None,
                 standin=(), ratio=RATIO, supply=(), trim=None, narrow_at=None):
        if trim is not None and (injection_at is not None or not (trim[0] > 0 and trim[1] > 0)):
            raise SimulationError("a trim needs a positive time and hold, and no injection time of its own")
        self.trim = trim
        self.narrow_at = narrow_at
        self.top = top
        self.ratio = ratio
        self.step = step
        self.phase_start = phase_start
        self.injection_at = injection_at
        self.standin = list(standin)
        self.supply = [(float(time), float(volts)) for time, volts in supply]
        times = [time for time, _ in self.supply]
        if times and (times[0] < 0 or any(later <= earlier for earlier, later in zip(times, times[1:]))):
            raise SimulationError("supply points must start at or after zero and rise in time")


def loop_deck(corner, band, pump_code, code, vctrl_start, refdiv_delay, stop, injection, settle_rate=None,
              form=None):
    form = form or Form()
    vdd = corner.vdd
    bits = {f"band{i}": b for i, b in enumerate(codes.bits(band, 6))}
    bits.update({f"pcode{i}": b for i, b in enumerate(codes.bits(pump_code, 4))})
    bits.update({f"dcode{i}": b for i, b in enumerate(codes.bits(code, codes.DELAY_BITS))})
    bits.update({f"ratio{i}": b for i, b in enumerate(codes.RATIO_BITS[form.ratio])})
    bits.update({"bias_en": 1, "pre": 0, "mux_sel": 1})
    if form.narrow_at is None:
        bits["narrow"] = 0
    edge = "60p"
    top = ([f".include {ngspice.repository_path('netlist/nonivo.spice')}"] if form.top == "nonivo"
           else form.standin)
    supply = f"{vdd:g}"
    if form.supply:
        points = ([] if form.supply[0][0] == 0 else [(0.0, 0.0)]) + form.supply
        supply = "pwl(" + " ".join(f"{time:.6e} {vdd + volts:.5f}" for time, volts in points) + ")"
    lines = ngspice.header_lines(corner) + top + [
        f"vsup     vdd    0  {supply}",
        # The reference and its reset and pump release move by v(shift), which
        # the control block sets once the ring's fb phase is known.
        "vshift   shift  0  0",
        f"bref     ref_s  0  v = {vdd:g} * {reference_wave('time - v(shift)')}",
        "rref     ref_s  ref_in 50",
        "cload    clk_out 0 1p",
        # the sequencer's inputs
        "cwin     win    0  10f",
        "cfbq     fbq    0  10f",
    ]
    for name, value in bits.items():
        lines += [f"v{name}  {name}_s 0 {vdd * value:g}", f"r{name}  {name}_s {name} 1k"]
    timed = {
        "ring_en": f"pulse(0 {vdd:g} {RING_START:.4e} {edge} {edge} 1 2)",
        "mux_rst": f"pulse({vdd:g} 0 10n {edge} {edge} 1 2)",
    }
    if form.injection_at is None and form.trim is None:
        timed["inj_en"] = f"pulse(0 {vdd:g} {INJECTION_ON:.4e} {edge} {edge} 1 2)" if injection else "0"
    for name, source in timed.items():
        lines += [f"v{name}  {name}_s 0 {source}", f"r{name}  {name}_s {name} 1k"]
    shifted = {
        "refdiv_rst": f"{vdd:g} * (1 - {ramp(f'time - v(shift) - {REFDIV_RELEASE:.4e}', edge)})",
        "pump_en": f"{vdd:g} * {ramp(f'time - v(shift) - {PUMP_RELEASE:.4e}', edge)}",
    }
    if form.narrow_at is not None:
        shifted["narrow"] = f"{vdd:g} * {ramp(f'time - v(shift) - {form.narrow_at:.4e}', edge)}" if injection else "0"
    if form.injection_at is not None:
        shifted["inj_en"] = (f"{vdd:g} * {ramp(f'time - v(shift) - {form.injection_at:.4e}', edge)}"
                             if injection else "0")
    if form.trim is not None:
        at, hold = form.trim
        if injection:
            shifted["inj_en"] = f"{vdd:g} * {ramp(f'time - v(shift) - {at:.4e}', edge)}"
            shifted["pump_en"] = (f"{vdd:g} * ({ramp(f'time - v(shift) - {PUMP_RELEASE:.4e}', edge)}"
                                  f" - {ramp(f'time - v(shift) - {at:.4e}', edge)}"
                                  f" + {ramp(f'time - v(shift) - {at + hold:.4e}', edge)})")
        else:
            shifted["inj_en"] = "0"
    for name, expression in shifted.items():
        lines += [f"b{name}  {name}_s 0 v = {expression}", f"r{name}  {name}_s {name} 1k"]
    lines += [
        "xtop     ref_in clk_out vctrl band0 band1 band2 band3 band4 band5",
        "+        pcode0 pcode1 pcode2 pcode3 dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7",
        "+        ratio0 ratio1 ratio2 bias_en ring_en pump_en pre inj_en win narrow refdiv_rst",
        f"+        mux_sel mux_rst mux_ack late fbq vdd 0 {form.top}",
        f".ic v(vctrl)={vctrl_start:.4f} v(xtop.xlpf.zero)={vctrl_start:.4f}",
    ]
    step = form.step
    low, high = vctrl_start - VCTRL_OFFSET - GUARD, vctrl_start - VCTRL_OFFSET + GUARD
    guards = [f"stop when v(vctrl) < {low:.4f}", f"stop when v(vctrl) > {high:.4f}"]
    saved = "v(xtop.ref2) v(xtop.fb) v(clk_out) v(vctrl) i(vsup) v(xtop.inj)"
    if form.top == "nonivo":
        saved += " v(xtop.fbclk)"
    if form.supply:
        saved += " v(ref_in) v(vdd)"
    half = vdd / 2
    first_reference = FIRST_COMPARE + REFERENCE_EDGE / 2 + refdiv_delay
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"save {saved}",
               f"stop when time > {PHASE_READ:.4e}",
               f"tran {step:.4e} {(stop if settle_rate is None else stop + MAX_EXTENSIONS * EXTEND):.4e} 0 {step:.4e}",

               # place the reference so that fb is phase_start late at the first comparison
               f"meas tran fb_last when v(xtop.fb)={half:g} rise=last",
               f"meas tran fb_second when v(xtop.fb)={half:g} rise=2",
               f"meas tran fb_third when v(xtop.fb)={half:g} rise=3",
               "let fb_period = fb_third - fb_second",
               f"let lead = fb_last - {first_reference + form.phase_start:.6e}",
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
                    # echo prints six digits, so the end goes out as whole ns and the rest
                    "let run_end_ns = floor(run_end * 1e9)",
                    "let run_end_rest = run_end - run_end_ns * 1e-9",
                    'echo "run_end_ns = $&run_end_ns"',
                    'echo "run_end_rest = $&run_end_rest"',
                    'echo "extensions = $&extensions"']
    control += [f"wrdata loop.txt {saved}", "quit", ".endc", ".end"]
    return "\n".join(["* nonivo loop"] + [line for line in lines if line] + control) + "\n"


def run_loop(corner, name, band, pump_code, code, vctrl_start, refdiv_delay, stop, injection, settle_rate=None,
             form=None):
    deck = loop_deck(corner, band, pump_code, code, vctrl_start, refdiv_delay, stop, injection, settle_rate, form)
    folder = corner.folder / name
    log = ngspice.run(deck, folder, name, breakpoints=True)
    wave = measure.read_wrdata(folder / "loop.txt")
    placed = ngspice.figures(log, ["fb_period", "ref_shift"])
    check_placement(placed, wave, corner.vdd)
    if settle_rate is not None:
        printed = ngspice.figures(log, ["run_end_ns", "run_end_rest", "extensions"])
        printed["run_end"] = printed["run_end_ns"] * 1e-9 + printed["run_end_rest"]
        check_end(wave, printed, stop, vctrl_start - VCTRL_OFFSET)
    return wave, log, placed


# ------------------------------------------------------------------------------
# Behavioural oscillator and feedback divider for the settling run
# ------------------------------------------------------------------------------

EDGE_SHARPNESS = 300       # tanh gain of the fb edge, about 40 ps from 10% to 90%
FB_DUTY = 3 / 8            # fb high for 3/8 of its period, as in the divider
INJECTION_LOAD = "10f"     # in place of the ring's pulse inverter; the pull is moved by delays.load_shift
TRACK_TAU = 1e-12          # s, the crossing error follows theta this closely while inj is high
PULL_TAU = 10e-12          # s, the held pull is paid into the phase over a few of these
OVERSHOOT = 1.5            # largest pull as a share of the crossing error, as in the plant
REPLACED = ("ring", "tune", "d2s", "d2s_out", "fbdiv", "mux", "outbuf")   # cells the settling run leaves out


def bend_points(params, target):
    """(time since the held crossing in ns, lateness of the divider edge in s) as a pwl table.

    Each half period h after the held crossing carries its bend; past one
    reference period with no pulse the crossings are evenly spaced again.
    """
    half = 0.5 / target * 1e9
    period = 1e9 / params.f_ref
    if not params.fb_bend_s:
        return [(-1.0, 0.0), (1e6, 0.0)]
    bend = params.fb_bend_s
    points = [(-1.0, bend[0])] + [(h * half, bend[h]) for h in range(len(bend))]
    points += [(period, bend[0]), (period + half, 0.0), (1e6, 0.0)]
    return points


def standin_lines(params, band, target=RATIO * COMPARE_PERIOD ** -1, fall_shift=0.0):
    """Subcircuits of the settling run: the oscillator with its divider, and the loop around it.

    The ring's phase is theta = target t + psi in ring cycles, with stage-0
    crossings at half cycles; psi integrates the band's measured frequency
    against vctrl less the target. Each injection pulse pulls theta as the
    plant's pulse does: while inj is high the crossing error e that the pulse
    centre will see is tracked (as the sine and cosine of 4 pi e, from theta
    less the time from the pulse centre to its fall), and when inj falls the
    pull sign(e) min(|g(e)| T, 1.5 |e|) is held and fed into psi over a few
    PULL_TAU, with g the held detuning of Parameters.held_detuning and T the
    reference period. fb rises when theta, less the fb delay and the bend
    since the last pulse, passes a multiple of the ratio.

    INJECTION_LOAD stands in for the ring on inj, and the pulse falls into it
    earlier than into the ring; fall_shift, that difference from
    delays.load_shift, places the pull where the product's pulse falls.
    """
    curve = params.bands[band]
    volts, freqs = list(curve.vctrl), list(curve.freq)
    # flat beyond the measured window, as the model's interpolation is
    table = [(volts[0] - 10.0, freqs[0])] + list(zip(volts, freqs)) + [(volts[-1] + 10.0, freqs[-1])]
    frequency = ", ".join(f"{v:.5f}, {f:.6e}" for v, f in table)
    bend = ", ".join(f"{x:.5f}, {d:.4e}" for x, d in bend_points(params, target))
    if min(params.lock_range_hz) <= 0:
        raise SimulationError("a locking range of zero leaves the oscillator's pull without a scale")
    period = 1.0 / params.f_ref
    pull = ", ".join(f"{e:.6f}, {d * period:.6e}" for e, d in zip(*params.held_points()))
    if params.pulse_half_s <= 0:
        raise SimulationError("the pulse width was not measured, so the oscillator cannot place its pull")
    vdd = params.vdd
    # phase the tracked error leads theta by: from the pulse's fall back to the held crossing
    lead = target * (params.injection_offset_s - params.pulse_half_s + fall_shift)
    since = (params.pulse_half_s - params.injection_offset_s - fall_shift) * 1e9
    edge_level = math.cos(2 * math.pi * FB_DUTY / 2)
    theta = f"({target:.6e} * time + v(psi))"
    high = f"v(inj, vss) > {vdd / 2:g}"
    # the angle of (hc, hs) by the half-angle form, as B sources have no atan2
    angle = "2 * atan(v(hs) / (sqrt(v(hs) * v(hs) + v(hc) * v(hc)) + v(hc) + 1e-9))"
    return [
        "* oscillator and feedback divider, behavioural, fitted at this corner",
        ".subckt osc_fb vctrl inj fb vdd vss",
        f"bfree  freq  vss v = pwl(v(vctrl), {frequency})",
        # psi in cycles on a 1 F integrator; no current before the run starts
        f"gpsi   vss   psi cur = time > 0 ? v(freq) - {target:.6e} - ({high} ? 0 : v(rem) / {PULL_TAU:.3e}) : 0",
        "cpsi   psi   vss 1",
        "rpsi   psi   vss 1e12",
        # sine and cosine of 4 pi e, tracked while inj is high and held after
        f"bhs    vss   hs  i = {high} ? (sin(4 * pi * ({theta} + {lead:.6f})) - v(hs)) * 1e-12 / {TRACK_TAU:.1e} : 0",
        "chs    hs    vss 1e-12",
        "rhs    hs    vss 1e12",
        f"bhc    vss   hc  i = {high} ? (cos(4 * pi * ({theta} + {lead:.6f})) - v(hc)) * 1e-12 / {TRACK_TAU:.1e} : 0",
        "chc    hc    vss 1e-12",
        "rhc    hc    vss 1e12",
        f"berr   err   vss v = {angle} / (4 * pi)",
        # the pull of this pulse in cycles: tracked while inj is high, paid into psi after
        f"bheld  held  vss v = pwl(v(err), {pull})",
        f"bjump  jump  vss v = v(err) > 0 ? min(abs(v(held)), {OVERSHOOT:g} * v(err)) "
        f": -min(abs(v(held)), -{OVERSHOOT:g} * v(err))",
        f"brem   vss   rem i = {high} ? (v(jump) - v(rem)) * 1e-12 / {TRACK_TAU:.1e} : -v(rem) * 1e-12 / {PULL_TAU:.3e}",
        "crem   rem   vss 1e-12",
        "rrem   rem   vss 1e12",
        # ns since the last pulse ended; it falls to zero while inj is high
        f"bage   vss   age i = time > 0 ? ({high} ? -v(age) * 5e10 : 1e9) : 0",
        "cage   age   vss 1",
        "rage   age   vss 1e12",
        f"bbend  bent  vss v = pwl(v(age) + {since:.5f}, {bend})",
        f"bfb    fb    vss v = {vdd / 2:g} * (1 + tanh({EDGE_SHARPNESS} * (cos(2 * pi * "
        f"(({theta} - v(freq) * ({params.fb_delay_s:.4e} + v(bent))) / {RATIO} - {FB_DUTY / 2:g})) - {edge_level:.6f})))",
        f"cinj   inj   vss {INJECTION_LOAD}",
        ".ends osc_fb",
    ] + settle_top()


def settle_top(path=None):
    """The product's top level with the oscillator and feedback divider in place of their cells.

    Read from netlist/nonivo.spice (or path), so the settling run keeps the product's
    wiring: every instance of a replaced cell is dropped, the behavioural
    oscillator takes vctrl and inj and drives fb, and the output mux and buffer,
    which nothing in the loop reads, leave clk_out and mux_ack to resistors.
    The bias outputs that fed the dropped cells and the unused slicer outputs
    stay on resistors. The divider's windows are not modelled, so win is held
    open and fbq and nwin are tied low; the settling run keeps narrow low.
    """
    path = pathlib.Path(path or ngspice.repository_path("netlist/nonivo.spice"))
    try:
        top = decks.subcircuits(path.read_text()).get("nonivo")
        if top is None:
            raise decks.DeckError("no subcircuit nonivo")
        body = [line for line in top[1:-1] if decks.instance_cell(line) not in REPLACED]
    except (OSError, decks.DeckError) as error:
        raise SimulationError(f"{path}: {error}") from error
    header = top[0].split()
    return [
        "* the loop with the oscillator and divider behavioural; no output mux or buffer",
        " ".join([".subckt", "settle"] + header[2:]),
    ] + body + [
        "xosc     vctrl inj fb vdd vss osc_fb",
        "rclk     clk_out vss 1k",
        "rack     mux_ack vss 1k",
        "rfbclk   fbclk vss 1k",
        "rclk2    clk2 vss 1k",
        "rwin     win vdd 1k",
        "rfbq     fbq vss 1k",
        "rnwin    nwin vss 1k",
        ".ends settle",
    ]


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


def divider_counts(t, fbclk, fb, level, start):
    """Divider clock rising edges between each pair of fb rising edges after start."""
    clock = measure.crossings(t, fbclk, level, "rise")
    fb_edges = measure.crossings(t, fb, level, "rise")
    fb_edges = fb_edges[fb_edges > start]
    if fb_edges.size < 3:
        raise measure.MeasureError("fewer than three fb edges to count the divider")
    return [int(np.count_nonzero((clock >= a) & (clock < b))) for a, b in zip(fb_edges, fb_edges[1:])]


def worst_count(counts, ratio=RATIO):
    """The count farthest from the ratio; the higher on a tie."""
    if not counts:
        raise measure.MeasureError("no divider count")
    return max(counts, key=lambda count: (abs(count - ratio), count))


def correction(t, vctrl, edge, error, kvco):
    """+1 when the pump moves vctrl after the comparison at edge so as to cut its error, else -1.

    A late fb (error > 0) needs a faster ring, so Kvco times the change of
    vctrl must have the error's sign. Returns (sign, change of vctrl in V).
    """
    before = measure.window_mean(t, vctrl, edge - 2e-9, edge - 0.5e-9)
    after = measure.window_mean(t, vctrl, edge + 2e-9, edge + 4e-9)
    change = after - before
    if change == 0 or error == 0 or kvco == 0:
        raise measure.MeasureError("no change of vctrl, error or gain to judge the correction by")
    return (1 if kvco * change * error > 0 else -1), change


def short_figures(wave, vdd, kvco):
    """Figures of the ten transistor reference cycles started in lock."""
    t = wave["time"]
    half = vdd / 2
    edges, errors = measure.phase_errors(t, wave["v(xtop.ref2)"], wave["v(xtop.fb)"], half)
    after = edges > FIRST_COMPARE - 1e-9
    if np.count_nonzero(after) < SHORT_CYCLES // 2:
        raise measure.MeasureError("fewer than five comparisons after the divider reset")
    edges, errors = edges[after], errors[after]
    sign, change = correction(t, wave["v(vctrl)"], edges[0], errors[0], kvco)
    end = t[-1]
    return {
        "first_error": float(errors[0]),
        "fb_ring_cycles": worst_count(divider_counts(t, wave["v(xtop.fbclk)"], wave["v(xtop.fb)"], half, edges[0])),
        "correction_sign": sign,
        "correction_mv": change * 1e3,
        "held_phase_error_ps": float(np.mean(errors[-SHORT_HELD:])) * 1e12,
        "duty_pct": measure.duty(t, wave["v(clk_out)"], half, end - SHORT_SPAN, end),
        "power_mw": measure.average_power(t, wave["i(vsup)"], vdd, end - SHORT_SPAN, end) * 1e3,
        "output_mhz": measure.frequency(t, wave["v(clk_out)"], half, end - SHORT_SPAN, end) / 1e6,
    }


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
