#!/usr/bin/env python3
# ==============================================================================
# drift_check.py  band found at one extreme, held at the other
# ==============================================================================
# The ring bench makes the same check at every sign-off corner. This script runs
# it on typical process outside sign-off.

import pathlib
import sys

from nonivo import ring
from nonivo import ngspice


def main(folder):
    corner = ngspice.kit_corner(pathlib.Path(folder).resolve() / "tt", "tt", 1.8, 27)
    ends = ring.window(corner)
    table, _ = ring.band_table(corner, ends)
    band = ring.lock_band(table)
    headroom, found = ring.drift_headroom(corner, band)
    ngspice.print_figures({"band": band, "band_cold": found[0], "band_hot": found[1],
                           "drift_headroom_mv": headroom * 1e3})
    if headroom < 0:
        print("750 MHz leaves the window at the other extreme", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    ngspice.bench_main(lambda: main(sys.argv[1] if len(sys.argv) > 1 else "build/drift_check"), "drift")
