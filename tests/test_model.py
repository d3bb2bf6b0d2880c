# ==============================================================================
# test_model.py  loop, noise, step and fit against known answers
# ==============================================================================

import dataclasses
import math
import sys
import types

import numpy as np
import pytest

import nonivo
from model import fit, loop, noise, step
from model.loop import Loop, ModelError
from model.parameters import BandCurve, Parameters

R, C1 = 10e3, 72e-12
F_REF = 100e6



def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its 1e-12 absolute floor, which would pass any picosecond or femtocoulomb figure."""
    return pytest.approx(expected, rel=rel, abs=abs)

# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

def install_pump_table(monkeypatch, codes):
    table = types.ModuleType("nonivo.pump_table")
    table.PUMP_CODE = codes
    monkeypatch.setitem(sys.modules, "nonivo.pump_table", table)
    monkeypatch.setattr(nonivo, "pump_table", table, raising=False)


@pytest.fixture(autouse=True)
def fixed_pump_table(monkeypatch):
    """Every test sees code 5 everywhere, whatever table the project has generated."""
    install_pump_table(monkeypatch, {(band, ratio): 5 for band in range(64) for ratio in loop.RATIOS})


def second_order(icp=30e-6, kvco=-400e6, ratio=15, period=1e-15):
    """A loop with a negligible ripple capacitor and delay: the classic type-2 second-order loop."""
    return Loop(icp=icp, kvco=kvco, ratio=ratio, r=R, c1=C1, c2=C1 * 1e-7, period=period)


def natural(icp=30e-6, kvco=-400e6, ratio=15):
    # G = Icp |Kvco| (1 + s R C1) / (N C1 s^2)
    omega = math.sqrt(icp * abs(kvco) / (ratio * C1))
    return omega, R * C1 * omega / 2


def line_curve(slope=-500e6, at_centre=750e6, window=(0.8, 1.25), points=7):
    v = np.linspace(window[0], window[1], points)
    return BandCurve(vctrl=list(v), freq=list(at_centre + slope * (v - np.mean(window))))


def parameters(icp=30e-6, lock_range=(7.5e6, 7.5e6), noise_entries=None, **changes):
    window = (0.8, 1.25)
    bands = {1: line_curve(at_centre=750e6), 2: line_curve(at_centre=650e6), 3: line_curve(at_centre=550e6),
             4: line_curve(at_centre=700e6)}
    entries = noise_entries or {"ring": {"h2": 1.26e3, "h3": 0.0, "f0": 750e6},
                                "pulse": {"white": 0.0, "flicker": 0.0},
                                "pump": {"white": 0.0, "flicker": 0.0}}
    values = dict(corner="test", vdd=1.8, temp=27.0, window=window, bands=bands, pump_a=[icp] * 16,
                  r_ohm=R, c1_f=C1, c2_f=2.4e-12, lock_range_hz=lock_range, pushing_hz_per_v=1e8,
                  pulse_lsb_s=12.5e-12, noise=entries)
    values.update(changes)
    return Parameters(**values)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def test_second_order_bandwidth_has_its_closed_form():
    omega, zeta = natural()
    expected = omega * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1)) / (2 * math.pi)
    assert second_order().bandwidth() == approx(expected, rel=0.005)


def test_second_order_margin_has_its_closed_form():
    omega, _ = natural()
    tau = R * C1
    crossing = math.sqrt((omega ** 4 * tau ** 2 + math.sqrt(omega ** 8 * tau ** 4 + 4 * omega ** 4)) / 2)
    model = second_order()
    assert model.crossover() == approx(crossing / (2 * math.pi), rel=1e-4)
    assert model.phase_margin() == approx(math.degrees(math.atan(crossing * tau)), abs=0.05)


def test_sampling_delay_costs_half_a_period_of_phase():
    plain = second_order()
    delayed = second_order(period=20e-9)
    lost = 360 * plain.crossover() * 10e-9
    assert plain.phase_margin() - delayed.phase_margin() == approx(lost, abs=0.05)


def test_design_point_of_the_plan():
    model = Loop(icp=30e-6, kvco=-400e6, ratio=15, r=R, c1=C1, c2=2.4e-12)
    assert 1.7e6 < model.bandwidth() < 2.1e6
    assert 63 < model.phase_margin() < 67


def test_bandwidth_follows_the_gain_over_the_ratio():
    assert second_order(ratio=11).bandwidth() > 1.2 * second_order(ratio=15).bandwidth()
    assert second_order(icp=60e-6).bandwidth() > 1.6 * second_order(icp=30e-6).bandwidth()


def test_positive_gain_fails():
    with pytest.raises(ModelError):
        second_order(kvco=400e6)


def test_garbled_loop_values_fail():
    with pytest.raises(ModelError):
        Loop(icp=float("nan"), kvco=-400e6, ratio=15, r=R, c1=C1, c2=2.4e-12)
    with pytest.raises(ModelError):
        Loop(icp="30u", kvco=-400e6, ratio=15, r=R, c1=C1, c2=2.4e-12)


def test_gain_is_fitted_over_a_tenth_of_a_volt():
    v = np.linspace(0.8, 1.25, 7)
    # steep only in the lowest 40 mV, which a 20 mV step would read as the gain
    f = 750e6 - 400e6 * (v - 1.0) + 4e9 * np.clip(0.84 - v, 0, None)
    curve = BandCurve(vctrl=list(v), freq=list(f))
    assert loop.fitted_gain(curve, 1.0) == approx(-400e6, rel=1e-6)
    edge = loop.fitted_gain(curve, 0.8)
    assert -2.4e9 < edge < -1.0e9


def test_gain_span_stays_inside_the_curve():
    curve = line_curve(slope=-300e6)
    assert loop.fitted_gain(curve, 0.8) == approx(-300e6, rel=1e-9)
    assert loop.fitted_gain(curve, 1.25) == approx(-300e6, rel=1e-9)


def test_short_curve_fails():
    with pytest.raises(ModelError):
        loop.fitted_gain(BandCurve(vctrl=[1.0, 1.05], freq=[750e6, 730e6]), 1.0)


def test_sequencer_band_is_nearest_the_window_centre_in_either_order():
    params = parameters()
    assert loop.sequencer_band(params, 15) == 1
    assert loop.sequencer_band(params, 13) == 2
    params.bands = dict(reversed(list(params.bands.items())))
    assert loop.sequencer_band(params, 15) == 1
    assert loop.sequencer_band(params, 11) == 3


def test_no_band_reaching_the_target_fails():
    params = parameters()
    params.bands = {1: line_curve(at_centre=950e6)}
    with pytest.raises(ModelError):
        loop.sequencer_band(params, 15)


def test_worst_bandwidth_in_both_orders():
    assert loop.worst_bandwidth([2e6, 0.9e6, 3.9e6]) == 0.9e6
    assert loop.worst_bandwidth([3.9e6, 0.9e6, 2e6]) == 0.9e6
    assert loop.worst_bandwidth([1.2e6, 4.5e6]) == 4.5e6
    assert loop.worst_bandwidth([4.5e6, 1.2e6]) == 4.5e6


def test_worst_margin_in_both_orders():
    assert loop.worst_margin([62.0, 54.0, 70.0]) == 54.0
    assert loop.worst_margin([70.0, 54.0, 62.0]) == 54.0


def test_worst_of_nothing_or_garbage_fails():
    with pytest.raises(ModelError):
        loop.worst_bandwidth([])
    with pytest.raises(ModelError):
        loop.worst_bandwidth([2e6, float("nan")])
    with pytest.raises(ModelError):
        loop.worst_bandwidth([2e6, "3e6"])
    with pytest.raises(ModelError):
        loop.worst_margin([])


def test_sweep_covers_every_ratio_across_the_window():
    rows = loop.sweep(parameters(), points=5)
    assert sorted({row["ratio"] for row in rows}) == [11, 13, 15]
    assert len(rows) == 15
    figures = loop.summary(rows)
    assert figures[15]["band"] == 1
    # a straight-line gain gives one operating point at every vctrl
    assert figures[15]["bandwidth_low"] == approx(figures[15]["bandwidth_high"], rel=1e-6)
    assert figures[11]["bandwidth"] > figures[15]["bandwidth"]


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def arctangent_band(corner, band=noise.JITTER_BAND):
    return math.atan(band[1] / corner) - math.atan(band[0] / corner)


def test_ring_noise_through_injection_alone():
    # with a negligible pump the loop does nothing, and injection high-passes
    # h2/f^2 at the locking range: integral h2/fL (atan(f2/fL) - atan(f1/fL))
    h2, lock = 1.26e3, 7.5e6
    params = parameters(icp=1e-15, lock_range=(lock, 2 * lock))
    result = noise.jitter(params)
    expected = math.sqrt(h2 / lock * arctangent_band(lock)) / (2 * math.pi * 750e6)
    assert result["sources"]["ring"] == approx(expected, rel=0.01)


def test_ring_noise_scales_to_the_carrier():
    entries = {"ring": {"h2": 1.26e3 / 4, "h3": 0.0, "f0": 375e6},
               "pulse": {"white": 0.0, "flicker": 0.0}, "pump": {"white": 0.0, "flicker": 0.0}}
    low = noise.jitter(parameters(noise_entries=entries))["sources"]["ring"]
    full = noise.jitter(parameters())["sources"]["ring"]
    assert low == approx(full, rel=1e-9)


def test_white_pulse_timing_passes_below_the_locking_range():
    white, lock = 1e-33, 7.5e6
    entries = {"ring": {"h2": 0.0, "h3": 0.0, "f0": 750e6},
               "pulse": {"white": white, "flicker": 0.0}, "pump": {"white": 0.0, "flicker": 0.0}}
    params = parameters(icp=1e-15, lock_range=(lock, lock), noise_entries=entries)
    expected = math.sqrt(white * lock * arctangent_band(lock))
    assert noise.jitter(params)["sources"]["pulse"] == approx(expected, rel=0.01)


def test_reference_floor_through_injection_alone():
    lock = 7.5e6
    params = parameters(icp=1e-15, lock_range=(lock, lock))
    floor = 2 * 1e-15 / (2 * math.pi * F_REF) ** 2
    expected = math.sqrt(floor * lock * arctangent_band(lock))
    assert noise.jitter(params)["sources"]["reference"] == approx(expected, rel=0.01)


def test_injection_lowers_the_ring_term():
    params = parameters()
    with_injection = noise.jitter(params)["sources"]["ring"]
    alone = noise.jitter(params, injection=False)["sources"]["ring"]
    assert alone > 2 * with_injection


def test_shares_add_to_one_and_total_is_the_root_sum():
    entries = {"ring": {"h2": 1.26e3, "h3": 1e8, "f0": 750e6},
               "pulse": {"white": 1e-34, "flicker": 1e-28}, "pump": {"white": 1e-22, "flicker": 1e-16}}
    result = noise.jitter(parameters(noise_entries=entries))
    assert sum(result["shares"].values()) == approx(1.0)
    assert result["total"] == approx(math.sqrt(sum(v ** 2 for v in result["sources"].values())))
    assert all(value > 0 for value in result["sources"].values())


def test_missing_noise_source_fails():
    entries = {"ring": {"h2": 1.26e3, "h3": 0.0, "f0": 750e6}, "pulse": {"white": 0.0, "flicker": 0.0}}
    with pytest.raises(ModelError):
        noise.jitter(parameters(noise_entries=entries))


def test_garbled_noise_value_fails():
    entries = {"ring": {"h2": "1.26e3", "h3": 0.0, "f0": 750e6},
               "pulse": {"white": 0.0, "flicker": 0.0}, "pump": {"white": 0.0, "flicker": 0.0}}
    with pytest.raises(ModelError):
        noise.jitter(parameters(noise_entries=entries))


def test_a_side_that_does_not_lock_leaves_the_loop_alone():
    one_sided = noise.jitter(parameters(lock_range=(0.0, 7.5e6)))["sources"]["ring"]
    alone = noise.jitter(parameters(), injection=False)["sources"]["ring"]
    assert one_sided == approx(alone)


def test_negative_locking_range_fails():
    with pytest.raises(ModelError):
        noise.jitter(parameters(lock_range=(-1.0, 7.5e6)))


# ------------------------------------------------------------------------------
# Static phase and supply step
# ------------------------------------------------------------------------------

def test_static_phase_counts_half_an_lsb_and_the_offset_difference():
    params = parameters(flop_offset_s=-2e-12, pump_offset_s=32e-12)
    assert step.static_phase(params) == approx(6.25e-12 + 34e-12)
    params = parameters(flop_offset_s=2e-12, pump_offset_s=32e-12)
    assert step.static_phase(params) == approx(6.25e-12 + 30e-12)


def test_static_phase_with_garbled_input_fails():
    with pytest.raises(ModelError):
        step.static_phase(parameters(flop_offset_s=float("nan")))
    with pytest.raises(ModelError):
        step.static_phase(parameters(pulse_lsb_s=0.0))


def test_supply_step_holds_adler_phase_on_each_side():
    # no loop, a ramp far slower than the injection: the pull is the locking range times
    # sin(4 pi e), so the phase sits at asin(detuning / locking range) / (4 pi) cycles
    params = parameters(icp=1e-15, lock_range=(7.5e6, 15e6), pushing_hz_per_v=5e6 / 0.09)
    result = step.supply_step(params)
    period = 1 / 750e6
    assert result["rising"] == approx(math.asin(5 / 7.5) / (4 * math.pi) * period, rel=0.02)
    assert result["falling"] == approx(math.asin(5 / 15) / (4 * math.pi) * period, rel=0.02)
    assert result["phase_step"] == result["rising"]
    assert not result["slipped"]


def test_negative_pushing_swaps_the_sides():
    params = parameters(icp=1e-15, lock_range=(7.5e6, 15e6), pushing_hz_per_v=-5e6 / 0.09)
    result = step.supply_step(params)
    assert result["falling"] > 2 * result["rising"]


def test_supply_step_beyond_the_locking_range_slips():
    params = parameters(icp=1e-15, lock_range=(7.5e6, 7.5e6), pushing_hz_per_v=10e6 / 0.09)
    assert step.supply_step(params)["slipped"]


# held past the sine's peak of 0.125 cycle, slipping at 0.2 cycle and 7.5 MHz
HELD_PAST_PEAK = {"error_cycles": [-0.2, -0.1, 0.0, 0.1, 0.2], "detuning_hz": [-7.5e6, -5e6, 0.0, 5e6, 7.5e6]}


def test_supply_step_follows_the_measured_curve():
    params = parameters(icp=1e-15, lock_range=(7.5e6, 7.5e6), pushing_hz_per_v=6.25e6 / 0.09,
                        held_curve=HELD_PAST_PEAK)
    result = step.supply_step(params)
    # 6.25 MHz lies half way up the segment from 5 to 7.5 MHz, so 0.15 cycle
    assert result["rising"] == approx(0.15 / 750e6, rel=0.02)
    assert result["falling"] == approx(0.15 / 750e6, rel=0.02)
    assert not result["slipped"]


def test_supply_step_slips_past_the_curve_not_the_sine():
    near = parameters(icp=1e-15, lock_range=(7.5e6, 7.5e6), pushing_hz_per_v=7.3e6 / 0.09,
                      held_curve=HELD_PAST_PEAK)
    result = step.supply_step(near)
    assert result["rising"] * 750e6 > 0.18
    assert not result["slipped"]
    beyond = parameters(icp=1e-15, lock_range=(7.5e6, 7.5e6), pushing_hz_per_v=8e6 / 0.09,
                        held_curve=HELD_PAST_PEAK)
    assert step.supply_step(beyond)["slipped"]


def test_loop_shrinks_the_supply_step():
    alone = step.supply_step(parameters(icp=1e-15, pushing_hz_per_v=5e6 / 0.09))["phase_step"]
    closed = step.supply_step(parameters(pushing_hz_per_v=5e6 / 0.09))["phase_step"]
    assert closed < alone


def ramp(params, settle=step.SETTLE, sign=1):
    """(t, phase, error) in ring cycles at the lock point of ratio 15, the delays' supply slopes from params."""
    band, code, vctrl = loop.lock_point(params, 15)
    model = loop.loop_at(params, 15, vctrl, band, code)
    return step.supply_response(model, params.pushing_hz_per_v, params.held_detuning, sign * 0.09,
                                settle=settle, pulse_slope=params.pulse_supply_s_per_v,
                                refdiv_slope=params.refdiv_supply_s_per_v)


def test_pulse_shift_alone_moves_the_output_by_the_shift():
    # no pushing, no loop: the ring follows the pulses, 1.5 ns/V x 90 mV = 135 ps late on a rising supply
    params = parameters(icp=1e-15, pushing_hz_per_v=0.0, pulse_supply_s_per_v=1.5e-9)
    _, phase, error = ramp(params)
    assert phase[-1] == approx(-135e-12 * 750e6, rel=1e-3)
    assert abs(error[-1]) < 1e-6
    result = step.supply_step(params)
    assert result["rising"] == approx(135e-12, rel=1e-3)
    assert result["falling"] == approx(135e-12, rel=1e-3)
    assert not result["slipped"]


def test_pulse_shift_with_ref2_alike_passes_the_loop():
    # ref2 moving with the pulses leaves the PFD nothing to correct
    params = parameters(pushing_hz_per_v=0.0, pulse_supply_s_per_v=-1.5e-9, refdiv_supply_s_per_v=-1.5e-9)
    _, phase, _ = ramp(params)
    assert phase[-1] == approx(135e-12 * 750e6, rel=1e-3)
    assert step.supply_step(params)["phase_step"] == approx(135e-12, rel=0.005)


def test_pulse_shift_adds_to_the_held_pushing_by_its_sign():
    # pulses 90 ps early on a rising supply, with the Adler hold of a fast ring, also early;
    # on a falling supply both are late, the hold read on the slow side
    params = parameters(icp=1e-15, lock_range=(7.5e6, 15e6), pushing_hz_per_v=5e6 / 0.09,
                        pulse_supply_s_per_v=-1e-9)
    period = 1 / 750e6
    result = step.supply_step(params)
    assert result["rising"] == approx(90e-12 + math.asin(5 / 7.5) / (4 * math.pi) * period, rel=0.02)
    assert result["falling"] == approx(90e-12 + math.asin(5 / 15) / (4 * math.pi) * period, rel=0.02)


def test_pulse_shift_past_the_slip_point_is_followed_without_a_slip():
    # 0.3 cycle at 750 MHz is past the 0.125 cycle slip point, but the pulses move slowly enough to be followed
    params = parameters(icp=1e-15, pushing_hz_per_v=0.0, pulse_supply_s_per_v=0.3 / 750e6 / 0.09)
    result = step.supply_step(params)
    assert result["phase_step"] == approx(0.3 / 750e6, rel=1e-3)
    assert not result["slipped"]


def test_loop_pulls_the_output_to_ref2_against_the_injection():
    # ref2 alone 45 ps late: the loop detunes the ring until fb meets ref2, the injection holding that error
    params = parameters(pushing_hz_per_v=0.0, refdiv_supply_s_per_v=0.5e-9)
    _, phase, error = ramp(params, settle=60e-6)
    assert phase[-1] == approx(-45e-12 * 750e6, rel=0.01)
    assert error[-1] == phase[-1]


def test_loop_pulling_past_the_slip_point_slips():
    # 225 ps is 0.17 cycle, which the injection follows alone; the loop holding fb on ref2 drags the ring past 0.125
    shift = dict(pushing_hz_per_v=0.0, pulse_supply_s_per_v=-2.5e-9)
    assert not step.supply_step(parameters(icp=1e-15, **shift))["slipped"]
    assert step.supply_step(parameters(**shift))["slipped"]


def test_supply_slopes_must_be_finite():
    for name in ("pulse_supply_s_per_v", "refdiv_supply_s_per_v"):
        with pytest.raises(ModelError):
            step.supply_step(parameters(**{name: float("nan")}))


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

# pulse centres 1.1 ns + 6.5 ps a code, bowed 20 ps late at code 128
PULSE_TABLE = [[0, 1.1e-9], [64, 1.1e-9 + 64 * 6.5e-12 + 10e-12], [128, 1.1e-9 + 128 * 6.5e-12 + 20e-12],
               [192, 1.1e-9 + 192 * 6.5e-12 + 10e-12], [255, 1.1e-9 + 255 * 6.5e-12]]


def measurements():
    curve = {"vctrl": list(np.linspace(0.8, 1.25, 7)), "freq": list(750e6 - 500e6 * (np.linspace(0.8, 1.25, 7) - 1.025))}
    return {"corner": "tt", "vdd": 1.8, "temp": 27, "window": [0.8, 1.25],
            "pump": {"sink": [5e-6 * (code + 1) * 1.02 for code in range(16)],
                     "source": [5e-6 * (code + 1) * 0.98 for code in range(16)]},
            "lock_code": 5, "filter": {"r_ohm": R, "c1_f": C1, "c2_f": 2.4e-12}, "bands": {"1": curve},
            "pulse_zero_s": 1.1e-9, "pulse_lsb_s": 6.5e-12, "pulse_table": [list(pair) for pair in PULSE_TABLE],
            "pulse_half_s": 150e-12, "refdiv_s": 0.5e-9,
            "fb_delay_s": 60e-12, "clock_delay_s": 0.2e-9,
            "flop_offset_s": -2e-12, "pump_offset_s": 32e-12, "pfd_reset_s": 200e-12,
            "pulse_supply_s_per_v": -2.4e-9, "refdiv_supply_s_per_v": -0.2e-9}


# divider clock edges of a ring with evenly spaced crossings, 0.2 ns clock delay
CLOCK = [0.2e-9 + h / 1.5e9 for h in range(15)]

NOISE = {"ring": {"h2": 1.26e3, "h3": 0.0, "f0": 750e6}, "pulse": {"white": 0.0, "flicker": 0.0},
         "pump": {"white": 0.0, "flicker": 0.0}}

# held phase of a ring with a locking range of 7 MHz fast and 8 MHz slow
HELD = {"error_cycles": [-0.2, -0.09, 0.0, 0.1, 0.19], "detuning_hz": [-8e6, -6e6, 0.0, 5e6, 7e6]}


def clock_edges(delay, bend, pulses=6):
    """Divider clock edges after the held crossing: one a ring cycle, polarity alternating by pulse."""
    half = 1 / 1.5e9
    edges = []
    for pulse in range(pulses):
        for h in range(pulse % 2, 15, 2):
            edges.append(h * half + delay + bend[h])
    return edges


def test_bend_table_reads_each_half_period():
    bend = [1e-12 * (h - 7) * 3 for h in range(15)]
    table = fit.bend_table(clock_edges(0.2e-9, bend), 0.2e-9)
    assert table == [approx(b, abs=1e-15) for b in bend]


def test_bend_table_with_a_half_period_unseen_fails():
    edges = [e for e in clock_edges(0.2e-9, [0.0] * 15) if abs(e - 0.2e-9 - 3 / 1.5e9) > 1e-12]
    with pytest.raises(ModelError):
        fit.bend_table(edges, 0.2e-9)


def test_bend_table_garbled_offset_fails():
    with pytest.raises(ModelError):
        fit.bend_table(clock_edges(0.2e-9, [0.0] * 15) + [float("nan")], 0.2e-9)


def test_fit_takes_the_pump_mean_and_mismatch():
    params = fit.parameters(measurements(), NOISE, (7e6, 8e6), 1e8, 40e-12, CLOCK, HELD)
    assert params.icp(5) == approx(30e-6)
    assert params.pump_mismatch == approx(0.04)
    assert params.bands[1].frequency(1.025) == approx(750e6)
    assert params.lock_range_hz == (7e6, 8e6)
    assert params.injection_offset_s == 40e-12
    assert params.held_curve == HELD
    assert params.pulse_table == PULSE_TABLE
    assert params.pulse_centre(128) == approx(1.1e-9 + 128 * 6.5e-12 + 20e-12)
    assert "schematic" in params.source


def test_fit_round_trips_through_json(tmp_path):
    params = fit.parameters(measurements(), NOISE, (7e6, 8e6), 1e8, 40e-12, CLOCK, HELD)
    params.to_json(tmp_path / "p.json")
    again = Parameters.from_json(tmp_path / "p.json")
    assert dataclasses.asdict(again) == dataclasses.asdict(params)


def test_fit_with_a_missing_measurement_fails():
    for key in ("pump_offset_s", "clock_delay_s", "pulse_half_s", "pulse_table"):
        measured = measurements()
        del measured[key]
        with pytest.raises(ModelError):
            fit.parameters(measured, NOISE, (7e6, 8e6), 1e8, 40e-12, CLOCK, HELD)


def test_fit_takes_the_supply_slopes():
    params = fit.parameters(measurements(), NOISE, (7e6, 8e6), 1e8, 40e-12, CLOCK, HELD)
    assert params.pulse_supply_s_per_v == -2.4e-9
    assert params.refdiv_supply_s_per_v == -0.2e-9
    for key in ("pulse_supply_s_per_v", "refdiv_supply_s_per_v"):
        for value in (None, float("nan"), float("inf"), "fast"):
            measured = measurements()
            measured[key] = value
            with pytest.raises(ModelError):
                fit.parameters(measured, NOISE, (7e6, 8e6), 1e8, 40e-12, CLOCK, HELD)
        measured = measurements()
        del measured[key]
        with pytest.raises(ModelError):
            fit.parameters(measured, NOISE, (7e6, 8e6), 1e8, 40e-12, CLOCK, HELD)


def test_fit_reads_the_bend_from_the_clock_edges():
    params = fit.parameters(measurements(), NOISE, (7e6, 8e6), 1e8, 40e-12, [x + 90e-12 for x in CLOCK], HELD)
    assert params.fb_bend_s == [approx(90e-12, abs=1e-15)] * 15
    with pytest.raises(ModelError):
        fit.parameters(measurements(), NOISE, (7e6, 8e6), 1e8, 40e-12, CLOCK[:14], HELD)


def test_fit_with_garbled_values_fails():
    measured = measurements()
    measured["pulse_lsb_s"] = "13p"
    with pytest.raises(ModelError):
        fit.parameters(measured, NOISE, (7e6, 8e6), 1e8, 40e-12, CLOCK, HELD)
    measured = measurements()
    measured["pump"]["sink"] = measured["pump"]["sink"][:15]
    with pytest.raises(ModelError):
        fit.parameters(measured, NOISE, (7e6, 8e6), 1e8, 40e-12, CLOCK, HELD)
    with pytest.raises(ModelError):
        fit.parameters(measurements(), NOISE, (7e6, -1.0), 1e8, 40e-12, CLOCK, HELD)
    with pytest.raises(ModelError):
        fit.parameters(measurements(), {}, (7e6, 8e6), 1e8, 40e-12, CLOCK, HELD)
    with pytest.raises(ModelError):
        fit.parameters(measurements(), NOISE, (7e6, 8e6), 1e8, None, CLOCK, HELD)


def garbled(change):
    curve = {key: list(values) for key, values in HELD.items()}
    change(curve)
    return curve


@pytest.mark.parametrize("curve", [
    None,
    {},
    {"error_cycles": HELD["error_cycles"]},
    garbled(lambda c: c.update(error_cycles=[-0.2, -0.09, 0.0, 0.1, 0.09])),
    garbled(lambda c: c.update(detuning_hz=[-8e6, -6e6, 0.0, 5e6, 4e6])),
    garbled(lambda c: c["detuning_hz"].__setitem__(1, float("nan"))),
    garbled(lambda c: c["error_cycles"].__setitem__(0, "-0.2")),
    garbled(lambda c: c["error_cycles"].pop()),
    garbled(lambda c: c.update(error_cycles=[-0.3, -0.09, 0.0, 0.1, 0.19])),
    garbled(lambda c: c.update(error_cycles=[-0.2, -0.1], detuning_hz=[-8e6, -6e6])),
    garbled(lambda c: c.update(detuning_hz=[-8e6, -6e6, 1e6, 5e6, 7e6])),
    garbled(lambda c: c.update(detuning_hz=[-8e6, -6e6, 0.0, 5e6, 6e6])),
    garbled(lambda c: c.update(detuning_hz=[-7e6, -6e6, 0.0, 5e6, 8e6])),
], ids=["none", "empty", "no_detuning", "error_falls", "detuning_falls", "not_finite", "text",
        "lengths", "past_a_quarter", "one_side", "off_zero", "fast_slip", "sides_swapped"])
def test_fit_with_a_missing_or_garbled_held_curve_fails(curve):
    with pytest.raises(ModelError):
        fit.parameters(measurements(), NOISE, (7e6, 8e6), 1e8, 40e-12, CLOCK, curve)


def garbled_table(change):
    table = [list(pair) for pair in PULSE_TABLE]
    change(table)
    return table


@pytest.mark.parametrize("table", [
    None,
    [],
    "0 1.1e-9 255 2.7575e-9",
    {0: 1.1e-9, 128: 2e-9, 255: 2.7575e-9},
    garbled_table(lambda t: t.__delitem__(slice(1, 4))),
    garbled_table(lambda t: t.pop()),
    garbled_table(lambda t: t.pop(0)),
    garbled_table(lambda t: t[1].__setitem__(1, float("nan"))),
    garbled_table(lambda t: t[2].__setitem__(1, float("inf"))),
    garbled_table(lambda t: t[2].__setitem__(1, "2p")),
    garbled_table(lambda t: t[2].__setitem__(0, 128.5)),
    garbled_table(lambda t: t[2].__setitem__(0, True)),
    garbled_table(lambda t: t[2].append(0.0)),
    garbled_table(lambda t: t.__setitem__(slice(1, 3), [t[2], t[1]])),
    garbled_table(lambda t: t[2].__setitem__(1, t[1][1] - 1e-12)),
    garbled_table(lambda t: t[-1].__setitem__(0, 256)),
    garbled_table(lambda t: [pair.__setitem__(1, pair[1] + 5e-12) for pair in t]),
    garbled_table(lambda t: t[-1].__setitem__(1, t[-1][1] + 5e-12)),
], ids=["none", "empty", "text", "dict", "two_codes", "no_top", "no_bottom", "nan", "inf", "string_centre",
        "half_code", "bool_code", "triple", "codes_descend", "centres_descend", "past_top", "other_zero",
        "other_lsb"])
def test_fit_with_a_missing_or_garbled_pulse_table_fails(table):
    measured = measurements()
    measured["pulse_table"] = table
    with pytest.raises(ModelError):
        fit.parameters(measured, NOISE, (7e6, 8e6), 1e8, 40e-12, CLOCK, HELD)


def test_fit_needs_the_held_curve():
    with pytest.raises(TypeError):
        fit.parameters(measurements(), NOISE, (7e6, 8e6), 1e8, 40e-12, CLOCK)


# ------------------------------------------------------------------------------
# Pump table
# ------------------------------------------------------------------------------

def test_pump_code_comes_from_the_table(monkeypatch):
    install_pump_table(monkeypatch, {(11, 15): 3, (12, 15): 4})
    assert loop.pump_code(11, 15) == 3
    assert loop.pump_code(12, 15) == 4
    with pytest.raises(ModelError):
        loop.pump_code(13, 15)
