# ==============================================================================
# delays.py  pulse, reference divider and feedback divider delays
# ==============================================================================

import math

import numpy as np

from nonivo import codes, measure, ngspice, ring
from nonivo.measure import MeasureError
from nonivo.ngspice import SimulationError

PROBE_CODES = (0, 64, 128, 192, codes.DELAY_CODES - 1)

# ------------------------------------------------------------------------------
# Pulse and reference divider
# ------------------------------------------------------------------------------

def half_width(rise, fall):
    """Median half width of whole pulses, from their rising and later falling edges at vdd/2."""
    fall = fall[fall > rise[0]] if rise.size else fall[:0]
    count = min(rise.size, fall.size)
    if count < 2:
        raise SimulationError("fewer than two whole injection pulses")
    return float(np.median(fall[:count] - rise[:count])) / 2


def pulse_delays(corner):
    """Delay from ref_in to ref2 rising and to the injection pulse centre, by code.

    Returns the centre at code 0, the mean delay step over the whole code
    range, the ref2 delay, the half width of the pulse at the trim start, and
    the centre at each probed code as {code: s}. The delay line bows by more
    than one LSB near mid-range, so the model interpolates the table rather
    than the mean step.
    """
    vdd = corner.vdd
    probe = PROBE_CODES
    top = probe[-1]
    lines = pulse_path(corner, 0)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in probe:
        control += ["reset"] + [f"alter vcode{bit} dc={vdd * b:g}"
                                for bit, b in enumerate(codes.bits(code, codes.DELAY_BITS))] + [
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
        fall = fall[fall > rise[0]] if rise.size else fall[:0]
        centres = 0.5 * (rise[:fall.size] + fall[:rise.size])
        if centres.size < 3:
            raise SimulationError(f"fewer than two whole injection pulses after the first at code {code}")
        pulse_centre[code] = float(np.median([c - edges[edges < c][-1] for c in centres[1:]]))
        ref2 = measure.crossings(t, wave["v(ref2)"], half, "rise")
        refdiv += [r - edges[edges < r][-1] for r in ref2]
        if code == codes.TRIM_START:
            middle_half = half_width(rise, fall)
    slope = (pulse_centre[top] - pulse_centre[0]) / top
    return pulse_centre[0], slope, float(np.median(refdiv)), middle_half, pulse_centre


def pulse_figures(table, start=codes.TRIM_START):
    """(largest step, smaller reach) of a pulse table {code: centre in s}, both in s.

    The step is the largest mean step between successive probed codes, and the
    reach the smaller of the delay gained from start to the top code and lost
    from start to code 0, the trim's room either way.
    """
    if not isinstance(table, dict) or len(table) < 3:
        raise MeasureError("a pulse table needs three or more codes")
    for code, centre in table.items():
        if isinstance(code, bool) or not isinstance(code, int):
            raise MeasureError(f"the pulse table holds code {code!r}, not a whole number")
        if isinstance(centre, bool) or not isinstance(centre, (int, float)) or not math.isfinite(centre):
            raise MeasureError(f"the pulse table holds {centre!r} at code {code}, not a finite number")
    ordered = sorted(table)
    if ordered[0] != 0 or start not in table or ordered[-1] <= start:
        raise MeasureError(f"the pulse table must hold code 0, the start code {start} and a code above it")
    steps = [(table[b] - table[a]) / (b - a) for a, b in zip(ordered, ordered[1:])]
    if min(steps) <= 0:
        raise MeasureError("the pulse delay does not rise with the code")
    reach = min(table[ordered[-1]] - table[start], table[start] - table[0])
    return max(steps), reach


# code steps
# The cell is enabled at the second reference edge, steps the code down one at
# the fourth and back at the seventh, each time in the reference's low half.
STEP_CODES   = (128, 127)
STEP_ENABLE  = 12e-9            # s
STEP_TIMES   = (32e-9, 62e-9)   # s
STEP_STOP    = 100e-9           # s


def step_lateness(edges, centres, events):
    """How late the first pulse after each event comes, against the pulses after it, in s.

    edges are the reference rises and centres the pulse centres, both in s,
    and events the times at which the enable or the code changed, in order.
    Each pulse is read from the last edge before it. Every event needs two
    later pulses before the next event, the first and at least one steady one,
    whose median is the steady delay.
    """
    edges, centres = np.asarray(edges, dtype=float), np.asarray(centres, dtype=float)
    events = list(events)
    if edges.size == 0 or centres.size == 0 or not events:
        raise MeasureError("no reference edge, pulse or event to read")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(centres)) and np.all(np.isfinite(events))):
        raise MeasureError("an edge, pulse or event time is not a finite number")
    if np.any(np.diff(events) <= 0):
        raise MeasureError("the events are not in time order")
    lateness = []
    for index, event in enumerate(events):
        end = events[index + 1] if index + 1 < len(events) else np.inf
        own = centres[(centres > event) & (centres < end)]
        if own.size < 2:
            raise MeasureError(f"fewer than two pulses after the event at {event * 1e9:.1f} ns")
        delays = []
        for centre in own:
            before = edges[edges < centre]
            if before.size == 0 or before[-1] < event:
                raise MeasureError(f"the pulse at {centre * 1e9:.2f} ns has no reference edge after its event")
            delays.append(centre - before[-1])
        lateness.append(float(delays[0] - np.median(delays[1:])))
    return lateness


def step_kicks(corner):
    """Lateness in s of the first pulse after the enable, after a code step down and after the step back."""
    vdd = corner.vdd
    high, low = (codes.bits(code, codes.DELAY_BITS) for code in STEP_CODES)
    lines = [line for line in pulse_path(corner, STEP_CODES[0])
             if not line.startswith(("vcode", "ven "))]
    first, second = STEP_TIMES
    for bit in range(codes.DELAY_BITS):
        a, b = vdd * high[bit], vdd * low[bit]
        lines.append(f"vcode{bit} code{bit} 0 pwl(0 {a:g} {first:g} {a:g} {first + 0.1e-9:g} {b:g} "
                     f"{second:g} {b:g} {second + 0.1e-9:g} {a:g})")
    lines.append(f"ven     en    0  pwl(0 0 {STEP_ENABLE:g} 0 {STEP_ENABLE + 0.1e-9:g} {vdd:g})")
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"tran 5p {STEP_STOP:g} 0 5p", "wrdata step.txt v(ref_in) v(inj)", "quit", ".endc", ".end"]
    folder = corner.folder / "step"
    (folder / "step.txt").unlink(missing_ok=True)
    ngspice.run("\n".join(["* code steps"] + lines + control) + "\n", folder, "step")
    wave = measure.read_wrdata(folder / "step.txt")
    t = wave["time"]
    edges = measure.crossings(t, wave["v(ref_in)"], vdd / 2, "rise")
    centres = measure.pulse_centres(t, wave["v(inj)"], vdd / 2)
    return step_lateness(edges, centres, (STEP_ENABLE,) + STEP_TIMES)


def pulse_path(corner, code, inj_load=None):
    """refbuf, refdiv and the pulse cell at one code, fed through 50 ohm and loaded by their next stages.

    inj_load, a SPICE capacitance, stands in for the ring on inj when given.
    """
    vdd = corner.vdd
    return ngspice.header_lines(corner) + [
        f"vdd     vdd   0  {vdd:g}",
        f"vref    ref_s 0  pulse(0 {vdd:g} 5n 200p 200p 4.8n 10n)",
        "rref    ref_s ref_in 50",
        "vrst    rst   0  0",
        f"ven     en    0  {vdd:g}",
        f"vwin    win   0  {vdd:g}",
    ] + [f"vcode{bit} code{bit} 0 {vdd * b:g}" for bit, b in enumerate(codes.bits(code, codes.DELAY_BITS))] + [
        "xrefbuf ref_in ref vdd 0 refbuf",
        "xrefdiv ref rst ref2 vdd 0 refdiv",
        "xpulse  ref code0 code1 code2 code3 code4 code5 code6 code7 en win win 0 inj vdd 0 pulse",
    ] + next_stages(vdd, inj_load)


def load_shift(corner, code, load):
    """How much later the injection pulse falls into the ring than into a capacitor load, in s.

    Both decks are the pulse path at code; in the second a capacitor of value
    load (a SPICE value) stands in for the ring on inj. A bench that puts the
    capacitor in place of the ring reads its pulse this much late.
    """
    vdd = corner.vdd
    falls = {}
    for name, lines in (("ring", pulse_path(corner, code)), ("lumped", pulse_path(corner, code, load))):
        control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                   "tran 5p 40n 0 5p", "wrdata shift.txt v(ref_in) v(inj)", "quit", ".endc", ".end"]
        folder = corner.folder / "load_shift" / name
        ngspice.run("\n".join(["* load shift"] + lines + control) + "\n", folder, "shift")
        wave = measure.read_wrdata(folder / "shift.txt")
        t = wave["time"]
        edges = measure.crossings(t, wave["v(ref_in)"], vdd / 2, "rise")
        fall = measure.crossings(t, wave["v(inj)"], vdd / 2, "fall")
        # the first pulse after the operating point comes late, as in pulse_delays
        fall = [f - edges[edges < f][-1] for f in fall if np.any(edges < f)][1:]
        if len(fall) < 2:
            raise SimulationError(f"fewer than two injection pulses after the first into the {name} load")
        falls[name] = float(np.median(fall))
    return falls["ring"] - falls["lumped"]


def next_stages(vdd, inj_load=None):
    """The blocks that load ref, ref2 and inj in the product, with their other inputs held.

    Lumped capacitors in their place put the pulse 36 ps early against ref2
    at tt, about three delay LSB. inj_load, when given, is a capacitor in
    place of the idle ring.
    """
    lines = [
        "vfbq    fbq   0  0",
        "xpfd    ref2 fbq up upb dn dnb vdd 0 pfd",
        "xretime ref2 fbq late vdd 0 retime",
        "vmuxsel muxsel 0 0",
        f"vmuxrst muxrst 0 {vdd:g}",
        "vpll    pll   0  0",
        "xmux    ref pll muxsel muxrst clk ack vdd 0 mux",
    ]
    if inj_load is not None:
        return lines + [f"cinj    inj   0  {inj_load}"]
    return lines + [
        "vctrl   vctrl 0  1.0",
        "vbiasn  biasn 0  0.5",
        "vringen ringen 0 0",
        "iring   vdd   ib 10u",
    ] + [f"vband{bit} band{bit} 0 0" for bit in range(6)] + [
        "xring   vctrl biasn band0 band1 band2 band3 band4 band5 inj ringen ib",
        "+       p0 p1 p2 p3 n0 n1 n2 n3 vdd 0 ring",
    ]


# ------------------------------------------------------------------------------
# Feedback divider
# ------------------------------------------------------------------------------

def feedback_delay(corner, band, vctrl):
    """Delays from a stage-0 crossing to the fb edge and to the divider clock edge, modulo half a ring period.

    Returns (fb delay, half period, clock delay).
    """
    vdd = corner.vdd
    lines = [line for line in ring.circuit(corner, False) if not line.startswith("cout1")]
    lines += [f"vratio  ratio 0 {vdd:g}",
              "xfbdiv  out1 ratio ratio ratio fb fbq win nwin vdd 0 fbdiv",
              "cfbq    fbq 0 10f",
              "cwin    win 0 10f",
              "cnwin   nwin 0 10f",
              "vref2   ref2q 0 0",
              "xpfd    ref2q fb up upb dn dnb vdd 0 pfd",
              "xretime ref2q fb late vdd 0 retime"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    control += ring.band_sources(band, vdd) + [f"alter vctrl dc={vctrl:.4f}",
                                                "tran 16p 100n 0 16p", "wrdata fbdelay.txt v(p0) v(n0) v(fb) v(out1)",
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
    clock = measure.crossings(t, wave["v(out1)"], vdd / 2, "rise")
    clock = clock[clock > 60e-9]
    if clock.size < 4:
        raise SimulationError("the divider clock gave fewer than four edges")
    clock_delays = [(edge - crossings[crossings < edge][-1]) % half_period for edge in clock]
    return float(np.median(delays)), half_period, float(np.median(clock_delays))
