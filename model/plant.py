# ==============================================================================
# plant.py  event-driven analog loop around the sequencer
# ==============================================================================
#
# Times in s, frequencies in Hz, ring phase in ring cycles. Stage-0 crossings
# of either polarity sit at multiples of half a cycle, and the divider counts
# N cycles from the crossing at phase 0, so fb rises at phase k N (plus the
# crossing-to-fb delay).

import heapq
import math

import numpy as np

from model.parameters import BEND_RATIO, TOP_CODE

PRESET_TAU = 1e-6          # s, preset settling to the window centre
SUBSTEP = 0.5e-9           # s, longest phase-integration step
WINDOW_HALF_CYCLES = 1.0   # wide window, either side of the expected reference edge
NARROW_HALF_CYCLES = 0.5   # narrow window, either side of the expected reference edge
DELAY_CODES = 256          # codes of the sequencer's delay
MUX_REF_EDGES = 3          # reference edges before the mux acknowledges
MUX_RING_CYCLES = 3        # ring cycles before the mux acknowledges
OVERSHOOT = 1.5            # largest pull as a share of the crossing error
RATIOS = (11, 13, 15)


class PlantError(ValueError):
    """A plant that cannot be built or run as asked."""


# ------------------------------------------------------------------------------
# Delay codes
# ------------------------------------------------------------------------------

# The pulse table may hold fewer codes than the sequencer drives (a 7-bit
# cell under the 8-bit sequencer), so the sequencer's code is read as the same
# share of the table's span, interpolated between its codes.

def table_code(code):
    """Pulse-table code for a sequencer delay code."""
    return code * (TOP_CODE + 1) / DELAY_CODES


def sequencer_code(code):
    """Sequencer delay code for a pulse-table code."""
    return code * DELAY_CODES / (TOP_CODE + 1)


# ------------------------------------------------------------------------------
# Reference schedule
# ------------------------------------------------------------------------------

class Reference:
    """Pulses of the buffered reference, editable before the run."""

    def __init__(self, frequency=100e6, stop_s=100e-6, first_s=5e-9):
        if not (frequency > 0 and stop_s > first_s):
            raise PlantError("reference needs a positive frequency and a stop after its first edge")
        self.frequency = frequency
        period = 1.0 / frequency
        rises = np.arange(first_s, stop_s, period)
        self.rises = rises
        self.falls = rises + period / 2

    def _keep(self, mask):
        self.rises = self.rises[mask]
        self.falls = self.falls[mask]

    def _add(self, rises, falls):
        rises = np.concatenate([self.rises, np.asarray(rises, float)])
        falls = np.concatenate([self.falls, np.asarray(falls, float)])
        order = np.argsort(rises, kind="stable")
        self.rises, self.falls = rises[order], falls[order]

    def good_edge_after(self, t):
        index = np.searchsorted(self.rises, t)
        if index >= self.rises.size:
            raise PlantError(f"no reference edge after {t:g} s")
        return float(self.rises[index])

    def stop(self, at, until=None):
        """No edges from at (until the given time, if any)."""
        end = math.inf if until is None else until
        self._keep(~((self.rises >= at) & (self.rises < end)))

    def missing(self, at, count=1):
        first = np.searchsorted(self.rises, at)
        mask = np.ones(self.rises.size, bool)
        mask[first:first + count] = False
        self._keep(mask)

    def extra_edge(self, at, delay=3e-9, width=1e-9):
        """A narrow pulse delay after the first edge from at."""
        edge = self.good_edge_after(at)
        self._shorten_before(edge + delay)
        self._add([edge + delay], [edge + delay + width])

    def runt(self, at, width=0.6e-9):
        """A runt that the Schmitt input turns into a narrow pulse mid-period."""
        edge = self.good_edge_after(at)
        start = edge + 0.5 / self.frequency
        self._shorten_before(start)
        self._add([start], [start + width])

    def _shorten_before(self, t):
        # a pulse still high at t ends there, so edges stay in order
        inside = (self.rises < t) & (self.falls > t)
        self.falls = np.where(inside, t - 0.1e-9, self.falls)

    def frequency_change(self, start, end, frequency):
        self.stop(start, end)
        period = 1.0 / frequency
        first = self.rises[self.rises < start]
        t0 = (first[-1] + period) if first.size else start
        rises = np.arange(t0, end, period)
        self._add(rises, rises + period / 2)

    def decay(self, start, end, seed=1):
        """Edges drop out with a chance rising from 0 at start to 1 at end.

        Edges from end on are kept, so a stop or a return can follow.
        """
        rng = np.random.default_rng(seed)
        share = np.clip((self.rises - start) / (end - start), 0.0, 1.0)
        share[self.rises >= end] = 0.0
        self._keep(rng.random(self.rises.size) >= share)

    def edges(self):
        """(time, level) for every transition, in time order."""
        times = np.concatenate([self.rises, self.falls])
        levels = np.concatenate([np.ones(self.rises.size, int), np.zeros(self.falls.size, int)])
        order = np.lexsort((levels, times))
        return times[order], levels[order]


# ------------------------------------------------------------------------------
# Filter, exact between events
# ------------------------------------------------------------------------------

class Filter:
    """R in series with C1, C2 in parallel, both returned to vdd."""

    def __init__(self, r_ohm, c1_f, c2_f, vctrl, vdd):
        if min(r_ohm, c1_f, c2_f) <= 0:
            raise PlantError("filter values must be positive")
        self.r, self.c1, self.c2, self.vdd = r_ohm, c1_f, c2_f, vdd
        self.ctotal = c1_f + c2_f
        self.tau = r_ohm * c1_f * c2_f / self.ctotal
        self.vctrl = vctrl
        self.vc1 = vctrl

    def states_after(self, dt, current):
        """(vctrl, vc1) after dt with a constant current into vctrl."""
        charge = self.c1 * self.vc1 + self.c2 * self.vctrl + current * dt
        diff_end = current * self.tau / self.c2
        diff = diff_end + (self.vctrl - self.vc1 - diff_end) * math.exp(-dt / self.tau)
        vctrl = (charge + self.c1 * diff) / self.ctotal
        vc1 = (charge - self.c2 * diff) / self.ctotal
        return vctrl, vc1

    def preset_after(self, dt, target):
        decay = math.exp(-dt / PRESET_TAU)
        return target + (self.vctrl - target) * decay, target + (self.vc1 - target) * decay

    def advance(self, dt, current, preset_target=None):
        if preset_target is None:
            vctrl, vc1 = self.states_after(dt, current)
        else:
            vctrl, vc1 = self.preset_after(dt, preset_target)
        # the pump output cannot leave the rails
        self.vctrl = min(max(vctrl, 0.0), self.vdd)
        self.vc1 = min(max(vc1, 0.0), self.vdd)


# ------------------------------------------------------------------------------
# Band curves
# ------------------------------------------------------------------------------

def band_frequency(parameters, band, vctrl):
    """Free-running frequency of any band 0..63.

    A band without a measured curve is interpolated in log frequency between
    the nearest measured bands, or extended from the two outermost ones,
    because the block benches measure only the bands near each target.
    """
    bands = parameters.bands
    if band in bands:
        return bands[band].frequency(vctrl)
    known = sorted(bands)
    if not known:
        raise PlantError("parameters hold no band curve")
    if len(known) == 1:
        return bands[known[0]].frequency(vctrl)
    below = [b for b in known if b < band]
    above = [b for b in known if b > band]
    if below and above:
        low, high = below[-1], above[0]
    elif above:
        low, high = above[0], above[1]
    else:
        low, high = below[-2], below[-1]
    f_low = math.log(bands[low].frequency(vctrl))
    f_high = math.log(bands[high].frequency(vctrl))
    return math.exp(f_low + (f_high - f_low) * (band - low) / (high - low))


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

class Plant:
    """Reference, refdiv, PFD, pump, filter, ring, dividers, retime flop, mux."""

    CONTROLS = ("bias_en", "ring_en", "pump_en", "pump_pre", "inj_en", "inj_narrow", "refdiv_rst",
                "mux_sel", "mux_rst", "band", "pcode", "dcode", "ratio")

    def __init__(self, parameters, ratio=15, reference=None, vctrl=None):
        if ratio not in RATIOS:
            raise PlantError(f"ratio {ratio} is not one of {RATIOS}")
        self.p = parameters
        self.ratio = ratio
        self.reference = reference if reference is not None else Reference(parameters.f_ref)
        window = parameters.window
        self.centre = 0.5 * (window[0] + window[1])
        self.filter = Filter(parameters.r_ohm, parameters.c1_f, parameters.c2_f,
                             self.centre if vctrl is None else vctrl, parameters.vdd)
        self.injection_period = 1.0 / parameters.f_ref

        self.t = 0.0
        self.theta = 0.0
        self.consumed = -math.inf
        self.curves = {}
        self.stalled = False
        self.controls = {name: 0 for name in self.CONTROLS}
        self.controls.update(pump_pre=1, refdiv_rst=1, mux_rst=1, dcode=DELAY_CODES // 2, ratio=ratio)

        # logic-visible levels
        self.levels = {"clk_ref": 0, "fb": 0, "fbq": 0, "late": 0, "mux_ack": 0, "win": 0}
        self.ref2 = 0
        self.refdiv_phase = 0
        self.up = 0
        self.down = 0
        self.reset_pending = False

        self.mux_target = 0
        self.mux_count = 0
        self.mux_ring_due = None

        self.queue = []
        self.sequence = 0
        times, levels = self.reference.edges()
        self.ref_times = times
        self.ref_levels = levels
        self.ref_index = 0
        self._next_thresholds()

        self.comparisons = []      # (ref2 time, fb time at PFD, vctrl)
        self.last_ref2 = None
        self.last_fb = None
        self.injections = 0
        self.last_inject = None     # time of the last pull, at the crossing it held
        self.injection_times = []   # reference edges that fired a pulse
        self.blocked_times = []     # reference edges that the narrow window stopped
        self.ref_rises = []

    # --------------------------------------------------------------------------
    # Controls from the logic
    # --------------------------------------------------------------------------

    def set_controls(self, **values):
        changed = {k: v for k, v in values.items() if self.controls.get(k) != v}
        unknown = set(changed) - set(self.CONTROLS)
        if unknown:
            raise PlantError("unknown controls: " + ", ".join(sorted(unknown)))
        self.controls.update(changed)
        if "ratio" in changed:
            self.ratio = self._ratio_from(changed["ratio"])
            self._next_thresholds()
        if "mux_rst" in changed or "mux_sel" in changed:
            self._mux_request()
        if "refdiv_rst" in changed and changed["refdiv_rst"]:
            self.ref2 = 0
            self.refdiv_phase = 0

    @staticmethod
    def _ratio_from(value):
        if value in RATIOS:
            return value
        table = {0b011: 11, 0b101: 13, 0b111: 15}
        if value not in table:
            raise PlantError(f"ratio bits {value:03b} select no ratio")
        return table[value]

    def align(self, phase_error_s):
        """Ring phase that puts the first fb edge phase_error_s after the first ref2 edge."""
        f = self.frequency()
        if f <= 0:
            raise PlantError("the ring must run before it can be aligned")
        first_ref2 = self.reference.rises[0] + self.p.refdiv_s
        crossing = first_ref2 + phase_error_s - self.p.fb_delay_s
        self.theta = self.ratio - f * crossing
        if self.theta < 0:
            raise PlantError("the first comparison comes before the ring has turned once")
        self.consumed = -math.inf
        self._next_thresholds()

    def replace_reference(self, reference):
        """Edges of an edited schedule from now on."""
        self.reference = reference
        times, levels = reference.edges()
        future = times > self.t
        self.ref_times = times[future]
        self.ref_levels = levels[future]
        self.ref_index = 0

    def ring_running(self):
        return bool(self.controls["ring_en"] and self.controls["bias_en"] and not self.stalled)

    def stall(self, stalled=True):
        """Stop the ring whatever its controls, as a ring that has died."""
        self.stalled = stalled

    def frequency(self, vctrl=None):
        if not self.ring_running():
            return 0.0
        v = self.filter.vctrl if vctrl is None else vctrl
        band = int(self.controls["band"])
        if band not in self.curves:
            grid = np.linspace(0.0, self.p.vdd, 181)
            self.curves[band] = (grid, np.array([band_frequency(self.p, band, x) for x in grid]))
        grid, freq = self.curves[band]
        return float(np.interp(v, grid, freq))

    # --------------------------------------------------------------------------
    # Mux
    # --------------------------------------------------------------------------

    def _mux_request(self):
        if self.controls["mux_rst"]:
            self.mux_target = 0
            self.mux_ring_due = None
            if self.levels["mux_ack"]:
                self._push(self.t, "mux_ack", 0)
            return
        target = int(bool(self.controls["mux_sel"]))
        if target == self.mux_target:
            return
        self.mux_target = target
        self.mux_count = 0
        self.mux_ring_due = None
        if target and self.ring_running():
            due = self.t + MUX_RING_CYCLES / self.frequency()
            self.mux_ring_due = due
            self._push(due, "mux_ring", due)

    # --------------------------------------------------------------------------
    # Event queue
    # --------------------------------------------------------------------------

    def _push(self, t, kind, value=None):
        self.sequence += 1
        heapq.heappush(self.queue, (t, self.sequence, kind, value))

    def _next_thresholds(self):
        # a pull that moves the phase back must not fire a divider edge twice
        n = self.ratio
        floor = max(self.theta, self.consumed)
        base = math.floor(floor / n) * n
        candidates = []
        for k in (base, base + n, base + 2 * n):
            candidates += [(k - n / 8, "fbq_rise"), (k, "fb_rise"), (k + 3 * n / 8, "fb_fall")]
        self.thresholds = sorted(c for c in candidates if c[0] > floor + 1e-12)

    def fb_phase(self):
        """Ring phase as seen at the divider outputs, behind by the fb delay and the bend."""
        return self.theta - self.frequency() * (self.p.fb_delay_s + self._bend())

    def _bend(self):
        """Lateness of the divider edge due now, from the injected ring's bent cycle.

        Counted in half periods from the crossing the last pulse held, and
        without a bend at a ratio it was not read at. A pulse more than one
        reference period back leaves the last lateness in place, because the
        free ring's crossings go on from its last bent crossing. Dropping it
        there moved fb about 110 ps early in every retrim gap at tt, which
        biased the retrim's reading by about 3 MHz of held detuning.
        """
        if self.last_inject is None or self.ratio != BEND_RATIO or not self.p.fb_bend_s:
            return 0.0
        since = self.t - self.last_inject
        if since > self.injection_period + 0.5 / self.frequency():
            return self.p.bend(len(self.p.fb_bend_s) - 1)
        return self.p.bend(round(since * 2 * self.frequency()))

    def edge_offset(self):
        """Ring cycles from the divider's expected reference edge to now, positive when now is later.

        The divider expects an edge every half ratio of ring cycles, where a
        reference edge falls when fb meets ref2 at the PFD.
        """
        half = self.ratio / 2
        phase = self.fb_phase() + self.frequency() * self.p.refdiv_s
        return phase - round(phase / half) * half

    def win_level(self):
        return int(self.ring_running() and abs(self.edge_offset()) <= WINDOW_HALF_CYCLES)

    def narrow_level(self):
        return int(self.ring_running() and abs(self.edge_offset()) <= NARROW_HALF_CYCLES)

    # --------------------------------------------------------------------------
    # Continuous part: filter and ring phase
    # --------------------------------------------------------------------------

    def _current(self):
        c = self.controls
        if c["pump_pre"] or not c["pump_en"]:
            return 0.0
        icp = self.p.icp(int(c["pcode"]))
        mismatch = self.p.pump_mismatch
        # up means fb late: the pump sinks, vctrl falls, the ring speeds up
        return -self.up * icp * (1 + mismatch / 2) + self.down * icp * (1 - mismatch / 2)

    def _integrate(self, t_end):
        """Advance filter and phase to t_end or to the next divider threshold.

        Returns the threshold event reached, or None.
        """
        preset = self.centre if self.controls["pump_pre"] else None
        current = self._current()
        running = self.ring_running()
        f_start = self.frequency() if running else 0.0
        while self.t < t_end - 1e-18:
            dt = min(SUBSTEP, t_end - self.t)
            saved = (self.filter.vctrl, self.filter.vc1)
            self.filter.advance(dt, current, preset)
            f_end = self.frequency() if running else 0.0
            step = 0.5 * (f_start + f_end) * dt
            target, kind = self.thresholds[0]
            if running and self.theta + step >= target:
                # back up to the crossing, linear in phase inside the step
                share = max(0.0, (target - self.theta) / step) if step > 0 else 0.0
                self.filter.vctrl, self.filter.vc1 = saved
                self.filter.advance(share * dt, current, preset)
                self.t += share * dt
                self.theta = max(self.theta, target)
                self.consumed = target
                self.thresholds.pop(0)
                if not self.thresholds:
                    self._next_thresholds()
                return kind
            self.theta += step
            self.t += dt
            f_start = f_end
        self.t = t_end
        return None

    # --------------------------------------------------------------------------
    # Discrete events
    # --------------------------------------------------------------------------

    def _reference_edge(self, level):
        visible = {"clk_ref": level}
        if not level:
            return visible
        t = self.t
        self.ref_rises.append(t)
        visible["win"] = self.win_level()

        # refdiv
        if not self.controls["refdiv_rst"]:
            self.refdiv_phase ^= 1
            if self.refdiv_phase:
                self._push(t + self.p.refdiv_s, "ref2_rise")
            else:
                self._push(t + self.p.refdiv_s, "ref2_fall")

        # injection, gated by the window the gate latch samples at the edge
        if self.controls["inj_en"] and visible["win"]:
            if self.controls["inj_narrow"] and not self.narrow_level():
                self.blocked_times.append(t)
            else:
                self._push(t + self.pulse_delay(), "inject", t)

        # mux back to the reference counts reference edges
        if self.mux_target == 0 and self.levels["mux_ack"] and not self.controls["mux_rst"]:
            self.mux_count += 1
            if self.mux_count >= MUX_REF_EDGES:
                self._push(t, "mux_ack", 0)
        return visible

    def _ref2_rise(self):
        self.ref2 = 1
        # retime flop: fb still low at ref2 means fb is late
        phase = self.fb_phase() + self.frequency() * self.p.flop_offset_s
        position = (phase % self.ratio) / self.ratio
        late = int(position >= 3 / 8 or not self.ring_running())
        if self.p.pump_offset_s < 0:
            self._push(self.t - self.p.pump_offset_s, "ref2_pfd")
        else:
            self._ref2_at_pfd()
        return late

    def _ref2_at_pfd(self):
        self.last_ref2 = self.t
        self.up = 1
        if self.down:
            self._schedule_reset()

    def _fb_at_pfd(self):
        self.last_fb = self.t
        self.down = 1
        if self.up:
            self._schedule_reset()

    def _schedule_reset(self):
        if not self.reset_pending:
            self.reset_pending = True
            self._push(self.t + self.p.pfd_reset_s, "pfd_reset")
            if self.last_ref2 is not None and self.last_fb is not None:
                self.comparisons.append((self.last_ref2, self.last_fb, self.filter.vctrl))

    def pulse_delay(self):
        """ref_in edge to the crossing the pulse holds at the present delay code, in s."""
        return self.p.pulse_centre(table_code(int(self.controls["dcode"]))) + self.p.injection_offset_s

    def crossing_error(self):
        """Ring cycles from the nearest stage-0 crossing of either polarity, positive past it."""
        return self.theta - round(2 * self.theta) / 2

    def _inject(self):
        """Pull the nearest crossing of either polarity toward the pulse centre.

        The pull is the held detuning at the crossing error (Parameters.held_detuning)
        times the reference period, so a free-running detuning locks exactly when
        the measured curve can hold it. It is capped at 1.5 e, because a discrete
        pulse that pulls by more than twice the error would throw the crossing
        ever further past the pulse and never settle.
        """
        self.injections += 1
        self.last_inject = self.t
        error = self.crossing_error()
        # positive error: the crossing came before the pulse, the ring is ahead
        pull = min(abs(self.p.held_detuning(error)) * self.injection_period, OVERSHOOT * abs(error))
        self.theta -= math.copysign(pull, error)
        self._next_thresholds()

    # --------------------------------------------------------------------------
    # Stepping
    # --------------------------------------------------------------------------

    def next_event(self, t_stop):
        """Run to the next change the logic can see; returns (time, {signal: level}).

        Returns (t_stop, {}) when nothing visible happens before t_stop.
        """
        while True:
            t_ref = self.ref_times[self.ref_index] if self.ref_index < self.ref_times.size else math.inf
            t_queue = self.queue[0][0] if self.queue else math.inf
            t_next = min(t_ref, t_queue, t_stop)
            kind = self._integrate(t_next)
            if kind is not None:
                self._push(self.t + self.p.fb_delay_s + self._bend(), kind)
                continue
            if t_next == t_stop and t_stop < min(t_ref, t_queue):
                return t_stop, {}

            if t_queue <= t_ref:
                _, _, kind, value = heapq.heappop(self.queue)
                visible = self._queue_event(kind, value)
            else:
                level = int(self.ref_levels[self.ref_index])
                self.ref_index += 1
                if level == self.levels["clk_ref"]:
                    continue
                visible = self._reference_edge(level)
            changed = {k: v for k, v in visible.items() if self.levels.get(k) != v or k == "clk_ref"}
            self.levels.update(visible)
            if changed:
                return self.t, changed

    def _queue_event(self, kind, value):
        if kind == "fb_rise":
            # the static PFD and pump offset is carried as a late fb, or a late
            # ref2 when it is negative
            if self.p.pump_offset_s > 0:
                self._push(self.t + self.p.pump_offset_s, "fb_pfd")
            else:
                self._fb_at_pfd()
            return {"fb": 1}
        if kind == "fb_pfd":
            self._fb_at_pfd()
            return {}
        if kind == "ref2_pfd":
            self._ref2_at_pfd()
            return {}
        if kind == "fbq_rise":
            return {"fbq": 1}
        if kind == "fb_fall":
            return {"fb": 0, "fbq": 0}
        if kind == "ref2_rise":
            return {"late": self._ref2_rise()}
        if kind == "ref2_fall":
            self.ref2 = 0
            return {}
        if kind == "pfd_reset":
            self.up = self.down = 0
            self.reset_pending = False
            return {}
        if kind == "inject":
            self.injection_times.append(value)
            self._inject()
            return {}
        if kind == "mux_ring":
            if self.mux_target == 1 and self.mux_ring_due == value and self.ring_running():
                return {"mux_ack": 1}
            return {}
        if kind == "mux_ack":
            return {"mux_ack": value}
        raise PlantError(f"unknown event {kind}")

    def run_until(self, t_stop):
        while self.t < t_stop:
            self.next_event(t_stop)

    # --------------------------------------------------------------------------
    # Reports
    # --------------------------------------------------------------------------

    def phase_errors(self):
        """(ref2 time, fb minus ref2 at the PFD, vctrl) for every comparison."""
        return [(r, f - r, v) for r, f, v in self.comparisons]


# ------------------------------------------------------------------------------
# Loop from presets, without the logic
# ------------------------------------------------------------------------------

def run_from_presets(parameters, ratio, band, pump_code, vctrl, stop_s,
                     phase_error_s=2e-9, injection_s=None, delay_code=DELAY_CODES // 2):
    """Integer loop from preset codes, injection on from injection_s if given.

    Returns a dict of per-comparison arrays: time (s), phase_error (s, positive
    when fb is late) and vctrl (V), measured at each PFD comparison.
    """
    if stop_s <= 0:
        raise PlantError("stop time must be positive")
    reference = Reference(parameters.f_ref, stop_s + 1e-6)
    plant = Plant(parameters, ratio=ratio, reference=reference, vctrl=vctrl)
    plant.set_controls(bias_en=1, ring_en=1, pump_en=1, pump_pre=0, refdiv_rst=0,
                       mux_rst=0, band=band, pcode=pump_code, dcode=delay_code, inj_en=0)

    plant.align(phase_error_s)

    while plant.t < stop_s:
        if injection_s is not None and plant.t >= injection_s and not plant.controls["inj_en"]:
            plant.set_controls(inj_en=1)
        plant.next_event(stop_s if injection_s is None or plant.t >= injection_s else injection_s)

    errors = plant.phase_errors()
    return {"time": np.array([e[0] for e in errors]),
            "phase_error": np.array([e[1] for e in errors]),
            "vctrl": np.array([e[2] for e in errors])}
