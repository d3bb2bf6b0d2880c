# ==============================================================================
# test_held_curve.py  held detuning against crossing error
# ==============================================================================

import dataclasses
import math

import pytest

from model.parameters import Parameters
from nonivo.ngspice import repository_path

TT = Parameters.from_json(repository_path("tests/cases/plant_tt.json"))

# slips at 0.2 cycle and 7 MHz fast, at 0.18 cycle and 8 MHz slow
CURVE = {"error_cycles": [-0.18, -0.09, 0.0, 0.1, 0.2], "detuning_hz": [-8e6, -6e6, 0.0, 5e6, 7e6]}


def held(curve=CURVE, lock_range=(7e6, 8e6)):
    return dataclasses.replace(TT, held_curve=curve, lock_range_hz=lock_range)


# ------------------------------------------------------------------------------
# Measured curve
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error, detuning", [
    (0.0, 0.0), (0.05, 2.5e6), (0.15, 6e6), (0.2, 7e6),
    (-0.045, -3e6), (-0.135, -7e6), (-0.18, -8e6),
])
def test_curve_is_interpolated_with_its_sign(error, detuning):
    assert held().held_detuning(error) == pytest.approx(detuning, rel=1e-9, abs=1e-3)


@pytest.mark.parametrize("error, detuning", [(0.225, 3.5e6), (0.25, 0.0), (-0.215, -4e6), (-0.25, 0.0)])
def test_past_the_slip_point_the_detuning_falls_to_zero_at_a_quarter(error, detuning):
    assert held().held_detuning(error) == pytest.approx(detuning, rel=1e-9, abs=1e-3)


def test_held_detuning_repeats_every_half_cycle():
    parameters = held()
    for error in (-0.2, -0.07, 0.03, 0.12, 0.22):
        assert parameters.held_detuning(error + 0.5) == pytest.approx(parameters.held_detuning(error), abs=1e-3)
        assert parameters.held_detuning(error - 1.0) == pytest.approx(parameters.held_detuning(error), abs=1e-3)
    # just past a quarter cycle the crossing is nearer the next pulse, behind it
    assert held().held_detuning(0.26) == pytest.approx(held().held_detuning(-0.24), abs=1e-3)
    assert held().held_detuning(0.26) < 0


def test_inverse_inside_the_slip_points():
    parameters = held()
    assert parameters.held_error(2.5e6) == pytest.approx(0.05, rel=1e-9)
    assert parameters.held_error(-7e6) == pytest.approx(-0.135, rel=1e-9)
    assert parameters.held_error(0.0) == 0.0
    assert parameters.held_error(7.1e6) is None
    assert parameters.held_error(-8.1e6) is None


def test_slopes_and_slip_points_of_the_curve():
    fast, slow = held().held_slopes()
    assert fast == pytest.approx(5e6 / 0.1, rel=1e-6)
    assert slow == pytest.approx(6e6 / 0.09, rel=1e-6)
    assert held().slip_errors() == (0.2, -0.18)


def test_clamped_detuning_reads_the_peak_past_the_slip_point():
    parameters = held()
    assert parameters.clamped_detuning(0.24) == pytest.approx(7e6)
    assert parameters.clamped_detuning(0.6) == pytest.approx(7e6)
    assert parameters.clamped_detuning(-0.3) == pytest.approx(-8e6)
    assert parameters.clamped_detuning(0.05) == pytest.approx(2.5e6)


def test_table_covers_half_a_cycle():
    errors, detunings = held().held_points()
    assert errors[0] == -0.25 and errors[-1] == 0.25
    assert detunings[0] == 0.0 == detunings[-1]
    assert all(b > a for a, b in zip(errors, errors[1:]))


# ------------------------------------------------------------------------------
# Without a curve
# ------------------------------------------------------------------------------

def test_without_a_curve_the_sine_of_each_side():
    parameters = held(curve={})
    assert parameters.held_detuning(0.05) == pytest.approx(7e6 * math.sin(0.2 * math.pi), rel=1e-9)
    assert parameters.held_detuning(-0.05) == pytest.approx(-8e6 * math.sin(0.2 * math.pi), rel=1e-9)
    assert parameters.held_detuning(0.125) == pytest.approx(7e6, rel=1e-9)
    assert parameters.held_error(3.5e6) == pytest.approx(1 / 24, rel=1e-9)
    assert parameters.held_error(-8.5e6) is None
    assert parameters.slip_errors() == (0.125, -0.125)
    fast, slow = parameters.held_slopes()
    assert fast == pytest.approx(4 * math.pi * 7e6, rel=1e-6)
    assert slow == pytest.approx(4 * math.pi * 8e6, rel=1e-6)


def test_sine_table_keeps_its_peaks():
    errors, detunings = held(curve={}).held_points()
    assert max(detunings) == pytest.approx(7e6, rel=1e-9)
    assert min(detunings) == pytest.approx(-8e6, rel=1e-9)
    assert errors[detunings.index(max(detunings))] == pytest.approx(0.125)


def test_fixed_parameter_file_loads_without_a_curve():
    assert TT.held_curve == {}
    assert TT.held_detuning(0.125) == pytest.approx(TT.lock_range_hz[0])


def test_curve_round_trips_through_json(tmp_path):
    parameters = held()
    parameters.to_json(tmp_path / "held.json")
    again = Parameters.from_json(tmp_path / "held.json")
    assert again.held_curve == CURVE
    assert again.held_detuning(0.15) == pytest.approx(6e6)


def test_slopes_fit_the_small_signal_points_not_the_first_alone():
    # a first point with 0.1 ps of error would alone give 5 GHz a cycle
    errors = [-0.12, -0.06, -0.03, -0.0001, 0.0, 0.01, 0.02, 0.04, 0.1]
    detunings = [-10e6, -6e6, -3e6, -0.5e6, 0.0, 2e6, 4e6, 8e6, 10e6]
    fast, slow = held({"error_cycles": errors, "detuning_hz": detunings}, (10e6, 10e6)).held_slopes()
    assert fast == pytest.approx(2e8, rel=1e-6)
    # -0.0001, -0.03 and -0.06 at most 6 MHz: sum(e d) / sum(e e)
    expected = (0.0001 * 0.5e6 + 0.03 * 3e6 + 0.06 * 6e6) / (0.0001 ** 2 + 0.03 ** 2 + 0.06 ** 2)
    assert slow == pytest.approx(expected, rel=1e-6)
    assert slow < 1.1e8
