# ==============================================================================
# test_decks.py  netlist lines, subcircuits and the settling run's top
# ==============================================================================

import pathlib

import pytest

from benches import loop
from nonivo import decks, ngspice
from nonivo.ngspice import SimulationError

CELLS = """* two cells
.subckt Inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

.ends inv
vtop top 0 1
.subckt buf a y vdd vss
* first stage
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends buf
"""


# ------------------------------------------------------------------------------
# Lines and subcircuits
# ------------------------------------------------------------------------------

def test_continuations_join_and_comments_drop():
    lines = decks.logical_lines(CELLS)
    assert lines[1] == "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29"
    assert len(lines) == 9
    assert not any(line.startswith(("*", "+")) or not line for line in lines)


def test_continuation_before_any_line_fails():
    with pytest.raises(decks.DeckError):
        decks.logical_lines("+ w=1\nr1 a b 1k\n")


def test_subcircuits_hold_their_own_lines():
    found = decks.subcircuits(CELLS)
    assert sorted(found) == ["buf", "inv"]
    assert found["inv"][0].startswith(".subckt Inv") and found["inv"][-1] == ".ends inv"
    assert len(found["inv"]) == 4 and len(found["buf"]) == 4
    assert not any("vtop" in line for lines in found.values() for line in lines)


@pytest.mark.parametrize("text", [
    CELLS.replace(".ends buf\n", ""),
    CELLS.replace(".subckt buf a y vdd vss\n", ""),
    CELLS.replace(".ends inv\n", ""),
    CELLS + CELLS,
])
def test_garbled_subcircuits_fail(text):
    with pytest.raises(decks.DeckError):
        decks.subcircuits(text)


def test_instance_cell_skips_parameters_and_other_elements():
    assert decks.instance_cell("xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15") == "sky130_fd_pr__pfet_01v8"
    assert decks.instance_cell("XRING vctrl biasn RING") == "ring"
    assert decks.instance_cell("r1 a b 1k") is None
    with pytest.raises(decks.DeckError):
        decks.instance_cell("x1 w=2")


# ------------------------------------------------------------------------------
# Settling run's top
# ------------------------------------------------------------------------------

def test_settle_top_keeps_the_product_wiring_less_the_replaced_cells():
    text = pathlib.Path(ngspice.repository_path("netlist/nonivo.spice")).read_text()
    product = decks.subcircuits(text)["nonivo"]
    settle = loop.settle_top()
    opening = next(line for line in settle if line.startswith(".subckt"))
    assert opening.split()[1] == "settle" and opening.split()[2:] == product[0].split()[2:]
    assert settle[-1] == ".ends settle"
    placed = [decks.instance_cell(line) for line in settle if decks.instance_cell(line)]
    expected = [decks.instance_cell(line) for line in product[1:-1]
                if decks.instance_cell(line) and decks.instance_cell(line) not in loop.REPLACED]
    assert placed == expected + ["osc_fb"]
    assert "pump" in placed and "ring" not in placed and "fbdiv" not in placed
    # every slicer reads the ring, which the settling run leaves out
    assert "d2s" not in placed and "d2s_out" not in placed


def test_settle_top_without_the_product_fails(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(CELLS)
    with pytest.raises(SimulationError):
        loop.settle_top(path)
    path.write_text(".subckt nonivo a b\nxring a b ring\n")
    with pytest.raises(SimulationError):
        loop.settle_top(path)
    with pytest.raises(SimulationError):
        loop.settle_top(tmp_path / "absent.spice")


def test_instance_cell_ignores_trailing_comment():
    line = "xstage0 n3 p3 p0 n0 vctrl ring_stage $ one of four equal stages, only stage 0 takes the pulse"
    assert decks.instance_cell(line) == "ring_stage"


# ------------------------------------------------------------------------------
# Loop deck supply
# ------------------------------------------------------------------------------

def loop_lines(tmp_path, form=None):
    corner = ngspice.Corner("tt", 1.8, 27, "header.spice", "cells.spice", tmp_path)
    deck = loop.loop_deck(corner, 20, 3, 64, 0.9, 1e-9, loop.SHORT_STOP, True, None, form)
    return deck.splitlines()


def test_loop_deck_supply_is_constant_by_default(tmp_path):
    lines = loop_lines(tmp_path)
    assert "vsup     vdd    0  1.8" in lines
    assert not any("v(ref_in)" in line for line in lines)


def test_loop_deck_supply_ramp(tmp_path):
    form = loop.Form(phase_start=loop.SHORT_PHASE, injection_at=loop.SHORT_INJECTION,
                     supply=[(325e-9, 0.0), (1.325e-6, -0.09)])
    lines = loop_lines(tmp_path, form)
    source = next(line for line in lines if line.startswith("vsup"))
    values = source.split("pwl(")[1].rstrip(")").split()
    assert [float(value) for value in values] == pytest.approx([0, 1.8, 325e-9, 1.8, 1.325e-6, 1.71])
    saved = next(line for line in lines if line.startswith("save "))
    assert "v(ref_in)" in saved and "v(vdd)" in saved and "v(clk_out)" in saved


@pytest.mark.parametrize("points", [[(-1e-9, 0.0)], [(2e-7, 0.0), (1e-7, 0.09)]])
def test_loop_form_rejects_unordered_supply(points):
    with pytest.raises(SimulationError):
        loop.Form(supply=points)


def test_loop_deck_trim_holds_the_pump_while_injection_goes_on(tmp_path):
    lines = loop_lines(tmp_path, loop.Form(trim=(5e-6, 0.3e-6)))
    pump = next(line for line in lines if line.startswith("bpump_en"))
    inj = next(line for line in lines if line.startswith("binj_en"))
    # released, held at the trim, released again after the hold
    assert "1.0400e-07" in pump and "- min(1, max(0, (time - v(shift) - 5.0000e-06)" in pump
    assert "+ min(1, max(0, (time - v(shift) - 5.3000e-06)" in pump
    assert "5.0000e-06" in inj
    assert not any(line.startswith("vinj_en") for line in lines)


def test_loop_form_trim_needs_a_hold_and_no_injection_time():
    with pytest.raises(SimulationError):
        loop.Form(trim=(5e-6, 0.0))
    with pytest.raises(SimulationError):
        loop.Form(trim=(-1e-6, 0.3e-6))
    with pytest.raises(SimulationError):
        loop.Form(trim=(5e-6, 0.3e-6), injection_at=1e-7)


def test_loop_deck_raises_narrow_after_injection(tmp_path):
    form = loop.Form(phase_start=loop.SHORT_PHASE, injection_at=loop.SHORT_INJECTION, narrow_at=loop.SHORT_NARROW)
    lines = loop_lines(tmp_path, form)
    assert not any(line.startswith("vnarrow ") for line in lines)
    narrow = next(line for line in lines if line.startswith("bnarrow "))
    assert f"{loop.SHORT_NARROW:.4e}" in narrow and "v(shift)" in narrow
    assert loop.SHORT_NARROW > loop.SHORT_INJECTION


def test_loop_deck_keeps_narrow_low_by_default(tmp_path):
    lines = loop_lines(tmp_path)
    assert any(line.startswith("vnarrow ") and line.split()[-1] == "0" for line in lines)
    assert not any(line.startswith("bnarrow ") for line in lines)
