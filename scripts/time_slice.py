#!/usr/bin/env python3
# ==============================================================================
# time_slice.py  CPU time of a 100 ns slice of the loop run
# ==============================================================================
# usage: time_slice.py HEADER CORNER VDD TEMP FOLDER
# HEADER is a corner header written by signoff for any bench at that corner.

import pathlib
import re
import sys

from benches import loop
from nonivo import ngspice

SLICE = 100e-9


def main(header, name, vdd, temp, folder):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = ngspice.cells_netlist(folder / "cells.spice")
    corner = ngspice.Corner(name, float(vdd), float(temp), header, netlist, folder)
    deck = loop.loop_deck(corner, 1, 3, 64, 1.0, 20e-9, SLICE, False)
    deck = deck.replace("quit\n.endc", "rusage all\nquit\n.endc")
    log = ngspice.run(deck, folder / "slice", "slice")
    seconds = float(re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log).group(1))
    points = int(re.search(r"Transient timepoints = (\d+)", log).group(1))
    print(f"slice_cpu_s = {seconds:.1f}")
    print(f"slice_points = {points}")
    print(f"projected_run_min = {seconds * loop.STOP / SLICE / 60:.1f}")


if __name__ == "__main__":
    main(*sys.argv[1:6])
