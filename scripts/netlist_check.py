#!/usr/bin/env python3
# ==============================================================================
# netlist_check.py  parse every cell and solve the top level
# ==============================================================================

import pathlib
import sys

from nonivo import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
PORTS = ("ref_in clk_out vctrl band0 band1 band2 band3 band4 band5 pcode0 pcode1 pcode2 pcode3 "
         "dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 ratio0 ratio1 ratio2 bias_en ring_en "
         "pump_en pre inj_en win narrow refdiv_rst mux_sel mux_rst mux_ack late fbq vdd 0")
HIGH = ("band1", "pcode0", "pcode1", "dcode7", "ratio0", "ratio1", "ratio2", "bias_en", "mux_rst")
LOW = ("band0", "band2", "band3", "band4", "band5", "pcode2", "pcode3", "dcode0", "dcode1", "dcode2", "dcode3",
       "dcode4", "dcode5", "dcode6", "ring_en", "pump_en", "pre", "inj_en", "narrow", "refdiv_rst", "mux_sel", "ref_in")


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/netlist_check")
    cells = sorted((ROOT / "cells").glob("*.spice"))
    lines = ["* netlist check", ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    lines += [f".include {cell}" for cell in cells]
    lines += [f".include {ROOT / 'netlist' / 'nonivo.spice'}", "vdd vdd 0 1.8"]
    lines += [f"v{name} {name} 0 1.8" for name in HIGH] + [f"v{name} {name} 0 0" for name in LOW]
    lines += ["cload clk_out 0 1p", "cwin win 0 10f", "cfbq fbq 0 10f", f"xtop {PORTS} nonivo",
              ".control", "set num_threads=1", "op",
              "let supply = -i(vdd)", 'echo "supply_ma = $&supply"',
              "let control = v(vctrl)", 'echo "vctrl_v = $&control"', ".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", folder, "netlist_check")
    found = ngspice.figures(log, ["supply_ma", "vctrl_v"])
    print(f"{len(cells)} cells parsed; top level at tt draws {found['supply_ma'] * 1e3:.2f} mA "
          f"with the ring held, vctrl {found['vctrl_v']:.3f} V")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print(f"netlist check failed: {error}", file=sys.stderr)
        sys.exit(1)
