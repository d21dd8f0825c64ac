# 20 MHz from the chip's clock tree
create_clock -name clk -period 50 [get_ports clk]

# the chip's own tree ahead of this block: jitter and skew between the two trees
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5 % on every cell and net delay, early and late, at each corner
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set clock_port [get_ports clk]
set core_inputs [all_inputs -no_clocks]
set flag_inputs [get_ports -quiet flag]
foreach port $flag_inputs { set core_inputs [lsearch -all -inline -not $core_inputs $port] }
set shifter_outputs [get_ports -quiet {p_* tl_*}]
set core_outputs [all_outputs]
foreach port $shifter_outputs { set core_outputs [lsearch -all -inline -not $core_outputs $port] }

# the chip's digital core drives clk, rst_n, store and stim through its port buffers,
# and the flag's down shifter ends in a 1.2 V inverter of the smallest size
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $clock_port $core_inputs]
if {[llength $flag_inputs]} { set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $flag_inputs }

# a level shifter's input is about 10 fF, plus 5 fF of wire to it; the digital core's
# port buffer is under 5 fF, plus 10 fF of wire across the channel array
set_load 0.015 $shifter_outputs
if {[llength $core_outputs]} { set_load 0.015 $core_outputs }

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# core registers on the same clock launch the inputs after a long route across the array:
# 40 % of the period late, and 0.2 ns early (the fastest clock-to-output)
set_input_delay {*}$outside -max 20 $core_inputs
set_input_delay {*}$outside -min 0.2 $core_inputs

# the flag is asynchronous and goes into a synchroniser: it keeps a bound of one period,
# with no hold check, and its input delay only gives it the clock
if {[llength $flag_inputs]} {
  set_input_delay {*}$outside 0 $flag_inputs
  set_max_delay -ignore_clock_latency -from $flag_inputs 50
  set_false_path -hold -from $flag_inputs
}

# switch edges follow one clock apart; each must pass its level shifter (under 10 ns) and
# move its switch within the period, so 20 ns is left for the shifter and the switch
set_output_delay {*}$outside -max 20 $shifter_outputs
set_output_delay {*}$outside -min 0 $shifter_outputs

# status bits are registered in the digital core after the same route across the array
if {[llength $core_outputs]} {
  set_output_delay {*}$outside -max 20 $core_outputs
  set_output_delay {*}$outside -min 0 $core_outputs
}
