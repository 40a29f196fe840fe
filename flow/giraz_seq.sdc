# ============================================================================
# giraz_seq.sdc
# Timing constraints of the giraz sequencer
# ============================================================================

current_design giraz_seq

# ---- clock pass -------------------------------------------------------------------
# Least and greatest delay of pgate's passes, from CLK, START and KEEP to
# CLK_SEQ, START_SEQ and KEEP_SEQ, rising and falling. pgate's bench measured
# 0.133 ns (CLK rising into the clock tree's root buffer, fast_hot) and
# 0.885 ns (START falling, slow_cold), and the rows pgate_pass_min and
# pgate_pass_max hold every edge inside the figures below.
set pass_delay_min 0.12
set pass_delay_max 0.90

# ---- clock ------------------------------------------------------------------------
set clk_period 100.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# The pass is source latency, early and late, so a hold check sets the
# fastest pass against the slowest and no corner of pgate is assumed.
set_clock_latency -source -early $pass_delay_min [get_clocks CLK]
set_clock_latency -source -late  $pass_delay_max [get_clocks CLK]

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

# START and KEEP come from logic on the same clock, through pgate's gates.
# OpenSTA adds the clock's source latency to an input delay, so a hold check
# launches them after the fastest pass and captures after the slowest.
set_input_delay  {*}$outside -max 30.0 [get_ports {START KEEP}]
set_input_delay  {*}$outside -min 0.0  [get_ports {START KEEP}]

# The phases drive the analog phase buffers, whose switches settle over whole
# cycles, so each output is allowed half the period from the clock edge.
# pgate samples SLEEP at the next falling edge of CLK, so SLEEP must settle
# about ten nanoseconds ahead of it.
set phases [get_ports {PD AZ1 AZC ZERO SIG TRK VALID}]
set_output_delay {*}$outside -max 50.0 $phases
set_output_delay {*}$outside -max 60.0 [get_ports SLEEP]

# No receiver of an output is clocked after the pass, so the hold budget
# gives back the pass's spread. Otherwise the timer sets the pass early
# against itself late and puts delay cells on every output.
set pass_spread [expr {$pass_delay_max - $pass_delay_min}]
set_output_delay {*}$outside -min $pass_spread [all_outputs]

# ---- asynchronous reset -----------------------------------------------------------
# RST_N is pgate's RUN, asserted at any time and released through
# reset_sync, so it keeps only a bound on its wire to the synchroniser and no
# hold check. Its input delay is nominal and only keeps check_setup clean,
# because the bound below replaces the recovery check.
set_input_delay  0.0 {*}$outside [get_ports RST_N]
set_max_delay    10.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path   -hold -from [get_ports RST_N]
