# ==============================================================================
# test_cosim.py  co-simulation plumbing and bench checks
# ==============================================================================

import copy
import shutil

import pytest

from benches.sequencer import cosim, scenarios
from model.parameters import Parameters
from nonivo.ngspice import repository_path

TT = Parameters.from_json(repository_path("tests/cases/plant_tt.json"))
FLAT_TABLE = repository_path("tests/cases/pump_table")


# ------------------------------------------------------------------------------
# Check helpers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("errors", [[10.0, -200.0, 30.0], [30.0, -200.0, 10.0]])
def test_largest_error_in_both_orders(errors):
    assert scenarios.largest_error(errors) == 200.0


def test_largest_error_of_nothing_fails_the_limit():
    assert scenarios.largest_error([]) > scenarios.PHASE_LIMIT_PS


def test_alignment_code_of_the_typical_set():
    # pulse zero, fb and refdiv delays chosen so that code 52 aligns at 750 MHz
    codes = scenarios.alignment_codes(TT, 15)
    assert codes[0] == pytest.approx(52.0, abs=0.01)
    assert codes[1] - codes[0] == pytest.approx(666.67 / 12.5, rel=1e-3)


def test_expected_band_of_the_typical_set():
    assert scenarios.expected_band(TT, 15) == 4
    assert 4 in scenarios.expected_bands(TT, 15)


# ------------------------------------------------------------------------------
# Refused runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    {"scenario": "no_such_case"},
    {"scenario": "lock", "ratio": 12},
    {"scenario": "lock", "mode": "fast"},
])
def test_bad_request_fails(tmp_path, arguments):
    scenario = arguments.pop("scenario")
    with pytest.raises(cosim.CosimError):
        cosim.run(TT, scenario, tmp_path, **arguments)


def test_missing_pump_table_fails(tmp_path, monkeypatch):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for source in cosim.sources():
        shutil.copy(source, rtl)
    monkeypatch.setattr(cosim, "RTL", rtl)
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path / "build")


def test_parameters_without_bands_fail(tmp_path):
    parameters = copy.deepcopy(TT)
    parameters.bands = {}
    with pytest.raises(cosim.CosimError):
        cosim.run(parameters, "lock", tmp_path, include_dirs=[FLAT_TABLE])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_lock_from_reset(tmp_path):
    result = cosim.run(TT, "lock", tmp_path, ratio=15, mode="injected", include_dirs=[FLAT_TABLE])
    assert result["locked"]
    assert 10 < result["lock_time_us"] < 40
    assert abs(result["delay_code"] - 52) <= 2
    assert result["failures"] == 0, [c for c in result["checks"] if not c["passed"]]


def test_stopped_reference(tmp_path):
    result = cosim.run(TT, "lor_stop", tmp_path, include_dirs=[FLAT_TABLE])
    assert 1.0 < result["lor_periods"] <= 4.0
    assert result["failures"] == 0, [c for c in result["checks"] if not c["passed"]]


def test_ratio_bits_follow_the_code_table():
    assert [scenarios.ratio_bits(r) for r in (11, 13, 15)] == [0b011, 0b101, 0b111]
