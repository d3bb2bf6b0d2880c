#!/usr/bin/env python3
# ==============================================================================
# pulse_table.py  pulse-path delay table at four corners
# ==============================================================================

import concurrent.futures
import pathlib
import sys

from nonivo import delays
from scripts import pump_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORKERS = 2

# name, process, vdd, temp, res, cap; the last is the fastest point of the trim's reach
CORNERS = pump_table.CORNERS + (
    ("ff_cold_low", "ff", 1.71, -40, "low", "low"),
)


def measure(folder, entry):
    name, process, vdd, temp, res, cap = entry
    corner = pump_table.make_corner(folder, name, process, vdd, temp, res, cap)
    zero, lsb, refdiv, half, table = delays.pulse_delays(corner)
    step, reach = delays.pulse_figures(table)
    kicks = delays.step_kicks(corner)
    return {"table": table, "step": step, "reach": reach, "half": half, "kicks": kicks}


def main(folder):
    folder = pathlib.Path(folder).resolve()
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda entry: measure(folder, entry), CORNERS))
    names = [entry[0] for entry in CORNERS]

    print("| code | " + " | ".join(names) + " |")
    print("|---" * (len(names) + 1) + "|")
    for code in delays.PROBE_CODES:
        print(f"| {code} | " + " | ".join(f"{result['table'][code] * 1e12:.1f}" for result in results) + " |")
    rows = (("pulse_lsb_ps", "step"), ("pulse_reach_ps", "reach"))
    for label, key in rows:
        print(f"| {label} | " + " | ".join(f"{result[key] * 1e12:.2f}" for result in results) + " |")
    print("| pulse width (ps) | " + " | ".join(f"{2 * result['half'] * 1e12:.1f}" for result in results) + " |")
    labels = ("first pulse after enable, late by (ps)",
              f"first pulse after code {delays.STEP_CODES[0]} to {delays.STEP_CODES[1]}, late by (ps)",
              f"first pulse after code {delays.STEP_CODES[1]} to {delays.STEP_CODES[0]}, late by (ps)")
    for index, label in enumerate(labels):
        print(f"| {label} | " + " | ".join(f"{result['kicks'][index] * 1e12:.1f}" for result in results) + " |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "pulse_table")
