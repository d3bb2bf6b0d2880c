#!/usr/bin/env python3
# ==============================================================================
# window.py  injection window against stray reference edges
# ==============================================================================

import sys

from nonivo import ngspice, window


def main():
    corner = ngspice.Corner.from_environment()
    report, lines, problems = window.bench(corner)
    print("\n".join(lines), file=sys.stderr)
    # A point whose fb the trim left far from ref2 is still judged, with its
    # window off centre as the margins show; fb_offset_ps carries it as a row.
    for problem in problems:
        print(f"operating point off its placement: {problem}", file=sys.stderr)
    ngspice.print_figures(report)


if __name__ == "__main__":
    ngspice.bench_main(main, "window")
