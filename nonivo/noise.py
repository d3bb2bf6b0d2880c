# ==============================================================================
# noise.py  ring, pulse and pump noise from kicks and .noise
# ==============================================================================

# ngspice has no periodic noise analysis and its devices are silent in
# transient, so every figure here is an estimate from simulated sensitivities
# and device noise, and is reported as one.

import argparse
import concurrent.futures
import json
import math
import pathlib
import re
import sys
import threading
import time

import numpy as np

from nonivo import codes, measure, ngspice
from nonivo.measure import MeasureError
from nonivo.ngspice import SimulationError

CORNERS = {                 # name: vdd (V), temperature (C), kit process section
    "tt":      (1.80,  27, "tt"),
    "ss_hot":  (1.71, 125, "ss"),
    "ff_cold": (1.89, -40, "ff"),
}
PROCESSES       = 2         # ngspice runs at once, one thread each
FLICKER_HZ      = 1e6       # flicker term matched here, mid jitter band
WHITE_HZ        = 100e6     # white level of the pump and the pulse
RING_WHITE_HZ   = 1e9       # white level of the ring nodes, above the bias filters
REFERENCE_HZ    = 100e6     # pulse edges a second

RING_NODES      = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")
STAGES          = 4
KICKS           = 32
KICK_CHARGE     = 2e-15     # C, about 3% of q_max at tt
KICK_SPACING    = 8         # ring cycles from one kick to the next
KICK_EDGE       = 0.01      # rise and fall of a kick, fraction of a cycle
SETTLE_CYCLES   = 2.5       # cycles after a kick left out of the phase fit
BEFORE_CYCLES   = 4         # cycles before a kick in the phase fit
STEPS_PER_CYCLE = 200
FASTEST_HZ      = 1.2e9     # sets the step of the free run, before the period is known
START_S         = 40e-9     # free run before the first kick
BIAS_POINTS     = 16
CAP_HZ          = 1e9       # node capacitance read from the admittance here
GRID            = 512       # phase grid of the combination
LINEARITY_LIMIT = 0.1       # half kick against full kick, share of the largest ISF
PHASE_GAP       = np.pi / 4 # largest phase left without a kick
BUMP_A          = 1e-6      # into biasn, checks the ISF against a frequency shift

_SLOTS = threading.BoundedSemaphore(PROCESSES)


class NoiseError(MeasureError):
    """A noise figure that cannot be trusted."""


def _run(deck, folder, name):
    with _SLOTS:
        return ngspice.run(deck, folder, name)


def corner_by_name(name, folder):
    """A kit corner outside sign-off: tt, ss_hot or ff_cold."""
    if name not in CORNERS:
        raise NoiseError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}")
    vdd, temp, process = CORNERS[name]
    return ngspice.kit_corner(pathlib.Path(folder) / name, name, vdd, temp, process)


# ------------------------------------------------------------------------------
# Spectra and conversions
# ------------------------------------------------------------------------------

def split_spectrum(at_flicker, at_white, f_flicker=FLICKER_HZ, f_white=WHITE_HZ):
    """White and flicker parts of S(f) = white + flicker / f from its values at two frequencies.

    white is the value at f_white and the flicker term makes up the rest at
    f_flicker. The kit's flicker noise falls more slowly than 1/f and the bias
    filters cut it above a few tens of MHz, so a 1/f line through both points
    would be wrong at one end or the other.
    """
    for value in (at_flicker, at_white):
        if not (math.isfinite(value) and value >= 0):
            raise NoiseError(f"noise density {value!r} is not a finite PSD")
    if not 0 < f_flicker < f_white:
        raise NoiseError("the two frequencies must be positive and ascending")
    return at_white, max(at_flicker - at_white, 0.0) * f_flicker


def ssb_dbc(h2, h3, offset):
    """L(f) in dBc/Hz from S_phi = h2 / f^2 + h3 / f^3."""
    density = h2 / offset ** 2 + h3 / offset ** 3
    if not density > 0:
        raise NoiseError("phase noise density is not positive")
    return 10 * math.log10(density / 2)


def _spectrum_lines(output, source, names, kind="onoise", frequencies=(FLICKER_HZ, WHITE_HZ)):
    """Control lines for the PSD of output at two frequencies, echoed under names."""
    low, high = names
    return [f"noise {output} {source} lin 2 {frequencies[0]:g} {frequencies[1]:g}",
            "setplot previous",
            f"let density = {kind}_spectrum^2",
            f"let {low} = density[0]",
            f"let {high} = density[1]",
            f'echo "{low} = $&{low}"',
            f'echo "{high} = $&{high}"']


def _grid():
    return np.linspace(0.0, 2 * np.pi, GRID, endpoint=False)


def _periodic(phases, values, grid):
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1 or phases.size < 4:
        raise NoiseError("at least four phase points with one value each are needed")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise NoiseError("phase points contain NaN or inf")
    return np.interp(grid, np.mod(phases, 2 * np.pi), values, period=2 * np.pi)


def ring_phase_noise(kick_phases, sensitivity, bias_phases, white, flicker, common=None,
                     nodes=len(RING_NODES)):
    """h2 and h3 of S_phi from the ISF and the noise current into one node.

    sensitivity is the phase step per unit charge (rad/C, the ISF over q_max)
    at kick_phases. white and flicker describe the short-circuit noise current
    into the same node, S_i = white + flicker / f in A^2/Hz, at bias_phases.
    Every node carries the same pattern shifted in phase. The white and
    flicker parts are independent from node to node, and the flicker part
    common (from the shared bias) is the same source at every node.
    """
    grid = _grid()
    gain = _periodic(kick_phases, sensitivity, grid)
    white = _periodic(bias_phases, white, grid)
    flicker = _periodic(bias_phases, flicker, grid)
    common = np.zeros_like(grid) if common is None else _periodic(bias_phases, common, grid)
    if np.any(white < 0) or np.any(flicker < 0) or np.any(common < 0):
        raise NoiseError("negative noise density")

    # white noise sees the rms of the effective ISF, flicker only its mean
    h2 = nodes * float(np.mean(gain ** 2 * white)) / (4 * np.pi ** 2)
    h3 = (nodes * float(np.mean(gain * np.sqrt(flicker))) ** 2
          + nodes ** 2 * float(np.mean(gain * np.sqrt(common))) ** 2) / (4 * np.pi ** 2)
    return h2, h3


def shift_from_bias(kick_phases, sensitivity, bias_phases, change, nodes=len(RING_NODES)):
    """Frequency shift in Hz when the current into every node changes by change(phase)."""
    grid = _grid()
    gain = _periodic(kick_phases, sensitivity, grid)
    return nodes * float(np.mean(gain * _periodic(bias_phases, change, grid))) / (2 * np.pi)


def ramp_timing(current, duration, current_white, current_flicker,
                edge_variance, detector_flicker, ramp_slope, edge_rate=REFERENCE_HZ,
                time_constant=math.inf):
    """Edge-time PSD of a ramp and threshold delay, white + flicker / f in s^2/Hz.

    The ramp current noise is integrated over the ramp. A bank discharged
    through a resistor forgets old noise with the time constant tau, so the
    ramp counts for tau / 2 (1 - exp(-2 duration / tau)), which is the duration
    itself when tau is infinite (a current source). The edge variance is then
    current_white * length / (2 current^2), with current the ramp's current at
    the trip. Edges are independent from one reference cycle to the next, and
    a white sequence of variance s^2 at edge_rate has the one-sided density
    2 s^2 / edge_rate. Flicker is slow against the ramp and passes as
    (duration / current)^2.
    """
    values = (current, duration, current_white, current_flicker, edge_variance,
              detector_flicker, ramp_slope, edge_rate)
    if not all(math.isfinite(value) for value in values) or math.isnan(time_constant):
        raise NoiseError("ramp figures contain NaN or inf")
    if current <= 0 or duration <= 0 or ramp_slope <= 0 or edge_rate <= 0 or time_constant <= 0:
        raise NoiseError("ramp current, duration, slope, edge rate and time constant must be positive")
    if min(current_white, current_flicker, edge_variance, detector_flicker) < 0:
        raise NoiseError("negative noise figure")
    length = duration
    if math.isfinite(time_constant):
        length = time_constant / 2 * -math.expm1(-2 * duration / time_constant)
    variance = current_white * length / (2 * current ** 2) + edge_variance
    white = 2 * variance / edge_rate
    flicker = current_flicker * (duration / current) ** 2 + detector_flicker / ramp_slope ** 2
    return {"white": white, "flicker": flicker}


def worst_side(sides, offset=1e6):
    """The side whose S(f) = white + flicker / f is larger at offset."""
    if not sides:
        raise NoiseError("no pump side measured")
    return max(sides, key=lambda side: sides[side]["white"] + sides[side]["flicker"] / offset)


# ------------------------------------------------------------------------------
# Impulse sensitivity from crossings
# ------------------------------------------------------------------------------

def _stage_edges(wave, stage):
    try:
        p, n = wave[f"v(p{stage})"], wave[f"v(n{stage})"]
    except KeyError as error:
        raise NoiseError(f"waveform lacks {error.args[0]}") from error
    return measure.crossings(wave["time"], p - n, 0.0, "rise")


def ring_period(wave, t0, t1):
    """Mean period in s of the stage-0 rising crossings inside [t0, t1]."""
    return 1.0 / measure.frequency(wave["time"], wave["v(p0)"] - wave["v(n0)"], 0.0, t0, t1)


def phase_steps(wave, kick_times, period, stages=STAGES):
    """Phase of the ring at each kick and the phase step the kick caused.

    Rising crossings of every stage before and after each kick are fitted with
    one period, one offset a stage, one step and one slow drift of the period.
    The phase is 0 at the rising crossing of p0 - n0 and the step is positive
    when the ring moves ahead.
    """
    edges = [_stage_edges(wave, stage) for stage in range(stages)]
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.ndim != 1 or kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise NoiseError("kick times must be a rising list")
    gaps = np.diff(kick_times)
    if gaps.size and gaps.min() < (SETTLE_CYCLES + 3) * period:
        raise NoiseError("kicks too close for the phase to settle between them")

    phases, steps = [], []
    for index, kick in enumerate(kick_times):
        end = kick_times[index + 1] if index + 1 < kick_times.size else math.inf
        rows, times = [], []
        for stage, stage_edges in enumerate(edges):
            # Cycles are counted along the crossings, not rounded from time,
            # because a crossing half a cycle from the kick would round either way.
            near = stage_edges[(stage_edges > kick - BEFORE_CYCLES * period) & (stage_edges < end)]
            spacing = np.diff(near)
            if near.size and np.any((spacing < 0.8 * period) | (spacing > 1.2 * period)):
                raise NoiseError(f"stage {stage} skips or repeats a crossing near {kick:g} s")
            count = np.arange(near.size) - np.count_nonzero(near < kick)
            before = near < kick
            after = near > kick + SETTLE_CYCLES * period
            if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
                raise NoiseError(f"too few crossings of stage {stage} around the kick at {kick:g} s")
            for edge, cycle, flag in zip(near, count, after):
                if not (edge < kick or flag):
                    continue
                row = np.zeros(stages + 3)
                row[stage] = 1.0
                row[stages] = cycle
                row[stages + 1] = float(flag)
                row[stages + 2] = ((edge - kick) / period) ** 2
                rows.append(row)
                times.append(edge - kick)
        solution, *_ = np.linalg.lstsq(np.array(rows), np.array(times), rcond=None)
        fitted_period, shift = solution[stages], solution[stages + 1]
        if not 0.9 * period < fitted_period < 1.1 * period:
            raise NoiseError(f"crossings around the kick at {kick:g} s do not fit one period")
        phases.append(np.mod(-2 * np.pi * solution[0] / fitted_period, 2 * np.pi))
        steps.append(-2 * np.pi * shift / fitted_period)
    return np.array(phases), np.array(steps)


def kick_schedule(first, period, kicks=KICKS, spacing=KICK_SPACING):
    """Kick times that walk once round the cycle."""
    return first + np.arange(kicks) * (spacing * period + period / kicks)


def kick_source(times, charges, period):
    """PWL current into the kicked node, one triangle of the given charge at each time."""
    edge = KICK_EDGE * period
    points = [(0.0, 0.0)]
    for centre, charge in zip(times, charges):
        points += [(centre - edge, 0.0), (centre, charge / edge), (centre + edge, 0.0)]
    text = " ".join(f"{t:.6e} {i:.6e}" for t, i in points)
    return f"ikick    0  p0  pwl({text})"


# ------------------------------------------------------------------------------
# Ring decks
# ------------------------------------------------------------------------------

def subcircuit_ports(netlist, name):
    """Port names of one subcircuit in a netlist file."""
    text = pathlib.Path(netlist).read_text()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"{netlist} has no subcircuit {name}")
    return match.group(1).split()


def shared_nodes(netlist, name="ring"):
    """Internal nodes of a subcircuit that every one of its repeated stages shares.

    These carry the stages' common bias, so their noise reaches every node
    of the ring at once.
    """
    text = re.sub(r"\$.*", "", pathlib.Path(netlist).read_text())
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError(f"{netlist} has no subcircuit {name}")
    ports = set(match.group(1).split())
    instances = [line.split() for line in match.group(2).splitlines()
                 if line[:1].lower() == "x" and "=" not in line]
    shared = set()
    for model in {words[-1] for words in instances}:
        stages = [set(words[1:-1]) for words in instances if words[-1] == model]
        if len(stages) >= STAGES:
            shared |= set.intersection(*stages) - ports - {"0"}
    return sorted(shared)


def ring_circuit(corner, band, vctrl):
    """Ring with bias, tune and its four slicers, band and vctrl applied."""
    ports = subcircuit_ports(corner.netlist, "ring")
    bits = sorted(int(port[4:]) for port in ports if re.fullmatch(r"band\d+", port))
    if not bits or bits != list(range(len(bits))):
        raise SimulationError(f"ring band ports are not band0..bandN: {ports}")
    if not 0 <= band < 2 ** len(bits):
        raise SimulationError(f"band {band} is outside 0..{2 ** len(bits) - 1}")
    wiring = {"ib": "ib_ring", "vss": "0"}
    known = {"vctrl", "biasn", "inj", "en", "ib", "vdd", "vss", *RING_NODES}
    strange = [port for port in ports if port not in known and not re.fullmatch(r"band\d+", port)]
    if strange:
        raise SimulationError(f"ring has ports this deck does not wire: {', '.join(strange)}")

    vdd = corner.vdd
    lines = ngspice.header_lines(corner) + [
        f"vdd      vdd    0  {vdd:g}",
        f"vctrl    vctrl  0  {vctrl:.4f}",
        f"ven      en_s   0  pulse(0 {vdd:g} 1n 60p 60p 1 2)",
        "ren      en_s   en 100",
        f"vbiasen  bias_en 0 {vdd:g}",
        "vinj     inj    0  0",
    ]
    for bit in bits:
        lines.append(f"vband{bit}   band{bit}  0  {vdd if (band >> bit) & 1 else 0:g}")
    lines += [
        "xbias    bias_en ib_tune ib0 ib1 ib2 ib3 ib_spare ib_ring vdd 0 bias",
        "xtune    vctrl biasn ib_tune vdd 0 tune",
        "xring    " + " ".join(wiring.get(port, port) for port in ports) + " ring",
        "xd2s0    p0 n0 out0 ib0 vdd 0 d2s",
        "xd2s1    p1 n1 out1 ib1 vdd 0 d2s",
        "xd2s2    p2 n2 out2 ib2 vdd 0 d2s",
        "xd2s3    p3 n3 out3 ib3 vdd 0 d2s",
        "cout1    out1   0  20f",
        "cout3    out3   0  20f",
        "rspare   ib_spare 0 50k",
    ]
    return lines


def _transient(corner, lines, period, stop, folder, name, extra=()):
    step = period / STEPS_PER_CYCLE
    nodes = " ".join(f"v({node})" for node in RING_NODES + tuple(extra))
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
               f"wrdata {name}.txt {nodes}", "quit", ".endc", ".end"]
    _run("\n".join([f"* ring {name}"] + lines + control) + "\n", folder, name)
    return measure.read_wrdata(pathlib.Path(folder) / f"{name}.txt")


def _held_ring(corner, band, vctrl, levels, held=None, extra=()):
    lines = ring_circuit(corner, band, vctrl)
    lines = [line for line in lines if not line.startswith("ven")]
    lines.append(f"ven      en_s   0  {corner.vdd:g}")
    for node in RING_NODES:
        ac = " ac 1" if node == "p0" else ""
        lines.append(f"vh{node:<6} {node:<4} 0  dc {levels[0][node]:.5f}{ac}")
    for index, (node, level) in enumerate((held or {}).items()):
        lines.append(f"vquiet{index}  {node} 0  dc {level:.5f}")
    return lines + list(extra)


def noise_points_deck(corner, band, vctrl, levels, held=None):
    """.noise and admittance of p0 with every ring node held at each row of levels.

    held maps the shared bias nodes to voltages at which sources hold them,
    which keeps the bias noise out.
    """
    lines = _held_ring(corner, band, vctrl, levels, held,
                       ["hsense   sense  0  vhp0 1", ".options sparse"])
    control = [".control", "set num_threads=1"]
    for index, row in enumerate(levels):
        control += [f"alter vh{node} dc={row[node]:.5f}" for node in RING_NODES]
        control += _spectrum_lines("v(sense)", "vhp0", (f"flicker{index}", f"white{index}"),
                                   frequencies=(FLICKER_HZ, RING_WHITE_HZ))
        control += [
            f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
            f"let cap = imag(-i(vhp0)) / (2 * pi * {CAP_HZ:g})",
            f'echo "cap{index} = $&cap"',
            "destroy all",
        ]
    control += ["quit", ".endc", ".end"]
    return "\n".join(["* ring noise points"] + lines + control) + "\n"


def bump_points_deck(corner, band, vctrl, levels):
    """Current into p0 at each row of levels, without and with the biasn bump."""
    lines = _held_ring(corner, band, vctrl, levels, extra=["ibump    0  biasn  dc 0"])
    control = [".control", "set num_threads=1"]
    for index, row in enumerate(levels):
        control += [f"alter vh{node} dc={row[node]:.5f}" for node in RING_NODES]
        for name, current in (("calm", 0.0), ("bumped", BUMP_A)):
            control += [f"alter ibump dc={current:g}", "op", "let into = i(vhp0)",
                        f'echo "{name}{index} = $&into"']
    control += ["quit", ".endc", ".end"]
    return "\n".join(["* ring bias bump points"] + lines + control) + "\n"


def _point_spectra(log):
    names = [f"{kind}{index}" for index in range(BIAS_POINTS) for kind in ("flicker", "white", "cap")]
    found = ngspice.figures(log, names)
    parts = [split_spectrum(found[f"flicker{index}"], found[f"white{index}"], FLICKER_HZ, RING_WHITE_HZ)
             for index in range(BIAS_POINTS)]
    white = np.array([part[0] for part in parts])
    flicker = np.array([part[1] for part in parts])
    capacitance = np.array([found[f"cap{index}"] for index in range(BIAS_POINTS)])
    return white, flicker, capacitance


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def ring_noise(corner, band, vctrl, folder, workers=PROCESSES):
    """Free-running ring phase noise at (band, vctrl) from kicks and .noise.

    Returns h2 (rad^2 Hz) and h3 (rad^2 Hz^2) of the one-sided
    S_phi(f) = h2 / f^2 + h3 / f^3, f0 (Hz), L(1 MHz) in dBc/Hz and the
    figures behind them.
    """
    folder = pathlib.Path(folder)
    started = time.monotonic()

    # free run for the period and the node voltages round one cycle
    # The extracted ring is flat, so the stages' shared nets are named from the
    # schematic. Extraction keeps the names of the ring's own nets.
    schematic = pathlib.Path(ngspice.repository_path("cells")) / "ring.spice"
    bias_nodes = ("biasn", "ib_ring") + tuple(f"xring.{node}" for node in shared_nodes(schematic))
    free = _transient(corner, ring_circuit(corner, band, vctrl), 1.0 / FASTEST_HZ, START_S, folder,
                      "free", extra=bias_nodes)
    period = ring_period(free, 0.5 * START_S, START_S)
    rises = _stage_edges(free, 0)
    last = rises[rises < START_S - period][-1]
    bias_times = last + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    bias_phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    levels = [{node: float(np.interp(t, free["time"], free[f"v({node})"])) for node in RING_NODES}
              for t in bias_times]
    held = {node: float(np.mean(free[f"v({node})"][free["time"] > last])) for node in bias_nodes}
    swing = float(np.ptp(free["v(p0)"][free["time"] > 0.5 * START_S]))

    # kicks round the cycle, and the first kick again at half charge in its own run
    first = last + period * (BEFORE_CYCLES + 0.5 / KICKS)
    times = kick_schedule(first, period)
    circuit = ring_circuit(corner, band, vctrl)
    kicked_lines = circuit + [kick_source(times, np.full(times.size, KICK_CHARGE), period)]
    half_lines = circuit + [kick_source(times[:1], [KICK_CHARGE / 2], period)]

    with concurrent.futures.ThreadPoolExecutor(max(1, min(workers, PROCESSES))) as pool:
        kicked_job = pool.submit(_transient, corner, kicked_lines, period,
                                 times[-1] + KICK_SPACING * period, folder, "kicked")
        half_job = pool.submit(_transient, corner, half_lines, period,
                               times[0] + KICK_SPACING * period, folder, "half")
        full_job = pool.submit(_run, noise_points_deck(corner, band, vctrl, levels), folder, "points")
        quiet_job = pool.submit(_run, noise_points_deck(corner, band, vctrl, levels, held),
                                folder, "quiet")
        bumped_job = pool.submit(_transient, corner, circuit + [f"ibump    0  biasn  dc {BUMP_A:g}"],
                                 period, START_S, folder, "bumped")
        bump_job = pool.submit(_run, bump_points_deck(corner, band, vctrl, levels), folder, "bump")
        kicked, half, bumped = kicked_job.result(), half_job.result(), bumped_job.result()
        full_log, quiet_log, bump_log = full_job.result(), quiet_job.result(), bump_job.result()

    # impulse sensitivity
    phases, steps = phase_steps(kicked, times, period)
    sensitivity = steps / KICK_CHARGE
    _, half_step = phase_steps(half, times[:1], period)
    largest = float(np.max(np.abs(sensitivity)))
    linearity = abs(half_step[0] / (KICK_CHARGE / 2) - sensitivity[0]) / largest
    if linearity > LINEARITY_LIMIT:
        raise NoiseError(f"half kick differs by {linearity:.1%} of the largest ISF, kicks not linear")
    gaps = np.diff(np.sort(np.concatenate((phases, [np.min(phases) + 2 * np.pi]))))
    if gaps.max() > PHASE_GAP:
        raise NoiseError(f"kicks leave {gaps.max():.2f} rad of the cycle unsampled")

    # noise into p0, ring devices alone and with the shared bias
    white, flicker, capacitance = _point_spectra(full_log)
    _, quiet_flicker, _ = _point_spectra(quiet_log)
    common = np.maximum(flicker - quiet_flicker, 0.0)
    node_cap = float(np.mean(capacitance))
    if not node_cap > 0:
        raise NoiseError("node capacitance of p0 is not positive")

    h2, h3 = ring_phase_noise(phases, sensitivity, bias_phases, white, quiet_flicker, common)

    # the same ISF and frozen points must predict the shift a biasn bump causes
    found = ngspice.figures(bump_log, [f"{name}{index}" for index in range(BIAS_POINTS)
                                       for name in ("calm", "bumped")])
    change = np.array([found[f"bumped{index}"] - found[f"calm{index}"] for index in range(BIAS_POINTS)])
    predicted = shift_from_bias(phases, sensitivity, bias_phases, change)
    simulated = 1.0 / ring_period(bumped, 0.5 * START_S, START_S) - 1.0 / period
    if simulated == 0 or not 0.5 < predicted / simulated < 2.0:
        raise NoiseError(f"a biasn bump moves the ring {simulated:.4g} Hz, "
                         f"the ISF predicts {predicted:.4g} Hz")
    q_max = node_cap * swing
    isf = sensitivity * q_max
    order = np.argsort(phases)
    return {
        "h2": h2,
        "h3": h3,
        "f0": 1.0 / period,
        "l1mhz_dbc": ssb_dbc(h2, h3, 1e6),
        "corner_hz": h3 / h2 if h2 > 0 else math.inf,
        "isf_rms": float(np.sqrt(np.mean(_periodic(phases, isf, _grid()) ** 2))),
        "isf_mean": float(np.mean(_periodic(phases, isf, _grid()))),
        "isf_phase": [float(value) for value in phases[order]],
        "isf": [float(value) for value in isf[order]],
        "q_max": q_max,
        "node_cap": node_cap,
        "swing": swing,
        "kick_charge": KICK_CHARGE,
        "linearity": linearity,
        "bias_phase": [float(value) for value in bias_phases],
        "white": [float(value) for value in white],
        "flicker": [float(value) for value in quiet_flicker],
        "common": [float(value) for value in common],
        "bump_check_hz": [simulated, predicted],
        "seconds": time.monotonic() - started,
        "method": (f"Estimate. The ISF comes from {KICKS} charge kicks on p0 in one transient, "
                   "and a half kick checks that the kicks are linear. The noise current into p0 "
                   f"comes from .noise at {BIAS_POINTS} frozen points of the cycle, white at "
                   f"{RING_WHITE_HZ:.0e} Hz and flicker matched at {FLICKER_HZ:.0e} Hz. The eight "
                   "nodes are taken alike, the ring devices independent from node to node and the "
                   "shared bias common to all. Flicker is upconverted through the ISF mean. A "
                   "biasn bump checks the ISF against a simulated frequency shift."),
    }


# ------------------------------------------------------------------------------
# Pulse
# ------------------------------------------------------------------------------

def pulse_circuit(corner, code, edge=None):
    """Pulse cell with the reference drive and load of its development bench."""
    if not 0 <= code < codes.DELAY_CODES:
        raise SimulationError(f"pulse code {code} is outside 0..{codes.DELAY_CODES - 1}")
    vdd = corner.vdd
    reference = edge or f"pulse(0 {vdd:g} 2n 80p 80p 4.92n 10n)"
    lines = ngspice.header_lines(corner) + [
        f"vdd      vdd    0  {vdd:g}",
        f"vref     ref_s  0  {reference}",
        "rref     ref_s  ref 200",
        "cref     ref    0  35f",
        f"ven      en     0  {vdd:g}",
        f"vwin     win    0  {vdd:g}",
    ]
    for bit in range(codes.DELAY_BITS):
        lines += [f"vc{bit}      c{bit}_s   0  {vdd if (code >> bit) & 1 else 0:g}",
                  f"rc{bit}      c{bit}_s   code{bit} 1k"]
    lines += [
        "xdut     ref code0 code1 code2 code3 code4 code5 code6 code7 en win win 0 inj vdd 0 pulse",
        "cinj     inj    0  25f",
    ]
    return lines


def pulse_noise(corner, code, folder):
    """Edge-time noise of the injection pulse, S_t = white + flicker / f in s^2/Hz.

    The ramp is timed in a transient: the bank falls from vdd through the
    resistor once ref rises, and the common-gate detector pulls sensed down
    against its mirrored pull-up as the ramp passes the divider's level.
    .noise then runs with the ramp held where the detector turns and the
    discharge path on, for the current noise into the ramp and the detector's
    noise at sensed, which carries the noise of the divider, the replica and
    the mirror too.
    """
    folder = pathlib.Path(folder)
    started = time.monotonic()
    vdd, half = corner.vdd, corner.vdd / 2

    # ramp of the second reference edge
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "tran 2p 24n 10n 2p",
               "wrdata ramp.txt v(ref) v(xdut.ramp) v(xdut.sensed)",
               "quit", ".endc", ".end"]
    _run("\n".join(["* pulse ramp"] + pulse_circuit(corner, code) + control) + "\n", folder, "ramp")
    wave = measure.read_wrdata(folder / "ramp.txt")
    t = wave["time"]
    starts = measure.crossings(t, wave["v(ref)"], half, "rise")
    if starts.size == 0:
        raise NoiseError("the ramp did not start")
    trips = measure.crossings(t, wave["v(xdut.sensed)"], half, "fall")
    trips = trips[trips > starts[0]]
    if trips.size == 0:
        raise NoiseError("the detector did not trip after the ramp started")
    trip_time = trips[0]
    duration = trip_time - starts[0]
    middle = t[:-1] + np.diff(t) / 2
    ramp_slope = -float(np.interp(trip_time, middle, np.diff(wave["v(xdut.ramp)"]) / np.diff(t)))
    edge_slope = -float(np.interp(trip_time, middle, np.diff(wave["v(xdut.sensed)"]) / np.diff(t)))
    if not (ramp_slope > 0 and edge_slope > 0):
        raise NoiseError("ramp or detector output runs the wrong way at the trip")
    # the bank discharges through the resistor, v / (-dv/dt) at the trip
    ramp_at_trip = float(np.interp(trip_time, t, wave["v(xdut.ramp)"]))
    time_constant = ramp_at_trip / ramp_slope

    # Held ramp. A source on the cell's internal node stands in for the charge
    # the ramp holds, so .noise sees the discharge path on. The current noise
    # is read at the ramp's level at the trip; the detector is read where it
    # turns in dc, since in the transient it trips on the charge that sensed
    # loses, below that level. edge is held low, because the regenerative
    # pull-down on sensed would otherwise latch the dc sweep. g_b is held low,
    # because with ref held high the gate latch is bistable in dc, and at
    # ff_cold the operating point settled with the ramp switch off.
    lines = pulse_circuit(corner, code, edge=f"{vdd:g}") + [
        f"vramp    xdut.ramp 0 dc {half:g} ac 1",
        "vedge    xdut.edge 0 0",
        "vgate    xdut.g_b 0 0",
        "hsense   sense  0  vramp 1",
        f".nodeset v(xdut.hold)={vdd:g} v(xdut.g)={vdd:g}",
        ".options sparse",
    ]
    control = [".control", "set num_threads=1",
               "let crossing = -1",
               f"dc vramp 0 {vdd:g} 0.002",
               f"meas dc crossing when v(xdut.sensed)={half:g} rise=1",
               'echo "trip = $&crossing"',
               f"alter vramp dc={ramp_at_trip:.6g}",
               "op",
               "let current = -i(vramp)",
               "let tail = v(xdut.tail_n)",
               'echo "current = $&current"',
               'echo "tail = $&tail"']
    control += _spectrum_lines("v(sense)", "vramp", ("ilow", "ihigh"))
    control += ["alter vramp dc=$&crossing", "op"]
    control += _spectrum_lines("v(xdut.sensed)", "vramp", ("vlow", "vhigh"), kind="inoise")
    control += ["noise v(xdut.sensed) vramp dec 10 1e6 1e11",
                "let edge_rms = onoise_total",
                'echo "edge_rms = $&edge_rms"',
                "quit", ".endc", ".end"]
    log = _run("\n".join(["* pulse noise"] + lines + control) + "\n", folder, "pulse_noise")
    found = ngspice.figures(log, ["trip", "current", "tail", "ilow", "ihigh",
                                  "vlow", "vhigh", "edge_rms"])
    if not 0 < found["trip"] < vdd:
        raise NoiseError("the detector trip point was not found")
    if found["tail"] > 0.1 * vdd or found["current"] <= 0:
        raise NoiseError("the discharge path is off at the held bias point")

    current_white, current_flicker = split_spectrum(found["ilow"], found["ihigh"])
    _, detector_flicker = split_spectrum(found["vlow"], found["vhigh"])
    edge_variance = (found["edge_rms"] / edge_slope) ** 2
    result = ramp_timing(found["current"], duration, current_white, current_flicker,
                         edge_variance, detector_flicker, ramp_slope, time_constant=time_constant)
    result.update({
        "unit": "s^2/Hz",
        "ramp_s": duration,
        "ramp_time_constant_s": time_constant,
        "ramp_current_a": found["current"],
        "ramp_slope_v_per_s": ramp_slope,
        "ramp_at_trip_v": ramp_at_trip,
        "trip_v": found["trip"],
        "detector_rms_s": math.sqrt(edge_variance),
        "edge_rms_s": math.sqrt(result["white"] * REFERENCE_HZ / 2),
        "seconds": time.monotonic() - started,
        "method": ("Estimate. The ramp current noise is integrated over the resistor discharge and "
                   "the detector's output noise is divided by its edge slope, both from .noise with "
                   "the ramp held where the detector turns."),
    })
    return result


# ------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------

SIDES = {                   # up, upb, dn, dnb
    "sink":   (1, 0, 0, 1),     # up asserted, vctrl pulled down
    "source": (0, 1, 1, 0),     # dn asserted, vctrl pulled up
}


def pump_noise(corner, code, vctrl, folder):
    """Current noise into vctrl with one side on, S_i = white + flicker / f in A^2/Hz.

    The worse side at 1 MHz is returned, both sides are listed under "sides".
    """
    if not 0 <= code < 16:
        raise SimulationError(f"pump code {code} is outside 0..15")
    folder = pathlib.Path(folder)
    started = time.monotonic()
    vdd = corner.vdd
    lines = ngspice.header_lines(corner) + [
        f"vdd      vdd    0  {vdd:g}",
        f"vbiasen  bias_en 0 {vdd:g}",
        "xbias    bias_en ib0 ib1 ib2 ib3 ib_pump ib5 ib6 vdd 0 bias",
        "rspare0  ib0 0 50k", "rspare1  ib1 0 50k", "rspare2  ib2 0 50k",
        "rspare3  ib3 0 50k", "rspare5  ib5 0 50k", "rspare6  ib6 0 50k",
        f"ven      en     0  {vdd:g}",
        "vpre     pre    0  0",
    ]
    for bit in range(4):
        lines.append(f"vcode{bit}   code{bit}  0  {vdd if (code >> bit) & 1 else 0:g}")
    for name in ("up", "upb", "dn", "dnb"):
        lines += [f"v{name:<7} {name}_s  0  0", f"r{name:<7} {name}_s  {name}  1k"]
    lines += [
        "xpump    up upb dn dnb code0 code1 code2 code3 en pre vctrl ib_pump vdd 0 pump",
        f"vforce   vctrl  0  dc {vctrl:.4f} ac 1",
        "hsense   sense  0  vforce 1",
        ".options sparse",
    ]
    control = [".control", "set num_threads=1"]
    for side, levels in SIDES.items():
        control += [f"alter v{name} dc={vdd * level:g}"
                    for name, level in zip(("up", "upb", "dn", "dnb"), levels)]
        control += ["op", "let current = i(vforce)", f'echo "{side}_current = $&current"']
        control += _spectrum_lines("v(sense)", "vforce", (f"{side}_low", f"{side}_high"))
        control += ["destroy all"]
    control += ["quit", ".endc", ".end"]
    log = _run("\n".join(["* pump noise"] + lines + control) + "\n", folder, "pump_noise")
    names = [f"{side}_{kind}" for side in SIDES for kind in ("current", "low", "high")]
    found = ngspice.figures(log, names)

    sides = {}
    for side in SIDES:
        white, flicker = split_spectrum(found[f"{side}_low"], found[f"{side}_high"])
        sides[side] = {"white": white, "flicker": flicker, "current_a": found[f"{side}_current"]}
    # a side that carries no current is not on
    nominal = 5e-6 * (code + 1) * vdd / 1.8
    for side, figures in sides.items():
        if abs(figures["current_a"]) < 0.5 * nominal:
            raise NoiseError(f"pump {side} side carries {figures['current_a']:.3g} A, not on")
    worst = worst_side(sides)
    return {
        "white": sides[worst]["white"],
        "flicker": sides[worst]["flicker"],
        "unit": "A^2/Hz",
        "side": worst,
        "sides": sides,
        "seconds": time.monotonic() - started,
        "method": "Estimate from .noise of the current into vctrl, held by a source, one side on.",
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def corner_noise(corner, band, vctrl, pulse_code, pump_code, folder, shared=None):
    """All three at one corner, at most PROCESSES ngspice runs at once.

    shared(name, arguments, compute), where given, may return a stored result
    for the ring's and the pulse cell's estimates, whose decks place neither
    pump nor filter. The pump's own runs follow them, because a shared
    measurement under way may refuse decks that place the pump.
    """
    folder = pathlib.Path(folder)
    started = time.monotonic()
    share = shared or (lambda name, arguments, compute: compute())
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        ring = pool.submit(share, "ring_noise", (band, vctrl),
                           lambda: ring_noise(corner, band, vctrl, folder / "ring"))
        pulse = pool.submit(share, "pulse_noise", (pulse_code,),
                            lambda: pulse_noise(corner, pulse_code, folder / "pulse"))
        report = {"ring": ring.result(), "pulse": pulse.result()}
    report["pump"] = pump_noise(corner, pump_code, vctrl, folder / "pump")
    report.update({"corner": corner.name, "band": band, "vctrl": vctrl, "pulse_code": pulse_code,
                   "pump_code": pump_code, "seconds": time.monotonic() - started,
                   "source": "schematic, estimate"})
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring, pulse and pump noise at one kit corner")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--pulse-code", type=int, default=codes.TRIM_START)
    parser.add_argument("--pump-code", type=int, default=3)
    parser.add_argument("--folder", default="build/noise")
    parser.add_argument("--json", help="file for the whole report")
    args = parser.parse_args(argv)

    corner = corner_by_name(args.corner, args.folder)
    report = corner_noise(corner, args.band, args.vctrl, args.pulse_code, args.pump_code,
                          pathlib.Path(args.folder) / args.corner)
    if args.json:
        pathlib.Path(args.json).write_text(json.dumps(report, indent=1) + "\n")
    ngspice.print_figures({
        "ring_f0_mhz": report["ring"]["f0"] / 1e6,
        "ring_h2": report["ring"]["h2"],
        "ring_h3": report["ring"]["h3"],
        "ring_l1mhz_dbc": report["ring"]["l1mhz_dbc"],
        "ring_isf_rms": report["ring"]["isf_rms"],
        "ring_isf_mean": report["ring"]["isf_mean"],
        "ring_linearity": report["ring"]["linearity"],
        "pulse_white_s2_hz": report["pulse"]["white"],
        "pulse_flicker_s2": report["pulse"]["flicker"],
        "pump_white_a2_hz": report["pump"]["white"],
        "pump_flicker_a2": report["pump"]["flicker"],
        "seconds": report["seconds"],
    })


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        sys.exit(1)
