# ==============================================================================
# test_measure.py  known-answer and bad-input tests for measure.py
# ==============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nonivo.measure import (
    MeasureError,
    average_power,
    crossings,
    duty,
    frequency,
    lock_figures,
    phase_errors,
    read_wrdata,
)
from nonivo import measure

CASES = Path(__file__).parent / "cases"

VDD   = 1.8
MID   = 0.9
EDGE  = 20e-12
STEP  = 1e-12
PS    = 1e-12
NS    = 1e-9


# ------------------------------------------------------------------------------
# Signal sources
# ------------------------------------------------------------------------------

def trapezoid(t, period, high_fraction, delay):
    """Clock whose mid-swing rise is at delay + k*period, fall high_fraction later."""
    high_time = high_fraction * period
    phase = np.mod(t - delay + EDGE / 2, period)
    knots = [0.0, EDGE, high_time, high_time + EDGE, period]
    return np.interp(phase, knots, [0.0, VDD, VDD, 0.0, 0.0])


def sine(t, frequency_hz):
    return MID + MID * np.sin(2 * np.pi * frequency_hz * t)


def time_axis(stop):
    return np.arange(0.0, stop, STEP)


# ------------------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------------------

DECK = """\
measure reader check
vref  ref2    0 pulse(0 1.8 1n   0.2n 0.2n 9.8n 20n)
vfb   fb      0 pulse(0 1.8 1.3n 0.2n 0.2n 9.8n 20n)
vclk  clk_out 0 pulse(0 1.8 0.5n 0.1n 0.1n 0.6n 1.5n)
rref  ref2    0 10k
rfb   fb      0 10k
rclk  clk_out 0 10k
vsup  vdd     0 1.8
rload vdd     0 1k
.control
set num_threads=1
tran 10p 200n 0 10p
set wr_singlescale
set wr_vecnames
wrdata {output} v(ref2) v(fb) v(clk_out) i(vsup)
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    folder = tmp_path_factory.mktemp("wrdata")
    output = folder / "out.txt"
    deck = folder / "reader.sp"
    deck.write_text(DECK.format(output=output))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_wrdata(output)


def test_read_ngspice_columns(ngspice_run):
    data = ngspice_run
    assert list(data) == ["time", "v(ref2)", "v(fb)", "v(clk_out)", "i(vsup)"]
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(200 * NS, rel=1e-9)
    assert np.all(np.diff(data["time"]) >= 0)
    assert data["i(vsup)"] == pytest.approx(-VDD / 1e3, rel=1e-6)


def test_ngspice_measurements(ngspice_run):
    data = ngspice_run
    t = data["time"]

    assert frequency(t, data["v(ref2)"], MID, 0.0, t[-1]) == pytest.approx(50e6, rel=1e-6)
    assert frequency(t, data["v(clk_out)"], MID, 0.0, t[-1]) == pytest.approx(1 / (1.5 * NS), rel=1e-6)

    # mid-swing high time is width plus one edge, 0.7 ns of 1.5 ns
    assert duty(t, data["v(clk_out)"], MID, 0.0, t[-1]) == pytest.approx(70 / 1.5, abs=1e-3)

    ref_edges, errors = phase_errors(t, data["v(ref2)"], data["v(fb)"], MID)
    assert ref_edges.size == 10
    assert errors == pytest.approx(np.full(10, 300 * PS), abs=0.1 * PS)
    figures = lock_figures(errors, cycles=10)
    assert figures["phase_error"] == pytest.approx(300 * PS, abs=0.1 * PS)
    assert figures["phase_drift"] < 0.1 * PS

    assert average_power(t, data["i(vsup)"], VDD, 10 * NS, 150 * NS) == pytest.approx(3.24e-3, rel=1e-6)


def test_read_repeated_time_kept():
    data = read_wrdata(CASES / "wrdata_repeated_time.txt")
    assert data["time"] == pytest.approx([0.0, 1 * NS, 1 * NS, 2 * NS])
    assert data["v(fb)"] == pytest.approx([0.0, 0.0, VDD, VDD])
    assert crossings(data["time"], data["v(fb)"], MID, "rise") == pytest.approx([1 * NS])


@pytest.mark.parametrize("name, message", [
    ("wrdata_empty.txt",          "empty"),
    ("wrdata_header_only.txt",    "fewer than two rows"),
    ("wrdata_one_row.txt",        "fewer than two rows"),
    ("wrdata_no_header.txt",      "header"),
    ("wrdata_no_time.txt",        "header"),
    ("wrdata_short_row.txt",      "fields"),
    ("wrdata_not_a_number.txt",   "not a number"),
    ("wrdata_nan.txt",            "non-finite"),
    ("wrdata_inf.txt",            "non-finite"),
    ("wrdata_time_backward.txt",  "backward"),
    ("wrdata_missing.txt",        "cannot read"),
])
def test_read_bad_file(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------

def test_crossings_rise_and_fall():
    period = 1 / 650e6
    t = time_axis(10 * period)
    v = trapezoid(t, period, 0.3, 0.2 * NS)
    starts = 0.2 * NS + period * np.arange(10)

    assert crossings(t, v, MID, "rise") == pytest.approx(starts, abs=1e-16)
    assert crossings(t, v, MID, "fall") == pytest.approx(starts + 0.3 * period, abs=1e-16)


def test_crossings_off_mid_level():
    period = 1 / 650e6
    t = time_axis(3 * period)
    v = trapezoid(t, period, 0.5, 0.2 * NS)

    # at 20 % of the swing the rise is early and the fall is late
    rises = crossings(t, v, 0.2 * VDD, "rise")
    falls = crossings(t, v, 0.2 * VDD, "fall")
    assert rises[0] == pytest.approx(0.2 * NS - 0.3 * EDGE, abs=1e-16)
    assert falls[0] == pytest.approx(0.2 * NS + 0.5 * period + 0.3 * EDGE, abs=1e-16)


def test_crossings_sample_on_level():
    t = np.arange(6.0)
    v = np.array([0.0, MID, MID, VDD, MID, 0.0])
    assert crossings(t, v, MID, "rise") == pytest.approx([1.0])
    assert crossings(t, v, MID, "fall") == pytest.approx([4.0])


def test_crossings_flat_signal():
    t = np.arange(5.0)
    assert crossings(t, np.zeros(5), MID, "rise").size == 0


@pytest.mark.parametrize("edge", ["rising", "Rise", "both", ""])
def test_crossings_unknown_edge(edge):
    t = np.arange(4.0)
    with pytest.raises(MeasureError, match="edge"):
        crossings(t, np.array([0.0, VDD, 0.0, VDD]), MID, edge)


@pytest.mark.parametrize("t, v", [
    (np.arange(4.0),                   np.zeros(3)),
    (np.array([0.0, 2.0, 1.0, 3.0]),   np.zeros(4)),
    (np.arange(4.0),                   np.array([0.0, np.nan, 0.0, 1.0])),
    (np.array([0.0]),                  np.array([0.0])),
])
def test_crossings_bad_input(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, MID, "rise")


# ------------------------------------------------------------------------------
# frequency
# ------------------------------------------------------------------------------

def test_frequency_trapezoid():
    period = 1 / 650e6
    t = time_axis(20 * period)
    v = trapezoid(t, period, 0.3, 0.2 * NS)
    assert frequency(t, v, MID, 0.0, t[-1]) == pytest.approx(650e6, rel=1e-9)


def test_frequency_sine():
    t = time_axis(200 * NS)
    assert frequency(t, sine(t, 50e6), MID, 0.0, t[-1]) == pytest.approx(50e6, rel=1e-9)


def test_frequency_window():
    # 550 MHz for the first 50 ns, then 750 MHz
    t = time_axis(100 * NS)
    cycles = np.where(t < 50 * NS, 550e6 * t, 550e6 * 50 * NS + 750e6 * (t - 50 * NS))
    v = MID + MID * np.sin(2 * np.pi * cycles)

    assert frequency(t, v, MID, 5 * NS, 45 * NS) == pytest.approx(550e6, rel=1e-6)
    assert frequency(t, v, MID, 55 * NS, 95 * NS) == pytest.approx(750e6, rel=1e-6)


@pytest.mark.parametrize("t0, t1", [
    (0.0,      25 * NS),
    (0.0,      0.0),
    (100 * NS, 50 * NS),
    (-1 * NS,  100 * NS),
    (0.0,      300 * NS),
])
def test_frequency_bad_window(t0, t1):
    t = time_axis(200 * NS)
    with pytest.raises(MeasureError):
        frequency(t, trapezoid(t, 20 * NS, 0.5, 1 * NS), MID, t0, t1)


def test_frequency_flat_signal():
    t = time_axis(10 * NS)
    with pytest.raises(MeasureError, match="crossings"):
        frequency(t, np.full(t.size, VDD), MID, 0.0, t[-1])


# ------------------------------------------------------------------------------
# phase_errors
# ------------------------------------------------------------------------------

REF_PERIOD = 20 * NS


@pytest.mark.parametrize("delay", [200 * PS, -300 * PS, 0.4 * REF_PERIOD])
def test_phase_errors_sign(delay):
    t = time_axis(200 * NS)
    ref = trapezoid(t, REF_PERIOD, 0.5, 10 * NS)
    fb = trapezoid(t, REF_PERIOD, 0.5, 10 * NS + delay)

    ref_edges, errors = phase_errors(t, ref, fb, MID)
    assert ref_edges == pytest.approx(10 * NS + REF_PERIOD * np.arange(10), abs=1e-16)
    assert errors == pytest.approx(np.full(10, delay), abs=1e-16)


def test_phase_errors_use_rising_edges():
    t = time_axis(200 * NS)
    ref = trapezoid(t, REF_PERIOD, 0.5, 10 * NS)
    fb = trapezoid(t, REF_PERIOD, 0.3, 10 * NS + 500 * PS)

    _, errors = phase_errors(t, ref, fb, MID)
    assert errors == pytest.approx(np.full(10, 500 * PS), abs=1e-16)


def test_phase_errors_nearest_edge():
    # fb at twice the reference rate, edges at +3 ns and +13 ns of each ref edge
    t = time_axis(200 * NS)
    ref = trapezoid(t, REF_PERIOD, 0.5, 10 * NS)
    fb = trapezoid(t, REF_PERIOD / 2, 0.5, 3 * NS)

    _, errors = phase_errors(t, ref, fb, MID)
    assert errors == pytest.approx(np.full(10, 3 * NS), abs=1e-16)


def test_phase_errors_skip_far_edges():
    t = time_axis(200 * NS)
    ref = trapezoid(t, REF_PERIOD, 0.5, 10 * NS)
    fb = np.where(t < 75 * NS, trapezoid(t, REF_PERIOD, 0.5, 10.1 * NS), 0.0)

    ref_edges, errors = phase_errors(t, ref, fb, MID)
    assert ref_edges == pytest.approx([10 * NS, 30 * NS, 50 * NS, 70 * NS], abs=1e-16)
    assert errors == pytest.approx(np.full(4, 100 * PS), abs=1e-16)


@pytest.mark.parametrize("ref_level, fb_level", [(None, 0.0), (0.0, None), (VDD, None)])
def test_phase_errors_missing_edges(ref_level, fb_level):
    t = time_axis(100 * NS)
    clock = trapezoid(t, REF_PERIOD, 0.5, 10 * NS)
    ref = clock if ref_level is None else np.full(t.size, ref_level)
    fb = clock if fb_level is None else np.full(t.size, fb_level)
    with pytest.raises(MeasureError, match="edge"):
        phase_errors(t, ref, fb, MID)


def test_phase_errors_single_reference_edge():
    t = time_axis(30 * NS)
    ref = np.where(t > 10 * NS, VDD, 0.0)
    fb = trapezoid(t, REF_PERIOD, 0.5, 10 * NS)
    with pytest.raises(MeasureError, match="one rising edge"):
        phase_errors(t, ref, fb, MID)


# ------------------------------------------------------------------------------
# lock_figures
# ------------------------------------------------------------------------------

def test_lock_figures_worst_in_both_orders():
    settled = np.full(20, 5 * PS)
    early = np.concatenate(([100 * PS], np.full(9, 5 * PS), settled))

    first = early.copy()
    first[10], first[-1] = 30 * PS, -20 * PS
    last = early.copy()
    last[10], last[-1] = -20 * PS, 30 * PS
    negative = early.copy()
    negative[10], negative[-1] = 20 * PS, -30 * PS

    for errors in (first, last, negative):
        assert lock_figures(errors)["phase_error"] == pytest.approx(30 * PS)


def test_lock_figures_drift_in_both_orders():
    rising = np.concatenate((np.full(10, 10 * PS), np.full(10, 14 * PS)))
    assert lock_figures(rising)["phase_drift"] == pytest.approx(4 * PS)
    assert lock_figures(rising[::-1])["phase_drift"] == pytest.approx(4 * PS)
    assert lock_figures(-rising)["phase_drift"] == pytest.approx(4 * PS)
    assert lock_figures(rising)["phase_error"] == pytest.approx(14 * PS)


def test_lock_figures_odd_cycles():
    errors = np.array([50.0, 1.0, 2.0, -9.0, 3.0, 4.0]) * PS
    figures = lock_figures(errors, cycles=5)
    assert figures["phase_drift"] == pytest.approx(2 * PS)
    assert figures["phase_error"] == pytest.approx(9 * PS)


@pytest.mark.parametrize("errors, cycles", [
    (np.zeros(19),                     20),
    (np.array([]),                     20),
    (np.append(np.zeros(19), np.nan),  20),
    (np.zeros(20),                     1),
])
def test_lock_figures_bad_input(errors, cycles):
    with pytest.raises(MeasureError):
        lock_figures(errors, cycles)


# ------------------------------------------------------------------------------
# duty
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("high_fraction", [0.3, 0.5, 0.7])
def test_duty_trapezoid(high_fraction):
    period = 1 / 750e6
    t = time_axis(20 * period)
    v = trapezoid(t, period, high_fraction, 0.2 * NS)
    assert duty(t, v, MID, 0.0, t[-1]) == pytest.approx(100 * high_fraction, abs=1e-9)


def test_duty_sine_off_mid_level():
    # a sine is above half its amplitude for one third of a cycle
    t = time_axis(200 * NS)
    assert duty(t, sine(t, 50e6), MID + MID / 2, 0.0, t[-1]) == pytest.approx(100 / 3, abs=1e-3)


def test_duty_window():
    period = 1 / 650e6
    t = time_axis(20 * period)
    v = np.where(t < 10 * period,
                 trapezoid(t, period, 0.2, 0.0),
                 trapezoid(t, period, 0.6, 0.0))
    assert duty(t, v, MID, 10.5 * period, t[-1]) == pytest.approx(60.0, abs=1e-9)
    assert duty(t, v, MID, 0.5 * period, 9.5 * period) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("t0, t1", [
    (0.0,      30 * NS),
    (50 * NS,  50 * NS),
    (0.0,      500 * NS),
])
def test_duty_bad_window(t0, t1):
    t = time_axis(200 * NS)
    with pytest.raises(MeasureError):
        duty(t, trapezoid(t, 20 * NS, 0.5, 5 * NS), MID, t0, t1)


def test_duty_flat_signal():
    t = time_axis(10 * NS)
    with pytest.raises(MeasureError, match="whole cycles"):
        duty(t, np.zeros(t.size), MID, 0.0, t[-1])


# ------------------------------------------------------------------------------
# average_power
# ------------------------------------------------------------------------------

def test_power_constant_supply():
    t = time_axis(10 * NS)
    current = np.full(t.size, -1.8e-3)
    assert average_power(t, current, VDD, 1 * NS, 9 * NS) == pytest.approx(3.24e-3, rel=1e-12)
    assert average_power(t, -current, VDD, 1 * NS, 9 * NS) == pytest.approx(-3.24e-3, rel=1e-12)


def test_power_ramp_between_samples():
    # current falls by 0.4 mA each ns and the window ends lie between samples
    t = np.arange(11.0) * NS
    current = -0.4e-3 * t / NS
    assert average_power(t, current, VDD, 0.5 * NS, 3.25 * NS) == pytest.approx(VDD * 0.75e-3, rel=1e-12)
    assert average_power(t, current, VDD, 2.5 * NS, 7.5 * NS) == pytest.approx(VDD * 2e-3, rel=1e-12)


@pytest.mark.parametrize("t0, t1, expected", [
    (0.0,      3.5 * NS,  VDD * 0.425e-3),
    (0.0,      10 * NS,   VDD * 3.35e-3),
    (7 * NS,   10 * NS,   VDD * 21.95e-3 / 3),
])
def test_power_window_on_end_samples(t0, t1, expected):
    # samples on a parabola, so the trapezoid differs from the true integral
    t = np.arange(11.0) * NS
    current = -0.1e-3 * np.arange(11.0) ** 2
    assert average_power(t, current, VDD, t0, t1) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("t0, t1, expected", [
    (0.0,      2 * NS,   2e-3),
    (0.0,      1 * NS,   1e-3),
    (1 * NS,   2 * NS,   3e-3),
    (0.5 * NS, 1.5 * NS, 2e-3),
])
def test_power_step_at_repeated_time(t0, t1, expected):
    t = np.array([0.0, 1.0, 1.0, 2.0]) * NS
    current = np.array([-1.0, -1.0, -3.0, -3.0]) * 1e-3
    assert average_power(t, current, 1.0, t0, t1) == pytest.approx(expected, rel=1e-12)


def test_power_supply_waveform():
    t = np.array([0.0, 1.0, 1.0, 2.0]) * NS
    current = np.full(4, -1e-3)
    vdd = np.array([1.8, 1.8, 1.62, 1.62])
    assert average_power(t, current, vdd, 0.0, 2 * NS) == pytest.approx(1.71e-3, rel=1e-12)


@pytest.mark.parametrize("t0, t1", [
    (-1 * NS,  5 * NS),
    (5 * NS,   11 * NS),
    (5 * NS,   5 * NS),
    (6 * NS,   4 * NS),
    (0.0,      math.inf),
])
def test_power_bad_window(t0, t1):
    t = time_axis(10 * NS)
    with pytest.raises(MeasureError):
        average_power(t, np.full(t.size, -1e-3), VDD, t0, t1)


@pytest.mark.parametrize("current, vdd", [
    (np.array([-1e-3, np.nan, -1e-3]),   VDD),
    (np.array([-1e-3, -1e-3]),           VDD),
    (np.full(3, -1e-3),                  np.array([VDD, VDD])),
])
def test_power_bad_input(current, vdd):
    t = np.array([0.0, 1.0, 2.0]) * NS
    with pytest.raises(MeasureError):
        average_power(t, current, vdd, 0.0, 2 * NS)


# ------------------------------------------------------------------------------
# Loop response
# ------------------------------------------------------------------------------

def test_slope_of_a_ramp_with_its_sign():
    t = np.linspace(0, 1e-6, 101)
    assert measure.slope(t, 0.9 - 2e3 * t, 0.2e-6, 0.8e-6) == pytest.approx(-2e3)
    assert measure.slope(t, 0.9 + 5e2 * t, 0, 1e-6) == pytest.approx(5e2)


def test_slope_needs_samples_and_a_window():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.slope(t, t, 0.31e-6, 0.32e-6)
    with pytest.raises(measure.MeasureError):
        measure.slope(t, t, 0.5e-6, 2e-6)


def test_settle_time_of_a_decay():
    # e = 2 ns exp(-t / 1 us) stays within 10 % after 1 us x ln 10
    times = np.arange(0, 10e-6, 20e-9)
    errors = 2e-9 * np.exp(-times / 1e-6)
    assert measure.settle_time(times, errors) == pytest.approx(1e-6 * math.log(10), abs=20e-9)


def test_settle_time_counts_the_last_excursion():
    times = np.arange(10) * 20e-9
    errors = np.array([1.0, 0.05, -0.5, 0.02, 0.01, 0.0, 0.0, 0.0, 0.0, 0.0]) * 1e-9
    assert measure.settle_time(times, errors) == pytest.approx(60e-9)
    assert measure.settle_time(times, -errors) == pytest.approx(60e-9)


def test_settle_time_never_settled_fails():
    times = np.arange(5) * 20e-9
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, np.array([1.0, 0.5, 0.4, 0.3, 0.2]))
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, np.zeros(5))


def test_peak_excursion_either_sign():
    t = np.linspace(0, 1e-6, 101)
    v = 1.0 + 0.03 * np.sin(2 * np.pi * t / 1e-6)
    assert measure.peak_excursion(t, v, 0, 1e-6, 1.0) == pytest.approx(0.03, rel=1e-3)
    assert measure.peak_excursion(t, 2 - v, 0, 1e-6, 1.0) == pytest.approx(0.03, rel=1e-3)


def test_response_error_takes_the_worse_figure_in_either_order():
    reference = {"settle": 1.0e-6, "peak": 0.050}
    assert measure.response_error(reference, {"settle": 1.1e-6, "peak": 0.040}) == pytest.approx(20.0)
    assert measure.response_error(reference, {"settle": 0.7e-6, "peak": 0.051}) == pytest.approx(30.0)


def test_response_error_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.response_error({"settle": 1.0}, {"peak": 1.0})
    with pytest.raises(measure.MeasureError):
        measure.response_error({"settle": 0.0}, {"settle": 1.0})
    with pytest.raises(measure.MeasureError):
        measure.response_error({"settle": 1.0}, {"settle": float("nan")})


# ------------------------------------------------------------------------------
# grid_movement
# ------------------------------------------------------------------------------

OUT_PERIOD = NS / 0.75
GRID_START = 1 * NS + 37 * PS
GRID_WINDOW = (5 * NS, 60 * NS, 195 * NS)


def edge_clock(t, rises, falls):
    """Clock crossing mid-swing at the given rising and falling edge times."""
    knots = [(r - EDGE / 2, 0.0) for r in rises] + [(r + EDGE / 2, VDD) for r in rises]
    knots += [(f - EDGE / 2, VDD) for f in falls] + [(f + EDGE / 2, 0.0) for f in falls]
    knots.sort()
    return np.interp(t, [k[0] for k in knots], [k[1] for k in knots])


def grid_edges(stop=200 * NS):
    return GRID_START + OUT_PERIOD * np.arange(int((stop - GRID_START) / OUT_PERIOD) - 1)


def bump(edges, centre, height, width=20 * NS):
    """Triangle of delay, height at the edge nearest centre and zero width away."""
    peak = edges[np.argmin(np.abs(edges - centre))]
    return height * np.clip(1 - np.abs(edges - peak) / width, 0, None)


def test_grid_movement_known_answer_on_rising_edges():
    # rises move 120 ps late, falls 150 ps early, over a 2.5 ps pattern before the window
    t = time_axis(200 * NS)
    grid = grid_edges()
    pattern = np.where(np.arange(grid.size) % 2, 2.5 * PS, -2.5 * PS)
    rises = grid + pattern + bump(grid, 120 * NS, 120 * PS)
    falls = grid + OUT_PERIOD / 2 + bump(grid, 120 * NS, -150 * PS)
    clock = edge_clock(t, rises, falls)
    movement = measure.grid_movement(t, clock, MID, OUT_PERIOD, *GRID_WINDOW)
    assert movement == pytest.approx(120 * PS, abs=3 * PS)
    assert abs(measure.grid_movement(t, clock, MID, OUT_PERIOD, 5 * NS, 60 * NS, 100 * NS)) < 5 * PS


@pytest.mark.parametrize("first, second, worst", [
    (30 * PS, -70 * PS, -70 * PS),
    (-70 * PS, 30 * PS, -70 * PS),
    (-30 * PS, 70 * PS, 70 * PS),
])
def test_grid_movement_worst_in_both_orders(first, second, worst):
    t = time_axis(200 * NS)
    grid = grid_edges()
    rises = grid + bump(grid, 90 * NS, first) + bump(grid, 150 * NS, second)
    clock = edge_clock(t, rises, rises + OUT_PERIOD / 2)
    assert measure.grid_movement(t, clock, MID, OUT_PERIOD, *GRID_WINDOW) == pytest.approx(worst, abs=1 * PS)


def test_grid_movement_lost_cycle_is_a_whole_period():
    t = time_axis(200 * NS)
    grid = grid_edges()
    rises = np.delete(grid, np.searchsorted(grid, 100 * NS))
    clock = edge_clock(t, rises, rises + OUT_PERIOD / 2)
    assert measure.grid_movement(t, clock, MID, OUT_PERIOD, *GRID_WINDOW) == pytest.approx(OUT_PERIOD, abs=1 * PS)


def grid_clock():
    t = time_axis(200 * NS)
    grid = grid_edges()
    return t, edge_clock(t, grid, grid + OUT_PERIOD / 2)


@pytest.mark.parametrize("period, window", [
    (2 * OUT_PERIOD, GRID_WINDOW),
    (0.5 * OUT_PERIOD, GRID_WINDOW),
    (float("nan"), GRID_WINDOW),
    (0.0, GRID_WINDOW),
    (OUT_PERIOD, (5 * NS, 60 * NS, 250 * NS)),
    (OUT_PERIOD, (5 * NS, 195 * NS, 60 * NS)),
    (OUT_PERIOD, (5 * NS, 6 * NS, 195 * NS)),
])
def test_grid_movement_bad_period_or_window(period, window):
    t, clock = grid_clock()
    with pytest.raises(MeasureError):
        measure.grid_movement(t, clock, MID, period, *window)


def test_grid_movement_missing_or_garbled_clock():
    t, clock = grid_clock()
    stopped = np.where(t < 59 * NS, clock, 0.0)
    spoiled = clock.copy()
    spoiled[1000] = np.nan
    for signal in (np.zeros(t.size), stopped, spoiled, clock[:-1]):
        with pytest.raises(MeasureError):
            measure.grid_movement(t, signal, MID, OUT_PERIOD, *GRID_WINDOW)


# ------------------------------------------------------------------------------
# Pulse centres
# ------------------------------------------------------------------------------

def test_pulse_centres_pair_each_rise_with_its_fall():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where(((t > 1e-9) & (t < 1.4e-9)) | ((t > 5e-9) & (t < 5.2e-9)), 1.8, 0.0)
    assert measure.pulse_centres(t, v, 0.9) == pytest.approx([1.2e-9, 5.1e-9], abs=2e-12)


def test_pulse_centres_leave_out_a_pulse_already_high_and_one_not_ended():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t < 0.5e-9) | ((t > 3e-9) & (t < 3.3e-9)) | (t > 8e-9), 1.8, 0.0)
    assert measure.pulse_centres(t, v, 0.9) == pytest.approx([3.15e-9], abs=2e-12)


def test_pulse_centres_of_a_flat_signal_are_empty():
    t = np.linspace(0, 10e-9, 101)
    assert measure.pulse_centres(t, np.zeros_like(t), 0.9).size == 0
