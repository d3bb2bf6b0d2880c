# ==============================================================================
# test_drawn_netlist.py  extracted cells in place of their schematics
# ==============================================================================

import pytest

from nonivo import ngspice


def test_extracted_ring_replaces_schematic(tmp_path):
    extracted = tmp_path / "ring.spice"
    extracted.write_text(".subckt ring a b\nC0 a b 1f\n.ends\n")
    text = open(ngspice.cells_netlist(tmp_path / "cells.spice", {"ring": extracted})).read()
    assert "C0 a b 1f" in text
    assert "ring_stage" not in text
    assert ".subckt pump" in text


def test_schematic_when_nothing_drawn(tmp_path):
    text = open(ngspice.cells_netlist(tmp_path / "cells.spice")).read()
    assert "ring_stage" in text


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.cells_netlist(tmp_path / "cells.spice", {"ring": tmp_path / "none.spice"})


def test_unknown_cell_fails(tmp_path):
    extracted = tmp_path / "absent.spice"
    extracted.write_text(".subckt absent a\n.ends\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.cells_netlist(tmp_path / "cells.spice", {"absent": extracted})
