# ==============================================================================
# test_runcache.py  keys and reuse of kept ngspice runs
# ==============================================================================

import pathlib

import pytest

from nonivo import runcache

CELLS = """* cells of one bench
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inv
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends buf
.subckt pump up dn out vdd vss
r1 out vss 1k
.ends pump
"""


def deck(include, body="xb in out vdd 0 buf"):
    return (f"* test\n.include {include}\nvdd vdd 0 1.8\n{body}\n.control\ntran 1p 1n\n"
            "wrdata out.txt v(out)\n.endc\n.end\n")


def write(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(text)
    return folder


def test_same_run_from_two_folders_has_one_key(tmp_path):
    one = write(tmp_path / "model", CELLS)
    two = write(tmp_path / "loop", CELLS.replace("* cells of one bench", "* cells of another bench"))
    assert runcache.key(deck(one / "cells.spice"), one) == runcache.key(deck(two / "cells.spice"), two)


def test_reached_cell_changes_the_key(tmp_path):
    one = write(tmp_path / "a", CELLS)
    two = write(tmp_path / "b", CELLS.replace("w=0.5 l=0.15", "w=1 l=0.15"))
    assert runcache.key(deck(one / "cells.spice"), one) != runcache.key(deck(two / "cells.spice"), two)


def test_cell_not_reached_leaves_the_key(tmp_path):
    one = write(tmp_path / "a", CELLS)
    two = write(tmp_path / "b", CELLS.replace("r1 out vss 1k", "r1 out vdd 1k"))
    assert runcache.key(deck(one / "cells.spice"), one) == runcache.key(deck(two / "cells.spice"), two)
    # and the pump deck sees the change
    pump = "xp up dn out vdd 0 pump"
    assert runcache.key(deck(one / "cells.spice", pump), one) != runcache.key(deck(two / "cells.spice", pump), two)


def test_deck_text_changes_the_key(tmp_path):
    one = write(tmp_path / "a", CELLS)
    assert runcache.key(deck(one / "cells.spice"), one) != \
        runcache.key(deck(one / "cells.spice").replace("1.8", "1.71"), one)


def test_missing_include_gives_no_key(tmp_path):
    with pytest.raises(runcache.Unkeyed):
        runcache.key(deck(tmp_path / "absent.spice"), tmp_path)


def test_deck_with_a_missing_include_runs_unkept(tmp_path, monkeypatch):
    monkeypatch.setenv(runcache.ENVIRONMENT, str(tmp_path / "kept"))
    calls = []

    def simulate():
        calls.append(1)
        return "log"
    for _ in range(2):
        assert runcache.run(deck(tmp_path / "absent.spice"), tmp_path, simulate) == ("log", False)
    assert len(calls) == 2


def test_include_through_an_environment_variable(tmp_path, monkeypatch):
    one = write(tmp_path / "a", CELLS)
    monkeypatch.setenv("CELLS_HOME", str(one))
    assert runcache.key(deck("$CELLS_HOME/cells.spice"), tmp_path) == runcache.key(deck(one / "cells.spice"), one)


def test_second_run_copies_the_first(tmp_path, monkeypatch):
    monkeypatch.setenv(runcache.ENVIRONMENT, str(tmp_path / "kept"))
    calls = []

    def simulate_in(folder):
        def simulate():
            calls.append(folder)
            (folder / "out.txt").write_text("1 2\n")
            return "log of the run"
        return simulate

    first = write(tmp_path / "first", CELLS)
    second = write(tmp_path / "second", CELLS)
    text = deck(first / "cells.spice")
    assert runcache.run(text, first, simulate_in(first)) == ("log of the run", False)
    log, kept = runcache.run(deck(second / "cells.spice"), second, simulate_in(second))
    assert (log, kept) == ("log of the run", True)
    assert calls == [first]
    assert (second / "out.txt").read_text() == "1 2\n"


def test_failed_run_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setenv(runcache.ENVIRONMENT, str(tmp_path / "kept"))
    work = write(tmp_path / "work", CELLS)

    def failing():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        runcache.run(deck(work / "cells.spice"), work, failing)
    calls = []

    def simulate():
        calls.append(1)
        return "log"
    assert runcache.run(deck(work / "cells.spice"), work, simulate) == ("log", False)
    assert calls == [1]


def test_off_runs_every_time(tmp_path, monkeypatch):
    monkeypatch.setenv(runcache.ENVIRONMENT, "off")
    work = write(tmp_path / "work", CELLS)
    calls = []

    def simulate():
        calls.append(1)
        return "log"
    for _ in range(2):
        assert runcache.run(deck(work / "cells.spice"), work, simulate) == ("log", False)
    assert len(calls) == 2


def test_outputs_are_the_files_the_deck_names():
    text = deck("cells.spice") + "* wrdata comment.txt v(a)\n"
    assert runcache.outputs(text) == ["out.txt"]
    assert runcache.outputs(".control\nwrdata a.txt v(x)\nwrite b.raw v(y)\nwrdata a.txt v(z)\n.endc\n") == \
        ["a.txt", "b.raw"]


def test_a_file_another_run_writes_beside_it_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setenv(runcache.ENVIRONMENT, str(tmp_path / "kept"))
    first = write(tmp_path / "first", CELLS)

    def simulate():
        (first / "out.txt").write_text("1 2\n")
        (first / "half.txt").write_text("")      # another deck's output, still being written
        return "log"
    runcache.run(deck(first / "cells.spice"), first, simulate)
    second = write(tmp_path / "second", CELLS)
    assert runcache.run(deck(second / "cells.spice"), second, simulate)[1] is True
    assert not (second / "half.txt").exists()


def test_a_run_without_its_named_output_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setenv(runcache.ENVIRONMENT, str(tmp_path / "kept"))
    work = write(tmp_path / "work", CELLS)
    calls = []

    def simulate():
        calls.append(1)
        return "log"
    for _ in range(2):
        assert runcache.run(deck(work / "cells.spice"), work, simulate) == ("log", False)
    assert len(calls) == 2
