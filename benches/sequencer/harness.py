# ==============================================================================
# harness.py  cocotb test that closes the sequencer around the plant
# ==============================================================================

import json
import math
import os
import pathlib

import cocotb
from cocotb.triggers import ReadOnly, Timer

from benches.sequencer import scenarios
from model.parameters import Parameters
from model.plant import Plant, Reference

OUTPUTS = ("bias_en", "ring_en", "pump_en", "pump_pre", "inj_en", "inj_narrow", "refdiv_rst",
           "mux_sel", "mux_rst", "band", "pcode", "dcode", "ratio")
INPUTS = ("clk_ref", "fb", "fbq", "win", "late", "mux_ack")
RESET_RELEASE = 20e-9
BUS_START = 60e-9          # s, after the reset synchroniser has let go
PICOSECOND = 1e-12

MODE_CODES = {"bypass": 0, "integer": 1, "injected": 2}
RATIO_CODES = {11: 0, 13: 1, 15: 2}
ADDRESS = {"mode": 0, "band": 1, "delay": 2, "status": 3}


class Bench:
    """Plant, bus and hooks around one simulation of nonivo_ctrl."""

    def __init__(self, dut, parameters, ratio, mode, stop_s):
        self.dut = dut
        self.parameters = parameters
        self.ratio = ratio
        self.mode = mode
        self.stop_s = stop_s
        self.reference = Reference(parameters.f_ref, stop_s + 1e-6)
        self.plant = None
        self.handles = {name: getattr(dut, name) for name in OUTPUTS + INPUTS}
        self.values = {name: None for name in OUTPUTS}
        self.trace = {name: [] for name in OUTPUTS + ("mux_ack", "state")}
        self.state_handle = dut.seq.state
        self.unknown = set()
        self.timed = []            # (time, action)
        self.watchers = []         # (predicate, action)
        self.bus_queue = []        # (kind, address, data, callback)
        self.bus_pending = None
        self.bus_pending_stage = 0
        self.reads = []
        self.writes = []
        self.notes = {}
        self.options = {}
        self.seed = 1
        self.now = 0.0

    # --------------------------------------------------------------------------
    # Scenario hooks
    # --------------------------------------------------------------------------

    def at(self, t, action):
        self.timed.append((t, action))
        self.timed.sort(key=lambda item: item[0])

    def when(self, predicate, action):
        self.watchers.append((predicate, action))

    def write(self, register, data):
        self.bus_queue.append(("write", ADDRESS[register], data, None))

    def read(self, register, callback=None):
        self.bus_queue.append(("read", ADDRESS[register], 0, callback))

    def write_mode(self, mode, ratio, restart=False):
        self.write("mode", MODE_CODES[mode] | RATIO_CODES[ratio] << 2 | int(restart) << 4)

    def edit_reference(self, edit):
        """Apply edit(reference) to the edges still to come."""
        edit(self.reference)
        self.plant.replace_reference(self.reference)

    def internal(self, path):
        handle = self.dut
        for name in path.split("."):
            handle = getattr(handle, name)
        return int(handle.value)

    def locked(self):
        return self.internal("seq.locked") == 1

    # --------------------------------------------------------------------------
    # Signals
    # --------------------------------------------------------------------------

    def _read_outputs(self):
        changed = {}
        for name in OUTPUTS:
            value = self.handles[name].value
            if not value.is_resolvable:
                self.unknown.add(name)
                continue
            value = int(value)
            if value != self.values[name]:
                self.values[name] = value
                self.trace[name].append((self.now, value))
                changed[name] = value
        return changed

    def _read_state(self):
        value = self.state_handle.value
        if value.is_resolvable and (not self.trace["state"] or self.trace["state"][-1][1] != int(value)):
            self.trace["state"].append((self.now, int(value)))

    def _drive(self, changes):
        for name, value in changes.items():
            self.handles[name].value = int(value)
            if name == "mux_ack":
                self.trace["mux_ack"].append((self.now, int(value)))

    def _bus_on_fall(self):
        dut = self.dut
        if self.bus_pending is not None:
            kind, address, data, callback = self.bus_pending
            if kind == "read" and self.bus_pending_stage == 0:
                self.bus_pending_stage = 1
                return
            if kind == "read":
                value = int(dut.bus_rdata.value)
                self.reads.append((self.now, address, value))
                if callback:
                    callback(value)
            dut.bus_we.value = 0
            self.bus_pending = None
        if self.bus_queue:
            kind, address, data, callback = self.bus_queue.pop(0)
            dut.bus_addr.value = address
            dut.bus_wdata.value = data
            dut.bus_we.value = int(kind == "write")
            if kind == "write":
                self.writes.append((self.now, address, data))
            self.bus_pending = (kind, address, data, callback)
            self.bus_pending_stage = 0

    # --------------------------------------------------------------------------
    # Run
    # --------------------------------------------------------------------------

    async def run(self):
        dut = self.dut
        for name in ("clk_ref", "fb", "fbq", "win", "late", "mux_ack", "bus_we"):
            getattr(dut, name).value = 0
        dut.bus_addr.value = 0
        dut.bus_wdata.value = 0
        dut.rst_n.value = 0

        self.plant = Plant(self.parameters, ratio=self.ratio, reference=self.reference)
        if self.mode != "injected" or self.ratio != 15:
            self.write_mode(self.mode, self.ratio)
        self.at(RESET_RELEASE, lambda: setattr(dut.rst_n, "value", 1))

        now_ps = 0
        while self.now < self.stop_s:
            horizon = self.timed[0][0] if self.timed else self.stop_s
            t, changes = self.plant.next_event(min(horizon, self.stop_s))
            target_ps = max(now_ps + 1, round(t / PICOSECOND))
            await Timer(target_ps - now_ps, unit="ps")
            now_ps = target_ps
            self.now = t

            while self.timed and self.timed[0][0] <= t:
                self.timed.pop(0)[1]()
            self._drive(changes)
            if changes.get("clk_ref") == 0 and t > BUS_START:
                self._bus_on_fall()

            await ReadOnly()
            controls = self._read_outputs()
            if changes.get("clk_ref") == 1:
                self._read_state()
            if controls:
                self.plant.set_controls(**controls)
            if self.watchers:
                fired = [w for w in self.watchers if w[0]()]
                for watcher in fired:
                    self.watchers.remove(watcher)
                    watcher[1]()

    # --------------------------------------------------------------------------
    # Figures from the trace
    # --------------------------------------------------------------------------

    def last(self, name):
        return self.trace[name][-1][1] if self.trace[name] else None

    def changes_between(self, name, t0, t1):
        return [(t, v) for t, v in self.trace[name] if t0 <= t < t1]

    def first_time(self, name, value, after=0.0):
        for t, v in self.trace[name]:
            if t >= after and v == value:
                return t
        return None

    def level_at(self, name, t):
        level = None
        for time, value in self.trace[name]:
            if time > t:
                break
            level = value
        return level

    def lock_time(self):
        """Reset release to the first switch of the output to the PLL."""
        for t, value in self.trace["mux_ack"]:
            if value == 1 and self.level_at("mux_sel", t) == 1:
                return t - RESET_RELEASE
        return None

    def results(self):
        plant = self.plant
        errors = plant.phase_errors()
        lock_time = self.lock_time()
        return {
            "locked": self.locked(),
            "lock_time_us": None if lock_time is None else lock_time * 1e6,
            "band": self.values["band"],
            "pump_code": self.values["pcode"],
            "delay_code": self.values["dcode"],
            "cal_failed": self.internal("seq.cal_failed") == 1,
            "trim_failed": self.internal("seq.trim_failed") == 1,
            "lor_periods": self.notes.get("lor_periods"),
            "narrow_stopped": len(plant.blocked_times),
            "vctrl": plant.filter.vctrl,
            "final_phase_error_ps": [e[1] / PICOSECOND for e in errors[-20:]],
            "unknown_outputs": sorted(self.unknown),
            "states": [(round(t * 1e9, 1), value) for t, value in self.trace["state"]],
            "band_steps": [(round(t * 1e9, 1), value) for t, value in self.trace["band"]],
            # every fifth comparison: time (us), phase error at the PFD (ps), vctrl (V)
            "comparisons": [(r * 1e6, e / PICOSECOND, v) for r, e, v in errors[::5]],
        }


@cocotb.test()
async def scenario(dut):
    config = json.loads(pathlib.Path(os.environ["NONIVO_COSIM"]).read_text())
    parameters = Parameters.from_json(config["parameters"])
    case = scenarios.SCENARIOS[config["scenario"]]
    bench = Bench(dut, parameters, config["ratio"], config["mode"], case.stop_s)
    bench.options = config["options"]
    bench.seed = config["seed"]
    case.setup(bench)
    await bench.run()

    report = bench.results()
    checks = case.check(bench, report)
    report["checks"] = [{"name": name, "passed": bool(ok), "detail": detail} for name, ok, detail in checks]
    report["failures"] = sum(not c["passed"] for c in report["checks"])
    pathlib.Path(config["results"]).write_text(json.dumps(report, indent=1, default=_plain))


def _plain(value):
    if isinstance(value, float) and not math.isfinite(value):
        return None
    return float(value)
