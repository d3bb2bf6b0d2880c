#!/usr/bin/env python3
# ==============================================================================
# lock_plot.py  vctrl and PFD phase error of the loop run
# ==============================================================================

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from nonivo import measure

def main(source, target, title, vdd=1.8):
    wave = measure.read_wrdata(source)
    t = wave["time"]
    edges, errors = measure.phase_errors(t, wave["v(xtop.ref2)"], wave["v(xtop.fb)"], vdd / 2)
    pulses = measure.crossings(t, wave["v(xtop.inj)"], vdd / 2, "rise")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(t * 1e6, wave["v(vctrl)"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(edges * 1e6, errors * 1e12, ".", markersize=3)
    bottom.set_ylabel("PFD phase error (ps)")
    bottom.set_xlabel("time (us)")
    bottom.set_yscale("symlog", linthresh=100)
    for axis in (top, bottom):
        if pulses.size:
            axis.axvline(pulses[0] * 1e6, color="grey", linestyle="--", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


TITLES = {
    "settle": "Settling run at tt, 750 MHz, injection on at the dashed line\n(oscillator and feedback divider behavioural, fitted to the extracted ring)",
    "loop": "Whole transistor loop at tt, 750 MHz, injection on at the dashed line (extracted ring)",
}

if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], TITLES[sys.argv[3]])
