# ==============================================================================
# test_fbdiv_bench.py  window and fbq measurements of the divider bench
# ==============================================================================

import pathlib
import re

import pytest

from nonivo import ngspice
from nonivo.ngspice import SimulationError

BENCH = pathlib.Path(ngspice.repository_path("benches/blocks/fbdiv.sp")).read_text()
REFDIV = 150e-12
FB_DELAY = 300e-12
EDGE = 20e-12


def pulse(start, width, period):
    """A pulse source whose vdd/2 crossings fall at start and start + width, repeating every period."""
    return f"pulse(0 {{vdd}} {start - EDGE / 2:.6e} {EDGE:g} {EDGE:g} {width - EDGE:.6e} {period:.6e})"


def divider(ratio, errors=(0.0, 0.0), wide_errors=(0.0, 0.0), width=0.95, lead=1.5, fb=True, narrow=True,
            extra=False):
    """Ideal clk, fb, nwin, win and fbq of one ratio at its operating frequency, 20 ns a period."""
    cycle = 20e-9 / ratio
    period = 20e-9
    rise = 3 * cycle + EDGE / 2 + FB_DELAY
    edges = (rise - REFDIV, rise - REFDIV + period / 2)
    lines = [f"vc{ratio} c{ratio} 0 {pulse(EDGE / 2, cycle / 2, cycle)}"]
    if fb:
        lines.append(f"vfb{ratio} fb{ratio} 0 {pulse(rise, 2 * cycle, period)}")
    if narrow:
        pulses = [(edge + error - width * cycle / 2, width * cycle) for edge, error in zip(edges, errors)]
        if extra:
            pulses.append((edges[0] + 3 * cycle, 0.5 * cycle))
        lines += series(f"nwin{ratio}", pulses, period)
    lines += series(f"win{ratio}", [(edge + error - cycle, 2 * cycle) for edge, error in zip(edges, wide_errors)],
                    period)
    lines.append(f"vq{ratio} fbq{ratio} 0 {pulse(rise - lead * cycle, period / 2, period)}")
    return lines


def series(node, pulses, period):
    """Sources in series, one for each pulse, so that their sum appears at node."""
    lines, top = [], node
    for count, (start, width) in enumerate(pulses):
        bottom = "0" if count == len(pulses) - 1 else f"{node}_{count}"
        lines.append(f"v{node}_{count} {top} {bottom} {pulse(start, width, period)}")
        top = bottom
    return lines


def run_bench(tmp_path, dividers, current=1e-3):
    """The bench's own control section on ideal sources in place of the dividers and refdiv."""
    params = [line for line in BENCH.splitlines() if line.startswith(".param")]
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", BENCH)[0]
    lines = ["* fbdiv bench measurements on ideal sources", ".param vdd=1.8", *params,
             "vsup vdd 0 {vdd}", f"vref ref 0 {pulse(2e-9, 5e-9, 10e-9)}",
             f"vref2 ref2 0 {pulse(2e-9 + REFDIV, 10e-9, 20e-9)}"]
    for ratio in (11, 13, 15):
        lines += [f"vsup{ratio} vdd{ratio} 0 {{vdd}}", f"rsup{ratio} vdd{ratio} 0 {1.8 / current:g}"]
    for body in dividers:
        lines += body
    return figures(ngspice.run("\n".join(lines + [control, ".end", ""]), tmp_path, "fbdiv_ideal"))


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (.*)$", line.strip())
        if match:
            values = match[2].split()
            numbers = [float(value) for value in values if re.fullmatch(r"[-+0-9.eE]+", value)]
            found[match[1]] = numbers if numbers else values
    return found


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_centring_widths_and_fbq_read_back(tmp_path):
    found = run_bench(tmp_path, [divider(11, errors=(40e-12, -60e-12), wide_errors=(70e-12, 90e-12)),
                                 divider(13, errors=(-60e-12, 40e-12)),
                                 divider(15, errors=(25e-12, 30e-12), width=0.9, lead=2.0)])
    assert found["meas_failures"] == [0]
    assert found["refdiv_delay"][0] == pytest.approx(150, abs=1)
    assert found["fb_delay_r15"][0] == pytest.approx(300, abs=1)
    assert found["nwin_error_r11"] == pytest.approx([40, -60], abs=1)
    assert found["nwin_error_r13"] == pytest.approx([-60, 40], abs=1)
    assert found["nwin_worst_r11"][0] == pytest.approx(-60, abs=1)
    assert found["nwin_worst_r13"][0] == pytest.approx(-60, abs=1)
    assert found["nwin_worst_r15"][0] == pytest.approx(30, abs=1)
    assert found["nwin_width_r11"] == pytest.approx([0.95, 0.95], abs=0.002)
    assert found["nwin_width_r15"] == pytest.approx([0.9, 0.9], abs=0.002)
    assert found["win_error_r11"] == pytest.approx([70, 90], abs=1)
    assert found["win_width_r13"] == pytest.approx([2, 2], abs=0.002)
    assert found["fbq_lead_r11"][0] == pytest.approx(1.5, abs=0.01)
    assert found["fbq_lead_r15"][0] == pytest.approx(2.0, abs=0.01)
    assert found["fbq_duty_r13"][0] == pytest.approx(50, abs=0.2)
    assert found["power_r15_f750"][0] == pytest.approx(1.8, rel=0.01)
    # the ideal fb keeps its 20 ns period while the sweep moves the clock
    assert found["div_r11_f450"][0] == pytest.approx(9, abs=0.01)
    assert found["div_r15_f900"][0] == pytest.approx(18, abs=0.01)


def test_window_edges_are_given_from_fb(tmp_path):
    found = run_bench(tmp_path, [divider(ratio) for ratio in (11, 13, 15)])
    cycle = 20e-9 / 15 * 1e12
    on1, off1, on2, off2 = found["nwin_edges_r15"]
    assert on1 == pytest.approx(-150 - 0.475 * cycle, abs=1)
    assert off1 == pytest.approx(-150 + 0.475 * cycle, abs=1)
    assert on2 == pytest.approx(-150 + 10000 - 0.475 * cycle, abs=1)
    assert off2 == pytest.approx(-150 + 10000 + 0.475 * cycle, abs=1)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_an_extra_narrow_pulse_fails(tmp_path):
    found = run_bench(tmp_path, [divider(11, extra=True), divider(13), divider(15)])
    assert found["nwin_r11"] == ["misplaced"]
    assert found["meas_failures"][0] >= 1


def test_a_missing_window_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_bench(tmp_path, [divider(11), divider(13), divider(15, narrow=False) + ["vn15 nwin15 0 0"]])


def test_a_missing_fb_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_bench(tmp_path, [divider(11), divider(13), divider(15, fb=False)])
