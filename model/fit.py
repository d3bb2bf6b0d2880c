# ==============================================================================
# fit.py  loop parameters from the block measurements
# ==============================================================================

import math

import numpy as np

from model.loop import ModelError
from model.parameters import BEND_RATIO, TOP_CODE, BandCurve, Parameters, pulse_points

MEASUREMENTS = ("corner", "vdd", "temp", "window", "pump", "lock_code", "filter", "bands",
                "pulse_zero_s", "pulse_lsb_s", "pulse_table", "pulse_half_s",
                "refdiv_s", "fb_delay_s", "clock_delay_s", "flop_offset_s",
                "pump_offset_s", "pfd_reset_s", "pulse_supply_s_per_v", "refdiv_supply_s_per_v")
SLIP_TOLERANCE  = 0.05     # share of the locking range a slip point may miss it by
TABLE_TOLERANCE = 1e-9     # relative, the pulse table against the code 0 delay and mean LSB
ZERO_TOLERANCE  = 0.02     # share of the smaller locking range the curve may miss (0, 0) by


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _curve(band, entry):
    vctrl = [_number(v, f"band {band} vctrl") for v in entry["vctrl"]]
    freq = [_number(f, f"band {band} frequency") for f in entry["freq"]]
    if len(vctrl) < 5 or len(vctrl) != len(freq):
        raise ModelError(f"band {band} needs five or more (vctrl, frequency) points")
    order = np.argsort(vctrl)
    return BandCurve(vctrl=[vctrl[i] for i in order], freq=[freq[i] for i in order])


def bend_table(clock_offsets, clock_delay, f_ref=100e6, ratio=BEND_RATIO):
    """Lateness of the divider clock edge against evenly spaced crossings, h = 0 .. ratio - 1.

    clock_offsets are times from the held crossing to each divider clock edge
    after it (ring.clock_offsets); an edge h half periods after the held
    crossing would come at h T/2 plus the free-running clock delay. Every h
    must be seen, as the held crossing alternates in polarity from pulse to pulse.
    """
    half = 1.0 / (ratio * f_ref)
    bins = {}
    for offset in clock_offsets:
        late = _number(offset, "divider clock offset") - clock_delay
        h = int(round(late / half))
        bins.setdefault(h % ratio, []).append(late - h * half)
    missing = [h for h in range(ratio) if h not in bins]
    if missing:
        raise ModelError(f"no divider clock edge at {missing} half periods after the held crossing")
    return [float(np.median(bins[h])) for h in range(ratio)]


def held_curve(curve, lock_range):
    """The measured held phase against detuning, checked against the locking range.

    Both lists must ascend from the slow side's slip point through (0, 0) to
    the fast side's, inside a quarter cycle, and the slip points must sit at
    the locking range of their side.
    """
    if not isinstance(curve, dict) or not all(isinstance(curve.get(key), (list, tuple))
                                              for key in ("error_cycles", "detuning_hz")):
        raise ModelError("the held-phase curve needs lists error_cycles and detuning_hz")
    errors = [_number(value, "held error") for value in curve["error_cycles"]]
    detunings = [_number(value, "held detuning") for value in curve["detuning_hz"]]
    if len(errors) < 3 or len(errors) != len(detunings):
        raise ModelError("the held-phase curve needs three or more (error, detuning) points")
    if any(b <= a for a, b in zip(errors, errors[1:])) or any(b <= a for a, b in zip(detunings, detunings[1:])):
        raise ModelError("the held-phase curve does not ascend in both error and detuning")
    if not (-0.25 < errors[0] < 0 < errors[-1] < 0.25 and detunings[0] < 0 < detunings[-1]):
        raise ModelError("the held-phase curve must run from the slow side to the fast side inside a quarter cycle")

    fast, slow = lock_range
    through = float(np.interp(0.0, errors, detunings))
    if abs(through) > ZERO_TOLERANCE * min(fast, slow):
        raise ModelError(f"the held-phase curve holds {through / 1e6:.3f} MHz at zero error")
    if abs(detunings[-1] - fast) > SLIP_TOLERANCE * fast or abs(detunings[0] + slow) > SLIP_TOLERANCE * slow:
        raise ModelError(f"the held-phase curve slips at {detunings[-1] / 1e6:.2f} and {detunings[0] / 1e6:.2f} MHz, "
                         f"the locking range is +{fast / 1e6:.2f} and -{slow / 1e6:.2f} MHz")
    return {"error_cycles": errors, "detuning_hz": detunings}


def pulse_table(table, zero, lsb):
    """The measured pulse centres by code, checked against the delay at code 0 and the mean LSB.

    Both figures come from the same runs as the table, so a disagreement means
    the measurements were mixed or garbled.
    """
    codes, centres = pulse_points(table)
    mean = (centres[-1] - centres[0]) / TOP_CODE
    if not (math.isclose(centres[0], zero, rel_tol=TABLE_TOLERANCE)
            and math.isclose(mean, lsb, rel_tol=TABLE_TOLERANCE)):
        raise ModelError(f"the pulse table starts at {centres[0] * 1e12:.2f} ps with a {mean * 1e12:.3f} ps mean step, "
                         f"the delay measured is {zero * 1e12:.2f} ps with a {lsb * 1e12:.3f} ps LSB")
    return [[code, centre] for code, centre in zip(codes, centres)]


def parameters(measured, noise, lock_range_hz, pushing_hz_per_v, injection_offset_s, clock_offsets, held):
    """Parameters of one corner.

    measured is what nonivo.characterise.characterise returns, noise the source
    dict of nonivo.noise, lock_range_hz (ring faster, ring slower), the pushing
    at fixed vdd - vctrl, the crossing held after the pulse centre and the held
    phase against detuning come from the ring bench at the same corner.
    """
    missing = [key for key in MEASUREMENTS if key not in measured]
    if missing:
        raise ModelError("measurements lack " + ", ".join(missing))
    if not isinstance(noise, dict) or not noise:
        raise ModelError("the noise sources are missing")

    pump = measured["pump"]
    sink = np.array([_number(value, "pump sink current") for value in pump["sink"]])
    source = np.array([_number(value, "pump source current") for value in pump["source"]])
    if sink.size != 16 or source.size != 16 or np.any(sink <= 0) or np.any(source <= 0):
        raise ModelError("the pump needs a positive sink and source current for each of 16 codes")
    mean = 0.5 * (sink + source)
    code = int(measured["lock_code"])

    lock_range = tuple(_number(value, "locking range") for value in lock_range_hz)
    if len(lock_range) != 2 or min(lock_range) < 0:
        raise ModelError("the locking range is two non-negative numbers (ring faster, ring slower)")
    window = tuple(_number(value, "window") for value in measured["window"])
    if len(window) != 2 or window[0] >= window[1]:
        raise ModelError(f"the tuning window {window} is not (bottom, top)")
    filter_values = measured["filter"]

    return Parameters(
        corner=str(measured["corner"]),
        vdd=_number(measured["vdd"], "vdd"),
        temp=_number(measured["temp"], "temp"),
        window=window,
        bands={int(band): _curve(band, entry) for band, entry in measured["bands"].items()},
        pump_a=[float(value) for value in mean],
        r_ohm=_number(filter_values["r_ohm"], "R"),
        c1_f=_number(filter_values["c1_f"], "C1"),
        c2_f=_number(filter_values["c2_f"], "C2"),
        pfd_reset_s=_number(measured["pfd_reset_s"], "pfd reset"),
        lock_range_hz=lock_range,
        pushing_hz_per_v=_number(pushing_hz_per_v, "pushing"),
        pump_mismatch=float((sink[code] - source[code]) / mean[code]),
        pump_offset_s=_number(measured["pump_offset_s"], "pump offset"),
        flop_offset_s=_number(measured["flop_offset_s"], "flop offset"),
        pulse_zero_s=_number(measured["pulse_zero_s"], "pulse delay"),
        pulse_lsb_s=_number(measured["pulse_lsb_s"], "pulse LSB"),
        pulse_table=pulse_table(measured["pulse_table"], _number(measured["pulse_zero_s"], "pulse delay"),
                                _number(measured["pulse_lsb_s"], "pulse LSB")),
        injection_offset_s=_number(injection_offset_s, "injection offset"),
        refdiv_s=_number(measured["refdiv_s"], "refdiv delay"),
        pulse_supply_s_per_v=_number(measured["pulse_supply_s_per_v"], "pulse supply slope"),
        refdiv_supply_s_per_v=_number(measured["refdiv_supply_s_per_v"], "refdiv supply slope"),
        fb_delay_s=_number(measured["fb_delay_s"], "fb delay"),
        clock_delay_s=_number(measured["clock_delay_s"], "clock delay"),
        fb_bend_s=bend_table(clock_offsets, _number(measured["clock_delay_s"], "clock delay")),
        pulse_half_s=_number(measured["pulse_half_s"], "pulse half width"),
        held_curve=held_curve(held, lock_range),
        noise=noise,
        source=f"schematic block benches at {measured['corner']}",
    )
