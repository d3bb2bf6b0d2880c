# ==============================================================================
# test_cache.py  the shared block characterisation
# ==============================================================================

import pytest

from nonivo import cache, ngspice
from nonivo.ngspice import Corner, SimulationError


def corner_in(folder, netlist="xdut a b cell\n", name="tt", vdd=1.8):
    header = folder / "header.spice"
    header.write_text(".lib kit tt\n")
    cells = folder / "cells.spice"
    cells.write_text(netlist)
    return Corner(name, vdd, 27.0, str(header), str(cells), str(folder))


class Counter:
    def __init__(self, value):
        self.value = value
        self.calls = 0

    def __call__(self):
        self.calls += 1
        return self.value


def test_second_call_reads_the_first(tmp_path):
    corner = corner_in(tmp_path)
    first = Counter({"band": 23, "table": {0: 1.5e-9, 128: 2.4e-9}})
    second = Counter({"band": 0})
    assert cache.shared("characterise", corner, (15,), first, folder=tmp_path / "cache") == first.value
    assert cache.shared("characterise", corner, (15,), second, folder=tmp_path / "cache") == first.value
    assert (first.calls, second.calls) == (1, 0)


def test_a_comment_line_does_not_change_the_key(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    loop = corner_in(tmp_path / "a", "* The cells of bench loop\nxdut a b cell\n")
    model = corner_in(tmp_path / "b", "* The cells of bench model\nxdut a b cell\n")
    assert cache.key(loop, "characterise", (15,)) == cache.key(model, "characterise", (15,))


@pytest.mark.parametrize("change", ["netlist", "arguments", "corner", "supply"])
def test_any_input_computes_afresh(tmp_path, change):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    before = corner_in(tmp_path / "a")
    after = corner_in(tmp_path / "b",
                      netlist="xdut a b cell2\n" if change == "netlist" else "xdut a b cell\n",
                      name="ss_hot" if change == "corner" else "tt",
                      vdd=1.71 if change == "supply" else 1.8)
    arguments = (13,) if change == "arguments" else (15,)
    first, second = Counter(1), Counter(2)
    assert cache.shared("characterise", before, (15,), first, folder=tmp_path / "cache") == 1
    assert cache.shared("characterise", after, arguments, second, folder=tmp_path / "cache") == 2
    assert second.calls == 1


def test_a_failed_computation_stores_nothing(tmp_path):
    corner = corner_in(tmp_path)

    def fails():
        raise SimulationError("ngspice exited with 1")

    with pytest.raises(SimulationError):
        cache.shared("characterise", corner, (15,), fails, folder=tmp_path / "cache")
    retry = Counter(7)
    assert cache.shared("characterise", corner, (15,), retry, folder=tmp_path / "cache") == 7
    assert retry.calls == 1


def test_a_missing_netlist_fails(tmp_path):
    corner = corner_in(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(SimulationError):
        cache.shared("characterise", corner, (15,), Counter(1), folder=tmp_path / "cache")


# ------------------------------------------------------------------------------
# Cells left out of the key
# ------------------------------------------------------------------------------

FILTER_NETLIST = """.subckt ring a b
xi a b inverter
.ends
.subckt lpf vctrl vdd vss
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=0.35 l={length}
.ends
"""


def test_a_left_out_cell_does_not_change_the_key(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    whole = corner_in(tmp_path / "a", FILTER_NETLIST.format(length="9.1"))
    halved = corner_in(tmp_path / "b", FILTER_NETLIST.format(length="4.4"))
    assert cache.key(whole, "characterise", (15,), ("lpf",)) == cache.key(halved, "characterise", (15,), ("lpf",))
    assert cache.key(whole, "characterise", (15,)) != cache.key(halved, "characterise", (15,))


def test_a_kept_cell_still_changes_the_key(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    before = corner_in(tmp_path / "a", FILTER_NETLIST.format(length="9.1"))
    after = corner_in(tmp_path / "b", FILTER_NETLIST.format(length="9.1").replace("xi a b", "xi b a"))
    assert cache.key(before, "characterise", (15,), ("lpf",)) != cache.key(after, "characterise", (15,), ("lpf",))


def test_a_definition_without_its_end_fails(tmp_path):
    corner = corner_in(tmp_path, ".subckt lpf vctrl vdd vss\nxr1 vctrl zero vss res\n")
    with pytest.raises(SimulationError):
        cache.key(corner, "characterise", (15,), ("lpf",))


def test_placed_cells_reads_the_last_node_free_word():
    deck = ("xlpf vctrl vdd 0 lpf\n"
            "xr1 a b c sky130_fd_pr__res_high_po w=0.35 l=9.1 $ 26 squares\n"
            "* xcomment a b ring\n"
            "r1 a b 1k\n")
    assert ngspice.placed_cells(deck) == {"lpf", "sky130_fd_pr__res_high_po"}


def test_a_deck_that_places_a_left_out_cell_fails(tmp_path):
    corner = corner_in(tmp_path, FILTER_NETLIST.format(length="9.1"))

    def places_the_filter():
        ngspice.run("filter\nxlpf vctrl vdd 0 lpf\n.end\n", tmp_path / "run", "filter")
        return 1

    with pytest.raises(SimulationError, match="lpf"):
        cache.shared("characterise", corner, (15,), places_the_filter, folder=tmp_path / "cache", without=("lpf",))
    assert not list((tmp_path / "cache").glob("*.pickle"))
    assert not (tmp_path / "run" / "filter.sp").exists()


def test_the_refusal_ends_with_the_measurement(tmp_path):
    corner = corner_in(tmp_path, FILTER_NETLIST.format(length="9.1"))
    cache.shared("characterise", corner, (15,), Counter(1), folder=tmp_path / "cache", without=("lpf",))
    assert "lpf" in ngspice.placed_cells("xlpf vctrl vdd 0 lpf\n")
    with ngspice.refusing(()):
        pass
    assert not any(ngspice._refused["cells"])
