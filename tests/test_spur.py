# ==============================================================================
# test_spur.py  sidebands from edge times and the trim rule
# ==============================================================================

import math

import numpy as np
import pytest

from benches import spur as bench
from nonivo import spur
from nonivo.measure import MeasureError

CLOCK = 750e6


def modulated_edges(count, modulation, start=3.1e-9, drift=0.0):
    """Rising edges of a CLOCK clock; modulation: [(sideband Hz, peak phase rad, angle rad), ...].

    drift adds a slow phase ramp in rad/s, which the measurement must ignore.
    """
    ideal = start + np.arange(count) / CLOCK
    phase = sum(peak * np.sin(2 * math.pi * sideband * ideal + angle) for sideband, peak, angle in modulation)
    phase = phase + drift * (ideal - start)
    return ideal + phase / (2 * math.pi * CLOCK)


def expected_dbc(peak):
    return 20 * math.log10(peak / 2)


# ------------------------------------------------------------------------------
# Edge sidebands
# ------------------------------------------------------------------------------

def test_each_sideband_is_read_at_its_own_offset():
    edges = modulated_edges(240, [(50e6, 0.02, 0.3), (100e6, 0.08, 1.1)], drift=2e5)
    found = spur.edge_spurs(edges, CLOCK, (50e6, 100e6))
    assert found[50e6] == pytest.approx(expected_dbc(0.02), abs=0.5)
    assert found[100e6] == pytest.approx(expected_dbc(0.08), abs=0.5)
    assert found[100e6] - found[50e6] == pytest.approx(12.04, abs=0.5)


def test_the_other_order_of_strengths():
    edges = modulated_edges(180, [(50e6, 0.1, 2.0), (100e6, 0.005, -0.4)])
    found = spur.edge_spurs(edges, CLOCK, (50e6, 100e6))
    assert found[50e6] == pytest.approx(-26.02, abs=0.5)
    assert found[100e6] == pytest.approx(-52.04, abs=0.5)


def test_sawtooth_gives_its_fundamental():
    # a 10 ns sawtooth of 0.2 rad peak to peak has a fundamental of 0.2 / pi
    ideal = np.arange(150) / CLOCK
    phase = 0.2 * ((ideal * 100e6) % 1 - 0.5)
    edges = ideal + phase / (2 * math.pi * CLOCK)
    found = spur.edge_spurs(edges, CLOCK, (100e6,))
    assert found[100e6] == pytest.approx(expected_dbc(0.2 / math.pi), abs=0.5)


def test_clean_clock_reads_far_down():
    found = spur.edge_spurs(modulated_edges(60, [], drift=1e6), CLOCK, (50e6, 100e6))
    assert max(found.values()) < -100


def test_record_of_no_whole_number_of_periods_raises():
    edges = modulated_edges(50, [(50e6, 0.02, 0.0)])
    with pytest.raises(MeasureError, match="whole"):
        spur.edge_spurs(edges, CLOCK, (50e6,))


def test_record_of_one_period_raises():
    edges = modulated_edges(15, [(50e6, 0.02, 0.0)])
    with pytest.raises(MeasureError, match="at least"):
        spur.edge_spurs(edges, CLOCK, (50e6,))


def test_missing_edge_raises():
    edges = np.delete(modulated_edges(60, [(50e6, 0.02, 0.0)]), 20)
    with pytest.raises(MeasureError, match="apart"):
        spur.grid_phase(edges, CLOCK)


def test_doubled_edge_raises():
    edges = modulated_edges(60, [(50e6, 0.02, 0.0)])
    edges = np.sort(np.append(edges, edges[30] + 0.1e-9))
    with pytest.raises(MeasureError):
        spur.grid_phase(edges, CLOCK)


def test_edge_record_takes_a_set_count_from_its_start():
    t = np.linspace(0, 20e-9, 20001)
    v = np.where((t % 1e-9) < 0.5e-9, 1.8, 0.0)
    edges = spur.edge_record(t, v, 0.9, 2.3e-9, 5)
    assert edges.size == 5
    assert edges[0] == pytest.approx(3e-9, abs=2e-12)
    assert np.diff(edges) == pytest.approx(np.full(4, 1e-9), abs=2e-12)


def test_edge_record_that_runs_out_raises():
    t = np.linspace(0, 20e-9, 20001)
    v = np.where((t % 1e-9) < 0.5e-9, 1.8, 0.0)
    with pytest.raises(MeasureError, match="needed"):
        spur.edge_record(t, v, 0.9, 16.3e-9, 5)
    with pytest.raises(MeasureError):
        spur.edge_record(t, v, 0.9, 2.3e-9, 1)
    with pytest.raises(MeasureError):
        spur.edge_record(t, v, 0.9, 2.3e-9, 4.5)


def test_empty_or_garbled_wave_raises():
    with pytest.raises(MeasureError):
        spur.rising_edges([], [], 0.9, 0.0, 1e-9)
    t = np.linspace(0, 100e-9, 2001)
    v = 0.9 + 0.9 * np.sin(2 * math.pi * CLOCK * t)
    v[700] = np.nan
    with pytest.raises(MeasureError):
        spur.rising_edges(t, v, 0.9, 0.0, 100e-9)
    with pytest.raises(MeasureError):
        spur.grid_phase([1e-9, np.inf], CLOCK)


def test_sideband_level_needs_a_positive_amplitude():
    assert spur.sideband_dbc(0.02) == pytest.approx(-40.0)
    for amplitude in (0.0, -0.01, math.nan):
        with pytest.raises(MeasureError):
            spur.sideband_dbc(amplitude)


# ------------------------------------------------------------------------------
# Ripple through the oscillator gain
# ------------------------------------------------------------------------------

def test_ripple_through_the_gain():
    t = np.linspace(0, 100e-9, 20001)
    v = 1.0 + 1e-3 * np.sin(2 * math.pi * 50e6 * t + 0.7) + 0.4e-3 * np.cos(2 * math.pi * 100e6 * t) + 2e3 * t
    phase, amplitude = spur.ripple_spur(t, v, 50e6, -400e6, 10e-9, 90e-9)
    assert amplitude == pytest.approx(1e-3, rel=0.02)
    assert spur.sideband_dbc(phase) == pytest.approx(expected_dbc(400e6 * 1e-3 / 50e6), abs=0.5)
    phase, amplitude = spur.ripple_spur(t, v, 100e6, -400e6, 10e-9, 90e-9)
    assert amplitude == pytest.approx(0.4e-3, rel=0.02)
    assert spur.sideband_dbc(phase) == pytest.approx(expected_dbc(400e6 * 0.4e-3 / 100e6), abs=0.5)


def test_ripple_record_must_be_whole_and_inside():
    t = np.linspace(0, 100e-9, 2001)
    v = 1.0 + 1e-3 * np.sin(2 * math.pi * 50e6 * t)
    with pytest.raises(MeasureError):
        spur.ripple_spur(t, v, 50e6, -400e6, 10e-9, 75e-9)
    with pytest.raises(MeasureError):
        spur.ripple_spur(t, v, 50e6, -400e6, 70e-9, 110e-9)
    with pytest.raises(MeasureError):
        spur.ripple_spur(t, v, 50e6, 0.0, 10e-9, 90e-9)


def test_worse_of_measured_and_summed_terms_in_either_order():
    assert spur.worse_dbc(0.02, [0.004, 0.006]) == pytest.approx(-40.0)
    assert spur.worse_dbc(0.004, [0.012, 0.008]) == pytest.approx(-40.0)
    assert spur.worse_dbc(0.004, [0.008, 0.012]) == pytest.approx(-40.0)
    with pytest.raises(MeasureError):
        spur.worse_dbc(0.0, [0.0])


# ------------------------------------------------------------------------------
# Trim rule
# ------------------------------------------------------------------------------

def test_trim_steps_down_from_a_late_start():
    # late above code 94: 128, 120, 112, 104, 96 read late, 88 early, then 92, 94, 95
    tried = []

    def late(code):
        tried.append(code)
        return code > 94

    assert bench.trim_code(late) == 94
    assert tried == [128, 120, 112, 104, 96, 88, 92, 94, 95]


def test_trim_steps_up_from_an_early_start():
    assert bench.trim_code(lambda code: code > 150) == 151
    assert bench.trim_code(lambda code: code >= 131) == 131


def test_trim_that_reaches_a_range_end_fails():
    assert bench.trim_code(lambda code: True) is None
    assert bench.trim_code(lambda code: False) is None


def test_crossing_shift_folds_a_crossing_slip_either_way():
    half = 0.5 / 750e6
    assert bench.crossing_shift(-716e-12, half) == pytest.approx(-716e-12 + half)
    assert bench.crossing_shift(700e-12, half) == pytest.approx(700e-12 - half)
    assert bench.crossing_shift(-38e-12, half) == pytest.approx(-38e-12)
    assert bench.crossing_shift(38e-12, half) == pytest.approx(38e-12)
    with pytest.raises(MeasureError):
        bench.crossing_shift(float("nan"), half)


# ------------------------------------------------------------------------------
# Runs continued from the trim
# ------------------------------------------------------------------------------

def continued(release_pump, code=150, trim_end=400e-9):
    return bench.continuation(1.8, 12.5e-9, code, trim_end, 1.0123, release_pump)


def stop_times(commands):
    return [float(line.split(">")[1]) for line in commands if line.startswith("stop when time >")]


def test_continuation_sets_the_shift_and_code_again_first():
    commands, _, _ = continued(True, code=150)
    assert commands[:2] == [bench.RETEMPER, "alter vshift dc = 1.250000e-08"]
    assert bench.RETEMPER.startswith("altermod ")
    levels = {line.split()[1]: float(line.split("=")[1]) for line in commands if line.startswith("alter vdcode")}
    assert levels == {f"vdcode{bit}": 1.8 * ((150 >> bit) & 1) for bit in range(8)}
    first_resume = commands.index("resume")
    assert all(commands.index(f"alter vdcode{bit} dc = {levels[f'vdcode{bit}']:g}") < first_resume
               for bit in range(8))


def test_continuation_draws_the_filter_then_releases_before_a_comparison():
    commands, start, stop = continued(True)
    servo_end, release, end = stop_times(commands)
    assert servo_end == pytest.approx(400e-9 + bench.HOLD + bench.READ_DELAY + bench.SERVO_TIME)
    assert release == pytest.approx(400e-9 + bench.HOLD + 2 * bench.COMPARE - 1e-9)
    assert servo_end < release < start < start + bench.RECORD < end == pytest.approx(stop)
    assert commands.index("alter vservo_on dc = 1") < commands.index("alter vservo_on dc = 0")
    assert commands.index("alter vservo_to dc = 1.01230") < commands.index("resume")
    assert start == pytest.approx(release + bench.SETTLE_AFTER_RELEASE)


def test_continuation_releases_the_pump_only_when_asked():
    closed, _, _ = continued(True)
    held, _, _ = continued(False)
    assert "alter vpump_en dc = 1.8" in closed
    assert not any(line.startswith("alter vpump_en") for line in held)
    for commands in (closed, held):
        narrow = commands.index("alter vnarrow dc = 1.8")
        assert commands.index("alter vservo_on dc = 0") < narrow < commands.index(f"wrdata loop.txt {bench.SAVED}")


@pytest.mark.parametrize("trim_end", [398.89234567e-9, 400e-9, 612.34567891e-9])
def test_continuation_end_is_the_one_commanded(trim_end):
    commands, start, stop = continued(True, trim_end=trim_end)
    assert stop_times(commands)[-1] == stop
    assert stop == pytest.approx(start + bench.RECORD + bench.MARGIN, abs=1e-12)


def test_trim_deck_leaves_room_for_the_continuation():
    assert bench.CONTINUATION > bench.RELEASE_AFTER_HOLD + bench.SETTLE_AFTER_RELEASE + bench.RECORD


# ------------------------------------------------------------------------------
# In service
# ------------------------------------------------------------------------------

def test_worst_of_two_sidebands_in_either_order():
    assert spur.worst_dbc([0.002, 0.02]) == pytest.approx(-40.0)
    assert spur.worst_dbc([0.02, 0.002]) == pytest.approx(-40.0)
    with pytest.raises(MeasureError):
        spur.worst_dbc([])
    with pytest.raises(MeasureError):
        spur.worst_dbc([0.02, float("nan")])
    with pytest.raises(MeasureError):
        spur.worst_dbc([0.02, 0.0])


def test_mismatch_sample_read_from_the_header():
    assert bench.mismatch_sample("* tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert not bench.mismatch_sample("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1\n")
    assert not bench.mismatch_sample("* tt\n.param MC_MM_SWITCH=10\n")
    assert not bench.mismatch_sample("")
