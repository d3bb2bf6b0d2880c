# ==============================================================================
# loop.py  linear charge-pump loop in the phase domain
# ==============================================================================

import dataclasses
import math

import numpy as np
from scipy import optimize

RATIOS            = (11, 13, 15)
DEFAULT_PUMP_CODE = 5
GAIN_SPAN         = 0.1            # V, straight-line fit of the oscillator gain
WINDOW_POINTS     = 7
BANDWIDTH_LIMITS  = (1e6, 4e6)     # Hz


class ModelError(ValueError):
    """Parameters the loop model cannot use."""


# ------------------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------------------

def filter_impedance(s, r, c1, c2):
    """Second-order filter seen by the pump, in ohm."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


@dataclasses.dataclass
class Loop:
    """Integer-mode loop at one operating point.

    kvco is the signed gain in Hz/V. The pump carries the one inversion of the
    loop, so a negative kvco closes it with negative feedback. The 50 MHz
    comparison is taken as a delay of half its period.
    """
    icp: float              # A
    kvco: float             # Hz/V
    ratio: int
    r: float                # ohm
    c1: float               # F
    c2: float               # F
    period: float = 20e-9   # s, comparison period

    def __post_init__(self):
        values = (self.icp, self.kvco, self.r, self.c1, self.c2, self.period)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ModelError("loop values must be finite numbers")
        if self.kvco >= 0:
            raise ModelError(f"oscillator gain {self.kvco:.4g} Hz/V is not negative, so the inverting pump "
                             "would close the loop with positive feedback")
        if min(self.icp, self.r, self.c1, self.c2, self.period) <= 0 or self.ratio <= 0:
            raise ModelError("pump current, filter, period and ratio must be positive")

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        detector = self.icp / (2 * np.pi)
        oscillator = 2 * np.pi * abs(self.kvco) / s
        delay = np.exp(-s * self.period / 2)
        return detector * filter_impedance(s, self.r, self.c1, self.c2) * oscillator / self.ratio * delay

    def closed_loop(self, frequency):
        """Reference to output phase, divided by the ratio (1 at DC)."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def crossover(self):
        """Frequency in Hz where the open-loop gain falls through one."""
        def log_gain(log_f):
            return math.log(abs(self.open_loop(math.exp(log_f))))
        low, high = math.log(1.0), math.log(1e11)
        if log_gain(low) <= 0 or log_gain(high) >= 0:
            raise ModelError("the open-loop gain does not cross one between 1 Hz and 100 GHz")
        return math.exp(optimize.brentq(log_gain, low, high, xtol=1e-9))

    def phase_margin(self):
        """Open-loop phase margin in degrees at the crossover."""
        return math.degrees(np.angle(-self.open_loop(self.crossover())))

    def bandwidth(self):
        """Closed-loop -3 dB frequency in Hz, the first fall through 1/sqrt(2) after any peak."""
        level = 1 / math.sqrt(2)
        grid = np.logspace(2, 10, 4001)
        response = np.abs(self.closed_loop(grid))
        below = np.flatnonzero(response < level)
        if below.size == 0 or below[0] == 0:
            raise ModelError("the closed-loop response does not fall through -3 dB between 100 Hz and 10 GHz")
        index = below[0]
        return float(optimize.brentq(lambda f: abs(self.closed_loop(f)) - level,
                                     grid[index - 1], grid[index], xtol=1e-3))


# ------------------------------------------------------------------------------
# Operating points from the measured parameters
# ------------------------------------------------------------------------------

def fitted_gain(curve, vctrl, span=GAIN_SPAN):
    """Signed gain in Hz/V, a straight line through the curve over span volts around vctrl.

    The span is shifted, never shortened, to stay inside the measured curve.
    """
    v = np.asarray(curve.vctrl, dtype=float)
    f = np.asarray(curve.freq, dtype=float)
    if v.size < 2 or v[-1] - v[0] < span - 1e-9:
        raise ModelError(f"the band curve spans {v[-1] - v[0]:.3f} V, a gain fit needs {span} V")
    low = min(max(vctrl - span / 2, v[0]), v[-1] - span)
    samples = np.linspace(low, low + span, 21)
    return float(np.polyfit(samples, np.interp(samples, v, f), 1)[0])


def target_frequency(params, ratio):
    return ratio * params.f_ref / params.compare_divider


def sequencer_band(params, ratio):
    """Band whose lock point lies nearest the window centre, as the band search ends."""
    target = target_frequency(params, ratio)
    centre = 0.5 * (params.window[0] + params.window[1])
    reach = {band: curve.vctrl_for(target) for band, curve in params.bands.items()}
    reach = {band: v for band, v in reach.items() if v is not None}
    if not reach:
        raise ModelError(f"no measured band reaches {target / 1e6:.0f} MHz")
    return min(reach, key=lambda band: abs(reach[band] - centre))


def pump_code(band, ratio):
    """Pump code of the sequencer's table, or the first-cut code while the table does not exist."""
    try:
        from nonivo import pump_table
    except ImportError:
        return DEFAULT_PUMP_CODE
    if (band, ratio) not in pump_table.PUMP_CODE:
        raise ModelError(f"the pump table has no code for band {band} at ratio {ratio}")
    return pump_table.PUMP_CODE[(band, ratio)]


def loop_at(params, ratio, vctrl, band=None, code=None):
    band = sequencer_band(params, ratio) if band is None else band
    code = pump_code(band, ratio) if code is None else code
    return Loop(icp=params.icp(code), kvco=fitted_gain(params.bands[band], vctrl), ratio=ratio,
                r=params.r_ohm, c1=params.c1_f, c2=params.c2_f,
                period=params.compare_divider / params.f_ref)


def lock_point(params, ratio):
    """Band, pump code and vctrl at lock for a ratio."""
    band = sequencer_band(params, ratio)
    return band, pump_code(band, ratio), params.bands[band].vctrl_for(target_frequency(params, ratio))


def sweep(params, ratios=RATIOS, points=WINDOW_POINTS):
    """Bandwidth and phase margin at points across the whole window, for each ratio.

    The band and pump code are those the sequencer picks at the ratio. The lock
    point moves over the window with supply and temperature, so the gain is
    taken at each point of the window in that band.
    """
    rows = []
    for ratio in ratios:
        band, code, _ = lock_point(params, ratio)
        for vctrl in np.linspace(params.window[0], params.window[1], points):
            model = loop_at(params, ratio, float(vctrl), band, code)
            rows.append({"ratio": ratio, "band": band, "code": code, "vctrl": float(vctrl),
                         "kvco": model.kvco, "icp": model.icp, "bandwidth": model.bandwidth(),
                         "margin": model.phase_margin(), "crossover": model.crossover()})
    return rows


def _numbers(values, name):
    values = list(values)
    if not values or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                             and math.isfinite(value) for value in values):
        raise ModelError(f"{name} must be a non-empty list of finite numbers")
    return [float(value) for value in values]


def worst_bandwidth(values, limits=BANDWIDTH_LIMITS):
    """The bandwidth nearest to, or furthest beyond, either limit (on a log scale)."""
    values = _numbers(values, "bandwidths")
    if not all(value > 0 for value in values):
        raise ModelError("bandwidths must be positive")
    low, high = limits
    return min(values, key=lambda value: min(math.log(value / low), math.log(high / value)))


def worst_margin(values):
    return min(_numbers(values, "phase margins"))


def summary(rows):
    """Per ratio: worst bandwidth, smallest and largest bandwidth, worst margin."""
    result = {}
    for ratio in sorted({row["ratio"] for row in rows}):
        mine = [row for row in rows if row["ratio"] == ratio]
        bandwidths = [row["bandwidth"] for row in mine]
        result[ratio] = {"band": mine[0]["band"], "code": mine[0]["code"],
                         "bandwidth": worst_bandwidth(bandwidths),
                         "bandwidth_low": min(bandwidths), "bandwidth_high": max(bandwidths),
                         "margin": worst_margin([row["margin"] for row in mine])}
    return result
