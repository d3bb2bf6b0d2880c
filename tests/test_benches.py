# ==============================================================================
# test_benches.py  deck runner, printed figures and bench arithmetic
# ==============================================================================

import numpy as np
import pytest

from benches import loop
from nonivo import measure, ngspice, ring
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
    assert netlist.count(".subckt ") == 18 and ".subckt ring " in netlist


# ------------------------------------------------------------------------------
# Paused transients
# ------------------------------------------------------------------------------

PAUSED = ("* paused\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.control\nset num_threads=1\n"
          "stop when time > 50n\ntran 0.1n 100n\ndelete all\nresume\nlet last = time[length(time)-1]\n"
          "echo \"last = $&last\"\n.endc\n.end\n")


def test_a_paused_run_passes_only_where_breakpoints_are_expected(tmp_path):
    log = ngspice.run(PAUSED, tmp_path, "paused", breakpoints=True)
    assert ngspice.figures(log, ["last"])["last"] == pytest.approx(100e-9, rel=1e-3)
    with pytest.raises(SimulationError):
        ngspice.run(PAUSED, tmp_path, "paused")


def test_an_interrupt_without_a_breakpoint_still_fails(tmp_path):
    deck = "* broken\nr1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\necho \"simulation interrupted\"\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path, "interrupt", breakpoints=True)
