# ==============================================================================
# constraint.sdc  timing constraints of the sequencer nonivo_ctrl
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk_ref -period 10.0 [get_ports clk_ref]

# fb runs at 50 MHz in lock, but during the band search it follows the ring
# through the divider, up to 108 MHz (band 0 at the bottom of the window at
# ff_cold, 1188 MHz, divided by 11). fbq is the same divider's 50% clock and
# shares no path with fb, so both are timed at that fastest rate.
create_clock -name fb  -period 9.0 [get_ports fb]
create_clock -name fbq -period 9.0 [get_ports fbq]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set bus_inputs   [get_ports {bus_we bus_addr[*] bus_wdata[*]}]
set async_inputs [get_ports {win late mux_ack}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  -clock clk_ref -max 3.0 $bus_inputs
set_input_delay  -clock clk_ref -min 0.5 $bus_inputs
set_output_delay -clock clk_ref -max 3.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# The analog inputs change at any time. They are given the reference clock
# only so that the bound on their synchronisers below applies to them.
set_input_delay -clock clk_ref 0.0 $async_inputs

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

# rst_n is asserted asynchronously and released through a two-flop reset
# synchroniser in each clock domain, so its own timing is not checked.
set_input_delay -clock clk_ref 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Every crossing between clk_ref, fb and fbq, and every analog input, ends on
# the first flop of a two-flop synchroniser. The bound of 3 ns keeps the two
# Gray bits of the reference count and the parity samples on both fbq edges
# within less than half an fbq period of each other, and hold is not checked.
set synchroniser_inputs [get_pins {
  inputs_sync.meta*/D
  fb_counter.run_synchroniser.meta*/D
  lor.arm_synchroniser.meta*/D
  lor.gray_synchroniser.meta*/D
  lor.toggle_rise_meta*/D
  lor.toggle_fall_meta*/D
}]
set_max_delay 3.0 -ignore_clock_latency -to $synchroniser_inputs
set_false_path -hold -to $synchroniser_inputs

# The band count crosses from fb without a synchroniser. It stops at the fb
# edge that lowers busy and is read only after busy has passed the two-flop
# synchroniser on clk_ref, two reference periods later, so one period bounds it.
set band_count_source [get_cells fb_counter.count*]
set band_count_target [get_cells window.count*]
set_max_delay 10.0 -ignore_clock_latency -from $band_count_source -to $band_count_target
set_false_path -hold -from $band_count_source -to $band_count_target

# A lost reference gates injection and its narrow window and holds the pump
# straight from the fbq flops, and the analog blocks take these levels without
# a clock. One reference period, the port's output delay included, bounds the
# gating, and hold is not checked.
set gated_outputs [get_ports {inj_en inj_narrow pump_en pump_pre}]
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks fbq] -to $gated_outputs
set_false_path -hold -from [get_clocks fbq] -to $gated_outputs
