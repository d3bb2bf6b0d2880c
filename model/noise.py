# ==============================================================================
# noise.py  phase noise by source and the random jitter estimate
# ==============================================================================

import math

import numpy as np

from model import loop

BOLTZMANN            = 1.380649e-23
SOURCES              = ("ring", "pulse", "pump", "resistor", "reference")
JITTER_BAND          = (10e3, 50e6)     # Hz
REFERENCE_FLOOR_DBC  = -150.0           # dBc/Hz at the reference frequency
RATIO                = 15
GRID_POINTS          = 2000


def _entry(noise, source, keys):
    if source not in noise:
        raise loop.ModelError(f"the noise parameters have no '{source}' entry")
    entry = noise[source]
    values = {}
    for key in keys:
        value = entry.get(key) if isinstance(entry, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise loop.ModelError(f"noise '{source}' needs a finite non-negative '{key}', not {value!r}")
        values[key] = float(value)
    return values


def transfers(model, lock_range, frequency):
    """Output phase per unit of each source's own input, injection and loop together.

    Injection is taken as the linearised form of Adler's equation. Near zero
    detuning an injection-locked oscillator pulls its phase toward the injected
    edge at a rate of 2 pi times the one-sided locking range, so its own phase
    noise is high-passed by a first-order corner at the locking range and the
    injected edge is low-passed by the same corner. That pull and the loop's
    correction add in the ring's phase equation,

        s theta = s G (N theta_ref - theta) + wL (theta_inj - theta) + s theta_ring,

    which gives the common denominator s (1 + G) + wL. Noise pushes the phase
    both ways, so the smaller side of a lopsided locking range is used. The
    injection corrects the phase once every 10 ns, so the continuous form is
    an approximation toward the top of the 50 MHz band.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain = model.open_loop(frequency)
    pull = 2 * np.pi * lock_range
    denominator = s * (1 + gain) + pull
    return {
        "ring": s / denominator,                      # free-running ring phase
        "injection": pull / denominator,              # phase of the injected edge
        "loop": s * gain / denominator,               # N times the phase at the pfd
        "oscillator": 2 * np.pi * abs(model.kvco) / denominator,   # volts on vctrl
    }


def output_noise(params, frequency, injection=True, ratio=RATIO):
    """One-sided output phase noise S_phi(f) in rad^2/Hz of each source at the ratio's lock point."""
    band, code, vctrl = loop.lock_point(params, ratio)
    model = loop.loop_at(params, ratio, vctrl, band, code)
    carrier = loop.target_frequency(params, ratio)
    f = np.asarray(frequency, dtype=float)
    # A side that does not lock leaves the ring to the loop alone.
    lock_range = min(params.lock_range_hz) if injection else 0.0
    if lock_range < 0:
        raise loop.ModelError("the locking range cannot be negative")
    transfer = transfers(model, lock_range, f)
    to_phase = (2 * np.pi * carrier) ** 2          # s^2 of edge timing to rad^2 at the output

    # ring, free running, scaled to the carrier
    ring = _entry(params.noise, "ring", ("h2", "h3", "f0"))
    if ring["f0"] <= 0:
        raise loop.ModelError("noise 'ring' needs a positive carrier f0")
    ring_phase = (ring["h2"] / f ** 2 + ring["h3"] / f ** 3) * (carrier / ring["f0"]) ** 2

    # injected edge timing
    pulse = _entry(params.noise, "pulse", ("white", "flicker"))
    pulse_time = pulse["white"] + pulse["flicker"] / f

    # pump current, on for the reset pulse and the static offset once a comparison
    # The entry holds one side on. Both sides conduct through the reset pulse,
    # so the density is doubled.
    pump = _entry(params.noise, "pump", ("white", "flicker"))
    duty = (params.pfd_reset_s + abs(params.pump_offset_s)) * params.f_ref / params.compare_divider
    pump_current = 2 * duty * (pump["white"] + pump["flicker"] / f)
    pump_phase = pump_current * (2 * np.pi * ratio / model.icp) ** 2

    # filter resistor, in series with C1
    kelvin = params.temp + 273.15
    s = 2j * np.pi * f
    share = params.c1_f / (params.c1_f + params.c2_f) / (
        1 + s * params.r_ohm * params.c1_f * params.c2_f / (params.c1_f + params.c2_f))
    resistor_volts = 4 * BOLTZMANN * kelvin * params.r_ohm * np.abs(share) ** 2

    # reference edge timing, through the loop and, with injection, through the pulse
    floor = 2 * 10 ** (REFERENCE_FLOOR_DBC / 10) / (2 * np.pi * params.f_ref) ** 2
    reference_path = transfer["loop"] + (transfer["injection"] if injection else 0)

    result = {
        "ring": np.abs(transfer["ring"]) ** 2 * ring_phase,
        "pulse": np.abs(transfer["injection"]) ** 2 * to_phase * pulse_time if injection else 0 * f,
        "pump": np.abs(transfer["loop"]) ** 2 * pump_phase,
        "resistor": np.abs(transfer["oscillator"]) ** 2 * resistor_volts,
        "reference": np.abs(reference_path) ** 2 * to_phase * floor,
    }
    return {source: np.asarray(value, dtype=float) for source, value in result.items()}


def integrate(frequency, density):
    """Integral of a density over frequency, trapezoidal on a log grid."""
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency)))


def jitter(params, injection=True, ratio=RATIO, band=JITTER_BAND):
    """Random jitter estimate in s rms over the band, in total and by source.

    Returns {"total": s, "sources": {name: s}, "shares": {name: share of the variance}}.
    """
    f = np.logspace(math.log10(band[0]), math.log10(band[1]), GRID_POINTS)
    carrier = loop.target_frequency(params, ratio)
    densities = output_noise(params, f, injection, ratio)
    variance = {source: integrate(f, densities[source]) / (2 * np.pi * carrier) ** 2 for source in SOURCES}
    total = sum(variance.values())
    if not math.isfinite(total) or total <= 0:
        raise loop.ModelError("the integrated jitter is not a positive number")
    return {"total": math.sqrt(total),
            "sources": {source: math.sqrt(value) for source, value in variance.items()},
            "shares": {source: value / total for source, value in variance.items()}}
