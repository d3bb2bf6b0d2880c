# ==============================================================================
# step.py  static phase after trim and the supply-step response
# ==============================================================================

import math

import numpy as np
from scipy import integrate

from model import loop

SUPPLY_STEP = 0.09      # V
STEP_EDGE = 1e-6        # s
SETTLE = 5e-6           # s, run after the edge
RATIO = 15


def static_phase(params):
    """Static phase error in s between injection and loop after trim.

    The trim leaves half a delay LSB. It lands where the retime flop turns,
    while the loop holds fb where the pfd and pump give no charge, so the two
    offsets count by their difference.
    """
    values = (params.pulse_lsb_s, params.flop_offset_s, params.pump_offset_s)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise loop.ModelError("delay LSB and offsets must be finite numbers")
    if params.pulse_lsb_s <= 0:
        raise loop.ModelError("the delay LSB must be positive")
    return 0.5 * params.pulse_lsb_s + abs(params.flop_offset_s - params.pump_offset_s)


def phase_equations(model, pushing, held, supply, pulse_slope=0.0, refdiv_slope=0.0):
    """Right-hand side of the loop with injection: states vctrl, C1 node (V) and output phase (ring cycles).

    The output phase is the ring's against the ideal grid, positive when early.
    The pulses land pulse_slope v(t) s late, and injection pulls the phase back
    by held(e), the free-running detuning in Hz that the pulses hold at a
    crossing error of e ring cycles against their own moving place, as the
    plant's pulses do on average. The PFD compares fb with ref2, which comes
    refdiv_slope v(t) s late. The pump sources current when fb leads, and the
    gain is negative, so that current slows the ring.
    """
    r, c1, c2 = model.r, model.c1, model.c2
    carrier = model.ratio / model.period

    def derivative(t, state):
        vctrl, zero, phase = state
        volts = supply(t)
        error = phase + carrier * pulse_slope * volts
        compared = phase + carrier * refdiv_slope * volts
        current = model.icp * compared / model.ratio
        resistor = (vctrl - zero) / r
        detuning = model.kvco * vctrl + pushing * volts
        return [(current - resistor) / c2, resistor / c1, detuning - held(error)]

    return derivative


def supply_response(model, pushing, held, step=SUPPLY_STEP, edge=STEP_EDGE, settle=SETTLE,
                    pulse_slope=0.0, refdiv_slope=0.0):
    """Output phase and held error (ring cycles) against time after a supply ramp of step volts over edge seconds.

    Returns (t, phase, error), the phase against the ideal grid and the error
    against the pulses, both positive when the ring is early.
    """
    def supply(t):
        return step * min(max(t / edge, 0.0), 1.0)

    equations = phase_equations(model, pushing, held, supply, pulse_slope, refdiv_slope)
    solution = integrate.solve_ivp(equations, (0.0, edge + settle), [0.0, 0.0, 0.0],
                                   max_step=2e-9, rtol=1e-8, atol=[1e-9, 1e-9, 1e-10])
    if not solution.success:
        raise loop.ModelError(f"the supply-step run failed: {solution.message}")
    carrier = model.ratio / model.period
    shift = np.array([carrier * pulse_slope * supply(t) for t in solution.t])
    return solution.t, solution.y[2], solution.y[2] + shift


def supply_step(params, step=SUPPLY_STEP, edge=STEP_EDGE, ratio=RATIO):
    """Largest output phase step in s for a supply step of either sign, injection on, loop closed.

    Returns {"phase_step": s, "rising": s, "falling": s, "slipped": bool}. The
    step is read against the ideal grid, so it holds the pulses' own shift. The
    ring slips when the error against the pulses passes the peak of the held
    detuning on its side (the slip point of the measured curve), and the
    figure is then meaningless as a step.
    """
    values = (params.pushing_hz_per_v, params.pulse_supply_s_per_v, params.refdiv_supply_s_per_v)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise loop.ModelError("the supply pushing and the supply slopes of the delays must be finite numbers")
    if min(params.lock_range_hz) < 0:
        raise loop.ModelError("the locking range cannot be negative")
    band, code, vctrl = loop.lock_point(params, ratio)
    model = loop.loop_at(params, ratio, vctrl, band, code)
    carrier = loop.target_frequency(params, ratio)
    fast, slow = params.slip_errors()
    peaks = {}
    slipped = False
    for name, sign in (("rising", 1), ("falling", -1)):
        _, phase, error = supply_response(model, params.pushing_hz_per_v, params.held_detuning, sign * step, edge,
                                          pulse_slope=params.pulse_supply_s_per_v,
                                          refdiv_slope=params.refdiv_supply_s_per_v)
        peaks[name] = float(np.max(np.abs(phase)))
        slipped = slipped or np.max(error) >= fast or np.min(error) <= slow
    return {"phase_step": max(peaks.values()) / carrier,
            "rising": peaks["rising"] / carrier,
            "falling": peaks["falling"] / carrier,
            "slipped": bool(slipped)}
