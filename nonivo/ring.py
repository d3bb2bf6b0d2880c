# ==============================================================================
# ring.py  ring runs: window, bands, gain, pushing, injection and drift
# ==============================================================================

import concurrent.futures
import math
import pathlib
import re
import sys

import numpy as np

from nonivo import codes, hierarchy, measure, ngspice
from nonivo.ngspice import SimulationError

BANDS = range(64)
WINDOW_LOW = 0.75          # V, nominal window bottom; the bench measures it at each corner
WINDOW_HEADROOM = 0.55     # V, window top below vdd
BIASN_FLOOR = 0.2          # V, biasn at the window bottom
TARGET_MHZ = 750.0
REFERENCE_MHZ = 100.0
COMPARE_MHZ = 50.0
RATIOS = (11, 13, 15)
WORKERS = 3                # one ngspice process and folder each
INJECTION_WORKERS = 2      # the loop benches run noise beside the injection figures

FIT_POINTS = 5
FIT_SPAN = 0.12            # V, gain fit around the lock point
PUSH_STEP = 0.05           # V, supply step either side for the pushing
SWITCH_MODEL = "sky130_fd_pr__pfet_01v8"
NOMINAL_LOOP_GAIN = 30.0 * 375.0 / 15   # uA MHz/V, Icp x abs(Kvco) / N
LOCK_BRACKET_MHZ = 24.0
LOCK_RESOLUTION_MHZ = 0.5
LOCK_STOP_NS = 240
LOCK_TRIALS = 3            # trials on each side in one bisection round
DELAY_CODE = codes.TRIM_START
DRIFT_EXTREMES = ((1.89, -40.0), (1.71, 125.0))
DRIFT_NEIGHBOURS = 4       # bands searched either side of this corner's band

SETTLE_CYCLES = 2
COUNT_CYCLES = 5


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def circuit(corner, injection, vdd=None, code=DELAY_CODE, reference=None, narrow=None):
    """Ring with tune, bias and four slicers; the pulse cell drives inj when injecting.

    reference, a source for ref_in, replaces the 100 MHz pulse. narrow, a source
    for the pulse cell's narrow input, is held low without it. Both windows
    are held open.
    """
    vdd = corner.vdd if vdd is None else vdd
    lines = ngspice.header_lines(corner) + [
        f"vdd      vdd    0  {vdd:g}",
        "vring    vdd    vdd_ring 0",
        "vctrl    vctrl  0  0.9",
        f"ven      en_s   0  pulse(0 {vdd:g} 1n 60p 60p 1 2)",
        "ren      en_s   en 100",
        f"vbiasen  bias_en 0 {vdd:g}",
    ]
    lines += [f"vband{bit}   band{bit}  0  0" for bit in range(6)]
    if injection:
        lines += [f"vref     ref_s  0  {reference or f'pulse(0 {vdd:g} 5n 100p 100p 4.9n 10n)'}",
                  "rref     ref_s  ref_in 50",
                  f"vpulseen pulse_en 0 {vdd:g}",
                  f"vnarrow  narrow 0 {narrow or 0}"]
        lines += [f"vcode{bit}   code{bit}  0  {vdd if bit_value else 0:g}"
                  for bit, bit_value in enumerate(codes.bits(code, codes.DELAY_BITS))]
        lines += ["xrefbuf  ref_in ref vdd 0 refbuf",
                  "xpulse   ref code0 code1 code2 code3 code4 code5 code6 code7 pulse_en pulse_en",
                  "+        pulse_en narrow inj vdd 0 pulse",
                  "cref     ref    0  20f"]
    else:
        lines.append("vinj     inj    0  0")
    lines += [
        "xbias    bias_en ib_tune ib0 ib1 ib2 ib3 ib_spare ib_ring vdd 0 bias",
        "xtune    vctrl biasn ib_tune vdd 0 tune",
        "xring    vctrl biasn band0 band1 band2 band3 band4 band5 inj en ib_ring",
        "+        p0 p1 p2 p3 n0 n1 n2 n3 vdd_ring 0 ring",
        "xd2s0    p0 n0 out0 ib0 vdd 0 d2s",
        "xd2s1    p1 n1 out1 ib1 vdd 0 d2s",
        "xd2s2    p2 n2 out2 ib2 vdd 0 d2s",
        "xd2s3    p3 n3 out3 ib3 vdd 0 d2s",
        "cout1    out1   0  20f",
        "cout3    out3   0  20f",
        "rspare   ib_spare 0 50k",
    ]
    return lines


def band_sources(band, vdd):
    return [f"alter vband{bit} dc={vdd if (band >> bit) & 1 else 0:g}" for bit in range(6)]


def band_pwl(segments, vdd, edge=200e-12):
    """PWL sources stepping the band code; segments: list of (band, start in s), the first at 0."""
    # With 50 ps edges the step from band 31 to 32, where every bit flips at
    # once, stopped the ff_cold transient on a timestep error.
    lines = []
    for bit in range(6):
        levels = [vdd if (band >> bit) & 1 else 0.0 for band, _ in segments]
        points = [(0.0, levels[0])]
        for (_, start), before, after in zip(segments[1:], levels, levels[1:]):
            points += [(start, before), (start + edge, after)]
        text = " ".join(f"{t:.5e} {v:g}" for t, v in points)
        lines.append(f"vband{bit}   band{bit}  0  pwl({text})")
    return lines


def extreme_corner(corner, vdd, temp):
    """This corner's process at another supply and temperature, in a folder of its own."""
    header = pathlib.Path(corner.header).read_text()
    header = re.sub(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", header)
    header = re.sub(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", header)
    if not re.search(r"(?im)^\.temp", header):
        header += f".temp {temp:g}\n"
    name = f"{corner.name}_{vdd:g}v_{temp:g}c".replace("-", "m")
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(header)
    return ngspice.Corner(name, vdd, temp, str(path), corner.netlist, folder)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_jobs(corner, jobs, name, workers=WORKERS, breakpoints=False):
    """jobs: list of (label, deck lines before .control, control lines); one folder a worker.

    breakpoints lets the control lines pause the transient (ngspice.run).
    """
    chunks = [jobs[i::workers] for i in range(workers)]
    work = []
    for index, chunk in enumerate(chunk for chunk in chunks if chunk):
        folder = corner.folder / f"{name}{index}"
        work.append((folder, f"{name}{index}", chunk))

    def worker(item):
        folder, deck_name, chunk = item
        for label, lines, control in chunk:
            deck = "\n".join([f"* {name} {label}"] + lines + [".control", "set num_threads=1", "set wr_singlescale",
                                                            "set wr_vecnames"] + control + ["quit", ".endc", ".end"])
            ngspice.run(deck + "\n", folder, f"{deck_name}_{label}", breakpoints=breakpoints)

    with concurrent.futures.ThreadPoolExecutor(len(work)) as pool:
        list(pool.map(worker, work))
    return {label: measure.read_wrdata(folder / f"{label}.txt")
            for folder, _, chunk in work for label, _, _ in chunk}


def transient_runs(corner, runs, stop_ns, injection, name, vdd=None, step_ns=None, workers=INJECTION_WORKERS):
    """runs: list of (label, band, vctrl); each writes label.txt in its worker's folder."""
    vdd = corner.vdd if vdd is None else vdd
    step = step_ns or 1e3 / (50 * 1200)   # ns, 50 steps a cycle of the fastest band
    jobs = []
    for label, band, vctrl in runs:
        control = band_sources(band, vdd) + [
            f"alter vctrl dc={vctrl:.4f}",
            f"tran {step:.4f}n {stop_ns}n 0 {step:.4f}n",
            f"wrdata {label}.txt v(p0) v(n0) v(biasn) i(vdd) i(vring)",
        ]
        jobs.append((label, circuit(corner, injection, vdd), control))
    return run_jobs(corner, jobs, name, workers)


def ring_frequency(wave, t0, t1):
    t = wave["time"]
    t1 = min(t1, t[-1])   # the last point can fall a rounding short of the stop time
    return measure.frequency(t, wave["v(p0)"] - wave["v(n0)"], 0.0, t0, t1) / 1e6


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

def window_bottom(vctrl, biasn, floor=BIASN_FLOOR):
    """vctrl at which biasn rises through the floor, from a DC sweep."""
    vctrl = np.asarray(vctrl, dtype=float)
    biasn = np.asarray(biasn, dtype=float)
    if vctrl.ndim != 1 or vctrl.size < 2 or biasn.shape != vctrl.shape:
        raise measure.MeasureError("the window sweep needs two matching 1-D arrays")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(biasn))):
        raise measure.MeasureError("the window sweep contains NaN or inf")
    above = np.flatnonzero(biasn >= floor)
    if above.size == 0 or above[0] == 0:
        raise measure.MeasureError(f"biasn does not rise through {floor:g} V inside the sweep")
    k = above[0]
    return float(vctrl[k - 1] + (floor - biasn[k - 1]) * (vctrl[k] - vctrl[k - 1]) / (biasn[k] - biasn[k - 1]))


def window(corner):
    """Measured tuning window (bottom, top) in V at this corner."""
    vdd = corner.vdd
    lines = ngspice.header_lines(corner) + [
        f"vdd      vdd    0  {vdd:g}",
        "vctrl    vctrl  0  0.9",
        f"vbiasen  bias_en 0 {vdd:g}",
        "xbias    bias_en ib_tune ib0 ib1 ib2 ib3 ib4 ib5 vdd 0 bias",
        "xtune    vctrl biasn ib_tune vdd 0 tune",
    ] + [f"rib{index}    ib{index} 0 50k" for index in range(6)]
    control = [f"dc vctrl 0.3 {vdd:g} 0.005", "wrdata window.txt v(biasn)"]

    folder = corner.folder / "window"
    deck = "\n".join(["* window"] + lines + [".control", "set num_threads=1", "set wr_singlescale",
                                             "set wr_vecnames"] + control + ["quit", ".endc", ".end"])
    ngspice.run(deck + "\n", folder, "window")
    vctrl, biasn = read_sweep(folder / "window.txt", "v(biasn)")
    return window_bottom(vctrl, biasn), vdd - WINDOW_HEADROOM


def read_sweep(path, name):
    """Sweep values and one column of a DC wrdata file."""
    try:
        lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"{path}: cannot read ({error})") from error
    if len(lines) < 3 or name not in lines[0]:
        raise measure.MeasureError(f"{path}: no {name} column or too few rows")
    column = lines[0].index(name)
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if table.shape[1] != len(lines[0]):
        raise measure.MeasureError(f"{path}: rows and header differ in length")
    return table[:, 0], table[:, column]


# ------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------

def segment_plan(bands, fast_mhz, slow_mhz, start_ns=3.0):
    """Band segments in ns with 1/f taken linear in the code between band 0 and band 63."""
    plan, start = [], start_ns
    for band in bands:
        period = 1e3 / fast_mhz + band * (1e3 / slow_mhz - 1e3 / fast_mhz) / (len(BANDS) - 1)
        length = (SETTLE_CYCLES + COUNT_CYCLES) * period * 1.15
        plan.append((band, start, start + length, period))
        start += length
    return plan


def band_sweeps(corner, vctrls, bands, probe, name, vdd=None):
    """Frequency of every band at each vctrl, stepping the band code inside one run."""
    vdd = corner.vdd if vdd is None else vdd
    fast, slow = probe
    chunks = np.array_split(np.array(list(bands)), WORKERS)
    jobs, plans = [], {}
    for end, vctrl in vctrls.items():
        for index, chunk in enumerate(chunk for chunk in chunks if chunk.size):
            plan = segment_plan([int(b) for b in chunk], fast, slow)
            label = f"{end}_{index}"
            plans[label] = (end, plan)
            step = plan[0][3] / 50
            stop = plan[-1][2]
            lines = [line for line in circuit(corner, False, vdd) if not line.startswith("vband")]
            lines += band_pwl([(band, 0.0 if position == 0 else start * 1e-9)
                               for position, (band, start, _, _) in enumerate(plan)], vdd)
            control = [f"alter vctrl dc={vctrl:.4f}", f"tran {step:.4f}n {stop:.3f}n 0 {step:.4f}n",
                       f"wrdata {label}.txt v(p0) v(n0)"]
            jobs.append((label, lines, control))
    waves = run_jobs(corner, jobs, name)
    table = {}
    for label, (end, plan) in plans.items():
        wave = waves[label]
        for band, start, stop, period in plan:
            table[(band, end)] = ring_frequency(wave, (start + SETTLE_CYCLES * period) * 1e-9, stop * 1e-9)
    return table


def probe(corner, bottom, name, vdd=None):
    """Band 0 and band 63 at the window bottom, the fastest point of each."""
    runs = [(f"{name}_fast", 0, bottom), (f"{name}_slow", 63, bottom)]
    waves = transient_runs(corner, runs, 30, False, name, vdd)
    return tuple(ring_frequency(waves[label], 12e-9, 30e-9) for label, _, _ in runs)


def band_table(corner, window_ends):
    """Every band at the window bottom ("low") and top ("high")."""
    fast, slow = probe(corner, window_ends[0], "probe")
    return band_sweeps(corner, dict(zip(("low", "high"), window_ends)), BANDS, (fast, slow), "bands"), (fast, slow)


def overlap(table):
    """Smallest overlap of adjacent bands, percent of the faster band's bottom."""
    bands = sorted({band for band, _ in table})
    worst = math.inf
    for band in bands[:-1]:
        fast_bottom = table[(band, "high")]
        slow_top = table[(band + 1, "low")]
        worst = min(worst, 100.0 * (slow_top - fast_bottom) / fast_bottom)
    return worst


def largest_step(table, end="low"):
    """Largest relative step between adjacent bands in percent, at one window end."""
    bands = sorted({band for band, _ in table})
    return max(100.0 * (table[(band, end)] / table[(band + 1, end)] - 1) for band in bands[:-1])


def lock_position(top, bottom, target):
    """Where the target falls in the window, 0 at the bottom and 1 at the top, from a straight line."""
    return (top - target) / (top - bottom)


def lock_band(table, target=TARGET_MHZ):
    """Band whose lock point lies nearest the window centre, among those that bracket the target."""
    best, best_score = None, math.inf
    for band in sorted({band for band, _ in table}):
        top, bottom = table[(band, "low")], table[(band, "high")]
        if bottom < target < top:
            score = abs(lock_position(top, bottom, target) - 0.5)
            if score < best_score:
                best, best_score = band, score
    if best is None:
        raise SimulationError(f"no band brackets {target:g} MHz")
    return best


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------

def fit_points(centre, window_ends, span=FIT_SPAN, count=FIT_POINTS):
    """count points over span volts centred on centre, shifted to stay inside the window."""
    low, high = window_ends
    start = min(max(centre - span / 2, low), high - span)
    return [start + span * i / (count - 1) for i in range(count)]


def fit_gain(volts, freqs, target):
    """Straight-line fit: slope in MHz/V and the vctrl that gives target."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.size < 5 or volts.size != freqs.size:
        raise measure.MeasureError("the gain fit needs at least five points")
    if volts.max() - volts.min() < 0.1 - 1e-9:
        raise measure.MeasureError("the gain fit must span at least 100 mV")
    if not np.all(np.isfinite(freqs)):
        raise measure.MeasureError("a gain point is not finite")
    slope, offset = np.polyfit(volts, freqs, 1)
    if slope == 0:
        raise measure.MeasureError("the ring does not tune")
    return float(slope), float((target - offset) / slope)


def gain_fits(corner, bands, table, window_ends, workers=WORKERS):
    """Kvco at the lock point of the band each ratio uses; bands: {ratio: band}."""
    low, high = window_ends
    runs, points = [], {}
    for ratio, band in bands.items():
        target = ratio * COMPARE_MHZ
        top, bottom = table[(band, "low")], table[(band, "high")]
        guess = low + lock_position(top, bottom, target) * (high - low)
        points[ratio] = fit_points(guess, window_ends)
        runs += [(f"gain{ratio}_{i}", band, v) for i, v in enumerate(points[ratio])]
    waves = transient_runs(corner, runs, 30, False, "gain", workers=workers)
    fits = {}
    for ratio, band in bands.items():
        freqs = [ring_frequency(waves[f"gain{ratio}_{i}"], 12e-9, 30e-9) for i in range(FIT_POINTS)]
        slope, vlock = fit_gain(points[ratio], freqs, ratio * COMPARE_MHZ)
        fits[ratio] = {"band": band, "kvco": slope, "vlock": vlock, "volts": points[ratio], "freqs": freqs}
    return fits, waves


def loop_gain_spread(fits, pump_code):
    """Worst abs(Icp x abs(Kvco) / N / nominal - 1) in percent; pump_code: {(band, ratio): code}."""
    worst = 0.0
    for ratio, fit in fits.items():
        code = pump_code[(fit["band"], ratio)]
        value = codes.pump_current_ua(code) * abs(fit["kvco"]) / ratio
        worst = max(worst, abs(value / NOMINAL_LOOP_GAIN - 1) * 100.0)
    return worst


def committed_pump_codes():
    from nonivo import pump_table
    return pump_table.PUMP_CODE


# ------------------------------------------------------------------------------
# Pushing
# ------------------------------------------------------------------------------

def pushing(frequencies, step):
    """Worse of the two one-sided slopes in MHz/mV; frequencies at vdd - step, vdd, vdd + step."""
    low, mid, high = frequencies
    return max(abs(mid - low), abs(high - mid)) / (step * 1e3)


def pushing_runs(corner, band, vlock, workers=WORKERS):
    drop = corner.vdd - vlock
    freqs = []
    for sign, tag in ((-1, "down"), (0, "mid"), (1, "up")):
        vdd = corner.vdd + sign * PUSH_STEP
        freqs.append((tag, vdd, vdd - drop))
    jobs = []
    for tag, vdd, vctrl in freqs:
        control = band_sources(band, vdd) + [
            f"alter vctrl dc={vctrl:.4f}", "tran 0.016n 60n 0 0.016n", f"wrdata push_{tag}.txt v(p0) v(n0) i(vring)"]
        jobs.append((f"push_{tag}", circuit(corner, False, vdd), control))
    waves = run_jobs(corner, jobs, "push", workers)
    return [ring_frequency(waves[f"push_{tag}"], 20e-9, 60e-9) for tag, _, _ in freqs], waves


# ------------------------------------------------------------------------------
# Injection
# ------------------------------------------------------------------------------

def crossing_level(wave, t0):
    t, p0, n0 = wave["time"], wave["v(p0)"], wave["v(n0)"]
    times = measure.crossings(t, p0 - n0, 0.0, "rise")
    times = times[times > t0]
    if times.size == 0:
        raise measure.MeasureError("no stage-0 crossing after the settling time")
    return float(np.mean(np.interp(times, t, p0)))


def switch_figures(corner, band, vctrl, crossing):
    """On-resistance and overdrive of the injection switch at the crossing, pulse input at vdd."""
    vdd = corner.vdd
    switches = hierarchy.find(hierarchy.flatten(corner.netlist, "ring"), SWITCH_MODEL, "injb", ("p0", "n0"))
    devices = [f"@m.xring.{switch.path}.m{SWITCH_MODEL}" for switch in switches]
    lines = [line for line in circuit(corner, False) if not line.startswith("vinj")]
    lines += [f"vinj     inj    0  {vdd:g}",
              f"vp0      p0     0  {crossing + 0.005:.4f}",
              f"vn0      n0     0  {crossing - 0.005:.4f}"]
    control = [".control", "set num_threads=1"] + band_sources(band, vdd) + [
        f"alter vctrl dc={vctrl:.4f}", "op",
        "let id = " + " + ".join(f"{device}[id]" for device in devices),
        f"let vgs = {devices[0]}[vgs]", f"let vth = {devices[0]}[vth]",
        'echo "id = $&id"', 'echo "vgs = $&vgs"', 'echo "vth = $&vth"',
        "quit", ".endc", ".end"]
    log = ngspice.run("\n".join(["* switch"] + lines + control) + "\n", corner.folder, "switch")
    found = ngspice.figures(log, ["id", "vgs", "vth"])
    if found["id"] == 0:
        raise SimulationError("the injection switch carries no current when on")
    return {"ron": 0.01 / abs(found["id"]), "overdrive": abs(found["vgs"]) - abs(found["vth"])}


def held_phase(wave, stop, first_edge=5e-9, span=60e-9):
    """True when the ring keeps one phase to every other reference edge over the last span."""
    t, diff = wave["time"], wave["v(p0)"] - wave["v(n0)"]
    rising = measure.crossings(t, diff, 0.0, "rise")
    period = 2.0 / (REFERENCE_MHZ * 1e6)   # 7.5 ring cycles a reference period, so every other edge
    edges = np.arange(first_edge, stop - period, period)
    edges = edges[edges >= stop - period - span]
    if edges.size < 3:
        raise measure.MeasureError("fewer than three reference edges to judge the phase")
    phases = []
    for edge in edges:
        after = rising[rising > edge]
        if after.size == 0:
            raise measure.MeasureError("no ring edge after a reference edge")
        phases.append(after[0] - edge)
    frequency = measure.frequency(t, diff, 0.0, edges[0], edges[-1]) / 1e6
    return max(phases) - min(phases) < 10e-12 and abs(frequency - TARGET_MHZ) < 0.01 * TARGET_MHZ


def bisection_trials(low, high, count=LOCK_TRIALS):
    """count offsets splitting (low, high) evenly."""
    return [low + (high - low) * (i + 1) / (count + 1) for i in range(count)]


def narrow(low, high, trials, locked):
    """New bracket from trials sorted upward and whether each held lock."""
    for offset, held in zip(trials, locked):
        if held:
            low = offset
        else:
            return low, offset
    return low, high


def bisect_lock(judge, sides=("fast", "slow"), bracket=LOCK_BRACKET_MHZ, resolution=LOCK_RESOLUTION_MHZ,
                trials=LOCK_TRIALS):
    """Largest offset on each side that still locks, to within resolution.

    judge(offsets) takes {side: [offset, ...]} and returns {side: [locked, ...]},
    so every round of trials runs at once. Offset 0 is taken as locked and the
    bracket's top as unlocked.
    """
    brackets = {side: (0.0, bracket) for side in sides}
    while True:
        pending = {side: bisection_trials(low, high, trials)
                   for side, (low, high) in brackets.items() if high - low > resolution}
        if not pending:
            return {side: low for side, (low, _) in brackets.items()}
        results = judge(pending)
        for side, offsets in pending.items():
            if len(results[side]) != len(offsets):
                raise measure.MeasureError(f"{side}: {len(results[side])} results for {len(offsets)} trials")
            brackets[side] = narrow(*brackets[side], offsets, results[side])


def locking_range(corner, band, fit, workers=WORKERS):
    """Largest free-running offset on each side at which the pulse cell holds 750 MHz, by bisection.

    The benches read the locking range from the detuning ramps instead; this
    serves the check of the ramps against it.
    """
    slope, vlock = fit["kvco"], fit["vlock"]

    def judge(pending):
        jobs = []
        for side, offsets in pending.items():
            sign = 1 if side == "fast" else -1
            for index, offset in enumerate(offsets):
                vctrl = vlock + sign * offset / slope
                label = f"lock_{side}{index}"
                control = band_sources(band, corner.vdd) + [
                    f"alter vctrl dc={vctrl:.4f}", f"tran 0.026n {LOCK_STOP_NS}n 0 0.026n",
                    f"wrdata {label}.txt v(p0) v(n0)"]
                jobs.append((label, circuit(corner, True), control))
        waves = run_jobs(corner, jobs, "lock", workers)
        return {side: [held_phase(waves[f"lock_{side}{index}"], LOCK_STOP_NS * 1e-9) for index in range(len(offsets))]
                for side, offsets in pending.items()}

    return bisect_lock(judge)


def pulse_centres(wave, vdd, t0):
    """Centres of the whole injection pulses that rise after t0, at half vdd; four at least."""
    t, pulse = wave["time"], wave["v(inj)"]
    rises = measure.crossings(t, pulse, vdd / 2, "rise")
    falls = measure.crossings(t, pulse, vdd / 2, "fall")
    rises = rises[rises > t0]
    falls = np.array([falls[falls > rise][0] for rise in rises if np.any(falls > rise)])
    if falls.size < 4:
        raise measure.MeasureError("fewer than four injection pulses after the settling time")
    return 0.5 * (rises[:falls.size] + falls)


def crossing_offset(wave, vdd, t0):
    """Mean time from each injection pulse centre after t0 to the stage-0 crossing nearest it.

    Either polarity counts, because at 7.5 ring cycles a reference period the
    pulses meet rising and falling crossings in turn.
    """
    t, diff = wave["time"], wave["v(p0)"] - wave["v(n0)"]
    centres = pulse_centres(wave, vdd, t0)
    crossings = np.sort(np.concatenate([measure.crossings(t, diff, 0.0, "rise"),
                                        measure.crossings(t, diff, 0.0, "fall")]))
    if crossings.size < 2:
        raise measure.MeasureError("the ring has no crossings to compare with the pulses")
    offsets = []
    for centre in centres:
        nearest = crossings[np.argmin(np.abs(crossings - centre))]
        offsets.append(nearest - centre)
    return float(np.mean(offsets))


def clock_offsets(wave, vdd, t0, held):
    """Time from the held crossing before each rising edge of the divider clock to that edge.

    held is the crossing the ring holds after each pulse centre, so every
    edge is placed against the last pulse before it.
    """
    anchors = pulse_centres(wave, vdd, t0) + held
    edges = measure.crossings(wave["time"], wave["v(out1)"], vdd / 2, "rise")
    edges = edges[(edges > anchors[0]) & (edges < anchors[-1])]
    if edges.size < 8:
        raise measure.MeasureError("fewer than eight divider clock edges between pulses")
    return [float(edge - anchors[anchors < edge][-1]) for edge in edges]


def injection_figures(corner, band, vctrl, workers=INJECTION_WORKERS, window_ends=None):
    """Locking range on each side, supply pushing, held crossing and held-phase curve of one band,
    with its gain fitted around vctrl.

    window_ends is the window the caller has already measured at this corner;
    without it the window is measured here. The locking range, held crossing
    and curve come from one detuning ramp a side (nonivo.injection).
    """
    from nonivo import injection

    points = fit_points(vctrl, window_ends or window(corner))
    runs = [(f"fit{i}", band, v) for i, v in enumerate(points)]
    waves = transient_runs(corner, runs, 30, False, "fit", workers=workers)
    freqs = [ring_frequency(waves[label], 12e-9, 30e-9) for label, _, _ in runs]
    slope, vlock = fit_gain(points, freqs, TARGET_MHZ)
    fit = {"band": band, "kvco": slope, "vlock": vlock, "volts": points, "freqs": freqs}

    # the pushing runs go beside the two ramps
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        ramp_job = pool.submit(injection.ramp_figures, corner, band, fit, workers)
        push_job = pool.submit(pushing_runs, corner, band, vlock, workers)
        ramps = ramp_job.result()
        push, _ = push_job.result()
    return {"lock_range_fast_mhz": ramps["lock_range_fast_mhz"], "lock_range_slow_mhz": ramps["lock_range_slow_mhz"],
            "pushing_mhz_per_mv": pushing(push, PUSH_STEP),
            "injection_offset_ps": ramps["injection_offset_ps"], "clock_offsets_s": ramps["clock_offsets_s"],
            "held_curve": ramps["held_curve"], "ramp_mhz_per_period": ramps["ramp_mhz_per_period"]}


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

def window_distance(volts, freqs, target, window_ends):
    """Distance in V of the target's vctrl from the nearer window end, negative outside.

    volts and freqs span the window; a target beyond the measured frequencies is
    placed by extending the nearer straight segment.
    """
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    if np.any(np.diff(freqs) >= 0):
        raise measure.MeasureError("the band does not tune monotonically over the window")
    if target > freqs[0]:
        vtarget = volts[0] + (target - freqs[0]) * (volts[1] - volts[0]) / (freqs[1] - freqs[0])
    elif target < freqs[-1]:
        vtarget = volts[-1] + (target - freqs[-1]) * (volts[-1] - volts[-2]) / (freqs[-1] - freqs[-2])
    else:
        vtarget = float(np.interp(target, freqs[::-1], volts[::-1]))
    low, high = window_ends
    return min(vtarget - low, high - vtarget)


def drift_headroom(corner, band):
    """Worse headroom of a band found at one supply and temperature extreme, held at the other."""
    extremes = [extreme_corner(corner, vdd, temp) for vdd, temp in DRIFT_EXTREMES]
    windows = [window(extreme) for extreme in extremes]
    search = range(max(0, band - DRIFT_NEIGHBOURS), min(len(BANDS), band + DRIFT_NEIGHBOURS + 1))
    found = []
    for extreme, ends in zip(extremes, windows):
        fast, slow = probe(extreme, ends[0], "probe")
        table = band_sweeps(extreme, dict(zip(("low", "high"), ends)), search, (fast, slow), "search")
        found.append(lock_band(table))

    headroom = []
    for index, (extreme, ends) in enumerate(zip(extremes, windows)):
        held = found[1 - index]
        volts = [ends[0] + (ends[1] - ends[0]) * i / (FIT_POINTS - 1) for i in range(FIT_POINTS)]
        runs = [(f"held{i}", held, v) for i, v in enumerate(volts)]
        waves = transient_runs(extreme, runs, 30, False, "held", workers=WORKERS)
        freqs = [ring_frequency(waves[f"held{i}"], 12e-9, 30e-9) for i in range(FIT_POINTS)]
        headroom.append(window_distance(volts, freqs, TARGET_MHZ, ends))
    return min(headroom), found
