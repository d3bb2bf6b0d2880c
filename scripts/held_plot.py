#!/usr/bin/env python3
# ==============================================================================
# held_plot.py  held phase against detuning, model bench corners
# ==============================================================================

import math
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model.parameters import Parameters


def main(target, *sources):
    """sources: CORNER=PATH of the parameters.json each model bench wrote."""
    if not sources:
        raise SystemExit("usage: held_plot.py TARGET CORNER=parameters.json ...")
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for source in sources:
        corner, _, path = source.partition("=")
        params = Parameters.from_json(path)
        curve = params.held_curve
        if not curve or not curve.get("error_cycles"):
            raise SystemExit(f"{path} holds no held-phase curve")
        errors = np.asarray(curve["error_cycles"])
        detuning = np.asarray(curve["detuning_hz"]) / 1e6
        line, = axis.plot(errors, detuning, marker=".", linewidth=1.0, label=f"{corner}, measured")

        # the sine of the same locking range, for comparison
        sine = np.linspace(-0.125, 0.125, 101)
        reach = np.where(sine >= 0, params.lock_range_hz[0], params.lock_range_hz[1]) / 1e6
        axis.plot(sine, reach * np.sin(4 * math.pi * sine), linestyle=":", linewidth=0.8, color=line.get_color())
    axis.axhspan(-1.5, 1.5, color="grey", alpha=0.15)
    axis.set_xlabel("held crossing error (ring cycles, ring ahead positive)")
    axis.set_ylabel("free-running detuning held (MHz)")
    axis.set_title("Held phase against detuning from one ramp a side, extracted ring (dotted: sine)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
