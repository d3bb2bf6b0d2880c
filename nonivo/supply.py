# ==============================================================================
# supply.py  supply slopes of the pulse and reference divider delays
# ==============================================================================

import math

import numpy as np

from model.step import SUPPLY_STEP
from nonivo import codes, measure, ngspice
from nonivo.delays import pulse_path
from nonivo.measure import MeasureError

CODE    = codes.TRIM_START
OFFSETS = (-SUPPLY_STEP, 0.0, SUPPLY_STEP)        # V, about the corner's vdd
COLUMNS = ("time", "v(ref_in)", "v(ref2)", "v(inj)")


# ------------------------------------------------------------------------------
# Delays from one run
# ------------------------------------------------------------------------------

def _last_before(edges, times, what):
    if edges.size == 0 or np.any(times <= edges[0]):
        raise MeasureError(f"a {what} edge has no ref_in edge before it")
    return times - edges[np.searchsorted(edges, times) - 1]


def edge_delays(wave, reference_high, supply):
    """Median delays (pulse centre, ref2 rising) in s from the last ref_in rising edge before each.

    ref_in is read at half its own swing, reference_high, and inj and ref2 at
    half the supply of the run. The first pulse is left out, as the delay
    table leaves it out, so that both read the same pulses.
    """
    missing = [name for name in COLUMNS if name not in wave]
    if missing:
        raise MeasureError("the run lacks " + ", ".join(missing))
    for value, name in ((reference_high, "reference swing"), (supply, "supply")):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} {value!r} must be a positive number")

    t = wave["time"]
    edges = measure.crossings(t, wave["v(ref_in)"], reference_high / 2, "rise")
    centres = measure.pulse_centres(t, wave["v(inj)"], supply / 2)
    if centres.size < 3:
        raise MeasureError(f"{centres.size} whole injection pulses at {supply:.3f} V, 3 needed")
    centres = centres[1:]
    ref2 = measure.crossings(t, wave["v(ref2)"], supply / 2, "rise")
    if ref2.size == 0:
        raise MeasureError(f"ref2 did not rise at {supply:.3f} V")

    pulse = _last_before(edges, centres, "pulse")
    refdiv = _last_before(edges, ref2, "ref2")
    return float(np.median(pulse)), float(np.median(refdiv))


def slope(supplies, delays):
    """Slope in s/V of a straight line through (supply, delay) points."""
    x = np.asarray(supplies, dtype=float)
    y = np.asarray(delays, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or np.unique(x).size < 3:
        raise MeasureError("a supply slope needs three or more distinct supplies, each with one delay")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a supply or delay is not a finite number")
    return float(np.polyfit(x, y, 1)[0])


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def supply_slopes(corner):
    """Slopes in s/V of the ref_in to pulse centre and ref_in to ref2 delays at the trim start.

    The supply is set 90 mV either side of the corner's vdd, and the inputs
    tied high follow it. The reference source keeps the corner's swing, as the
    reference comes from off the chip.
    """
    vdd = corner.vdd
    high = codes.bits(CODE, codes.DELAY_BITS)
    lines = pulse_path(corner, CODE)

    # inputs tied high
    tied = ["vdd", "ven", "vwin", "vmuxrst"] + [f"vcode{bit}" for bit, b in enumerate(high) if b]
    supplies = [vdd + offset for offset in OFFSETS]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, supply in enumerate(supplies):
        control += ["reset"] + [f"alter {source} dc={supply:g}" for source in tied] + [
            "tran 5p 40n 0 5p", f"wrdata supply{index}.txt " + " ".join(COLUMNS[1:])]
    control += ["quit", ".endc", ".end"]

    # Stale waves from an earlier run must not be read.
    folder = corner.folder / "supply"
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(len(supplies)):
        (folder / f"supply{index}.txt").unlink(missing_ok=True)
    ngspice.run("\n".join(["* supply"] + lines + control) + "\n", folder, "supply")

    measured = [edge_delays(measure.read_wrdata(folder / f"supply{index}.txt"), vdd, supply)
                for index, supply in enumerate(supplies)]
    pulse, refdiv = zip(*measured)
    return slope(supplies, pulse), slope(supplies, refdiv)
