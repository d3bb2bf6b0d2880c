#!/usr/bin/env python3
# ==============================================================================
# drift_check.py  band found cold and fast, held hot and slow
# ==============================================================================
# A band is found for 750 MHz at 1.89 V and -40 C on typical process, then the
# same band is run at both window ends at 1.71 V and 125 C.

import pathlib
import sys

from benches import ring
from nonivo import ngspice

SEARCH_BANDS = range(8)


def window(vdd):
    return (ring.WINDOW_LOW, vdd - ring.WINDOW_HEADROOM)


def main(folder):
    folder = pathlib.Path(folder).resolve()
    cold = ngspice.kit_corner(folder / "cold", "cold", 1.89, -40)
    hot = ngspice.kit_corner(folder / "hot", "hot", 1.71, 125)

    runs = [(f"search{band}_{end}", band, v) for band in SEARCH_BANDS
            for end, v in zip(("low", "high"), window(cold.vdd))]
    waves = ring.transient_runs(cold, runs, 40, False, "search")
    table = {(band, label.split("_")[1]): ring.ring_frequency(waves[label], 15e-9, 40e-9)
             for label, band, _ in runs}
    band = ring.lock_band(table)

    runs = [(f"held_{end}", band, v) for end, v in zip(("low", "high"), window(hot.vdd))]
    held = {label: ring.ring_frequency(wave, 15e-9, 40e-9)
            for label, wave in ring.transient_runs(hot, runs, 40, False, "held").items()}
    report = {"band": band,
              "cold_top_mhz": table[(band, "low")], "cold_bottom_mhz": table[(band, "high")],
              "hot_top_mhz": held["held_low"], "hot_bottom_mhz": held["held_high"]}
    ngspice.print_figures(report)
    if not report["hot_bottom_mhz"] <= ring.TARGET_MHZ <= report["hot_top_mhz"]:
        print("the band found cold does not reach 750 MHz hot", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    ngspice.bench_main(lambda: main(sys.argv[1] if len(sys.argv) > 1 else "build/drift_check"), "drift")
