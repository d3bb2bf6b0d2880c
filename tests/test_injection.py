# ==============================================================================
# test_injection.py  held phase and locking range from detuning ramps
# ==============================================================================

import math

import numpy as np
import pytest

from nonivo import injection, measure, ngspice

F = 750e6
STEP = 4e-12
FIRST = 4e-9               # pulse centre on a rising crossing of the unshifted ring
RAMP_START = 140e-9
READ_START = 60e-9
STOP = 750e-9
VOLTS = [0.84, 0.87, 0.9, 0.93, 0.96]
FREQS = [F - 400e6 * (v - 0.9) for v in VOLTS]     # Hz, -400 MHz/V through 750 MHz at 0.9 V
RATE = 0.4e6               # Hz of detuning a reference period
LOCK = 12e6                # locking range of the synthetic held curve


# ------------------------------------------------------------------------------
# Synthetic ramps
# ------------------------------------------------------------------------------

def centres(stop=STOP):
    return FIRST + 10e-9 * np.arange(int((stop - FIRST) / 10e-9))


def detuning(times, sign):
    return sign * RATE * np.clip(times - RAMP_START, 0, None) / 10e-9


def record(errors, sign, baseline=(30e-12, -10e-12), stop=STOP, pulses=True, flip=False):
    """Ramp record of a ring whose crossing at pulse k sits errors[k] cycles ahead of its
    zero-detuning place; baseline holds the rising and the falling crossing's offsets."""
    t = np.arange(0, stop, STEP)
    places = centres(stop)
    rising = np.arange(places.size) % 2 == 0
    shifts = np.where(rising, baseline[0], baseline[1]) - np.asarray(errors) / F
    knots = np.ravel(np.column_stack([places - 2e-9, places + 2e-9]))
    shift = np.interp(t, knots, np.repeat(shifts, 2))
    diff = 0.4 * np.sin(2 * math.pi * F * (t - shift))
    if flip:
        diff = -diff
    inj = np.zeros_like(t)
    if pulses:
        for centre in places:
            inj[np.abs(t - centre) < 150e-12] = 1.8
    vctrl = injection.tuning_voltage(F + detuning(t, sign), VOLTS, FREQS)
    return {"time": t, "v(p0)": 1.4 + diff / 2, "v(n0)": 1.4 - diff / 2, "v(inj)": inj,
            "v(out1)": np.where(((t - 0.3e-9) % (1 / F)) < 0.5 / F, 1.8, 0.0), "v(vctrl)": vctrl}


def linear_errors(sign, slip, walk=0.1, stop=STOP):
    """Held error along a straight curve of slope 1 / (4 pi LOCK), then a walk from pulse slip on."""
    places = centres(stop)
    errors = detuning(places, sign) / (4 * math.pi * LOCK)
    if slip is not None:
        errors[slip:] = errors[slip - 1] + sign * walk * np.arange(1, places.size - slip + 1)
    return errors


def pulse_index(offset_hz):
    """Ramp pulse whose detuning is offset_hz."""
    return int(round((RAMP_START + offset_hz / RATE * 10e-9 - FIRST) / 10e-9))


def ramp_lag(sign):
    # the held detuning of the straight curve trails the ramp by its walk a period
    return sign * RATE / (4 * math.pi * LOCK) * injection.REFERENCE_HZ


def figures(wave, side):
    return injection.side_figures(wave, 1.8, VOLTS, FREQS, side, RAMP_START, READ_START)


def map_errors(sign, lock=LOCK, stop=STOP):
    """Held error of a ring that each pulse pulls by lock x 10 ns x sin(4 pi e), capped at 1.5 e."""
    errors, error = [], 0.0
    for offset in detuning(centres(stop), sign):
        error += offset * 10e-9
        pull = lock * 10e-9 * math.sin(4 * math.pi * error)
        error -= math.copysign(min(abs(pull), 1.5 * abs(error)), pull)
        errors.append(error)
    return np.array(errors)


# ------------------------------------------------------------------------------
# Free-running frequency
# ------------------------------------------------------------------------------

def test_free_frequency_inside_and_past_the_points():
    volts, freqs = [0.9, 1.0, 1.1], [800e6, 760e6, 740e6]
    assert injection.free_frequency(0.95, volts, freqs) == pytest.approx(780e6)
    assert injection.free_frequency(1.05, volts, freqs) == pytest.approx(750e6)
    # straight along the end segments past the points
    assert injection.free_frequency(0.8, volts, freqs) == pytest.approx(840e6)
    assert injection.free_frequency(1.2, volts, freqs) == pytest.approx(720e6)
    # the same line backward, in either order of the points
    for frequency in (850e6, 790e6, 750e6, 700e6):
        vctrl = injection.tuning_voltage(frequency, volts[::-1], freqs[::-1])
        assert injection.free_frequency(vctrl, volts, freqs) == pytest.approx(frequency)


def test_free_frequency_garbled_points_fail():
    for volts, freqs in (([0.9, 1.0, 1.1], [800e6, 820e6, 740e6]), ([0.9], [800e6]),
                         ([0.9, 1.0], [800e6, math.nan]), ([0.9, 0.9, 1.0], [800e6, 790e6, 780e6])):
        with pytest.raises(measure.MeasureError):
            injection.free_frequency(1.0, volts, freqs)


# ------------------------------------------------------------------------------
# Pulses and crossings
# ------------------------------------------------------------------------------

def test_pulse_offsets_take_either_direction():
    wave = record(np.zeros(centres(200e-9).size), 1, stop=200e-9)
    places, offsets, directions = injection.pulse_offsets(wave, 1.8, 0.0)
    assert places == pytest.approx(centres(200e-9), abs=3e-12)
    assert offsets[0::2] == pytest.approx(np.full(offsets[0::2].size, 30e-12), abs=1e-12)
    assert offsets[1::2] == pytest.approx(np.full(offsets[1::2].size, -10e-12), abs=1e-12)
    assert list(directions[:4]) == [1, -1, 1, -1]

    # p0 and n0 swapped: the same offsets on crossings of the other direction
    swapped = record(np.zeros(centres(200e-9).size), 1, stop=200e-9, flip=True)
    _, flipped, turned = injection.pulse_offsets(swapped, 1.8, 0.0)
    assert flipped == pytest.approx(offsets, abs=1e-12)
    assert list(turned[:4]) == [-1, 1, -1, 1]


def test_zero_detuning_mean_and_each_direction():
    wave = record(np.zeros(centres(200e-9).size), 1, stop=200e-9)
    zero = injection.zero_detuning(*injection.pulse_offsets(wave, 1.8, 0.0), READ_START, RAMP_START)
    assert zero["offset"] == pytest.approx(10e-12, abs=1e-12)
    assert zero["baseline"][1] == pytest.approx(30e-12, abs=1e-12)
    assert zero["baseline"][-1] == pytest.approx(-10e-12, abs=1e-12)


def test_zero_detuning_with_a_moving_crossing_fails():
    errors = np.zeros(centres(200e-9).size)
    errors[8] = 0.02                       # 27 ps inside the hold
    wave = record(errors, 1, stop=200e-9)
    with pytest.raises(measure.MeasureError):
        injection.zero_detuning(*injection.pulse_offsets(wave, 1.8, 0.0), READ_START, RAMP_START)


# ------------------------------------------------------------------------------
# One side
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side, sign", [("fast", 1), ("slow", -1)])
def test_side_figures_known_slip(side, sign):
    slip = pulse_index(11.76e6)
    wave = record(linear_errors(sign, slip), sign)
    result = figures(wave, side)
    assert result["slipped"]
    assert result["centres"][result["slip"]] == pytest.approx(centres()[slip], abs=3e-12)
    assert result["last_pulse_hz"] == pytest.approx(11.36e6, rel=1e-3)
    assert result["lock_range_hz"] == pytest.approx(11.36e6 - abs(ramp_lag(sign)), abs=20e3)
    assert result["offset"] == pytest.approx(10e-12, abs=1e-12)

    # the held error and detuning at each pulse, signed by side
    expected = linear_errors(sign, slip)[centres() >= RAMP_START]
    assert result["errors"][:slip - 14] == pytest.approx(expected[:slip - 14], abs=1e-4)
    assert result["detuning_hz"] == pytest.approx(detuning(result["centres"], sign), abs=2e3)


def test_side_figures_on_the_wrong_side_fail():
    wave = record(linear_errors(1, pulse_index(11.76e6)), 1)
    with pytest.raises(measure.MeasureError):
        figures(wave, "slow")
    with pytest.raises(measure.MeasureError):
        figures(wave, "faster")


def test_side_figures_with_swapped_edges_agree():
    slip = pulse_index(9.76e6)
    plain = figures(record(linear_errors(1, slip), 1), "fast")
    for options in ({"flip": True}, {"baseline": (-10e-12, 30e-12)}):
        other = figures(record(linear_errors(1, slip), 1, **options), "fast")
        assert other["lock_range_hz"] == pytest.approx(plain["lock_range_hz"], abs=1e3)
        assert other["offset"] == pytest.approx(plain["offset"], abs=1e-12)
        assert other["slip"] == plain["slip"]
        held = slice(0, plain["slip"])
        assert other["errors"][held] == pytest.approx(plain["errors"][held], abs=1e-4)


def test_side_that_never_slips_gives_the_bracket_and_says_so(capsys):
    result = figures(record(linear_errors(-1, None) / 4, -1), "slow")
    assert not result["slipped"]
    assert result["lock_range_hz"] == injection.BRACKET_HZ
    assert "lower bound" in capsys.readouterr().err


def test_first_ramp_pulse_unheld_fails():
    first = int(np.flatnonzero(centres() >= RAMP_START)[0])
    with pytest.raises(measure.MeasureError):
        figures(record(linear_errors(1, first), 1), "fast")


def test_pulled_ring_reads_its_locking_range():
    # a ring that the pulses pull by a sine of its error, swept by the ramp
    for sign, side in ((1, "fast"), (-1, "slow")):
        result = figures(record(map_errors(sign), sign), side)
        assert result["lock_range_hz"] == pytest.approx(LOCK, abs=0.5e6)
        # the last pulse before the walk reads high, as the ring lingers past its edge
        assert result["last_pulse_hz"] > LOCK + 0.5e6


@pytest.mark.parametrize("garble", ["no pulses", "empty", "nan", "no vctrl", "nan vctrl", "stopped"])
def test_garbled_record_fails(garble):
    wave = record(linear_errors(1, pulse_index(11.76e6)), 1)
    if garble == "no pulses":
        wave["v(inj)"] = np.zeros_like(wave["time"])
    elif garble == "empty":
        wave = {name: np.array([]) for name in wave}
    elif garble == "nan":
        wave["v(p0)"][5000] = math.nan
    elif garble == "no vctrl":
        del wave["v(vctrl)"]
    elif garble == "nan vctrl":
        wave["v(vctrl)"][-10] = math.nan
    else:
        wave["v(n0)"] = wave["v(p0)"].copy()
    with pytest.raises(measure.MeasureError):
        figures(wave, "fast")


# ------------------------------------------------------------------------------
# Both sides
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fast_hz, slow_hz", [(11.36e6, 8.56e6), (8.56e6, 11.36e6)])
def test_summary_keeps_each_side_and_the_curve(fast_hz, slow_hz):
    waves = {"fast": record(linear_errors(1, pulse_index(fast_hz) + 1), 1),
             "slow": record(linear_errors(-1, pulse_index(slow_hz) + 1), -1)}
    summary = injection.ramp_summary(waves, 1.8, VOLTS, FREQS)
    lag = abs(ramp_lag(1))
    assert summary["lock_range_fast_mhz"] == pytest.approx((fast_hz - lag) / 1e6, abs=0.02)
    assert summary["lock_range_slow_mhz"] == pytest.approx((slow_hz - lag) / 1e6, abs=0.02)
    assert summary["injection_offset_ps"] == pytest.approx(10.0, abs=1.0)
    assert summary["ramp_mhz_per_period"] == injection.RAMP_MHZ
    assert len(summary["clock_offsets_s"]) >= 8

    curve = summary["held_curve"]
    errors, offsets = np.array(curve["error_cycles"]), np.array(curve["detuning_hz"])
    assert np.all(np.diff(offsets) > 0) and np.all(np.diff(errors) > 0)
    assert offsets[0] == pytest.approx(-(slow_hz - lag), abs=20e3)
    assert offsets[-1] == pytest.approx(fast_hz - lag, abs=20e3)
    assert 0.0 in offsets and errors[list(offsets).index(0.0)] == 0.0
    assert 10 <= offsets.size <= 40
    line = np.sign(offsets) * (np.abs(offsets) + lag) / (4 * math.pi * LOCK)
    assert errors == pytest.approx(line, abs=1e-3)
    away = np.abs(offsets) > 1e6
    assert errors[away] == pytest.approx(line[away], abs=2e-4)


def test_summary_with_ramps_that_disagree_at_zero_fails():
    slip = pulse_index(11.36e6)
    waves = {"fast": record(linear_errors(1, slip), 1),
             "slow": record(linear_errors(-1, slip), -1, baseline=(50e-12, 10e-12))}
    with pytest.raises(measure.MeasureError):
        injection.ramp_summary(waves, 1.8, VOLTS, FREQS)
    with pytest.raises(measure.MeasureError):
        injection.ramp_summary({"fast": waves["fast"]}, 1.8, VOLTS, FREQS)


def test_held_curve_that_falls_fails():
    rising = (np.array([0.01, 0.02, 0.05]), np.array([2e6, 5e6, 9e6]))
    falling = (np.array([0.03, 0.02, 0.01]), np.array([2e6, 5e6, 9e6]))
    slow = (-rising[0], -rising[1])
    assert injection.held_curve(rising, slow)["detuning_hz"][0] == -9e6
    with pytest.raises(measure.MeasureError):
        injection.held_curve(falling, slow)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_ramp_job_holds_then_ramps_vctrl(tmp_path):
    corner = ngspice.Corner("tt", 1.8, 27, "header.spice", "cells.spice", tmp_path)
    label, lines, control = injection.ramp_job(corner, 10, "fast", 1.0006, 0.9413)
    assert label == "ramp_fast"
    sources = [line for line in lines if line.startswith("vctrl ")]
    assert sources == ["vctrl    vctrl  0  pwl(0 1.00060 140n 1.00060 740n 0.94130)"]
    assert any(line.startswith("xpulse ") for line in lines)
    assert "tran 0.026n 750n 0 0.026n" in control
    assert control[-1] == "wrdata ramp_fast.txt v(p0) v(n0) v(inj) v(out1) v(vctrl)"
    assert not any("alter vctrl" in line for line in control)


# ------------------------------------------------------------------------------
# Stop after the slip
# ------------------------------------------------------------------------------

def cut(wave, end):
    keep = wave["time"] <= end
    return {name: values[keep] for name, values in wave.items()}


def test_record_stopped_after_the_slip_reads_as_the_whole_one():
    slip = pulse_index(9.76e6)
    whole = record(linear_errors(1, slip), 1)
    stopped = cut(whole, centres()[slip + 4] + 5e-9)
    end = (injection.HOLD_NS + injection.RAMP_NS) * 1e-9
    plain = injection.side_figures(whole, 1.8, VOLTS, FREQS, "fast", RAMP_START, READ_START, end)
    short = injection.side_figures(stopped, 1.8, VOLTS, FREQS, "fast", RAMP_START, READ_START, end)
    assert short["lock_range_hz"] == plain["lock_range_hz"]
    assert short["slip"] == plain["slip"]
    assert short["branch"][1] == pytest.approx(plain["branch"][1])


def test_record_stopped_before_any_slip_fails():
    wave = cut(record(linear_errors(-1, None) / 4, -1), 500e-9)
    end = (injection.HOLD_NS + injection.RAMP_NS) * 1e-9
    with pytest.raises(measure.MeasureError, match="shows no slip"):
        injection.side_figures(wave, 1.8, VOLTS, FREQS, "slow", RAMP_START, READ_START, end)


def slip_deck(walk_cycles, start_ns, end_ns=500):
    """A sine at 750 MHz whose phase walks walk_cycles a reference period from start_ns, with a pulse each 10 ns."""
    rate = walk_cycles / 10e-9
    lines = [
        "* slip stop",
        f"bp p0 0 v = 0.4 * sin(2 * pi * ({F:g} * time + {rate:g} * max(time - {start_ns:g}n, 0)))",
        "vn n0 0 0",
        "vinj inj 0 pulse(0 1.8 5.5n 100p 100p 300p 10n)",
        "rp p0 0 1k",
        "rinj inj 0 1k",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"stop when time > {injection.CHECK_FROM_NS:g}n",
        f"tran 10p {end_ns:g}n 0 10p",
    ] + injection.slip_stop(1.8, end_ns) + ["wrdata slip.txt v(p0)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("walk, start_ns, stops", [(0.1, 300, True), (-0.1, 250, True), (0.02, 300, False),
                                                    (0.0, 300, False)])
def test_run_stops_a_margin_after_a_walk(tmp_path, walk, start_ns, stops):
    log = ngspice.run(slip_deck(walk, start_ns), tmp_path, "slip", breakpoints=True)
    end = measure.read_wrdata(tmp_path / "slip.txt")["time"][-1]
    if stops:
        seen = ngspice.figures(log, ["slip_seen_ns"])["slip_seen_ns"]
        # two walked checks need three pulses after the start, the first of which is still held
        assert start_ns + 20 <= seen <= start_ns + 40
        assert end == pytest.approx((seen + injection.SLIPPED_MARGIN_NS) * 1e-9, abs=0.1e-9)
    else:
        assert "slip_seen_ns" not in log
        assert end == pytest.approx(500e-9, abs=0.1e-9)


def test_ramps_that_stop_without_a_slip_run_again_to_their_end(tmp_path, monkeypatch, capsys):
    from nonivo import ring

    whole = {"fast": record(linear_errors(1, pulse_index(11.36e6) + 1), 1),
             "slow": record(linear_errors(-1, pulse_index(8.56e6) + 1), -1)}
    calls = []

    def run_jobs(corner, jobs, name, workers, breakpoints=False):
        calls.append((name, [control for _, _, control in jobs]))
        waves = {f"ramp_{side}": wave for side, wave in whole.items()}
        if name == "ramp":
            waves["ramp_slow"] = cut(whole["slow"], 300e-9)
        return waves

    monkeypatch.setattr(ring, "run_jobs", run_jobs)
    corner = ngspice.Corner("tt", 1.8, 27, "header.spice", "cells.spice", tmp_path)
    fit = {"volts": VOLTS, "freqs": [f / 1e6 for f in FREQS]}
    found = injection.ramp_figures(corner, 10, fit)
    assert [name for name, _ in calls] == ["ramp", "whole_ramp"]
    assert all(any("slip_next" in line for line in control) for control in calls[0][1])
    assert not any("slip_next" in line for control in calls[1][1] for line in control)
    assert found["lock_range_slow_mhz"] == pytest.approx(injection.ramp_summary(whole, 1.8, VOLTS, FREQS)
                                                         ["lock_range_slow_mhz"])
    assert "run again to their end" in capsys.readouterr().err
