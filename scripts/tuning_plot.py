#!/usr/bin/env python3
# ==============================================================================
# tuning_plot.py  ring tuning curves of every band at tt
# ==============================================================================

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from nonivo import ring
from nonivo import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
POINTS = 5
EXTRACTED_RING = ROOT / "build" / "extracted" / "ring_merged.spice"   # make layout


def main(target):
    corner = ngspice.kit_corner(ROOT / "build" / "tuning_tt", "tt", 1.8, 27, drawn={"ring": EXTRACTED_RING})
    low, high = ring.window(corner)
    volts = [low + (high - low) * i / (POINTS - 1) for i in range(POINTS)]
    probe = ring.probe(corner, low, "probe")
    table = ring.band_sweeps(corner, dict(enumerate(volts)), ring.BANDS, probe, "tuning")

    figure, axis = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    for band in ring.BANDS:
        freqs = [table[(band, i)] for i in range(POINTS)]
        axis.plot(volts, freqs, linewidth=0.8, color=plt.cm.viridis(band / (len(ring.BANDS) - 1)))
    axis.axhspan(550, 750, color="grey", alpha=0.15)
    axis.set_yscale("log")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_title(f"Ring bands 0 (top) to {len(ring.BANDS) - 1} at tt, extracted ring, measured window", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1])
