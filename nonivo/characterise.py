# ==============================================================================
# characterise.py  block measurements for the phase-domain model
# ==============================================================================

import concurrent.futures
import math
import pathlib
import time

import numpy as np

from model.loop import pump_code
from nonivo import codes, delays, measure, ngspice, ring, supply

WORKERS        = 3                    # ngspice processes at once
TARGETS_HZ     = {11: 550e6, 13: 650e6, 15: 750e6}
LOCK_RATIO     = 15
CURVE_POINTS   = 7
RING_STOP_NS   = 30
RING_SETTLE_NS = 12                   # read from here, as the ring bench's gain fits
SEARCH_BANDS   = (0, 16)              # bands that seed the period fit
BAND_CODES     = 64
PUMP_CODES     = range(16)
OFFSET_DELAYS  = (-100e-12, 0.0, 100e-12)    # s, fb after ref2
FLOP_DELAYS    = np.arange(-5, 6) * 4e-12    # s, fb after ref2
LOGIC_EDGE     = "60p"

# ref2 and fb come through a copy of the refdiv and fbdiv output stage, loaded
# by the input inverter of the other phase detector and 20 fF of wire and logic.
EDGE_DRIVER = [
    ".subckt edge_driver in out vdd vss",
    "xp1   mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "xn1   mid  in   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
    "xp2   out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "xn2   out  mid  vss  vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "xp3   load out  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "xn3   load out  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
    "cwout out  vss  20f",
    ".ends edge_driver",
]

# A held pfd output pair, sized like the pfd's own output inverters.
PAIR_DRIVER = [
    ".subckt pair_driver in out outb vdd vss",
    "xp1   outb in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "xn1   outb in   vss  vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "xp2   out  outb vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "xn2   out  outb vss  vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "cwout  out  vss  4f",
    "cwoutb outb vss  4f",
    ".ends pair_driver",
]


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def _at(corner, folder):
    return ngspice.Corner(corner.name, corner.vdd, corner.temp, corner.header, corner.netlist, folder)


def _bias(vdd, used):
    """The bias cell with its outputs named in used (index -> node), the rest loaded by 50 kOhm."""
    nodes = [used.get(index, f"ib_idle{index}") for index in range(7)]
    lines = [f"vbiasen  bias_en 0 {vdd:g}", "xbias    bias_en " + " ".join(nodes) + " vdd 0 bias"]
    lines += [f"ridle{index}   ib_idle{index} 0 50k" for index in range(7) if index not in used]
    return lines


def _logic(name, vdd, value):
    """A static logic input through 1 kOhm, as the sequencer's pins drive it."""
    return [f"v{name}  {name}_s 0 {vdd * value:g}", f"r{name}  {name}_s {name} 1k"]


def _code_lines(vdd, code):
    lines = []
    for bit, value in enumerate(codes.bits(code, 4)):
        lines += _logic(f"pc{bit}", vdd, value)
    return lines


def _control(*body):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *body,
            "quit", ".endc", ".end"]


def _deck(title, lines, control):
    return "\n".join([f"* {title}"] + lines + control) + "\n"


def _read(folder, name):
    return measure.read_wrdata(pathlib.Path(folder) / name)


# ------------------------------------------------------------------------------
# Pump currents
# ------------------------------------------------------------------------------

def pump_currents(corner, folder, vctrl):
    """Sink (pfd up) and source (pfd dn) current in A for every code, vctrl held at vctrl."""
    vdd = corner.vdd
    lines = ngspice.header_lines(corner) + PAIR_DRIVER + [
        f"vdd      vdd    0  {vdd:g}",
        f"vforce   force  0  {vctrl:.4f}",
        "vmsink   force  out_sink    0",
        "vmsource force  out_source  0",
        f"vhigh    high   0  {vdd:g}",
        "vlow     low    0  0",
        "xupon    high up_on upb_on vdd 0 pair_driver",
        "xupoff   low  up_off upb_off vdd 0 pair_driver",
        "xdnon    high dn_on dnb_on vdd 0 pair_driver",
        "xdnoff   low  dn_off dnb_off vdd 0 pair_driver",
        "xsink    up_on upb_on dn_off dnb_off pc0 pc1 pc2 pc3 en pre out_sink ib_sink vdd 0 pump",
        "xsource  up_off upb_off dn_on dnb_on pc0 pc1 pc2 pc3 en pre out_source ib_source vdd 0 pump",
    ] + _bias(vdd, {4: "ib_sink", 5: "ib_source"}) + _code_lines(vdd, 0) + _logic("en", vdd, 1) + _logic("pre", vdd, 0)
    body = []
    for code in PUMP_CODES:
        body += [f"alter vpc{bit} dc={vdd * value:g}" for bit, value in enumerate(codes.bits(code, 4))]
        body += ["op", f"let sink{code} = i(vmsink)", f"let source{code} = -i(vmsource)",
                 f'echo "sink{code} = $&sink{code}"', f'echo "source{code} = $&source{code}"']
    log = ngspice.run(_deck("pump currents", lines, _control(*body)), folder, "pump")
    names = [f"{side}{code}" for code in PUMP_CODES for side in ("sink", "source")]
    found = ngspice.figures(log, names)
    currents = orient_pump({"sink": [found[f"sink{code}"] for code in PUMP_CODES],
                            "source": [found[f"source{code}"] for code in PUMP_CODES]})
    check_pump(currents)
    return currents


def orient_pump(currents):
    """Currents as magnitudes, with "reversed" set where pfd up sources and dn sinks.

    A reversed pump drives the loop away from lock. The loop bench still runs
    such a part on transistors, where the failure shows, so the polarity is
    reported rather than refused here.
    """
    sink = np.asarray(currents["sink"], dtype=float)
    source = np.asarray(currents["source"], dtype=float)
    reversed_ = bool(np.all(sink < 0) and np.all(source < 0))
    if reversed_:
        sink, source = -sink, -source
    return {"sink": [float(value) for value in sink], "source": [float(value) for value in source],
            "reversed": reversed_}


def check_pump(currents):
    """Every code must sink and source a positive current that rises with the code."""
    for side in ("sink", "source"):
        values = np.asarray(currents[side], dtype=float)
        if values.size != len(PUMP_CODES) or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"pump {side} currents are missing or not finite")
        if np.any(values <= 0):
            raise measure.MeasureError(f"pump {side} current is not positive at some code")
        if np.any(np.diff(values) <= 0):
            raise measure.MeasureError(f"pump {side} current does not rise with the code")


# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------

FILTER_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)


def filter_values(corner, folder):
    """R, C1 and C2 of the lpf cell from its small-signal admittance at vctrl."""
    vdd = corner.vdd
    lines = ngspice.header_lines(corner) + [
        f"vdd      vdd    0  {vdd:g}",
        "iac      0  vctrl  dc 0 ac 1",
        "rdc      vctrl  0  1e12",
        "xlpf     vctrl vdd 0 lpf",
    ]
    body = []
    for index, frequency in enumerate(FILTER_FREQUENCIES):
        body += [f"ac lin 1 {frequency:g} {frequency:g}", "let y = 1 / v(vctrl)",
                 f"let yre{index} = real(y)", f"let yim{index} = imag(y)",
                 f'echo "yre{index} = $&yre{index}"', f'echo "yim{index} = $&yim{index}"']
    log = ngspice.run(_deck("loop filter", lines, _control(*body)), folder, "filter")
    names = [f"y{part}{index}" for index in range(len(FILTER_FREQUENCIES)) for part in ("re", "im")]
    found = ngspice.figures(log, names)
    admittance = [complex(found[f"yre{index}"], found[f"yim{index}"]) for index in range(len(FILTER_FREQUENCIES))]
    return fit_filter(FILTER_FREQUENCIES, admittance)


def filter_admittance(frequency, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return s * c2 + s * c1 / (1 + s * r * c1)


def fit_filter(frequencies, admittance, tolerance=0.02):
    """R, C1, C2 of the second-order filter that match the admittance, each within tolerance."""
    from scipy import optimize

    f = np.asarray(frequencies, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if f.size < 3 or f.size != y.size or not np.all(np.isfinite(y)):
        raise measure.MeasureError("the filter needs at least three finite admittance points")

    # starting point from the low and high frequency ends
    total = y[0].imag / (2 * np.pi * f[0])
    r = 1 / y[-1].real if y[-1].real > 0 else 0.0
    c2 = y[-1].imag / (2 * np.pi * f[-1])
    if not (total > 0 and r > 0 and 0 < c2 < total):
        raise measure.MeasureError("the filter admittance does not look like R with C1 beside C2")

    def residual(log_values):
        values = np.exp(log_values)
        error = (filter_admittance(f, *values) - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    fit = optimize.least_squares(residual, np.log([r, total - c2, c2]))
    worst = np.max(np.abs(residual(fit.x)))
    if worst > tolerance:
        raise measure.MeasureError(f"the filter differs from R, C1, C2 by {worst * 100:.1f}%")
    r, c1, c2 = np.exp(fit.x)
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2)}


# ------------------------------------------------------------------------------
# Pump and pfd offset
# ------------------------------------------------------------------------------

def pump_offset(corner, folder, vctrl, code):
    """fb delay after ref2 at which the pfd and pump deliver no charge, and the pfd reset width.

    Three pfd and pump pairs see fb at three delays. The charge of the first
    comparison is a straight line in the delay, and its zero is the offset.
    """
    vdd = corner.vdd
    lines = ngspice.header_lines(corner) + EDGE_DRIVER + [
        f"vdd      vdd    0  {vdd:g}",
        f"vforce   force  0  {vctrl:.4f}",
        f"vref     ref_s  0  pulse(0 {vdd:g} 1n {LOGIC_EDGE} {LOGIC_EDGE} 9.94n 20n)",
    ] + _code_lines(vdd, code) + _logic("en", vdd, 1) + _logic("pre", vdd, 0)
    used = {}
    for index, delay in enumerate(OFFSET_DELAYS):
        lines += [
            f"vfb{index}     fb_s{index}  0  pulse(0 {vdd:g} {1e-9 + delay:.4e} {LOGIC_EDGE} {LOGIC_EDGE} 9.94n 20n)",
            f"rref{index}    ref_s  ref_in{index} 100",
            f"rfb{index}     fb_s{index}  fb_in{index} 100",
            f"xdref{index}   ref_in{index} ref2_{index} vdd 0 edge_driver",
            f"xdfb{index}    fb_in{index} fb{index} vdd 0 edge_driver",
            f"xpfd{index}    ref2_{index} fb{index} up{index} upb{index} dn{index} dnb{index} vdd 0 pfd",
            f"xpump{index}   up{index} upb{index} dn{index} dnb{index} pc0 pc1 pc2 pc3 en pre out{index} ib{index} vdd 0 pump",
            f"vm{index}      force out{index} 0",
        ]
        used[4 + index] = f"ib{index}"
    lines += _bias(vdd, used)
    vectors = " ".join([f"i(vm{index})" for index in range(len(OFFSET_DELAYS))] + ["v(up1)", "v(dn1)"])
    control = _control("tran 2p 11n 0 5p", f"wrdata offset.txt {vectors}")
    ngspice.run(_deck("pfd and pump offset", lines, control), folder, "offset")
    wave = _read(folder, "offset.txt")
    t = wave["time"]
    charges = [charge(t, wave[f"i(vm{index})"], 0.5e-9, 10.5e-9) for index in range(len(OFFSET_DELAYS))]
    offset, slope = zero_charge_delay(OFFSET_DELAYS, charges)
    up = pulse_width(t, wave["v(up1)"], vdd / 2, 0.5e-9, 10.5e-9)
    down = pulse_width(t, wave["v(dn1)"], vdd / 2, 0.5e-9, 10.5e-9)
    return {"pump_offset_s": offset, "pump_slope_a": slope, "pfd_reset_s": 0.5 * (up + down)}


def charge(t, current, t0, t1):
    """Integral of current over [t0, t1] in C, trapezoidal on the simulator's own points."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.size < 2 or not (t[0] <= t0 < t1 <= t[-1]):
        raise measure.MeasureError("charge window lies outside the data")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, current)], current[inside], [np.interp(t1, t, current)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def zero_charge_delay(delays, charges):
    """Delay where a straight line through (delay, charge) crosses zero, and its slope in A."""
    delays = np.asarray(delays, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if delays.size < 2 or delays.size != charges.size or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("the offset needs a finite charge at two delays or more")
    slope, intercept = np.polyfit(delays, charges, 1)
    # a negative slope is a reversed pump, which orient_pump reports
    if slope == 0:
        raise measure.MeasureError("charge does not change with fb delay")
    return float(-intercept / slope), float(slope)


def pulse_width(t, v, level, t0, t1):
    """Width of the first high pulse that starts inside [t0, t1]."""
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[(rises >= t0) & (rises <= t1)]
    if rises.size == 0:
        raise measure.MeasureError("no pulse in the window")
    falls = measure.crossings(t, v, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise measure.MeasureError("the pulse does not end")
    return float(falls[0] - rises[0])


# ------------------------------------------------------------------------------
# Retime flop offset
# ------------------------------------------------------------------------------

def flop_offset(corner, folder):
    """fb delay after ref2 at which the retime flop turns from early to late.

    ref2 runs at 100 MHz here, so every flop decides twice in 20 ns. The flop
    clears well inside the 5 ns low phase.
    """
    vdd = corner.vdd
    lines = ngspice.header_lines(corner) + EDGE_DRIVER + [
        f"vdd      vdd    0  {vdd:g}",
        f"vref     ref_s  0  pulse(0 {vdd:g} 1n {LOGIC_EDGE} {LOGIC_EDGE} 4.94n 10n)",
    ]
    for index, delay in enumerate(FLOP_DELAYS):
        lines += [
            f"vfb{index}     fb_s{index}  0  pulse(0 {vdd:g} {1e-9 + delay:.4e} {LOGIC_EDGE} {LOGIC_EDGE} 4.94n 10n)",
            f"rref{index}    ref_s  ref_in{index} 100",
            f"rfb{index}     fb_s{index}  fb_in{index} 100",
            f"xdref{index}   ref_in{index} ref2_{index} vdd 0 edge_driver",
            f"xdfb{index}    fb_in{index} fb{index} vdd 0 edge_driver",
            f"xflop{index}   ref2_{index} fb{index} late{index} vdd 0 retime",
        ]
    vectors = " ".join(f"v(late{index})" for index in range(len(FLOP_DELAYS)))
    control = _control("tran 2p 20n 0 5p", f"wrdata flop.txt {vectors}")
    ngspice.run(_deck("retime flop offset", lines, control), folder, "flop")
    wave = _read(folder, "flop.txt")
    t = wave["time"]
    decisions = []
    for index in range(len(FLOP_DELAYS)):
        first, second = np.interp([10.5e-9, 19.9e-9], t, wave[f"v(late{index})"]) > vdd / 2
        decisions.append(bool(second) if first == second else None)
    return flip_delay(FLOP_DELAYS, decisions)


def flip_delay(delays, late):
    """Middle of the step where the decisions turn from early to late.

    late holds True, False or None where the two edges disagreed, which only
    the delays at the step itself may do.
    """
    if len(late) != len(delays) or len(late) < 2:
        raise measure.MeasureError("one decision per delay is needed")
    decided = [(delay, value) for delay, value in zip(delays, late) if value is not None]
    values = [value for _, value in decided]
    if not values or values[0] or not values[-1]:
        raise measure.MeasureError(f"decisions {list(late)} do not run from early to late")
    turn = values.index(True)
    if not all(values[turn:]) or any(values[:turn]):
        raise measure.MeasureError(f"decisions {list(late)} turn more than once")
    first_late = late.index(True)
    last_early = max(index for index, value in enumerate(late) if value is False and index < first_late)
    if any(value is None for value in late[:last_early]) or any(value is None for value in late[first_late:]):
        raise measure.MeasureError(f"decisions {list(late)} are undecided away from the step")
    return float(0.5 * (delays[last_early] + delays[first_late]))


# ------------------------------------------------------------------------------
# Band curves
# ------------------------------------------------------------------------------

def _ring_run(corner, folder, label, band, vctrl):
    """One free-running ring run (slicers on), its frequency in Hz."""
    waves = ring.transient_runs(_at(corner, folder), [(label, band, vctrl)], RING_STOP_NS, False, label)
    return ring.ring_frequency(waves[label], RING_SETTLE_NS * 1e-9, RING_STOP_NS * 1e-9) * 1e6


def predicted_band(frequencies, target):
    """Band whose frequency is nearest target, from the period taken as straight in the band code.

    frequencies maps band -> Hz at one vctrl. The period grows with the switched
    capacitance, and the two measured bands nearest the target period give the
    line, so a bank that bends at its small codes still converges.
    """
    bands = sorted(frequencies)
    if len(bands) < 2:
        raise measure.MeasureError("two bands are needed to predict a band")
    periods = np.array([1 / frequencies[band] for band in bands])
    if np.any(np.diff(periods) <= 0):
        raise measure.MeasureError("the ring does not slow down with the band code")
    wanted = 1 / target
    upper = int(np.clip(np.searchsorted(periods, wanted), 1, len(bands) - 1))
    low, high = bands[upper - 1], bands[upper]
    slope = (periods[upper] - periods[upper - 1]) / (high - low)
    return int(min(BAND_CODES - 1, max(0, round(low + (wanted - periods[upper - 1]) / slope))))


def nearest_band(frequencies, target):
    """Band whose frequency lies nearest target (log scale), and whether the target lies between measured bands.

    The sequencer keeps the band whose lock point is nearest the window centre,
    which this is when the gain is alike in neighbouring bands.
    """
    bands = sorted(frequencies)
    band = min(bands, key=lambda code: abs(math.log(frequencies[code] / target)))
    bracketed = any(frequencies[low] >= target >= frequencies[high]
                    for low, high in zip(bands, bands[1:]) if high == low + 1)
    at_end = (band == 0 and frequencies[0] < target) or (band == BAND_CODES - 1 and frequencies[band] > target)
    return band, bracketed or at_end


def band_curves(corner, folder, window_volts, pool, targets=None, neighbours=True, lock_ratio=LOCK_RATIO):
    """Band the sequencer would use for each ratio and its frequency at CURVE_POINTS vctrl values.

    targets maps ratio -> Hz (every ratio by default). With neighbours, the
    bands either side of lock_ratio's band are measured as well.
    """
    targets = TARGETS_HZ if targets is None else targets
    centre = 0.5 * sum(window_volts)
    folder = pathlib.Path(folder)
    measured = {}

    def centre_runs(bands):
        new = [band for band in sorted(set(bands)) if band not in measured]
        results = pool.map(lambda band: _ring_run(corner, folder / "bands", f"centre{band:02d}", band, centre), new)
        measured.update(zip(new, results))

    centre_runs(SEARCH_BANDS)
    chosen = {}
    for _ in range(6):
        wanted = []
        for ratio, target in targets.items():
            if ratio in chosen:
                continue
            band, settled = nearest_band(measured, target)
            if settled:
                chosen[ratio] = band
            else:
                guess = predicted_band(measured, target)
                wanted += [code for code in (guess - 1, guess, guess + 1) if 0 <= code < BAND_CODES]
        if len(chosen) == len(targets):
            break
        if all(band in measured for band in wanted):
            raise measure.MeasureError("the band search stopped without bracketing every target")
        centre_runs(wanted)
    else:
        raise measure.MeasureError("the band search did not bracket every target")

    # The sequencer's neighbour count may settle on either neighbour of the
    # band found for the lock ratio, which the loop bench then runs on
    # transistors, so both are measured as well.
    lock_band = chosen[lock_ratio]
    around = {band for band in (lock_band - 1, lock_band + 1) if 0 <= band < BAND_CODES} if neighbours else set()
    points = np.linspace(window_volts[0], window_volts[1], CURVE_POINTS)
    runs = [(band, float(v)) for band in sorted(set(chosen.values()) | around) for v in points]

    # A curve point at the centre is the search's own run of that band, so it is not made twice.
    known = {(band, f"{centre:.4f}"): frequency for band, frequency in measured.items()}
    fresh = [run for run in runs if (run[0], f"{run[1]:.4f}") not in known]
    made = pool.map(lambda run: _ring_run(corner, folder / "curves", f"curve{run[0]}_{run[1]:.3f}", *run), fresh)
    known.update({(band, f"{v:.4f}"): frequency for (band, v), frequency in zip(fresh, made)})
    results = [known[(band, f"{v:.4f}")] for band, v in runs]

    curves = {}
    for (band, v), frequency in zip(runs, results):
        curves.setdefault(band, {"vctrl": [], "freq": []})
        curves[band]["vctrl"].append(v)
        curves[band]["freq"].append(frequency)
    reached = {ratio: bool(min(curves[band]["freq"]) <= targets[ratio] <= max(curves[band]["freq"]))
               for ratio, band in chosen.items()}
    return {"bands": curves, "band_for_ratio": chosen, "reached": reached,
            "centre_hz": dict(sorted(measured.items()))}


def band_curve(corner, folder, band, window_volts, pool):
    """One band's frequency at CURVE_POINTS vctrl values over the window."""
    points = [float(v) for v in np.linspace(window_volts[0], window_volts[1], CURVE_POINTS)]
    made = pool.map(lambda v: _ring_run(corner, pathlib.Path(folder) / "curves", f"curve{band}_{v:.3f}", band, v),
                    points)
    return {"vctrl": points, "freq": list(made)}


def lock_point(bands, ratio=15):
    """Band the search found for the lock ratio and the vctrl of its target on the measured curve."""
    band = bands["band_for_ratio"][ratio]
    curve = bands["bands"][band]
    order = np.argsort(curve["freq"])
    return band, float(np.interp(TARGETS_HZ[ratio], np.asarray(curve["freq"])[order],
                                 np.asarray(curve["vctrl"])[order]))


# ------------------------------------------------------------------------------
# Whole set
# ------------------------------------------------------------------------------

LOOP_CELLS = ("lpf", "pump")   # placed only by loop_blocks


def characterise(corner, folder=None, lock_ratio=LOCK_RATIO, with_loop_blocks=True):
    """Every block measurement the model needs at one corner, as a JSON-ready dict.

    Without with_loop_blocks the filter and pump are left for loop_blocks, and
    no deck places the lpf or pump cell.

    "reached" says for each ratio whether its band holds the target inside the
    window. Where 750 MHz is not reached, the fb delay is taken at the window
    end nearest to it, and the model fails that ratio.
    """
    folder = pathlib.Path(folder or corner.folder) / "characterise"
    started = time.time()
    timings = {}

    def timed(name, function, *arguments):
        begun = time.time()
        value = function(*arguments)
        timings[name] = time.time() - begun
        return value

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        delay_job = pool.submit(timed, "pulse", delays.pulse_delays, _at(corner, folder))
        flop_job = pool.submit(timed, "flop", flop_offset, corner, folder / "flop")
        window_volts = pool.submit(timed, "window", ring.window, _at(corner, folder)).result()
        centre = 0.5 * sum(window_volts)
        bands = timed("bands", band_curves, corner, folder, window_volts, pool, None, True, lock_ratio)

        band, vctrl_lock = lock_point(bands)
        code = pump_code(band, 15)
        feedback_job = pool.submit(timed, "fb", delays.feedback_delay, _at(corner, folder), band, vctrl_lock)
        supply_job = pool.submit(timed, "supply", supply.supply_slopes, _at(corner, folder))

        pulse_zero, pulse_lsb, refdiv, pulse_half, pulse_table = delay_job.result()
        pulse_step, pulse_reach = delays.pulse_figures(pulse_table)
        fb_delay, half_period, clock_delay = feedback_job.result()
        result = {
            "corner": corner.name,
            "vdd": corner.vdd,
            "temp": corner.temp,
            "window": list(window_volts),
            "pump_vctrl": centre,
            "lock_code": code,
            "lock_band": band,
            "lock_vctrl": vctrl_lock,
            "pulse_zero_s": pulse_zero,
            "pulse_lsb_s": pulse_lsb,
            "pulse_table": [[code, centre] for code, centre in sorted(pulse_table.items())],
            "pulse_step_s": pulse_step,
            "pulse_reach_s": pulse_reach,
            "refdiv_s": refdiv,
            "pulse_supply_s_per_v": supply_job.result()[0],
            "refdiv_supply_s_per_v": supply_job.result()[1],
            "pulse_half_s": pulse_half,
            "fb_delay_s": fb_delay,
            "clock_delay_s": clock_delay,
            "half_period_s": half_period,
            "flop_offset_s": flop_job.result(),
            **bands,
        }
        if with_loop_blocks:
            result.update(timed("loop blocks", loop_blocks, corner, folder, result, pool))
    timings["total"] = time.time() - started
    result["seconds"] = timings
    return result


def loop_blocks(corner, folder, measured, pool=None):
    """Filter, pump currents at the window centre and pump offset at the lock code.

    These are the only characterisation decks that place the lpf and pump
    cells, so the rest can be shared while they are measured at every run.
    """
    folder = pathlib.Path(folder)
    centre, code = measured["pump_vctrl"], measured["lock_code"]
    own = pool is None
    pool = pool or concurrent.futures.ThreadPoolExecutor(WORKERS)
    try:
        filter_job = pool.submit(filter_values, corner, folder / "filter")
        pump_job = pool.submit(pump_currents, corner, folder / "pump", centre)
        offset_job = pool.submit(pump_offset, corner, folder / "offset", centre, code)
        return {"filter": filter_job.result(), "pump": pump_job.result(), **offset_job.result()}
    finally:
        if own:
            pool.shutdown()
