#!/usr/bin/env python3
# ==============================================================================
# tuning_plot.py  ring tuning curves of every band at tt
# ==============================================================================

import os
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from benches import ring
from nonivo import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
POINTS = 5


def typical_corner(folder):
    """The tt corner outside sign-off: the kit's own section and every cell."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".temp 27\n.param vdd=1.8\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(cell.read_text() for cell in sorted((ROOT / "cells").glob("*.spice"))))
    return ngspice.Corner("tt", 1.8, 27, str(header), str(netlist), folder)


def main(target):
    corner = typical_corner(ROOT / "build" / "tuning_tt")
    low, high = ring.WINDOW_LOW, corner.vdd - ring.WINDOW_HEADROOM
    volts = [low + (high - low) * i / (POINTS - 1) for i in range(POINTS)]
    runs = [(f"tune{band}_{i}", band, v) for band in ring.BANDS for i, v in enumerate(volts)]
    waves = ring.transient_runs(corner, runs, 40, False, "tuning")

    figure, axis = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    for band in ring.BANDS:
        freqs = [ring.ring_frequency(waves[f"tune{band}_{i}"], 15e-9, 40e-9) for i in range(POINTS)]
        axis.plot(volts, freqs, linewidth=0.8, color=plt.cm.viridis(band / 31))
    axis.axhspan(550, 750, color="grey", alpha=0.15)
    axis.set_yscale("log")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_title("Ring bands 0 (top) to 31 at tt, schematic, tuning window", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1])
