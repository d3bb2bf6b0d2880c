# ==============================================================================
# test_output.py  duty and frequency readings of the output bench
# ==============================================================================

import pathlib
import re

import pytest

from nonivo import ngspice
from nonivo.ngspice import SimulationError

BENCH = pathlib.Path(ngspice.repository_path("benches/output.sp")).read_text()
PERIOD = 1e-6 / 750
EDGE = 40e-12
STOP = 80e-9
FIGURES = ["ring_duty_pct", "slicer_duty_pct", "mux_duty_pct", "duty_pct",
           "duty_min_pct", "duty_max_pct", "output_mhz", "ack_ns"]


def clock(highs, low=0.0, high=1.8, start=1e-9, stop=STOP):
    """PWL text of a clock at 750 MHz whose high times, measured at mid-swing, repeat the list highs."""
    points = [(0.0, low)]
    time, index = start, 0
    while time + PERIOD < stop:
        width = highs[index % len(highs)] - EDGE
        points += [(time, low), (time + EDGE, high), (time + EDGE + width, high), (time + 2 * EDGE + width, low)]
        time += PERIOD
        index += 1
    return "pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"


def run_bench(tmp_path, out=None, ack="pwl(0 0 10n 0 10.05n 1.8)", ring=0.55, slicer=0.45, mux=0.52,
              out_node="clk_out"):
    """The bench's own control section on ideal sources in place of the circuit."""
    out = out or clock([0.40 * PERIOD])
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", BENCH)[0]
    deck = "\n".join([
        "* output bench measurements on ideal sources",
        "vdd      vdd     0  1.8",
        f"vp3      p3      0  {clock([ring * PERIOD], 1.3, 1.8)}",
        f"vn3      n3      0  {clock([(1 - ring) * PERIOD], 1.3, 1.8, start=1e-9 + ring * PERIOD)}",
        f"vslicer  clk_pll 0  {clock([slicer * PERIOD])}",
        f"vmux     clk     0  {clock([mux * PERIOD])}",
        f"vout     {out_node} 0  {out}",
        f"vack     mux_ack 0  {ack}",
        control, ".end", ""])
    return ngspice.run(deck, tmp_path, "output_ideal")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_each_point_of_the_path_reads_its_own_duty(tmp_path):
    found = ngspice.figures(run_bench(tmp_path), FIGURES)
    assert found["ring_duty_pct"] == pytest.approx(55, abs=0.1)
    assert found["slicer_duty_pct"] == pytest.approx(45, abs=0.1)
    assert found["mux_duty_pct"] == pytest.approx(52, abs=0.1)
    assert found["duty_pct"] == pytest.approx(40, abs=0.1)
    assert found["duty_min_pct"] == pytest.approx(40, abs=0.1)
    assert found["duty_max_pct"] == pytest.approx(40, abs=0.1)
    assert found["output_mhz"] == pytest.approx(750, abs=0.5)
    assert found["ack_ns"] == pytest.approx(10.025, abs=0.01)


@pytest.mark.parametrize("highs", [[0.45, 0.35], [0.35, 0.45]])
def test_alternating_cycles_give_their_mean_and_both_extremes(tmp_path, highs):
    out = clock([share * PERIOD for share in highs])
    found = ngspice.figures(run_bench(tmp_path, out), FIGURES)
    assert found["duty_pct"] == pytest.approx(40, abs=0.1)
    assert found["duty_min_pct"] == pytest.approx(35, abs=0.1)
    assert found["duty_max_pct"] == pytest.approx(45, abs=0.1)


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("out, ack", [
    (None, "0"),
    (clock([0.4 * PERIOD], stop=40e-9), "pwl(0 0 10n 0 10.05n 1.8)"),
    ("0", "pwl(0 0 10n 0 10.05n 1.8)"),
])
def test_missing_acknowledge_or_output_edges_fail(tmp_path, out, ack):
    with pytest.raises(SimulationError):
        run_bench(tmp_path, out, ack)


def test_missing_output_node_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_bench(tmp_path, out_node="clk_pad")
