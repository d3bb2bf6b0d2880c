#!/usr/bin/env python3
# ==============================================================================
# window.py  narrow injection window against stray reference edges
# ==============================================================================

import sys

from nonivo import ngspice, window


def main():
    corner = ngspice.Corner.from_environment()
    band = window.target_band(corner.name)
    vctrl, freqs = window.lock_vctrl(corner, band)
    print(f"band {band}: {freqs[0]:.1f} and {freqs[1]:.1f} MHz free at {window.FREE_POINTS[0]:g} and "
          f"{window.FREE_POINTS[1]:g} V, vctrl {vctrl:.4f} V for 750 MHz", file=sys.stderr)
    waves = window.window_runs(corner, band, vctrl)
    report = window.figures(waves, corner.vdd)
    report.update({"band": band, "vctrl_v": vctrl})
    ngspice.print_figures(report)


if __name__ == "__main__":
    ngspice.bench_main(main, "window")
