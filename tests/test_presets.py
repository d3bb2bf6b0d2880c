# ==============================================================================
# test_presets.py  loop presets on the band the sequencer settles on
# ==============================================================================

import types

import numpy as np
import pytest

from benches import pll
from model.loop import ModelError
from model.parameters import BandCurve, Parameters
from nonivo import characterise

KVCO = -400e6          # Hz/V


def curve(free):
    """A band whose free-running frequency is 750 MHz at vctrl = free."""
    volts = np.linspace(0.75, 1.25, 7)
    return {"vctrl": list(volts), "freq": list(750e6 + KVCO * (volts - free))}


def setup(monkeypatch, tmp_path, settled, measured_bands):
    params = Parameters(corner="tt", vdd=1.8, temp=27, window=(0.75, 1.25),
                        bands={band: BandCurve(**entry) for band, entry in measured_bands.items()},
                        pump_a=[5e-6 * (code + 1) for code in range(16)], r_ohm=10e3, c1_f=72e-12,
                        c2_f=2.4e-12, lock_range_hz=(12e6, 12e6))
    measured = {"bands": dict(measured_bands), "pump": {"reversed": False}}
    calls = []

    def measure_band(corner, folder, band, window, pool):
        calls.append(band)
        return curve(1.10)

    monkeypatch.setattr(pll, "corner_parameters", lambda corner, with_noise, lock_ratio=15: (params, measured))
    monkeypatch.setattr(pll, "sequencer_run", lambda *arguments, **options: {"locked": True, "band": settled})
    monkeypatch.setattr(characterise, "band_curve", measure_band)
    corner = types.SimpleNamespace(folder=tmp_path, name="tt")
    return corner, calls


def test_band_outside_the_block_runs_is_measured(monkeypatch, tmp_path):
    corner, calls = setup(monkeypatch, tmp_path, 12, {10: curve(0.90), 11: curve(1.00)})
    params, measured, locked, vctrl = pll.presets(corner)
    assert calls == [12]
    assert 12 in params.bands and 12 in measured["bands"]
    assert vctrl == pytest.approx(1.10, abs=1e-6)
    assert (tmp_path / "parameters.json").exists()


def test_measured_band_is_not_run_again(monkeypatch, tmp_path):
    corner, calls = setup(monkeypatch, tmp_path, 11, {10: curve(0.90), 11: curve(1.00)})
    _, _, _, vctrl = pll.presets(corner)
    assert calls == []
    assert vctrl == pytest.approx(1.00, abs=1e-6)


def test_settled_band_that_misses_the_target_fails(monkeypatch, tmp_path):
    corner, calls = setup(monkeypatch, tmp_path, 12, {11: curve(1.00)})
    monkeypatch.setattr(characterise, "band_curve", lambda *arguments: curve(2.0))
    with pytest.raises(pll.BenchError):
        pll.presets(corner)


# ------------------------------------------------------------------------------
# Code refined on transistors
# ------------------------------------------------------------------------------

def pulse_parameters(flop=0.0, step=13e-12):
    table = [[code, 1.15e-9 + code * step] for code in (0, 64, 128, 192, 255)]
    return Parameters(corner="tt", vdd=1.8, temp=27, window=(0.75, 1.25), bands={}, pump_a=[1e-6] * 16,
                      r_ohm=10e3, c1_f=72e-12, c2_f=2.4e-12, pulse_zero_s=1.15e-9, pulse_lsb_s=step,
                      pulse_table=table, flop_offset_s=flop)


@pytest.mark.parametrize("held, code", [(-22.6e-12, 35), (22.6e-12, 31), (5e-12, 33), (-5e-12, 33), (-7e-12, 34)])
def test_refined_code_moves_by_the_held_error_over_the_step(held, code):
    assert pll.refined_code(pulse_parameters(), 33, held) == code


def test_refined_code_aims_at_the_flop_turn():
    assert pll.refined_code(pulse_parameters(flop=26e-12), 33, 26e-12) == 33
    assert pll.refined_code(pulse_parameters(flop=26e-12), 33, 0.0) == 35


def test_refined_code_uses_the_local_step_of_a_bowed_line():
    params = pulse_parameters()
    params.pulse_table = [[0, 1.0e-9], [32, 1.0e-9 + 32 * 20e-12], [64, 1.0e-9 + 32 * 20e-12 + 32 * 10e-12],
                          [96, 2.6e-9], [255, 3.0e-9]]
    assert pll.refined_code(params, 40, 40e-12) == 36        # 10 ps a code past code 32
    assert pll.refined_code(params, 20, 40e-12) == 18        # 20 ps a code below it


def test_refined_code_stays_inside_the_range():
    assert pll.refined_code(pulse_parameters(), 1, 200e-12) == 0
    assert pll.refined_code(pulse_parameters(), 254, -200e-12) == 255


def test_refined_code_needs_a_rising_delay():
    params = pulse_parameters(step=0.0)
    params.pulse_table = []
    with pytest.raises(pll.BenchError):
        pll.refined_code(params, 33, 10e-12)
    with pytest.raises(ModelError):
        pll.refined_code(pulse_parameters(step=0.0), 33, 10e-12)
