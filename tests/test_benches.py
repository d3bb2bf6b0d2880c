# ==============================================================================
# test_benches.py  deck runner, printed figures and bench arithmetic
# ==============================================================================

import numpy as np
import pytest

from benches import loop, ring
from nonivo import measure, ngspice
from nonivo.ngspice import SimulationError


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_figures_known_values():
    log = "noise\nf_min_mhz = 4.5e2\n  gain = -6.25e+02 \nother = 3\n"
    assert ngspice.figures(log, ["f_min_mhz", "gain"]) == {"f_min_mhz": 450.0, "gain": -625.0}


def test_figures_missing_name_fails():
    with pytest.raises(SimulationError):
        ngspice.figures("f_min_mhz = 1\n", ["f_min_mhz", "f_max_mhz"])


def test_figures_garbled_value_fails():
    with pytest.raises(SimulationError):
        ngspice.figures("ron = 7O9.2\n", ["ron"])


def test_figures_printed_twice_fails():
    with pytest.raises(SimulationError):
        ngspice.figures("ron = 1\nron = 2\n", ["ron"])


def test_run_reports_an_ngspice_error(tmp_path):
    deck = "* broken\nr1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nlet x = nosuchvector\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path, "broken")


def test_run_returns_printed_figure(tmp_path):
    deck = ("* divider\nr1 a b 1k\nr2 b 0 3k\nv1 a 0 2\n.control\nset num_threads=1\nop\n"
            "let vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n")
    assert ngspice.figures(ngspice.run(deck, tmp_path, "divider"), ["vb"])["vb"] == pytest.approx(1.5)


def test_corner_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError):
        ngspice.Corner.from_environment()


# ------------------------------------------------------------------------------
# Band arithmetic
# ------------------------------------------------------------------------------

def table(values):
    """values: {band: (f at window bottom, f at window top)}, every other band repeats the last."""
    filled = {}
    last = None
    for band in ring.BANDS:
        last = values.get(band, last)
        low, high = last
        filled[(band, "low")] = low
        filled[(band, "high")] = high
    return filled


def test_overlap_picks_the_worst_pair_in_either_order():
    # band 0 to 1 overlaps 10 %, band 1 to 2 only 2 %
    first = table({0: (1000, 800), 1: (880, 700), 2: (714, 600), 3: (620, 500)})
    assert ring.overlap(first) == pytest.approx(2.0)
    # the same pairs the other way round along the bank
    second = table({0: (1000, 700), 1: (714, 600), 2: (660, 500)})
    assert ring.overlap(second) == pytest.approx(2.0)


def test_overlap_gap_is_negative():
    gap = table({0: (1000, 800), 1: (760, 600), 2: (640, 500)})
    assert ring.overlap(gap) == pytest.approx(-5.0)


def test_lock_band_takes_the_central_band():
    bands = table({0: (1000, 800), 1: (900, 620), 2: (760, 560), 3: (600, 400)})
    assert ring.lock_band(bands) == 1


def test_lock_band_fails_when_no_band_brackets():
    with pytest.raises(SimulationError):
        ring.lock_band(table({0: (700, 600)}))


# ------------------------------------------------------------------------------
# Lock window
# ------------------------------------------------------------------------------

def square(t, edges, width=10e-9, high=1.8, rise=50e-12):
    """Trapezoid pulses rising at the given times."""
    v = np.zeros_like(t)
    for edge in edges:
        near = (t > edge - rise) & (t < edge + width + rise)
        v[near] = np.maximum(v[near], high * np.clip((t[near] - edge) / rise, 0, 1)
                             * np.clip((edge + width - t[near]) / rise, 0, 1))
    return v


def comparison(offsets, missing=()):
    t = np.arange(3.5e-6, 4.0e-6 + 1e-9, 5e-12)
    references = np.arange(105e-9, 4.0e-6, 20e-9)
    feedback = [edge + offsets[i % len(offsets)] for i, edge in enumerate(references) if i not in missing]
    return t, square(t, references), square(t, feedback)


def test_lock_window_known_offset():
    t, ref2, fb = comparison([30e-12])
    lock = loop.lock_window(t, ref2, fb, 0.9, 3.6e-6, 4.0e-6)
    assert lock["phase_error"] == pytest.approx(30e-12, abs=1e-12)
    assert lock["phase_drift"] == pytest.approx(0, abs=1e-12)


def test_lock_window_sign_does_not_hide_an_early_fb():
    t, ref2, fb = comparison([-70e-12])
    assert loop.lock_window(t, ref2, fb, 0.9, 3.6e-6, 4.0e-6)["phase_error"] == pytest.approx(70e-12, abs=1e-12)


def test_lock_window_takes_the_worst_in_either_order():
    for offsets in ([10e-12, 40e-12], [40e-12, 10e-12]):
        t, ref2, fb = comparison(offsets)
        assert loop.lock_window(t, ref2, fb, 0.9, 3.6e-6, 4.0e-6)["phase_error"] == pytest.approx(40e-12, abs=1e-12)


def test_lock_window_missing_fb_edge_is_unlocked():
    t, ref2, fb = comparison([30e-12], missing={185})
    lock = loop.lock_window(t, ref2, fb, 0.9, 3.6e-6, 4.0e-6)
    assert lock["phase_error"] == pytest.approx(10e-9)
    assert lock["phase_drift"] == pytest.approx(10e-9)


def test_lock_window_without_fb_fails():
    t, ref2, _ = comparison([0])
    with pytest.raises(measure.MeasureError):
        loop.lock_window(t, ref2, np.zeros_like(t), 0.9, 3.6e-6, 4.0e-6)


def test_kit_corner_writes_header_and_every_cell(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    corner = ngspice.kit_corner(tmp_path / "hot", "hot", 1.71, 125, "ss")
    header = open(corner.header).read()
    assert ".lib /kit/sky130A/libs.tech/combined/sky130.lib.spice ss" in header
    assert ".temp 125" in header and ".param vdd=1.71" in header
    netlist = open(corner.netlist).read()
    assert netlist.count(".subckt ") == 14 and ".subckt ring " in netlist
