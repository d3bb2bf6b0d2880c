#!/usr/bin/env python3
# ==============================================================================
# loop.py  whole transistor loop at 750 MHz, integer then injected
# ==============================================================================

import sys
import time

import numpy as np

from benches import ring
from nonivo import codes, measure, ngspice
from nonivo.ngspice import SimulationError

RATIO = 15
REFERENCE_PERIOD = 10e-9
COMPARE_PERIOD = 20e-9
VCTRL_OFFSET = 0.05        # V, start off the lock value
PHASE_START = 2e-9         # s, fb late at the first comparison
RING_START = 20e-9         # s, ring enable in the timing run
REFDIV_RELEASE = 99e-9     # s
PUMP_RELEASE = 104e-9      # s, just before the first ref2 edge at 105 ns
FIRST_COMPARE = 105e-9     # s, first ref2 rising edge after the reset
INJECTION_ON = 3e-6
STOP = 4e-6
CYCLES = 20
VCTRL_FLOOR = 0.45                 # V, a run that leaves the tuning window this far
VCTRL_CEILING_BELOW_VDD = 0.35     # has lost lock and stops there
SEARCH_BANDS = range(8)


# ------------------------------------------------------------------------------
# Preset codes from short block runs
# ------------------------------------------------------------------------------

def find_band(corner, window):
    runs = [(f"search{band}_{end}", band, v) for band in SEARCH_BANDS
            for end, v in zip(("low", "high"), window)]
    waves = ring.transient_runs(corner, runs, 40, False, "search")
    table = {(band, label.split("_")[1]): ring.ring_frequency(waves[label], 15e-9, 40e-9)
             for label, band, _ in runs}
    band = ring.lock_band({key: value for key, value in table.items()})
    # secant refinement toward 750 MHz
    points = [(window[0], table[(band, "low")]), (window[1], table[(band, "high")])]
    for step in range(2):
        (v0, f0), (v1, f1) = sorted(points, key=lambda p: abs(p[1] - ring.TARGET_MHZ))[:2]
        guess = v0 + (ring.TARGET_MHZ - f0) * (v1 - v0) / (f1 - f0)
        wave = ring.transient_runs(corner, [(f"refine{step}", band, guess)], 40, False,
                                   f"refine{step}")[f"refine{step}"]
        points.append((guess, ring.ring_frequency(wave, 15e-9, 40e-9)))
    vctrl, f = min(points, key=lambda p: abs(p[1] - ring.TARGET_MHZ))
    return band, vctrl, f


def pulse_delays(corner):
    """Delay from ref_in to ref2 rising and to the injection pulse centre, by code."""
    vdd = corner.vdd
    probe = (0, 64, 127)
    lines = ngspice.header_lines(corner) + [
        f"vdd     vdd   0  {vdd:g}",
        f"vref    ref_s 0  pulse(0 {vdd:g} 5n 200p 200p 4.8n 10n)",
        "rref    ref_s ref_in 50",
        "vrst    rst   0  0",
        f"ven     en    0  {vdd:g}",
        f"vwin    win   0  {vdd:g}",
    ] + [f"vcode{bit} code{bit} 0 0" for bit in range(7)] + [
        "xrefbuf ref_in ref vdd 0 refbuf",
        "xrefdiv ref rst ref2 vdd 0 refdiv",
        "xpulse  ref code0 code1 code2 code3 code4 code5 code6 en win inj vdd 0 pulse",
        "cref2   ref2  0  25f",
        "cinj    inj   0  25f",
        "cref    ref   0  15f",
    ]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in probe:
        control += ["reset"] + [f"alter vcode{bit} dc={vdd * b:g}" for bit, b in enumerate(codes.bits(code, 7))] + [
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
        fall = fall[fall > rise[0]]
        centres = 0.5 * (rise[:fall.size] + fall[:rise.size])
        pulse_centre[code] = float(np.median([c - edges[edges < c][-1] for c in centres[1:]]))
        ref2 = measure.crossings(t, wave["v(ref2)"], half, "rise")
        refdiv += [r - edges[edges < r][-1] for r in ref2]
    slope = (pulse_centre[127] - pulse_centre[0]) / 127
    return pulse_centre[0], slope, float(np.median(refdiv))


def feedback_delay(corner, band, vctrl):
    """Delay from a stage-0 crossing to the fb edge it makes, modulo half a ring period."""
    vdd = corner.vdd
    lines = [line for line in ring.circuit(corner, False) if not line.startswith("cout1")]
    lines += [f"vratio  ratio 0 {vdd:g}",
              "xfbdiv  out1 ratio ratio ratio fb vdd 0 fbdiv",
              "cfb     fb    0  20f"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    control += ring.band_sources(band, vdd) + [f"alter vctrl dc={vctrl:.4f}",
                                                "tran 16p 120n 0 16p", "wrdata fbdelay.txt v(p0) v(n0) v(fb)",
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
    return float(np.median(delays)), half_period


def delay_code(pulse_zero, pulse_slope, refdiv, fb_delay, half_period):
    """Code that puts the pulse centre on a stage-0 crossing where the loop holds it."""
    wanted = refdiv - fb_delay
    best = None
    for k in range(-20, 21):
        code = (wanted + k * half_period - pulse_zero) / pulse_slope
        if 0 <= code <= codes.DELAY_CODES - 1 and (best is None or abs(code - 64) < abs(best - 64)):
            best = code
    if best is None:
        raise SimulationError("no delay code reaches a crossing")
    return int(round(best))


# ------------------------------------------------------------------------------
# Whole loop
# ------------------------------------------------------------------------------

def loop_deck(corner, band, pump_code, code, vctrl_start, ring_start, stop, injection):
    vdd = corner.vdd
    bits = {f"band{i}": b for i, b in enumerate(codes.bits(band, 5))}
    bits.update({f"pcode{i}": b for i, b in enumerate(codes.bits(pump_code, 4))})
    bits.update({f"dcode{i}": b for i, b in enumerate(codes.bits(code, 7))})
    bits.update({f"ratio{i}": b for i, b in enumerate(codes.RATIO_BITS[RATIO])})
    bits.update({"bias_en": 1, "win": 1, "pre": 0, "mux_sel": 1})
    edge = "60p"
    lines = ngspice.header_lines(corner) + [
        f".include {ngspice.repository_path('netlist/nonivo.spice')}",
        f"vsup     vdd    0  {vdd:g}",
        f"vref     ref_s  0  pulse(0 {vdd:g} 5n 200p 200p 4.8n 10n)",
        "rref     ref_s  ref_in 50",
        "cload    clk_out 0 1p",
    ]
    for name, value in bits.items():
        lines += [f"v{name}  {name}_s 0 {vdd * value:g}", f"r{name}  {name}_s {name} 1k"]
    timed = {
        "ring_en": f"pulse(0 {vdd:g} {ring_start:.4e} {edge} {edge} 1 2)",
        "refdiv_rst": f"pulse({vdd:g} 0 {REFDIV_RELEASE:.4e} {edge} {edge} 1 2)",
        "pump_en": f"pulse(0 {vdd:g} {PUMP_RELEASE:.4e} {edge} {edge} 1 2)",
        "mux_rst": f"pulse({vdd:g} 0 10n {edge} {edge} 1 2)",
        "inj_en": (f"pulse(0 {vdd:g} {INJECTION_ON:.4e} {edge} {edge} 1 2)" if injection else "0"),
    }
    for name, source in timed.items():
        lines += [f"v{name}  {name}_s 0 {source}", f"r{name}  {name}_s {name} 1k"]
    lines += [
        "xtop     ref_in clk_out vctrl band0 band1 band2 band3 band4",
        "+        pcode0 pcode1 pcode2 pcode3 dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6",
        "+        ratio0 ratio1 ratio2 bias_en ring_en pump_en pre inj_en win refdiv_rst",
        "+        mux_sel mux_rst mux_ack late vdd 0 nonivo",
        f".ic v(vctrl)={vctrl_start:.4f} v(xtop.xlpf.zero)={vctrl_start:.4f}",
    ]
    step = 1.0 / (50 * 750e6)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save v(xtop.ref2) v(xtop.fb) v(clk_out) v(vctrl) i(vsup) v(xtop.inj)",
               f"stop when v(vctrl) < {VCTRL_FLOOR:g}",
               f"stop when v(vctrl) > {vdd - VCTRL_CEILING_BELOW_VDD:g}",
               f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
               "wrdata loop.txt v(xtop.ref2) v(xtop.fb) v(clk_out) v(vctrl) i(vsup) v(xtop.inj)",
               "quit", ".endc", ".end"]
    return "\n".join(["* nonivo loop"] + [line for line in lines if line] + control) + "\n"


def run_loop(corner, name, band, pump_code, code, vctrl_start, ring_start, stop, injection):
    deck = loop_deck(corner, band, pump_code, code, vctrl_start, ring_start, stop, injection)
    folder = corner.folder / name
    log = ngspice.run(deck, folder, name)
    return measure.read_wrdata(folder / "loop.txt"), log


def ring_start_for_phase(corner, band, pump_code, code, vctrl_start):
    """Enable time of the ring that makes fb 2 ns late at the first comparison.

    A first run places an fb edge at the wanted time. The ring's start-up does not
    move exactly with its enable, so a second run reads the first comparison and
    the enable is corrected by what is left.
    """
    wave, _ = run_loop(corner, "timing", band, pump_code, code, vctrl_start, RING_START, 150e-9, False)
    t = wave["time"]
    fb = measure.crossings(t, wave["v(xtop.fb)"], corner.vdd / 2, "rise")
    fb = fb[fb > RING_START + 30e-9]
    if fb.size < 2:
        raise SimulationError("the divider gave fewer than two edges in the timing run")
    period = float(np.median(np.diff(fb)))
    target = FIRST_COMPARE + PHASE_START
    before = fb[fb < target]
    if before.size == 0:
        raise SimulationError("no fb edge before the first comparison")
    start = RING_START + (target - before[-1]) % period

    wave, _ = run_loop(corner, "timing2", band, pump_code, code, vctrl_start, start, 150e-9, False)
    return start + PHASE_START - first_error(wave, corner.vdd)


def first_error(wave, vdd):
    edges, errors = measure.phase_errors(wave["time"], wave["v(xtop.ref2)"], wave["v(xtop.fb)"], vdd / 2)
    later = errors[edges > FIRST_COMPARE - 1e-9]
    if later.size == 0:
        raise SimulationError("no comparison after the divider reset")
    return float(later[0])


def lock_window(t, ref2, fb, level, start, end):
    """Phase error and drift over the comparisons in [start, end].

    A ref2 edge with no fb edge within half a period counts as unlocked, and both
    figures are then half a comparison period, the largest the PFD can show.
    """
    edges, errors = measure.phase_errors(t, ref2, fb, level)
    references = measure.crossings(t, ref2, level, "rise")
    expected = np.count_nonzero((references > start) & (references < end))
    matched = np.count_nonzero((edges > start) & (edges < end))
    if matched < expected or expected < CYCLES:
        print(f"{expected - matched} of {expected} reference edges had no fb edge within half a period",
              file=sys.stderr)
        return {"phase_error": COMPARE_PERIOD / 2, "phase_drift": COMPARE_PERIOD / 2}
    return measure.lock_figures(errors[(edges > start) & (edges < end)], CYCLES)


def main():
    corner = ngspice.Corner.from_environment()
    window = (ring.WINDOW_LOW, corner.vdd - ring.WINDOW_HEADROOM)
    started = time.time()

    band, vctrl_lock, f_lock = find_band(corner, window)
    pump_code = codes.PUMP_CODE_BY_BAND[band]
    pulse_zero, pulse_slope, refdiv = pulse_delays(corner)
    fb_delay, half_period = feedback_delay(corner, band, vctrl_lock)
    code = delay_code(pulse_zero, pulse_slope, refdiv, fb_delay, half_period)
    vctrl_start = vctrl_lock + VCTRL_OFFSET
    ring_start = ring_start_for_phase(corner, band, pump_code, code, vctrl_start)
    presets = time.time() - started

    wave, log = run_loop(corner, "loop", band, pump_code, code, vctrl_start, ring_start, STOP, True)
    t = wave["time"]
    half = corner.vdd / 2
    edges, errors = measure.phase_errors(t, wave["v(xtop.ref2)"], wave["v(xtop.fb)"], half)
    report = {"initial_phase_error_ps": first_error(wave, corner.vdd) * 1e12}
    if t[-1] < STOP - COMPARE_PERIOD:
        # The run stopped early because vctrl left the tuning window, so the loop is
        # not locked. Half a comparison period is the largest error the PFD can show.
        print(f"loop left the tuning window at {t[-1] * 1e6:.3f} us", file=sys.stderr)
        report.update({"phase_error_ps": COMPARE_PERIOD / 2 * 1e12,
                       "phase_drift_ps": COMPARE_PERIOD / 2 * 1e12})
    else:
        window_start = STOP - CYCLES * COMPARE_PERIOD
        end = min(STOP, t[-1])
        lock = lock_window(t, wave["v(xtop.ref2)"], wave["v(xtop.fb)"], half, window_start, end)
        integer = measure.lock_figures(errors[edges < INJECTION_ON], CYCLES)
        report.update({
            "phase_error_ps": lock["phase_error"] * 1e12,
            "phase_drift_ps": lock["phase_drift"] * 1e12,
            "duty_pct": measure.duty(t, wave["v(clk_out)"], half, window_start, end),
            "power_mw": measure.average_power(t, wave["i(vsup)"], corner.vdd, window_start, end) * 1e3,
            "output_mhz": measure.frequency(t, wave["v(clk_out)"], half, window_start, end) / 1e6,
            "integer_phase_error_ps": integer["phase_error"] * 1e12,
            "integer_phase_drift_ps": integer["phase_drift"] * 1e12,
        })
    report.update({
        "band": band,
        "pump_code": pump_code,
        "delay_code": code,
        "vctrl_lock_v": vctrl_lock,
        "preset_seconds": presets,
        "loop_seconds": time.time() - started - presets,
    })
    ngspice.print_figures(report)


if __name__ == "__main__":
    ngspice.bench_main(main, "loop")
