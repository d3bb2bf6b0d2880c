#!/usr/bin/env python3
# ==============================================================================
# noise_plot.py  output phase noise by source at 750 MHz
# ==============================================================================

import math
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import noise
from model.parameters import Parameters

COLOURS = {"ring": "tab:red", "pulse": "tab:green", "pump": "tab:purple",
           "resistor": "tab:orange", "reference": "tab:blue"}


def ssb_dbc(density):
    """L(f) in dBc/Hz from the one-sided S_phi(f)."""
    return 10 * np.log10(np.maximum(density / 2, 1e-30))


def main(source, target):
    params = Parameters.from_json(source)
    f = np.logspace(math.log10(noise.JITTER_BAND[0]), math.log10(noise.JITTER_BAND[1]), 400)
    densities = noise.output_noise(params, f)
    result = noise.jitter(params)

    figure, axis = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    for name in noise.SOURCES:
        label = f"{name}, {result['sources'][name] * 1e12:.2f} ps"
        axis.semilogx(f, ssb_dbc(densities[name]), linewidth=1.0, color=COLOURS[name], label=label)
    total = sum(densities.values())
    axis.semilogx(f, ssb_dbc(total), linewidth=1.6, color="black",
                  label=f"total, {result['total'] * 1e12:.2f} ps rms")
    free = noise.output_noise(params, f, injection=False)["ring"]
    axis.semilogx(f, ssb_dbc(free), linewidth=0.8, color="tab:red", linestyle="--", label="ring, loop alone")

    axis.set_ylim(bottom=max(axis.get_ylim()[0], -180))
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    fast, slow = (value / 1e6 for value in params.lock_range_hz)
    axis.set_title(f"Model estimate of phase noise at 750 MHz, injection on, {params.corner}, "
                   f"locking range {fast:.1f} / {slow:.1f} MHz\n"
                   "from simulated sensitivities and device noise, not a noise simulation", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
