# ==============================================================================
# window.py  narrow injection window: reference glitches, runs and margins
# ==============================================================================

import numpy as np

from nonivo import measure, ring
from nonivo.measure import MeasureError
from nonivo.ngspice import SimulationError

RATIO = 15                 # 750 MHz, 7.5 ring cycles a reference period
PERIOD = 10e-9             # s, reference
FIRST_START = 5e-9         # s, first reference ramp, as the ring deck's own source
EDGE = 100e-12             # s, reference ramps at ref_in
HIGH = 4.9e-9              # s, reference plateau
NARROW_AT = 60e-9          # s, mid-period, after six pulses of the wide window
STOP = 160e-9              # s
STEP = 1e-9 / (50 * 1.2)   # s, 50 steps a cycle of the fastest band
FOLLOW_FROM = 30e-9        # s, the ring must follow the pulse from here to NARROW_AT
FOLLOW_PCT = 0.5           # largest error of the ring against 750 MHz before narrow rises
FREE_POINTS = (0.85, 1.05) # V, vctrl of the two free runs, around the lock point at every corner
FREE_STOP_NS = 25
TOLERANCE = 100e-12        # s, a pulse this close to where its edge puts it belongs to that edge
TOUCH_SPAN = 2e-9          # s, a glitch ending this close before a true edge may move its pulse
TOUCH_TOLERANCE = 400e-12  # s, how far such a pulse may move and still belong to its edge
PEAK_BEFORE = 50e-12       # s, inj left out of the stray peak around a pulse that belongs
PEAK_AFTER = 600e-12
WORKERS = 3

# Glitches at ref_in as (start, plateau, level share of vdd), each between two
# true reference pulses. The extra edge rises 1 ns before the true edge at 85 ns
# and leaves the reference low for 150 ps before it; the runts are 150 ps wide.
# The extra edge and the mid-period runts start 90 degrees of a 750 MHz ring
# away from a true edge, where a pulse of their own would fall. The extra edge
# starts 3 ps off the 100 ps grid: started at 84 ns exactly, the transient
# stopped at the top of its ramp on a timestep error at tt and ss_hot.
GLITCHES = {
    "early":        (83.997e-9, 0.753e-9, 1.0),
    "runt_mid":     (102.0e-9, 0.05e-9, 1.0),
    "runt_near":    (124.5e-9, 0.05e-9, 1.0),
    "partial_mid":  (140.617e-9, 3.0e-9, 0.6),
}


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def target_band(corner_name):
    """Band the pump table records at 750 MHz for a sign-off corner."""
    from nonivo.pump_table import MEASURED
    found = [band for (band, ratio), (name, _) in MEASURED.items() if ratio == RATIO and name == corner_name]
    if len(found) != 1:
        raise SimulationError(f"the pump table records no single band at {RATIO * 50} MHz for corner {corner_name}")
    return found[0]


def line_vctrl(volts, freqs, target):
    """vctrl at which a straight line through two free-run points reaches target."""
    (v0, v1), (f0, f1) = volts, freqs
    if not all(np.isfinite([v0, v1, f0, f1])) or v0 == v1:
        raise MeasureError("the free runs need two distinct, finite points")
    if f0 == f1:
        raise MeasureError("the ring does not tune between the free runs")
    return float(v0 + (target - f0) * (v1 - v0) / (f1 - f0))


def lock_vctrl(corner, band):
    """vctrl where the band runs near 750 MHz, from two short free runs and a straight line."""
    runs = [(f"free{index}", band, volts) for index, volts in enumerate(FREE_POINTS)]
    waves = ring.transient_runs(corner, runs, FREE_STOP_NS, False, "free", workers=2)
    freqs = [ring.ring_frequency(waves[label], 10e-9, FREE_STOP_NS * 1e-9) for label, _, _ in runs]
    return line_vctrl(FREE_POINTS, freqs, ring.TARGET_MHZ), freqs


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

def true_pulses(stop=STOP):
    """(start, plateau, level share) of the 100 MHz reference pulses that start before stop."""
    count = int(np.floor((stop - FIRST_START) / PERIOD)) + 1
    return [(FIRST_START + index * PERIOD, HIGH, 1.0) for index in range(count)]


def reference_pwl(pulses, edge, vdd):
    """PWL source text of trapezoids (start, plateau, level share of vdd) with ramps of edge."""
    if not edge > 0:
        raise MeasureError("the ramp must be positive")
    points, end = ["0 0"], 0.0
    for start, plateau, share in sorted(pulses):
        if not start > end or plateau < 0 or not 0 < share <= 1:
            raise MeasureError(f"the pulse at {start:g} s overlaps the one before or is malformed")
        level = share * vdd
        for time, volts in ((start, 0.0), (start + edge, level), (start + edge + plateau, level),
                            (start + 2 * edge + plateau, 0.0)):
            points.append(f"{time:.6e} {volts:.4g}")
        end = start + 2 * edge + plateau
    return "pwl(" + " ".join(points) + ")"


def glitch_pulses(stop=STOP):
    return sorted(true_pulses(stop) + list(GLITCHES.values()))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

SAVED = "v(p0) v(n0) v(inj) v(ref_in) v(out1) v(out2) v(xpulse.edge) v(xpulse.allow)"


def job(corner, band, vctrl, label, pulses, narrow):
    vdd = corner.vdd
    narrow_source = f"pwl(0 0 {NARROW_AT:.4e} 0 {NARROW_AT + EDGE:.4e} {vdd:g})" if narrow else "0"
    lines = ring.circuit(corner, True, reference=reference_pwl(pulses, EDGE, vdd), narrow=narrow_source)
    control = ring.band_sources(band, vdd) + [
        f"alter vctrl dc={vctrl:.4f}",
        f"tran {STEP * 1e9:.4f}n {STOP * 1e9:g}n 0 {STEP * 1e9:.4f}n",
        f"wrdata {label}.txt {SAVED}",
    ]
    return label, lines, control


def window_runs(corner, band, vctrl):
    """Three runs at once: true edges with narrow raised, the glitches with it, and the glitches without it."""
    jobs = [job(corner, band, vctrl, "normal", true_pulses(), True),
            job(corner, band, vctrl, "glitch", glitch_pulses(), True),
            job(corner, band, vctrl, "wide", glitch_pulses(), False)]
    return ring.run_jobs(corner, jobs, "window", WORKERS)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def window_edges(t, first, second, level):
    """Times where two logic signals come to agree (opens) and to differ (closes)."""
    rises = [measure.crossings(t, signal, level, "rise") for signal in (first, second)]
    falls = [measure.crossings(t, signal, level, "fall") for signal in (first, second)]
    toggles = np.sort(np.concatenate(rises + falls))
    agree = (np.asarray(first)[0] >= level) == (np.asarray(second)[0] >= level)
    states = (np.arange(1, toggles.size + 1) % 2 == 1) != agree
    return toggles[states], toggles[~states]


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
        if not (last_open.size or last_close.size) or not (next_open.size and next_close.size):
            raise MeasureError(f"the window edges do not surround the instant at {instant:g} s")
        if last_open.size and (not last_close.size or last_open[-1] > last_close[-1]):
            open_margin, close_margin = instant - last_open[-1], next_close[0] - instant
        else:
            open_margin, close_margin = instant - next_open[0], last_close[-1] - instant
        worst_open, worst_close = min(worst_open, open_margin), min(worst_close, close_margin)
    return float(worst_open), float(worst_close)


def classify(starts, expected, tolerance=TOLERANCE):
    """Missed expected times and stray starts.

    Each expected time takes at most one start within its tolerance, a number
    or one for each expected time.
    """
    starts, expected = np.asarray(starts, dtype=float), np.asarray(expected, dtype=float)
    if starts.ndim != 1 or expected.ndim != 1:
        raise MeasureError("starts and expected times must be 1-D")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(expected))):
        raise MeasureError("starts or expected times contain NaN or inf")
    try:
        tolerance = np.broadcast_to(np.asarray(tolerance, dtype=float), expected.shape)
    except ValueError as error:
        raise MeasureError("one tolerance, or one for each expected time") from error
    if not np.all(tolerance > 0):
        raise MeasureError("tolerances must be positive")
    taken = np.zeros(expected.size, dtype=bool)
    stray = 0
    for start in starts:
        free = np.flatnonzero(~taken & (np.abs(expected - start) <= tolerance))
        if free.size:
            taken[free[np.argmin(np.abs(expected[free] - start))]] = True
        else:
            stray += 1
    return int(np.count_nonzero(~taken)), stray


def peak_outside(t, v, starts, t0, before=PEAK_BEFORE, after=PEAK_AFTER):
    """Highest v from t0 on, outside [start - before, start + after] of each start."""
    t, v = measure._series(t, v)
    keep = t >= t0
    for start in np.asarray(starts, dtype=float):
        keep &= (t < start - before) | (t > start + after)
    if not np.any(keep):
        raise MeasureError("nothing is left outside the pulses")
    return float(np.max(v[keep]))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def true_edges(wave, vdd):
    """ref_in crossings of the true reference pulses, from the recorded wave."""
    rises = measure.crossings(wave["time"], wave["v(ref_in)"], vdd / 2, "rise")
    expected = np.array([start + EDGE / 2 for start, _, _ in true_pulses()])
    if rises.size == 0:
        raise MeasureError("ref_in never rises")
    edges = np.array([rises[np.argmin(np.abs(rises - time))] for time in expected])
    if np.any(np.abs(edges - expected) > EDGE):
        raise MeasureError("a true reference edge is missing at ref_in")
    return edges


def pulse_starts(wave, vdd, t0=NARROW_AT):
    starts = measure.crossings(wave["time"], wave["v(inj)"], vdd / 2, "rise")
    return starts[starts > t0]


def touched(edges, glitches=GLITCHES.values()):
    """True edges that a glitch ends shortly before."""
    ends = np.array([start + 2 * EDGE + plateau for start, plateau, _ in glitches])
    return np.array([np.any((ends <= edge) & (ends > edge - TOUCH_SPAN)) for edge in edges])


def pulse_delay(wave, vdd):
    """Median time from a true edge to its pulse through the wide window, the first two left out."""
    edges = true_edges(wave, vdd)
    edges = edges[edges < NARROW_AT][2:]
    starts = pulse_starts(wave, vdd, 0.0)
    delays = []
    for edge in edges:
        own = starts[(starts > edge) & (starts < edge + PERIOD / 2)]
        if own.size != 1:
            raise MeasureError(f"the edge at {edge:g} s gave {own.size} pulses through the wide window")
        delays.append(own[0] - edge)
    if not delays:
        raise MeasureError("no true edge before narrow rises")
    return float(np.median(delays))


def figures(waves, vdd):
    half = vdd / 2
    normal, glitch, wide = waves["normal"], waves["glitch"], waves["wide"]
    t = normal["time"]

    # the ring follows the pulse before narrow rises
    following = ring.ring_frequency(normal, FOLLOW_FROM, NARROW_AT)
    if abs(following / ring.TARGET_MHZ - 1) * 100 > FOLLOW_PCT:
        raise MeasureError(f"the ring runs at {following:.2f} MHz before narrow rises, it does not follow the pulse")
    delay = pulse_delay(normal, vdd)

    # true edges with narrow high
    edges = true_edges(normal, vdd)
    edges = edges[edges > NARROW_AT]
    missed, stray = classify(pulse_starts(normal, vdd), edges + delay)
    instants = measure.crossings(t, normal["v(xpulse.edge)"], half, "rise")
    instants = instants[instants > NARROW_AT]
    if instants.size != edges.size:
        raise MeasureError(f"the pulse cell fired {instants.size} times for {edges.size} reference edges")
    opens, closes = window_edges(t, normal["v(out1)"], normal["v(out2)"], half)
    open_margin, close_margin = window_margins(instants, opens, closes)
    gate = normal["v(xpulse.allow)"]
    locked = ring.ring_frequency(normal, NARROW_AT, STOP)

    # glitches with and without narrow
    edges = true_edges(glitch, vdd)
    edges = edges[edges > NARROW_AT]
    starts = pulse_starts(glitch, vdd)
    moved = touched(edges)
    tolerances = np.where(moved, TOUCH_TOLERANCE, TOLERANCE)
    glitch_missed, _ = classify(starts, edges[~moved] + delay)
    _, glitch_stray = classify(starts, edges + delay, tolerances)
    _, wide_stray = classify(pulse_starts(wide, vdd), edges + delay, tolerances)
    belonging = [start for start in starts if np.any(np.abs(edges + delay - start) <= tolerances)]

    return {
        "stray_pulses": stray + glitch_stray,
        "missed_pulses": missed + glitch_missed,
        "stray_pulses_wide": wide_stray,
        "stray_peak_v": peak_outside(glitch["time"], glitch["v(inj)"], belonging, NARROW_AT + PERIOD / 2),
        "window_open_margin_ps": open_margin * 1e12,
        "window_close_margin_ps": close_margin * 1e12,
        "gate_low_v": float(np.min(gate[t > NARROW_AT + PERIOD / 2])),
        "gate_at_pulse_v": float(np.min(np.interp(instants, t, gate))),
        "pulse_delay_ns": delay * 1e9,
        "ring_mhz": locked,
        "ring_error_pct": abs(locked / ring.TARGET_MHZ - 1) * 100,
    }
