# ==============================================================================
# test_mux.py  pulse and case checks of the mux bench
# ==============================================================================

import pathlib
import re

import pytest

from nonivo import ngspice
from nonivo.ngspice import SimulationError

BENCH = pathlib.Path(ngspice.repository_path("benches/mux.sp")).read_text()
EDGE = 30e-12
FIGURES = ["min_pulse_ps", "min_pulse_high_ps", "min_pulse_low_ps"]


def pwl(pulses, stop=60e-9, level=1.8):
    """Source text for high pulses given as (start, width), trapezoids with 30 ps edges."""
    points = [(0.0, 0.0)]
    for start, width in sorted(pulses):
        points += [(start, 0.0), (start + EDGE, level), (start + width, level), (start + width + EDGE, 0.0)]
    points.append((stop, 0.0))
    return "pwl(" + " ".join(f"{time:.6g} {value:g}" for time, value in points) + ")"


def output(ring=True, reset_reference=True, late_reference=True, high_runt=None, low_runt=None):
    """Reference pulses of 5 ns, ring pulses of 700 ps from 18 ns, the reference again from 32 ns.

    The reset cases stop at 40 ns and read the pulse at 32 ns, the others read those from 42 ns.
    """
    pulses = [(2e-9, 5e-9), (12e-9, 5e-9)]
    if ring:
        pulses += [(18e-9 + 1.4e-9 * n, 0.7e-9) for n in range(10)]
    if reset_reference:
        pulses.append((32e-9, 5e-9))
    if late_reference:
        if low_runt:
            pulses += [(42e-9, 2e-9), (44e-9 + low_runt, 3e-9 - low_runt)]
        else:
            pulses.append((42e-9, 5e-9))
        pulses.append((52e-9, 5e-9))
    if high_runt:
        pulses.append((38.5e-9, high_runt))
    return pwl(pulses)


def run_bench(tmp_path, clk_out, ack=None, node="clk_out"):
    """The bench's own control section on ideal sources in place of the circuit."""
    params = [line for line in BENCH.splitlines() if line.startswith(".param")]
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", BENCH)[0]
    ack = ack or pwl([(15e-9, 23e-9)])
    deck = "\n".join(["* mux bench measurements on ideal sources", *params,
                      "vdd vdd 0 {vdd}", f"vout {node} 0 {clk_out}", f"vack ack 0 {ack}",
                      control, ".end", ""])
    return ngspice.run(deck, tmp_path, "mux_ideal")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_switches_give_the_ring_half_period(tmp_path):
    found = ngspice.figures(run_bench(tmp_path, output()), FIGURES)
    assert found["min_pulse_ps"] == pytest.approx(700, abs=2)
    assert found["min_pulse_high_ps"] == pytest.approx(700, abs=2)
    assert found["min_pulse_low_ps"] == pytest.approx(700, abs=2)


def test_high_runt_is_a_high_pulse(tmp_path):
    found = ngspice.figures(run_bench(tmp_path, output(high_runt=300e-12)), FIGURES)
    assert found["min_pulse_ps"] == pytest.approx(300, abs=2)
    assert found["min_pulse_high_ps"] == pytest.approx(300, abs=2)
    assert found["min_pulse_low_ps"] == pytest.approx(700, abs=2)


def test_low_runt_is_a_low_pulse(tmp_path):
    found = ngspice.figures(run_bench(tmp_path, output(low_runt=300e-12)), FIGURES)
    assert found["min_pulse_ps"] == pytest.approx(300, abs=2)
    assert found["min_pulse_low_ps"] == pytest.approx(300, abs=2)
    assert found["min_pulse_high_ps"] == pytest.approx(700, abs=2)


@pytest.mark.parametrize("high, low", [(400e-12, 350e-12), (350e-12, 400e-12)])
def test_shorter_of_unequal_runts_in_either_order(tmp_path, high, low):
    found = ngspice.figures(run_bench(tmp_path, output(high_runt=high, low_runt=low)), FIGURES)
    assert found["min_pulse_ps"] == pytest.approx(350, abs=2)
    assert found["min_pulse_high_ps"] == pytest.approx(high * 1e12, abs=2)
    assert found["min_pulse_low_ps"] == pytest.approx(low * 1e12, abs=2)


# ------------------------------------------------------------------------------
# Cases that do not produce their pulses
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("clk_out, ack", [
    (output(ring=False), None),
    (output(late_reference=False), None),
    (output(), "pwl(0 0 15n 0 15.03n 1.8 60n 1.8)"),
    (output(), pwl([])),
])
def test_missing_pulses_or_acknowledge_fail(tmp_path, clk_out, ack):
    log = run_bench(tmp_path, clk_out, ack)
    assert re.search(r"(?m)^min_pulse_ps = failed$", log)
    with pytest.raises(SimulationError):
        ngspice.figures(log, ["min_pulse_ps"])


@pytest.mark.parametrize("clk_out, ack", [
    (output(reset_reference=False), None),
    (output(), pwl([(15e-9, 28e-9)])),
])
def test_reset_cases_need_the_reference_and_a_clear_ack_by_40_ns(tmp_path, clk_out, ack):
    log = run_bench(tmp_path, clk_out, ack)
    verdicts = dict(re.findall(r"(?m)^(\w+): shortest .*, (.+)$", log))
    assert len(verdicts) == 66
    for name, verdict in verdicts.items():
        assert (verdict == "passes") == (not name.startswith("reset")), name
    assert re.search(r"(?m)^min_pulse_ps = failed$", log)


def test_missing_output_node_fails(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.figures(run_bench(tmp_path, output(), node="clk_pad"), ["min_pulse_ps"])
