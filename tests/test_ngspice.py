# ==============================================================================
# test_ngspice.py  batch runs and runs continued from a snapshot
# ==============================================================================

import numpy as np
import pytest

from nonivo import measure, ngspice
from nonivo.ngspice import SimulationError

NETLIST = """* rc
v1 in 0 pulse(0 1 1n 100p 100p 3n 8n)
r1 in out 1k
c1 out 0 1p"""


def saved_run(folder, stop_at, netlist=NETLIST, stop="20n"):
    """A batch run to stop that saves its state at stop_at and then runs on."""
    deck = netlist + f"""
.control
set wr_singlescale
set wr_vecnames
stop when time > {stop_at:g}
tran 10p {stop} 0 10p
snsave state.snap
delete all
resume
wrdata whole.txt v(out)
quit
.endc
.end
"""
    ngspice.run(deck, folder / "saved", "saved", breakpoints=True)
    return folder / "saved" / "state.snap"


@pytest.fixture(scope="module")
def snapshot(tmp_path_factory):
    folder = tmp_path_factory.mktemp("snapshot")
    return folder, saved_run(folder, 5e-9)


def test_continued_run_follows_the_whole_run(snapshot):
    folder, state = snapshot
    ngspice.resume(NETLIST, state, ["resume", "wrdata part.txt v(out)"], folder / "part", "part")
    whole = measure.read_wrdata(folder / "saved" / "whole.txt")
    part = measure.read_wrdata(folder / "part" / "part.txt")
    assert part["time"][0] > 5e-9 and part["time"][-1] == pytest.approx(20e-9)
    probe = np.array([6e-9, 9.05e-9, 13e-9, 19.5e-9])
    assert np.interp(probe, part["time"], part["v(out)"]) == pytest.approx(
        np.interp(probe, whole["time"], whole["v(out)"]), abs=1e-9)


def test_continued_run_takes_altered_sources(snapshot):
    folder, state = snapshot
    ngspice.resume(NETLIST, state, ["alter v1 dc = 0.5", "alter v1 pulse = [ 0.5 0.5 1n 100p 100p 3n 8n ]",
                                    "resume", "wrdata held.txt v(out)"], folder / "held", "held")
    held = measure.read_wrdata(folder / "held" / "held.txt")
    assert held["v(out)"][-1] == pytest.approx(0.5, abs=1e-3)


def test_missing_snapshot_fails(tmp_path):
    with pytest.raises(SimulationError, match="no snapshot"):
        ngspice.resume(NETLIST, tmp_path / "none.snap", ["resume"], tmp_path, "none")


def test_short_snapshot_fails(snapshot, tmp_path):
    _, state = snapshot
    short = tmp_path / "short.snap"
    short.write_bytes(state.read_bytes()[:2000])
    with pytest.raises(SimulationError, match="did not load"):
        ngspice.resume(NETLIST, short, ["resume", "wrdata short.txt v(out)"], tmp_path, "short")


def test_error_in_a_continued_run_fails(snapshot, tmp_path):
    _, state = snapshot
    with pytest.raises(SimulationError):
        ngspice.resume(NETLIST, state, ["resume", "wrdata bad.txt v(nowhere)"], tmp_path, "bad")


HOT = """* rc at 125 C
.temp 125
v1 in 0 pulse(0 1 1n 100p 100p 30n 60n)
r1 in out 1k tc1=0.01
c1 out 0 1p
rprobe out 0 1e12"""


def test_continued_run_keeps_the_temperature_only_after_an_altermod(tmp_path):
    state = saved_run(tmp_path, 2e-9, HOT, "5n")
    whole = measure.read_wrdata(tmp_path / "saved" / "whole.txt")
    expected = np.interp(3e-9, whole["time"], whole["v(out)"])
    for name, first in (("plain", []), ("retempered", ["altermod rprobe tc1=0"])):
        ngspice.resume(HOT, state, first + ["resume", f"wrdata {name}.txt v(out)"], tmp_path / name, name)
    plain = measure.read_wrdata(tmp_path / "plain" / "plain.txt")
    retempered = measure.read_wrdata(tmp_path / "retempered" / "retempered.txt")
    assert np.interp(3e-9, retempered["time"], retempered["v(out)"]) == pytest.approx(expected, abs=1e-9)
    assert abs(np.interp(3e-9, plain["time"], plain["v(out)"]) - expected) > 0.05


# ------------------------------------------------------------------------------
# Slots
# ------------------------------------------------------------------------------

def test_slots_are_distinct_and_a_third_waits(tmp_path):
    import threading
    import time

    order = []
    with ngspice.slot(tmp_path, 2, 0.01) as first, ngspice.slot(tmp_path, 2, 0.01) as second:
        assert {first, second} == {0, 1}

        def third():
            with ngspice.slot(tmp_path, 2, 0.01) as index:
                order.append(("third", index))

        waiting = threading.Thread(target=third)
        waiting.start()
        time.sleep(0.3)
        order.append("released")
    waiting.join(5)
    assert order[0] == "released" and order[1][0] == "third" and order[1][1] in (0, 1)


def test_slot_held_by_another_process_waits_until_it_ends(tmp_path):
    import subprocess
    import sys
    import time

    holder = subprocess.Popen([sys.executable, "-c",
                               "import fcntl, sys, time; handle = open(sys.argv[1], 'a'); "
                               "fcntl.flock(handle, fcntl.LOCK_EX); print('held', flush=True); time.sleep(0.5)",
                               str(tmp_path / "slot0")], stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    started = time.time()
    with ngspice.slot(tmp_path, 1, 0.01) as index:
        waited = time.time() - started
    holder.wait(5)
    assert index == 0
    assert 0.2 < waited < 5


@pytest.mark.parametrize("count", [0, -1])
def test_no_slots_fails(tmp_path, count):
    with pytest.raises(SimulationError):
        with ngspice.slot(tmp_path, count):
            pass


def test_a_run_waits_for_a_slot_and_frees_it(tmp_path, monkeypatch):
    import threading
    import time

    monkeypatch.setattr(ngspice, "SLOT_FOLDER", str(tmp_path / "slots"))
    monkeypatch.setattr(ngspice, "slot_count", lambda: 1)
    deck = NETLIST + "\n.control\ntran 10p 2n\nquit\n.endc\n.end\n"
    held = threading.Event()

    def hold():
        with ngspice.slot():
            held.set()
            time.sleep(0.5)

    holder = threading.Thread(target=hold)
    holder.start()
    held.wait(5)
    started = time.time()
    ngspice.run(deck, tmp_path / "run", "run")
    assert time.time() - started > 0.4
    holder.join(5)
    with ngspice.slot(poll=0.01) as index:
        assert index == 0
