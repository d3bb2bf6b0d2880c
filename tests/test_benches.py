# ==============================================================================
# test_benches.py  deck runner, printed figures and bench arithmetic
# ==============================================================================

import math

import pytest

from benches import loop, ring
from nonivo import ngspice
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
# Delay code
# ------------------------------------------------------------------------------

def test_delay_code_lands_on_a_crossing():
    zero, lsb, refdiv, fb_delay, half = 1.1e-9, 13e-12, 0.5e-9, 0.15e-9, 0.667e-9
    code = loop.delay_code(zero, lsb, refdiv, fb_delay, half)
    centre = zero + code * lsb
    wanted = refdiv - fb_delay
    offset = (centre - wanted) % half
    assert min(offset, half - offset) <= lsb / 2 + 1e-15
    assert abs(code - 64) <= half / lsb / 2 + 1


def test_delay_code_sign_of_the_feedback_delay():
    # a later fb edge wants an earlier pulse, so the code must fall by 10 LSB
    base = loop.delay_code(1.1e-9, 13e-12, 0.826e-9, 0.15e-9, 0.667e-9)
    later = loop.delay_code(1.1e-9, 13e-12, 0.826e-9, 0.15e-9 + 130e-12, 0.667e-9)
    assert (base, later) == (70, 60)


def test_delay_code_out_of_range_fails():
    with pytest.raises(SimulationError):
        loop.delay_code(5e-9, 1e-12, 0.5e-9, 0.15e-9, 10e-9)
