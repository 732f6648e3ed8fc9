# =============================================================================
# spuribias_trim.sdc    timing constraints of the trim register
# =============================================================================

source /opt/signoff/sdc.tcl

set period     20.0
set io_budget  [expr {0.5 * $period}]
set data_ports [get_ports {code[*] rst_n}]

# ---- load as the clock ------------------------------------------------------
# load is no free-running clock: each rising edge captures code. Timing it as a
# 50 MHz clock bounds the chip's fastest back-to-back loads.
create_clock -name load -period $period [get_ports load]
set_clock_uncertainty -setup 0.25 [get_clocks load]
set_clock_uncertainty -hold  0.05 [get_clocks load]
set_clock_transition 0.15 [get_clocks load]

# ---- derates ----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drivers and loads ------------------------------------------------------
# Each trim_n line drives the gates of one steering unit and the wire to it.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.0 [current_design]

# ---- port budgets -----------------------------------------------------------
# Half the period belongs to the chip on each side. rst_n is asynchronous, but
# it shares the code lines' budget so that its release is timed against load
# (recovery and removal) rather than left open.
set outside [at_mean_arrival load]
set_input_delay  {*}$outside -max $io_budget $data_ports
set_input_delay  {*}$outside -min 0.0        $data_ports
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0        [all_outputs]
