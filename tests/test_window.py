# ==============================================================================
# test_window.py  narrow window bench: reference, window edges, pulse counts
# ==============================================================================

import numpy as np
import pytest

from nonivo import window
from nonivo.measure import MeasureError
from nonivo.ngspice import SimulationError


def trapezoids(t, rises, width, ramp=0.1, level=1.0):
    """Sum of trapezoids crossing level / 2 at each rise and width later."""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / ramp + 0.5, 0, 1)
        down = np.clip((t - rise - width) / ramp + 0.5, 0, 1)
        v += level * (up - down)
    return v


T = np.linspace(0, 9, 9001)
FIRST = trapezoids(T, [0.5, 4.5], 2.0)     # leads
SECOND = trapezoids(T, [1.5, 5.5], 2.0)    # 1 later, a quarter period


# ------------------------------------------------------------------------------
# Operating point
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


def test_target_band_comes_from_the_pump_table():
    assert window.target_band("tt") == 11
    assert window.target_band("ss_hot") == 0
    assert window.target_band("ff_cold") == 35
    with pytest.raises(SimulationError):
        window.target_band("ss_cold")


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

def test_reference_pwl_places_ramps_and_levels():
    text = window.reference_pwl([(5e-9, 0.0, 0.5), (1e-9, 2e-9, 1.0)], 1e-10, 2.0)
    assert text == ("pwl(0 0 1.000000e-09 0 1.100000e-09 2 3.100000e-09 2 3.200000e-09 0 "
                    "5.000000e-09 0 5.100000e-09 1 5.100000e-09 1 5.200000e-09 0)")


@pytest.mark.parametrize("pulses, edge", [([(1e-9, 2e-9, 1.0), (3.1e-9, 1e-9, 1.0)], 1e-10),
                                          ([(1e-9, 2e-9, 1.2)], 1e-10), ([(1e-9, -1e-9, 1.0)], 1e-10),
                                          ([(0.0, 1e-9, 1.0)], 1e-10), ([(1e-9, 1e-9, 1.0)], 0.0)])
def test_reference_pwl_refuses_overlaps_and_bad_pulses(pulses, edge):
    with pytest.raises(MeasureError):
        window.reference_pwl(pulses, edge, 1.8)


def test_glitches_sit_between_true_pulses():
    text = window.reference_pwl(window.glitch_pulses(), window.EDGE, 1.8)
    assert text.count(" 1.08") == 2   # the partial runt's two plateau corners
    assert len(window.glitch_pulses()) == len(window.true_pulses()) + len(window.GLITCHES)


def test_true_edges_read_from_the_wave():
    t = np.linspace(0, window.STOP, 160001)
    starts = [start for start, _, _ in window.true_pulses()]
    ramp = window.EDGE / 1.8
    ref = trapezoids(t, [start + window.EDGE / 2 for start in starts], window.HIGH + window.EDGE, ramp, 1.8)
    edges = window.true_edges({"time": t, "v(ref_in)": ref}, 1.8)
    assert edges == pytest.approx(np.array(starts) + window.EDGE / 2, abs=2e-12)
    lost = trapezoids(t, [start + window.EDGE / 2 for start in starts[:-1]], window.HIGH, ramp, 1.8)
    with pytest.raises(MeasureError):
        window.true_edges({"time": t, "v(ref_in)": lost}, 1.8)


def test_touched_edges_follow_a_glitch_closely():
    glitches = [(10e-9, 0.5e-9, 1.0)]   # ends at 10.7 ns
    edges = np.array([10.6e-9, 11e-9, 12.6e-9, 13e-9])
    assert list(window.touched(edges, glitches)) == [False, True, True, False]


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

def test_window_edges_of_two_phases():
    opens, closes = window.window_edges(T, FIRST, SECOND, 0.5)
    assert opens == pytest.approx([1.5, 3.5, 5.5, 7.5], abs=1e-9)
    assert closes == pytest.approx([0.5, 2.5, 4.5, 6.5], abs=1e-9)


def test_window_edges_swap_with_an_inverted_phase():
    opens, closes = window.window_edges(T, FIRST, 1.0 - SECOND, 0.5)
    assert opens == pytest.approx([0.5, 2.5, 4.5, 6.5], abs=1e-9)
    assert closes == pytest.approx([1.5, 3.5, 5.5, 7.5], abs=1e-9)


@pytest.mark.parametrize("second", [SECOND[:-1], np.where(T > 4, np.nan, SECOND), np.array([])])
def test_window_edges_refuse_garbled_phases(second):
    with pytest.raises(MeasureError):
        window.window_edges(T, FIRST, second, 0.5)


def test_window_margins_from_both_edges():
    opens, closes = window.window_edges(T, FIRST, SECOND, 0.5)
    assert window.window_margins([1.75], opens, closes) == pytest.approx((0.25, 0.75))
    assert window.window_margins([1.75, 4.0], opens, closes) == pytest.approx((0.25, 0.5))


def test_window_margins_turn_negative_while_shut():
    opens, closes = window.window_edges(T, FIRST, SECOND, 0.5)
    # shut from 2.5 to 3.5
    assert window.window_margins([3.2], opens, closes) == pytest.approx((-0.3, -0.7))


@pytest.mark.parametrize("instants", [[0.2], [8.0], [], [np.nan]])
def test_window_margins_need_edges_on_both_sides(instants):
    opens, closes = window.window_edges(T, FIRST, SECOND, 0.5)
    with pytest.raises(MeasureError):
        window.window_margins(instants, opens, closes)


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def test_classify_counts_missed_and_stray():
    expected = [10.0, 20.0, 30.0]
    assert window.classify([10.02, 19.0, 30.01, 30.03], expected, 0.05) == (1, 2)
    assert window.classify([10.02, 19.0, 30.01], expected, [0.05, 1.5, 0.05]) == (0, 0)
    assert window.classify([], expected, 0.05) == (3, 0)


@pytest.mark.parametrize("starts, tolerance", [([np.nan], 0.05), ([[10.0]], 0.05), ([10.0], 0.0),
                                               ([10.0], [0.05, 0.05])])
def test_classify_refuses_bad_input(starts, tolerance):
    with pytest.raises(MeasureError):
        window.classify(starts, [10.0, 20.0, 30.0], tolerance)


def test_pulse_delay_through_the_wide_window():
    t = np.linspace(0, window.STOP, 160001)
    edges = [start + window.EDGE / 2 for start, _, _ in window.true_pulses()]
    ramp = window.EDGE / 1.8
    wave = {"time": t, "v(ref_in)": trapezoids(t, edges, window.HIGH + window.EDGE, ramp, 1.8),
            "v(inj)": trapezoids(t, [edge + 2e-9 for edge in edges], 0.3e-9, 60e-12, 1.8)}
    assert window.pulse_delay(wave, 1.8) == pytest.approx(2e-9, abs=2e-12)
    wave["v(inj)"] = trapezoids(t, [edge + 2e-9 for edge in edges if abs(edge - 35.05e-9) > 1e-9],
                                0.3e-9, 60e-12, 1.8)
    with pytest.raises(MeasureError):
        window.pulse_delay(wave, 1.8)


def test_peak_outside_leaves_out_the_pulses_that_belong():
    t = np.linspace(0, 10, 10001)
    v = trapezoids(t, [2.0], 0.3) + trapezoids(t, [6.0], 0.3, level=0.4)
    assert window.peak_outside(t, v, [2.0], 0.0, 0.1, 0.5) == pytest.approx(0.4)
    assert window.peak_outside(t, v, [2.0, 6.0], 0.0, 0.1, 0.5) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        window.peak_outside(t, v, [5.0], 0.0, 10.0, 10.0)
    with pytest.raises(MeasureError):
        window.peak_outside(t, v[:-1], [2.0], 0.0, 0.1, 0.5)
