# ==============================================================================
# measure.py  edges, phase error, duty and power from ngspice
# ==============================================================================
#
# Repeated time points are kept. ngspice can write the same time twice at a
# breakpoint, and the pair is read as a vertical step. A crossing inside the
# step is placed exactly at that time, and the step adds nothing to an integral.

import math
import re

import numpy as np

EDGES = ("rise", "fall")

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_NON_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class MeasureError(ValueError):
    """A waveform or measurement that cannot give a trustworthy figure."""


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _series(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("time must be a 1-D array of at least two samples")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time contains NaN or inf")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backward")

    arrays = [t]
    for signal in signals:
        v = np.asarray(signal, dtype=float)
        if v.shape != t.shape:
            raise MeasureError(f"signal has shape {v.shape}, time has {t.shape}")
        if not np.all(np.isfinite(v)):
            raise MeasureError("signal contains NaN or inf")
        arrays.append(v)
    return arrays


def _window(t, t0, t1):
    if not (math.isfinite(t0) and math.isfinite(t1)):
        raise MeasureError("window limits must be finite")
    if t1 <= t0:
        raise MeasureError(f"empty window [{t0:g}, {t1:g}]")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(
            f"window [{t0:g}, {t1:g}] lies outside the data [{t[0]:g}, {t[-1]:g}]")


# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------

def _field(text, path, line_number):
    if _NON_FINITE.fullmatch(text):
        raise MeasureError(f"{path}:{line_number}: non-finite value '{text}'")
    if not _NUMBER.fullmatch(text):
        raise MeasureError(f"{path}:{line_number}: '{text}' is not a number")
    return float(text)


def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    # header
    _, names = numbered[0]
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: header does not start with time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header")

    # rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        rows.append([_field(text, path, number) for text in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")

    table = np.array(rows, dtype=float)
    if np.any(np.diff(table[:, 0]) < 0):
        row = int(np.argmax(np.diff(table[:, 0]) < 0)) + 2
        raise MeasureError(f"{path}: time goes backward after data row {row}")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def crossings(t, v, level, edge):
    """Times in s where v crosses level on the given edge, interpolated."""
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = _series(t, v)

    # A sample exactly at level counts as above, so a signal resting on the
    # level gives one crossing and rising and falling crossings alternate.
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulse_centres(t, v, level):
    """Midpoints in s of the whole high pulses of v, each rise paired with the fall after it."""
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    fall = fall[fall > rise[0]] if rise.size else fall[:0]
    count = min(rise.size, fall.size)
    return 0.5 * (rise[:count] + fall[:count])


def frequency(t, v, level, t0, t1):
    """Mean frequency in Hz of the rising crossings inside [t0, t1]."""
    t, v = _series(t, v)
    _window(t, t0, t1)
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size < 3:
        raise MeasureError(
            f"{edges.size} rising crossings in [{t0:g}, {t1:g}], at least 3 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ------------------------------------------------------------------------------
# Phase error and lock
# ------------------------------------------------------------------------------

def phase_errors(t, ref, fb, level):
    """Rising-edge times of ref and the fb edge delay from each, both in s.

    The error is positive when fb is late. A ref edge whose nearest fb edge is
    more than half a reference period away is skipped.
    """
    t, ref, fb = _series(t, ref, fb)
    ref_edges = crossings(t, ref, level, "rise")
    fb_edges = crossings(t, fb, level, "rise")
    if ref_edges.size == 0:
        raise MeasureError("reference has no rising edge")
    if fb_edges.size == 0:
        raise MeasureError("feedback has no rising edge")

    # The median spacing sets the half-period limit, so a single edge has none.
    if ref_edges.size < 2:
        raise MeasureError("reference has one rising edge, its period is unknown")
    half_period = 0.5 * float(np.median(np.diff(ref_edges)))

    # nearest fb edge, earlier one on a tie
    after = np.searchsorted(fb_edges, ref_edges, side="left")
    later = fb_edges[np.minimum(after, fb_edges.size - 1)] - ref_edges
    earlier = fb_edges[np.maximum(after - 1, 0)] - ref_edges
    errors = np.where(np.abs(earlier) <= np.abs(later), earlier, later)

    keep = np.abs(errors) <= half_period
    return ref_edges[keep], errors[keep]


def lock_figures(errors, cycles=20):
    """Worst phase error and drift in s over the last cycles of errors.

    For an odd count the middle error belongs to neither half of the drift.
    """
    if cycles < 2:
        raise MeasureError("at least two cycles are needed")
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise MeasureError("errors must be a 1-D array")
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} phase errors, {cycles} needed")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("phase errors contain NaN or inf")

    last = errors[-cycles:]
    half = cycles // 2
    return {
        "phase_error": float(np.max(np.abs(last))),
        "phase_drift": float(abs(np.mean(last[-half:]) - np.mean(last[:half]))),
    }


# ------------------------------------------------------------------------------
# Duty cycle
# ------------------------------------------------------------------------------

def duty(t, v, level, t0, t1):
    """Mean duty cycle in percent of the whole cycles inside [t0, t1]."""
    t, v = _series(t, v)
    _window(t, t0, t1)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[(rises >= t0) & (rises <= t1)]
    if rises.size < 3:
        raise MeasureError(
            f"{max(rises.size - 1, 0)} whole cycles in [{t0:g}, {t1:g}], 2 needed")

    # Rising and falling crossings alternate, so the first fall after a cycle
    # start always lies inside that cycle.
    starts, ends = rises[:-1], rises[1:]
    cycle_falls = falls[np.searchsorted(falls, starts, side="right")]
    return float(np.mean((cycle_falls - starts) / (ends - starts))) * 100.0


# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------

def _integral_to(t, y, cumulative, x):
    # Trapezoidal integral from t[0] to x, with y linear inside the last interval.
    # Taking the last sample at or before x puts x after a repeated time point.
    k = int(np.searchsorted(t, x, side="right")) - 1
    k = min(k, t.size - 2)
    span = t[k + 1] - t[k]
    y_x = y[k] if span == 0 else y[k] + (y[k + 1] - y[k]) * (x - t[k]) / span
    return cumulative[k] + 0.5 * (y[k] + y_x) * (x - t[k])


def average_power(t, i_supply, vdd, t0, t1):
    """Supply power in W averaged over [t0, t1], positive when delivered.

    ngspice gives a source current as positive into its + terminal, so the
    current of a supply that delivers power is negative. vdd is a number in V
    or a waveform on the same time points.
    """
    vdd_wave = np.asarray(vdd, dtype=float)
    if vdd_wave.ndim == 0:
        vdd_wave = np.full(np.shape(t), float(vdd_wave))
    t, i_supply, vdd_wave = _series(t, i_supply, vdd_wave)
    _window(t, t0, t1)

    power = -vdd_wave * i_supply
    cumulative = np.concatenate(
        ([0.0], np.cumsum(0.5 * (power[1:] + power[:-1]) * np.diff(t))))
    energy = _integral_to(t, power, cumulative, t1) - _integral_to(t, power, cumulative, t0)
    return float(energy / (t1 - t0))


def window_mean(t, v, t0, t1):
    """Time average of v over [t0, t1], trapezoidal between samples."""
    t, v = _series(t, v)
    _window(t, t0, t1)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    return float((_integral_to(t, v, cumulative, t1) - _integral_to(t, v, cumulative, t0)) / (t1 - t0))


# ------------------------------------------------------------------------------
# Loop response
# ------------------------------------------------------------------------------

def slope(t, v, t0, t1):
    """Least-squares slope of v over [t0, t1], in units of v per second."""
    t, v = _series(t, v)
    _window(t, t0, t1)
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three samples in [{t0:g}, {t1:g}]")
    return float(np.polyfit(t[inside] - t0, v[inside], 1)[0])


def settle_time(times, errors, fraction=0.1):
    """Time from the first error until |error| stays within fraction of the first."""
    times, errors = _series(times, errors)
    if not 0 < fraction < 1:
        raise MeasureError("fraction must lie between 0 and 1")
    bound = fraction * abs(errors[0])
    if bound == 0:
        raise MeasureError("the first error is zero, so no step is seen")
    outside = np.flatnonzero(np.abs(errors) > bound)
    last = outside[-1]
    if last == errors.size - 1:
        raise MeasureError("the error never settles within the record")
    return float(times[last + 1] - times[0])


def peak_excursion(t, v, t0, t1, final):
    """Largest |v - final| over [t0, t1]."""
    t, v = _series(t, v)
    _window(t, t0, t1)
    inside = (t >= t0) & (t <= t1)
    return float(np.max(np.abs(v[inside] - final)))


def response_error(reference, candidate):
    """Worse relative error in percent of the candidate's figures against the reference's.

    Both are dicts with the same keys; every reference figure must be non-zero.
    """
    if set(reference) != set(candidate) or not reference:
        raise MeasureError("the two responses do not carry the same figures")
    worst = 0.0
    for key, value in reference.items():
        if not (math.isfinite(value) and math.isfinite(candidate[key])) or value == 0:
            raise MeasureError(f"{key}: cannot compare {candidate[key]} with {value}")
        worst = max(worst, 100.0 * abs(candidate[key] - value) / abs(value))
    return worst


def grid_movement(t, v, level, period, t0, t1, t2):
    """Largest movement in s of the rising edges in (t1, t2] from the grid that those in [t0, t1] set.

    The grid has the given period and the mean phase of the edges in [t0, t1].
    Edges are counted from t0 rather than matched to the nearest grid point,
    so a lost or added cycle shows as a whole period. The result is signed,
    positive when the edges are late.
    """
    t, v = _series(t, v)
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"period {period!r} must be a positive number")
    _window(t, t0, t2)
    if not t0 < t1 < t2:
        raise MeasureError(f"t1 = {t1:g} must lie inside ({t0:g}, {t2:g})")

    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= t0) & (edges <= t2)]
    before = edges <= t1
    if np.count_nonzero(before) < 3:
        raise MeasureError(f"{np.count_nonzero(before)} rising edges in [{t0:g}, {t1:g}], at least 3 needed")
    if np.count_nonzero(~before) == 0:
        raise MeasureError(f"no rising edge in ({t1:g}, {t2:g}]")

    # grid from the edges before t1
    residuals = edges - period * np.arange(edges.size)
    settled = residuals[before]
    if np.ptp(settled) > period / 4:
        raise MeasureError(f"the edges in [{t0:g}, {t1:g}] spread {np.ptp(settled):g} s about a grid of "
                           f"period {period:g} s")
    movement = residuals[~before] - np.mean(settled)
    return float(movement[np.argmax(np.abs(movement))])
