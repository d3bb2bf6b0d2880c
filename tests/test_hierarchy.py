# ==============================================================================
# test_hierarchy.py  flattened devices of schematic and extracted netlists
# ==============================================================================

import pathlib

import pytest

from nonivo import hierarchy

CASES = pathlib.Path(__file__).parent / "cases" / "hierarchy"


def test_schematic_paths_and_nets():
    devices = hierarchy.flatten(CASES / "stages.spice", "chain")
    assert [device.path for device in devices] == ["x0.xn", "x0.xp", "x0.xs", "x1.xn", "x1.xp", "x1.xs"]
    assert devices[0].nets == ("b", "a", "vss", "vss")
    assert devices[5].nets == ("c", "vdd", "b", "vdd")


def test_switch_found_in_schematic():
    found = hierarchy.find(hierarchy.flatten(CASES / "stages.spice", "chain"), "sky130_fd_pr__pfet_01v8", "sw", ("a", "b"))
    assert [device.path for device in found] == ["x0.xs"]


def test_switch_fingers_found_in_flat_netlist_either_way_round():
    found = hierarchy.find(hierarchy.flatten(CASES / "flat.spice", "chain"), "sky130_fd_pr__pfet_01v8", "sw", ("b", "a"))
    assert [device.path for device in found] == ["x2", "x3"]


def test_held_off_switch_is_not_taken_for_the_driven_one():
    devices = hierarchy.flatten(CASES / "flat.spice", "chain")
    with pytest.raises(hierarchy.HierarchyError):
        hierarchy.find(devices, "sky130_fd_pr__pfet_01v8", "sw", ("b", "c"))


def test_missing_subcircuit_fails():
    with pytest.raises(hierarchy.HierarchyError):
        hierarchy.flatten(CASES / "stages.spice", "ring")


def test_wrong_net_count_fails(tmp_path):
    text = (CASES / "stages.spice").read_text().replace("x1   b    c    vdd  vdd  vss  stage", "x1   b    c    vdd  vss  stage")
    (tmp_path / "short.spice").write_text(text)
    with pytest.raises(hierarchy.HierarchyError):
        hierarchy.flatten(tmp_path / "short.spice", "chain")


def test_unclosed_subcircuit_fails(tmp_path):
    (tmp_path / "open.spice").write_text(".subckt chain a b\nx0 a b stage\n")
    with pytest.raises(hierarchy.HierarchyError):
        hierarchy.flatten(tmp_path / "open.spice", "chain")


def test_product_ring_switch():
    ring = pathlib.Path(__file__).parent.parent / "cells" / "ring.spice"
    found = hierarchy.find(hierarchy.flatten(ring, "ring"), "sky130_fd_pr__pfet_01v8", "injb", ("p0", "n0"))
    assert [device.path for device in found] == ["xstage0.xinj"]
