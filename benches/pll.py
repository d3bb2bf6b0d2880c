#!/usr/bin/env python3
# ==============================================================================
# pll.py  block measurements, phase-domain model and whole transistor loop
# ==============================================================================

import concurrent.futures
import json
import math
import os
import sys
import time

import numpy as np

from benches import loop as transistor
from benches.sequencer import cosim
from model import fit, loop as linear, noise as jitter, plant, step
from model.parameters import BandCurve
from nonivo import cache, characterise, delays, measure, ngspice, noise, ring
from nonivo.ngspice import SimulationError

RATIOS = (11, 13, 15)
LOCK_RATIO = 15
PULSE_CODE = 128           # trim start, where the noise of the delay line is read
INTEGER_END = transistor.INJECTION_ON
PLACEMENT_TOLERANCE = 0.5e-9  # s, first comparison against the placed step
SETTLE_SHARE = 0.05        # slope-implied detuning under which the injected loop counts as settled
SETTLE_STEP = 50e-12       # s, longest step of the settling run; its fastest edges are the pulse cell's
SHORT_TOLERANCE = 0.1e-9   # s, first transistor comparison against the placed error
LOCK_STATE, TRIM_STATE = 5, 6   # the sequencer's LOCK and TRIM states
LOOP_SETTLE = 1e-6         # s, integer lock the sequencer keeps in TRIM before injection goes on
TRIM_HOLD = 0.3e-6         # s, the trim's pump hold, cut short
TOP_CODE = 255             # last code of the 8-bit pulse delay

# The noise runs beside the injection figures and place the pump, so only the
# filter is left out of their key.
INJECTION_WITHOUT = ("lpf",)


class BenchError(RuntimeError):
    """A result that the bench cannot turn into a figure."""


# ------------------------------------------------------------------------------
# Parameters at the corner
# ------------------------------------------------------------------------------

def corner_parameters(corner, with_noise, lock_ratio=LOCK_RATIO):
    """Block measurements, injection figures and (for the model) noise, fitted into Parameters.

    The bands either side of lock_ratio's band are measured too, because the
    sequencer may settle on either. The block measurements, injection figures
    and the ring's and pulse cell's noise are shared with the other benches at
    the same corner and with the faults that change only the loop's blocks
    (nonivo.cache).
    """
    measured = cache.shared("characterise", corner, (lock_ratio,),
                            lambda: characterise.characterise(corner, corner.folder, lock_ratio, with_loop_blocks=False),
                            without=characterise.LOOP_CELLS)
    measured = dict(measured, **characterise.loop_blocks(corner, corner.folder / "characterise", measured))
    band, vctrl = measured["lock_band"], measured["lock_vctrl"]
    pump_code = measured["lock_code"]

    def injection_figures():
        return ring.injection_figures(corner, band, vctrl, window_ends=tuple(measured["window"]))

    def shared_noise(name, arguments, compute):
        return cache.shared(name, corner, arguments, compute, None, characterise.LOOP_CELLS)

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        injection_job = pool.submit(cache.shared, "injection", corner, (band, vctrl, tuple(measured["window"])),
                                    injection_figures, None, INJECTION_WITHOUT)
        noise_job = (pool.submit(noise.corner_noise, corner, band, vctrl, PULSE_CODE, pump_code,
                                 corner.folder / "noise", shared_noise) if with_noise else None)
        injection = injection_job.result()
        sources = noise_job.result() if noise_job else {"none": {"white": 0.0, "flicker": 0.0}}

    lock_range = (injection["lock_range_fast_mhz"] * 1e6, injection["lock_range_slow_mhz"] * 1e6)
    pushing = injection["pushing_mhz_per_mv"] * 1e9
    params = fit.parameters(measured, sources, lock_range, pushing, injection["injection_offset_ps"] * 1e-12,
                            injection["clock_offsets_s"], injection.get("held_curve"))
    params.to_json(corner.folder / "parameters.json")
    return params, measured


def failed_checks(result, scenario, ratio):
    """Failed checks of one co-simulation; a result without sound checks cannot be counted."""
    checks = result.get("checks")
    if not isinstance(checks, list) or not checks:
        raise BenchError(f"the co-simulation {scenario} at ratio {ratio} reported no check")
    if not all(isinstance(check, dict) and isinstance(check.get("passed"), bool) for check in checks):
        raise BenchError(f"the co-simulation {scenario} at ratio {ratio} reported a check without a verdict")
    return [check for check in checks if not check["passed"]]


def sequencer_run(params, corner, scenario, ratio=LOCK_RATIO, **options):
    """The sequencer's RTL in Icarus around the model at this corner.

    The result carries check_failures, the count of its failed checks.
    """
    folder = corner.folder / f"cosim_{scenario}_{ratio}"
    result = cosim.run(params, scenario, folder, ratio=ratio, mode="injected", **options)
    failed = failed_checks(result, scenario, ratio)
    for check in failed:
        print(f"sequencer check failed in {scenario} at ratio {ratio}: {check['name']}: {check['detail']}",
              file=sys.stderr)
    result["check_failures"] = len(failed)
    return result


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------

def model_bench(corner):
    params, measured = corner_parameters(corner, with_noise=True)
    if measured["pump"]["reversed"]:
        raise BenchError("pfd up sources current into vctrl, so the model's loop has the wrong sign")
    report = {}

    rows = linear.sweep(params)
    for row in rows:
        print(f"ratio {row['ratio']}, band {row['band']}, code {row['code']}, vctrl {row['vctrl']:.3f} V: "
              f"Kvco {row['kvco'] / 1e6:.0f} MHz/V, Icp {row['icp'] * 1e6:.1f} uA, "
              f"bandwidth {row['bandwidth'] / 1e6:.2f} MHz, margin {row['margin']:.1f} deg", file=sys.stderr)
    bandwidths = [row["bandwidth"] / 1e6 for row in rows]
    margins = [row["margin"] for row in rows]

    estimate = jitter.jitter(params)
    static = step.static_phase(params)
    supply = step.supply_step(params)
    # the ring's injection rows, measured at the sequencer's band for the model
    report.update({
        "lock_range_fast_mhz": params.lock_range_hz[0] / 1e6,
        "lock_range_slow_mhz": params.lock_range_hz[1] / 1e6,
        "pushing_mhz_per_mv": params.pushing_hz_per_v / 1e9,
        "jitter_ps": estimate["total"] * 1e12,
        "static_phase_ps": abs(static) * 1e12,
        "supply_step_ps": abs(supply["phase_step"]) * 1e12,
        "pulse_lsb_ps": measured["pulse_step_s"] * 1e12,
        "pulse_reach_ps": measured["pulse_reach_s"] * 1e12,
    })
    for source, value in estimate["sources"].items():
        report[f"jitter_{source}_ps"] = value * 1e12

    lock_times = {}
    runs = []
    for ratio in RATIOS:
        result = sequencer_run(params, corner, "lock", ratio)
        runs.append(result)
        if not result["locked"]:
            raise BenchError(f"the sequencer did not lock around the model at ratio {ratio}")
        lock_times[ratio] = result["lock_time_us"]
        if ratio == LOCK_RATIO:
            trace = result
    lost = sequencer_run(params, corner, "lor_stop", LOCK_RATIO)
    runs.append(lost)
    if lost.get("lor_periods") is None:
        raise BenchError("the stopped-reference run gave no loss-of-reference latency")

    # injected loop over five time constants, retrim acting
    started = time.time()
    settled = sequencer_run(params, corner, "injected_settle", LOCK_RATIO)
    runs.append(settled)
    print(f"in-service codes after lock: {settled.get('injected_code_steps')}", file=sys.stderr)
    figures = ("injected_tau_us", "injected_settle_vctrl_v", "injected_settle_detuning_mhz",
               "injected_detuning_slow_mhz", "injected_detuning_fast_mhz", "injected_delay_code",
               "injected_code_moved")
    if any(settled.get(name) is None for name in figures):
        raise BenchError("the injected settling run did not lock, so it gave no settling figures")
    print(f"injected settling run: {settled['injected_run_us']:.1f} us after lock in {time.time() - started:.0f} s, "
          f"code held for the last {settled['injected_code_held_us']:.1f} us", file=sys.stderr)
    report.update({name: settled[name] for name in figures})
    (corner.folder / "reset_trace.json").write_text(json.dumps(trace, indent=1, default=float))

    for ratio in RATIOS:
        report[f"lock_time_{ratio}_us"] = lock_times[ratio]
    report["lor_periods"] = lost["lor_periods"]
    report["sequencer_check_failures"] = sum(run["check_failures"] for run in runs)
    ngspice.print_figures(report)
    # repeated names carry one figure for each ratio and point of the window
    for value in bandwidths:
        print(f"bandwidth_mhz = {value:.6g}")
    for value in margins:
        print(f"phase_margin_deg = {value:.6g}")
    for ratio in RATIOS:
        print(f"lock_time_us = {lock_times[ratio]:.6g}")
    print("note: jitter_ps is an estimate from simulated sensitivities and device noise", file=sys.stderr)


# ------------------------------------------------------------------------------
# Loop bench
# ------------------------------------------------------------------------------

def settle_rate(params, code, ratio=LOCK_RATIO):
    """vctrl rate (V/s) whose implied static error would detune the ring by SETTLE_SHARE of its locking range.

    The error is read through the held detuning, as in injected_figures, and
    the side that holds that share at the smaller error sets the rate.
    """
    errors = [abs(params.held_error(sign * SETTLE_SHARE * reach))
              for sign, reach in zip((1, -1), params.lock_range_hz) if reach > 0]
    if not errors:
        raise BenchError("no locking range on either side to settle against")
    error = min(errors) / linear.target_frequency(params, ratio)
    return error * params.icp(code) * params.f_ref / params.compare_divider / (params.c1_f + params.c2_f)


def injected_figures(params, band, code, t, vctrl, end, injection=True, ratio=LOCK_RATIO):
    """vctrl against the window, its slope and, with injection, the detuning it implies.

    The detuning is what the loop already holds (vctrl away from the free-running
    750 MHz point, through Kvco) plus what the slope still adds. A slope s means a
    static error C s / (Icp f_compare) at the PFD, which with injection on is a
    crossing held e = f_out C s / (Icp f_compare) ring cycles early, and the pulses
    hold it only at the detuning g(e) of Parameters.held_detuning, as in the plant.
    A rising vctrl means an early fb, so a ring ahead and a positive e. An error
    past the slip point reads as the locking range on its side.
    """
    target = linear.target_frequency(params, ratio)
    curve = params.bands[band]
    free = curve.vctrl_for(target)
    if free is None:
        raise BenchError(f"band {band} does not reach {target / 1e6:.0f} MHz")
    span = transistor.SLOPE_SPAN
    rate = measure.slope(t, vctrl, end - span, end)
    level = float(np.mean(vctrl[(t >= end - span) & (t <= end)]))
    centre = 0.5 * sum(params.window)
    figures = {
        "vctrl_end_v": level,
        "vctrl_offset_pct": 100 * abs(level - centre) / (params.window[1] - params.window[0]),
        "vctrl_slope_mv_per_us": rate * 1e-3,
    }
    if not injection:
        return figures

    kvco = linear.fitted_gain(curve, level)
    held = kvco * (level - free)                     # Hz, positive when the ring is held faster
    side = 0 if held >= 0 else 1
    lock_range = params.lock_range_hz[side]
    if lock_range <= 0:
        raise BenchError("the locking range on the held side is zero")
    error = (params.c1_f + params.c2_f) * rate / (params.icp(code) * params.f_ref / params.compare_divider)
    implied = params.clamped_detuning(target * error)
    share = (abs(held) + abs(implied)) / lock_range
    figures.update({
        "implied_error_ps": abs(error) * 1e12,
        "implied_detuning_mhz": implied / 1e6,
        "detuning_mhz": held / 1e6,
        "detuning_share_pct": 100 * share,
    })
    return figures


def integer_response(times, errors, t, vctrl):
    """Settling time of the phase error and peak excursion of vctrl before injection.

    The excursion is taken from the mean vctrl over the last 20 comparisons
    before injection, where the integer loop has come to rest.
    """
    end = min(INTEGER_END, t[-1])
    before = times < end
    final = float(np.mean(vctrl[(t > end - transistor.SLOPE_SPAN) & (t <= end)]))
    return {"settle": measure.settle_time(times[before], errors[before]),
            "peak": measure.peak_excursion(t, vctrl, t[0], end, final)}


def comparison_samples(edges, errors, t, vctrl):
    """vctrl at the later edge of each comparison, where the model records it.

    The pump has then delivered that comparison's charge, and the hold before
    the first comparison is left out, as in the model's record.
    """
    later = edges + np.maximum(errors, 0.0)
    if later.size == 0 or later[-1] > t[-1] or later[0] < t[0]:
        raise measure.MeasureError("the comparisons lie outside the record")
    return later, np.interp(later, t, vctrl)


def model_comparison(params, band, code, vctrl_start, edges, errors, t, vctrl, first_error, ratio=LOCK_RATIO):
    """Model against transistors on the integer-mode response, from the same presets.

    A response that never settles within 10% of its first error gives no
    comparison: model_error_pct is then not printed, and its row reads as not
    measured, which fails it.
    """
    first = edges > transistor.FIRST_COMPARE - 1e-9
    # the model starts from the error the transistor run really had at its first comparison
    modelled = plant.run_from_presets(params, ratio, band, code, vctrl_start, INTEGER_END,
                                      phase_error_s=first_error)
    try:
        times, sampled = comparison_samples(edges[first], errors[first], t, vctrl)
        ours = integer_response(edges[first], errors[first], times, sampled)
        theirs = integer_response(modelled["time"], modelled["phase_error"], modelled["time"], modelled["vctrl"])
    except measure.MeasureError as error:
        print(f"no model comparison: {error}", file=sys.stderr)
        return {}
    return {
        "settle_transistor_us": ours["settle"] * 1e6,
        "settle_model_us": theirs["settle"] * 1e6,
        "peak_transistor_mv": ours["peak"] * 1e3,
        "peak_model_mv": theirs["peak"] * 1e3,
        "model_error_pct": measure.response_error(ours, theirs),
    }


def presets(corner, ratio=LOCK_RATIO):
    """Parameters at the corner and the sequencer's codes around the model, for a loop run."""
    params, measured = corner_parameters(corner, with_noise=False, lock_ratio=ratio)
    if measured["pump"]["reversed"]:
        # The presets then come from a model with the pump the right way round,
        # and the transistor loop shows what the reversed pump does.
        print("pfd up sources current into vctrl: the loop is run to show the result", file=sys.stderr)
    locked = sequencer_run(params, corner, "lock", ratio)
    if not locked["locked"]:
        raise BenchError("the sequencer did not lock around the model, so there are no presets")
    band = locked["band"]
    if band not in params.bands:
        # the sequencer may land away from the bands the block runs chose
        print(f"the sequencer settled on band {band}, which the block runs had not measured; measuring it",
              file=sys.stderr)
        with concurrent.futures.ThreadPoolExecutor(characterise.WORKERS) as pool:
            entry = characterise.band_curve(corner, corner.folder / "settled", band, params.window, pool)
        params.bands[band] = BandCurve(vctrl=entry["vctrl"], freq=entry["freq"])
        measured["bands"][band] = entry
        params.to_json(corner.folder / "parameters.json")
    target = linear.target_frequency(params, ratio)
    vctrl_lock = params.bands[band].vctrl_for(target)
    if vctrl_lock is None:
        raise BenchError(f"band {band} found by the sequencer does not reach {target / 1e6:.0f} MHz")
    return params, measured, locked, vctrl_lock


def settled_figures(params, corner, wave, placed, band, code, vctrl_lock, vctrl_start, injection, with_output,
                    ratio=LOCK_RATIO, stop=transistor.STOP):
    """Lock, vctrl, detuning and model figures of a run that starts PHASE_START late and settles."""
    t = wave["time"]
    half = corner.vdd / 2
    first = transistor.first_error(wave, corner.vdd)
    if abs(first - transistor.PHASE_START) > PLACEMENT_TOLERANCE:
        raise BenchError(f"the first comparison saw {first * 1e9:.2f} ns, not the "
                         f"{transistor.PHASE_START * 1e9:.1f} ns the reference was placed for")
    report = {"initial_phase_error_ps": first * 1e12, "reference_shift_ns": placed["ref_shift"] * 1e9}
    end = t[-1]
    slipped = abs(wave["v(vctrl)"][-1] - vctrl_lock) > transistor.GUARD - 0.005
    if slipped or end < stop - transistor.COMPARE_PERIOD:
        # vctrl strayed out of its guards, so the loop slipped; half a comparison
        # period is the largest error the PFD can show
        print(f"vctrl left its guard band at {end * 1e6:.3f} us, the loop slipped", file=sys.stderr)
        report.update({"phase_error_ps": transistor.COMPARE_PERIOD / 2 * 1e12,
                       "phase_drift_ps": transistor.COMPARE_PERIOD / 2 * 1e12})
        return report
    start = end - transistor.CYCLES * transistor.COMPARE_PERIOD
    lock = transistor.lock_window(t, wave["v(xtop.ref2)"], wave["v(xtop.fb)"], half, start, end)
    edges, errors = measure.phase_errors(t, wave["v(xtop.ref2)"], wave["v(xtop.fb)"], half)
    integer = measure.lock_figures(errors[edges < INTEGER_END], transistor.CYCLES)
    report.update({
        "phase_error_ps": lock["phase_error"] * 1e12,
        "phase_drift_ps": lock["phase_drift"] * 1e12,
        "integer_phase_error_ps": integer["phase_error"] * 1e12,
        "integer_phase_drift_ps": integer["phase_drift"] * 1e12,
        "stop_us": end * 1e6,
    })
    if with_output:
        report.update({
            "duty_pct": measure.duty(t, wave["v(clk_out)"], half, start, end),
            "power_mw": measure.average_power(t, wave["i(vsup)"], corner.vdd, start, end) * 1e3,
            "output_mhz": measure.frequency(t, wave["v(clk_out)"], half, start, end) / 1e6,
        })
    report.update(injected_figures(params, band, code, t, wave["v(vctrl)"], end, injection, ratio))
    # model against the run on the integer-mode response, same presets
    report.update(model_comparison(params, band, code, vctrl_start, edges, errors, t, wave["v(vctrl)"],
                                   report["initial_phase_error_ps"] * 1e-12, ratio))
    return report


def integer_span(states):
    """Time in s from the sequencer's last entry into LOCK until its trim turns injection on.

    states is the trace of (ns, state) pairs that a sequencer run records.
    """
    states = [(float(time), int(state)) for time, state in states]
    trims = [index for index, (_, state) in enumerate(states) if state == TRIM_STATE]
    if not trims:
        raise BenchError("the sequencer's trace has no trim")
    locks = [time for time, state in states[:trims[0]] if state == LOCK_STATE]
    if not locks:
        raise BenchError("the sequencer's trace has no lock before its trim")
    return (states[trims[0]][0] - locks[-1]) * 1e-9 + LOOP_SETTLE


def settling_run(params, corner, locked, vctrl_lock, refdiv_s):
    """The loop with behavioural oscillator and divider, from the presets until it settles.

    Injection goes on as the sequencer turns it on around the model: after its
    integer lock, with the pump held while it trims, the pump on again after.
    The trim's hold is cut to TRIM_HOLD, since only the ring's phase moves
    while the pump is held, and injection pulls it in within about 100 ns.
    """
    band, code, delay = locked["band"], locked["pump_code"], locked["delay_code"]
    vctrl_start = vctrl_lock + transistor.VCTRL_OFFSET
    injection = not locked["trim_failed"]
    at = transistor.PUMP_RELEASE + integer_span(locked["states"])
    stop = at + TRIM_HOLD + (transistor.STOP - transistor.INJECTION_ON)
    shift = delays.load_shift(corner, delay, transistor.INJECTION_LOAD)
    form = transistor.Form(top="settle", step=SETTLE_STEP,
                           standin=transistor.standin_lines(params, band, fall_shift=shift), trim=(at, TRIM_HOLD))
    print(f"settling run: injection on and pump held at {at * 1e6:.2f} us, as the sequencer's trim, "
          f"pump on again at {(at + TRIM_HOLD) * 1e6:.2f} us", file=sys.stderr)
    wave, _, placed = transistor.run_loop(corner, "settle", band, code, delay, vctrl_start, refdiv_s,
                                          stop, injection, settle_rate(params, code) if injection else None, form)
    report = settled_figures(params, corner, wave, placed, band, code, vctrl_lock, vctrl_start, injection, False,
                             stop=stop)
    report["injection_on_us"] = at * 1e6
    report["standin_fall_shift_ps"] = shift * 1e12
    return report


def transistor_cycles(params, corner, locked, vctrl_lock, refdiv_s, delay=None, name="cycles"):
    """Ten reference cycles with every block on transistors, started in lock.

    vctrl starts at the band's 750 MHz point and fb SHORT_PHASE late; the first
    comparison is integer, and injection follows, so the run shows the divider's
    count, the sign of the pump's correction and the error that injection holds.
    delay is the sequencer's code unless given.
    """
    band, code = locked["band"], locked["pump_code"]
    delay = locked["delay_code"] if delay is None else delay
    injection = not locked["trim_failed"]
    form = transistor.Form(phase_start=transistor.SHORT_PHASE, injection_at=transistor.SHORT_INJECTION,
                           narrow_at=transistor.SHORT_NARROW)
    wave, _, placed = transistor.run_loop(corner, name, band, code, delay, vctrl_lock, refdiv_s,
                                          transistor.SHORT_STOP, injection, None, form)
    kvco = linear.fitted_gain(params.bands[band], vctrl_lock)
    figures = transistor.short_figures(wave, corner.vdd, kvco)
    if abs(figures["first_error"] - transistor.SHORT_PHASE) > SHORT_TOLERANCE:
        raise BenchError(f"the first transistor comparison saw {figures['first_error'] * 1e12:.0f} ps, not the "
                         f"{transistor.SHORT_PHASE * 1e12:.0f} ps the reference was placed for")
    figures.pop("first_error")
    return figures


def refined_code(params, code, held_error):
    """Code whose pulse puts fb where the retime flop turns, from the fb lateness held at code.

    On the part the trim reads the retime flop on the transistors themselves and
    ends within half a step of its turn; the model's code can be a step or two
    off that, so the first ten cycles' held error moves it once. A later pulse
    holds the crossing, and fb with it, later.
    """
    low, high = max(code - 1, 0), min(code + 1, TOP_CODE)
    step = (params.pulse_centre(high) - params.pulse_centre(low)) / (high - low)
    if not step > 0:
        raise BenchError(f"the pulse delay does not grow with the code at code {code}")
    moved = code - round((held_error - params.flop_offset_s) / step)
    return int(min(max(moved, 0), TOP_CODE))


def loop_bench(corner):
    """Two runs in place of one whole transistor loop (see the README, loop bench).

    The settling run gives the lock, vctrl, detuning and model figures; the ten
    transistor cycles give the divider count, the correction's sign, duty,
    power and output frequency.
    """
    started = time.time()
    params, measured, locked, vctrl_lock = presets(corner)
    preset_time = time.time() - started
    if measured["pump"]["reversed"]:
        # A reversed pump cannot hold a lock, so ten cycles started in lock would
        # show nothing; the settling run alone shows the slip.
        print("the pump is reversed: the settling run alone is made, and no transistor cycles", file=sys.stderr)
        report = settling_run(params, corner, locked, vctrl_lock, measured["refdiv_s"])
        report.update(preset_report(params, measured, locked, vctrl_lock, preset_time,
                                    time.time() - started - preset_time))
        report["delay_code"] = locked["delay_code"]
        report["sequencer_check_failures"] = locked["check_failures"]
        ngspice.print_figures(report)
        return
    if locked["trim_failed"]:
        print("the sequencer's trim failed around the model, so the loop runs in integer mode", file=sys.stderr)
    # the code the part's trim would end at, then both runs at it
    cycles = transistor_cycles(params, corner, locked, vctrl_lock, measured["refdiv_s"])
    code = locked["delay_code"]
    moved = {}
    if not locked["trim_failed"]:
        refined = refined_code(params, code, cycles["held_phase_error_ps"] * 1e-12)
        moved = {"model_delay_code": code, "model_held_phase_error_ps": cycles["held_phase_error_ps"]}
        if refined != code:
            print(f"ten transistor cycles at code {code} held fb {cycles['held_phase_error_ps']:.1f} ps late; "
                  f"run again at code {refined}, and settle at it", file=sys.stderr)
            code = refined
    trimmed = dict(locked, delay_code=code)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        settle_job = pool.submit(settling_run, params, corner, trimmed, vctrl_lock, measured["refdiv_s"])
        if code != locked["delay_code"]:
            cycles_job = pool.submit(transistor_cycles, params, corner, trimmed, vctrl_lock, measured["refdiv_s"],
                                     None, "cycles_refined")
            cycles = cycles_job.result()
        report = settle_job.result()
    report.update(moved)
    report.update(cycles)

    # detuning the injected loop settles to, from the error the ten cycles hold
    if not locked["trim_failed"]:
        lateness = report["held_phase_error_ps"] * 1e-12 - params.pump_offset_s
        equilibrium = params.clamped_detuning(linear.target_frequency(params, LOCK_RATIO) * lateness)
        report["injection_equilibrium_mhz"] = abs(equilibrium) / 1e6
        report["injection_equilibrium_signed_mhz"] = equilibrium / 1e6

    print("note: phase, drift, vctrl, detuning and model figures are from the settling run (oscillator and "
          "feedback divider behavioural, fitted at this corner; every other block on transistors) at delay_code",
          file=sys.stderr)
    print("note: fb_ring_cycles, correction, held_phase_error, injection_equilibrium, duty, power and output "
          "figures are from ten reference cycles with every block on transistors, started in lock, at delay_code "
          "(model_delay_code moved once by the error its own ten cycles held)", file=sys.stderr)
    report.update(preset_report(params, measured, locked, vctrl_lock, preset_time, time.time() - started - preset_time))
    report["delay_code"] = code
    report["sequencer_check_failures"] = locked["check_failures"]
    ngspice.print_figures(report)


def full_loop_bench(corner, ratio=LOCK_RATIO):
    """The whole loop on transistors from the presets until it settles; outside sign-off (make loop-full)."""
    started = time.time()
    params, measured, locked, vctrl_lock = presets(corner, ratio)
    preset_time = time.time() - started
    band, code, delay = locked["band"], locked["pump_code"], locked["delay_code"]
    vctrl_start = vctrl_lock + transistor.VCTRL_OFFSET
    injection = not locked["trim_failed"]
    wave, _, placed = transistor.run_loop(corner, "loop", band, code, delay, vctrl_start, measured["refdiv_s"],
                                          transistor.STOP, injection,
                                          settle_rate(params, code, ratio) if injection else None,
                                          transistor.Form(ratio=ratio))
    report = settled_figures(params, corner, wave, placed, band, code, vctrl_lock, vctrl_start, injection, True,
                             ratio)
    report["ratio"] = ratio
    report.update(preset_report(params, measured, locked, vctrl_lock, preset_time, time.time() - started - preset_time))
    ngspice.print_figures(report)


RAMP_START = transistor.FIRST_COMPARE + transistor.COMPARE_PERIOD + 200e-9   # s, after injection has settled
RAMP_TAIL = 250e-9         # s, run on after the ramp
RAMP_HELD = 100e-9         # s, before the ramp, where the held error and the output grid are read


def supply_ramp_bench(corner):
    """The ten-cycle transistor run held through a supply ramp of each sign; outside sign-off (make supply-ramp).

    The ramp is the model's supply step (step.SUPPLY_STEP over step.STEP_EDGE)
    and starts at least 200 ns after the first comparison. Edges are read at
    half the moving supply.
    """
    started = time.time()
    params, measured, locked, vctrl_lock = presets(corner)
    preset_time = time.time() - started
    if locked["trim_failed"]:
        raise BenchError("the sequencer's trim failed around the model, so there is no injected loop to push")
    band, code, delay = locked["band"], locked["pump_code"], locked["delay_code"]
    period = 1.0 / linear.target_frequency(params, LOCK_RATIO)
    stop = RAMP_START + step.STEP_EDGE + RAMP_TAIL
    settled = (RAMP_START - RAMP_HELD, RAMP_START)

    def ramp_run(direction, sign):
        begun = time.time()
        points = [(RAMP_START, 0.0), (RAMP_START + step.STEP_EDGE, sign * step.SUPPLY_STEP)]
        form = transistor.Form(phase_start=transistor.SHORT_PHASE, injection_at=transistor.SHORT_INJECTION,
                               narrow_at=transistor.SHORT_NARROW, supply=points)
        wave, _, _ = transistor.run_loop(corner, f"ramp_{direction}", band, code, delay, vctrl_lock,
                                         measured["refdiv_s"], stop, True, None, form)
        t, supply = wave["time"], wave["v(vdd)"]
        if abs(supply[0] - corner.vdd) > 1e-3:
            raise BenchError(f"{direction} ramp: the supply starts at {supply[0]:.3f} V, not {corner.vdd:.3f} V")
        if t[-1] > RAMP_START + step.STEP_EDGE and abs(supply[-1] - corner.vdd - sign * step.SUPPLY_STEP) > 1e-3:
            raise BenchError(f"{direction} ramp: the supply ends at {supply[-1]:.3f} V")

        # PFD error against its held value
        ref2, fb = wave["v(xtop.ref2)"] - supply / 2, wave["v(xtop.fb)"] - supply / 2
        edges, errors = measure.phase_errors(t, ref2, fb, 0.0)
        first = errors[edges > transistor.FIRST_COMPARE - 1e-9]
        if first.size == 0 or abs(first[0] - transistor.SHORT_PHASE) > SHORT_TOLERANCE:
            raise BenchError(f"{direction} ramp: the first comparison was not placed "
                             f"{transistor.SHORT_PHASE * 1e12:.0f} ps late")
        held = errors[(edges >= settled[0]) & (edges < settled[1])]
        if held.size < 3:
            raise BenchError(f"{direction} ramp: {held.size} comparisons before the ramp, 3 needed")
        # A reference edge too close to the end may have its fb edge after it, so it is left out.
        last = t[-1] - transistor.COMPARE_PERIOD / 2
        change = errors[(edges >= RAMP_START) & (edges < last)] - np.mean(held)
        if change.size == 0:
            raise BenchError(f"{direction} ramp: no comparison after the ramp started")
        references = measure.crossings(t, ref2, 0.0, "rise")
        lost = np.count_nonzero((references >= RAMP_START) & (references < last)) - change.size

        # output edges against the 750 MHz grid
        movement = measure.grid_movement(t, wave["v(clk_out)"] - supply / 2, 0.0, period, *settled, t[-1])
        # The pulses land on alternate crossings, so a slip moves the edges by half a period.
        early = t[-1] < stop - transistor.COMPARE_PERIOD
        if early:
            print(f"{direction} ramp: vctrl left its guard band at {t[-1] * 1e6:.3f} us", file=sys.stderr)
        return {
            f"{direction}_held_error_ps": float(np.mean(held)) * 1e12,
            f"{direction}_error_change_ps": float(change[np.argmax(np.abs(change))]) * 1e12,
            f"{direction}_output_movement_ps": movement * 1e12,
            f"{direction}_slipped": int(early or lost > 0 or abs(movement) >= period / 2),
            f"{direction}_seconds": time.time() - begun,
        }

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(ramp_run, "rising", 1), pool.submit(ramp_run, "falling", -1)]
        report = {}
        for job in jobs:
            report.update(job.result())

    modelled = step.supply_step(params)
    report.update({
        "model_rising_ps": modelled["rising"] * 1e12,
        "model_falling_ps": modelled["falling"] * 1e12,
        "model_slipped": int(modelled["slipped"]),
        "model_supply_step_ps": abs(modelled["phase_step"]) * 1e12,
    })
    for direction in ("rising", "falling"):
        print(f"{direction} {step.SUPPLY_STEP * 1e3:.0f} mV ramp at {corner.name}: PFD error moved "
              f"{report[f'{direction}_error_change_ps']:.0f} ps, output moved "
              f"{report[f'{direction}_output_movement_ps']:.0f} ps, "
              f"{'slipped' if report[f'{direction}_slipped'] else 'no slip'}; the model gives "
              f"{report[f'model_{direction}_ps']:.0f} ps", file=sys.stderr)
    report.update(preset_report(params, measured, locked, vctrl_lock, preset_time, time.time() - started - preset_time))
    ngspice.print_figures(report)


def preset_report(params, measured, locked, vctrl_lock, preset_time, loop_time):
    return {
        "injection": int(not locked["trim_failed"]),
        "pump_reversed": int(measured["pump"]["reversed"]),
        "band": locked["band"],
        "pump_code": locked["pump_code"],
        "delay_code": locked["delay_code"],
        "vctrl_lock_v": vctrl_lock,
        "injection_offset_ps": params.injection_offset_s * 1e12,
        "window_low_v": params.window[0],
        "window_high_v": params.window[1],
        "preset_seconds": preset_time,
        "loop_seconds": loop_time,
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        raise BenchError("usage: pll.py model|loop")
    corner = ngspice.Corner.from_environment()
    # make loop-full sets NONIVO_LOOP=full, and NONIVO_RATIO for 550 and 650 MHz:
    # the whole transistor loop, outside sign-off. make supply-ramp sets
    # NONIVO_LOOP=supply-ramp.
    form = os.environ.get("NONIVO_LOOP", "two-run")
    ratio = os.environ.get("NONIVO_RATIO", str(LOCK_RATIO))
    if ratio not in ("11", "13", "15"):
        raise BenchError(f"NONIVO_RATIO={ratio} is not 11, 13 or 15")
    if sys.argv[1] == "model":
        model_bench(corner)
    elif form == "two-run" and ratio == str(LOCK_RATIO):
        loop_bench(corner)
    elif form == "full":
        full_loop_bench(corner, int(ratio))
    elif form == "supply-ramp" and ratio == str(LOCK_RATIO):
        supply_ramp_bench(corner)
    else:
        raise BenchError(f"NONIVO_LOOP={form} with NONIVO_RATIO={ratio}: the two-run loop and the supply ramp run "
                         f"at ratio {LOCK_RATIO} only, and the full loop takes NONIVO_LOOP=full")


if __name__ == "__main__":
    def guarded():
        try:
            main()
        except (BenchError, cosim.CosimError, plant.PlantError, linear.ModelError) as error:
            raise SimulationError(str(error)) from error
    ngspice.bench_main(guarded, "pll")
