# ==============================================================================
# parameters.py  loop parameters measured from the blocks at one corner
# ==============================================================================

import bisect
import dataclasses
import json
import math

import numpy as np

from model.loop import ModelError

BEND_RATIO   = 15          # the injected ring's crossings are read at the lock ratio
QUARTER      = 0.25        # ring cycles, where the held detuning is back at zero
SINE_POINTS  = 65          # samples of the sine over half a cycle, when no curve was measured
SLOPE_STEP   = 1e-6        # ring cycles, either side of zero for the small-signal slope
SMALL_SIGNAL = 0.6         # share of a side's range fitted for its small-signal slope
TOP_CODE     = 255         # last code of the 8-bit pulse delay
TABLE_POINTS = 3           # codes the pulse table needs, so that it carries the bow


# ------------------------------------------------------------------------------
# Pulse table
# ------------------------------------------------------------------------------

def pulse_points(table):
    """(codes, centres) of a pulse table, checked.

    The codes must be whole numbers ascending from 0 to TOP_CODE, and the centres
    finite and ascending too, since the trim inverts the table.
    """
    if not isinstance(table, (list, tuple)) or not all(isinstance(pair, (list, tuple)) and len(pair) == 2
                                                       for pair in table):
        raise ModelError("the pulse table must be a list of [code, centre] pairs")
    if len(table) < TABLE_POINTS:
        raise ModelError(f"the pulse table needs {TABLE_POINTS} or more codes, not {len(table)}")
    codes, centres = [], []
    for code, centre in table:
        for value in (code, centre):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"the pulse table holds {value!r}, not a finite number")
        if code != int(code):
            raise ModelError(f"the pulse table holds code {code}, not a whole number")
        codes.append(int(code))
        centres.append(float(centre))
    if codes[0] != 0 or codes[-1] != TOP_CODE:
        raise ModelError(f"the pulse table runs from code {codes[0]} to {codes[-1]}, not 0 to {TOP_CODE}")
    if any(b <= a for a, b in zip(codes, codes[1:])) or any(b <= a for a, b in zip(centres, centres[1:])):
        raise ModelError("the pulse table does not ascend in both code and centre")
    return codes, centres


def _interpolate(x, xs, ys):
    """Piecewise-linear in ascending xs, the end segments carried on beyond them."""
    index = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    share = (x - xs[index]) / (xs[index + 1] - xs[index])
    return (1 - share) * ys[index] + share * ys[index + 1]


@dataclasses.dataclass
class BandCurve:
    """Free-running ring frequency of one band against vctrl, with the slicers on."""
    vctrl: list          # V, ascending
    freq: list           # Hz

    def frequency(self, vctrl):
        return float(np.interp(vctrl, self.vctrl, self.freq))

    def gain(self, vctrl, span=0.1):
        """Signed Kvco in Hz/V, a straight-line fit over span volts centred on vctrl."""
        v = np.asarray(self.vctrl)
        f = np.asarray(self.freq)
        low = max(v[0], vctrl - span / 2)
        high = min(v[-1], vctrl + span / 2)
        inside = (v >= low - 1e-9) & (v <= high + 1e-9)
        if np.count_nonzero(inside) < 2:
            return float((np.interp(high, v, f) - np.interp(low, v, f)) / (high - low))
        return float(np.polyfit(v[inside], f[inside], 1)[0])

    def vctrl_for(self, freq):
        """vctrl that gives freq, or None outside the curve."""
        f = np.asarray(self.freq)
        v = np.asarray(self.vctrl)
        if not min(f) <= freq <= max(f):
            return None
        order = np.argsort(f)
        return float(np.interp(freq, f[order], v[order]))


@dataclasses.dataclass
class Parameters:
    """Everything the phase-domain model and the sequencer's plant need at one corner.

    Currents in A, times in s, frequencies in Hz, gains with their sign. Noise
    sources are one-sided PSDs written as white + flicker / f at the point where
    each enters the loop (see model.noise).
    """
    corner: str
    vdd: float
    temp: float
    window: tuple                        # V, tuning window (bottom, top), measured
    bands: dict                          # band code -> BandCurve
    pump_a: list                         # A, pump current for codes 0..15
    r_ohm: float
    c1_f: float
    c2_f: float
    f_ref: float = 100e6
    compare_divider: int = 2             # refdiv, so comparisons at f_ref / 2
    pfd_reset_s: float = 200e-12
    lock_range_hz: tuple = (0.0, 0.0)    # injection locking range (ring faster, ring slower)
    pushing_hz_per_v: float = 0.0        # at fixed vdd - vctrl
    pump_mismatch: float = 0.0           # (up - down) / mean at the lock point
    pump_offset_s: float = 0.0           # static PFD/pump offset seen as phase
    flop_offset_s: float = 0.0           # retime flop offset
    pulse_zero_s: float = 0.0            # ref_in edge to injection pulse centre at code 0
    pulse_lsb_s: float = 0.0             # mean delay step of the pulse cell, code 0 to TOP_CODE
    pulse_table: list = dataclasses.field(default_factory=list)   # [code, centre in s], see pulse_centre()
    injection_offset_s: float = 0.0      # pulse centre to the crossing it holds at zero detuning
    refdiv_s: float = 0.0                # ref_in edge to ref2 rising
    pulse_supply_s_per_v: float = 0.0    # pulse centre delay against vdd, at the trim start
    refdiv_supply_s_per_v: float = 0.0   # ref2 delay against vdd
    fb_delay_s: float = 0.0              # stage-0 crossing to fb rising, modulo half a ring period
    clock_delay_s: float = 0.0           # stage-0 crossing to the divider clock rising, modulo half a period
    fb_bend_s: list = dataclasses.field(default_factory=list)   # see bend()
    pulse_half_s: float = 0.0            # half width of the injection pulse at vdd/2
    held_curve: dict = dataclasses.field(default_factory=dict)   # see held_detuning()
    noise: dict = dataclasses.field(default_factory=dict)   # source -> {"white": ., "flicker": ., "unit": .}
    source: str = ""                     # where the figures come from

    def icp(self, code):
        return float(self.pump_a[code])

    def bend(self, half_cycles):
        """How late the divider clock edge sits against evenly spaced crossings.

        half_cycles counts ring half periods from the crossing that the last
        injection pulse held, 0 to 14 at the lock ratio. The injected ring's
        cycle is bent after each pulse, so its crossings are not evenly spaced;
        with no table the crossings are taken as evenly spaced.
        """
        if not self.fb_bend_s:
            return 0.0
        return float(self.fb_bend_s[int(half_cycles) % len(self.fb_bend_s)])

    # --------------------------------------------------------------------------
    # Injection pulse delay
    # --------------------------------------------------------------------------

    def pulse_centre(self, code):
        """ref_in edge to the injection pulse centre at a delay code, in s.

        The measured table is interpolated piecewise-linearly in the code, and
        its end segments are carried on past codes 0 and TOP_CODE for the alignment
        search. Without a table the delay is the straight line from code 0 with
        the mean step.
        """
        if not self.pulse_table:
            return self.pulse_zero_s + code * self.pulse_lsb_s
        codes, centres = pulse_points(self.pulse_table)
        return _interpolate(code, codes, centres)

    def pulse_code(self, delay):
        """Fractional delay code whose pulse centre falls delay s after the ref_in edge."""
        if not self.pulse_table:
            if not self.pulse_lsb_s > 0:
                raise ModelError("the delay LSB must be positive")
            return (delay - self.pulse_zero_s) / self.pulse_lsb_s
        codes, centres = pulse_points(self.pulse_table)
        return _interpolate(delay, centres, codes)

    def shift_pulse(self, seconds):
        """Make the pulse later by seconds at every code."""
        self.pulse_zero_s += seconds
        self.pulse_table = [[code, centre + seconds] for code, centre in self.pulse_table]

    def scale_pulse(self, lsb_s):
        """Set the mean delay step, scaling the table about code 0 so that its bow keeps its share."""
        if self.pulse_table:
            if not self.pulse_lsb_s > 0:
                raise ModelError("the delay LSB must be positive to scale the pulse table")
            ratio = lsb_s / self.pulse_lsb_s
            zero = self.pulse_zero_s
            self.pulse_table = [[code, zero + (centre - zero) * ratio] for code, centre in self.pulse_table]
        self.pulse_lsb_s = lsb_s

    # --------------------------------------------------------------------------
    # Held phase against detuning
    # --------------------------------------------------------------------------

    def held_detuning(self, error):
        """Free-running detuning in Hz that injection holds at a crossing error in ring cycles.

        The error is positive when the crossing comes before its zero-detuning
        place, as a fast ring holds it. Inside the measured curve the detuning
        is interpolated; past either slip point it falls linearly to zero at a
        quarter cycle, since the pull repeats every half cycle. Without a curve
        it is the locking range on the error's side times sin(4 pi e).
        """
        error = error - round(2 * error) / 2
        if not self.held_curve:
            return self.lock_range_hz[0 if error > 0 else 1] * math.sin(4 * math.pi * error)
        errors, detunings = self.held_points()
        return float(np.interp(error, errors, detunings))

    def clamped_detuning(self, error):
        """held_detuning for an error read from a loop, taken no further than the slip point on its side.

        An error past the slip point cannot be held, so it reads as the largest
        detuning of its side rather than the smaller one the curve falls to.
        """
        fast, slow = self.slip_errors()
        return self.held_detuning(min(max(error, slow), fast))

    def held_error(self, detuning):
        """Crossing error in ring cycles that holds a detuning in Hz, or None past the slip point."""
        if detuning == 0:
            return 0.0
        if not self.held_curve:
            reach = self.lock_range_hz[0 if detuning > 0 else 1]
            if abs(detuning) > reach:
                return None
            return math.asin(detuning / reach) / (4 * math.pi)
        errors = self.held_curve["error_cycles"]
        detunings = self.held_curve["detuning_hz"]
        if not detunings[0] <= detuning <= detunings[-1]:
            return None
        return float(np.interp(detuning, detunings, errors))

    def held_slopes(self):
        """Small-signal slopes of the held detuning at zero error (ring faster, ring slower) in Hz per ring cycle.

        A measured curve's points near zero carry the crossing's few ps of
        scatter, so each side's slope is a line through the origin fitted to
        its points up to SMALL_SIGNAL of that side's range (its first point at
        least).
        """
        if not self.held_curve:
            zero = self.held_detuning(0.0)
            return ((self.held_detuning(SLOPE_STEP) - zero) / SLOPE_STEP,
                    (zero - self.held_detuning(-SLOPE_STEP)) / SLOPE_STEP)
        errors = np.asarray(self.held_curve["error_cycles"], dtype=float)
        detunings = np.asarray(self.held_curve["detuning_hz"], dtype=float)
        slopes = []
        for sign in (1, -1):
            side = sign * errors > 0
            side_errors, side_detunings = errors[side], detunings[side]
            if side_errors.size == 0:
                raise ModelError("the held-phase curve has no point on one side of zero")
            reach = np.max(np.abs(side_detunings))
            near = np.abs(side_detunings) <= SMALL_SIGNAL * reach
            near[np.argmin(np.abs(side_errors))] = True
            slopes.append(float(np.sum(side_errors[near] * side_detunings[near]) / np.sum(side_errors[near] ** 2)))
        return tuple(slopes)

    def slip_errors(self):
        """Crossing errors of the largest held detuning (ring faster, ring slower) in ring cycles."""
        if not self.held_curve:
            return 0.125, -0.125
        errors = self.held_curve["error_cycles"]
        return float(errors[-1]), float(errors[0])

    def held_points(self):
        """(errors, detunings) of the held detuning over half a cycle, ascending in error."""
        if not self.held_curve:
            errors = [float(e) for e in np.linspace(-QUARTER, QUARTER, SINE_POINTS)]
            return errors, [self.held_detuning(e) if abs(e) < QUARTER else 0.0 for e in errors]
        errors = [-QUARTER] + [float(e) for e in self.held_curve["error_cycles"]] + [QUARTER]
        detunings = [0.0] + [float(d) for d in self.held_curve["detuning_hz"]] + [0.0]
        return errors, detunings

    # --------------------------------------------------------------------------
    # Files
    # --------------------------------------------------------------------------

    def to_json(self, path):
        data = dataclasses.asdict(self)
        data["bands"] = {str(k): dataclasses.asdict(v) for k, v in self.bands.items()}
        with open(path, "w") as handle:
            json.dump(data, handle, indent=1)

    @classmethod
    def from_json(cls, path):
        with open(path) as handle:
            data = json.load(handle)
        data["bands"] = {int(k): BandCurve(**v) for k, v in data["bands"].items()}
        data["window"] = tuple(data["window"])
        data["lock_range_hz"] = tuple(data["lock_range_hz"])
        return cls(**data)
