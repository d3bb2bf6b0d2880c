# ==============================================================================
# test_plant.py  time-step plant against known answers
# ==============================================================================

import copy
import dataclasses
import math

import numpy as np
import pytest

from model import plant
from model.parameters import BandCurve, Parameters
from nonivo.ngspice import repository_path

TT = Parameters.from_json(repository_path("tests/cases/plant_tt.json"))
ALIGNED = round(plant.sequencer_code(52))     # the sequencer's code at the tt set's alignment


def flat_ring(frequency):
    """tt parameters with one band at a fixed frequency, whatever vctrl."""
    parameters = copy.deepcopy(TT)
    parameters.bands = {0: BandCurve([0.0, parameters.vdd], [frequency, frequency])}
    return parameters


def drift_ps(errors, start, stop):
    window = [e for t, e, _ in errors if start <= t < stop]
    return (max(window) - min(window)) * 1e12


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

def test_filter_step_matches_closed_form():
    # 20 uA for 1 us: 20 pC on 74.4 pF plus I R C1 / (C1 + C2) shared back onto C2
    loop_filter = plant.Filter(10e3, 72e-12, 2.4e-12, 0.5, 1.8)
    loop_filter.advance(1e-6, 20e-6)
    assert loop_filter.vctrl - 0.5 == pytest.approx(0.45613, rel=1e-3)


def test_filter_sink_lowers_vctrl():
    loop_filter = plant.Filter(10e3, 72e-12, 2.4e-12, 1.0, 1.8)
    loop_filter.advance(10e-9, -20e-6)
    assert loop_filter.vctrl < 1.0


def test_preset_settles_with_one_microsecond():
    loop_filter = plant.Filter(10e3, 72e-12, 2.4e-12, 0.8, 1.8)
    loop_filter.advance(1e-6, 0.0, preset_target=1.0)
    assert loop_filter.vctrl == pytest.approx(1.0 - 0.2 * math.exp(-1), abs=1e-6)


def test_filter_rejects_a_negative_resistor():
    with pytest.raises(plant.PlantError):
        plant.Filter(-10e3, 72e-12, 2.4e-12, 1.0, 1.8)


# ------------------------------------------------------------------------------
# Ring frequency
# ------------------------------------------------------------------------------

def test_frequency_from_the_band_curve():
    ring = plant.Plant(TT)
    ring.set_controls(bias_en=1, ring_en=1, band=4)
    assert ring.frequency(0.99) == pytest.approx(750e6, rel=1e-4)
    # negative gain: 0.1 V higher is 8% slower
    assert ring.frequency(1.09) == pytest.approx(690e6, rel=1e-3)


def test_missing_band_is_interpolated_in_log_frequency():
    parameters = copy.deepcopy(TT)
    parameters.bands = {2: TT.bands[2], 6: TT.bands[6]}
    expected = math.sqrt(TT.bands[2].frequency(1.0) * TT.bands[6].frequency(1.0))
    assert plant.band_frequency(parameters, 4, 1.0) == pytest.approx(expected, rel=1e-9)


def test_no_band_curve_fails():
    parameters = copy.deepcopy(TT)
    parameters.bands = {}
    with pytest.raises(plant.PlantError):
        plant.band_frequency(parameters, 3, 1.0)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def test_locked_loop_at_zero_error_stays_there():
    run = plant.run_from_presets(TT, 15, 4, 3, 0.99, 2e-6, phase_error_s=0.0)
    assert np.max(np.abs(run["phase_error"])) < 2e-12
    assert np.max(np.abs(run["vctrl"] - 0.99)) < 1e-3


@pytest.mark.parametrize("step, direction", [(1e-9, -1), (-1e-9, +1)])
def test_phase_step_settles_with_the_right_sign(step, direction):
    run = plant.run_from_presets(TT, 15, 4, 3, 0.99, 4e-6, phase_error_s=step)
    assert run["phase_error"][0] == pytest.approx(step, abs=5e-12)
    # fb late: the pump sinks, vctrl falls and the ring speeds up
    assert direction * (run["vctrl"][2] - 0.99) > 5e-3
    assert abs(run["phase_error"][-1]) < 0.05 * abs(step)


def test_ratio_outside_the_plan_fails():
    with pytest.raises(plant.PlantError):
        plant.Plant(TT, ratio=12)


def test_unknown_control_fails():
    ring = plant.Plant(TT)
    with pytest.raises(plant.PlantError):
        ring.set_controls(pump_enable=1)


def test_ratio_bits_without_a_ratio_fail():
    ring = plant.Plant(TT)
    with pytest.raises(plant.PlantError):
        ring.set_controls(ratio=0b110)


def test_zero_stop_time_fails():
    with pytest.raises(plant.PlantError):
        plant.run_from_presets(TT, 15, 4, 3, 0.99, 0.0)


# ------------------------------------------------------------------------------
# Injection locking range
# ------------------------------------------------------------------------------

def injected_drift(offset_hz):
    """Phase wander at the PFD from 3 to 7 us, pump held, injection on.

    Just outside the range the ring slips slowly (an Adler beat), so the span is long.
    """
    parameters = flat_ring(750e6 + offset_hz)
    ring = plant.Plant(parameters, reference=plant.Reference(100e6, 8e-6))
    ring.set_controls(bias_en=1, ring_en=1, pump_en=0, pump_pre=0, refdiv_rst=0, mux_rst=0,
                      band=0, pcode=3, dcode=ALIGNED, inj_en=1)
    ring.align(0.0)
    ring.run_until(7e-6)
    return drift_ps(ring.phase_errors(), 3e-6, 7e-6)


@pytest.mark.parametrize("offset_hz, locks", [
    (0.9 * 5.3e6, True), (1.1 * 5.3e6, False),      # ring faster, 5.3 MHz range
    (-0.9 * 0.5e6, True), (-1.1 * 0.5e6, False),    # ring slower, 0.5 MHz range
    (1.1 * 0.5e6, True),                            # the slow range must not apply when fast
])
def test_locking_range_edge(offset_hz, locks):
    drift = injected_drift(offset_hz)
    if locks:
        assert drift < 20
    else:
        assert drift > 1000


# held past the sine's peak: slips at 0.2 cycle and 5.3 MHz fast, 0.15 cycle and 0.5 MHz slow
CURVE = {"error_cycles": [-0.15, -0.05, 0.0, 0.1, 0.2], "detuning_hz": [-0.5e6, -0.3e6, 0.0, 2.5e6, 5.3e6]}


def pulled(parameters, error):
    """Crossing error in cycles after one pulse that finds the crossing error cycles early."""
    ring = plant.Plant(parameters)
    ring.set_controls(bias_en=1, ring_en=1, band=4)
    ring.theta = 30.0 + error
    ring._inject()
    return ring.theta - 30.0


@pytest.mark.parametrize("error, after", [
    (0.05, 0.05 - 1.25e6 * 10e-9),       # fast side, inside the curve
    (0.15, 0.15 - 3.9e6 * 10e-9),
    (-0.1, -0.1 + 0.4e6 * 10e-9),        # slow side
    (0.225, 0.225 - 2.65e6 * 10e-9),     # past the slip point, half way down to zero
])
def test_pulse_pulls_by_the_held_detuning_of_the_curve(error, after):
    parameters = dataclasses.replace(TT, held_curve=CURVE)
    assert pulled(parameters, error) == pytest.approx(after, rel=1e-9)


def test_pulse_pull_is_capped_at_one_and_a_half_errors():
    steep = {"error_cycles": [-0.15, 0.0, 0.2], "detuning_hz": [-0.5e6, 0.0, 53e6]}
    parameters = dataclasses.replace(TT, held_curve=steep)
    # 0.01 cycle holds 2.65 MHz, a pull of 0.0265 cycle, which the cap holds to 0.015
    assert pulled(parameters, 0.01) == pytest.approx(0.01 - 0.015, rel=1e-9)


def test_pulse_without_a_curve_follows_the_sine():
    assert pulled(TT, 0.05) == pytest.approx(0.05 - 5.3e6 * math.sin(0.2 * math.pi) * 10e-9, rel=1e-9)
    assert pulled(TT, -0.05) == pytest.approx(-0.05 + 0.5e6 * math.sin(0.2 * math.pi) * 10e-9, rel=1e-9)


def edge_at(offset, narrow, half_periods=8):
    """Plant after one reference edge offset ring cycles after the edge its divider expects."""
    ring = plant.Plant(TT)
    ring.set_controls(bias_en=1, ring_en=1, band=4, inj_en=1, inj_narrow=int(narrow))
    f = ring.frequency()
    ring.theta = 7.5 * half_periods + offset + f * (TT.fb_delay_s - TT.refdiv_s)
    ring.t = 1e-6
    ring._reference_edge(1)
    return ring


@pytest.mark.parametrize("offset, narrow, passed", [
    (0.3, True, True), (-0.45, True, True),
    (-0.75, True, False),                        # an edge 1 ns early at 750 MHz
    (0.6, True, False),
    (0.75, False, True), (-0.95, False, True),   # the wide window
    (1.2, False, False), (-1.2, True, False),    # outside both
])
@pytest.mark.parametrize("half_periods", [8, 9])
def test_narrow_window_passes_only_edges_near_the_expected_one(offset, narrow, passed, half_periods):
    ring = edge_at(offset, narrow, half_periods)
    assert ring.edge_offset() == pytest.approx(offset, abs=1e-9)
    pulses = [event for event in ring.queue if event[2] == "inject"]
    assert len(pulses) == int(passed)
    assert ring.blocked_times == ([1e-6] if narrow and not passed and abs(offset) <= 1 else [])


def test_narrow_window_keeps_every_pulse_of_a_held_ring():
    # 0.9 of the fast range holds the crossing 0.089 cycle early, inside the window
    parameters = flat_ring(750e6 + 0.9 * 5.3e6)
    ring = plant.Plant(parameters, reference=plant.Reference(100e6, 8e-6))
    ring.set_controls(bias_en=1, ring_en=1, pump_en=0, pump_pre=0, refdiv_rst=0, mux_rst=0,
                      band=0, pcode=3, dcode=ALIGNED, inj_en=1, inj_narrow=1)
    ring.align(0.0)
    ring.run_until(7e-6)
    assert not ring.blocked_times
    assert len(ring.injection_times) > 600
    assert drift_ps(ring.phase_errors(), 3e-6, 7e-6) < 20


def curved_hold(offset_hz):
    """Mean PFD error from 3 to 7 us and its wander, pump held, injection on, with the curve."""
    parameters = dataclasses.replace(flat_ring(750e6 + offset_hz), held_curve=CURVE)
    ring = plant.Plant(parameters, reference=plant.Reference(100e6, 8e-6))
    ring.set_controls(bias_en=1, ring_en=1, pump_en=0, pump_pre=0, refdiv_rst=0, mux_rst=0,
                      band=0, pcode=3, dcode=ALIGNED, inj_en=1)
    ring.align(0.0)
    ring.run_until(7e-6)
    window = [e for t, e, _ in ring.phase_errors() if 3e-6 <= t < 7e-6]
    return float(np.mean(window)), (max(window) - min(window)) * 1e12


def test_curve_holds_past_the_sines_peak_and_slips_past_its_own():
    centred, _ = curved_hold(0.0)
    shift, wander = curved_hold(0.9 * 5.3e6)
    assert wander < 20
    # 4.77 MHz is held 0.18 cycle early, where the sine would slip at 0.125. The
    # pulse pulls it back by 4.77 MHz x 10 ns, and fb comes 8.92 ns after the pulse.
    held = 0.1 + 0.1 * (0.9 * 5.3e6 - 2.5e6) / 2.8e6
    expected = -(held - 0.9 * 5.3e6 * (10e-9 - 8.92e-9)) / 750e6
    assert shift - centred == pytest.approx(expected, rel=0.05)
    assert curved_hold(1.1 * 5.3e6)[1] > 1000
    assert curved_hold(-0.9 * 0.5e6)[1] < 20
    assert curved_hold(-1.1 * 0.5e6)[1] > 1000


# ------------------------------------------------------------------------------
# Reference schedule
# ------------------------------------------------------------------------------

def test_reference_stop_and_return():
    reference = plant.Reference(100e6, 4e-6)
    reference.stop(1e-6, 2e-6)
    gap = np.diff(reference.rises)
    assert np.max(gap) == pytest.approx(1.01e-6 - 0.01e-6 + 10e-9, rel=1e-6)
    assert np.count_nonzero(gap > 11e-9) == 1


def test_reference_extra_missing_and_slow_edges():
    base = plant.Reference(100e6, 4e-6)
    extra = plant.Reference(100e6, 4e-6)
    extra.extra_edge(1e-6)
    assert extra.rises.size == base.rises.size + 1
    first = base.good_edge_after(1e-6)
    assert np.min(np.abs(extra.rises - (first + 3e-9))) < 1e-15

    missing = plant.Reference(100e6, 4e-6)
    missing.missing(1e-6)
    assert missing.rises.size == base.rises.size - 1

    slow = plant.Reference(100e6, 4e-6)
    slow.frequency_change(1e-6, 2e-6, 70e6)
    inside = slow.rises[(slow.rises > 1.05e-6) & (slow.rises < 1.95e-6)]
    assert np.diff(inside) == pytest.approx(np.full(inside.size - 1, 1 / 70e6), rel=1e-9)


def test_reference_decay_keeps_the_return():
    reference = plant.Reference(100e6, 4e-6)
    reference.decay(1e-6, 2e-6, seed=1)
    during = np.count_nonzero((reference.rises >= 1e-6) & (reference.rises < 2e-6))
    after = np.count_nonzero(reference.rises >= 2e-6)
    assert 20 < during < 80
    assert after == 200


def test_reference_without_edges_fails():
    with pytest.raises(plant.PlantError):
        plant.Reference(0.0, 1e-6)


def held_error(offset_s=0.0, bend=()):
    """Mean PFD error from 3 to 4 us, pump held, injection on, ring at 750 MHz."""
    parameters = dataclasses.replace(flat_ring(750e6), injection_offset_s=offset_s, fb_bend_s=list(bend))
    ring = plant.Plant(parameters, reference=plant.Reference(100e6, 5e-6))
    ring.set_controls(bias_en=1, ring_en=1, pump_en=0, pump_pre=0, refdiv_rst=0, mux_rst=0,
                      band=0, pcode=3, dcode=ALIGNED, inj_en=1)
    ring.align(0.0)
    ring.run_until(4e-6)
    return float(np.mean([e for t, e, _ in ring.phase_errors() if 3e-6 <= t < 4e-6]))


def test_held_crossing_moves_fb_by_the_injection_offset():
    centred = held_error(0.0)
    assert held_error(50e-12) - centred == pytest.approx(50e-12, abs=3e-12)
    assert held_error(-80e-12) - centred == pytest.approx(-80e-12, abs=3e-12)


def test_a_bent_cycle_makes_fb_late_by_its_bend():
    straight = held_error()
    assert held_error(bend=[60e-12] * 15) - straight == pytest.approx(60e-12, abs=3e-12)
    assert held_error(bend=[-30e-12] * 15) - straight == pytest.approx(-30e-12, abs=3e-12)


def test_the_bend_is_read_at_the_half_period_that_makes_fb():
    straight = held_error()
    shifts = []
    for h in range(15):
        table = [0.0] * 15
        table[h] = 70e-12
        shifts.append(held_error(bend=table) - straight)
    # one half period after the held crossing makes fb, the others leave it
    assert sorted(round(s * 1e12) for s in shifts) == [0] * 14 + [70]


@pytest.mark.parametrize("half_periods, bend_ps", [(0, 10), (3, 40), (14, 150), (31, 150), (75, 150)])
def test_a_free_ring_keeps_the_lateness_of_its_last_bent_crossing(half_periods, bend_ps):
    table = [(h + 1) * 10e-12 for h in range(15)]
    ring = plant.Plant(dataclasses.replace(flat_ring(750e6), fb_bend_s=table))
    ring.set_controls(bias_en=1, ring_en=1, band=0)
    assert ring._bend() == 0.0
    ring.last_inject = 1e-6
    ring.t = 1e-6 + half_periods / (2 * 750e6)
    assert ring._bend() == pytest.approx(bend_ps * 1e-12, rel=1e-9)
    ring.set_controls(ratio=13)
    assert ring._bend() == 0.0
