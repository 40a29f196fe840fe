# ============================================================================
# giraz_seq.sdc
# Timing constraints of the giraz sequencer
# ============================================================================

current_design giraz_seq

# ---- clock ------------------------------------------------------------------------
set clk_period 100.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ---- drivers, loads and limits ----------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# ---- port budgets -----------------------------------------------------------------
# Budgets count from the mean clock arrival at the registers once the tree is
# built, and from the clock port before it.
if { [info exists ::env(GIRAZ_ARRIVAL_TCL)] } {
  source $::env(GIRAZ_ARRIVAL_TCL)
} else {
  source /opt/signoff/sdc.tcl
}
set outside [at_mean_arrival CLK]

# START and KEEP come from logic on the same clock.
set_input_delay  {*}$outside -max 30.0 [get_ports {START KEEP}]
set_input_delay  {*}$outside -min 0.0  [get_ports {START KEEP}]

# The phases drive the analog phase buffers, whose switches settle over whole
# cycles, so each output is allowed half the period from the clock edge.
set_output_delay {*}$outside -max 50.0 [all_outputs]
set_output_delay {*}$outside -min 0.0  [all_outputs]

# ---- asynchronous reset -----------------------------------------------------------
# RST_N is asserted at any time and released through reset_sync, so it keeps
# only a bound on its wire to the synchroniser and no hold check. Its input
# delay is nominal and only keeps check_setup clean, because the bound below
# replaces the recovery check.
set_input_delay  0.0 {*}$outside [get_ports RST_N]
set_max_delay    10.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path   -hold -from [get_ports RST_N]
