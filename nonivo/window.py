# ==============================================================================
# window.py  injection window against stray reference edges
# ==============================================================================

import concurrent.futures
import math

import numpy as np

from nonivo import codes, measure, ngspice, ring
from nonivo.measure import MeasureError
from nonivo.ngspice import SimulationError

RATIOS = ring.RATIOS
DETUNINGS = {"slow": -3.0, "centre": 0.0, "fast": 3.0}   # MHz, free ring against the target
WORKERS = 3

# reference at ref_in
PERIOD = 10e-9             # s
EDGE = 100e-12             # s, linear ramps
HIGH = 4.9e-9              # s, plateau of a true pulse
LOW_GAP = 150e-12          # s, reference low at half level before a true edge after an extra edge
CONTROL_EDGE = 60e-12      # s, ramps of narrow, the pulse enable and the refdiv reset

# free runs for vctrl
FREE_POINTS = (0.85, 1.05)  # V, first pair, then a pair either side of the estimate
LOCAL_SPAN = 0.06          # V
FREE_STOP_NS = 25
FREE_FROM = 10e-9          # s
VCTRL_LIMITS = (0.6, 1.35)  # V, the estimate is clipped to this before the second pair

# Times of the locked run. The first two are absolute; the others count from
# the first true reference edge (tau = 0), which the run places at PLACE_AT.
PLACE_AT = 28e-9           # s, the ring and divider have run free this long
LEAD = 1e-9                # s, least time from the placement to the first edge
# The pulse cell is enabled after the first true edge, as the sequencer enables
# it with the reference long running. The trim reads fb's phase after five
# pulses, in the reference's low half, and sets the code in one step, because
# the cell's first pulse after a lower code comes about 100 ps late whatever
# the step and kicks the ring once a step. The ring has two pulses to recover
# before the count starts.
INJECTION_AT = 5e-9
TRIM_READ = 67.5e-9
NARROW_AT = 78e-9
NARROW_EDGE = 10           # first true edge counted, narrow high
# Each operating point has one run, and its edges from NARROW_EDGE up to the
# first slot are its clean edges. An extra edge also clocks the reference
# divider and turns ref2 over, so fb is compared only on the ref2 rises of
# those edges, after the first one; six edges give three of either parity.
FIRST_SLOT = 17            # true edge of the first glitch
FB_COMPARISONS = 3         # least fb comparisons before the first glitch
TURN_LIMIT = 2.4e-9        # s, largest move of the reference at the trim, inside the low half
SLOT_EDGES = 2             # the glitch's true edge and the one after it, where the ring recovers
TAIL = 6e-9                # s, after the last true edge

# pulse delay and trim
CODE_START = codes.TRIM_START
CODE_MAX = codes.DELAY_CODES - 1
CODE_BITS = codes.DELAY_BITS
PROBE_CODES = (CODE_START, CODE_START + 64)
PROBE_ENABLE = 7e-9        # s, the cell's first pulse comes from the edge at 12 ns
PROBE_SWITCH = 25e-9       # s, the second code from here, in the reference's low half
PROBE_STOP = 50e-9
PROBE_STEP = 5e-12
STEP_SHARE = 0.25          # largest trim, share of a ring cycle, so the ring keeps its crossing

# judging
TOLERANCE = 100e-12        # s, a true pulse moved further than this counts as missed
CAPTURE = 400e-12          # s, a pulse this close to a true pulse's place is that pulse, moved
# The trim reads fb once, and where the pull-in slipped a crossing the ring is
# still settling then; that left 73 ps at ff_cold against the trim's own LSB.
FB_TOLERANCE = 80e-12      # s, fb against ref2 once trimmed
PEAK_BEFORE = 50e-12       # s, inj left out of the stray peak around a pulse that belongs
PEAK_AFTER = 600e-12

SAVED = "v(ref_in) v(ref) v(ref2) v(fb) v(win) v(nwin) v(narrow) v(inj) v(p0) v(n0)"


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def true_pulse():
    """(start, plateau, level share) of a true pulse, times from its crossing at half level."""
    return (-EDGE / 2, HIGH, 1.0)


def extra_edge(lead):
    """A pulse crossing lead before a true edge, with the reference low LOW_GAP before it."""
    return (-lead - EDGE / 2, lead - LOW_GAP - EDGE, 1.0)


def runt(lead, width, share=1.0):
    """A pulse crossing lead before a true edge, width long at half level or plateau for a partial one."""
    return (-lead - EDGE / 2, width - EDGE if share == 1.0 else width, share)


# Each case is the reference around one true edge. The runt of 150 ps comes
# where an extra edge 1 ns early would, and the partial one ends 1 ns early.
GATED = {
    "early_1ns":   [extra_edge(1e-9), true_pulse()],
    "early_2ns":   [extra_edge(2e-9), true_pulse()],
    "runt_150ps":  [runt(1e-9, 150e-12), true_pulse()],
    "runt_0p6vdd": [runt(4.2e-9, 3e-9, 0.6), true_pulse()],
}

# Edges inside the window, which inject by design. The late one replaces the
# true pulse by a short one and a second rise 0.3 ns after it.
INSIDE = {
    "inside_early_0p5ns": [extra_edge(0.5e-9), true_pulse()],
    "inside_late_0p3ns":  [(-EDGE / 2, LOW_GAP - EDGE, 1.0),
                           (0.3e-9 - EDGE / 2, HIGH - 0.3e-9, 1.0)],
}

CASES = {**GATED, **INSIDE}


def slot_edges():
    """{case: index of the true edge that its glitch precedes}."""
    return {case: FIRST_SLOT + SLOT_EDGES * index for index, case in enumerate(CASES)}


def edge_count():
    """True edges of a run; the last case has no edge after its glitch."""
    return FIRST_SLOT + SLOT_EDGES * len(CASES) - (SLOT_EDGES - 1)


def first_glitch():
    """tau at which the run's reference first leaves the plain true pulses."""
    starts = [edge * PERIOD + start for case, edge in slot_edges().items()
              for start, plateau, share in CASES[case] if (start, plateau, share) != true_pulse()]
    return min(starts)


def run_end():
    """tau at which a locked run stops."""
    return (edge_count() - 1) * PERIOD + TAIL


def reference_pulses(glitches):
    """Trapezoids (start, plateau, share) in tau of every true edge, with the cases when glitches."""
    slots = {edge: case for case, edge in slot_edges().items()} if glitches else {}
    pulses = []
    for edge in range(edge_count()):
        shapes = CASES[slots[edge]] if edge in slots else [true_pulse()]
        pulses += [(edge * PERIOD + start, plateau, share) for start, plateau, share in shapes]
    return pulses


def reference_points(pulses, edge=EDGE):
    """Corner points (time, share) of trapezoids with ramps of edge, from before the first."""
    if not edge > 0:
        raise MeasureError("the ramp must be positive")
    ordered = sorted(pulses)
    if not ordered:
        raise MeasureError("no reference pulses")
    points, end = [(ordered[0][0] - 1e-9, 0.0)], ordered[0][0] - 1e-9
    for start, plateau, share in ordered:
        if not start > end or plateau < 0 or not 0 < share <= 1:
            raise MeasureError(f"the pulse at {start:g} s overlaps the one before or is malformed")
        points += [(start, 0.0), (start + edge, share), (start + edge + plateau, share),
                   (start + 2 * edge + plateau, 0.0)]
        end = start + 2 * edge + plateau
    return points


def reference_source(pulses, vdd):
    """B-source text of the reference, moved in time by v(shift)."""
    pairs = ", ".join(f"{time:.6e}, {share:.4g}" for time, share in reference_points(pulses))
    return f"bref     ref_s  0  v = {vdd:g} * pwl(time - v(shift), {pairs})"


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def target_band(corner_name, ratio):
    """Band the pump table records at a ratio for a sign-off corner."""
    from nonivo.pump_table import MEASURED
    found = [band for (band, found_ratio), (name, _) in MEASURED.items()
             if found_ratio == ratio and name == corner_name]
    if len(found) != 1:
        raise SimulationError(f"the pump table records no single band at {ratio * ring.COMPARE_MHZ:g} MHz "
                              f"for corner {corner_name}")
    return found[0]


def line_vctrl(volts, freqs, target):
    """vctrl at which a straight line through two free-run points reaches target."""
    (v0, v1), (f0, f1) = volts, freqs
    if not all(np.isfinite([v0, v1, f0, f1])) or v0 == v1:
        raise MeasureError("the free runs need two distinct, finite points")
    if f0 == f1:
        raise MeasureError("the ring does not tune between the free runs")
    return float(v0 + (target - f0) * (v1 - v0) / (f1 - f0))


def free_pairs(corner, pairs, name, workers=WORKERS):
    """Free-running frequency in MHz at each vctrl of {ratio: (v0, v1)}.

    The runs are the locked run's own deck and step before the reference
    starts, because the divider's load on the slicer and the step each moved
    the ring by about 1 MHz against the ring bench's free runs.
    """
    jobs = []
    for ratio, pair in pairs.items():
        step = run_step(ratio)
        for index, volts in enumerate(pair):
            label = f"{name}{ratio}_{index}"
            control = ring.band_sources(target_band(corner.name, ratio), corner.vdd) + [
                f"alter vctrl dc={volts:.4f}",
                f"tran {step:.4e} {FREE_STOP_NS}n 0 {step:.4e}",
                f"wrdata {label}.txt v(p0) v(n0)",
            ]
            jobs.append((label, circuit(corner, ratio, False), control))
    waves = ring.run_jobs(corner, jobs, name, workers)
    return {ratio: [ring.ring_frequency(waves[f"{name}{ratio}_{index}"], FREE_FROM, FREE_STOP_NS * 1e-9)
                    for index in range(2)] for ratio in pairs}


def operating_points(corner):
    """{(ratio, detuning): (band, vctrl, free MHz)} and the pulse probe, from short runs.

    A first pair of free runs a ratio places the target roughly, and a second
    pair close around it gives the slope. The pulse probe runs beside the
    first pair.
    """
    first = {ratio: FREE_POINTS for ratio in RATIOS}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        probe_job = pool.submit(pulse_probe, corner)
        freqs_job = pool.submit(free_pairs, corner, first, "free", WORKERS - 1)
        probe, freqs = probe_job.result(), freqs_job.result()
    local = {}
    for ratio in RATIOS:
        estimate = line_vctrl(first[ratio], freqs[ratio], ratio * ring.COMPARE_MHZ)
        estimate = min(max(estimate, VCTRL_LIMITS[0]), VCTRL_LIMITS[1])
        local[ratio] = (estimate - LOCAL_SPAN / 2, estimate + LOCAL_SPAN / 2)
    freqs = free_pairs(corner, local, "local")
    points = {}
    for ratio in RATIOS:
        for name, offset in DETUNINGS.items():
            free = ratio * ring.COMPARE_MHZ + offset
            points[(ratio, name)] = (target_band(corner.name, ratio),
                                     line_vctrl(local[ratio], freqs[ratio], free), free)
    return points, probe


def probe_circuit(corner):
    """Reference buffer, reference divider and pulse cell with both windows open, into an idle ring."""
    vdd = corner.vdd
    lines = ngspice.header_lines(corner) + [
        f"vdd      vdd    0  {vdd:g}",
        f"vref     ref_s  0  pulse(0 {vdd:g} 2n {EDGE:.4e} {EDGE:.4e} {HIGH:.4e} {PERIOD:.4e})",
        "rref     ref_s  ref_in 50",
        "xrefbuf  ref_in ref vdd 0 refbuf",
        "cref     ref    0  20f",
        "xrefdiv  ref rst ref2 vdd 0 refdiv",
        "cref2    ref2   0  25f",
    ]
    for name, value in (("inj_en", f"pulse(0 {vdd:g} {PROBE_ENABLE:.4e} 60p 60p 1 2)"), ("win", f"{vdd:g}"),
                        ("nwin", f"{vdd:g}"), ("narrow", "0"), ("rst", "0")):
        lines += [f"v{name:<7} {name}_s 0 {value}", f"r{name:<7} {name}_s {name} 1k"]
    for bit, value in enumerate(codes.bits(PROBE_CODES[0], CODE_BITS)):
        lines += [f"vcode{bit}   code{bit}_s 0 {vdd * value:g}", f"rcode{bit}   code{bit}_s code{bit} 1k"]
    code_ports = " ".join(f"code{bit}" for bit in range(CODE_BITS))
    lines += [
        f"xpulse   ref {code_ports} inj_en win nwin narrow",
        "+        inj vdd 0 pulse",
        "vctrl    vctrl  0  1.0",
        "vbiasn   biasn  0  0.5",
        "vringen  ring_en 0 0",
        "iring    vdd    ib 10u",
    ] + [f"vband{bit}   band{bit}  0  0" for bit in range(6)] + [
        "xring    vctrl biasn band0 band1 band2 band3 band4 band5 inj ring_en ib",
        "+        p0 p1 p2 p3 n0 n1 n2 n3 vdd 0 ring",
    ]
    return lines


def probe_delays(t, ref_in, inj, vdd, switch=PROBE_SWITCH):
    """Pulse centres after their ref_in edges: the cell's first pulse, the last pulse before
    switch and the last pulse after it."""
    edges = measure.crossings(t, ref_in, vdd / 2, "rise")
    rises = measure.crossings(t, inj, vdd / 2, "rise")
    falls = measure.crossings(t, inj, vdd / 2, "fall")
    if rises.size == 0:
        raise MeasureError("the probe gave no pulse")

    def centre(edge):
        rise = rises[(rises > edge) & (rises < edge + PERIOD / 2)]
        fall = falls[falls > edge]
        if rise.size != 1 or not np.any(fall > rise[0]):
            raise MeasureError(f"the reference edge at {edge:g} s gave {rise.size} pulse starts")
        return (rise[0] + fall[fall > rise[0]][0]) / 2 - edge

    first = edges[edges < rises[0]]
    if not first.size:
        raise MeasureError("the probe's first pulse comes before any reference edge")
    before = edges[(edges > first[-1]) & (edges < switch)]
    after = edges[edges > switch]
    if not before.size or after.size < 2:
        raise MeasureError("the probe needs a pulse after the first before the switch and two after it")
    return centre(first[-1]), centre(before[-1]), centre(after[-1])


def refdiv_delay(t, ref_in, ref2, vdd):
    """Median time from a ref_in rise to the ref2 rise it gives."""
    edges = measure.crossings(t, ref_in, vdd / 2, "rise")
    rises = measure.crossings(t, ref2, vdd / 2, "rise")
    delays = [rise - edges[edges < rise][-1] for rise in rises if np.any(edges < rise)]
    if not delays:
        raise MeasureError("ref2 never rises after a reference edge")
    return float(np.median(delays))


def pulse_probe(corner):
    """Pulse centre after its ref_in edge at the start code, the delay per code and the
    ref_in to ref2 delay, in s.

    The cell is enabled after the first edge, as in the locked runs, and the
    second code takes over in the reference's low half. The first pulse after
    the enable and the first at a new code come late, so each delay is read
    from a later pulse.
    """
    vdd = corner.vdd
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(ref_in) v(inj) v(ref2)",
               f"stop when time > {PROBE_SWITCH:.4e}",
               f"tran {PROBE_STEP:.4e} {PROBE_STOP:.4e} 0 {PROBE_STEP:.4e}"]
    control += [f"alter vcode{bit} dc = {vdd * value:g}"
                for bit, value in enumerate(codes.bits(PROBE_CODES[1], CODE_BITS))]
    control += ["delete all", "resume", "wrdata probe.txt v(ref_in) v(inj) v(ref2)"]
    deck = "\n".join(["* window probe"] + probe_circuit(corner) + [".control"] + control
                     + ["quit", ".endc", ".end"]) + "\n"
    folder = corner.folder / "window" / "probe"
    ngspice.run(deck, folder, "probe", breakpoints=True)
    wave = measure.read_wrdata(folder / "probe.txt")
    _, steady, second = probe_delays(wave["time"], wave["v(ref_in)"], wave["v(inj)"], vdd)
    refdiv = refdiv_delay(wave["time"], wave["v(ref_in)"], wave["v(ref2)"], vdd)
    return steady, (second - steady) / (PROBE_CODES[1] - PROBE_CODES[0]), refdiv


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def ramp(argument, edge=CONTROL_EDGE):
    return f"min(1, max(0, ({argument}) / {edge:.4e}))"


def circuit(corner, ratio, glitches):
    """Ring, tune, bias, slicers, feedback divider, reference path and pulse cell.

    The phase detector and retiming flop are left out for time. fb and ref2
    carry the 25 fF that their drivers are sized for in their place.
    """
    vdd = corner.vdd
    lines = [line for line in ring.circuit(corner, False) if not line.startswith(("vinj", "cout1"))]
    lines += [
        # The reference, the refdiv reset and narrow follow v(shift), which the
        # control block sets once the free divider's fb phase is known.
        "vshift   shift  0  1",
        f"vrelease release 0 {-2e-9:.4e}",
        reference_source(reference_pulses(glitches), vdd),
        "rref     ref_s  ref_in 50",
        f"brst     rst_s  0  v = {vdd:g} * (1 - {ramp('time - v(shift) - v(release)')})",
        "rrst     rst_s  rst 1k",
        f"bnarrow  narrow_s 0 v = {vdd:g} * {ramp(f'time - v(shift) - {NARROW_AT:.4e}')}",
        "rnarrow  narrow_s narrow 1k",
        f"binjen   inj_en_s 0 v = {vdd:g} * {ramp(f'time - v(shift) - {INJECTION_AT:.4e}')}",
        "rinjen   inj_en_s inj_en 1k",
    ]
    for bit, value in enumerate(codes.RATIO_BITS[ratio]):
        lines += [f"vratio{bit}  ratio{bit}_s 0 {vdd * value:g}", f"rratio{bit}  ratio{bit}_s ratio{bit} 1k"]
    for bit, value in enumerate(codes.bits(CODE_START, CODE_BITS)):
        lines += [f"vcode{bit}   code{bit}_s 0 {vdd * value:g}", f"rcode{bit}   code{bit}_s code{bit} 1k"]
    code_ports = " ".join(f"code{bit}" for bit in range(CODE_BITS))
    lines += [
        "xrefbuf  ref_in ref vdd 0 refbuf",
        "xrefdiv  ref rst ref2 vdd 0 refdiv",
        "xfbdiv   out1 ratio0 ratio1 ratio2 fb fbq win nwin vdd 0 fbdiv",
        "cfb      fb     0  25f",
        "cref2    ref2   0  25f",
        f"xpulse   ref {code_ports} inj_en win nwin narrow",
        "+        inj vdd 0 pulse",
        "cref     ref    0  20f",
    ]
    return lines


def placement_lines(ratio, free_mhz, probe, vdd, half):
    """Control lines that place the first true edge on the free divider's fb phase.

    With the ring injection-locked, the divider's phase against the reference
    depends on the state it started in, so the reference is moved to it
    instead: the run pauses while the ring is still free, reads the last fb
    edge and moves the reference so that ref2 rises on a later fb edge. The
    start code is then moved so that the first pulse centre meets a stage-0
    crossing. A pulse landing near a quarter cycle from every crossing pulls
    the ring slowly, and the trim then read a phase still on its way. The
    pulses are placed at their steady delay; the cell's first one, from the
    second true edge, comes late.
    An even number of half fb periods puts the first true edge on a
    comparison edge; an odd number releases the refdiv reset one period later.
    """
    delay, lsb, refdiv = probe
    half_fb = ratio / (2 * free_mhz * 1e6)
    half_cycle = 1 / (2 * free_mhz * 1e6)
    lines = [
        f"meas tran place_fb when v(fb)={half:g} rise=last",
        "meas tran place_cross when v(p0)=v(n0) cross=last",
        f"let place_base = place_fb - {refdiv:.6e}",
        f"let place_count = ceil(({PLACE_AT + LEAD:.4e} - place_base) / {half_fb:.6e})",
        f"let place_shift = place_base + place_count * {half_fb:.6e}",
        f"let place_miss = place_cross - place_shift - {PERIOD + delay:.6e}",
        f"let place_miss = place_miss - {half_cycle:.6e} * floor(place_miss / {half_cycle:.6e} + 0.5)",
        f"let trim_code = {CODE_START} + floor(place_miss / {lsb:.6e} + 0.5)",
        "let place_odd = place_count - 2 * floor(place_count / 2)",
        f"let place_release = {-2e-9:.4e} + place_odd * {PERIOD:.4e}",
        "alter vshift dc = $&place_shift",
        "alter vrelease dc = $&place_release",
    ]
    return lines + code_lines(vdd, "start_code")


def code_lines(vdd, name):
    """Control lines that clip trim_code to the range, print it as name and set the code sources."""
    lines = [
        "if trim_code lt 0",
        "  let trim_code = 0",
        "end",
        f"if trim_code gt {CODE_MAX}",
        f"  let trim_code = {CODE_MAX}",
        "end",
        f'echo "{name} = $&trim_code"',
    ]
    for bit in range(CODE_BITS):
        lines += [f"let trim_level = (floor(trim_code / {2 ** bit}) - 2 * floor(trim_code / {2 ** (bit + 1)}))"
                  f" * {vdd:g}",
                  f"alter vcode{bit} dc = $&trim_level"]
    return lines


def trim_lines(ratio, lsb, vdd, half):
    """Control lines of the trim: read where fb lands against ref2 and move the code there.

    fb moves with the ring's phase, which a stage-0 crossing gives sooner than
    the next fb edge. The crossing is read a whole number of reference periods
    after the one at fb, because a detuned ring drifts between pulses and
    its phase is only comparable at the same time after a pulse.

    The cell's first pulse comes late and can kick the ring by a quarter
    cycle or more before the pulses pull it in, so fb may settle anywhere
    against ref2. The reference is first moved by the whole number of ring
    half cycles nearest fb's error, which puts the pulses on crossings of the
    same ring phase and leaves the ring alone, and the code then takes the
    rest, under STEP_SHARE of a cycle, because a larger move can pull the
    ring onto the crossing of the other polarity.
    """
    cycle = 1 / (ratio * ring.COMPARE_MHZ * 1e6)
    lines = [
        "delete all",
        f"let trim_pause = place_shift + {TRIM_READ:.4e}",
        "stop when time > $&trim_pause",
        "resume",
        f"meas tran trim_fb when v(fb)={half:g} rise=last",
        f"meas tran trim_ref when v(ref2)={half:g} rise=last",
        f"let trim_near = trim_fb - {cycle / 4:.6e}",
        "meas tran trim_then when v(p0)=v(n0) cross=1 td=$&trim_near",
        f"let trim_periods = floor((trim_pause - 1e-9 - trim_then) / {PERIOD:.4e})",
        f"let trim_same = trim_then + trim_periods * {PERIOD:.4e} - {cycle / 4:.6e}",
        "meas tran trim_now when v(p0)=v(n0) cross=1 td=$&trim_same",
        "let trim_compare = trim_fb - trim_ref",
        f"let trim_compare = trim_compare - {PERIOD:.4e} * floor(trim_compare / {PERIOD:.4e} + 0.5)",
        f"let trim_drift = trim_now - trim_then - trim_periods * {PERIOD:.4e}",
        f"let trim_drift = trim_drift - {cycle / 2:.6e} * floor(trim_drift / {cycle / 2:.6e} + 0.5)",
        "let trim_delta = trim_compare + trim_drift",
        f"let trim_turns = floor(trim_delta / {cycle / 2:.6e} + 0.5)",
        f"let trim_move = trim_turns * {cycle / 2:.6e}",
        f"if abs(trim_move) gt {TURN_LIMIT:.4e}",
        "  let trim_turns = 0",
        "  let trim_move = 0",
        "end",
        "let place_shift = place_shift + trim_move",
        "alter vshift dc = $&place_shift",
        'echo "trim_turns = $&trim_turns"',
        "let trim_rest = trim_delta - trim_move",
        f"let trim_limit = floor({STEP_SHARE * cycle / abs(lsb):.6e})",
        f"let trim_step = floor(-trim_rest / {lsb:.6e} + 0.5)",
        "if trim_step gt trim_limit",
        "  let trim_step = trim_limit",
        "end",
        "if trim_step lt -trim_limit",
        "  let trim_step = -trim_limit",
        "end",
        "let trim_code = trim_code + trim_step",
        "let trim_ps = trim_delta * 1e12",
        'echo "trim_delta_ps = $&trim_ps"',
        "let place_ns = place_shift * 1e9",
        'echo "shift_ns = $&place_ns"',
    ]
    return lines + code_lines(vdd, "trim_code")


def run_step(ratio):
    """50 steps a cycle of the ring at the ratio's target."""
    return 1 / (50 * ratio * ring.COMPARE_MHZ * 1e6)


def control(corner, ratio, band, vctrl, free_mhz, probe, label):
    vdd, half = corner.vdd, corner.vdd / 2
    step = run_step(ratio)
    latest = PLACE_AT + LEAD + ratio / (2 * free_mhz * 1e6) * 1.1 + run_end()
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {SAVED}"]
    lines += ring.band_sources(band, vdd) + [
        f"alter vctrl dc={vctrl:.4f}",
        f"let trim_code = {CODE_START}",
        f"stop when time > {PLACE_AT:.4e}",
        f"tran {step:.4e} {latest:.4e} 0 {step:.4e}",
    ]
    lines += placement_lines(ratio, free_mhz, probe, vdd, half)
    lines += trim_lines(ratio, probe[1], vdd, half)
    lines += [
        "delete all",
        f"let trim_pause = place_shift + {run_end():.4e}",
        "stop when time > $&trim_pause",
        "resume",
        f"wrdata {label}.txt {SAVED}",
    ]
    return lines


def run_label(ratio, detuning):
    return f"r{ratio}_{detuning}"


def locked_runs(corner, points, probe, workers=WORKERS):
    """One locked run with every case at each operating point; {label: (wave, log)}."""
    jobs = []
    for (ratio, detuning), (band, vctrl, free_mhz) in sorted(points.items(), reverse=True):
        label = run_label(ratio, detuning)
        deck = "\n".join([f"* window {label}"] + circuit(corner, ratio, True) + [".control"]
                         + control(corner, ratio, band, vctrl, free_mhz, probe, label) + ["quit", ".endc", ".end"])
        jobs.append((label, deck + "\n"))

    def job(item):
        label, deck = item
        folder = corner.folder / "window" / label
        log = ngspice.run(deck, folder, label, breakpoints=True)
        return label, (measure.read_wrdata(folder / f"{label}.txt"), log)

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(job, jobs))


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def window_margins(instants, opens, closes):
    """Worst time of the instants after the window opened and before it closes, in s.

    An instant while the window is shut counts both margins negative, by its
    distance to the next opening and from the last closing.
    """
    instants = np.asarray(instants, dtype=float)
    opens, closes = np.asarray(opens, dtype=float), np.asarray(closes, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise MeasureError("no finite instants to judge")
    if not (np.all(np.isfinite(opens)) and np.all(np.isfinite(closes))):
        raise MeasureError("window edges contain NaN or inf")
    worst_open, worst_close = np.inf, np.inf
    for instant in instants:
        last_open, last_close = opens[opens <= instant], closes[closes <= instant]
        next_open, next_close = opens[opens > instant], closes[closes > instant]
        inside = last_open.size and (not last_close.size or last_open[-1] > last_close[-1])
        if not (next_close.size if inside else next_open.size and last_close.size):
            raise MeasureError(f"the window edges do not surround the instant at {instant:g} s")
        if inside:
            open_margin, close_margin = instant - last_open[-1], next_close[0] - instant
        else:
            open_margin, close_margin = instant - next_open[0], last_close[-1] - instant
        worst_open, worst_close = min(worst_open, open_margin), min(worst_close, close_margin)
    return float(worst_open), float(worst_close)


def attribute(starts, places, capture=CAPTURE):
    """Offset of the pulse that each place owns (NaN for none) and which starts nobody owns.

    A place owns the nearest start within capture that no nearer place has
    taken, so a pulse moved a little is still its own and not a stray.
    """
    starts, places = np.asarray(starts, dtype=float), np.asarray(places, dtype=float)
    if starts.ndim != 1 or places.ndim != 1:
        raise MeasureError("starts and places must be 1-D")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(places))):
        raise MeasureError("starts or places contain NaN or inf")
    if not capture > 0:
        raise MeasureError("the capture span must be positive")
    offsets = np.full(places.size, np.nan)
    owned = np.zeros(starts.size, dtype=bool)
    pairs = sorted((abs(start - place), i, j) for i, start in enumerate(starts)
                   for j, place in enumerate(places) if abs(start - place) <= capture)
    for _, i, j in pairs:
        if not owned[i] and np.isnan(offsets[j]):
            owned[i] = True
            offsets[j] = starts[i] - places[j]
    return offsets, ~owned


def missed(offsets, tolerance=TOLERANCE):
    """Places whose pulse is missing or moved further than tolerance."""
    offsets = np.asarray(offsets, dtype=float)
    return int(np.count_nonzero(~(np.abs(offsets) <= tolerance)))


def peak_outside(t, v, starts, t0, before=PEAK_BEFORE, after=PEAK_AFTER):
    """Highest v from t0 on, outside [start - before, start + after] of each start."""
    t, v = measure._series(t, v)
    keep = t >= t0
    for start in np.asarray(starts, dtype=float):
        keep &= (t < start - before) | (t > start + after)
    if not np.any(keep):
        raise MeasureError("nothing is left outside the pulses")
    return float(np.max(v[keep]))


def true_edges(wave, vdd, shift, first=NARROW_EDGE):
    """ref_in crossings of the true reference edges from first on, found near their planned times."""
    rises = measure.crossings(wave["time"], wave["v(ref_in)"], vdd / 2, "rise")
    planned = shift + PERIOD * np.arange(first, edge_count())
    if rises.size == 0:
        raise MeasureError("ref_in never rises")
    edges = np.array([rises[np.argmin(np.abs(rises - time))] for time in planned])
    if np.any(np.abs(edges - planned) > EDGE / 2):
        raise MeasureError("a true reference edge is missing at ref_in")
    return edges


def pulse_starts(wave, vdd, t0):
    starts = measure.crossings(wave["time"], wave["v(inj)"], vdd / 2, "rise")
    return starts[starts > t0]


def fb_offsets(wave, vdd, t0, t1, least=FB_COMPARISONS):
    """fb against each ref2 rise between t0 and t1, in s."""
    t, half = wave["time"], vdd / 2
    ref2 = measure.crossings(t, wave["v(ref2)"], half, "rise")
    fb = measure.crossings(t, wave["v(fb)"], half, "rise")
    ref2 = ref2[(ref2 > t0) & (ref2 < t1)]
    if ref2.size < least:
        raise MeasureError(f"{ref2.size} ref2 rises before the first glitch, and fb needs {least}")
    if fb.size == 0:
        raise MeasureError("fb never rises")
    return np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in ref2])


def ref_rises(wave, vdd, edges):
    """ref rise that each true ref_in edge gives, the first within half a period."""
    rises = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    found = []
    for edge in edges:
        after = rises[(rises > edge) & (rises < edge + PERIOD / 2)]
        if not after.size:
            raise MeasureError(f"the true edge at {edge:g} s gave no ref rise")
        found.append(after[0])
    return np.array(found)


def edge_labels():
    """Case of every true edge counted from NARROW_EDGE on; the edges before the first slot are clean."""
    labels = ["clean"] * (edge_count() - NARROW_EDGE)
    for case, edge in slot_edges().items():
        for index in range(edge, min(edge + SLOT_EDGES, edge_count())):
            labels[index - NARROW_EDGE] = case
    return labels


def nearest(starts, places):
    """Index of the nearest place for each start."""
    starts, places = np.asarray(starts, dtype=float), np.asarray(places, dtype=float)
    if places.size == 0:
        raise MeasureError("no places to assign pulses to")
    return np.array([int(np.argmin(np.abs(places - start))) for start in starts], dtype=int)


def clean_delay(starts, edges):
    """Median time from each clean edge to the first pulse after it, within a period."""
    delays = []
    for edge in edges:
        after = starts[(starts > edge) & (starts < edge + PERIOD)]
        if after.size:
            delays.append(after[0] - edge)
    if not delays:
        raise MeasureError("no clean edge gave a pulse with narrow high")
    return float(np.median(delays))


def operating_figures(run, vdd):
    """Counts by case and the figures of one operating point.

    run is a (wave, printed) pair; printed holds shift_ns and the trimmed
    code. A true pulse belongs at its edge plus the pulse delay, and a stray
    pulse counts against the case of the nearest true pulse.
    """
    wave, printed = run
    shift = printed["shift_ns"] * 1e-9
    edges = true_edges(wave, vdd, shift)
    labels = np.array(edge_labels())
    clean = labels == "clean"
    if not np.any(clean):
        raise MeasureError("the run has no clean edge")
    count_from = edges[0]
    starts = pulse_starts(wave, vdd, count_from)

    # The delay is the median over the clean edges, which no glitch reaches.
    # Every true edge would give nearly the same median, but by design the
    # in-window cases move their pulses by up to 300 ps.
    delay = clean_delay(starts, edges[clean])
    places = edges + delay

    # counts by case
    offsets, stray = attribute(starts, places)
    start_labels = labels[nearest(starts, places)]
    counts = {}
    for case in ["clean"] + list(CASES):
        counts[case] = {"stray": int(np.count_nonzero(stray & (start_labels == case))),
                        "missed": missed(offsets[labels == case])}
    for case in INSIDE:
        place = places[slot_edges()[case] - NARROW_EDGE]
        own = starts[start_labels == case]
        near = own[np.abs(own - place) < PERIOD / 2]
        counts[case]["added"] = int(own.size - np.count_nonzero(labels == case))
        counts[case]["shift_ps"] = float(near[np.argmin(np.abs(near - place))] - place) * 1e12 if near.size else math.nan

    # placement
    offsets_fb = fb_offsets(wave, vdd, count_from + PERIOD, shift + first_glitch())

    # The margins leave out the in-window cases' edges, because their pulses
    # move the ring, and with it the window, by design.
    t = wave["time"]
    judged = ~np.isin(labels, list(INSIDE))
    opens = measure.crossings(t, wave["v(nwin)"], vdd / 2, "rise")
    closes = measure.crossings(t, wave["v(nwin)"], vdd / 2, "fall")
    open_margin, close_margin = window_margins(ref_rises(wave, vdd, edges[judged]), opens, closes)

    # stray peak before the in-window cases
    inside_from = places[min(slot_edges()[case] for case in INSIDE) - NARROW_EDGE] - PERIOD / 2
    gated = t < inside_from
    peak = peak_outside(t[gated], wave["v(inj)"][gated], starts[~stray], count_from)

    free = measure.frequency(t, wave["v(p0)"] - wave["v(n0)"], 0.0, FREE_FROM, PLACE_AT) / 1e6
    figures = {"fb_offset_ps": float(np.max(np.abs(offsets_fb))) * 1e12,
               "free_mhz": free,
               "pulse_delay_ns": delay * 1e9, "open_margin_ps": open_margin * 1e12,
               "close_margin_ps": close_margin * 1e12, "stray_peak_v": peak, "code": printed["code"]}
    return counts, figures


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

PRINTED = ["shift_ns", "start_code", "trim_delta_ps", "trim_turns", "trim_code"]


def read_printed(log):
    """Placement and trim values that a locked run printed; code is the trimmed one."""
    found = ngspice.figures(log, PRINTED)
    found["code"] = found["trim_code"]
    return found


def summary(counts_by_point, extras_by_point):
    """Sign-off figures from {(ratio, detuning): counts} and {(ratio, detuning): figures}."""
    report = {"stray_pulses": 0, "missed_pulses": 0}
    for case in ["clean"] + list(GATED):
        for kind in ("stray", "missed"):
            total = sum(counts[case][kind] for counts in counts_by_point.values())
            report[f"{case}_{kind}"] = total
            report[f"{kind}_pulses"] += total
    for case in INSIDE:
        report[f"{case}_added_pulses"] = sum(counts[case]["added"] for counts in counts_by_point.values())
        shifts = [counts[case]["shift_ps"] for counts in counts_by_point.values()]
        shifts = [shift for shift in shifts if math.isfinite(shift)]
        if shifts:
            report[f"{case}_shift_ps_min"] = min(shifts)
            report[f"{case}_shift_ps_max"] = max(shifts)
    extras = list(extras_by_point.values())
    report.update({
        "fb_offset_ps": max(extra["fb_offset_ps"] for extra in extras),
        "window_open_margin_ps": min(extra["open_margin_ps"] for extra in extras),
        "window_close_margin_ps": min(extra["close_margin_ps"] for extra in extras),
        "stray_peak_v": max(extra["stray_peak_v"] for extra in extras),
    })
    return report


def table(points, counts_by_point, extras_by_point):
    """Lines of the per-point table, every case's counts and the in-window figures."""
    lines = []
    for key in sorted(counts_by_point):
        ratio, detuning = key
        band, vctrl, free = points[key]
        extra, counts = extras_by_point[key], counts_by_point[key]
        lines.append(f"ratio {ratio} {detuning}: band {band}, vctrl {vctrl:.4f} V, free {extra['free_mhz']:.2f} MHz "
                     f"for {free:.1f}, "
                     f"code {extra['code']:.0f}, fb {extra['fb_offset_ps']:.1f} ps from ref2, "
                     f"pulse {extra['pulse_delay_ns']:.3f} ns, window margins {extra['open_margin_ps']:.0f} and "
                     f"{extra['close_margin_ps']:.0f} ps")
        for case, entry in counts.items():
            text = f"    {case:<20} stray {entry['stray']}  missed {entry['missed']}"
            if "added" in entry:
                shift = f"{entry['shift_ps']:.1f} ps" if math.isfinite(entry["shift_ps"]) else "none, no pulse"
                text += f"  added {entry['added']}  shift {shift}"
            lines.append(text)
    return lines


def bench(corner):
    """Every operating point at this corner; returns the figures, the table and any failed placement."""
    points, probe = operating_points(corner)
    runs = locked_runs(corner, points, probe)
    counts_by_point, extras_by_point, problems = {}, {}, []
    for key in points:
        ratio, detuning = key
        wave, log = runs[run_label(ratio, detuning)]
        try:
            counts, extra = operating_figures((wave, read_printed(log)), corner.vdd)
        except (MeasureError, SimulationError) as error:
            raise type(error)(f"ratio {ratio}, {detuning}: {error}") from error
        if extra["fb_offset_ps"] > FB_TOLERANCE * 1e12:
            problems.append(f"ratio {ratio}, {detuning}: fb lands {extra['fb_offset_ps']:.0f} ps from ref2 "
                            "after the trim")
        counts_by_point[key], extras_by_point[key] = counts, extra
    lines = [f"pulse centre {probe[0] * 1e9:.3f} ns after ref_in at code {CODE_START}, "
             f"{probe[1] * 1e12:.2f} ps a code, ref2 {probe[2] * 1e9:.3f} ns after ref_in"] + table(points, counts_by_point, extras_by_point)
    return summary(counts_by_point, extras_by_point), lines, problems
