# ==============================================================================
# test_presets.py  loop presets on the band the sequencer settles on
# ==============================================================================

import types

import numpy as np
import pytest

from benches import pll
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
