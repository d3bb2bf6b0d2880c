* d2s_out development bench: duty, delay, input capacitance and power
* ==============================================================================
* d2s_out.sp  output slicer duty, delay and input load
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/d2s_out.spice

* ------------------------------------------------------------------------------
* Device under test; its source, load and measurements are in slicer.inc
* ------------------------------------------------------------------------------

xdut  inp inn out ib vdd vss d2s_out
.include slicer.inc

.end
