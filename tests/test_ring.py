# ==============================================================================
# test_ring.py  oscillator bench arithmetic and the pump table
# ==============================================================================

import pathlib

import numpy as np
import pytest

from nonivo import injection, ring
from nonivo import measure
from nonivo.ngspice import SimulationError
from scripts import pump_table

CASES = pathlib.Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------

def table(values):
    """values: {band: (f at window bottom, f at window top)}, every other band repeats the last."""
    filled = {}
    last = None
    for band in ring.BANDS:
        last = values.get(band, last)
        low, high = last
        filled[(band, "low")] = low
        filled[(band, "high")] = high
    return filled


def test_overlap_picks_the_worst_pair_in_either_order():
    # band 0 to 1 overlaps 10 %, band 1 to 2 only 2 %
    first = table({0: (1000, 800), 1: (880, 700), 2: (714, 600), 3: (620, 500)})
    assert ring.overlap(first) == pytest.approx(2.0)
    # the same pairs the other way round along the bank
    second = table({0: (1000, 700), 1: (714, 600), 2: (660, 500)})
    assert ring.overlap(second) == pytest.approx(2.0)


def test_overlap_gap_is_negative():
    gap = table({0: (1000, 800), 1: (760, 600), 2: (640, 500)})
    assert ring.overlap(gap) == pytest.approx(-5.0)


def test_largest_step_in_either_order():
    steps = table({0: (1000, 800), 1: (960, 770), 2: (900, 720), 3: (880, 700)})
    assert ring.largest_step(steps) == pytest.approx(100 * (960 / 900 - 1))
    steps = table({0: (1000, 800), 1: (930, 740), 2: (900, 720), 3: (880, 700)})
    assert ring.largest_step(steps) == pytest.approx(100 * (1000 / 930 - 1))


def test_lock_position_known_value():
    assert ring.lock_position(900, 600, 750) == pytest.approx(0.5)
    assert ring.lock_position(900, 600, 840) == pytest.approx(0.2)


def test_lock_band_takes_the_central_band():
    bands = table({0: (1000, 800), 1: (900, 620), 2: (760, 560), 3: (600, 400)})
    assert ring.lock_band(bands) == 1


def test_lock_band_follows_the_target():
    bands = table({0: (1000, 800), 1: (900, 620), 2: (760, 560), 3: (600, 400)})
    assert ring.lock_band(bands, 650) == 2
    assert ring.lock_band(bands, 550) == 3


def test_lock_band_fails_when_no_band_brackets():
    with pytest.raises(SimulationError):
        ring.lock_band(table({0: (700, 600)}))


def test_segment_plan_gives_slower_bands_longer_segments():
    plan = ring.segment_plan([0, 31, 63], 1000.0, 400.0)
    lengths = [stop - start for _, start, stop, _ in plan]
    assert lengths[0] < lengths[1] < lengths[2]
    assert plan[2][3] == pytest.approx(2.5)
    assert all(plan[i][2] == pytest.approx(plan[i + 1][1]) for i in range(2))


def test_band_pwl_steps_each_bit():
    lines = ring.band_pwl([(5, 0.0), (2, 10e-9)], 1.8)
    assert lines[0].endswith("pwl(0.00000e+00 1.8 1.00000e-08 1.8 1.02000e-08 0)")
    assert lines[1].endswith("pwl(0.00000e+00 0 1.00000e-08 0 1.02000e-08 1.8)")
    assert lines[2].endswith("pwl(0.00000e+00 1.8 1.00000e-08 1.8 1.02000e-08 0)")
    assert len(lines) == 6


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

def test_window_bottom_known_crossing():
    vctrl = np.linspace(0.3, 1.3, 101)
    biasn = vctrl - 0.55
    assert ring.window_bottom(vctrl, biasn) == pytest.approx(0.75)


def test_window_bottom_fails_without_a_crossing():
    vctrl = np.linspace(0.3, 1.3, 11)
    with pytest.raises(measure.MeasureError):
        ring.window_bottom(vctrl, vctrl - 1.2)
    with pytest.raises(measure.MeasureError):
        ring.window_bottom(vctrl, vctrl + 0.2)


def test_window_bottom_fails_on_garbled_input():
    vctrl = np.linspace(0.3, 1.3, 11)
    biasn = vctrl - 0.55
    biasn[4] = np.nan
    with pytest.raises(measure.MeasureError):
        ring.window_bottom(vctrl, biasn)
    with pytest.raises(measure.MeasureError):
        ring.window_bottom(vctrl, biasn[:5])


def test_read_sweep_known_file():
    vctrl, biasn = ring.read_sweep(CASES / "ring_sweep.txt", "v(biasn)")
    assert ring.window_bottom(vctrl, biasn) == pytest.approx(0.75)


def test_read_sweep_garbled_or_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        ring.read_sweep(CASES / "ring_sweep_garbled.txt", "v(biasn)")
    with pytest.raises(measure.MeasureError):
        ring.read_sweep(CASES / "ring_sweep.txt", "v(vctrl)")
    with pytest.raises(measure.MeasureError):
        ring.read_sweep(tmp_path / "absent.txt", "v(biasn)")


# ------------------------------------------------------------------------------
# Gain, spread and pushing
# ------------------------------------------------------------------------------

def test_fit_points_span_and_window():
    points = ring.fit_points(1.0, (0.75, 1.25))
    assert points[0] == pytest.approx(0.94) and points[-1] == pytest.approx(1.06)
    assert len(points) == 5
    assert ring.fit_points(0.76, (0.75, 1.25))[0] == pytest.approx(0.75)
    assert ring.fit_points(1.24, (0.75, 1.25))[-1] == pytest.approx(1.25)


def test_fit_gain_known_line_and_sign():
    volts = [0.94, 0.97, 1.0, 1.03, 1.06]
    freqs = [750 - 400 * (v - 1.0) for v in volts]
    slope, vlock = ring.fit_gain(volts, freqs, 738)
    assert slope == pytest.approx(-400)
    assert vlock == pytest.approx(1.03)
    slope, _ = ring.fit_gain(volts, [750 + 400 * (v - 1.0) for v in volts], 750)
    assert slope == pytest.approx(400)


def test_fit_gain_needs_five_points_over_100_mv():
    with pytest.raises(measure.MeasureError):
        ring.fit_gain([0.9, 1.0, 1.1], [760, 750, 740], 750)
    with pytest.raises(measure.MeasureError):
        ring.fit_gain([0.98, 0.99, 1.0, 1.01, 1.02], [758, 754, 750, 746, 742], 750)
    with pytest.raises(measure.MeasureError):
        ring.fit_gain([0.94, 0.97, 1.0, 1.03, 1.06], [760, 755, np.nan, 745, 740], 750)


def test_loop_gain_spread_known_and_either_order():
    codes = {(11, 15): 5, (20, 13): 5}
    fits = {15: {"band": 11, "kvco": -375.0}, 13: {"band": 20, "kvco": -390.0}}
    # 30 uA x 375 / 15 is nominal, 30 x 390 / 13 is 20 % high
    assert ring.loop_gain_spread(fits, codes) == pytest.approx(20.0)
    fits = {13: {"band": 20, "kvco": -390.0}, 15: {"band": 11, "kvco": -375.0}}
    assert ring.loop_gain_spread(fits, codes) == pytest.approx(20.0)
    fits = {15: {"band": 11, "kvco": -187.5}}
    assert ring.loop_gain_spread(fits, codes) == pytest.approx(50.0)


def test_loop_gain_spread_missing_entry_fails():
    with pytest.raises(KeyError):
        ring.loop_gain_spread({15: {"band": 12, "kvco": -375.0}}, {(11, 15): 5})


def test_pushing_takes_the_worse_side_in_either_order():
    assert ring.pushing((745.0, 750.0, 753.0), 0.05) == pytest.approx(0.1)
    assert ring.pushing((747.0, 750.0, 755.0), 0.05) == pytest.approx(0.1)
    assert ring.pushing((755.0, 750.0, 745.0), 0.05) == pytest.approx(0.1)


# ------------------------------------------------------------------------------
# Locking range
# ------------------------------------------------------------------------------

def test_bisection_trials_and_narrowing():
    assert ring.bisection_trials(0, 32, 3) == [8, 16, 24]
    assert ring.narrow(0, 32, [8, 16, 24], [True, False, False]) == (8, 16)
    assert ring.narrow(0, 32, [8, 16, 24], [True, True, True]) == (24, 32)
    assert ring.narrow(0, 32, [8, 16, 24], [False, True, True]) == (0, 8)


def test_bisect_lock_finds_each_side_to_the_resolution():
    reach = {"fast": 9.3, "slow": 12.7}

    def judge(pending):
        return {side: [offset <= reach[side] for offset in offsets] for side, offsets in pending.items()}

    found = ring.bisect_lock(judge)
    for side in reach:
        assert reach[side] - ring.LOCK_RESOLUTION_MHZ <= found[side] <= reach[side]


def test_bisect_lock_swapped_sides():
    reach = {"fast": 12.7, "slow": 9.3}

    def judge(pending):
        return {side: [offset <= reach[side] for offset in offsets] for side, offsets in pending.items()}

    found = ring.bisect_lock(judge)
    assert found["fast"] > 12 and found["slow"] < 9.5


def test_bisect_lock_short_answer_fails():
    with pytest.raises(measure.MeasureError):
        ring.bisect_lock(lambda pending: {side: [True] for side in pending})


def ring_wave(frequency, stop=200e-9, step=10e-12, jump=None):
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * t
    if jump is not None:
        phase = phase + np.where(t > jump, 0.3, 0.0)
    diff = 0.4 * np.sin(phase)
    return {"time": t, "v(p0)": 1.4 + diff / 2, "v(n0)": 1.4 - diff / 2}


def test_held_phase_known_lock_and_slip():
    assert ring.held_phase(ring_wave(750e6), 200e-9)
    assert not ring.held_phase(ring_wave(752e6), 200e-9)
    assert not ring.held_phase(ring_wave(750e6, jump=150e-9), 200e-9)
    # 700 MHz also meets every other edge, but it is not the target
    assert not ring.held_phase(ring_wave(700e6), 200e-9)


def test_held_phase_too_short_fails():
    with pytest.raises(measure.MeasureError):
        ring.held_phase(ring_wave(750e6, stop=40e-9), 40e-9)


def fake_injection(monkeypatch, tuning, vlock=0.95, dead=False):
    """Replaces the runs behind injection_figures; tuning in MHz/V, calls records what reached them."""
    calls = {}

    def transient_runs(corner, runs, stop_ns, injection, name, workers=ring.INJECTION_WORKERS, **options):
        calls["gain_workers"] = workers
        waves = {label: ring_wave((ring.TARGET_MHZ + tuning * (vctrl - vlock)) * 1e6, stop=30e-9, step=2e-12)
                 for label, _, vctrl in runs}
        if dead:
            waves[runs[-1][0]]["v(n0)"] = waves[runs[-1][0]]["v(p0)"]
        return waves

    def ramp_figures(corner, band, fit, workers):
        calls["fit"], calls["ramp_workers"] = fit, workers
        return {"lock_range_fast_mhz": 8.5, "lock_range_slow_mhz": 11.0, "injection_offset_ps": 40.0,
                "clock_offsets_s": [0.1e-9, 0.8e-9], "ramp_mhz_per_period": 0.4, "sides": {},
                "held_curve": {"error_cycles": [-0.1, 0.0, 0.08], "detuning_hz": [-11e6, 0.0, 8.5e6]}}

    def pushing_runs(corner, band, vctrl, workers):
        calls["push_vctrl"], calls["push_workers"] = vctrl, workers
        return [747.0, 750.0, 755.0], {}

    monkeypatch.setattr(ring, "window", lambda corner: (0.75, 1.25))
    monkeypatch.setattr(ring, "transient_runs", transient_runs)
    monkeypatch.setattr(injection, "ramp_figures", ramp_figures)
    monkeypatch.setattr(ring, "locking_range", lambda *arguments: pytest.fail("the bisection ran"))
    monkeypatch.setattr(ring, "pushing_runs", pushing_runs)
    return calls


def test_injection_figures_fit_sides_and_workers(monkeypatch):
    calls = fake_injection(monkeypatch, -400.0)
    figures = ring.injection_figures(None, 11, 0.97)
    assert calls["fit"]["kvco"] == pytest.approx(-400.0, rel=0.01)
    assert calls["fit"]["vlock"] == pytest.approx(0.95, abs=0.002)
    assert calls["push_vctrl"] == calls["fit"]["vlock"]
    assert figures["lock_range_fast_mhz"] == 8.5
    assert figures["lock_range_slow_mhz"] == 11.0
    assert figures["pushing_mhz_per_mv"] == pytest.approx(0.1)
    assert figures["injection_offset_ps"] == pytest.approx(40.0)
    assert figures["clock_offsets_s"] == [0.1e-9, 0.8e-9]
    assert figures["held_curve"]["detuning_hz"] == [-11e6, 0.0, 8.5e6]
    assert figures["ramp_mhz_per_period"] == 0.4
    assert "sides" not in figures
    assert max(calls["gain_workers"], calls["ramp_workers"], calls["push_workers"]) <= 2


def pulsed_ring(offset, stop=200e-9, step=2e-12, missing_after=None):
    """Ring at 750 MHz with 300 ps pulses every 10 ns, each centred offset before a crossing."""
    wave = ring_wave(750e6, stop=stop, step=step)
    t = wave["time"]
    # crossings of 0.4 sin(2 pi f t) fall at k / (2 f); the pulses sit 7.5 cycles apart
    centres = np.arange(1, stop / 10e-9) * 10e-9 - offset
    pulse = np.zeros_like(t)
    for centre in centres:
        if missing_after is None or centre < missing_after:
            pulse[np.abs(t - centre) < 150e-12] = 1.8
    return {**wave, "v(inj)": pulse}


def test_crossing_offset_reads_a_known_offset_of_either_sign():
    assert ring.crossing_offset(pulsed_ring(40e-12), 1.8, 100e-9) == pytest.approx(40e-12, abs=2e-12)
    assert ring.crossing_offset(pulsed_ring(-90e-12), 1.8, 100e-9) == pytest.approx(-90e-12, abs=2e-12)


def test_crossing_offset_without_pulses_fails():
    with pytest.raises(measure.MeasureError):
        ring.crossing_offset(pulsed_ring(40e-12, missing_after=120e-9), 1.8, 100e-9)
    stopped = pulsed_ring(40e-12)
    stopped["v(n0)"] = stopped["v(p0)"]
    with pytest.raises(measure.MeasureError):
        ring.crossing_offset(stopped, 1.8, 100e-9)


def test_injection_figures_stopped_ring_fails(monkeypatch):
    fake_injection(monkeypatch, -400.0, dead=True)
    with pytest.raises(measure.MeasureError):
        ring.injection_figures(None, 11, 0.97)


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

def test_window_distance_inside_and_outside():
    volts = [0.75, 0.875, 1.0, 1.125, 1.25]
    freqs = [850, 800, 750, 700, 650]
    assert ring.window_distance(volts, freqs, 750, (0.75, 1.25)) == pytest.approx(0.25)
    assert ring.window_distance(volts, freqs, 830, (0.75, 1.25)) == pytest.approx(0.05)
    # beyond the window, placed on the nearer segment and negative
    assert ring.window_distance(volts, freqs, 870, (0.75, 1.25)) == pytest.approx(-0.05)
    assert ring.window_distance(volts, freqs, 630, (0.75, 1.25)) == pytest.approx(-0.05)


def test_window_distance_order_of_points():
    volts = [1.25, 1.125, 1.0, 0.875, 0.75]
    freqs = [650, 700, 750, 800, 850]
    assert ring.window_distance(volts, freqs, 830, (0.75, 1.25)) == pytest.approx(0.05)


def test_window_distance_non_monotonic_fails():
    with pytest.raises(measure.MeasureError):
        ring.window_distance([0.75, 1.0, 1.25], [800, 820, 700], 750, (0.75, 1.25))


# ------------------------------------------------------------------------------
# Pump table
# ------------------------------------------------------------------------------

def test_best_code_nominal_and_factor_two():
    assert pump_table.best_code([-375.0], 15) == 5
    assert pump_table.best_code([-750.0], 15) == 2
    assert pump_table.best_code([-375.0 * 11 / 15], 11) == 5


def test_best_code_takes_the_worst_in_either_order():
    both = pump_table.best_code([-300.0, -450.0], 15)
    assert both == pump_table.best_code([-450.0, -300.0], 15)
    assert both in (5, 6)
    with pytest.raises(ValueError):
        pump_table.best_code([], 15)


def test_fill_takes_the_nearest_band():
    used = {(10, 11): 3, (20, 11): 7, (5, 13): 4, (40, 15): 6}
    table = pump_table.fill(used)
    assert table[(0, 11)] == 3 and table[(14, 11)] == 3 and table[(16, 11)] == 7 and table[(63, 11)] == 7
    assert table[(15, 11)] == 3
    assert all(table[(band, 13)] == 4 for band in ring.BANDS)
    assert len(table) == 3 * len(ring.BANDS)


def test_fill_without_a_ratio_fails():
    with pytest.raises(ValueError):
        pump_table.fill({(10, 11): 3, (5, 13): 4})


def test_generated_files_agree():
    from nonivo import pump_table as generated
    text = (pathlib.Path(__file__).parent.parent / "rtl" / "pump_table.svh").read_text()
    assert "generated by scripts/pump_table.py, do not edit" in text
    for (band, ratio), code in generated.PUMP_CODE.items():
        assert f"{{2'd{pump_table.RATIO_SELECT[ratio]}, 6'd{band}}}: pump_code = 4'd{code};" in text
    assert len(generated.PUMP_CODE) == 3 * len(ring.BANDS)


def test_clock_offsets_place_each_edge_after_the_last_held_crossing():
    wave = pulsed_ring(40e-12)
    t = wave["time"]
    # divider clock: a rising edge 0.3 ns after every ring cycle's rising crossing
    period = 1 / 750e6
    wave["v(out1)"] = np.where(((t - 0.3e-9) % period) < period / 2, 1.8, 0.0)
    offsets = ring.clock_offsets(wave, 1.8, 100e-9, 40e-12)
    # held crossings sit on k T/2, so every edge is 0.3 ns past one of them
    late = [(x - 0.3e-9) % (period / 2) for x in offsets]
    assert max(min(v, period / 2 - v) for v in late) < 3e-12
    assert len(offsets) >= 8
    assert max(offsets) < 10e-9 + 1e-12 and min(offsets) > 0


def test_clock_offsets_without_a_clock_fail():
    wave = pulsed_ring(40e-12)
    wave["v(out1)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        ring.clock_offsets(wave, 1.8, 100e-9, 40e-12)
