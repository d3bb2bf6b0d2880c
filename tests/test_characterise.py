# ==============================================================================
# test_characterise.py  block measurement arithmetic and one filter run
# ==============================================================================

import json

import numpy as np
import pytest

from model import fit
from nonivo import characterise, delays, ngspice, ring, supply
from nonivo.measure import MeasureError

R, C1, C2 = 10e3, 72e-12, 2.4e-12



def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its 1e-12 absolute floor, which would pass any picosecond or femtocoulomb figure."""
    return pytest.approx(expected, rel=rel, abs=abs)

# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------

def test_filter_fit_recovers_its_values():
    f = characterise.FILTER_FREQUENCIES
    found = characterise.fit_filter(f, characterise.filter_admittance(f, R, C1, C2))
    assert found["r_ohm"] == approx(R, rel=1e-4)
    assert found["c1_f"] == approx(C1, rel=1e-4)
    assert found["c2_f"] == approx(C2, rel=1e-4)


def test_filter_fit_rejects_a_plain_capacitor():
    f = np.asarray(characterise.FILTER_FREQUENCIES)
    with pytest.raises(MeasureError):
        characterise.fit_filter(f, 2j * np.pi * f * 74e-12)


def test_filter_fit_rejects_garbled_points():
    f = characterise.FILTER_FREQUENCIES
    y = characterise.filter_admittance(f, R, C1, C2)
    y[2] = np.nan
    with pytest.raises(MeasureError):
        characterise.fit_filter(f, y)
    with pytest.raises(MeasureError):
        characterise.fit_filter(f[:2], y[:2])


def test_filter_fit_rejects_a_third_pole():
    f = np.asarray(characterise.FILTER_FREQUENCIES)
    s = 2j * np.pi * f
    y = characterise.filter_admittance(f, R, C1, C2) / (1 + s * 2e-9)
    with pytest.raises(MeasureError):
        characterise.fit_filter(f, y)


def test_filter_cell_at_tt(tmp_path):
    corner = ngspice.kit_corner(tmp_path, "tt", 1.8, 27)
    found = characterise.filter_values(corner, tmp_path / "filter")
    assert found["r_ohm"] == approx(R, rel=0.1)
    assert found["c1_f"] == approx(C1, rel=0.1)
    assert found["c2_f"] == approx(C2, rel=0.1)


# ------------------------------------------------------------------------------
# Pump, offset and flop arithmetic
# ------------------------------------------------------------------------------

def test_charge_of_a_known_pulse():
    t = np.array([0, 1e-9, 1e-9, 1.2e-9, 1.2e-9, 3e-9])
    i = np.array([0, 0, 30e-6, 30e-6, 0, 0])
    assert characterise.charge(t, i, 0.5e-9, 2e-9) == approx(6e-15)
    assert characterise.charge(t, -i, 0.5e-9, 2e-9) == approx(-6e-15)


def test_charge_outside_the_data_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        characterise.charge(t, np.zeros(11), 0.5e-9, 2e-9)


def test_zero_charge_delay_in_both_orders():
    delays = [-100e-12, 0.0, 100e-12]
    charges = [30e-6 * (d - 32e-12) for d in delays]
    offset, slope = characterise.zero_charge_delay(delays, charges)
    assert offset == approx(32e-12)
    assert slope == approx(30e-6)
    offset, _ = characterise.zero_charge_delay(delays[::-1], charges[::-1])
    assert offset == approx(32e-12)


def test_zero_charge_delay_with_the_pump_reversed_keeps_its_sign():
    delays = [-100e-12, 0.0, 100e-12]
    offset, slope = characterise.zero_charge_delay(delays, [-30e-6 * (d + 10e-12) for d in delays])
    assert offset == approx(-10e-12)
    assert slope == approx(-30e-6)
    with pytest.raises(MeasureError):
        characterise.zero_charge_delay(delays, [1e-15, 1e-15, 1e-15])


def test_zero_charge_delay_with_garbled_charge_fails():
    with pytest.raises(MeasureError):
        characterise.zero_charge_delay([-1e-10, 0.0, 1e-10], [1e-15, float("nan"), 2e-15])


def test_pulse_width_of_a_known_pulse():
    t = np.linspace(0, 2e-9, 2001)
    v = np.where((t > 0.5e-9) & (t < 0.7e-9), 1.8, 0.0)
    assert characterise.pulse_width(t, v, 0.9, 0, 1e-9) == approx(0.2e-9, abs=2e-12)


def test_flip_delay_is_the_middle_of_the_step():
    assert characterise.flip_delay([-4e-12, -2e-12, 0.0, 2e-12], [False, False, True, True]) == approx(-1e-12)


def test_flip_delay_spans_an_undecided_delay():
    delays = [-4e-12, -2e-12, 0.0, 2e-12]
    assert characterise.flip_delay(delays, [False, None, True, True]) == approx(-2e-12)
    assert characterise.flip_delay(delays, [False, False, None, True]) == approx(0.0, abs=1e-18)


def test_flip_delay_undecided_away_from_the_step_fails():
    with pytest.raises(MeasureError):
        characterise.flip_delay([-4e-12, -2e-12, 0.0, 2e-12], [None, False, True, True])


def test_flip_delay_turning_the_wrong_way_fails():
    with pytest.raises(MeasureError):
        characterise.flip_delay([-4e-12, -2e-12, 0.0, 2e-12], [True, True, False, False])


def test_flip_delay_turning_twice_or_never_fails():
    with pytest.raises(MeasureError):
        characterise.flip_delay([-4e-12, -2e-12, 0.0, 2e-12], [False, True, False, True])
    with pytest.raises(MeasureError):
        characterise.flip_delay([-4e-12, -2e-12, 0.0, 2e-12], [False] * 4)


def test_pump_currents_must_rise_with_the_code():
    good = [5e-6 * (code + 1) for code in range(16)]
    characterise.check_pump({"sink": good, "source": good})
    with pytest.raises(MeasureError):
        characterise.check_pump({"sink": good[::-1], "source": good})
    with pytest.raises(MeasureError):
        characterise.check_pump({"sink": good, "source": [-value for value in good]})
    with pytest.raises(MeasureError):
        characterise.check_pump({"sink": good[:15], "source": good})


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

def band_frequency(band):
    return 1 / (1.2e-9 + 0.17e-9 * band)


def test_predicted_band_from_two_bands():
    measured = {0: band_frequency(0), 16: band_frequency(16)}
    for band in (1, 3, 7):
        assert characterise.predicted_band(measured, band_frequency(band)) == band


def test_predicted_band_follows_a_bent_bank_locally():
    measured = {0: 1.4e9, 8: band_frequency(8), 16: band_frequency(16)}
    assert characterise.predicted_band(measured, band_frequency(9)) == 9
    reverse = dict(reversed(list(measured.items())))
    assert characterise.predicted_band(reverse, band_frequency(12)) == 12


def test_predicted_band_with_the_bank_reversed_fails():
    with pytest.raises(MeasureError):
        characterise.predicted_band({0: band_frequency(16), 16: band_frequency(0)}, 700e6)


def test_nearest_band_in_both_orders():
    measured = {band: band_frequency(band) for band in (2, 3, 4)}
    target = band_frequency(3) * 1.01
    assert characterise.nearest_band(measured, target) == (3, True)
    reverse = dict(reversed(list(measured.items())))
    assert characterise.nearest_band(reverse, target) == (3, True)


def test_nearest_band_at_the_edge_of_the_measured_set_is_not_settled():
    measured = {band: band_frequency(band) for band in (2, 3)}
    assert characterise.nearest_band(measured, band_frequency(5)) == (3, False)


def test_target_above_the_fastest_band_settles_on_band_zero():
    measured = {band: band_frequency(band) for band in (0, 1)}
    assert characterise.nearest_band(measured, band_frequency(0) * 1.2) == (0, True)


class SerialPool:
    def map(self, function, items):
        return [function(item) for item in items]


def fake_ring(corner, folder, label, band, vctrl):
    # a bank that bends at its small codes, and a gain of about -0.8 per volt
    period = 1.0e-9 + 0.02e-9 * band + (0.3e-9 if band == 0 else 0.0)
    return (1 / period) * (1 - 0.8 * (vctrl - 1.0))


def test_band_search_finds_the_band_of_each_target(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "_ring_run", fake_ring)
    result = characterise.band_curves(None, tmp_path, (0.8, 1.2), SerialPool())
    for ratio, target in characterise.TARGETS_HZ.items():
        band = result["band_for_ratio"][ratio]
        centre = {code: fake_ring(None, None, "", code, 1.0) for code in range(64)}
        assert band == min(centre, key=lambda code: abs(np.log(centre[code] / target)))
        assert result["reached"][ratio]
        assert len(result["bands"][band]["vctrl"]) == characterise.CURVE_POINTS
    json.dumps(result)
    assert len(result["centre_hz"]) < 20
    lock_band = result["band_for_ratio"][15]
    assert {lock_band - 1, lock_band + 1} <= set(result["bands"])


def test_lock_ratio_alone_finds_the_same_lock_point_with_one_curve(monkeypatch, tmp_path):
    for scale in (1.0, 0.8, 1.3):
        monkeypatch.setattr(characterise, "_ring_run", lambda *run: fake_ring(*run) * scale)
        whole = characterise.band_curves(None, tmp_path, (0.8, 1.2), SerialPool())
        alone = characterise.band_curves(None, tmp_path, (0.8, 1.2), SerialPool(),
                                         {15: characterise.TARGETS_HZ[15]}, neighbours=False)
        assert characterise.lock_point(alone) == characterise.lock_point(whole)
        assert list(alone["bands"]) == [whole["band_for_ratio"][15]]
        assert len(alone["centre_hz"]) < len(whole["centre_hz"])


def test_band_zero_has_one_neighbour(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "_ring_run", lambda *run: fake_ring(*run) * 0.5)
    result = characterise.band_curves(None, tmp_path, (0.8, 1.2), SerialPool())
    assert 1 in result["bands"] and -1 not in result["bands"]


def test_band_search_marks_a_target_out_of_reach(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "_ring_run", lambda *run: fake_ring(*run) * 0.5)
    result = characterise.band_curves(None, tmp_path, (0.8, 1.2), SerialPool())
    assert result["band_for_ratio"][15] == 0
    assert not result["reached"][15]


def test_pump_orientation_in_both_senses():
    good = [5e-6 * (code + 1) for code in range(16)]
    right = characterise.orient_pump({"sink": good, "source": good})
    assert not right["reversed"] and right["sink"] == good
    swapped = characterise.orient_pump({"sink": [-value for value in good], "source": [-value for value in good]})
    assert swapped["reversed"] and swapped["source"] == good
    mixed = characterise.orient_pump({"sink": good, "source": [-value for value in good]})
    assert not mixed["reversed"]
    with pytest.raises(MeasureError):
        characterise.check_pump(mixed)


# ------------------------------------------------------------------------------
# Whole set
# ------------------------------------------------------------------------------

def test_whole_set_carries_the_pulse_table_to_the_fit(monkeypatch, tmp_path):
    table = {0: 1.1e-9, 64: 1.54e-9, 128: 1.97e-9, 192: 2.39e-9, 255: 2.751e-9}
    curve = {"vctrl": [0.8, 0.9, 1.0, 1.1, 1.2], "freq": [800e6, 775e6, 750e6, 725e6, 700e6]}
    bands = {"bands": {4: curve}, "band_for_ratio": {11: 4, 13: 4, 15: 4}, "reached": {11: True, 13: True, 15: True}}
    monkeypatch.setattr(characterise, "filter_values", lambda corner, folder: {"r_ohm": R, "c1_f": C1, "c2_f": C2})
    monkeypatch.setattr(characterise, "flop_offset", lambda corner, folder: -2e-12)
    monkeypatch.setattr(characterise, "pump_currents",
                        lambda corner, folder, vctrl: {"sink": [5e-6 * (c + 1) for c in range(16)],
                                                       "source": [5e-6 * (c + 1) for c in range(16)]})
    monkeypatch.setattr(characterise, "band_curves", lambda *arguments: bands)
    monkeypatch.setattr(characterise, "pump_code", lambda band, ratio: 5)
    monkeypatch.setattr(characterise, "pump_offset",
                        lambda corner, folder, vctrl, code: {"pump_offset_s": 30e-12, "pfd_reset_s": 200e-12})
    monkeypatch.setattr(ring, "window", lambda corner: (0.8, 1.2))
    monkeypatch.setattr(delays, "pulse_delays",
                        lambda corner: (table[0], (table[255] - table[0]) / 255, 0.5e-9, 150e-12, dict(table)))
    monkeypatch.setattr(delays, "feedback_delay", lambda corner, band, vctrl: (60e-12, 2 / 3 * 1e-9, 0.2e-9))
    monkeypatch.setattr(supply, "supply_slopes", lambda corner: (-0.4e-9, -0.2e-9))

    corner = ngspice.Corner("tt", 1.8, 27, "models.spice", "cells.spice", tmp_path)
    measured = json.loads(json.dumps(characterise.characterise(corner, tmp_path)))
    assert measured["pulse_table"] == [[code, centre] for code, centre in sorted(table.items())]
    assert measured["pulse_zero_s"] == table[0]
    assert measured["pulse_step_s"] == approx((table[64] - table[0]) / 64)
    assert measured["pulse_reach_s"] == approx(table[255] - table[128])

    noise = {"ring": {"h2": 1.26e3, "h3": 0.0, "f0": 750e6}}
    held = {"error_cycles": [-0.2, 0.0, 0.19], "detuning_hz": [-8e6, 0.0, 7e6]}
    clock = [0.2e-9 + h / 1.5e9 for h in range(15)]
    params = fit.parameters(measured, noise, (7e6, 8e6), 1e8, 40e-12, clock, held)
    assert params.pulse_centre(128) == table[128]
    assert params.pulse_centre(96) == approx(0.5 * (table[64] + table[128]))
