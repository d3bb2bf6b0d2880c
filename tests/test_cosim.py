# ==============================================================================
# test_cosim.py  co-simulation plumbing and bench checks
# ==============================================================================

import copy
import shutil

import numpy as np
import pytest

from benches.sequencer import cosim, scenarios
from model import plant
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
    assert codes[0] == pytest.approx(plant.sequencer_code(52.0), abs=0.02)
    assert codes[1] - codes[0] == pytest.approx(plant.sequencer_code(666.67 / 12.5), rel=1e-3)


def test_expected_band_of_the_typical_set():
    assert scenarios.expected_band(TT, 15) == 4
    assert 4 in scenarios.expected_bands(TT, 15)


def test_injected_time_constant_of_the_plant():
    # a flat curve near zero, 45 MHz per cycle either side; band 4 runs at 750 MHz at 0.99 V
    parameters = copy.deepcopy(TT)
    parameters.lock_range_hz = (6e6, 6e6)
    parameters.held_curve = {"error_cycles": [-0.2, -0.1, 0.0, 0.1, 0.2],
                             "detuning_hz": [-6e6, -4.5e6, 0.0, 4.5e6, 6e6]}
    run = plant.run_from_presets(parameters, 15, 4, 3, 0.995, 15e-6, phase_error_s=0.0, injection_s=0.0,
                                 delay_code=round(plant.sequencer_code(52)))
    t, vctrl = run["time"], run["vctrl"]
    inside = (t > 2e-6) & (t < 14e-6)
    decay = -1 / np.polyfit(t[inside], np.log(np.abs(vctrl[inside] - 0.99)), 1)[0]
    # 750 MHz x 74.4 pF x 45 MHz / (600 MHz/V x 20 uA x 50 MHz) + 10 kohm x 72 pF = 4.9 us
    tau = scenarios.injected_tau(parameters, 4, 3, 0.99, 15)
    assert tau == pytest.approx(4.905e-6, rel=1e-3)
    assert decay == pytest.approx(tau, rel=0.1)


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

@pytest.fixture(scope="module")
def lock_result(tmp_path_factory):
    return cosim.run(TT, "lock", tmp_path_factory.mktemp("lock"), ratio=15, mode="injected",
                     include_dirs=[FLAT_TABLE])


def test_lock_from_reset(lock_result):
    assert lock_result["locked"]
    assert 10 < lock_result["lock_time_us"] < 40
    assert lock_result["failures"] == 0, [c for c in lock_result["checks"] if not c["passed"]]


# Listed miss: from code 128 the trim ends on the crossing half a ring period
# above the one that code 64 reached, and there the plant holds the code 2.3
# steps from the alignment that scenarios.alignment_codes gives.
@pytest.mark.xfail(strict=True, reason="listed miss plant_second_crossing in signoff/pending")
def test_trim_ends_on_an_alignment(lock_result):
    nearest = min(abs(lock_result["delay_code"] - code) for code in scenarios.alignment_codes(TT, 15))
    assert nearest <= plant.sequencer_code(2)


def test_stopped_reference(tmp_path):
    result = cosim.run(TT, "lor_stop", tmp_path, include_dirs=[FLAT_TABLE])
    assert 1.0 < result["lor_periods"] <= 4.0
    assert result["failures"] == 0, [c for c in result["checks"] if not c["passed"]]


# Listed miss: on the crossing that the trim from code 128 reaches, the settled
# detuning reads -0.98 MHz where the held-phase curve at the code's offset
# gives -0.75 MHz.
@pytest.mark.xfail(strict=True, reason="listed miss plant_second_crossing in signoff/pending")
def test_injected_loop_settles_where_its_delay_code_puts_it(tmp_path):
    parameters = copy.deepcopy(TT)
    parameters.lock_range_hz = (10e6, 10e6)
    # no code sits on the alignment, now 0.3 of a table step above code 52
    parameters.shift_pulse(-0.3 * parameters.pulse_lsb_s)
    result = cosim.run(parameters, "injected_settle", tmp_path, include_dirs=[FLAT_TABLE])
    assert result["failures"] == 0, [c for c in result["checks"] if not c["passed"]]

    tau = scenarios.injected_tau(parameters, result["band"], result["pump_code"], result["injected_lock_vctrl_v"], 15)
    assert result["injected_tau_us"] == pytest.approx(tau * 1e6, rel=1e-9)
    assert result["injected_run_us"] >= 5 * result["injected_tau_us"]
    free = plant.band_frequency(parameters, result["band"], result["injected_settle_vctrl_v"])
    assert result["injected_settle_detuning_mhz"] == pytest.approx((free - 750e6) / 1e6, abs=0.01)

    # a code above the alignment delays the pulse, fb comes late, and the loop
    # speeds the ring until the crossing is held that much early
    code = result["injected_delay_code"]
    alignment = min(scenarios.alignment_codes(parameters, 15), key=lambda c: abs(c - code))
    offset = parameters.pulse_centre(plant.table_code(code)) - parameters.pulse_centre(plant.table_code(alignment))
    held = parameters.held_detuning(750e6 * offset)
    assert abs(held) > 0.2e6
    assert result["injected_settle_detuning_mhz"] == pytest.approx(held / 1e6, rel=0.2)


def test_ratio_bits_follow_the_code_table():
    assert [scenarios.ratio_bits(r) for r in (11, 13, 15)] == [0b011, 0b101, 0b111]


# ------------------------------------------------------------------------------
# Detuning held in service
# ------------------------------------------------------------------------------

def test_detuning_extremes_after_lock_in_both_orders():
    # 10 MHz/V about 1 V; the sample before lock is left out
    samples = [(1e-6, 0.5), (5e-6, 1.02), (6e-6, 0.97), (7e-6, 1.0)]
    detuning = lambda vctrl: (vctrl - 1.0) * 10e6
    assert scenarios.detuning_extremes(samples, 5e-6, detuning) == pytest.approx((-0.3e6, 0.2e6))
    assert scenarios.detuning_extremes(samples[::-1], 5e-6, detuning) == pytest.approx((-0.3e6, 0.2e6))


def test_detuning_extremes_need_samples_after_lock():
    with pytest.raises(ValueError):
        scenarios.detuning_extremes([(1e-6, 1.0)], 2e-6, lambda vctrl: vctrl)
    with pytest.raises(ValueError):
        scenarios.detuning_extremes([], 0.0, lambda vctrl: vctrl)


def test_detuning_extremes_refuse_a_garbled_sample():
    with pytest.raises(ValueError):
        scenarios.detuning_extremes([(3e-6, float("nan"))], 0.0, lambda vctrl: vctrl)
