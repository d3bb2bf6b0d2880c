#!/usr/bin/env python3
# ==============================================================================
# spur.py  output sidebands at 50 and 100 MHz in injected lock
# ==============================================================================

import concurrent.futures
import pathlib
import re
import sys
import time
import types

import numpy as np

from benches import loop, pll
from model.loop import fitted_gain, pump_code
from nonivo import characterise, codes, decks, measure, ngspice, ring, spur
from nonivo.ngspice import SimulationError

OUTPUT_HZ = 750e6
SIDEBANDS = {"50m": 50e6, "100m": 100e6}
REFERENCE_PERIOD = loop.REFERENCE_PERIOD
WORKERS = 3                # ngspice processes at once

TRIM_START = codes.TRIM_START
TRIM_STEP = 8
TRIM_HALVINGS = 3
CODE_MAX = codes.DELAY_CODES - 1

REFDIV_GUESS = 0.5e-9      # s, ref_in to ref2; only places fb before injection
DETUNE_HZ = 2e6            # second probe, ring this much faster than 750 MHz
MIN_MOVE = 5e-12           # s, least shift of fb that the detuned probe must show
SETTLED = 10e-12           # s, largest change between its two comparisons

# Times after the reference domain's release (loop.FIRST_COMPARE is the first
# ref2 edge); every run turns injection on at loop.SHORT_INJECTION. From a
# free ring the pulses took three comparisons to capture the phase at ss_hot,
# so the first reading waits four. A code step is followed within one, so the
# trim then reads the flop at every comparison, 3 ns after its ref2 edge, and
# sets the next code there.
COMPARE = loop.COMPARE_PERIOD
FREE_FROM = 40e-9          # s, free-running ring, 20 ns after its enable
FREE_TO = loop.PHASE_READ
READ_DELAY = 3e-9
FIRST_READING = loop.FIRST_COMPARE + 4 * COMPARE + READ_DELAY
MAX_TRIALS = 2 + CODE_MAX // TRIM_STEP + TRIM_HALVINGS
HOLD = 4 * COMPARE         # trimmed code held with the pump still off; the ring term is read over its end
RING_RECORD = 3 * COMPARE
SETTLE_AFTER_RELEASE = 2 * REFERENCE_PERIOD
SERVO_TIME = 20e-9         # s, vctrl and the filter's zero node drawn to the steady state, pump held
SERVO_GAIN = {"vctrl": 2e-3, "xtop.xlpf.zero": 20e-3}   # S, about 1 and 4 ns on 2.4 and 72 pF
RECORD = 12 * REFERENCE_PERIOD             # an even number of injections
MARGIN = 3e-9
SNAPSHOT = "state.snap"

# The closed and in-service runs go on from the trim's state at the end of the
# hold: the servo first, then narrow, and the pump where it is released, 1 ns
# before the second comparison after the servo.
RELEASE_AFTER_HOLD = 2 * COMPARE - 1e-9
# snload sets the devices up at 27 C before it restores the corner's
# temperature, and resume keeps that; an altermod makes ngspice set them up
# again. rref carries the default resistor model, whose tc1 is 0 already.
RETEMPER = "altermod rref tc1=0"
CONTINUATION = RELEASE_AFTER_HOLD + SETTLE_AFTER_RELEASE + RECORD + MARGIN + COMPARE
SAVED = "v(xtop.ref2) v(xtop.fb) v(late) v(xtop.clk_pll) v(xtop.inj) v(xtop.p0) v(xtop.n0) v(vctrl)"


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def top_lines(path=None):
    """The product's top level with the mux and output buffer left out.

    The output is read at clk_pll, the slicer that feeds the mux, with 20 fF
    on it for the mux input.
    """
    path = pathlib.Path(path or ngspice.repository_path("netlist/nonivo.spice"))
    try:
        top = decks.subcircuits(path.read_text()).get("nonivo")
        if top is None:
            raise decks.DeckError("no subcircuit nonivo")
        body = [line for line in top[1:-1] if decks.instance_cell(line) not in ("mux", "outbuf")]
    except (OSError, decks.DeckError) as error:
        raise SimulationError(f"{path}: {error}") from error
    header = top[0].split()
    return [" ".join([".subckt", "spur_top"] + header[2:])] + body + [
        "cpll     clk_pll vss 20f",
        "rclk     clk_out vss 1k",
        "rack     mux_ack vss 1k",
        ".ends spur_top",
    ]


def trim_script(vdd):
    """Control lines that run the sequencer's trim on the flop, one trial a comparison, then hold the code.

    They take the place of the loop deck's last resume. Each trial prints
    trial_code and trial_late; the end prints trim_code, trim_failed and
    trim_end_ns, the time the last code was set.
    """
    bits = []
    for bit in range(codes.DELAY_BITS):
        bits += [f"  let trim_bit = floor(trim_code / {2 ** bit}) - 2 * floor(trim_code / {2 ** (bit + 1)})",
                 f"  let trim_level = trim_bit * {vdd:g}",
                 f"  alter vdcode{bit} dc = $&trim_level"]
    return [
        f"let trim_code = {TRIM_START}",
        "let trim_phase = 0",
        "let trim_first = 0",
        "let trim_last = 0",
        "let trim_same = 0",
        "let trim_other = 0",
        "let trim_halving = 0",
        "let trim_failed = 0",
        "let trim_trials = 0",
        f"let trim_reading_at = ref_shift + {FIRST_READING:.4e}",
        f"while trim_phase lt 3",
        "  delete all",
        "  stop when time > $&trim_reading_at",
        "  resume",
        "  meas tran trim_flop find v(late) at=$&trim_reading_at",
        f"  if trim_flop gt {vdd / 2:g}",
        "    let trim_late = 1",
        "  else",
        "    let trim_late = 0",
        "  end",
        '  echo "trial_code = $&trim_code"',
        '  echo "trial_late = $&trim_late"',
        "  let trim_trials = trim_trials + 1",
        f"  let trim_down = trim_code - {TRIM_STEP}",
        "  if trim_down lt 0",
        "    let trim_down = 0",
        "  end",
        f"  let trim_up = trim_code + {TRIM_STEP}",
        f"  if trim_up gt {CODE_MAX}",
        f"    let trim_up = {CODE_MAX}",
        "  end",
        "  if trim_phase eq 0",
        "    let trim_first = trim_late",
        "    let trim_last = trim_code",
        "    let trim_phase = 1",
        "    if trim_late eq 1",
        "      let trim_code = trim_down",
        "    else",
        "      let trim_code = trim_up",
        "    end",
        "  else",
        "    if trim_phase eq 1",
        "      if trim_late ne trim_first",
        "        let trim_same = trim_last",
        "        let trim_other = trim_code",
        "        let trim_code = floor((trim_same + trim_other) / 2)",
        "        let trim_phase = 2",
        "      else",
        f"        if trim_code eq 0 or trim_code eq {CODE_MAX}",
        "          let trim_failed = 1",
        "          let trim_phase = 3",
        "        else",
        "          let trim_last = trim_code",
        "          if trim_first eq 1",
        "            let trim_code = trim_down",
        "          else",
        "            let trim_code = trim_up",
        "          end",
        "        end",
        "      end",
        "    else",
        f"      if trim_halving eq {TRIM_HALVINGS - 1}",
        "        if trim_late eq trim_first",
        "          let trim_code = trim_other",
        "        end",
        "        let trim_phase = 3",
        "      else",
        "        if trim_late ne trim_first",
        "          let trim_other = trim_code",
        "        else",
        "          let trim_same = trim_code",
        "        end",
        "        let trim_code = floor((trim_same + trim_other) / 2)",
        "        let trim_halving = trim_halving + 1",
        "      end",
        "    end",
        "  end",
        f"  if trim_trials ge {MAX_TRIALS}",
        "    let trim_failed = 1",
        "    let trim_phase = 3",
        "  end",
    ] + bits + [
        f"  let trim_reading_at = trim_reading_at + {COMPARE:.4e}",
        "end",
        "let trim_end = trim_reading_at - " + f"{COMPARE + READ_DELAY:.4e}",
        "let trim_end_ns = trim_end * 1e9",
        'echo "trim_code = $&trim_code"',
        'echo "trim_failed = $&trim_failed"',
        'echo "trim_end_ns = $&trim_end_ns"',
        "delete all",
        f"let hold_end = trim_end + {HOLD + READ_DELAY:.4e}",
        "stop when time > $&hold_end",
        "resume",
        f"snsave {SNAPSHOT}",
    ]


def loop_deck(corner, band, code, vctrl, stop, trim=False):
    """The loop deck of the loop bench on the bench's top with the pump held and, with trim, the trim run in it.

    The pump enable, narrow and the servo on both filter nodes are sources that
    the continued runs alter.
    """
    vdd = corner.vdd
    form = loop.Form(top="spur_top", phase_start=0.0, injection_at=loop.SHORT_INJECTION,
                     standin=top_lines())
    deck = loop.loop_deck(corner, band, pump_code(band, loop.RATIO), code, vctrl, REFDIV_GUESS,
                          stop, True, None, form)
    servo = ["vservo_on servo_on 0 0", f"vservo_to servo_to 0 {vctrl:.5f}"] + [
        f"bservo{index} 0 {node} i = {gain:g} * v(servo_on) * (v(servo_to) - v({node}))"
        for index, (node, gain) in enumerate(SERVO_GAIN.items())]
    replaced = {"bpump_en ": ["vpump_en pump_en_s 0 0"], "cload ": servo}
    if trim:
        replaced["resume"] = trim_script(vdd)
    lines = []
    for line in deck.splitlines():
        key = next((prefix for prefix in replaced if line.startswith(prefix)), None)
        if key is None:
            lines.append(line)
        elif key == "cload ":
            lines += [line] + replaced.pop(key)
        else:
            lines += replaced.pop(key)
    if replaced:
        raise SimulationError("the loop deck lacks " + ", ".join(key.strip() for key in replaced))
    text = "\n".join(lines) + "\n"
    saved = re.search(r"^save (.*)$", text, re.MULTILINE)
    if saved is None:
        raise SimulationError("the loop deck saves nothing")
    return text.replace(saved.group(1), SAVED)


def run_loop(corner, name, band, code, vctrl, stop, trim=False):
    deck = loop_deck(corner, band, code, vctrl, stop, trim)
    folder = corner.folder / name
    log = ngspice.run(deck, folder, name, breakpoints=True)
    wave = measure.read_wrdata(folder / "loop.txt")
    placed = ngspice.figures(log, ["fb_period", "ref_shift"])
    loop.check_placement(placed, wave, corner.vdd)
    return wave, placed["ref_shift"], log


def free_frequency(corner, band, vctrl):
    """Output frequency of the loop deck's ring before the reference domain starts, pump held."""
    wave, _, _ = run_loop(corner, "free", band, TRIM_START, vctrl, FREE_TO + MARGIN + 2e-9)
    return measure.frequency(wave["time"], wave["v(xtop.clk_pll)"], corner.vdd / 2, FREE_FROM, FREE_TO)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def trim_code(late):
    """Delay code the sequencer's trim ends on, given late(code) for the flop's majority reading.

    From TRIM_START the code steps by TRIM_STEP toward the loop's phase (down
    when late) until the reading changes, then the last interval is halved
    TRIM_HALVINGS times. Returns None where a range end is reached first.
    """
    first = late(TRIM_START)
    last, code = TRIM_START, step(TRIM_START, first)
    while late(code) == first:
        if code in (0, CODE_MAX):
            return None
        last, code = code, step(code, first)
    same, other = last, code
    for halving in range(TRIM_HALVINGS):
        code = (same + other) // 2
        changed = late(code) != first
        if halving == TRIM_HALVINGS - 1:
            return code if changed else other
        if changed:
            other = code
        else:
            same = code
    return other


def step(code, down):
    return max(0, code - TRIM_STEP) if down else min(CODE_MAX, code + TRIM_STEP)


def trim_trials(log):
    """(code, late) of every trial the trim script printed, in order, and the code it ended on.

    The trials are replayed through trim_code, so a script that strayed from
    the rule raises. None stands for a trim that reached a range end.
    """
    codes_read = [int(float(value)) for value in re.findall(r"^trial_code = (\S+)\s*$", log, re.MULTILINE)]
    lates = [float(value) == 1 for value in re.findall(r"^trial_late = (\S+)\s*$", log, re.MULTILINE)]
    if not codes_read or len(codes_read) != len(lates):
        raise SimulationError("the trim printed no trials, or codes and readings differ in number")
    ended = ngspice.figures(log, ["trim_code", "trim_failed", "trim_end_ns"])
    readings = dict(zip(codes_read, lates))
    visited = []

    def late(code):
        if code not in readings:
            raise SimulationError(f"the trim rule asks for code {code}, which the run did not try")
        visited.append(code)
        return readings[code]

    expected = trim_code(late)
    if visited != codes_read:
        raise SimulationError(f"the run tried codes {codes_read}, the trim rule {visited}")
    failed = ended["trim_failed"] == 1
    if failed != (expected is None) or (not failed and int(ended["trim_code"]) != expected):
        raise SimulationError(f"the run ended on code {ended['trim_code']:g}, the trim rule on {expected}")
    return list(zip(codes_read, lates)), expected, ended["trim_end_ns"] * 1e-9


def crossing_shift(delta, half_period):
    """A change of fb's place taken within half a ring half-period of zero.

    The pulses meet rising and falling stage-0 crossings in turn, so an injected
    ring holds its phase only to within a ring half-period, and a run started
    elsewhere can settle one crossing over.
    """
    if not (np.isfinite(delta) and half_period > 0):
        raise measure.MeasureError("the shift and the half-period must be finite, the half-period positive")
    return float((delta + half_period / 2) % half_period - half_period / 2)


def comparison_errors(wave, vdd, start, end):
    """fb after ref2 at every comparison inside [start, end]."""
    edges, errors = measure.phase_errors(wave["time"], wave["v(xtop.ref2)"], wave["v(xtop.fb)"], vdd / 2)
    inside = (edges >= start) & (edges < end)
    if not np.any(inside):
        raise measure.MeasureError(f"no comparison between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return errors[inside]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def output_phase(wave, vdd, start, duration):
    """{key: peak phase amplitude in rad} of the output's rising edges over duration from start."""
    edges = spur.edge_record(wave["time"], wave["v(xtop.clk_pll)"], vdd / 2, start,
                             int(round(duration * OUTPUT_HZ)))
    found = spur.edge_components(edges, OUTPUT_HZ, SIDEBANDS.values())
    return {key: found[frequency] for key, frequency in SIDEBANDS.items()}


def crossing_asymmetry(wave, vdd, start, end):
    """Held stage-0 crossing after the pulse centre, pulses meeting rising crossings less those meeting falling."""
    t, diff = wave["time"], wave["v(xtop.p0)"] - wave["v(xtop.n0)"]
    rises = measure.crossings(t, wave["v(xtop.inj)"], vdd / 2, "rise")
    falls = measure.crossings(t, wave["v(xtop.inj)"], vdd / 2, "fall")
    rises = rises[(rises >= start) & (rises < end)]
    centres = np.array([0.5 * (rise + falls[falls > rise][0]) for rise in rises if np.any(falls > rise)])
    if centres.size < 4 or centres.size % 2:
        raise measure.MeasureError(f"{centres.size} whole injection pulses, an even number of at least four needed")
    up = measure.crossings(t, diff, 0.0, "rise")
    down = measure.crossings(t, diff, 0.0, "fall")
    offsets = {"rise": [], "fall": []}
    for centre in centres:
        nearest = {side: crossings[np.argmin(np.abs(crossings - centre))] for side, crossings in
                   (("rise", up), ("fall", down))}
        side = min(nearest, key=lambda key: abs(nearest[key] - centre))
        offsets[side].append(nearest[side] - centre)
    if not offsets["rise"] or not offsets["fall"]:
        raise measure.MeasureError("the pulses met crossings of one polarity only")
    return float(np.mean(offsets["rise"]) - np.mean(offsets["fall"]))


# ------------------------------------------------------------------------------
# In service
# ------------------------------------------------------------------------------

def mismatch_sample(header):
    """True when the header text switches on the kit's device mismatch."""
    return re.search(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\b", header, re.MULTILINE | re.IGNORECASE) is not None


def service_detunings(corner):
    """(slowest, fastest) detuning in Hz that the model holds in service, retrim acting.

    The sequencer around the model runs on for five injected time constants
    after lock, as in the model bench, from the block measurements that the
    spur bench shares with the model and loop benches at the corner.
    """
    service = ngspice.Corner(corner.name, corner.vdd, corner.temp, corner.header, corner.netlist,
                             corner.folder / "service")
    params, _ = pll.corner_parameters(service, with_noise=False)
    result = pll.sequencer_run(params, service, "injected_settle", loop.RATIO)
    detunings = [result.get(name) for name in ("injected_detuning_slow_mhz", "injected_detuning_fast_mhz")]
    if any(value is None for value in detunings):
        raise measure.MeasureError("the injected run around the model gave no in-service detuning")
    return tuple(value * 1e6 for value in detunings), result


def saved_trim(corner, log, shift, code, end):
    """What a continued run needs of the trim run: its netlist, snapshot, reference shift, code and end."""
    folder = corner.folder / "trim"
    if "Snapshot saved" not in log:
        raise SimulationError("the trim run saved no snapshot")
    try:
        deck = (folder / "trim.sp").read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the trim deck: {error}") from error
    if "\n.control" not in deck:
        raise SimulationError("the trim deck has no control block")
    return types.SimpleNamespace(netlist=deck[:deck.index("\n.control")], snapshot=folder / SNAPSHOT,
                                 shift=shift, code=code, end=end)


def continuation(vdd, shift, code, trim_end, target, release_pump):
    """ngspice commands that go on from the trim's snapshot, the record's start and the run's end.

    The snapshot keeps node voltages and not the sources that the trim
    altered, so the devices' temperature, the reference shift and the code
    are set again first. Both
    filter nodes are then drawn to target for SERVO_TIME, narrow goes high at
    the release, and the pump with it when release_pump, so that otherwise
    target sets the detuning that injection holds.
    """
    servo_end = trim_end + HOLD + READ_DELAY + SERVO_TIME
    release = trim_end + HOLD + RELEASE_AFTER_HOLD
    record_start = release + SETTLE_AFTER_RELEASE
    # the run's end as commanded, since ngspice pauses at the first point past it
    stop = float(f"{record_start + RECORD + MARGIN:.6e}")
    commands = [RETEMPER, f"alter vshift dc = {shift:.6e}"]
    commands += [f"alter vdcode{bit} dc = {vdd * level:g}"
                 for bit, level in enumerate(codes.bits(code, codes.DELAY_BITS))]
    commands += [f"alter vservo_to dc = {target:.5f}", "alter vservo_on dc = 1", f"save {SAVED}",
                 f"stop when time > {servo_end:.6e}", "resume", "delete all",
                 "alter vservo_on dc = 0",
                 f"stop when time > {release:.6e}", "resume", "delete all",
                 f"alter vnarrow dc = {vdd:g}"]
    if release_pump:
        commands.append(f"alter vpump_en dc = {vdd:g}")
    commands += [f"stop when time > {stop:.6e}", "resume", f"wrdata loop.txt {SAVED}"]
    return commands, record_start, stop


def continued_run(corner, name, trimmed, target, release_pump):
    """The wave of a run that goes on from the trim's snapshot, and the record's start."""
    commands, start, stop = continuation(corner.vdd, trimmed.shift, trimmed.code, trimmed.end, target,
                                         release_pump)
    folder = corner.folder / name
    ngspice.resume(trimmed.netlist, trimmed.snapshot, commands, folder, name)
    wave = measure.read_wrdata(folder / "loop.txt")
    if wave["time"][-1] < stop:
        raise SimulationError(f"{name}: the run ended at {wave['time'][-1] * 1e9:.1f} ns, before "
                              f"{stop * 1e9:.1f} ns")
    return wave, start


def service_run(corner, name, trimmed, target):
    """Output phase sidebands and the mean fb error with the pump held and the free ring at target."""
    wave, start = continued_run(corner, name, trimmed, target, False)
    found = output_phase(wave, corner.vdd, start, RECORD)
    errors = comparison_errors(wave, corner.vdd, start, start + RECORD)
    return found, float(np.mean(errors))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    corner = ngspice.Corner.from_environment()
    started = time.time()
    timings = {}

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        ends = ring.window(corner)
        searched = characterise.band_curves(corner, corner.folder / "characterise", ends, pool,
                                            {loop.RATIO: characterise.TARGETS_HZ[loop.RATIO]}, neighbours=False)
        band, vlock = characterise.lock_point(searched)
        curve = types.SimpleNamespace(**searched["bands"][band])
        kvco = fitted_gain(curve, vlock)
        offset_job = pool.submit(characterise.pump_offset, corner, corner.folder / "offset", vlock,
                                 pump_code(band, loop.RATIO))
        timings["search"] = time.time() - started

        # The band curve puts the 750 MHz point a few mV off in the loop's own
        # deck, and a trim made detuned leaves that detuning's sawtooth in the
        # closed loop, so the point is found again from the loop's free run.
        # With mismatch every deck of another form draws its own devices, so the
        # detuned run waits for the free run of the loop's deck as well.
        free = free_frequency(corner, band, vlock)
        vcentre = vlock - (free - OUTPUT_HZ) / kvco
        detuned = vcentre + DETUNE_HZ / kvco
        detuned_job = pool.submit(run_loop, corner, "detuned", band, TRIM_START, detuned,
                                  FIRST_READING + 2 * COMPARE + MARGIN)
        stop = FIRST_READING + MAX_TRIALS * COMPARE + HOLD + CONTINUATION
        trim_wave, trim_shift, trim_log = run_loop(corner, "trim", band, TRIM_START, vcentre, stop, True)
        detuned_wave, detuned_shift, _ = detuned_job.result()
        pump = offset_job.result()
    timings["trim"] = time.time() - started - timings["search"]

    trials, code, trim_end = trim_trials(trim_log)
    if code is None:
        raise measure.MeasureError(f"the trim reached an end of the code range after {trials}")
    first = FIRST_READING - READ_DELAY
    centred = comparison_errors(trim_wave, corner.vdd, trim_shift + first - 1e-9, trim_shift + first + 2.5e-9)[0]
    detuned_errors = comparison_errors(detuned_wave, corner.vdd, detuned_shift + first - 1e-9,
                                       detuned_shift + first + COMPARE + 2.5e-9)
    if detuned_errors.size != 2:
        raise measure.MeasureError(f"{detuned_errors.size} comparisons in the detuned run, two expected")
    shifted, following = detuned_errors
    if abs(following - shifted) > SETTLED:
        raise measure.MeasureError(f"the detuned run moved {abs(following - shifted) * 1e12:.1f} ps between "
                                   "comparisons, so injection does not hold it")
    moved = crossing_shift(shifted - centred, 0.5 / OUTPUT_HZ)
    if abs(moved) < MIN_MOVE:
        raise measure.MeasureError(f"a {DETUNE_HZ / 1e6:g} MHz detuning moved fb by {moved * 1e12:.2f} ps only")
    sensitivity = moved / (detuned - vcentre)
    held = comparison_errors(trim_wave, corner.vdd, trim_end + COMPARE, trim_end + HOLD)
    misalignment = float(np.mean(held)) - pump["pump_offset_s"]
    vsteady = vcentre - misalignment / sensitivity

    # ring term at the trimmed code, pump held, over the end of the hold
    ring_term = output_phase(trim_wave, corner.vdd, trim_end + HOLD - RING_RECORD, RING_RECORD)["50m"]
    asymmetry = crossing_asymmetry(trim_wave, corner.vdd, trim_end + HOLD - RING_RECORD, trim_end + HOLD)

    # Closed loop and in-service runs go on from the trim's snapshot, so they
    # keep the trim's crossing and, in a mismatch sample, its devices. A run
    # started afresh at ff_cold 1.2 mV off the trim's vctrl captured one
    # crossing over (fb 650 ps late).
    trimmed = saved_trim(corner, trim_log, trim_shift, code, trim_end)
    sample = mismatch_sample(pathlib.Path(corner.header).read_text())
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        closed_job = pool.submit(continued_run, corner, "closed", trimmed, vsteady, True)
        # The mismatch samples gate only spur_50m, and the model's block
        # measurements would be made afresh for each sample's devices, so the
        # in-service case runs at the nominal corners alone.
        if sample:
            print("in-service case not run: mismatch sample", file=sys.stderr)
        else:
            (slowest, fastest), settled = service_detunings(corner)
            print(f"in-service codes after lock: {settled.get('injected_code_steps')}", file=sys.stderr)
            detunings = {"slow": slowest, "fast": fastest}
            service_jobs = {side: pool.submit(service_run, corner, f"service_{side}", trimmed,
                                              vcentre + detuning / kvco)
                            for side, detuning in detunings.items()}
        wave, start = closed_job.result()
        timings["closed"] = time.time() - started - timings["search"] - timings["trim"]
        service = {} if sample else {side: job.result() for side, job in service_jobs.items()}
    timings["service"] = time.time() - started - timings["search"] - timings["trim"]
    end = start + RECORD
    t = wave["time"]
    closed = output_phase(wave, corner.vdd, start, RECORD)
    pump_term, ripple = spur.ripple_spur(t, wave["v(vctrl)"], SIDEBANDS["50m"], kvco, start, end)
    pump_100m, ripple_100m = spur.ripple_spur(t, wave["v(vctrl)"], SIDEBANDS["100m"], kvco, start, end)
    edges, errors = measure.phase_errors(t, wave["v(xtop.ref2)"], wave["v(xtop.fb)"], corner.vdd / 2)
    inside = (edges >= start) & (edges < end)
    if not np.any(inside):
        raise measure.MeasureError("no comparison inside the closed-loop record")
    pulses = measure.crossings(t, wave["v(xtop.inj)"], corner.vdd / 2, "rise")
    pulses = int(np.count_nonzero((pulses >= start) & (pulses < end)))

    report = {
        "spur_50m_dbc": spur.worse_dbc(closed["50m"], [pump_term, ring_term]),
        "spur_100m_dbc": spur.sideband_dbc(closed["100m"]),
        "spur_50m_closed_dbc": spur.sideband_dbc(closed["50m"]),
        "spur_50m_sum_dbc": spur.sideband_dbc(pump_term + ring_term),
        "spur_pump_50m_dbc": spur.sideband_dbc(pump_term),
        "spur_pump_100m_dbc": spur.sideband_dbc(pump_100m),
        "spur_ring_50m_dbc": spur.sideband_dbc(ring_term),
        "vctrl_ripple_50m_uv": ripple * 1e6,
        "vctrl_ripple_100m_uv": ripple_100m * 1e6,
        "crossing_asymmetry_ps": asymmetry * 1e12,
        "kvco_mhz_per_v": kvco / 1e6,
        "band": band,
        "vctrl_lock_v": vlock,
        "vctrl_steady_v": vsteady,
        "delay_code": code,
        "trim_trials": len(trials),
        "held_phase_error_ps": float(np.mean(held)) * 1e12,
        "fb_per_mhz_ps": sensitivity / kvco * 1e18,
        "free_run_mhz": free / 1e6,
        "vctrl_centre_v": vcentre,
        "pump_offset_ps": pump["pump_offset_s"] * 1e12,
        "misalignment_ps": misalignment * 1e12,
        "closed_phase_error_ps": float(np.mean(errors[inside])) * 1e12,
        "closed_pulses": pulses,
        "vctrl_slope_mv_per_us": measure.slope(t, wave["v(vctrl)"], start, end) * 1e-3,
        "search_seconds": timings["search"],
        "trim_seconds": timings["trim"],
        "closed_seconds": timings["closed"],
    }
    print("trim trials: " + ", ".join(f"{trial} {'late' if late else 'early'}" for trial, late in trials),
          file=sys.stderr)

    if service:
        report.update({
            "spur_50m_service_dbc": spur.worst_dbc(found["50m"] for found, _ in service.values()),
            "spur_100m_service_dbc": spur.worst_dbc(found["100m"] for found, _ in service.values()),
        })
        for side, (found, error) in service.items():
            report.update({
                f"service_{side}_detuning_mhz": detunings[side] / 1e6,
                f"spur_50m_service_{side}_dbc": spur.sideband_dbc(found["50m"]),
                f"spur_100m_service_{side}_dbc": spur.sideband_dbc(found["100m"]),
                f"service_{side}_phase_error_ps": error * 1e12,
            })
        report["service_code_moved"] = settled["injected_code_moved"]
        report["service_model_check_failures"] = settled["check_failures"]
        report["service_seconds"] = timings["service"]
    ngspice.print_figures(report)


if __name__ == "__main__":
    ngspice.bench_main(main, "spur")
