# ----------------------------------------------------------------
# fogtiq_encoder.sdc
# Encoder clock, port budgets and derates
# ----------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------- clock

create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- ports

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ---------------------------------------------------------------- derates

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- port budgets
# Budgets count from the registers' mean clock arrival. The registers take clk
# inverted, which rules out a reference pin, so the arrival enters as a
# number. With both library corners loaded, each bound takes the corner that
# tightens it.

set slow [mean_clock_arrival clk slow]
set fast [mean_clock_arrival clk fast]

# t is valid 6.5 ns after the sampling fall and holds until the next decision
# of the sense amplifiers, 5 ns after the following fall.
set_input_delay -clock clk -clock_fall -max [expr {6.5 + $slow}] [get_ports {t[*]}]
set_input_delay -clock clk -clock_fall -min [expr {5.0 + $fast}] [get_ports {t[*]}]

# rst_n and en are released by a host register on the clk rise, half a cycle
# clear of the capturing fall.
set_input_delay -clock clk -max [expr {2.0 + $slow}] [get_ports {rst_n en}]
set_input_delay -clock clk -min [expr {0.0 + $fast}] [get_ports {rst_n en}]

# The host captures dout on the next clk fall and is left half a cycle for
# its wiring and setup.
set_output_delay -clock clk -clock_fall -max [expr {5.0 - $fast}] [get_ports {dout[*]}]
set_output_delay -clock clk -clock_fall -min [expr {0.0 - $slow}] [get_ports {dout[*]}]
