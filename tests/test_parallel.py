# ==============================================================================
# test_parallel.py  parallel devices of an extracted netlist merged
# ==============================================================================

import pathlib

import pytest

from nonivo import parallel

CASES = pathlib.Path(__file__).parent / "cases" / "parallel"


def instances(path):
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line[:1] == "X":
            name, nets, model, params = parallel.parse_instance(line)
            found[name] = (nets, model, params)
    return found


def test_fingers_merge_with_junctions_kept(tmp_path):
    before, after = parallel.merge_file(CASES / "fingers.spice", tmp_path / "merged.spice")
    assert (before, after) == (7, 5)
    merged = instances(tmp_path / "merged.spice")
    nets, model, params = merged["X0"]
    assert nets == ["a", "g", "b", "vss"] and params["m"] == "2"
    # the kit scales mismatch by mult, so a merged group carries it too
    assert params["mult"] == "2"
    # net a: 0.2 + 0.3 um2 over two fingers, net b: 0.1 + 0.1
    assert float(params["ad"]) == pytest.approx(0.25)
    assert float(params["as"]) == pytest.approx(0.1)
    assert float(params["pd"]) == pytest.approx(2.1)
    assert float(params["ps"]) == pytest.approx(0.9)


def test_other_length_and_type_stay_apart(tmp_path):
    parallel.merge_file(CASES / "fingers.spice", tmp_path / "merged.spice")
    merged = instances(tmp_path / "merged.spice")
    assert "m" not in merged["X2"][2] or merged["X2"][2]["m"] == "1"
    assert merged["X6"][2]["l"] == "0.3" and merged["X6"][2]["m"] == "1"


def test_capacitor_plates_keep_their_order(tmp_path):
    parallel.merge_file(CASES / "fingers.spice", tmp_path / "merged.spice")
    merged = instances(tmp_path / "merged.spice")
    assert merged["X3"][0] == ["a", "b"] and merged["X3"][2]["m"] == "2"
    assert merged["X5"][0] == ["b", "a"] and merged["X5"][2]["m"] == "1"


def test_wiring_capacitors_copied(tmp_path):
    parallel.merge_file(CASES / "fingers.spice", tmp_path / "merged.spice")
    assert "C0 a vss 1.5e-15" in (tmp_path / "merged.spice").read_text()


def test_instance_with_m_refused():
    with pytest.raises(parallel.MergeError):
        parallel.merge_lines(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2"])


def test_mosfet_without_width_refused():
    with pytest.raises(parallel.MergeError):
        parallel.merge_lines(["X0 a g b vss sky130_fd_pr__nfet_01v8 l=0.15"])


def test_garbled_area_refused():
    with pytest.raises(parallel.MergeError):
        parallel.merge_lines(["X0 a g b vss sky130_fd_pr__nfet_01v8 ad=big w=0.42 l=0.15"])


def test_file_without_subcircuit_refused(tmp_path):
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(parallel.MergeError):
        parallel.merge_file(tmp_path / "empty.spice", tmp_path / "out.spice")
