# ==============================================================================
# test_noise.py  known-answer and bad-input tests for noise.py
# ==============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nonivo import noise
from nonivo.measure import MeasureError, read_wrdata
from nonivo.ngspice import Corner, SimulationError
from nonivo.noise import (
    NoiseError,
    kick_schedule,
    phase_steps,
    ramp_timing,
    ring_circuit,
    ring_phase_noise,
    split_spectrum,
    ssb_dbc,
    worst_side,
)

CASES = Path(__file__).parent / "cases"

F0      = 750e6
PERIOD  = 1 / F0
STEP    = 2e-12
Q_MAX   = 1e-13
CHARGE  = 2e-15
KT      = 1.380649e-23 * 300.15


def exact(value, rel):
    """pytest.approx without its 1e-12 absolute floor, which would pass any noise density."""
    return pytest.approx(value, rel=rel, abs=0)


# ------------------------------------------------------------------------------
# Synthetic ring
# ------------------------------------------------------------------------------

def isf(phase):
    return 0.3 + np.cos(phase) - 0.4 * np.sin(2 * phase)


def kicked_ring(times, drift=0.0):
    """Four differential stages whose phase steps by CHARGE / Q_MAX * isf at each kick.

    drift is a slow rise of the frequency in Hz/s, as a ring shows while its
    bias settles.
    """
    t = np.arange(0.0, times[-1] + 9 * PERIOD, STEP)
    theta = 2 * np.pi * (F0 * t + 0.5 * drift * t ** 2) + 0.2
    steps = []
    for kick in times:
        phase = np.interp(kick, t, theta)
        step = CHARGE / Q_MAX * isf(phase)
        theta = theta + step * (t >= kick)
        steps.append((np.mod(phase, 2 * np.pi), step))
    wave = {"time": t}
    for stage in range(4):
        wave[f"v(p{stage})"] = 0.9 + 0.6 * np.sin(theta - stage * np.pi / 4)
        wave[f"v(n{stage})"] = 0.9 - 0.6 * np.sin(theta - stage * np.pi / 4)
    return wave, np.array(steps)


@pytest.mark.parametrize("drift", [0.0, 2e13])
def test_phase_steps_known_isf(drift):
    times = kick_schedule(5 * PERIOD + 0.3e-12, PERIOD, kicks=12)
    wave, truth = kicked_ring(times, drift)
    phases, steps = phase_steps(wave, times, PERIOD)
    assert phases == pytest.approx(truth[:, 0], abs=2e-3)
    assert steps == pytest.approx(truth[:, 1], abs=2e-3 * CHARGE / Q_MAX)


def test_phase_steps_sign():
    times = kick_schedule(5 * PERIOD, PERIOD, kicks=4)
    wave, truth = kicked_ring(times)
    _, steps = phase_steps(wave, times, PERIOD)
    assert np.all(np.sign(steps) == np.sign(truth[:, 1]))


def test_phase_steps_bad_inputs():
    times = kick_schedule(5 * PERIOD, PERIOD, kicks=3)
    wave, _ = kicked_ring(times)
    with pytest.raises(NoiseError, match="too close"):
        phase_steps(wave, [times[0], times[0] + 2 * PERIOD], PERIOD)
    with pytest.raises(NoiseError, match="too few crossings"):
        phase_steps(wave, [wave["time"][-1] - PERIOD], PERIOD)
    partial = {key: value for key, value in wave.items() if key != "v(n3)"}
    with pytest.raises(NoiseError, match="v\\(n3\\)"):
        phase_steps(partial, times, PERIOD)
    with pytest.raises(NoiseError, match="rising"):
        phase_steps(wave, times[::-1], PERIOD)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_nan.txt")


# ------------------------------------------------------------------------------
# Phase noise from the ISF
# ------------------------------------------------------------------------------

PHASES = np.linspace(0, 2 * np.pi, 40, endpoint=False)


def test_white_noise_known_ssb():
    # Gamma = cos, so Gamma_rms^2 = 1/2, and L = Gamma_rms^2 S_i / (8 pi^2 f^2 q_max^2)
    white = np.full(PHASES.size, 1e-22)
    h2, h3 = ring_phase_noise(PHASES, np.cos(PHASES) / Q_MAX, PHASES, white, 0 * white, nodes=1)
    assert h3 == 0
    expected = 10 * math.log10(0.5 * 1e-22 / (8 * math.pi ** 2 * 1e12 * Q_MAX ** 2))
    assert ssb_dbc(h2, h3, 1e6) == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(-101.98, abs=0.01)

    h2_ring, _ = ring_phase_noise(PHASES, np.cos(PHASES) / Q_MAX, PHASES, white, 0 * white)
    assert h2_ring == exact(8 * h2, 1e-9)


def test_white_noise_sees_the_effective_isf():
    # noise only while cos > 0 halves the product's mean square
    fine = np.linspace(0, 2 * np.pi, 400, endpoint=False)
    h2_full, _ = ring_phase_noise(fine, np.cos(fine) / Q_MAX, PHASES, np.full(40, 1e-22),
                                  np.zeros(40), nodes=1)
    h2_half, _ = ring_phase_noise(fine, np.cos(fine) / Q_MAX, fine,
                                  1e-22 * (np.cos(fine) > 0), np.zeros(400), nodes=1)
    assert h2_half == exact(h2_full / 2, 0.02)


def test_flicker_through_the_isf_mean():
    flicker = np.full(PHASES.size, 1e-16)
    zero = np.zeros(PHASES.size)
    _, h3 = ring_phase_noise(PHASES, isf(PHASES) / Q_MAX, PHASES, zero, flicker, nodes=1)
    assert h3 == exact((0.3 / Q_MAX) ** 2 * 1e-16 / (4 * math.pi ** 2), 1e-6)

    # a symmetric ISF does not upconvert
    _, h3_cos = ring_phase_noise(PHASES, np.cos(PHASES) / Q_MAX, PHASES, zero, flicker, nodes=1)
    assert h3_cos < 1e-12 * h3

    # the same source at every node adds in amplitude, independent ones in power
    _, h3_own = ring_phase_noise(PHASES, isf(PHASES) / Q_MAX, PHASES, zero, flicker)
    _, h3_common = ring_phase_noise(PHASES, isf(PHASES) / Q_MAX, PHASES, zero, zero, flicker)
    assert h3_own == exact(8 * h3, 1e-6)
    assert h3_common == exact(64 * h3, 1e-6)


def test_ssb_adds_both_terms():
    assert ssb_dbc(2e2, 0, 1e6) == pytest.approx(-100.0, abs=1e-9)
    assert ssb_dbc(2e2, 2e8, 1e6) == pytest.approx(-100.0 + 10 * math.log10(2), abs=1e-9)
    with pytest.raises(NoiseError):
        ssb_dbc(0, 0, 1e6)


def test_phase_noise_bad_inputs():
    good = np.full(PHASES.size, 1e-22)
    with pytest.raises(NoiseError):
        ring_phase_noise(PHASES[:3], np.ones(3), PHASES, good, good)
    with pytest.raises(NoiseError):
        ring_phase_noise(PHASES, np.ones(PHASES.size), PHASES, -good, good)
    bad = good.copy()
    bad[5] = np.nan
    with pytest.raises(NoiseError):
        ring_phase_noise(PHASES, np.ones(PHASES.size), PHASES, bad, good)


# ------------------------------------------------------------------------------
# Spectra, pulse and pump
# ------------------------------------------------------------------------------

def test_split_spectrum():
    white, flicker = 1e-22, 1e-16
    at_flicker = white + flicker / 1e6
    at_white = white + flicker / 1e8
    found_white, found_flicker = split_spectrum(at_flicker, at_white, 1e6, 1e8)
    assert found_white == exact(white, 0.02)
    assert found_flicker == exact(flicker, 0.02)
    assert split_spectrum(1e-22, 1e-22, 1e6, 1e8) == (1e-22, 0.0)


@pytest.mark.parametrize("values", [(math.nan, 1e-22), (1e-20, math.inf), (-1e-20, 1e-22)])
def test_split_spectrum_rejects_garbage(values):
    with pytest.raises(NoiseError):
        split_spectrum(*values)


def test_split_spectrum_rejects_swapped_frequencies():
    with pytest.raises(NoiseError):
        split_spectrum(1e-20, 1e-22, 1e8, 1e6)


def test_ramp_timing_known_answer():
    # 100 uA for 1 ns with 1e-22 A^2/Hz: variance 5e-24 s^2, density 2 * 5e-24 / 100 MHz
    result = ramp_timing(100e-6, 1e-9, 1e-22, 0.0, 0.0, 0.0, 1e9)
    assert result["white"] == exact(1e-31, 1e-9)
    assert result["flicker"] == 0
    flicker = ramp_timing(100e-6, 1e-9, 0.0, 1e-16, 0.0, 1e-12, 1e9)
    assert flicker["flicker"] == exact(1e-26 + 1e-30, 1e-9)
    detector = ramp_timing(100e-6, 1e-9, 0.0, 0.0, (1e-12) ** 2, 0.0, 1e9)
    assert detector["white"] == exact(2e-24 / 1e8, 1e-9)


def test_ramp_timing_resistor_discharge():
    # dv/dt = -v / tau + i_n / C: the capacitor voltage's variance at the trip,
    # summed step by step, against the closed form that ramp_timing uses
    tau, duration, current, density, cap = 2e-9, 1e-9, 100e-6, 1e-22, 1e-12
    dt = duration / 200000
    variance = 0.0
    for _ in range(200000):
        variance = variance * (1 - dt / tau) ** 2 + density / 2 * dt / cap ** 2
    slope = current / cap
    expected = 2 * (variance / slope ** 2) / 100e6
    result = ramp_timing(current, duration, density, 0.0, 0.0, 0.0, 1e9, time_constant=tau)
    assert result["white"] == pytest.approx(expected, rel=1e-3)
    # a resistor forgets early noise, so the same ramp from a current source reads more
    source = ramp_timing(current, duration, density, 0.0, 0.0, 0.0, 1e9)
    assert source["white"] > 1.3 * result["white"]


@pytest.mark.parametrize("bad", [0.0, -2e-9, math.nan])
def test_ramp_timing_rejects_bad_time_constant(bad):
    with pytest.raises(NoiseError):
        ramp_timing(100e-6, 1e-9, 1e-22, 0.0, 0.0, 0.0, 1e9, time_constant=bad)


@pytest.mark.parametrize("bad", [0.0, -1e-4, math.nan])
def test_ramp_timing_rejects_bad_current(bad):
    with pytest.raises(NoiseError):
        ramp_timing(bad, 1e-9, 1e-22, 0.0, 0.0, 0.0, 1e9)


def test_worst_side_both_orders():
    loud = {"white": 2e-24, "flicker": 1e-18}
    quiet = {"white": 1e-24, "flicker": 1e-18}
    assert worst_side({"sink": loud, "source": quiet}) == "sink"
    assert worst_side({"source": quiet, "sink": loud}) == "sink"
    assert worst_side({"sink": quiet, "source": loud}) == "source"
    assert worst_side({"source": loud, "sink": quiet}) == "source"
    with pytest.raises(NoiseError):
        worst_side({})


# ------------------------------------------------------------------------------
# Logs and decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, error", [
    ("noise_points_missing.log", SimulationError),
    ("noise_points_nan.log",     NoiseError),
    ("noise_points_garbled.log", SimulationError),
])
def test_bad_points_log_fails(name, error):
    with pytest.raises(error):
        noise._point_spectra((CASES / name).read_text())


def test_points_log_reads():
    white, flicker, capacitance = noise._point_spectra((CASES / "noise_points_good.log").read_text())
    assert white == exact(np.full(noise.BIAS_POINTS, 1e-22), 1e-9)
    assert flicker == exact(np.full(noise.BIAS_POINTS, (1e-19 - 1e-22) * 1e6), 1e-9)
    assert capacitance == exact(np.full(noise.BIAS_POINTS, 9e-14), 1e-9)


def test_resistor_noise_current(tmp_path):
    """The deck lines of a noise point give 4kT/R for a held resistor."""
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    lines = ["* resistor noise", "vdd vdd 0 1.8", "r1 vdd a 10k", "vhold a 0 dc 0.5 ac 1",
             "hsense sense 0 vhold 1", ".options sparse", ".control", "set num_threads=1"]
    lines += noise._spectrum_lines("v(sense)", "vhold", ("low", "high"))
    lines += ["quit", ".endc", ".end"]
    deck = tmp_path / "resistor.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "SPARSE" in result.stdout + result.stderr
    from nonivo.ngspice import figures
    found = figures(result.stdout, ["low", "high"])
    assert found["low"] == exact(4 * KT / 10e3, 1e-3)
    assert found["high"] == exact(4 * KT / 10e3, 1e-3)


def ring_netlist(tmp_path, ports):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring " + " ".join(ports[:6]) + "\n+ " + " ".join(ports[6:])
                       + "\n.ends ring\n")
    return Corner("tt", 1.8, 27, str(tmp_path / "header.spice"), str(netlist), tmp_path)


RING_PORTS = ["vctrl", "biasn", "band0", "band1", "band2", "band3", "band4", "band5", "inj", "en",
              "ib", "p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3", "vdd", "vss"]


def test_ring_circuit_follows_the_ports(tmp_path):
    lines = ring_circuit(ring_netlist(tmp_path, RING_PORTS), 33, 0.95)
    bands = [line.split() for line in lines if line.startswith("vband")]
    assert [(words[1], float(words[3])) for words in bands] == [
        ("band0", 1.8), ("band1", 0.0), ("band2", 0.0), ("band3", 0.0), ("band4", 0.0), ("band5", 1.8)]
    ring = next(line for line in lines if line.startswith("xring"))
    wiring = {"ib": "ib_ring", "vss": "0"}
    assert ring.split()[1:] == [wiring.get(port, port) for port in RING_PORTS] + ["ring"]


def test_ring_circuit_rejects_unknown(tmp_path):
    with pytest.raises(SimulationError, match="outside"):
        ring_circuit(ring_netlist(tmp_path, RING_PORTS), 64, 0.95)
    with pytest.raises(SimulationError, match="trim"):
        ring_circuit(ring_netlist(tmp_path, RING_PORTS + ["trim"]), 1, 0.95)
    with pytest.raises(SimulationError, match="no subcircuit"):
        corner = ring_netlist(tmp_path, RING_PORTS)
        Path(corner.netlist).write_text("* empty\n")
        ring_circuit(corner, 1, 0.95)


STAGED = """\
.subckt stage inp inn outp outn bias tail vdd vss
.ends stage
.subckt ring vctrl biasn band0 p0 p1 p2 p3 n0 n1 n2 n3 vdd vss
xstage0 n3 p3 p0 n0 biasn ntail vdd vss stage
xstage1 p0 n0 p1 n1 biasn ntail vdd vss stage
xstage2 p1 n1 p2 n2 biasn ntail vdd vss stage
xstage3 p2 n2 p3 n3 biasn
+ ntail vdd vss stage
xone    hold ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends ring
"""


def test_shared_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAGED)
    assert noise.shared_nodes(netlist) == ["ntail"]
    netlist.write_text(STAGED.replace("xstage3", "* xstage3").replace("+ ntail", "* ntail"))
    assert noise.shared_nodes(netlist) == []


def test_shared_nodes_ignore_size_comments(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAGED.replace(" stage\n", " stage $ one of four equal stages\n"))
    assert noise.shared_nodes(netlist) == ["ntail"]


def test_shift_from_bias_known_answer():
    # 8 nodes, 1e13 rad/C, 1 uA more into every node: 8e7 rad/s
    change = np.full(PHASES.size, 1e-6)
    shift = noise.shift_from_bias(PHASES, np.full(PHASES.size, 1e13), PHASES, change)
    assert shift == exact(8e7 / (2 * math.pi), 1e-9)
    assert noise.shift_from_bias(PHASES, np.full(PHASES.size, 1e13), PHASES, -change) == exact(-shift, 1e-9)
    assert abs(noise.shift_from_bias(PHASES, np.cos(PHASES) * 1e13, PHASES, change)) < 1e-9 * shift


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(NoiseError, match="unknown corner"):
        noise.corner_by_name("nokit_hot", tmp_path)


# ------------------------------------------------------------------------------
# Corner estimate and its shared parts
# ------------------------------------------------------------------------------

def test_corner_noise_shares_ring_and_pulse_and_runs_the_pump_after(tmp_path, monkeypatch):
    import threading

    events, lock = [], threading.Lock()

    def part(name):
        def run(*arguments):
            with lock:
                events.append(name)
            return {"part": name}
        return run

    monkeypatch.setattr(noise, "ring_noise", part("ring"))
    monkeypatch.setattr(noise, "pulse_noise", part("pulse"))
    monkeypatch.setattr(noise, "pump_noise", part("pump"))
    corner = type("Corner", (), {"name": "tt"})()
    stored = {"ring_noise": {"part": "stored ring"}}
    asked = []

    def shared(name, arguments, compute):
        asked.append((name, arguments))
        return stored.get(name) or compute()

    report = noise.corner_noise(corner, 10, 0.9, 40, 5, tmp_path, shared)
    assert report["ring"] == {"part": "stored ring"}
    assert report["pulse"] == {"part": "pulse"} and report["pump"] == {"part": "pump"}
    assert sorted(asked) == [("pulse_noise", (40,)), ("ring_noise", (10, 0.9))]
    assert events == ["pulse", "pump"]

    events.clear()
    report = noise.corner_noise(corner, 10, 0.9, 40, 5, tmp_path)
    assert report["ring"] == {"part": "ring"}
    assert sorted(events[:2]) == ["pulse", "ring"] and events[2] == "pump"
