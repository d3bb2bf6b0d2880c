# ==============================================================================
# injection.py  held phase and locking range from detuning ramps
# ==============================================================================

import sys

import numpy as np

from nonivo import measure, ring

TARGET_HZ       = ring.TARGET_MHZ * 1e6
REFERENCE_HZ    = ring.REFERENCE_MHZ * 1e6
BRACKET_HZ      = ring.LOCK_BRACKET_MHZ * 1e6
SIDES           = {"fast": 1, "slow": -1}

HOLD_NS         = 140      # vctrl at the zero-detuning point
READ_NS         = 80       # last part of the hold, read for the held crossing
RAMP_MHZ        = 0.4      # detuning per reference period
RAMP_NS         = ring.LOCK_BRACKET_MHZ / RAMP_MHZ * 1e3 / ring.REFERENCE_MHZ
TAIL_NS         = 10       # one more pulse at the bracket's end
STEP_NS         = 0.026    # 50 steps a cycle of the fastest band
HOLD_SPREAD_S   = 10e-12   # crossing spread of a held ring, as held_phase
JUMP_LIMIT      = 0.25     # cycles from one pulse to the next
CURVE_BIN_HZ    = 1e6

# A held ring moves its crossing by a few ps a pulse on the ramp. A ring that
# slips gains on the pulses by about its locking range times the reference
# period, 0.075 cycles or more a pulse inside the specified range, so a walk
# of 0.025 cycles (33 ps) a pulse separates the two.
WALK_LIMIT      = 0.025    # cycles a reference period

# The ramp stops once the ring has slipped, because only its held branch is
# read. At each reference period the run compares the first crossing after
# the last pulse with the one two pulses before, and ends SLIPPED_MARGIN_NS
# after two periods in a row walked twice WALK_LIMIT. A pulse shortens the
# half cycle around it, so a half-cycle window about its centre can hold two
# crossings; the crossing is read from AFTER_PULSE past the pulse's fall. A
# record that ends without the slip that the reading finds is run again to
# the ramp's end.
STOP_WALK       = 2 * WALK_LIMIT
SLIPPED_MARGIN_NS = 20
CHECK_FROM_NS   = HOLD_NS + 20
PERIOD_NS       = 1e3 / ring.REFERENCE_MHZ
AFTER_PULSE     = 0.3e-9   # s


# ------------------------------------------------------------------------------
# Free-running frequency
# ------------------------------------------------------------------------------

def _piecewise(x, xs, ys):
    # straight through the points, and along the end segments past them
    x = np.asarray(x, dtype=float)
    inside = np.interp(x, xs, ys)
    below = ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])
    above = ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return np.where(x < xs[0], below, np.where(x > xs[-1], above, inside))


def _tuning_points(volts, freqs):
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.size < 2 or freqs.shape != volts.shape:
        raise measure.MeasureError("the tuning points need two matching 1-D arrays of two or more")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise measure.MeasureError("a tuning point is not finite")
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    steps = np.diff(freqs)
    if np.any(np.diff(volts) <= 0) or not (np.all(steps > 0) or np.all(steps < 0)):
        raise measure.MeasureError("the free-running frequency does not change monotonically with vctrl")
    return volts, freqs


def free_frequency(vctrl, volts, freqs):
    """Free-running frequency in Hz at vctrl from the gain-fit points (volts, freqs in Hz)."""
    volts, freqs = _tuning_points(volts, freqs)
    return _piecewise(vctrl, volts, freqs)


def tuning_voltage(frequency, volts, freqs):
    """vctrl at which the free-running ring runs at frequency, on the same line as free_frequency."""
    volts, freqs = _tuning_points(volts, freqs)
    order = np.argsort(freqs)
    return _piecewise(frequency, freqs[order], volts[order])


# ------------------------------------------------------------------------------
# Pulses and crossings
# ------------------------------------------------------------------------------

def _checked(wave, names):
    names = ("time",) + names
    missing = [name for name in names if name not in wave]
    if missing:
        raise measure.MeasureError("the ramp record lacks " + ", ".join(missing))
    arrays = {name: np.asarray(wave[name], dtype=float) for name in names}
    t = arrays["time"]
    if t.ndim != 1 or t.size < 2:
        raise measure.MeasureError("the ramp record has fewer than two time points")
    for name, values in arrays.items():
        if values.shape != t.shape or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{name} is not a finite column as long as time")
    if np.any(np.diff(t) < 0):
        raise measure.MeasureError("time goes backward in the ramp record")
    return arrays


def pulse_offsets(wave, vdd, t0):
    """Centres of the pulses after t0, and for each the offset of the nearest stage-0
    crossing from the centre and that crossing's direction (1 rising, -1 falling)."""
    wave = _checked(wave, ("v(p0)", "v(n0)", "v(inj)"))
    t, diff = wave["time"], wave["v(p0)"] - wave["v(n0)"]
    centres = ring.pulse_centres(wave, vdd, t0)
    rising = measure.crossings(t, diff, 0.0, "rise")
    falling = measure.crossings(t, diff, 0.0, "fall")
    times = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(rising.size), -np.ones(falling.size)])
    if times.size < 2:
        raise measure.MeasureError("the ring has no crossings to compare with the pulses")
    order = np.argsort(times)
    times, directions = times[order], directions[order]

    # nearest crossing, earlier one on a tie
    after = np.clip(np.searchsorted(times, centres), 1, times.size - 1)
    before = after - 1
    nearest = np.where(centres - times[before] <= times[after] - centres, before, after)
    return centres, times[nearest] - centres, directions[nearest].astype(int)


def zero_detuning(centres, offsets, directions, start, stop):
    """Held crossing of the pulses centred in [start, stop): mean offset and each direction's own."""
    inside = (centres >= start) & (centres < stop)
    baseline = {}
    for direction in (1, -1):
        chosen = offsets[inside & (directions == direction)]
        if chosen.size < 2:
            raise measure.MeasureError("fewer than two pulses of each crossing direction at zero detuning")
        if np.ptp(chosen) > HOLD_SPREAD_S:
            raise measure.MeasureError(f"the ring did not hold its phase at zero detuning "
                                       f"({np.ptp(chosen) * 1e12:.1f} ps spread)")
        baseline[direction] = float(np.mean(chosen))
    # both directions weigh alike, whatever the count of each in the window
    return {"offset": 0.5 * (baseline[1] + baseline[-1]), "baseline": baseline}


def held_errors(offsets, directions, baseline):
    """Error in ring cycles, positive when the crossing comes before its zero-detuning place."""
    reference = np.where(directions == 1, baseline[1], baseline[-1])
    return (reference - offsets) * TARGET_HZ


def _wrapped(cycles):
    # nearest crossings of either direction repeat every half cycle
    return cycles - np.round(2 * cycles) / 2


# ------------------------------------------------------------------------------
# One side
# ------------------------------------------------------------------------------

class StoppedEarly(measure.MeasureError):
    """A ramp record that ends before the ramp does and shows no slip."""


def side_figures(wave, vdd, volts, freqs, side, ramp_start, read_start, ramp_end=None):
    """Held crossing at zero detuning, the held branch of the ramp and the locking range of one side.

    volts and freqs (Hz) are the gain-fit points that give the free-running
    detuning at each pulse from the recorded vctrl. A record whose pulses end
    a reference period or more before ramp_end must show the slip.
    """
    if side not in SIDES:
        raise measure.MeasureError(f"side must be one of {tuple(SIDES)}, not {side!r}")
    sign = SIDES[side]
    centres, offsets, directions = pulse_offsets(wave, vdd, read_start)
    zero = zero_detuning(centres, offsets, directions, read_start, ramp_start)
    errors = held_errors(offsets, directions, zero["baseline"])

    ramp = np.flatnonzero(centres >= ramp_start)
    if ramp.size < 2:
        raise measure.MeasureError(f"{side}: fewer than two pulses on the ramp")
    wave = _checked(wave, ("v(vctrl)",))
    vctrl = np.interp(centres[ramp], wave["time"], wave["v(vctrl)"])
    detuning = free_frequency(vctrl, volts, freqs) - TARGET_HZ
    if sign * detuning[-1] <= 0:
        raise measure.MeasureError(f"the {side} ramp does not take the free-running ring to the {side} side")

    # jumps and walks
    jumps = np.abs(errors[ramp] - errors[ramp - 1])
    walks = _wrapped(errors[ramp] - errors[ramp - 2]) / 2
    unheld = np.flatnonzero((jumps > JUMP_LIMIT) | (np.abs(walks) > WALK_LIMIT))
    if unheld.size and unheld[0] == 0:
        raise measure.MeasureError(f"{side}: the ring did not hold its phase at the first pulse of the ramp")
    if not unheld.size and ramp_end is not None and centres[-1] < ramp_end - 1 / REFERENCE_HZ:
        raise StoppedEarly(f"{side}: the record ends at {centres[-1] * 1e9:.1f} ns, before the ramp's "
                           f"end at {ramp_end * 1e9:.1f} ns, and shows no slip")
    end = int(unheld[0]) if unheld.size else ramp.size
    stray = np.flatnonzero(np.abs(offsets[:ramp[min(end, ramp.size - 1)] + 1]) > 0.5 / TARGET_HZ)
    if stray.size:
        raise measure.MeasureError(f"{side}: no ring crossing within half a cycle of the pulse at "
                                   f"{centres[stray[0]] * 1e9:.1f} ns")

    # A pulse pulls the crossing back by the detuning's advance over one
    # reference period less the walk that remains, so detuning less walk is
    # the detuning that the pull at this error would hold still, and its peak
    # is the locking range. The detuning of the last pulse before the walk
    # grows reads high, because a ring that passes its edge on a ramp lingers
    # there for some pulses before it slips.
    held = detuning - walks * REFERENCE_HZ
    if unheld.size:
        peak = int(np.argmax(sign * held[:end]))
        reach = float(sign * held[peak])
        if reach <= 0:
            raise measure.MeasureError(f"{side}: the ring held no detuning on its side")
    else:
        peak = ramp.size - 1
        reach = BRACKET_HZ
        print(f"{side} side held to the end of the ramp at {abs(detuning[-1]) / 1e6:.2f} MHz, "
              f"so {ring.LOCK_BRACKET_MHZ:g} MHz is a lower bound of its locking range", file=sys.stderr)
    return {
        "side": side,
        "offset": zero["offset"],
        "lock_range_hz": reach,
        "slipped": bool(unheld.size),
        "last_pulse_hz": float(abs(detuning[end - 1])),
        "centres": centres[ramp],
        "errors": errors[ramp],
        "detuning_hz": detuning,
        "held_hz": held,
        "slip": int(end) if unheld.size else None,
        "branch": (errors[ramp][:peak + 1], held[:peak + 1]),
    }


# ------------------------------------------------------------------------------
# Held-phase curve
# ------------------------------------------------------------------------------

def _thinned(errors, detuning, sign, width):
    # binned means toward zero, the branch's last point kept as it is
    errors = sign * np.asarray(errors, dtype=float)
    detuning = sign * np.asarray(detuning, dtype=float)
    last_error, last_detuning = errors[-1], detuning[-1]
    keep = (detuning[:-1] > 0) & (detuning[:-1] < last_detuning)
    errors, detuning = errors[:-1][keep], detuning[:-1][keep]
    # The first bin's errors are a few ps, the crossing's own scatter, so the
    # curve runs straight from the origin to the second bin.
    bins = np.floor(detuning / width).astype(int)
    points = [(float(np.mean(errors[bins == b])), float(np.mean(detuning[bins == b]))) for b in np.unique(bins) if b >= 1]
    return points + [(float(last_error), float(last_detuning))]


def held_curve(fast, slow, width=CURVE_BIN_HZ):
    """Held error against detuning from the slow side's end through (0, 0) to the fast side's end.

    fast and slow are (errors, detuning in Hz) along each side's held branch.
    """
    slow_points = [(-error, -detuning) for error, detuning in reversed(_thinned(*slow, -1, width))]
    points = slow_points + [(0.0, 0.0)] + _thinned(*fast, 1, width)
    errors = [error for error, _ in points]
    detuning = [value for _, value in points]
    if np.any(np.diff(detuning) <= 0) or np.any(np.diff(errors) <= 0):
        raise measure.MeasureError("the held error does not rise with the detuning")
    return {"error_cycles": errors, "detuning_hz": detuning}


def ramp_summary(waves, vdd, volts, freqs, ramp_start=HOLD_NS * 1e-9, read_start=(HOLD_NS - READ_NS) * 1e-9,
                 ramp_end=(HOLD_NS + RAMP_NS) * 1e-9):
    """Locking range of each side, held crossing, clock offsets and the held-phase curve of both ramps.

    waves maps "fast" and "slow" to their records; freqs are in Hz.
    """
    if set(waves) != set(SIDES):
        raise measure.MeasureError("both ramps are needed, fast and slow")
    sides = {side: side_figures(waves[side], vdd, volts, freqs, side, ramp_start, read_start, ramp_end)
             for side in SIDES}
    fast, slow = sides["fast"], sides["slow"]
    if abs(fast["offset"] - slow["offset"]) > HOLD_SPREAD_S:
        raise measure.MeasureError("the two ramps disagree at zero detuning")
    offset = 0.5 * (fast["offset"] + slow["offset"])

    record = _checked(waves["fast"], ("v(inj)", "v(out1)"))
    hold = {name: values[record["time"] <= ramp_start] for name, values in record.items()}
    clock = ring.clock_offsets(hold, vdd, read_start, fast["offset"])
    return {
        "lock_range_fast_mhz": fast["lock_range_hz"] / 1e6,
        "lock_range_slow_mhz": slow["lock_range_hz"] / 1e6,
        "injection_offset_ps": offset * 1e12,
        "clock_offsets_s": clock,
        "held_curve": held_curve(fast["branch"], slow["branch"]),
        "ramp_mhz_per_period": RAMP_MHZ,
        "sides": sides,
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def slip_stop(vdd, end_ns):
    """Control lines that pause the run each reference period and end it SLIPPED_MARGIN_NS after the slip.

    They follow a transient paused at CHECK_FROM_NS. Each check reads the last
    whole pulse and the first stage-0 crossing from AFTER_PULSE past its fall,
    and the walk is that crossing's move, to the nearest half cycle, against
    two pulses before. A pulse or crossing not found where expected restarts
    the count.
    """
    cycle = 1 / TARGET_HZ
    half_cycle = cycle / 2
    period = PERIOD_NS * 1e-9
    return [
        f"let slip_next = {CHECK_FROM_NS * 1e-9:.4e}",
        "let slip_valid = 0",
        "let slip_walked = 0",
        "let slip_old = 0",
        "let slip_older = 0",
        f"while slip_next lt {end_ns * 1e-9:.4e}",
        "  let slip_last = time[length(time)-1]",
        "  if slip_last lt slip_next",
        "    break",
        "  end",
        "  let slip_rise = -1",
        "  let slip_fall = -1",
        "  let slip_cross = -1",
        f"  meas tran slip_rise when v(inj)={vdd / 2:g} rise=last",
        f"  meas tran slip_fall when v(inj)={vdd / 2:g} fall=last",
        "  let slip_centre = (slip_rise + slip_fall) / 2",
        f"  let slip_from = slip_fall + {AFTER_PULSE:.4e}",
        "  meas tran slip_cross when v(p0)=v(n0) cross=1 td=$&slip_from",
        f"  if slip_fall gt slip_rise and slip_rise gt slip_next - {period:.4e} and slip_cross gt slip_from "
        f"and slip_cross lt slip_from + {half_cycle:.6e}",
        "    let slip_offset = slip_cross - slip_centre",
        "    if slip_valid ge 2",
        "      let slip_moved = slip_offset - slip_older",
        f"      let slip_moved = slip_moved - {half_cycle:.6e} * floor(slip_moved / {half_cycle:.6e} + 0.5)",
        f"      if abs(slip_moved) gt {2 * STOP_WALK * cycle:.6e}",
        "        let slip_walked = slip_walked + 1",
        "      else",
        "        let slip_walked = 0",
        "      end",
        "    end",
        "    let slip_older = slip_old",
        "    let slip_old = slip_offset",
        "    let slip_valid = slip_valid + 1",
        "  else",
        "    let slip_valid = 0",
        "    let slip_walked = 0",
        "  end",
        "  delete all",
        "  if slip_walked ge 2",
        f"    let slip_next = slip_next + {SLIPPED_MARGIN_NS * 1e-9:.4e}",
        "    let slip_ns = slip_last * 1e9",
        '    echo "slip_seen_ns = $&slip_ns"',
        "    stop when time > $&slip_next",
        "    resume",
        "    break",
        "  end",
        f"  let slip_next = slip_next + {period:.4e}",
        "  stop when time > $&slip_next",
        "  resume",
        "end",
    ]


def ramp_job(corner, band, side, start, end, stop_at_slip=True):
    """One side's run: vctrl held at start, then moved straight to end, until the ring slips."""
    hold, stop = HOLD_NS, HOLD_NS + RAMP_NS
    label = f"ramp_{side}"
    lines = [line for line in ring.circuit(corner, True) if not line.startswith("vctrl ")]
    lines.append(f"vctrl    vctrl  0  pwl(0 {start:.5f} {hold:g}n {start:.5f} {stop:g}n {end:.5f})")
    control = ring.band_sources(band, corner.vdd)
    if stop_at_slip:
        control += [f"stop when time > {CHECK_FROM_NS:g}n", f"tran {STEP_NS:g}n {stop + TAIL_NS:g}n 0 {STEP_NS:g}n"]
        control += slip_stop(corner.vdd, stop + TAIL_NS)
    else:
        control.append(f"tran {STEP_NS:g}n {stop + TAIL_NS:g}n 0 {STEP_NS:g}n")
    control.append(f"wrdata {label}.txt v(p0) v(n0) v(inj) v(out1) v(vctrl)")
    return label, lines, control


def ramp_runs(corner, band, volts, freqs, workers=ring.INJECTION_WORKERS, stop_at_slip=True):
    """Both ramps, each in its own worker folder; returns {side: record}."""
    start = float(tuning_voltage(TARGET_HZ, volts, freqs))
    jobs = [ramp_job(corner, band, side, start, float(tuning_voltage(TARGET_HZ + sign * BRACKET_HZ, volts, freqs)),
                     stop_at_slip)
            for side, sign in SIDES.items()]
    print(f"detuning ramp: {HOLD_NS:g} ns at zero, then {RAMP_NS:g} ns to {ring.LOCK_BRACKET_MHZ:g} MHz "
          f"each side, {RAMP_MHZ:g} MHz a reference period", file=sys.stderr)
    name = "ramp" if stop_at_slip else "whole_ramp"
    waves = ring.run_jobs(corner, jobs, name, max(1, min(workers, len(jobs))), breakpoints=True)
    return {side: waves[f"ramp_{side}"] for side in SIDES}


def ramp_figures(corner, band, fit, workers=ring.INJECTION_WORKERS):
    """Injection figures of one band from its gain fit (ring.fit_gain's points, freqs in MHz)."""
    freqs = np.asarray(fit["freqs"], dtype=float) * 1e6
    waves = ramp_runs(corner, band, fit["volts"], freqs, workers)
    try:
        return ramp_summary(waves, corner.vdd, fit["volts"], freqs)
    except StoppedEarly as error:
        print(f"{error}; both ramps run again to their end", file=sys.stderr)
    waves = ramp_runs(corner, band, fit["volts"], freqs, workers, stop_at_slip=False)
    return ramp_summary(waves, corner.vdd, fit["volts"], freqs)
