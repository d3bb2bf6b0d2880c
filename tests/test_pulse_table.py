# ==============================================================================
# test_pulse_table.py  pulse delay by code, measured table against straight line
# ==============================================================================

import copy
import dataclasses
import re
import types

import numpy as np
import pytest

from benches.sequencer import scenarios
from model import plant
from model.loop import ModelError
from model.parameters import TOP_CODE, BandCurve, Parameters
from nonivo import delays, ngspice
from nonivo.measure import MeasureError
from nonivo.ngspice import SimulationError, repository_path

TT = Parameters.from_json(repository_path("tests/cases/plant_tt.json"))
ZERO = TT.pulse_zero_s
LSB = TT.pulse_lsb_s
ALIGNMENT = plant.table_code(scenarios.alignment_codes(TT, 15)[0])   # 52.003 on the straight line


def approx(expected, abs=1e-18):
    return pytest.approx(expected, rel=0.0, abs=abs)


def straight(code):
    return ZERO + code * LSB


def bowed(bow, parameters=TT):
    """Copy of the tt set whose pulse is bow s late at code 64, on straight lines to codes 0 and TOP_CODE."""
    parameters = copy.deepcopy(parameters)
    parameters.pulse_table = [[0, straight(0)], [64, straight(64) + bow], [TOP_CODE, straight(TOP_CODE)]]
    return parameters


def flat_ring(parameters, frequency=750e6):
    parameters = copy.deepcopy(parameters)
    parameters.bands = {0: BandCurve([0.0, parameters.vdd], [frequency, frequency])}
    return parameters


class StubBench:
    """Just enough of the sequencer bench to run a scenario's setup and check by hand."""

    def __init__(self, parameters):
        self.parameters = parameters
        self.ratio = 15
        self.notes = {}
        self.values = {"inj_narrow": 1}
        self.trace = {"pump_en": []}
        self.now = 0.0
        self.stop_s = 1.0
        self.actions = []

    def locked(self):
        return False

    def when(self, predicate, action):
        self.actions.append(action)

    def at(self, t, action):
        self.actions.append(action)

    def changes_between(self, name, start, stop):
        return []


# ------------------------------------------------------------------------------
# Without a table
# ------------------------------------------------------------------------------

def test_without_a_table_the_centre_is_the_straight_line():
    assert TT.pulse_table == []
    for code in range(128):
        assert TT.pulse_centre(code) == ZERO + code * LSB
        assert TT.pulse_code(TT.pulse_centre(code)) == pytest.approx(code, abs=1e-6)


def test_without_a_table_the_alignment_is_the_old_linear_form():
    half = 0.5 / (7.5 * TT.f_ref)
    offset = TT.refdiv_s - TT.fb_delay_s - ZERO - TT.injection_offset_s
    old = [(offset + k * half - TT.bend(-k)) / LSB for k in range(-400, 401)]
    codes = [plant.table_code(c) for c in scenarios.alignment_codes(TT, 15, in_range=False)]
    assert codes == pytest.approx(old, rel=1e-9, abs=1e-6)
    assert plant.table_code(scenarios.alignment_codes(TT, 15)[0]) == pytest.approx(52.0, abs=0.01)


def test_without_a_table_a_zero_lsb_has_no_code():
    with pytest.raises(ModelError):
        dataclasses.replace(TT, pulse_lsb_s=0.0).pulse_code(1e-9)


# ------------------------------------------------------------------------------
# Bowed table
# ------------------------------------------------------------------------------

def test_bowed_table_is_interpolated_between_its_codes():
    parameters = bowed(27e-12)
    assert parameters.pulse_centre(0) == approx(straight(0))
    assert parameters.pulse_centre(64) == approx(straight(64) + 27e-12)
    assert parameters.pulse_centre(TOP_CODE) == approx(straight(TOP_CODE))
    assert parameters.pulse_centre(32) == approx(straight(32) + 13.5e-12)
    assert parameters.pulse_centre(96) == approx(straight(96) + 27e-12 * (TOP_CODE - 96) / (TOP_CODE - 64))
    # past either end the end segment carries on
    assert parameters.pulse_centre(-10) == approx(straight(-10) - 27e-12 * 10 / 64)
    for code in (0, 17, 64, 100.5, TOP_CODE):
        assert parameters.pulse_code(parameters.pulse_centre(code)) == pytest.approx(code, abs=1e-6)


def test_table_that_misses_either_end_fails():
    parameters = copy.deepcopy(TT)
    parameters.pulse_table = [[0, straight(0)], [64, straight(64)], [120, straight(120)]]
    with pytest.raises(ModelError):
        parameters.pulse_centre(10)
    parameters.pulse_table = [[0, straight(0)], [TOP_CODE, straight(TOP_CODE)]]
    with pytest.raises(ModelError):
        parameters.pulse_code(1e-9)


def sequencer(code):
    """The sequencer's delay code for a table code."""
    return round(plant.sequencer_code(code))


def first_injection_delay(parameters, code):
    """Time from the reference edge to the first pull, injection on from the start."""
    ring = plant.Plant(flat_ring(parameters), reference=plant.Reference(100e6, 2e-6))
    ring.set_controls(bias_en=1, ring_en=1, pump_en=0, pump_pre=0, refdiv_rst=0, mux_rst=0,
                      band=0, pcode=3, dcode=sequencer(code), inj_en=1)
    ring.align(0.0)
    while ring.injections == 0 and ring.t < 1.5e-6:
        ring.next_event(1.5e-6)
    assert ring.injections == 1
    return ring.last_inject - ring.injection_times[0]


@pytest.mark.parametrize("code, late", [(0, 0.0), (32, 13.5e-12), (64, 27e-12), (TOP_CODE, 0.0)])
def test_bow_moves_the_plant_injection(code, late):
    flat = first_injection_delay(TT, code)
    assert flat == approx(straight(code) + TT.injection_offset_s, abs=1e-15)
    assert first_injection_delay(bowed(27e-12), code) - flat == approx(late, abs=1e-15)


def test_bow_moves_the_alignment_code_down():
    # 27 ps late at code 64 steepens codes 0 to 64 and flattens the codes above
    parameters = bowed(27e-12)
    low = LSB + 27e-12 / 64
    high = LSB - 27e-12 / (TOP_CODE - 64)
    half = 0.5 / (7.5 * TT.f_ref)
    codes = [plant.table_code(c) for c in scenarios.alignment_codes(parameters, 15)]
    assert codes[0] == pytest.approx(ALIGNMENT * LSB / low, abs=1e-6)
    assert codes[1] == pytest.approx(64 + (ALIGNMENT * LSB + half - 64 * LSB - 27e-12) / high, abs=1e-6)
    assert codes[0] < ALIGNMENT - 1.5


def held_error(parameters, code):
    """Mean PFD error from 3 to 4 us, pump held, injection on, ring at 750 MHz."""
    ring = plant.Plant(flat_ring(parameters), reference=plant.Reference(100e6, 5e-6))
    ring.set_controls(bias_en=1, ring_en=1, pump_en=0, pump_pre=0, refdiv_rst=0, mux_rst=0,
                      band=0, pcode=3, dcode=sequencer(code), inj_en=1)
    ring.align(0.0)
    ring.run_until(4e-6)
    return float(np.mean([e for t, e, _ in ring.phase_errors() if 3e-6 <= t < 4e-6]))


def test_plant_holds_fb_on_ref2_at_the_expected_code():
    # about 32 ps late at code 64 moves the alignment from code 52 to code 50 exactly
    bow = 64 * (ALIGNMENT * LSB / 50 - LSB)
    parameters = bowed(bow)
    assert plant.table_code(scenarios.alignment_codes(parameters, 15)[0]) == pytest.approx(50.0, abs=1e-9)
    aligned = held_error(TT, 52) - (52 - ALIGNMENT) * LSB
    assert held_error(parameters, 50) == approx(aligned, abs=3e-12)
    assert held_error(parameters, 52) - aligned == approx(2 * (LSB + bow / 64), abs=3e-12)
    assert held_error(parameters, 52) - held_error(TT, 52) == approx(52 * bow / 64, abs=3e-12)


# ------------------------------------------------------------------------------
# Scenario offsets
# ------------------------------------------------------------------------------

def test_shift_moves_every_centre():
    parameters = bowed(27e-12)
    parameters.shift_pulse(-40e-12)
    assert parameters.pulse_zero_s == approx(ZERO - 40e-12)
    assert [c for c, _ in parameters.pulse_table] == [0, 64, TOP_CODE]
    assert parameters.pulse_centre(64) == approx(straight(64) - 13e-12)
    assert parameters.pulse_lsb_s == LSB


def test_scale_keeps_the_bow_in_proportion():
    parameters = bowed(27e-12)
    parameters.scale_pulse(LSB / 5)
    assert parameters.pulse_lsb_s == LSB / 5
    assert parameters.pulse_centre(0) == approx(ZERO)
    assert parameters.pulse_centre(64) == approx(ZERO + (64 * LSB + 27e-12) / 5)
    assert parameters.pulse_centre(TOP_CODE) == approx(ZERO + TOP_CODE * LSB / 5)


@pytest.mark.parametrize("offset", [-3, 3])
def test_trim_case_puts_the_bowed_alignment_where_it_says(offset):
    parameters = bowed(27e-12)
    bench = StubBench(parameters)
    scenarios.trim_case("trim", offset).setup(bench)
    codes = scenarios.alignment_codes(parameters, 15)
    assert min(abs(c - (scenarios.TRIM_START + offset)) for c in codes) < 1e-6
    assert bench.notes["alignment"] == scenarios.TRIM_START + offset
    # the shift follows the table's slope below code 64, not the mean LSB
    code = plant.table_code(scenarios.TRIM_START + offset)
    shift = -code * (LSB + 27e-12 / 64) + ALIGNMENT * LSB
    if code > 64:
        shift = -(64 * (LSB + 27e-12 / 64) + (code - 64) * (LSB - 27e-12 / (TOP_CODE - 64))) + ALIGNMENT * LSB
    # from code 128 the case places the alignment on the crossing half a ring period on
    shift += 0.5 / (7.5 * TT.f_ref)
    assert parameters.pulse_zero_s - ZERO == approx(shift, abs=1e-16)
    assert parameters.pulse_table[0][1] == approx(parameters.pulse_zero_s)


def test_trim_end_case_leaves_no_code_in_range():
    parameters = bowed(27e-12)
    scenarios.trim_case("trim_end", -200, lsb_s=2e-12, fails=True).setup(StubBench(parameters))
    assert parameters.pulse_lsb_s == 2e-12
    assert scenarios.alignment_codes(parameters, 15) == []
    codes = scenarios.alignment_codes(parameters, 15, in_range=False)
    assert min(abs(c - (scenarios.TRIM_START - 200)) for c in codes) < 1e-6


def test_retrim_expects_the_code_of_the_bowed_table():
    parameters = dataclasses.replace(bowed(27e-12), pump_offset_s=10e-12, flop_offset_s=-2e-12)
    bench = StubBench(parameters)
    scenarios.retrim_setup(bench)
    bench.values["dcode"] = sequencer(52)
    bench.actions.pop(0)()      # lock
    bench.actions.pop(0)()      # drift of RETRIM_DRIFT_LSB sequencer steps
    drift = scenarios.RETRIM_DRIFT_LSB * plant.table_code(1) * LSB
    assert parameters.pulse_zero_s == approx(ZERO + drift)

    # the drifted alignment less the 12 ps of offsets, on the segment below code 64
    low = LSB + 27e-12 / 64
    expected = plant.sequencer_code((ALIGNMENT * LSB - drift - 12e-12) / low)
    near, far = round(expected), round(expected) + 3
    checks = {name: (passed, text) for name, passed, text in
              scenarios.retrim_check(bench, {"delay_code": near, "locked": True, "narrow_stopped": 0})}
    passed, text = checks["retrim_followed"]
    assert passed
    assert float(re.search(r"expected (-?[\d.]+)", text).group(1)) == pytest.approx(expected, abs=0.05)
    checks = {name: passed for name, passed, _ in
              scenarios.retrim_check(bench, {"delay_code": far, "locked": True, "narrow_stopped": 0})}
    assert not checks["retrim_followed"]


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_table_round_trips_through_json(tmp_path):
    parameters = bowed(27e-12)
    parameters.to_json(tmp_path / "p.json")
    again = Parameters.from_json(tmp_path / "p.json")
    assert again.pulse_table == parameters.pulse_table
    assert again.pulse_centre(64) == parameters.pulse_centre(64)


def test_parameters_written_without_a_table_read_back_straight(tmp_path):
    TT.to_json(tmp_path / "p.json")
    again = Parameters.from_json(tmp_path / "p.json")
    assert again.pulse_table == []
    assert again.pulse_centre(70) == straight(70)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

PULSE_ZERO = 1.5e-9
PULSE_STEP = 20e-12
PULSE_HALF = 0.2e-9
REFDIV = 0.45e-9


def synthetic_centre(code):
    """Straight line with a parabolic bow, 27 ps at code 128."""
    return PULSE_ZERO + code * PULSE_STEP + 27e-12 * code * (255 - code) / (128 * 127)


def synthetic_wave(code, stop, vdd=1.8, step=5e-12):
    """ref_in every 10 ns from 5 ns, ref2 at every other edge, and one pulse per edge."""
    t = np.arange(0.0, stop + step / 2, step)
    ref = np.zeros_like(t)
    ref2 = np.zeros_like(t)
    inj = np.zeros_like(t)
    for index, start in enumerate(np.arange(5e-9, stop, 10e-9)):
        edge = start + 0.1e-9
        ref = np.maximum(ref, np.interp(t, [start, start + 0.2e-9, start + 5e-9, start + 5.2e-9], [0, vdd, vdd, 0],
                                        left=0, right=0))
        if index % 2 == 0:
            rise = edge + REFDIV
            ref2 = np.maximum(ref2, np.interp(t, [rise - 0.05e-9, rise + 0.05e-9, rise + 9.95e-9, rise + 10.05e-9],
                                              [0, vdd, vdd, 0], left=0, right=0))
        centre = edge + synthetic_centre(code)
        low, high = centre - PULSE_HALF, centre + PULSE_HALF
        inj = np.maximum(inj, np.interp(t, [low - 0.025e-9, low + 0.025e-9, high - 0.025e-9, high + 0.025e-9],
                                        [0, vdd, vdd, 0], left=0, right=0))
    return t, ref, ref2, inj


def fake_ngspice(decks, pulses=None):
    """Stand-in for ngspice.run that writes each probed code's waves, checking the code bits before it."""
    def run(deck, folder, name, **options):
        folder.mkdir(parents=True, exist_ok=True)
        decks.append(deck)
        bits = {}
        stop = None
        for line in deck.splitlines():
            alter = re.match(r"alter vcode(\d) dc=([\d.e+-]+)", line)
            tran = re.match(r"tran \S+ (\d+)n", line)
            write = re.match(r"wrdata delay(\d+)\.txt", line)
            if alter:
                bits[int(alter.group(1))] = float(alter.group(2)) > 0.9
            if tran:
                stop = int(tran.group(1)) * 1e-9
            if write:
                code = int(write.group(1))
                assert sum(bit << index for index, bit in bits.items()) == code
                t, ref, ref2, inj = synthetic_wave(code, stop if pulses is None else pulses * 10e-9)
                rows = "\n".join(f"{a:.6e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(t, ref, ref2, inj))
                (folder / f"delay{code}.txt").write_text("time v(ref_in) v(ref2) v(inj)\n" + rows + "\n")
        return ""
    return run


def corner(tmp_path):
    return types.SimpleNamespace(name="tt", vdd=1.8, header="models.spice", netlist="cells.spice", folder=tmp_path)


def test_pulse_delays_probe_five_codes(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(ngspice, "run", fake_ngspice(decks))
    zero, lsb, refdiv, half, table = delays.pulse_delays(corner(tmp_path))

    assert len(decks) == 1
    assert decks[0].count("tran 5p 40n 0 5p") == 5
    assert sorted(table) == [0, 64, 128, 192, 255]
    for code, centre in table.items():
        assert centre == approx(synthetic_centre(code), abs=0.1e-12)
    assert table[128] - (zero + 128 * lsb) == approx(27e-12, abs=0.2e-12)
    assert zero == table[0]
    assert lsb == (table[255] - table[0]) / 255
    assert refdiv == approx(REFDIV, abs=0.1e-12)
    assert half == approx(PULSE_HALF, abs=0.1e-12)


def test_pulse_delays_with_one_pulse_after_the_first_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_ngspice([], pulses=2))
    with pytest.raises(SimulationError):
        delays.pulse_delays(corner(tmp_path))


# ------------------------------------------------------------------------------
# Step and reach
# ------------------------------------------------------------------------------

def probe_table(steps, zero=1e-9):
    """{code: centre} over the probed codes with the given mean step on each segment."""
    table, centre = {0: zero}, zero
    for (low, high), step in zip(zip(delays.PROBE_CODES, delays.PROBE_CODES[1:]), steps):
        centre += (high - low) * step
        table[high] = centre
    return table


def test_step_and_reach_of_a_known_table():
    table = probe_table([8e-12, 6e-12, 5e-12, 4e-12])
    step, reach = delays.pulse_figures(table)
    assert step == approx(8e-12, abs=1e-18)
    # up 64 x 5 + 63 x 4 = 572 ps, down 64 x 8 + 64 x 6 = 896 ps
    assert reach == approx(572e-12, abs=1e-18)


@pytest.mark.parametrize("steps, largest, reach", [
    ([4e-12, 5e-12, 6e-12, 9e-12], 9e-12, 64 * 4e-12 + 64 * 5e-12),
    ([9e-12, 6e-12, 5e-12, 4e-12], 9e-12, 64 * 5e-12 + 63 * 4e-12),
])
def test_largest_step_and_smaller_reach_in_either_order(steps, largest, reach):
    step, smaller = delays.pulse_figures(probe_table(steps))
    assert step == approx(largest, abs=1e-18)
    assert smaller == approx(reach, abs=1e-18)


def test_reach_is_read_from_the_trim_start():
    table = probe_table([5e-12, 5e-12, 5e-12, 5e-12])
    # 127 codes up and 128 down from code 128
    assert delays.pulse_figures(table)[1] == approx(127 * 5e-12, abs=1e-18)
    assert delays.pulse_figures(table, start=64)[1] == approx(64 * 5e-12, abs=1e-18)


@pytest.mark.parametrize("table", [
    None,
    {},
    {0: 1e-9, 255: 2e-9},
    {64: 1e-9, 128: 1.5e-9, 255: 2e-9},
    {0: 1e-9, 64: 1.5e-9, 192: 2e-9, 255: 2.5e-9},
    {0: 1e-9, 64: 1.5e-9, 128: 2e-9},
    {0: 1e-9, 64: 1.5e-9, 128: float("nan"), 255: 2.5e-9},
    {0: 1e-9, 64: 1.5e-9, 128: "2n", 255: 2.5e-9},
    {0: 1e-9, 64.5: 1.5e-9, 128: 2e-9, 255: 2.5e-9},
    {0: 2.5e-9, 64: 2e-9, 128: 1.5e-9, 255: 1e-9},
    {0: 1e-9, 64: 1.5e-9, 128: 1.4e-9, 255: 2.5e-9},
], ids=["none", "empty", "two_codes", "no_zero", "no_start", "no_top", "nan", "text", "half_code",
        "descending", "step_back"])
def test_missing_or_garbled_table_fails(table):
    with pytest.raises(MeasureError):
        delays.pulse_figures(table)


# ------------------------------------------------------------------------------
# First pulse after a code step
# ------------------------------------------------------------------------------

STEP_EDGES = np.arange(5e-9, 100e-9, 10e-9)
STEP_EVENTS = (12e-9, 32e-9, 62e-9)


def step_centres(delay=1.9e-9, late=(0.0, 0.0, 0.0)):
    """Pulse centres from every edge after the enable, the first after each event late by its share."""
    centres = []
    for edge in STEP_EDGES[STEP_EDGES > STEP_EVENTS[0]]:
        extra = 0.0
        for event, lateness in zip(STEP_EVENTS, late):
            if edge > event and not any(e > event and e < edge for e in STEP_EDGES):
                extra = lateness
        centres.append(edge + delay + extra)
    return np.array(centres)


def test_step_lateness_reads_each_first_pulse():
    late = (577e-12, 480e-12, -40e-12)
    found = delays.step_lateness(STEP_EDGES, step_centres(late=late), STEP_EVENTS)
    assert found == [approx(value, 1e-15) for value in late]


def test_step_lateness_is_zero_without_a_kick():
    found = delays.step_lateness(STEP_EDGES, step_centres(), STEP_EVENTS)
    assert found == [approx(0.0, 1e-15)] * 3


def test_step_lateness_keeps_the_order_of_the_events():
    first = delays.step_lateness(STEP_EDGES, step_centres(late=(0.0, 100e-12, 300e-12)), STEP_EVENTS)
    second = delays.step_lateness(STEP_EDGES, step_centres(late=(0.0, 300e-12, 100e-12)), STEP_EVENTS)
    assert first[1:] == [approx(100e-12, 1e-15), approx(300e-12, 1e-15)]
    assert second[1:] == [approx(300e-12, 1e-15), approx(100e-12, 1e-15)]


def test_step_lateness_needs_a_steady_pulse_after_each_event():
    centres = step_centres()
    lone = centres[(centres < 32e-9) | (centres > 55e-9)]
    with pytest.raises(MeasureError):
        delays.step_lateness(STEP_EDGES, lone, STEP_EVENTS)


@pytest.mark.parametrize("edges, centres, events", [
    (np.array([]), step_centres(), STEP_EVENTS),
    (STEP_EDGES, np.array([]), STEP_EVENTS),
    (STEP_EDGES, step_centres(), ()),
    (STEP_EDGES, step_centres(), (32e-9, 12e-9, 62e-9)),
    (STEP_EDGES, np.append(step_centres(), np.nan), STEP_EVENTS),
])
def test_step_lateness_refuses_missing_or_garbled_input(edges, centres, events):
    with pytest.raises(MeasureError):
        delays.step_lateness(edges, centres, events)
