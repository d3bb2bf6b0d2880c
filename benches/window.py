#!/usr/bin/env python3
# ==============================================================================
# window.py  injection window against stray reference edges
# ==============================================================================

import sys

from nonivo import ngspice, window
from nonivo.ngspice import SimulationError


def main():
    corner = ngspice.Corner.from_environment()
    report, lines, problems = window.bench(corner)
    print("\n".join(lines), file=sys.stderr)
    if problems:
        raise SimulationError("; ".join(problems))
    ngspice.print_figures(report)


if __name__ == "__main__":
    ngspice.bench_main(main, "window")
