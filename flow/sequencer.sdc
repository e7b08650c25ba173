# ===========================================================================
# sequencer.sdc    sequencer constraints, 20 MHz clock
# ===========================================================================

source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------------------
# Derates, both corners
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Drivers and loads
# ---------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.025 [all_outputs]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# gclk is the phase generator's clock, not data, so it has a load and no
# output delay.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 10.0 [get_ports {reset ready}]
set_output_delay {*}$outside -min  0.0 [get_ports {reset ready}]

# pd stops the clock and clears every flop at any time, and the synchroniser
# takes its release, so its paths keep a bound and no hold check.
set_input_delay 0.0 -clock clk [get_ports pd]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
