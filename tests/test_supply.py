# ==============================================================================
# test_supply.py  supply slopes of the pulse and ref2 delays on known waves
# ==============================================================================

import re

import numpy as np
import pytest

from nonivo import ngspice, supply
from nonivo.measure import MeasureError
from nonivo.ngspice import SimulationError

VDD = 1.8
STEP = 2e-12
EDGE = 200e-12
WIDTH = 300e-12
PULSE_SLOPE = -2.4e-9          # s/V
REFDIV_SLOPE = -0.6e-9         # s/V


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its 1e-12 absolute floor, which would pass any picosecond figure."""
    return pytest.approx(expected, rel=rel, abs=abs)


# ------------------------------------------------------------------------------
# Synthetic waves
# ------------------------------------------------------------------------------

def trapezoid(t, starts, widths, high):
    """Pulses of the given high level with linear edges of EDGE, each from start for width at half level."""
    v = np.zeros_like(t)
    for start, width in zip(starts, widths):
        rise = np.clip((t - start + EDGE / 2) / EDGE, 0, 1)
        fall = np.clip((t - start - width + EDGE / 2) / EDGE, 0, 1)
        v += high * (rise - fall)
    return v


def wave(level, pulse, refdiv, reference_high=VDD):
    """ref_in every 10 ns from 5 ns, a pulse centred pulse s after each edge and ref2 rising refdiv s after every other."""
    t = np.arange(0, 40e-9 + STEP / 2, STEP)
    edges = 5e-9 + 10e-9 * np.arange(4)
    return {"time": t,
            "v(ref_in)": trapezoid(t, edges, [4.8e-9 + EDGE] * 4, reference_high),
            "v(inj)": trapezoid(t, edges + pulse - WIDTH / 2, [WIDTH] * 4, level),
            "v(ref2)": trapezoid(t, edges[::2] + refdiv, [10e-9] * 2, level)}


def delays_at(level):
    return 2.0e-9 + PULSE_SLOPE * (level - VDD), 0.9e-9 + REFDIV_SLOPE * (level - VDD)


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def test_delays_of_one_run():
    pulse, refdiv = supply.edge_delays(wave(VDD, 2.0e-9, 0.9e-9), VDD, VDD)
    assert pulse == approx(2.0e-9, abs=1e-13)
    assert refdiv == approx(0.9e-9, abs=1e-13)


def test_inj_and_ref2_are_read_at_half_their_supply():
    # read at the nominal threshold, ref2 would come about 5 ps late
    level = VDD - 0.09
    pulse, refdiv = supply.edge_delays(wave(level, 2.0e-9, 0.9e-9), VDD, level)
    assert pulse == approx(2.0e-9, abs=1e-13)
    assert refdiv == approx(0.9e-9, abs=1e-13)


def test_missing_or_garbled_waves_fail():
    good = wave(VDD, 2.0e-9, 0.9e-9)
    without = dict(good)
    del without["v(ref2)"]
    with pytest.raises(MeasureError):
        supply.edge_delays(without, VDD, VDD)
    noisy = dict(good)
    noisy["v(inj)"] = good["v(inj)"].copy()
    noisy["v(inj)"][100] = np.nan
    with pytest.raises(MeasureError):
        supply.edge_delays(noisy, VDD, VDD)
    with pytest.raises(MeasureError):
        supply.edge_delays(good, VDD, float("nan"))


def test_too_few_pulses_or_no_ref2_fails():
    flat = wave(VDD, 2.0e-9, 0.9e-9)
    flat["v(inj)"] = np.zeros_like(flat["time"])
    with pytest.raises(MeasureError):
        supply.edge_delays(flat, VDD, VDD)
    still = wave(VDD, 2.0e-9, 0.9e-9)
    still["v(ref2)"] = np.zeros_like(still["time"])
    with pytest.raises(MeasureError):
        supply.edge_delays(still, VDD, VDD)


# ------------------------------------------------------------------------------
# Straight line
# ------------------------------------------------------------------------------

def test_slope_of_three_points():
    assert supply.slope([1.71, 1.8, 1.89], [2.2e-9, 2.0e-9, 1.8e-9]) == approx(-0.2e-9 / 0.09)


def test_slope_needs_three_finite_points():
    with pytest.raises(MeasureError):
        supply.slope([1.71, 1.8], [2.2e-9, 2.0e-9])
    with pytest.raises(MeasureError):
        supply.slope([1.71, 1.8, 1.8], [2.2e-9, 2.0e-9, 2.0e-9])
    with pytest.raises(MeasureError):
        supply.slope([1.71, 1.8, 1.89], [2.2e-9, float("nan"), 1.8e-9])


# ------------------------------------------------------------------------------
# Whole measurement around a stand-in ngspice
# ------------------------------------------------------------------------------

def stand_in(skip=None):
    """An ngspice run that writes each supply's waves with delays_at, reading the supplies from the deck."""
    def run(deck, folder, name, *arguments, **options):
        levels = [float(value) for value in re.findall(r"^alter vdd dc=(\S+)$", deck, re.MULTILINE)]
        files = re.findall(r"^wrdata (\S+) ", deck, re.MULTILINE)
        assert len(levels) == len(files) == 3
        for index, (level, file) in enumerate(zip(levels, files)):
            if index == skip:
                continue
            columns = wave(level, *delays_at(level))
            table = np.column_stack([columns[key] for key in supply.COLUMNS])
            np.savetxt(folder / file, table, header=" ".join(supply.COLUMNS), comments="")
        return ""
    return run


def corner(tmp_path):
    return ngspice.Corner("tt", VDD, 27.0, "header.spice", "cells.spice", tmp_path)


def test_slopes_from_three_supplies(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", stand_in())
    pulse, refdiv = supply.supply_slopes(corner(tmp_path))
    assert pulse == approx(PULSE_SLOPE, rel=0.01)
    assert refdiv == approx(REFDIV_SLOPE, rel=0.01)


def test_deck_moves_the_supply_and_the_inputs_tied_high(tmp_path, monkeypatch):
    decks = []

    def keep(deck, folder, name, *arguments, **options):
        decks.append(deck)
        return stand_in()(deck, folder, name)

    monkeypatch.setattr(ngspice, "run", keep)
    supply.supply_slopes(corner(tmp_path))
    deck = decks[0]
    assert "set num_threads=1" in deck
    for source in ("vdd", "ven", "vwin", "vmuxrst", "vcode7"):
        assert [float(v) for v in re.findall(rf"^alter {source} dc=(\S+)$", deck, re.MULTILINE)] == \
            approx([VDD - 0.09, VDD, VDD + 0.09])
    assert "alter vcode0" not in deck
    assert f"pulse(0 {VDD:g} 5n 200p 200p 4.8n 10n)" in deck
    assert "rref    ref_s ref_in 50" in deck


def test_a_missing_wave_file_fails(tmp_path, monkeypatch):
    # a file left from an earlier run must not stand in for one the run did not write
    folder = tmp_path / "supply"
    folder.mkdir()
    columns = wave(VDD + 0.09, *delays_at(VDD))
    np.savetxt(folder / "supply2.txt", np.column_stack([columns[key] for key in supply.COLUMNS]),
               header=" ".join(supply.COLUMNS), comments="")
    monkeypatch.setattr(ngspice, "run", stand_in(skip=2))
    with pytest.raises(MeasureError):
        supply.supply_slopes(corner(tmp_path))


def test_a_failed_run_fails(tmp_path, monkeypatch):
    def failed(*arguments, **options):
        raise SimulationError("supply: ngspice exited with 1")

    monkeypatch.setattr(ngspice, "run", failed)
    with pytest.raises(SimulationError):
        supply.supply_slopes(corner(tmp_path))
