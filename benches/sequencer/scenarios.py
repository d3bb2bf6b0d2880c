# ==============================================================================
# scenarios.py  self-checking cases of the sequencer bench
# ==============================================================================

import importlib.util
import math

from model.parameters import BEND_RATIO, BandCurve
from model.plant import DELAY_CODES, band_frequency, sequencer_code, table_code
from nonivo.codes import RATIO_BITS

REFERENCE_PERIOD = 10e-9
FIRST_EDGE = 5e-9
LOCK_LIMIT_US = 40.0
DELAY_TOLERANCE = 2.5          # LSB, one LSB of search and the loop's residual detuning
LOR_LIMIT_PERIODS = 4.0
PHASE_LIMIT_PS = 150.0
SETTLED = 1e-6                 # s, run on after the last expected event
DISTURB_AFTER_LOCK = 2e-6
OUTAGE = 2e-6
RETRIM_DRIFT_LSB = 4
RETRIM_INTERVAL = 21.12e-6     # s, 2048 reference cycles of service and 64 of reading
RETRIM_ROUNDS = 13             # a step takes three readings, 42 us apart at the ends
RETRIM_HOLD = 0.7e-6           # s, longest pump hold of one reading
STATUS_LOCKED = 1 << 4
STATUS_BAD_WRITE = 1 << 8
STATUS_LOR = 1 << 7
STATE_BYPASS = 1
LOCK_STATE = 5
TRIM_STATE = 6
TRIM_START = 128
DELAY_OVERRIDE_OFFSET = 1        # LSB from the alignment code nearest the trim start
SETTLE_TIME_CONSTANTS = 5
SETTLE_LIMIT = 400e-6          # s, longest injected settling run, lock included
SETTLE_SPAN = 1e-6             # s, vctrl is averaged over the last comparisons of this span
GAIN_STEP = 0.05               # V, either side of vctrl for the oscillator gain
RUN_STATE = 9
RETRIM_STATE = 10
NARROW_STATES = {7, 8, 9, 10}  # settle, switch, run and retrim, after a trim
NARROW_DROP_PERIODS = 6        # reference periods from a mode write to the wide window
STRAY_DELAY = 1e-9             # s, 0.75 ring cycle at 750 MHz, inside win and outside the narrow window
RETRIM_CYCLES = 2048           # reference cycles of service between retrims
RUN_QUIET = 50                 # reference cycles clear of a retrim either side of the end
READ_MARGIN = 0.3e-6           # s, the register reads and the end, shorter than a retrim
NARROW_RETURN_PERIODS = 4      # injected reference cycles before the narrow window may return
RETRIM_GATE_PERIODS = 3        # reference cycles of each gap in injection
HELD_DETUNING = 4e6            # Hz, least the ring is held faster when the retrim starts
HELD_APPLIED = 4.25e6          # Hz, set HELD_LEAD cycles before, as the loop takes some back
HELD_LEAD = 30                 # reference cycles before the retrim that the ring is detuned
HELD_LOCK_RANGE = 7.5e6        # Hz, either side, the specification's least locking range
HELD_TAIL = 2e-6               # s, run on after the retrim's narrow window returns


class Scenario:
    def __init__(self, name, stop_s, setup, check, about):
        self.name = name
        self.stop_s = stop_s
        self.setup = setup
        self.check = check
        self.about = about


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def finish_when(bench, predicate, margin=SETTLED):
    """Stop margin after predicate first holds, reading the registers on the way."""
    def read_all():
        for register in ("status", "band", "delay"):
            bench.read(register, lambda value, key=register: bench.notes.__setitem__(key, value))

    def stop():
        bench.stop_s = min(bench.stop_s, bench.now + margin)
        bench.at(bench.now + margin / 2, read_all)
    bench.when(predicate, stop)


def after_lock(bench, delay, action):
    def schedule():
        bench.notes["first_lock"] = bench.now
        bench.at(bench.now + delay, action)
    bench.when(bench.locked, schedule)


def relocked_after(bench, key):
    """True once the sequencer has dropped lock after notes[key] and locked again."""
    dropped = []

    def predicate():
        if key not in bench.notes or bench.now <= bench.notes[key]:
            return False
        if not bench.locked():
            dropped.append(bench.now)
            return False
        return bool(dropped)
    return predicate


def alignment_codes(parameters, ratio, in_range=True):
    """Delay codes at which the injected crossing puts fb on ref2."""
    half = 0.5 / (ratio / 2 * parameters.f_ref)
    base = parameters.refdiv_s - parameters.fb_delay_s - parameters.injection_offset_s
    codes = []
    for k in range(-400, 401):
        # the crossing that makes fb lies -k half periods from the held one, and
        # the injected ring's bent cycle moves it by the bend read there
        bend = parameters.bend(-k) if ratio == BEND_RATIO else 0.0
        codes.append(sequencer_code(parameters.pulse_code(base + k * half - bend)))
    return [c for c in codes if 0 <= c <= DELAY_CODES - 1] if in_range else codes


def expected_bands(parameters, ratio):
    """Bands whose count at the window centre is within one count of the best.

    A window of 64 ref2 cycles resolves one count, so the search may keep
    either band of a near tie.
    """
    centre = 0.5 * sum(parameters.window)
    target = ratio / 2 * parameters.f_ref
    distance = {b: 64 * abs(band_frequency(parameters, b, centre) / target - 1) for b in range(64)}
    best = min(distance.values())
    return sorted(b for b, d in distance.items() if d <= best + 1)


def expected_band(parameters, ratio):
    centre = 0.5 * sum(parameters.window)
    target = ratio / 2 * parameters.f_ref
    return min(range(64), key=lambda b: abs(band_frequency(parameters, b, centre) - target))


def ratio_bits(ratio):
    """{ratio2, ratio1, ratio0} as the divider takes them."""
    return sum(bit << index for index, bit in enumerate(RATIO_BITS[ratio]))


def pump_code_checks(bench, report, ratio):
    status = bench.notes.get("status")
    checks = [("status_pump_code", status is not None and (status >> 9) & 0xF == report["pump_code"],
               f"STATUS {status}, pcode {report['pump_code']}")]
    # the Python copy of the generated table, when the generator has written it
    if importlib.util.find_spec("nonivo.pump_table") is not None:
        from nonivo.pump_table import PUMP_CODE
        expected = PUMP_CODE[(report["band"], ratio)]
        checks.append(("pump_table", report["pump_code"] == expected,
                       f"pcode {report['pump_code']}, table {expected}"))
    return checks


def largest_error(errors):
    """Largest magnitude of a list of signed errors, infinite when there is none."""
    return max((abs(e) for e in errors), default=math.inf)


def narrow_outside(bench):
    """States in which inj_narrow was high, other than those that follow a trim."""
    times = sorted({t for t, _ in bench.trace["inj_narrow"]} | {t for t, _ in bench.trace["state"]})
    states = {bench.level_at("state", t) for t in times if bench.level_at("inj_narrow", t) == 1}
    return sorted(states - NARROW_STATES)


def narrow_state_check(bench):
    outside = narrow_outside(bench)
    return ("narrow_after_trim", not outside, f"inj_narrow high in states {outside}")


def narrow_kept_check(bench, report):
    return ("narrow_kept_pulses", report["narrow_stopped"] == 0,
            f"pulses stopped by the narrow window: {report['narrow_stopped']}")


def pump_holds(bench, since):
    """(hold, release) of every pump hold that starts after since and ends in the run."""
    spans, start = [], None
    for t, value in bench.trace["pump_en"]:
        if t < since:
            continue
        if value == 0:
            start = t
        elif start is not None:
            spans.append((start, t))
            start = None
    return spans


def retrim_narrow_check(bench, since, name="narrow_wide_in_retrims"):
    """Every retrim gates injection on the wide window, and narrow returns only after
    NARROW_RETURN_PERIODS cycles with injection on again."""
    holds = pump_holds(bench, since)
    faults = []
    for hold, release in holds:
        moves = bench.changes_between("inj_en", hold, release + 1e-12)
        gates = [t for t, v in moves if v == 0]
        back = [t for t, v in moves if v == 1]
        if not gates or not back:
            faults.append(f"no gap in injection in the hold at {hold * 1e6:.2f} us")
            continue
        if bench.level_at("inj_narrow", gates[0]) != 0:
            faults.append(f"narrow high at the gap at {gates[0] * 1e6:.2f} us")
        risen = bench.first_time("inj_narrow", 1, after=gates[0])
        if risen is None:
            if bench.stop_s - release > 1e-6:
                faults.append(f"narrow never returned after the hold at {hold * 1e6:.2f} us")
            continue
        periods = (risen - back[-1]) / REFERENCE_PERIOD
        if periods < NARROW_RETURN_PERIODS:
            faults.append(f"narrow back {periods:.1f} cycles after injection at {risen * 1e6:.2f} us")
    detail = "; ".join(faults) if faults else f"{len(holds)} retrims on the wide window"
    return (name, bool(holds) and not faults, detail if holds else "no retrim in the run")


def narrow_never_check(bench, name, why):
    raised = bench.first_time("inj_narrow", 1)
    return (name, raised is None, f"inj_narrow raised at {raised}" if raised is not None else why)


def lock_checks(bench, report, mode, ratio):
    p = bench.parameters
    checks = []
    lock_time = report["lock_time_us"]
    checks.append(("locked", report["locked"], "sequencer reports lock"))
    checks.append(("status_locked", bool(bench.notes.get("status", 0) & STATUS_LOCKED),
                   f"STATUS read {bench.notes.get('status')}"))
    checks.append(("output_on_pll", bench.values["mux_sel"] == 1 and bench.last("mux_ack") == 1,
                   "mux select and acknowledge high"))
    checks.append(("lock_time", lock_time is not None and lock_time <= LOCK_LIMIT_US,
                   f"{lock_time} us, limit {LOCK_LIMIT_US}"))
    errors = report["final_phase_error_ps"]
    worst = largest_error(errors)
    checks.append(("phase_error", len(errors) >= 20 and worst <= PHASE_LIMIT_PS,
                   f"largest of the last 20 comparisons {worst:.1f} ps"))
    checks.append(("ratio_bits", bench.values["ratio"] == ratio_bits(ratio),
                   f"ratio bits {bench.values['ratio']:03b}"))
    checks += pump_code_checks(bench, report, ratio)
    window = p.window
    quarter = (window[1] - window[0]) / 4
    in_middle = window[0] + quarter <= report["vctrl"] <= window[1] - quarter
    checks.append(("vctrl_middle_half", in_middle, f"vctrl {report['vctrl']:.3f} V"))
    if not bench.notes.get("band_override"):
        bands = expected_bands(p, ratio)
        checks.append(("band", report["band"] in bands, f"band {report['band']}, expected one of {bands}"))
    if mode == "injected":
        codes = alignment_codes(p, ratio)
        near = min((abs(report["delay_code"] - c) for c in codes), default=math.inf)
        checks.append(("injection_on", bench.values["inj_en"] == 1 and not report["trim_failed"],
                       "inj_en high, trim passed"))
        checks.append(("delay_code", near <= DELAY_TOLERANCE,
                       f"code {report['delay_code']}, alignment at {[round(c, 1) for c in codes]}"))
        checks.append(("narrow_window", bench.values["inj_narrow"] == 1, "inj_narrow high after the trim"))
        checks.append(narrow_kept_check(bench, report))
    else:
        checks.append(("injection_off", bench.values["inj_en"] == 0, "inj_en low in integer mode"))
        checks.append(("narrow_off", bench.values["inj_narrow"] == 0, "inj_narrow low in integer mode"))
    checks.append(narrow_state_check(bench))
    checks.append(("no_calibration_failure", not report["cal_failed"], "cal_failed low"))
    band_read, delay_read = bench.notes.get("band"), bench.notes.get("delay")
    checks.append(("band_readback", band_read is not None and band_read & 0x3F == report["band"],
                   f"BAND read {band_read}, band {report['band']}"))
    checks.append(("delay_readback", delay_read is not None and delay_read & 0xFF == report["delay_code"],
                   f"DELAY read {delay_read}, code {report['delay_code']}"))
    return checks


def order_checks(bench, since):
    """After each mode write, nothing moves before the mux is back on the reference."""
    checks = []
    for t_write, address, data in bench.writes:
        if address != 0 or t_write < since:
            continue
        acked = t_write if not bench.level_at("mux_ack", t_write) else bench.first_time("mux_ack", 0, after=t_write)
        if acked is None:
            checks.append(("reference_first", False, f"no acknowledge after the write at {t_write * 1e6:.2f} us"))
            continue
        moved = [name for name in ("band", "ratio", "pump_pre", "pump_en", "bias_en", "ring_en")
                 if bench.changes_between(name, t_write, acked)]
        checks.append(("reference_first", not moved,
                       f"changed before the acknowledge: {moved}" if moved else
                       f"acknowledge {1e9 * (acked - t_write):.0f} ns after the write"))
    return checks


# ------------------------------------------------------------------------------
# Lock from reset
# ------------------------------------------------------------------------------

def lock_case(mode=None, ratio=None):
    """Lock from reset; without mode and ratio it takes those of the run."""
    def setup(bench):
        bench.mode = mode or bench.mode
        bench.ratio = ratio or bench.ratio
        finish_when(bench, bench.locked, 2e-6)

    def check(bench, report):
        return lock_checks(bench, report, bench.mode, bench.ratio)

    name = "lock" if mode is None else f"lock_{mode}_{ratio}"
    about = "lock from reset" if mode is None else f"lock from reset, {mode} mode, ratio {ratio}"
    return Scenario(name, 45e-6, setup, check, about)


def bypass_case(ratio):
    def setup(bench):
        bench.mode, bench.ratio = "bypass", ratio
        bench.at(4e-6, lambda: bench.read("status", lambda v: bench.notes.__setitem__("status", v)))

    def check(bench, report):
        status = bench.notes.get("status")
        return [
            ("bypass_state", status is not None and status & 0xF == STATE_BYPASS, f"STATUS {status}"),
            ("output_on_reference", bench.values["mux_sel"] == 0 and bench.last("mux_ack") in (0, None),
             "mux on the reference"),
            ("powered_down", bench.values["bias_en"] == 0 and bench.values["ring_en"] == 0, "bias and ring off"),
            ("ratio_bits", bench.values["ratio"] == ratio_bits(ratio), f"ratio bits {bench.values['ratio']:03b}"),
        ]

    return Scenario(f"bypass_{ratio}", 5e-6, setup, check, f"bypass from reset, ratio {ratio}")


# ------------------------------------------------------------------------------
# Calibration cases
# ------------------------------------------------------------------------------

def band_override_setup(bench):
    band = expected_band(bench.parameters, bench.ratio) + 1
    bench.notes["band_override"] = band
    bench.write("band", 1 << 6 | band)
    finish_when(bench, bench.locked, 2e-6)


def band_override_check(bench, report):
    band = bench.notes["band_override"]
    checks = lock_checks(bench, report, bench.mode, bench.ratio)
    checks = [c for c in checks if c[0] != "vctrl_middle_half"]
    others = {v for _, v in bench.trace["band"]} - {band, 0}
    checks.append(("override_band", report["band"] == band and not others,
                   f"band {report['band']}, others used {sorted(others)}"))
    return checks


def scale_bands(parameters, factor):
    for band, curve in parameters.bands.items():
        parameters.bands[band] = BandCurve(list(curve.vctrl), [f * factor for f in curve.freq])


def override_code(parameters, ratio):
    codes = alignment_codes(parameters, ratio)
    return round(min(codes, key=lambda c: abs(c - TRIM_START))) + DELAY_OVERRIDE_OFFSET


def delay_override_setup(bench):
    code = override_code(bench.parameters, bench.ratio)
    bench.notes["override_code"] = code
    bench.write("delay", 1 << 8 | code)
    finish_when(bench, bench.locked, 2e-6)


def delay_override_check(bench, report):
    checks = [c for c in lock_checks(bench, report, "injected", bench.ratio)
              if c[0] not in ("delay_code", "narrow_window")]
    trimmed = any(state == TRIM_STATE for _, state in bench.trace["state"])
    injecting = bench.first_time("inj_en", 1)
    codes = {bench.level_at("dcode", injecting)} if injecting is not None else set()
    codes |= {code for t, code in bench.trace["dcode"] if injecting is not None and t >= injecting}
    code = bench.notes["override_code"]
    checks.append(("override_code", codes == {code} and not trimmed,
                   f"codes used with injection on {sorted(codes)}, override {code}, trim run {trimmed}"))
    checks.append(("override_readback", bench.notes.get("delay") == 1 << 8 | code,
                   f"DELAY read {bench.notes.get('delay')}"))
    checks.append(narrow_never_check(bench, "override_wide_window", "inj_narrow low with the code overridden"))
    return checks


def no_bracket_setup(bench):
    scale_bands(bench.parameters, 0.5)
    finish_when(bench, lambda: bench.internal("seq.cal_failed") == 1, 2e-6)


def no_bracket_check(bench, report):
    return [
        ("calibration_failed", report["cal_failed"], "cal_failed high"),
        ("never_on_pll", not any(v for _, v in bench.trace["mux_sel"]), "mux select never raised"),
        ("not_locked", not report["locked"], "no lock declared"),
    ]


def end_band_case(name, band, offset):
    """The end band misses 750 MHz at the window centre by offset (a fraction),
    inside the window's reach, and the sequencer must lock on it."""
    def setup(bench):
        p = bench.parameters
        centre = 0.5 * sum(p.window)
        target = bench.ratio / 2 * p.f_ref
        scale_bands(p, target * (1 + offset) / band_frequency(p, band, centre))
        finish_when(bench, bench.locked, 2e-6)

    def check(bench, report):
        checks = lock_checks(bench, report, bench.mode, bench.ratio)
        checks.append(("end_band", report["band"] == band, f"band {report['band']}, expected {band}"))
        return checks

    side = "fast" if band == 0 else "slow"
    return Scenario(name, 45e-6, setup, check,
                    f"{side}est band {100 * abs(offset):.1f}% {'short of' if offset < 0 else 'past'} the target")


def gap_bands_setup(bench):
    """Every band misses 750 MHz by 1% or more, so counts pass but edges slip."""
    p = bench.parameters
    target = bench.ratio / 2 * p.f_ref
    for band in range(64):
        centre = target * 1.01 * 1.0202 ** (10 - band)
        p.bands[band] = BandCurve([0.0, p.vdd], [centre * 1.002, centre * 0.998])
    finish_when(bench, lambda: bench.internal("seq.cal_failed") == 1, 1e-6)
    bench.stop_s = 45e-6
    windows = bench.notes.setdefault("lock_windows", [])
    previous = [0]

    def watch():
        # record each lock window as (count, every edge inside win)
        done = bench.internal("window_done") and bench.internal("seq.state") == LOCK_STATE
        if done and not previous[0]:
            windows.append((bench.internal("window_count"), bench.internal("window_inside")))
        previous[0] = done
        return False
    bench.when(watch, lambda: None)


def gap_bands_check(bench, report):
    windows = bench.notes["lock_windows"]
    counted = [w for w in windows if abs(w[0] - 64) <= 1]
    return [
        ("no_false_lock", not report["locked"] and not any(v for _, v in bench.trace["mux_sel"]),
         "lock never declared, output never on the PLL"),
        ("calibration_failed", report["cal_failed"], "cal_failed high after the lock deadline"),
        ("counts_alone_would_lock", len(counted) >= 2 and not any(inside for _, inside in counted),
         f"{len(counted)} of {len(windows)} lock windows counted 64 +-1, none with every edge inside win"),
    ]


def trim_case(name, offset_lsb, lsb_s=None, fails=False):
    def setup(bench):
        p = bench.parameters
        if lsb_s is not None:
            p.scale_pulse(lsb_s)
        # put the alignment code offset_lsb from the start code
        codes = alignment_codes(p, bench.ratio, in_range=False)
        nearest = min(codes, key=lambda c: abs(c - TRIM_START))
        p.shift_pulse(p.pulse_centre(table_code(nearest)) - p.pulse_centre(table_code(TRIM_START + offset_lsb)))
        bench.notes["alignment"] = TRIM_START + offset_lsb
        finish_when(bench, bench.locked, 2e-6)

    def check(bench, report):
        if fails:
            return [
                ("trim_failed", report["trim_failed"], "trim_failed high"),
                ("integer_mode", bench.values["inj_en"] == 0, "injection off"),
                ("locked_integer", report["locked"] and bench.values["mux_sel"] == 1, "locked on the PLL"),
                narrow_never_check(bench, "failed_trim_wide_window", "inj_narrow low after the failed trim"),
            ]
        checks = lock_checks(bench, report, "injected", bench.ratio)
        code = report["delay_code"]
        checks.append(("trim_code", code is not None and abs(code - bench.notes["alignment"]) <= 1,
                       f"code {code}, alignment {bench.notes['alignment']}"))
        return checks

    return Scenario(name, 45e-6, setup, check, f"trim with the alignment {offset_lsb:+d} LSB from the start")


# ------------------------------------------------------------------------------
# Loss of reference
# ------------------------------------------------------------------------------

def lor_case(name, disturb, outage_s, shift_periods=0, blocked=False):
    """disturb(reference, t, outage, seed) edits the schedule and returns the last good edge.

    The option outage_s of the run overrides the outage. shift_periods moves
    the disturbance by whole reference periods, so that it falls in the other
    of the two windows of an fb period. With blocked, the narrow window must
    have stopped a pulse after the disturbance.
    """

    def setup(bench):
        bench.stop_s = 110e-6
        outage = bench.options.get("outage_s", outage_s)

        def hit():
            # the plant has already used the edge at now, so edits start just after it
            t = bench.now + 1e-12 + shift_periods * REFERENCE_PERIOD
            bench.edit_reference(
                lambda ref: bench.notes.__setitem__("last_good", disturb(ref, t, outage, bench.seed)))
            bench.notes["disturbed"] = t
            bench.notes["returned"] = t + outage
            bench.at(t + outage - 0.05e-6,
                     lambda: bench.notes.__setitem__("vctrl_parked", bench.plant.filter.vctrl))

        after_lock(bench, DISTURB_AFTER_LOCK, hit)
        finish_when(bench, relocked_after(bench, "returned"), 1e-6)

    def check(bench, report):
        notes = bench.notes
        if "last_good" not in notes:
            return [("disturbed", False, "lock never declared, so the reference was never disturbed")]
        last_good = notes["last_good"]
        pump_off = bench.first_time("pump_en", 0, after=notes["disturbed"])
        # A part left in integer mode by a failed trim has no injection to gate,
        # so its detection shows as the pump hold instead.
        if bench.level_at("inj_en", notes["disturbed"]) == 1:
            inj_off = bench.first_time("inj_en", 0, after=notes["disturbed"])
        else:
            inj_off = pump_off
        periods = None if inj_off is None else (inj_off - last_good) / REFERENCE_PERIOD
        narrow_on = bench.level_at("inj_narrow", notes["disturbed"]) == 1
        narrow_off = bench.first_time("inj_narrow", 0, after=notes["disturbed"]) if narrow_on else None
        narrow_periods = None if narrow_off is None else (narrow_off - last_good) / REFERENCE_PERIOD
        if name == "lor_stop":
            bench.notes["lor_periods"] = periods
            report["lor_periods"] = periods
        pump_periods = None if pump_off is None else (pump_off - last_good) / REFERENCE_PERIOD
        injected_inside = [t for t in bench.plant.injection_times
                           if t >= notes["disturbed"] and not _on_grid(t)]
        ack_drop = bench.first_time("mux_ack", 0, after=notes["disturbed"])
        qualified = notes["returned"] + 16 * REFERENCE_PERIOD
        window = bench.parameters.window
        parked = notes.get("vctrl_parked")
        refdiv = bench.first_time("refdiv_rst", 1, after=notes["disturbed"])
        status = notes.get("status")
        stopped = [t for t in bench.plant.blocked_times if t >= notes["disturbed"]]
        checks = [
            ("lor_injection_off", periods is not None and periods <= LOR_LIMIT_PERIODS,
             f"{periods} reference periods from the last good edge"),
            ("lor_pump_held", pump_periods is not None and pump_periods <= LOR_LIMIT_PERIODS,
             f"{pump_periods} reference periods"),
            ("no_stray_injection", not injected_inside, f"pulses away from good edges: {len(injected_inside)}"),
            ("output_held_on_ring", ack_drop is not None and ack_drop >= qualified,
             f"mux left the ring at {ack_drop}, reference good from {qualified}"),
            ("vctrl_parked_in_window", parked is not None and window[0] <= parked <= window[1],
             f"vctrl {parked} V before the return"),
            ("refdiv_reset", refdiv is not None and refdiv >= notes["returned"], f"refdiv reset at {refdiv}"),
            ("relocked", report["locked"] and bench.values["mux_sel"] == 1, "locked on the PLL again"),
            ("lor_status", status is not None and bool(status & STATUS_LOR), f"STATUS {status}"),
            ("lor_narrow_off", not narrow_on or (narrow_periods is not None and narrow_periods <= LOR_LIMIT_PERIODS),
             f"{narrow_periods} reference periods from the last good edge" if narrow_on else "inj_narrow already low"),
            narrow_state_check(bench),
            ("narrow_after_relock", bench.values["inj_narrow"] == int(not report["trim_failed"]),
             f"inj_narrow {bench.values['inj_narrow']}, trim failed {report['trim_failed']}"),
        ]
        if blocked:
            checks.append(("stray_pulse_blocked", bool(stopped),
                           f"pulses stopped by the narrow window: {len(stopped)}"))
        return checks

    return Scenario(name, 110e-6, setup, check, f"loss of reference: {name[4:]}")


def ring_stopped_setup(bench):
    """The ring dies while the reference is away; the return must still be taken."""
    bench.stop_s = 110e-6

    def hit():
        t = bench.now + 1e-12
        bench.edit_reference(lambda ref: bench.notes.__setitem__("last_good", stop_disturb(ref, t, OUTAGE, 1)))
        bench.notes["disturbed"] = t
        bench.notes["returned"] = t + OUTAGE
        bench.at(t + 0.5e-6, bench.plant.stall)

    def revive():
        bench.notes["on_reference"] = bench.now
        bench.plant.stall(False)

    after_lock(bench, DISTURB_AFTER_LOCK, hit)
    bench.when(lambda: "returned" in bench.notes and bench.now > bench.notes["returned"]
               and bench.last("mux_ack") == 0, revive)
    finish_when(bench, relocked_after(bench, "returned"), 1e-6)


def ring_stopped_check(bench, report):
    notes = bench.notes
    if "returned" not in notes:
        return [("disturbed", False, "lock never declared, so the reference was never disturbed")]
    taken = notes.get("on_reference")
    cycles = None if taken is None else (taken - notes["returned"]) / REFERENCE_PERIOD
    return [
        ("reference_taken_without_ring", cycles is not None and cycles <= 64,
         f"output on the reference {cycles} reference cycles after the return"),
        ("relocked", report["locked"] and bench.values["mux_sel"] == 1, "locked on the PLL again"),
    ]


def _on_grid(t):
    """A reference edge on the undisturbed 100 MHz grid."""
    phase = (t - FIRST_EDGE) / REFERENCE_PERIOD
    return abs(phase - round(phase)) < 1e-3


def stop_disturb(ref, t, outage, seed):
    last = ref.rises[ref.rises < t][-1]
    ref.stop(t, t + outage)
    return float(last)


def extra_disturb(ref, t, outage, seed):
    edge = ref.good_edge_after(t)
    ref.extra_edge(t)
    return edge


def stray_disturb(ref, t, outage, seed):
    edge = ref.good_edge_after(t)
    ref.extra_edge(t, delay=STRAY_DELAY, width=0.5e-9)
    return edge


def missing_disturb(ref, t, outage, seed):
    last = ref.rises[ref.rises < t][-1]
    ref.missing(t)
    return float(last)


def runt_disturb(ref, t, outage, seed):
    edge = ref.good_edge_after(t)
    ref.runt(t)
    return edge


def slow_reference_disturb(ref, t, outage, seed):
    last = ref.rises[ref.rises < t][-1]
    ref.frequency_change(t, t + outage, 70e6)
    return float(last)


def decay_disturb(ref, t, outage, seed):
    rises_before = ref.rises.copy()
    ref.decay(t, t + outage / 2, seed=seed)
    ref.stop(t + outage / 2, t + outage)
    kept = set(ref.rises)
    dropped = [r for r in rises_before if r >= t and r not in kept]
    first_dropped = dropped[0] if dropped else t
    return float(rises_before[rises_before < first_dropped][-1])


# ------------------------------------------------------------------------------
# Mode changes, register writes, retrim
# ------------------------------------------------------------------------------

def mode_change_case(name, start_mode, new_mode, new_ratio, restart=False):
    def setup(bench):
        bench.mode = start_mode
        bench.stop_s = 95e-6

        def change():
            bench.notes["changed"] = bench.now
            bench.write_mode(new_mode, new_ratio, restart)

        if start_mode == "bypass":
            bench.at(3e-6, change)
        else:
            after_lock(bench, DISTURB_AFTER_LOCK, change)
        if new_mode == "bypass":
            finish_when(bench, lambda: "changed" in bench.notes and bench.values["bias_en"] == 0, 1e-6)
        else:
            finish_when(bench, relocked_after(bench, "changed"), 1.5e-6)

    def check(bench, report):
        if "changed" not in bench.notes:
            return [("changed", False, "no lock before the mode write")]
        changed = bench.notes["changed"]
        checks = order_checks(bench, changed)
        if bench.level_at("inj_narrow", changed) == 1:
            dropped = bench.first_time("inj_narrow", 0, after=changed)
            periods = None if dropped is None else (dropped - changed) / REFERENCE_PERIOD
            checks.append(("narrow_dropped", periods is not None and periods <= NARROW_DROP_PERIODS,
                           f"inj_narrow low {periods} reference periods after the write"))
        if new_mode == "bypass":
            checks.append(("bypass", bench.values["mux_sel"] == 0 and bench.values["ring_en"] == 0
                           and bench.values["bias_en"] == 0, "output on the reference, ring and bias off"))
            checks.append(("narrow_off", bench.values["inj_narrow"] == 0, "inj_narrow low in bypass"))
        else:
            relock = bench.first_time("mux_ack", 1, after=bench.notes["changed"])
            checks += lock_checks(bench, report, new_mode, new_ratio)
            checks = [c for c in checks if c[0] != "lock_time"]
            relock_us = None if relock is None else (relock - bench.notes["changed"]) * 1e6
            checks.append(("relock_time", relock_us is not None and relock_us <= LOCK_LIMIT_US,
                           f"{relock_us} us from the write"))
        return checks

    return Scenario(name, 95e-6, setup, check, f"{start_mode} to {new_mode} at ratio {new_ratio}")


def bad_write_setup(bench):
    bench.stop_s = 60e-6

    def writes():
        bench.notes["writes"] = bench.now
        bench.notes["band_before"] = bench.values["band"]
        bench.write("mode", 3 | 2 << 2)
        bench.read("status", lambda v: bench.notes.__setitem__("status_mode", v))
        bench.read("mode", lambda v: bench.notes.__setitem__("mode_after_bad_mode", v))
        bench.write("status", 1 << 8)
        bench.read("status", lambda v: bench.notes.__setitem__("status_cleared", v))
        bench.write("mode", 2 | 3 << 2)
        bench.read("status", lambda v: bench.notes.__setitem__("status_ratio", v))
        bench.read("mode", lambda v: bench.notes.__setitem__("mode_after_bad_ratio", v))
        bench.at(bench.now + 2e-6, lambda: setattr(bench, "stop_s", bench.now + 0.1e-6))

    after_lock(bench, DISTURB_AFTER_LOCK, writes)


def bad_write_check(bench, report):
    notes = bench.notes
    if "writes" not in notes:
        return [("writes", False, "no lock before the writes")]
    since = notes["writes"]
    moved = [name for name in ("band", "ratio", "mux_sel", "pump_pre", "bias_en", "ring_en")
             if bench.changes_between(name, since, math.inf)]
    good_mode = 2 | 2 << 2
    return [
        ("bad_mode_flagged", bool(notes.get("status_mode", 0) & STATUS_BAD_WRITE), f"STATUS {notes.get('status_mode')}"),
        ("bad_mode_refused", notes.get("mode_after_bad_mode") == good_mode, f"MODE {notes.get('mode_after_bad_mode')}"),
        ("flag_cleared", notes.get("status_cleared") is not None and not notes["status_cleared"] & STATUS_BAD_WRITE,
         f"STATUS {notes.get('status_cleared')}"),
        ("bad_ratio_flagged", bool(notes.get("status_ratio", 0) & STATUS_BAD_WRITE), f"STATUS {notes.get('status_ratio')}"),
        ("bad_ratio_refused", notes.get("mode_after_bad_ratio") == good_mode, f"MODE {notes.get('mode_after_bad_ratio')}"),
        ("nothing_moved", not moved and report["locked"], f"outputs moved: {moved}"),
    ]


def bad_bypass_setup(bench):
    bench.mode = "bypass"

    def write():
        bench.notes["writes"] = bench.now
        bench.write("mode", 3 | 2 << 2)
        bench.read("status", lambda v: bench.notes.__setitem__("status", v))
        bench.read("mode", lambda v: bench.notes.__setitem__("mode_after", v))
    bench.at(3e-6, write)


def bad_bypass_check(bench, report):
    notes = bench.notes
    status = notes.get("status")
    moved = [name for name in ("band", "ratio", "mux_sel", "pump_pre", "bias_en", "ring_en")
             if bench.changes_between(name, notes["writes"], math.inf)]
    return [
        ("bad_mode_flagged", status is not None and bool(status & STATUS_BAD_WRITE), f"STATUS {status}"),
        ("still_bypass", status is not None and status & 0xF == STATE_BYPASS and notes.get("mode_after") == 2 << 2,
         f"STATUS {status}, MODE {notes.get('mode_after')}"),
        ("stayed_on_reference", not moved and bench.values["mux_sel"] == 0, f"outputs moved: {moved}"),
    ]


def retrim_setup(bench):
    bench.stop_s = 320e-6

    def drift():
        p = bench.parameters
        bench.notes["drift"] = bench.now
        bench.notes["code_before"] = bench.values["dcode"]
        bench.notes["centre_before"] = p.pulse_centre(table_code(bench.values["dcode"]))
        # the pulse arrives later, as after a temperature change
        p.shift_pulse(RETRIM_DRIFT_LSB * table_code(1) * p.pulse_lsb_s)
        bench.at(bench.now + RETRIM_ROUNDS * RETRIM_INTERVAL, lambda: setattr(bench, "stop_s", bench.now + 0.1e-6))

    after_lock(bench, 1e-6, drift)


def retrim_check(bench, report):
    notes = bench.notes
    if "drift" not in notes:
        return [("drift", False, "no lock before the drift")]
    # the reading settles where the loop needs no detuning, which is the PFD's
    # null rather than the retime flop's, so the static offset between them moves it
    p = bench.parameters
    aligned = min(alignment_codes(p, bench.ratio), key=lambda c: abs(c - notes["code_before"]))
    expected = sequencer_code(p.pulse_code(p.pulse_centre(table_code(aligned)) - (p.pump_offset_s - p.flop_offset_s)))
    holds = []
    start = None
    for t, value in bench.trace["pump_en"]:
        if t < notes["drift"]:
            continue
        if value == 0:
            start = t
        elif start is not None:
            holds.append(t - start)
            start = None
    return [
        ("retrim_followed", abs(report["delay_code"] - expected) <= 1.5,
         f"code {notes['code_before']} -> {report['delay_code']}, expected {expected:.1f}"),
        ("short_holds", len(holds) >= RETRIM_DRIFT_LSB and max(holds, default=1) <= RETRIM_HOLD,
         f"{len(holds)} holds, longest {max(holds, default=0) * 1e6:.2f} us"),
        ("stayed_locked", report["locked"] and not bench.changes_between("mux_sel", notes["drift"], math.inf),
         "lock and output kept"),
        narrow_kept_check(bench, report),
        retrim_narrow_check(bench, notes["drift"]),
    ]


# ------------------------------------------------------------------------------
# Retrim with the ring held off
# ------------------------------------------------------------------------------

def held_retrim_setup(bench):
    """The ring is detuned fast just before the first retrim after lock, to HELD_DETUNING or more.

    The locking range is widened to the specification's least, because the
    typical set holds only 0.5 MHz on its slow side and a sine of 5.3 MHz on
    its fast side, which a 4 MHz ring drifting 0.12 cycle in a gap would leave.
    """
    bench.mode, bench.ratio = "injected", 15
    p = bench.parameters
    p.lock_range_hz = (HELD_LOCK_RANGE, HELD_LOCK_RANGE)
    target = bench.ratio / 2 * p.f_ref

    def detune():
        notes = bench.notes
        notes["detuned"] = bench.now
        notes["code_before"] = bench.values["dcode"]
        # read at the C1 node, clear of the pump's ripple across R
        scale_bands(p, (target + HELD_APPLIED) / bench.plant.frequency(bench.plant.filter.vc1))
        bench.plant.curves.clear()
        bench.stop_s = bench.now + (HELD_LEAD + 4 * 16 + 8) * REFERENCE_PERIOD + HELD_TAIL

    def retrim():
        bench.notes["held_at_retrim"] = bench.plant.frequency(bench.plant.filter.vc1) - target

    bench.when(lambda: bench.locked() and bench.internal("seq.state") == RUN_STATE
               and bench.internal("seq.timer") == RETRIM_CYCLES - HELD_LEAD, detune)
    bench.when(lambda: "detuned" in bench.notes and bench.internal("seq.state") == RETRIM_STATE, retrim)


def held_retrim_check(bench, report):
    notes = bench.notes
    if "held_at_retrim" not in notes:
        return [("retrim", False, "no retrim after the detuning")]
    since = notes["detuned"]
    plant = bench.plant
    held = notes["held_at_retrim"]
    gaps, low = [], None
    for t, value in bench.changes_between("inj_en", since, math.inf):
        if value == 0:
            low = t
        elif low is not None:
            gaps.append((t - low) / REFERENCE_PERIOD)
            low = None
    stopped = [t for t in plant.blocked_times if t >= since]
    errors = [abs(f - r) for r, f, _ in plant.comparisons if r >= since]
    states = {v for _, v in bench.changes_between("state", since, math.inf)}
    codes = {v for _, v in bench.changes_between("dcode", since, math.inf)}
    reading = bench.internal("seq.reading_valid")
    return [
        ("held_detuning", held >= HELD_DETUNING,
         f"ring {held / 1e6:+.2f} MHz from the target as the retrim starts"),
        ("injection_kept", bench.values["inj_en"] == 1 and not stopped and low is None
         and max(gaps, default=math.inf) <= RETRIM_GATE_PERIODS + 0.5,
         f"{len(gaps)} gaps, longest {max(gaps, default=0):.1f} cycles, {len(stopped)} pulses stopped"),
        ("no_slip", bool(errors) and max(errors) < 0.25 / plant.frequency(),
         f"largest PFD error {max(errors, default=math.inf) * 1e12:.0f} ps after the detuning"),
        ("stayed_locked", report["locked"] and not bench.changes_between("mux_sel", since, math.inf)
         and states <= {RUN_STATE, RETRIM_STATE}, f"states after the detuning {sorted(states)}"),
        retrim_narrow_check(bench, since),
        ("code_held_on_one_reading", not codes and reading == 1,
         f"code {notes['code_before']}, later codes {sorted(codes)}, reading kept {reading}"),
    ]


# ------------------------------------------------------------------------------
# Injected settling
# ------------------------------------------------------------------------------

def injected_tau(parameters, band, code, vctrl, ratio):
    """Time constant in s of the injected loop, tau = f C g'(0) / (|Kvco| Icp f_compare) + R C1.

    With injection on, the pulses hold the crossing error e = detuning / g'(0),
    the pump integrates that error, and the loop is first order. g'(0) is
    taken on the steeper side of the held curve, which settles slower. The
    filter zero adds R C1, because vctrl also carries the pump current's drop
    across R, which decays with the error.
    """
    target = ratio / 2 * parameters.f_ref
    gain = (band_frequency(parameters, band, vctrl + GAIN_STEP)
            - band_frequency(parameters, band, vctrl - GAIN_STEP)) / (2 * GAIN_STEP)
    compare = parameters.f_ref / parameters.compare_divider
    capacitance = parameters.c1_f + parameters.c2_f
    slope = max(parameters.held_slopes())
    return (target * capacitance * slope / (abs(gain) * parameters.icp(code) * compare)
            + parameters.r_ohm * parameters.c1_f)


def injected_settle_setup(bench):
    """Lock in injected mode and run on for five time constants, retrim acting.

    The run ends in service clear of a retrim, so that the code read back is
    the one the loop settled with.
    """
    bench.mode, bench.ratio = "injected", 15
    bench.stop_s = (LOCK_LIMIT_US + 5) * 1e-6

    def finish():
        bench.stop_s = min(bench.now + READ_MARGIN, SETTLE_LIMIT)
        for register in ("status", "band", "delay"):
            bench.read(register, lambda value, key=register: bench.notes.__setitem__(key, value))

    def locked():
        tau = injected_tau(bench.parameters, bench.values["band"], bench.values["pcode"],
                           bench.plant.filter.vctrl, bench.ratio)
        due = bench.now + SETTLE_TIME_CONSTANTS * tau
        bench.notes.update(first_lock=bench.now, tau=tau, code_at_lock=bench.values["dcode"],
                           vctrl_at_lock=bench.plant.filter.vctrl)
        bench.stop_s = SETTLE_LIMIT
        bench.when(lambda: bench.now >= due and bench.internal("seq.state") == RUN_STATE
                   and RUN_QUIET <= bench.internal("seq.timer") < RETRIM_CYCLES - RUN_QUIET, finish)

    bench.when(bench.locked, locked)


def detuning_extremes(samples, since, detuning):
    """(slowest, fastest) detuning in Hz over the samples [(time, vctrl), ...] at or after since.

    detuning(vctrl) gives the free ring's distance from the target, ring faster
    positive.
    """
    values = []
    for time, vctrl in samples:
        if not (math.isfinite(time) and math.isfinite(vctrl)):
            raise ValueError(f"sample ({time!r}, {vctrl!r}) is not a pair of finite numbers")
        if time >= since:
            values.append(detuning(vctrl))
    if not values:
        raise ValueError(f"no sample at or after {since * 1e6:.2f} us")
    return min(values), max(values)


def injected_settle_check(bench, report):
    notes = bench.notes
    if "first_lock" not in notes:
        return [("locked", False, "lock never declared, so the injected loop was never followed")]
    p = bench.parameters
    plant = bench.plant
    tau = notes["tau"]
    run = bench.stop_s - notes["first_lock"]
    target = bench.ratio / 2 * p.f_ref
    tail = [v for t, _, v in plant.comparisons if t >= bench.stop_s - SETTLE_SPAN]
    vctrl = sum(tail) / len(tail) if tail else math.nan
    detuning = plant.frequency(vctrl) - target
    slowest, fastest = detuning_extremes([(t, v) for t, _, v in plant.comparisons], notes["first_lock"],
                                         lambda v: plant.frequency(v) - target)
    code = report["delay_code"]
    report.update({
        "injected_detuning_slow_mhz": slowest / 1e6,
        "injected_detuning_fast_mhz": fastest / 1e6,
        "injected_tau_us": tau * 1e6,
        "injected_run_us": run * 1e6,
        "injected_lock_vctrl_v": notes["vctrl_at_lock"],
        "injected_settle_vctrl_v": vctrl,
        "injected_settle_detuning_mhz": detuning / 1e6,
        "injected_delay_code": code,
        "injected_code_moved": code - notes["code_at_lock"],
        "injected_code_held_us": (bench.stop_s - bench.trace["dcode"][-1][0]) * 1e6,
        "injected_code_steps": [(round(t * 1e6, 3), value) for t, value in bench.trace["dcode"]
                                if t >= notes["first_lock"]],
    })
    checks = lock_checks(bench, report, "injected", bench.ratio)
    checks += [
        ("five_time_constants", run >= SETTLE_TIME_CONSTANTS * tau,
         f"{run * 1e6:.1f} us after lock, tau {tau * 1e6:.2f} us"),
        ("stayed_locked", report["locked"] and not bench.changes_between("mux_sel", notes["first_lock"], math.inf),
         "lock and output kept"),
        retrim_narrow_check(bench, notes["first_lock"], "narrow_held"),
        ("detuning_held", bool(tail) and p.held_error(detuning) is not None,
         f"ring {detuning / 1e6:+.3f} MHz from the target, locking range +{p.lock_range_hz[0] / 1e6:.2f} "
         f"and -{p.lock_range_hz[1] / 1e6:.2f} MHz"),
    ]
    return checks


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def _table():
    cases = [lock_case()]
    for mode in ("injected", "integer"):
        for ratio in (15, 13, 11):
            cases.append(lock_case(mode, ratio))
    for ratio in (15, 13, 11):
        cases.append(bypass_case(ratio))
    cases += [
        Scenario("band_override", 45e-6, band_override_setup, band_override_check, "band override"),
        Scenario("delay_override", 45e-6, delay_override_setup, delay_override_check, "delay code override"),
        Scenario("no_bracket", 30e-6, no_bracket_setup, no_bracket_check, "no band brackets the target"),
        Scenario("band_gap", 45e-6, gap_bands_setup, gap_bands_check, "best band 1% off the target"),
        end_band_case("end_band_fast", 0, -0.045),
        end_band_case("end_band_slow", 63, +0.045),
        trim_case("trim_below_start", -3),
        trim_case("trim_above_start", +3),
        trim_case("trim_end", -200, lsb_s=2e-12, fails=True),
        lor_case("lor_stop", stop_disturb, OUTAGE),
        lor_case("lor_extra_edge", extra_disturb, 0.0),
        lor_case("lor_extra_edge_next", extra_disturb, 0.0, shift_periods=1),
        lor_case("lor_stray_edge", stray_disturb, 0.0, blocked=True),
        lor_case("lor_missing_edge", missing_disturb, 0.0),
        lor_case("lor_missing_edge_next", missing_disturb, 0.0, shift_periods=1),
        lor_case("lor_runt", runt_disturb, 0.0),
        lor_case("lor_runt_next", runt_disturb, 0.0, shift_periods=1),
        lor_case("lor_70mhz", slow_reference_disturb, OUTAGE),
        lor_case("lor_decay", decay_disturb, OUTAGE),
        Scenario("lor_ring_stopped", 110e-6, ring_stopped_setup, ring_stopped_check,
                 "loss of reference with the ring dying meanwhile"),
        mode_change_case("mode_injected_to_integer", "injected", "integer", 15),
        mode_change_case("mode_integer_to_injected", "integer", "injected", 15),
        mode_change_case("mode_injected_to_bypass", "injected", "bypass", 15),
        mode_change_case("mode_integer_to_bypass", "integer", "bypass", 15),
        mode_change_case("mode_bypass_to_injected", "bypass", "injected", 15),
        mode_change_case("mode_bypass_to_integer", "bypass", "integer", 15),
        mode_change_case("mode_ratio_15_to_11", "injected", "injected", 11),
        mode_change_case("mode_restart", "injected", "injected", 15, restart=True),
        Scenario("bad_writes", 60e-6, bad_write_setup, bad_write_check, "refused register writes"),
        Scenario("bad_write_bypass", 6e-6, bad_bypass_setup, bad_bypass_check,
                 "refused register write in bypass"),
        Scenario("retrim", 320e-6, retrim_setup, retrim_check, "retrim in service after a delay drift"),
        Scenario("retrim_held", 80e-6, held_retrim_setup, held_retrim_check,
                 "retrim with the ring held 4 MHz off"),
        Scenario("injected_settle", SETTLE_LIMIT, injected_settle_setup, injected_settle_check,
                 "injected loop over five time constants after lock, retrim acting"),
    ]
    return {case.name: case for case in cases}


SCENARIOS = _table()
