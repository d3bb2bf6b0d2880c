# ==============================================================================
# test_window.py  window bench: reference cases, pulse counts, figures
# ==============================================================================

import math
import re

import numpy as np
import pytest

from nonivo import ngspice, window
from nonivo.measure import MeasureError
from nonivo.ngspice import SimulationError

VDD = 1.8


def trapezoids(t, rises, width, ramp=0.1, level=1.0):
    """Sum of trapezoids crossing level / 2 at each rise and width later."""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / ramp + 0.5, 0, 1)
        down = np.clip((t - rise - width) / ramp + 0.5, 0, 1)
        v += level * (up - down)
    return v


def crossings_of(points, level):
    """Rising and falling crossings of a piecewise-linear wave given by its corner points."""
    times, values = zip(*points)
    t = np.linspace(times[0], times[-1], 400001)
    v = np.interp(t, times, values)
    above = v >= level
    rises = t[1:][~above[:-1] & above[1:]]
    falls = t[1:][above[:-1] & ~above[1:]]
    return rises, falls


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def test_line_vctrl_through_two_points():
    assert window.line_vctrl((0.9, 1.1), (760.0, 740.0), 750.0) == pytest.approx(1.0)
    assert window.line_vctrl((1.1, 0.9), (740.0, 760.0), 755.0) == pytest.approx(0.95)
    assert window.line_vctrl((0.9, 1.1), (760.0, 740.0), 770.0) == pytest.approx(0.8)


@pytest.mark.parametrize("volts, freqs", [((1.0, 1.0), (760.0, 740.0)), ((0.9, 1.1), (750.0, 750.0)),
                                          ((0.9, 1.1), (np.nan, 740.0))])
def test_line_vctrl_needs_two_distinct_points(volts, freqs):
    with pytest.raises(MeasureError):
        window.line_vctrl(volts, freqs, 750.0)


@pytest.mark.parametrize("corner, bands", [("tt", {11: 42, 13: 23, 15: 11}),
                                           ("ss_hot", {11: 20, 13: 8, 15: 0}),
                                           ("ff_cold", {11: 63, 13: 56, 15: 35})])
def test_target_band_comes_from_the_pump_table(corner, bands):
    assert {ratio: window.target_band(corner, ratio) for ratio in window.RATIOS} == bands


@pytest.mark.parametrize("corner, ratio", [("ss_cold", 15), ("tt", 12)])
def test_target_band_fails_without_a_single_record(corner, ratio):
    with pytest.raises(SimulationError, match="no single band"):
        window.target_band(corner, ratio)


# ------------------------------------------------------------------------------
# Reference cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, rises, falls", [
    ("early_1ns", [-1e-9, 0.0], [-0.15e-9, window.HIGH + window.EDGE]),
    ("early_2ns", [-2e-9, 0.0], [-0.15e-9, window.HIGH + window.EDGE]),
    ("runt_150ps", [-1e-9, 0.0], [-0.85e-9, window.HIGH + window.EDGE]),
    ("inside_early_0p5ns", [-0.5e-9, 0.0], [-0.15e-9, window.HIGH + window.EDGE]),
    ("inside_late_0p3ns", [0.0, 0.3e-9], [0.15e-9, window.HIGH + window.EDGE]),
])
def test_case_edges_at_half_level(case, rises, falls):
    found_rises, found_falls = crossings_of(window.reference_points(window.CASES[case]), 0.5)
    assert found_rises == pytest.approx(rises, abs=2e-13)
    assert found_falls == pytest.approx(falls, abs=2e-13)


def test_partial_runt_level_and_length():
    points = window.reference_points(window.CASES["runt_0p6vdd"])
    assert max(share for time, share in points if time < 0) == pytest.approx(0.6)
    top = [time for time, share in points if share == pytest.approx(0.6)]
    assert top[-1] - top[0] == pytest.approx(3e-9)
    assert top[-1] + window.EDGE < -0.9e-9
    rises, _ = crossings_of(points, 0.5)
    assert rises == pytest.approx([-4.25e-9 + window.EDGE * 0.5 / 0.6, 0.0], abs=2e-13)


def test_reference_points_place_ramps_and_levels():
    points = window.reference_points([(5e-9, 0.0, 0.5), (1e-9, 2e-9, 1.0)], 1e-10)
    expected = [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 1.0), (3.1e-9, 1.0), (3.2e-9, 0.0),
                (5e-9, 0.0), (5.1e-9, 0.5), (5.1e-9, 0.5), (5.2e-9, 0.0)]
    assert np.array(points) == pytest.approx(np.array(expected))


@pytest.mark.parametrize("pulses, edge", [([(1e-9, 2e-9, 1.0), (3.1e-9, 1e-9, 1.0)], 1e-10),
                                          ([(1e-9, 2e-9, 1.2)], 1e-10), ([(1e-9, -1e-9, 1.0)], 1e-10),
                                          ([], 1e-10), ([(1e-9, 1e-9, 1.0)], 0.0)])
def test_reference_points_refuse_overlaps_and_bad_pulses(pulses, edge):
    with pytest.raises(MeasureError):
        window.reference_points(pulses, edge)


def test_run_reference_is_plain_up_to_the_first_glitch():
    first = window.first_glitch()
    assert first == pytest.approx(window.FIRST_SLOT * window.PERIOD - 1e-9 - window.EDGE / 2)
    plain = [pulse for pulse in window.reference_pulses(False) if pulse[0] < first]
    run = [pulse for pulse in window.reference_pulses(True) if pulse[0] < first]
    assert run == plain and len(run) == window.FIRST_SLOT
    assert min(pulse[0] for pulse in window.reference_pulses(True) if pulse not in plain) == pytest.approx(first)
    assert len(window.reference_pulses(False)) == window.edge_count()
    assert len(window.reference_pulses(True)) == window.edge_count() + len(window.CASES)


def test_first_glitch_follows_the_earliest_case(monkeypatch):
    monkeypatch.setattr(window, "CASES", {"runt_0p6vdd": window.CASES["runt_0p6vdd"],
                                          "early_1ns": window.CASES["early_1ns"]})
    assert window.first_glitch() == pytest.approx(window.FIRST_SLOT * window.PERIOD - 4.25e-9)


@pytest.mark.parametrize("parity", [0, 1])
def test_clean_edges_hold_enough_fb_comparisons(parity):
    first = window.first_glitch()
    comparisons = [edge for edge in range(window.NARROW_EDGE + 1, window.FIRST_SLOT)
                   if edge % 2 == parity and edge * window.PERIOD + 1e-9 < first]
    assert len(comparisons) >= window.FB_COMPARISONS


def test_slots_are_two_edges_apart_and_inside_cases_last():
    slots = window.slot_edges()
    assert list(slots.values()) == list(range(window.FIRST_SLOT, window.edge_count(), 2))
    assert list(slots)[-len(window.INSIDE):] == list(window.INSIDE)
    labels = window.edge_labels()
    assert labels[:window.FIRST_SLOT - window.NARROW_EDGE] == ["clean"] * (window.FIRST_SLOT - window.NARROW_EDGE)
    assert labels.count("early_1ns") == 2 and labels[-1] == list(window.CASES)[-1]


def test_reference_source_moves_with_the_shift():
    text = window.reference_source([(0.0, 1e-9, 1.0)], VDD)
    assert text.startswith("bref     ref_s  0  v = 1.8 * pwl(time - v(shift), ")
    assert text.count(",") == 10


# ------------------------------------------------------------------------------
# Deck control
# ------------------------------------------------------------------------------

def test_control_vectors_never_take_a_node_name():
    corner = ngspice.Corner("tt", VDD, 27, "header.spice", "cells.spice", "/tmp")
    lines = window.control(corner, 13, 23, 0.98, 653.0, (2e-9, 9e-12, 0.5e-9), "run")
    names = set(re.findall(r"^\s*let (\w+)", "\n".join(lines), re.M))
    names |= set(re.findall(r"^\s*meas tran (\w+)", "\n".join(lines), re.M))
    assert names and all(name.startswith(("place_", "trim_")) for name in names)
    assert sum(line.startswith("alter vcode") for line in lines) == window.CODE_BITS * 2


def test_probe_delays_first_and_both_codes():
    t = np.arange(0, 50e-9, 2e-12)
    edges = [2.05e-9, 12.05e-9, 22.05e-9, 32.05e-9, 42.05e-9]
    ref_in = trapezoids(t, edges, 5e-9, 0.1e-9, VDD)
    centres = [2.6e-9, 2.0e-9, 2.9e-9, 2.5e-9]
    inj = trapezoids(t, [edge + centre - 0.15e-9 for edge, centre in zip(edges[1:], centres)], 0.3e-9,
                     0.05e-9, VDD)
    assert window.probe_delays(t, ref_in, inj, VDD, 25e-9) == pytest.approx([2.6e-9, 2.0e-9, 2.5e-9], abs=1e-12)
    inj = trapezoids(t, [edge + 2e-9 for edge in edges[1:4]], 0.3e-9, 0.05e-9, VDD)
    with pytest.raises(MeasureError):
        window.probe_delays(t, ref_in, inj, VDD, 25e-9)
    with pytest.raises(MeasureError):
        window.probe_delays(t, ref_in, np.zeros_like(t), VDD, 25e-9)


def test_read_printed_takes_the_final_trim_code():
    log = "shift_ns = 31.2\nstart_code = 120\ntrim_delta_ps = -40.5\ntrim_turns = 1\ntrim_code = 127\n"
    printed = window.read_printed(log)
    assert printed["code"] == 127 and printed["trim_delta_ps"] == -40.5
    with pytest.raises(SimulationError):
        window.read_printed(log.replace("shift_ns", "shift"))


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def test_attribute_keeps_a_moved_pulse_as_its_own():
    offsets, stray = window.attribute([10.15, 19.0, 30.01, 30.3], [10.0, 20.0, 30.0], 0.4)
    assert offsets == pytest.approx([0.15, np.nan, 0.01], nan_ok=True)
    assert list(stray) == [False, True, False, True]
    assert window.missed(offsets, 0.1) == 2


def test_attribute_takes_the_nearest_in_either_order():
    for starts in ([30.2, 30.05], [30.05, 30.2]):
        offsets, stray = window.attribute(starts, [30.0], 0.4)
        assert offsets == pytest.approx([0.05])
        assert np.count_nonzero(stray) == 1 and np.array(starts)[stray] == pytest.approx([30.2])
    offsets, _ = window.attribute([20.1], [20.0, 20.15], 0.4)
    assert offsets == pytest.approx([np.nan, -0.05], nan_ok=True)


@pytest.mark.parametrize("starts, places, capture", [([np.nan], [1.0], 0.4), ([[1.0]], [1.0], 0.4),
                                                     ([1.0], [1.0], 0.0), ([1.0], [np.inf], 0.4)])
def test_attribute_refuses_bad_input(starts, places, capture):
    with pytest.raises(MeasureError):
        window.attribute(starts, places, capture)


def test_missed_counts_gaps_and_moves():
    assert window.missed([0.0, 99e-12, -101e-12, np.nan]) == 2
    assert window.missed([]) == 0


def test_clean_delay_is_the_median_first_pulse():
    edges = np.array([0.0, 10e-9, 20e-9])
    assert window.clean_delay(np.array([2e-9, 12.1e-9, 22e-9, 23e-9]), edges) == pytest.approx(2e-9)
    assert window.clean_delay(np.array([2.1e-9, 12.1e-9, 22e-9]), edges) == pytest.approx(2.1e-9)
    with pytest.raises(MeasureError):
        window.clean_delay(np.array([31e-9]), edges)


def test_peak_outside_leaves_out_the_pulses_that_belong():
    t = np.linspace(0, 10, 10001)
    v = trapezoids(t, [2.0], 0.3) + trapezoids(t, [6.0], 0.3, level=0.4)
    assert window.peak_outside(t, v, [2.0], 0.0, 0.1, 0.5) == pytest.approx(0.4)
    assert window.peak_outside(t, v, [2.0, 6.0], 0.0, 0.1, 0.5) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        window.peak_outside(t, v, [5.0], 0.0, 10.0, 10.0)
    with pytest.raises(MeasureError):
        window.peak_outside(t, v[:-1], [2.0], 0.0, 0.1, 0.5)


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

OPENS = [1.5, 3.5, 5.5, 7.5]
CLOSES = [0.5, 2.5, 4.5, 6.5, 8.5]


def test_window_margins_from_both_edges():
    assert window.window_margins([1.75], OPENS, CLOSES) == pytest.approx((0.25, 0.75))
    assert window.window_margins([1.75, 4.0], OPENS, CLOSES) == pytest.approx((0.25, 0.5))
    assert window.window_margins([4.0, 1.75], OPENS, CLOSES) == pytest.approx((0.25, 0.5))


def test_window_margins_turn_negative_while_shut():
    assert window.window_margins([3.2], OPENS, CLOSES) == pytest.approx((-0.3, -0.7))


@pytest.mark.parametrize("instants", [[0.2], [8.7], [], [np.nan]])
def test_window_margins_need_edges_on_both_sides(instants):
    with pytest.raises(MeasureError):
        window.window_margins(instants, OPENS, CLOSES)


# ------------------------------------------------------------------------------
# One operating point
# ------------------------------------------------------------------------------

SHIFT = 31e-9
DELAY = 2e-9
STEP = 2e-12


def synthetic(pulses, fb_moves=None, ref2_edges=None, window_moves=None, extra_rises=()):
    """Waves of a run: true edges, ref 0.2 ns later, ref2 on every other edge with fb 10 ps
    after it unless moved, the narrow window 0.6 ns either side of each ref rise and inj
    pulses 0.3 ns wide."""
    t = np.arange(0, SHIFT + window.run_end(), STEP)
    edges = SHIFT + window.PERIOD * np.arange(window.edge_count())
    ref2_edges = range(0, window.edge_count(), 2) if ref2_edges is None else ref2_edges
    ref2 = [edges[index] + 0.65e-9 for index in ref2_edges]
    fb = [edges[index] + 0.65e-9 + (fb_moves or {}).get(index, 10e-12) for index in ref2_edges]
    opens = [edge + 0.2e-9 - 0.6e-9 + (window_moves or {}).get(index, 0.0) for index, edge in enumerate(edges)]
    rises = np.array(sorted(list(edges) + list(extra_rises)))
    wave = {"time": t,
            "v(ref_in)": trapezoids(t, rises, 0.5e-9, 0.05e-9, VDD),
            "v(ref)": trapezoids(t, rises + 0.2e-9, 0.5e-9, 0.05e-9, VDD),
            "v(ref2)": trapezoids(t, ref2, 5e-9, 0.05e-9, VDD),
            "v(fb)": trapezoids(t, fb, 5e-9, 0.05e-9, VDD),
            "v(nwin)": trapezoids(t, opens, 1.2e-9, 0.05e-9, VDD),
            "v(inj)": trapezoids(t, pulses, 0.3e-9, 0.05e-9, VDD),
            "v(p0)": 0.9 + 0.3 * np.sin(2 * np.pi * 753e6 * t),
            "v(n0)": 0.9 - 0.3 * np.sin(2 * np.pi * 753e6 * t)}
    return wave, {"shift_ns": SHIFT * 1e9, "code": 131.0}


def true_pulses():
    return SHIFT + window.PERIOD * np.arange(window.edge_count()) + DELAY


def slot_time(case, after=0):
    return SHIFT + window.PERIOD * (window.slot_edges()[case] + after)


def test_operating_figures_trace_each_case():
    pulses = list(true_pulses())
    early = slot_time("early_1ns")
    pulses.remove(early + DELAY)
    pulses.append(early - 1e-9 + DELAY)                    # stray in place of the true one
    second = slot_time("early_2ns")
    pulses[pulses.index(second + DELAY)] = second + DELAY + 50e-12   # moved, not missed
    pulses.append(slot_time("early_2ns", 1) + DELAY + 3e-9)          # stray after the slot's second edge
    runt = slot_time("runt_150ps")
    pulses[pulses.index(runt + DELAY)] = runt + DELAY + 150e-12      # moved, missed, still its own
    partial = slot_time("runt_0p6vdd")
    pulses.append(partial - 4.2e-9 + DELAY)                # stray, true one kept
    inside = slot_time("inside_early_0p5ns")
    pulses[pulses.index(inside + DELAY)] = inside + DELAY - 0.5e-9
    late = slot_time("inside_late_0p3ns")
    pulses.append(late + DELAY + 0.5e-9)

    counts, figures = window.operating_figures(synthetic(sorted(pulses)), VDD)
    assert counts["clean"] == {"stray": 0, "missed": 0}
    assert counts["early_1ns"] == {"stray": 1, "missed": 1}
    assert counts["early_2ns"] == {"stray": 1, "missed": 0}
    assert counts["runt_150ps"] == {"stray": 0, "missed": 1}
    assert counts["runt_0p6vdd"] == {"stray": 1, "missed": 0}
    assert counts["inside_early_0p5ns"]["added"] == 0
    assert counts["inside_early_0p5ns"]["shift_ps"] == pytest.approx(-500, abs=1)
    assert counts["inside_late_0p3ns"]["added"] == 1
    assert counts["inside_late_0p3ns"]["shift_ps"] == pytest.approx(0, abs=1)
    assert figures["pulse_delay_ns"] == pytest.approx(2.0, abs=1e-3)
    assert figures["fb_offset_ps"] == pytest.approx(10, abs=1)
    assert figures["open_margin_ps"] == pytest.approx(600, abs=2)
    assert figures["close_margin_ps"] == pytest.approx(600, abs=2)
    assert figures["code"] == 131
    assert figures["free_mhz"] == pytest.approx(753, abs=0.1)


@pytest.mark.parametrize("clean, slots", [(0.0, 80e-12), (80e-12, 0.0)])
def test_operating_figures_take_the_delay_from_the_clean_edges(clean, slots):
    labels = window.edge_labels()
    pulses = [place + (clean if index < window.NARROW_EDGE or labels[index - window.NARROW_EDGE] == "clean"
                       else slots) for index, place in enumerate(true_pulses())]
    counts, figures = window.operating_figures(synthetic(pulses), VDD)
    assert figures["pulse_delay_ns"] == pytest.approx((DELAY + clean) * 1e9, abs=1e-3)
    assert all(entry["missed"] == 0 and entry["stray"] == 0 for entry in counts.values())


def test_operating_figures_give_no_shift_without_a_pulse():
    pulses = list(true_pulses())
    pulses.remove(slot_time("inside_early_0p5ns") + DELAY)
    counts, _ = window.operating_figures(synthetic(pulses), VDD)
    assert counts["inside_early_0p5ns"]["added"] == -1
    assert math.isnan(counts["inside_early_0p5ns"]["shift_ps"])
    assert counts["inside_early_0p5ns"]["missed"] == 1


def test_operating_figures_count_clean_edges_on_their_own():
    pulses = list(true_pulses())
    pulses.remove(pulses[window.NARROW_EDGE])
    pulses.append(SHIFT + window.PERIOD * (window.NARROW_EDGE + 2) + DELAY + 4e-9)
    counts, _ = window.operating_figures(synthetic(sorted(pulses)), VDD)
    assert counts["clean"] == {"stray": 1, "missed": 1}
    assert all(counts[case]["stray"] == 0 and counts[case]["missed"] == 0 for case in window.GATED)


@pytest.mark.parametrize("moves, worst", [({12: 5e-12, 14: -25e-12, 16: 10e-12}, 25),
                                          ({12: 25e-12, 14: -5e-12, 16: 10e-12}, 25)])
def test_fb_offset_read_before_the_first_glitch(moves, worst):
    edges = range(0, window.edge_count(), 2)
    moves = {**{index: 300e-12 for index in edges if index > window.FIRST_SLOT}, 10: 40e-12, **moves}
    _, figures = window.operating_figures(synthetic(true_pulses(), fb_moves=moves), VDD)
    assert figures["fb_offset_ps"] == pytest.approx(worst, abs=1)


def test_fb_offset_needs_three_comparisons():
    edges = [index for index in range(0, window.edge_count(), 2) if index != window.FIRST_SLOT - 1]
    with pytest.raises(MeasureError, match="ref2"):
        window.operating_figures(synthetic(true_pulses(), ref2_edges=edges), VDD)


def test_window_margins_only_on_true_edges_outside_the_inside_cases():
    extra = [slot_time("early_1ns") - 1e-9, slot_time("runt_150ps") - 1e-9]
    inside = {window.slot_edges()[case] + after: 400e-12 for case in window.INSIDE for after in (0, 1)}
    _, figures = window.operating_figures(synthetic(true_pulses(), window_moves=inside, extra_rises=extra), VDD)
    assert figures["open_margin_ps"] == pytest.approx(600, abs=2)
    assert figures["close_margin_ps"] == pytest.approx(600, abs=2)
    for move, opens, closes in ((250e-12, 350, 600), (-250e-12, 600, 350)):
        gated = {window.slot_edges()["early_2ns"] + 1: move}
        _, figures = window.operating_figures(synthetic(true_pulses(), window_moves=gated), VDD)
        assert figures["open_margin_ps"] == pytest.approx(opens, abs=2)
        assert figures["close_margin_ps"] == pytest.approx(closes, abs=2)


def test_operating_figures_fail_on_missing_input(monkeypatch):
    wave, printed = synthetic(true_pulses())
    edges = SHIFT + window.PERIOD * np.arange(window.edge_count())

    missing = dict(wave, **{"v(ref_in)": np.zeros_like(wave["time"])})
    with pytest.raises(MeasureError):
        window.operating_figures((missing, printed), VDD)
    missing = dict(wave, **{"v(ref_in)": trapezoids(wave["time"], np.delete(edges, 20), 0.5e-9, 0.05e-9, VDD)})
    with pytest.raises(MeasureError, match="missing"):
        window.operating_figures((missing, printed), VDD)
    gated = window.slot_edges()["runt_150ps"]
    missing = dict(wave, **{"v(ref)": trapezoids(wave["time"], np.delete(edges, gated) + 0.2e-9, 0.5e-9,
                                                 0.05e-9, VDD)})
    with pytest.raises(MeasureError, match="no ref rise"):
        window.operating_figures((missing, printed), VDD)

    clean = [place for index, place in enumerate(true_pulses()) if not window.NARROW_EDGE <= index < window.FIRST_SLOT]
    with pytest.raises(MeasureError, match="clean edge"):
        window.operating_figures(synthetic(clean), VDD)

    monkeypatch.setattr(window, "FIRST_SLOT", window.NARROW_EDGE)
    with pytest.raises(MeasureError, match="no clean edge"):
        window.operating_figures(synthetic(true_pulses()), VDD)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def counts_with(stray, missed, added, shift):
    counts = {case: {"stray": stray, "missed": missed} for case in ["clean"] + list(window.GATED)}
    for case in window.INSIDE:
        counts[case] = {"stray": 0, "missed": 0, "added": added, "shift_ps": shift}
    return counts


def extras_with(offset, margin):
    return {"fb_offset_ps": offset, "open_margin_ps": margin, "close_margin_ps": margin + 10,
            "stray_peak_v": offset / 100, "pulse_delay_ns": 2.0, "code": 130}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_sums_counts_and_picks_worst(order):
    counts = [counts_with(1, 0, 1, -480.0), counts_with(0, 2, 0, 12.0)]
    extras = [extras_with(5.0, 300.0), extras_with(20.0, 120.0)]
    keys = [(15, "fast"), (11, "slow")]
    report = window.summary({keys[i]: counts[i] for i in order}, {keys[i]: extras[i] for i in order})
    cases = 1 + len(window.GATED)
    assert report["stray_pulses"] == cases and report["missed_pulses"] == 2 * cases
    assert report["early_1ns_stray"] == 1 and report["clean_missed"] == 2
    assert report["inside_late_0p3ns_added_pulses"] == 1
    assert report["inside_early_0p5ns_shift_ps_min"] == -480.0
    assert report["inside_early_0p5ns_shift_ps_max"] == 12.0
    assert report["fb_offset_ps"] == 20.0
    assert report["window_open_margin_ps"] == 120.0
    assert report["window_close_margin_ps"] == 130.0


def test_summary_leaves_out_a_shift_never_found():
    report = window.summary({(15, "fast"): counts_with(0, 0, -1, math.nan)}, {(15, "fast"): extras_with(5.0, 1.0)})
    assert "inside_late_0p3ns_shift_ps_min" not in report
    assert report["inside_late_0p3ns_added_pulses"] == -1
