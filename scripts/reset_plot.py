#!/usr/bin/env python3
# ==============================================================================
# reset_plot.py  lock from reset, sequencer around the model
# ==============================================================================

import json
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

STATES = {0: "select ref", 1: "bypass", 2: "bias", 3: "search", 4: "neighbours", 5: "lock", 6: "trim",
          7: "settle", 8: "switch", 9: "run", 10: "retrim", 11: "lost", 12: "failed"}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: reset_plot.py RESET_TRACE.json OUT.png")
    with open(sys.argv[1]) as handle:
        trace = json.load(handle)
    for key in ("comparisons", "states", "band_steps", "lock_time_us"):
        if key not in trace:
            sys.exit(f"{sys.argv[1]} has no {key}")
    time, error, vctrl = zip(*trace["comparisons"])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    top.plot(time, vctrl, lw=1)
    top.set_ylabel("vctrl (V)")
    # states shorter than about a microsecond share the label of the next one
    labelled = -1.0
    for start, state in reversed(trace["states"]):
        top.axvline(start / 1e3, color="0.8", lw=0.6)
        if labelled < 0 or labelled - start / 1e3 > 0.8:
            top.text(start / 1e3, max(vctrl), STATES.get(state, str(state)), rotation=90, fontsize=6, va="top")
            labelled = start / 1e3
    bottom.plot(time, error, lw=1)
    bottom.set_ylim(-2000, 2000)
    bottom.set_ylabel("PFD error (ps)")
    bottom.set_xlabel("time from reset (us)")
    top.set_title(f"Lock from reset at 750 MHz, sequencer RTL around the model, "
                  f"on the PLL at {trace['lock_time_us']:.1f} us", fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
