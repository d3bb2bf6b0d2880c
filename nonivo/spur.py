# ==============================================================================
# spur.py  phase sidebands of a clock from its edge times
# ==============================================================================

import math

import numpy as np

from nonivo import measure

EDGE_SLACK = 0.25          # share of a period an edge may stray before the record counts as garbled
WHOLE_TOLERANCE = 1e-6     # share of a sample the record may miss a whole number of periods by
MIN_PERIODS = 2
RIPPLE_RATE = 3e9           # Hz, resampling of a tuning-voltage record


def rising_edges(t, v, level, t0, t1):
    """Rising crossings of v through level inside [t0, t1]."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    edges = measure.crossings(t, v, level, "rise")
    measure._window(t, t0, t1)
    return edges[(edges >= t0) & (edges < t1)]


def edge_record(t, v, level, t0, count):
    """The first count rising crossings of v through level at or after t0.

    A record of a set number of edges spans exactly the wanted number of
    sideband periods on a locked clock, where a time window can gain or lose
    an edge at either end.
    """
    if not (isinstance(count, (int, np.integer)) and count >= 2):
        raise measure.MeasureError(f"an edge record needs a whole count of at least two, not {count!r}")
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise measure.MeasureError("the time record must be a 1-D array of at least two points")
    edges = rising_edges(t, v, level, t0, t[-1])
    if edges.size < count:
        raise measure.MeasureError(f"{edges.size} rising edges after {t0 * 1e9:.2f} ns, {count} needed")
    return edges[:count]


def grid_phase(edges, frequency):
    """Phase in rad of each edge against an ideal grid at frequency, anchored at the first edge.

    Every edge must fall within EDGE_SLACK of a period from the next grid
    point, so a missing, doubled or stray edge raises.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise measure.MeasureError("fewer than two edges to place on a grid")
    if not np.all(np.isfinite(edges)):
        raise measure.MeasureError("an edge time is not finite")
    if not frequency > 0:
        raise measure.MeasureError("the grid frequency must be positive")
    spacing = np.diff(edges) * frequency
    stray = np.flatnonzero(np.abs(spacing - 1) > EDGE_SLACK)
    if stray.size:
        first = stray[0]
        raise measure.MeasureError(f"edges {first} and {first + 1} lie {spacing[first]:.3f} periods apart")
    count = np.arange(edges.size)
    return 2 * math.pi * ((edges - edges[0]) * frequency - count)


def samples_per_block(frequency, sideband):
    """Least number of grid samples that spans a whole number of sideband periods."""
    for count in range(1, 1001):
        periods = count * sideband / frequency
        if abs(periods - round(periods)) < WHOLE_TOLERANCE and round(periods) >= 1:
            return count
    raise measure.MeasureError(f"{sideband:g} Hz has no whole period on a {frequency:g} Hz grid")


def component(phase, frequency, sideband):
    """Peak amplitude in rad of the phase's component at sideband, over the whole record.

    phase holds one sample per grid period. The record must span a whole
    number of sideband periods, at least MIN_PERIODS. A straight line through
    the means of whole blocks is taken out first, so a slow drift of the
    phase leaks nothing into the component.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or not np.all(np.isfinite(phase)):
        raise measure.MeasureError("the phase record must be a finite 1-D array")
    if not (frequency > 0 and 0 < sideband < frequency / 2):
        raise measure.MeasureError(f"a {sideband:g} Hz sideband cannot be read on a {frequency:g} Hz grid")
    block = samples_per_block(frequency, sideband)
    periods = phase.size * sideband / frequency
    if phase.size % block:
        raise measure.MeasureError(f"{phase.size} samples span {periods:.3f} periods of {sideband:g} Hz, "
                                   "not a whole number")
    if round(periods) < MIN_PERIODS or phase.size < 2 * block:
        raise measure.MeasureError(f"{phase.size} samples span {periods:.3f} periods of {sideband:g} Hz, "
                                   f"at least {MIN_PERIODS} needed")

    # drift from the block means, which hold none of the periodic part
    index = np.arange(phase.size)
    blocks = phase.size // block
    means = phase.reshape(blocks, block).mean(axis=1)
    centres = index.reshape(blocks, block).mean(axis=1)
    slope, offset = np.polyfit(centres, means, 1)
    residual = phase - (offset + slope * index)

    rotation = np.exp(-2j * math.pi * sideband / frequency * index)
    return float(2 * abs(np.sum(residual * rotation)) / phase.size)


def sideband_dbc(amplitude):
    """Each sideband of a narrow-band phase modulation of peak amplitude in rad, in dBc."""
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise measure.MeasureError(f"a phase amplitude of {amplitude} rad has no sideband level")
    return 20 * math.log10(amplitude / 2)


def edge_components(edges, frequency, sidebands):
    """{sideband: peak phase amplitude in rad} of a clock from its rising edge times."""
    phase = grid_phase(edges, frequency)
    return {sideband: component(phase, frequency, sideband) for sideband in sidebands}


def edge_spurs(edges, frequency, sidebands):
    """{sideband: dBc} of a clock from its rising edge times."""
    return {sideband: sideband_dbc(amplitude)
            for sideband, amplitude in edge_components(edges, frequency, sidebands).items()}


def worse_dbc(measured, terms):
    """The higher of a measured phase amplitude and the plain sum of separate terms, in dBc.

    The terms are taken in phase, so their sum bounds what they can add to.
    """
    return sideband_dbc(max(measured, sum(terms)))


def worst_dbc(amplitudes):
    """The highest of several phase amplitudes of one sideband, in dBc."""
    amplitudes = list(amplitudes)
    if not amplitudes:
        raise measure.MeasureError("no sideband amplitude to take the worst of")
    for amplitude in amplitudes:
        sideband_dbc(amplitude)
    return sideband_dbc(max(amplitudes))


def ripple_spur(t, v, sideband, gain, t0, t1, rate=RIPPLE_RATE):
    """Peak phase amplitude in rad that a ripple on the tuning voltage gives through the
    oscillator gain in Hz/V, and the ripple's amplitude in V.

    The record between t0 and t1 is resampled at rate and must span whole
    periods of sideband. A frequency deviation of gain times the ripple gives a
    phase amplitude of deviation / sideband.
    """
    t, v = measure._series(t, v)
    measure._window(t, t0, t1)
    if not (math.isfinite(gain) and gain != 0):
        raise measure.MeasureError("the oscillator gain must be finite and non-zero")
    points = int(round((t1 - t0) * rate))
    samples = np.interp(t0 + np.arange(points) / rate, t, v)
    amplitude = component(samples, rate, sideband)
    return abs(gain) * amplitude / sideband, amplitude
