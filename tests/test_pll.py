# ==============================================================================
# test_pll.py  loop-bench figures: settling, detuning and the model comparison
# ==============================================================================

import math
import re

import numpy as np
import pytest

from benches import loop as transistor
from benches import pll
from model import plant
from model.parameters import BandCurve, Parameters
from nonivo import delays, measure, ngspice
from nonivo.ngspice import SimulationError

KVCO = -400e6          # Hz/V
FREE = 1.0             # V, free-running 750 MHz point


def parameters(lock_range=(10e6, 8e6)):
    volts = np.linspace(0.75, 1.25, 11)
    curve = BandCurve(vctrl=list(volts), freq=list(750e6 + KVCO * (volts - FREE)))
    return Parameters(corner="tt", vdd=1.8, temp=27, window=(0.75, 1.25), bands={11: curve},
                      pump_a=[5e-6 * (code + 1) for code in range(16)], r_ohm=10e3, c1_f=72e-12,
                      c2_f=2.4e-12, lock_range_hz=lock_range)


def ramp(level, rate, end=4e-6):
    t = np.linspace(end - 1e-6, end, 501)
    return t, level + rate * (t - end)


# ------------------------------------------------------------------------------
# Injected figures
# ------------------------------------------------------------------------------

def test_settle_rate_is_five_percent_of_the_range():
    # range x sin(4 pi e) = 5% of the range: e = asin(0.05) / (4 pi 750 MHz) = 5.3 ps;
    # rate = e Icp f / C = 5.3 ps x 30 uA x 50 MHz / 74.4 pF
    expected = math.asin(0.05) / (4 * math.pi * 750e6) * 30e-6 * 50e6 / 74.4e-12
    assert pll.settle_rate(parameters(), 5) == pytest.approx(expected, rel=1e-6)


def test_settle_rate_takes_the_side_that_holds_its_share_soonest():
    params = parameters()
    # 5% of 10 MHz fast is held at 0.001 cycle, 5% of 8 MHz slow at 0.002
    params.held_curve = {"error_cycles": [-0.2, -0.02, 0.0, 0.01, 0.2], "detuning_hz": [-8e6, -4e6, 0.0, 5e6, 10e6]}
    expected = 0.001 / 750e6 * 30e-6 * 50e6 / 74.4e-12
    assert pll.settle_rate(params, 5) == pytest.approx(expected, rel=1e-6)


def test_settle_rate_without_a_locking_range_fails():
    with pytest.raises(pll.BenchError):
        pll.settle_rate(parameters((0.0, 0.0)), 5)


def test_held_detuning_and_its_side():
    # 10 mV below the free point with a negative gain holds the ring 4 MHz fast
    t, vctrl = ramp(FREE - 0.010, 0.0)
    figures = pll.injected_figures(parameters(), 11, 5, t, vctrl, t[-1])
    assert figures["detuning_mhz"] == pytest.approx(4.0, rel=1e-3)
    assert figures["detuning_share_pct"] == pytest.approx(40.0, rel=1e-3)       # fast side, 10 MHz
    t, vctrl = ramp(FREE + 0.010, 0.0)
    figures = pll.injected_figures(parameters(), 11, 5, t, vctrl, t[-1])
    assert figures["detuning_mhz"] == pytest.approx(-4.0, rel=1e-3)
    assert figures["detuning_share_pct"] == pytest.approx(50.0, rel=1e-3)       # slow side, 8 MHz


def test_slope_adds_its_implied_detuning_either_sign():
    # 1 mV/us implies 74.4 pF x 1000 V/s / (30 uA x 50 MHz) = 49.6 ps, a crossing
    # 0.0372 cycle early when vctrl rises (fb early) and late when it falls
    error = 74.4e-12 * 1e3 / (30e-6 * 50e6)
    for rate, reach in ((1e3, 10e6), (-1e3, -8e6)):
        t, vctrl = ramp(FREE, rate)
        figures = pll.injected_figures(parameters(), 11, 5, t, vctrl, t[-1])
        assert figures["implied_error_ps"] == pytest.approx(error * 1e12, rel=1e-3)
        assert figures["vctrl_slope_mv_per_us"] == pytest.approx(rate * 1e-3, rel=1e-3)
        implied = reach * math.sin(4 * math.pi * 750e6 * error)
        assert figures["implied_detuning_mhz"] == pytest.approx(implied / 1e6, rel=1e-3)
        held = abs(figures["detuning_mhz"]) * 1e6
        side = 10e6 if figures["detuning_mhz"] >= 0 else 8e6
        expected = 100 * (held + abs(implied)) / side
        assert figures["detuning_share_pct"] == pytest.approx(expected, rel=1e-3)


def test_slope_past_the_slip_point_reads_the_whole_range():
    # 5 mV/us implies 0.186 cycle, past the sine's peak at 0.125
    t, vctrl = ramp(FREE, 5e3)
    figures = pll.injected_figures(parameters(), 11, 5, t, vctrl, t[-1])
    assert figures["implied_detuning_mhz"] == pytest.approx(10.0, rel=1e-6)
    assert figures["detuning_share_pct"] > 100


# a plant loop held by injection, the pump on: a flat curve near zero, 6 MHz either side
PLANT_CURVE = {"error_cycles": [-0.2, -0.1, 0.0, 0.1, 0.2], "detuning_hz": [-6e6, -4.5e6, 0.0, 4.5e6, 6e6]}


@pytest.mark.parametrize("curve, lock_range, offset_v", [
    ({}, None, -0.005),                          # the fixed set's sine, 5.3 MHz fast
    (PLANT_CURVE, (6e6, 6e6), -0.005),           # ring 3 MHz fast
    (PLANT_CURVE, (6e6, 6e6), +0.005),           # ring 3 MHz slow
])
def test_injected_figures_recover_the_detuning_the_plant_holds(curve, lock_range, offset_v):
    params = Parameters.from_json(ngspice.repository_path("tests/cases/plant_tt.json"))
    params.held_curve = curve
    params.lock_range_hz = lock_range or params.lock_range_hz
    # band 4 runs at 750 MHz at 0.99 V; the smallest pump keeps the loop slow beside
    # the slope span, and the pulses hold the crossing from the first reference edge
    run = plant.run_from_presets(params, 15, 4, 0, 0.99 + offset_v, 2e-6, phase_error_s=0.0,
                                 injection_s=0.0, delay_code=round(plant.sequencer_code(52)))
    t, vctrl = run["time"], run["vctrl"]
    figures = pll.injected_figures(params, 4, 0, t, vctrl, t[-1])
    detuning = plant.band_frequency(params, 4, figures["vctrl_end_v"]) - 750e6
    assert abs(detuning) > 2e6
    assert figures["detuning_mhz"] == pytest.approx(detuning / 1e6, rel=1e-3)
    assert figures["implied_detuning_mhz"] == pytest.approx(detuning / 1e6, rel=0.15)


def test_vctrl_offset_from_the_window_centre():
    t, vctrl = ramp(1.125, 0.0)
    assert pll.injected_figures(parameters(), 11, 5, t, vctrl, t[-1])["vctrl_offset_pct"] == pytest.approx(25.0)
    t, vctrl = ramp(0.875, 0.0)
    assert pll.injected_figures(parameters(), 11, 5, t, vctrl, t[-1])["vctrl_offset_pct"] == pytest.approx(25.0)


def test_no_locking_range_on_the_held_side_fails():
    t, vctrl = ramp(FREE - 0.010, 0.0)
    with pytest.raises(pll.BenchError):
        pll.injected_figures(parameters((0.0, 8e6)), 11, 5, t, vctrl, t[-1])


# ------------------------------------------------------------------------------
# Integer response and run end
# ------------------------------------------------------------------------------

def test_integer_response_of_a_known_decay():
    times = np.arange(105e-9, 3e-6, 20e-9)
    errors = 2e-9 * np.exp(-(times - times[0]) / 0.5e-6)
    t = np.linspace(0, 3e-6, 3001)
    vctrl = 1.0 + 0.03 * np.exp(-t / 0.4e-6)
    response = pll.integer_response(times, errors, t, vctrl)
    assert response["settle"] == pytest.approx(0.5e-6 * math.log(10), abs=20e-9)
    assert response["peak"] == pytest.approx(0.03, rel=2e-3)


def wave(end, vctrl_end):
    t = np.linspace(0, end, 101)
    return {"time": t, "v(vctrl)": np.full_like(t, 1.0) if vctrl_end is None else np.linspace(1.0, vctrl_end, 101)}


def test_run_end_at_a_breakpoint_or_a_guard():
    stop = transistor.STOP
    transistor.check_end(wave(stop, None), {"run_end": stop}, stop, 1.0)
    transistor.check_end(wave(stop + transistor.EXTEND, None), {"run_end": stop + transistor.EXTEND}, stop, 1.0)
    transistor.check_end(wave(1.3e-6, 1.0 + transistor.GUARD), {"run_end": 1.3e-6}, stop, 1.0)
    # the run stops on the step past its breakpoint, and the end goes out as whole ns and the rest
    transistor.check_end(wave(stop + 5e-12, None), {"run_end": 4000e-9 + 5e-12}, stop, 1.0)


def test_run_end_elsewhere_fails():
    stop = transistor.STOP
    with pytest.raises(SimulationError):
        transistor.check_end(wave(stop + 0.2e-6, None), {"run_end": stop + 0.2e-6}, stop, 1.0)
    with pytest.raises(SimulationError):
        transistor.check_end(wave(stop, None), {"run_end": stop - 1e-7}, stop, 1.0)


def test_settle_time_of_the_response_fails_on_a_loop_that_never_settles():
    times = np.arange(105e-9, 3e-6, 20e-9)
    with pytest.raises(measure.MeasureError):
        pll.integer_response(times, 2e-9 * np.cos(times * 1e7), times, np.ones_like(times))


def test_integer_mode_gives_no_detuning():
    t, vctrl = ramp(FREE - 0.010, 2e2)
    figures = pll.injected_figures(parameters((0.0, 0.0)), 11, 5, t, vctrl, t[-1], injection=False)
    assert "detuning_share_pct" not in figures
    assert figures["vctrl_slope_mv_per_us"] == pytest.approx(0.2, rel=1e-3)


def test_a_response_that_never_settles_gives_no_comparison(monkeypatch):
    times = np.arange(105e-9, 3e-6, 20e-9)
    errors = 2e-9 * np.cos(times * 1e7)
    settled = {"time": times, "phase_error": 2e-9 * np.exp(-(times - times[0]) / 0.5e-6),
               "vctrl": np.ones_like(times)}
    monkeypatch.setattr(pll.plant, "run_from_presets", lambda *args, **kwargs: settled)
    assert pll.model_comparison(parameters(), 11, 5, 1.05, times, errors, times, np.ones_like(times), 2e-9) == {}


def test_model_comparison_of_equal_responses_is_zero(monkeypatch):
    times = np.arange(105e-9, 3e-6, 20e-9)
    errors = 2e-9 * np.exp(-(times - times[0]) / 0.5e-6)

    def level(t):
        return 1.0 + 0.03 * np.exp(-(t - times[0]) / 0.4e-6)

    # the model records vctrl at the later edge; the transistor record is continuous
    # and holds a higher level before the first comparison, which must not count
    same = {"time": times, "phase_error": errors, "vctrl": level(times + errors)}
    monkeypatch.setattr(pll.plant, "run_from_presets", lambda *args, **kwargs: same)
    t = np.arange(0, 3.1e-6, 0.1e-9)
    vctrl = np.where(t < times[0], 1.2, level(t))
    figures = pll.model_comparison(parameters(), 11, 5, 1.05, times, errors, t, vctrl, 2e-9)
    assert figures["model_error_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["peak_transistor_mv"] == pytest.approx(figures["peak_model_mv"], rel=1e-3)


# ------------------------------------------------------------------------------
# Reference placement
# ------------------------------------------------------------------------------

def evaluate(expression, t, shift=0.0):
    """The deck's B-source expression at times t, as ngspice would read it."""
    text = re.sub(r"(\d)p\b", r"\1e-12", expression.replace("v(shift)", "shift"))
    functions = {"min": min, "max": max, "floor": math.floor, "u": lambda x: float(x > 0)}
    return np.array([eval(text, {**functions, "time": x, "shift": shift}) for x in t])


def test_reference_rises_at_five_ns_and_falls_at_ten():
    t = np.arange(0, 40e-9, 1e-12)
    wave = evaluate(transistor.reference_wave("time - v(shift)"), t)
    rises = measure.crossings(t, wave, 0.5, "rise")
    falls = measure.crossings(t, wave, 0.5, "fall")
    assert rises == pytest.approx([5.1e-9, 15.1e-9, 25.1e-9, 35.1e-9], abs=2e-12)
    assert falls == pytest.approx([10.1e-9, 20.1e-9, 30.1e-9], abs=2e-12)
    assert wave.min() == 0 and wave.max() == 1


def test_reference_moves_later_by_the_shift():
    t = np.arange(0, 40e-9, 1e-12)
    wave = evaluate(transistor.reference_wave("time - v(shift)"), t, shift=3.7e-9)
    assert measure.crossings(t, wave, 0.5, "rise")[:2] == pytest.approx([8.8e-9, 18.8e-9], abs=2e-12)


def test_ramp_starts_at_zero_and_ends_after_its_edge():
    expression = transistor.ramp("time - 99e-9", "60p")
    assert evaluate(expression, [98e-9, 99.03e-9, 100e-9]) == pytest.approx([0, 0.5, 1], abs=1e-6)


def placed_wave(first_ref2):
    t = np.arange(0, 200e-9, 5e-12)
    ref2 = np.where((t > first_ref2) & ((t - first_ref2) % 20e-9 < 10e-9), 1.8, 0.0)
    return {"time": t, "v(xtop.ref2)": ref2}


def test_placement_passes_a_sound_reading():
    transistor.check_placement({"fb_period": 20.3e-9, "ref_shift": 7e-9}, placed_wave(112e-9), 1.8)


def test_placement_fails_on_a_wrong_period_shift_or_early_edge():
    wave = placed_wave(112e-9)
    for placed in ({"fb_period": 10e-9, "ref_shift": 7e-9},      # one fb edge missed or doubled
                   {"fb_period": 40e-9, "ref_shift": 7e-9},
                   {"fb_period": 20e-9, "ref_shift": -1e-9},
                   {"fb_period": 20e-9, "ref_shift": 21e-9}):
        with pytest.raises(SimulationError):
            transistor.check_placement(placed, wave, 1.8)
    with pytest.raises(SimulationError):
        transistor.check_placement({"fb_period": 20e-9, "ref_shift": 7e-9}, placed_wave(60e-9), 1.8)


def test_placement_needs_both_figures():
    with pytest.raises(KeyError):
        transistor.check_placement({"fb_period": 20e-9}, placed_wave(112e-9), 1.8)


# ------------------------------------------------------------------------------
# Samples for the model comparison
# ------------------------------------------------------------------------------

def test_comparison_samples_sit_at_the_later_edge():
    t = np.linspace(0, 4e-6, 4001)
    edges = np.array([1e-6, 2e-6, 3e-6])
    errors = np.array([0.1e-6, -0.2e-6, 0.3e-6])       # fb late, early, late
    times, values = pll.comparison_samples(edges, errors, t, t * 1e3)
    assert times == pytest.approx([1.1e-6, 2.0e-6, 3.3e-6], abs=1e-12)
    assert values == pytest.approx([1.1e-3, 2.0e-3, 3.3e-3], rel=1e-6)


def test_comparison_samples_outside_the_record_fail():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        pll.comparison_samples(np.array([0.5e-6, 0.99e-6]), np.array([0.0, 0.1e-6]), t, t)
    with pytest.raises(measure.MeasureError):
        pll.comparison_samples(np.array([]), np.array([]), t, t)


# ------------------------------------------------------------------------------
# Ten transistor cycles
# ------------------------------------------------------------------------------

def clocks(ratio_counts, period=1 / 750e6, step=20e-12):
    """Divider clock at 750 MHz and an fb edge after each count of clock edges in ratio_counts."""
    stop = (sum(ratio_counts) + 2) * period
    t = np.arange(0, stop, step)
    fbclk = np.where((t % period) < period / 2, 1.8, 0.0)
    fb = np.zeros_like(t)
    edge = period * 0.75            # between clock edges
    for count in ratio_counts:
        fb[(t >= edge) & (t < edge + period)] = 1.8
        edge += count * period
    fb[(t >= edge) & (t < edge + period)] = 1.8
    return t, fbclk, fb


def test_divider_counts_read_each_period():
    t, fbclk, fb = clocks([15, 15, 15])
    assert transistor.divider_counts(t, fbclk, fb, 0.9, 0.0) == [15, 15, 15]
    t, fbclk, fb = clocks([15, 14, 16])
    assert transistor.divider_counts(t, fbclk, fb, 0.9, 0.0) == [15, 14, 16]


def test_worst_count_takes_the_farthest_in_either_order():
    assert transistor.worst_count([15, 14, 15]) == 14
    assert transistor.worst_count([15, 15, 17, 14]) == 17
    assert transistor.worst_count([17, 15, 14]) == 17
    assert transistor.worst_count([15, 15]) == 15
    with pytest.raises(measure.MeasureError):
        transistor.worst_count([])


def test_divider_count_needs_fb_edges():
    t, fbclk, fb = clocks([15])
    with pytest.raises(measure.MeasureError):
        transistor.divider_counts(t, fbclk, np.zeros_like(t), 0.9, 0.0)


def step_wave(change, edge=100e-9):
    t = np.linspace(90e-9, 110e-9, 2001)
    return t, 1.0 + change * (t > edge + 0.2e-9)


def test_correction_sign_follows_error_gain_and_change():
    t, vctrl = step_wave(-2e-3)
    # fb late, negative gain: vctrl falling speeds the ring, the right way
    sign, change = transistor.correction(t, vctrl, 100e-9, 200e-12, -400e6)
    assert sign == 1 and change == pytest.approx(-2e-3, rel=0.01)
    # swapped pump: vctrl rises for a late fb
    t, vctrl = step_wave(2e-3)
    assert transistor.correction(t, vctrl, 100e-9, 200e-12, -400e6)[0] == -1
    # early fb wants vctrl up with a negative gain
    assert transistor.correction(t, vctrl, 100e-9, -200e-12, -400e6)[0] == 1


def test_correction_without_a_change_fails():
    t = np.linspace(90e-9, 110e-9, 2001)
    with pytest.raises(measure.MeasureError):
        transistor.correction(t, np.ones_like(t), 100e-9, 200e-12, -400e6)


def test_window_mean_of_a_ramp_and_a_step():
    t = np.linspace(0, 10e-9, 1001)
    assert measure.window_mean(t, t * 1e9, 2e-9, 4e-9) == pytest.approx(3.0, rel=1e-6)
    assert measure.window_mean(t, (t > 5e-9) * 1.0, 4e-9, 8e-9) == pytest.approx(0.75, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, t, 8e-9, 12e-9)


def test_half_width_of_pulses_from_their_edges():
    rise = np.array([5e-9, 15e-9, 25e-9])
    # a fall before the first rise belongs to no whole pulse
    fall = np.array([1e-9, 5.35e-9, 15.35e-9, 25.35e-9])
    assert delays.half_width(rise, fall) == pytest.approx(175e-12)
    assert delays.half_width(rise, fall[:2] * 0 + np.array([5.2e-9, 15.4e-9])) == pytest.approx(150e-12)
    with pytest.raises(SimulationError):
        delays.half_width(rise[:1], fall)
    with pytest.raises(SimulationError):
        delays.half_width(np.array([]), fall)


# ------------------------------------------------------------------------------
# Behavioural oscillator
# ------------------------------------------------------------------------------

def test_oscillator_without_a_locking_range_fails():
    params = parameters(lock_range=(12e6, 0.0))
    params.pulse_half_s = 150e-12
    with pytest.raises(SimulationError, match="locking range of zero"):
        transistor.standin_lines(params, 11)


def test_bend_points_wrap_after_one_reference_period():
    params = parameters()
    params.fb_bend_s = [1e-12 * h for h in range(15)]
    points = dict(transistor.bend_points(params, 750e6))
    assert points[2 * (1e9 / 1.5e9)] == pytest.approx(2e-12)
    assert points[10.0] == 0.0 == points[-1.0]
    assert points[1e6] == 0.0
    assert transistor.bend_points(parameters(), 750e6) == [(-1.0, 0.0), (1e6, 0.0)]


def test_standin_carries_the_band_curve_and_the_ratio():
    params = parameters()
    params.pulse_half_s = 150e-12
    lines = "\n".join(transistor.standin_lines(params, 11))
    assert "pwl(v(vctrl), -9.25000, 8.500000e+08" in lines
    assert "/ 15 -" in lines
    assert ".subckt settle " in lines and ".ends settle" in lines
    placed = [line.split()[-1] for line in lines.split(".subckt settle")[1].splitlines() if line.startswith("x")]
    assert "ring" not in placed and "fbdiv" not in placed and "tune" not in placed
    assert "pump" in placed and "pulse" in placed and "osc_fb" in placed
    # without a measured pulse width the oscillator cannot place its pull
    params.pulse_half_s = 0.0
    with pytest.raises(SimulationError):
        transistor.standin_lines(params, 11)


def test_standin_pulls_by_the_held_curve():
    params = parameters(lock_range=(12e6, 8e6))
    params.pulse_half_s = 150e-12
    params.held_curve = {"error_cycles": [-0.2, -0.1, 0.0, 0.1, 0.2], "detuning_hz": [-8e6, -5e6, 0.0, 6e6, 12e6]}
    lines = "\n".join(transistor.standin_lines(params, 11))
    # pull in ring cycles per pulse: the detuning times the 10 ns reference period
    assert ("pwl(v(err), -0.250000, 0.000000e+00, -0.200000, -8.000000e-02, -0.100000, -5.000000e-02, "
            "0.000000, 0.000000e+00, 0.100000, 6.000000e-02, 0.200000, 1.200000e-01, 0.250000, 0.000000e+00)") in lines
    # without a curve, the sine of each side, peaking at an eighth of a cycle
    params.held_curve = {}
    lines = "\n".join(transistor.standin_lines(params, 11))
    assert "-0.125000, -8.000000e-02" in lines and "0.125000, 1.200000e-01" in lines


def standalone(params, band, detune_hz, folder, fall_shift=0.0):
    """The oscillator alone, pulsed at 100 MHz by ideal pulses centred at 5 ns + k 10 ns.

    Returns the fb rising edges after 200 ns, each less the centre of the pulse before it.
    """
    lines = transistor.standin_lines(params, band, fall_shift=fall_shift)
    oscillator = lines[:lines.index(".ends osc_fb") + 1]
    curve = params.bands[band]
    vctrl = curve.vctrl_for(750e6 + detune_hz)
    width = 2 * params.pulse_half_s
    deck = "\n".join(["* oscillator alone"] + oscillator + [
        f"vctrl vctrl 0 {vctrl:.6f}",
        f"vinj  inj   0 pulse(0 1.8 {5e-9 - width / 2 - 25e-12:.5e} 50p 50p {width - 50e-12:.5e} 10n)",
        "vdd   vdd   0 1.8",
        "xosc  vctrl inj fb vdd 0 osc_fb",
        ".control", "set wr_singlescale", "set wr_vecnames", "tran 5p 400n 0 5p",
        "wrdata alone.txt v(fb)", "quit", ".endc", ".end"]) + "\n"
    ngspice.run(deck, folder, "alone")
    wave = measure.read_wrdata(folder / "alone.txt")
    edges = measure.crossings(wave["time"], wave["v(fb)"], 0.9, "rise")
    edges = edges[edges > 200e-9]
    return [edge - (5e-9 + 10e-9 * np.floor((edge - 5e-9) / 10e-9)) for edge in edges]


def oscillator_parameters(bend=()):
    params = parameters(lock_range=(12e6, 8e6))
    params.pulse_half_s = 150e-12
    params.injection_offset_s = 30e-12
    params.fb_delay_s = 5e-12
    params.fb_bend_s = list(bend)
    return params


def test_oscillator_holds_the_crossing_the_ring_bench_measured(tmp_path):
    # at zero detuning every fb edge sits a whole number of half periods after
    # the held crossing (pulse centre + offset), plus the fb delay
    half = 1 / 1.5e9
    for position in standalone(oscillator_parameters(), 11, 0.0, tmp_path / "straight"):
        late = (position - 30e-12 - 5e-12) % half
        assert min(late, half - late) < 5e-12
    # a bend of 100 ps at every half period moves each edge by 100 ps
    bent = standalone(oscillator_parameters([100e-12] * 15), 11, 0.0, tmp_path / "bent")
    straight = standalone(oscillator_parameters(), 11, 0.0, tmp_path / "straight")
    assert np.mean(bent) - np.mean(straight) == pytest.approx(100e-12, abs=5e-12)


def test_oscillator_pull_follows_the_load_shift(tmp_path):
    # a pulse that would fall 60 ps later into the ring holds every fb edge 60 ps later
    straight = standalone(oscillator_parameters(), 11, 0.0, tmp_path / "straight")
    shifted = standalone(oscillator_parameters(), 11, 0.0, tmp_path / "shifted", fall_shift=60e-12)
    assert np.mean(shifted) - np.mean(straight) == pytest.approx(60e-12, abs=5e-12)


def test_oscillator_locks_inside_its_range_and_slips_outside(tmp_path):
    params = oscillator_parameters()
    held = standalone(params, 11, 0.8 * 12e6, tmp_path / "fast_in")
    assert max(held) - min(held) < 5e-12
    slipped = standalone(params, 11, 1.3 * 12e6, tmp_path / "fast_out")
    assert max(slipped) - min(slipped) > 100e-12
    held = standalone(params, 11, -0.8 * 8e6, tmp_path / "slow_in")
    assert max(held) - min(held) < 5e-12
    slipped = standalone(params, 11, -1.3 * 8e6, tmp_path / "slow_out")
    assert max(slipped) - min(slipped) > 100e-12


def test_oscillator_holds_the_phase_of_the_measured_curve(tmp_path):
    # 9.6 MHz fast is held 0.16 cycle early by the curve and asin(0.8) / (4 pi) =
    # 0.074 cycle by the sine, so every fb edge comes 0.086 cycle sooner
    sine = standalone(oscillator_parameters(), 11, 0.8 * 12e6, tmp_path / "sine")
    params = oscillator_parameters()
    params.held_curve = {"error_cycles": [-0.2, -0.1, 0.0, 0.1, 0.2], "detuning_hz": [-8e6, -5e6, 0.0, 6e6, 12e6]}
    curved = standalone(params, 11, 0.8 * 12e6, tmp_path / "curve")
    assert max(curved) - min(curved) < 5e-12
    shift = -(0.16 - math.asin(0.8) / (4 * math.pi)) / 750e6
    assert np.mean(curved) - np.mean(sine) == pytest.approx(shift, abs=10e-12)


# ------------------------------------------------------------------------------
# Injection equilibrium of the loop bench
# ------------------------------------------------------------------------------

def equilibrium_figures(monkeypatch, capsys, held_error_ps, trim_failed=False, reversed_pump=False):
    params = parameters(lock_range=(12e6, 8e6))
    params.pump_offset_s = 10e-12
    params.held_curve = {"error_cycles": [-0.2, -0.1, 0.0, 0.1, 0.2], "detuning_hz": [-8e6, -5e6, 0.0, 6e6, 12e6]}
    params.pulse_zero_s, params.pulse_lsb_s = 1.15e-9, 13e-12
    locked = {"trim_failed": trim_failed, "delay_code": 64, "check_failures": 2}
    measured = {"refdiv_s": 0.5e-9, "pump": {"reversed": reversed_pump}}
    monkeypatch.setattr(pll, "presets", lambda corner: (params, measured, locked, FREE))
    monkeypatch.setattr(pll, "settling_run", lambda *arguments: {"phase_error_ps": 1.0})
    monkeypatch.setattr(pll, "transistor_cycles", lambda *arguments: {"held_phase_error_ps": held_error_ps})
    monkeypatch.setattr(pll, "preset_report", lambda *arguments: {})
    pll.loop_bench(None)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {name: float(value) for name, value in printed.items()}


@pytest.mark.parametrize("held_error_ps, signed_mhz", [
    (50.0, 0.03 * 6e6 / 0.1 / 1e6),       # fb 40 ps late past the offset: the loop speeds the ring
    (-30.0, -0.03 * 5e6 / 0.1 / 1e6),     # fb 40 ps early: the ring is slowed, on the slow side
])
def test_equilibrium_is_the_held_detuning_of_the_held_error(monkeypatch, capsys, held_error_ps, signed_mhz):
    figures = equilibrium_figures(monkeypatch, capsys, held_error_ps)
    assert figures["injection_equilibrium_signed_mhz"] == pytest.approx(signed_mhz, rel=1e-6)
    assert figures["injection_equilibrium_mhz"] == pytest.approx(abs(signed_mhz), rel=1e-6)


def test_loop_bench_prints_the_failed_checks_of_its_cosimulation(monkeypatch, capsys):
    assert equilibrium_figures(monkeypatch, capsys, 50.0)["sequencer_check_failures"] == 2


def test_reversed_pump_makes_the_settling_run_alone(monkeypatch, capsys):
    def no_cycles(*arguments):
        raise AssertionError("transistor cycles run with a reversed pump")

    monkeypatch.setattr(pll, "transistor_cycles", no_cycles)
    params = parameters(lock_range=(12e6, 8e6))
    locked = {"trim_failed": False, "delay_code": 64, "check_failures": 0}
    measured = {"refdiv_s": 0.5e-9, "pump": {"reversed": True}}
    monkeypatch.setattr(pll, "presets", lambda corner: (params, measured, locked, FREE))
    monkeypatch.setattr(pll, "settling_run", lambda *arguments: {"phase_error_ps": 5000.0})
    monkeypatch.setattr(pll, "preset_report", lambda *arguments: {})
    pll.loop_bench(None)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_error_ps"]) == 5000.0
    assert float(printed["delay_code"]) == 64
    assert "held_phase_error_ps" not in printed and "injection_equilibrium_mhz" not in printed


def test_pump_the_right_way_round_runs_the_cycles(monkeypatch, capsys):
    assert "held_phase_error_ps" in equilibrium_figures(monkeypatch, capsys, 50.0, reversed_pump=False)


def checked(*verdicts):
    return {"checks": [{"name": f"check{index}", "passed": verdict, "detail": ""}
                       for index, verdict in enumerate(verdicts)]}


@pytest.mark.parametrize("verdicts, failed", [
    ((True, False, True), 1), ((False, True, False), 2), ((True,), 0), ((False,), 1),
])
def test_failed_checks_are_counted(verdicts, failed):
    assert len(pll.failed_checks(checked(*verdicts), "lock", 15)) == failed


@pytest.mark.parametrize("result", [
    {}, {"checks": []}, {"checks": None}, {"checks": [{"name": "locked"}]},
    {"checks": [{"name": "locked", "passed": "yes"}]}, {"checks": ["locked"]},
])
def test_a_cosimulation_without_sound_checks_fails(result):
    with pytest.raises(pll.BenchError):
        pll.failed_checks(result, "lock", 15)


def test_sequencer_run_counts_its_failures(monkeypatch, tmp_path, capsys):
    corner = type("Corner", (), {"folder": tmp_path})()
    monkeypatch.setattr(pll.cosim, "run", lambda *arguments, **options: checked(False, True, False))
    assert pll.sequencer_run(None, corner, "lock")["check_failures"] == 2
    assert capsys.readouterr().err.count("sequencer check failed") == 2


def test_equilibrium_past_the_slip_point_reads_the_locking_range(monkeypatch, capsys):
    # 400 ps is 0.3 cycle, which no pulse can hold
    figures = equilibrium_figures(monkeypatch, capsys, 410.0)
    assert figures["injection_equilibrium_mhz"] == pytest.approx(12.0, rel=1e-6)


def test_no_equilibrium_without_injection(monkeypatch, capsys):
    figures = equilibrium_figures(monkeypatch, capsys, 50.0, trim_failed=True)
    assert "injection_equilibrium_mhz" not in figures


def test_loop_bench_runs_the_refined_code_once(monkeypatch, capsys):
    # 13 ps a code: fb 39 ps late at code 64 moves the code to 61, where it holds 0
    params = parameters(lock_range=(12e6, 8e6))
    params.pulse_zero_s, params.pulse_lsb_s = 1.15e-9, 13e-12
    locked = {"trim_failed": False, "delay_code": 64, "check_failures": 0}
    runs = []

    def cycles(params, corner, locked, vctrl, refdiv, delay=None, name="cycles"):
        code = locked["delay_code"] if delay is None else delay
        runs.append((code, name))
        return {"held_phase_error_ps": 13.0 * (code - 61)}

    settled = []
    monkeypatch.setattr(pll, "presets", lambda corner: (params, {"refdiv_s": 0.5e-9, "pump": {"reversed": False}}, locked, FREE))
    monkeypatch.setattr(pll, "settling_run",
                        lambda params, corner, locked, *rest: settled.append(locked["delay_code"]) or {})
    monkeypatch.setattr(pll, "transistor_cycles", cycles)
    monkeypatch.setattr(pll, "preset_report", lambda *arguments: {"delay_code": 64})
    pll.loop_bench(None)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert runs == [(64, "cycles"), (61, "cycles_refined")]
    # the settling run goes at the moved code, as the part's trim would leave it
    assert settled == [61]
    assert float(printed["delay_code"]) == 61 and float(printed["model_delay_code"]) == 64
    assert float(printed["model_held_phase_error_ps"]) == pytest.approx(39.0)
    assert float(printed["held_phase_error_ps"]) == 0.0


def test_integer_span_from_the_sequencer_trace():
    # LOCK entered twice (a relock), TRIM 4.08 us after the last entry
    states = [(5.0, 0), (55.0, 2), (2095.0, 3), (9000.0, 5), (11000.0, 3), (14305.0, 5), (18385.0, 6),
              (22745.0, 7)]
    assert pll.integer_span(states) == pytest.approx(4.08e-6 + pll.LOOP_SETTLE, abs=1e-12)


@pytest.mark.parametrize("states", [[], [(5.0, 0), (14305.0, 5)], [(5.0, 0), (18385.0, 6), (19000.0, 5)]])
def test_integer_span_needs_lock_then_trim(states):
    with pytest.raises(pll.BenchError):
        pll.integer_span(states)



def pulse_wave(fall_at):
    """ref_in rising at 5 ns + k 10 ns and inj pulses falling fall_at after each."""
    t = np.arange(0, 40e-9, 1e-12)
    phase = (t - 5e-9) % 10e-9
    ref = np.where((t >= 5e-9) & (phase < 5e-9), 1.8, 0.0)
    inj = np.where((t >= 5e-9) & (phase > fall_at - 300e-12) & (phase < fall_at), 1.8, 0.0)
    return {"time": t, "v(ref_in)": ref, "v(inj)": inj}


def test_load_shift_reads_the_ring_fall_less_the_lumped_one(monkeypatch, tmp_path):
    falls = {"ring": 2.35e-9, "lumped": 2.30e-9}
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name, **kw: "")
    monkeypatch.setattr(measure, "read_wrdata", lambda path: pulse_wave(falls[path.parent.name]))
    corner = ngspice.Corner("tt", 1.8, 27, "header.spice", "cells.spice", tmp_path)
    assert delays.load_shift(corner, 64, "10f") == pytest.approx(50e-12, abs=2e-12)
    falls.update(ring=2.30e-9, lumped=2.35e-9)
    assert delays.load_shift(corner, 64, "10f") == pytest.approx(-50e-12, abs=2e-12)


def test_pulse_path_puts_the_load_in_place_of_the_ring():
    ring = delays.next_stages(1.8)
    lumped = delays.next_stages(1.8, "10f")
    assert any(line.startswith("xring") for line in ring)
    assert not any(line.startswith(("xring", "+", "iring", "vctrl")) for line in lumped)
    assert lumped[-1].split() == ["cinj", "inj", "0", "10f"]
    assert lumped[:-1] == ring[:len(lumped) - 1]


def test_load_shift_needs_whole_pulses(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name, **kw: "")
    flat = {"time": np.linspace(0, 40e-9, 100), "v(ref_in)": np.zeros(100), "v(inj)": np.zeros(100)}
    monkeypatch.setattr(measure, "read_wrdata", lambda path: flat)
    corner = ngspice.Corner("tt", 1.8, 27, "header.spice", "cells.spice", tmp_path)
    with pytest.raises(SimulationError):
        delays.load_shift(corner, 64, "10f")
