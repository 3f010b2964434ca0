# ==============================================================================
# alars_sar_ctrl.sdc    controller constraints for the OpenROAD flow
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
set clk_period 4166.667

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# comp_clk is clk inverted and gated by bit_phase, and the comparator's decision
# counts from it. As a combinational clock its latency is traced through the gate's
# clock input, never through the bit_phase register. It is a clock, so it has no
# output delay.
create_generated_clock -name comp_clk -source [get_ports clk] -combinational -invert \
    [get_ports comp_clk]

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set cpu_inputs     [get_ports {clk en rst_n}]
set analog_outputs [get_ports {dac[*] sample cal comp_clk pwr_on}]
set cpu_outputs    [get_ports {code[*] valid cal_busy cal_overflow}]

# cmp comes from the core inverter of the down level shifter, about an inv_1
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $cpu_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [get_ports cmp]

# An up level shifter's input is about 7 fF of gates, and the CPU's inputs sit at
# the end of a longer route
set_load 0.01 $analog_outputs
set_load 0.05 $cpu_outputs

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
# Budgets count from the mean clock arrival at the registers once the tree is
# built, and from the clock port before that
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# ------------------------------------------------------------------------------
# Comparator decision
# ------------------------------------------------------------------------------
# The comparator decides while comp_clk is high, in the low half of clk. It may
# take 90 % of that half with its level shifter, and the controller has the last
# 10 %. The comparator resets as comp_clk falls on the rising edge that takes cmp,
# so cmp may move as soon as that edge leaves the comp_clk port.
set cmp_budget [expr {0.9 * $clk_period / 2}]
set_input_delay -clock comp_clk -max $cmp_budget [get_ports cmp]
set_input_delay -clock comp_clk -clock_fall -min 0 -add_delay [get_ports cmp]

# ------------------------------------------------------------------------------
# Inputs from the CPU
# ------------------------------------------------------------------------------
# en and rst_n change in the CPU's clock domain, which is unrelated to clk. en
# passes a two-register synchroniser, and the release of rst_n reaches the
# registers directly. Both keep a bound of 20 ns to their registers, and no hold
# or removal check.
set_input_delay {*}$outside 0 [get_ports {en rst_n}]
set_max_delay 20 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Every output must settle within 20 ns of the rising edge. The ladder has 2000 ns
# of the 2083 ns high half to settle after its up level shifters, and the CPU reads
# code on valid, so one tight budget serves both.
set output_budget 20
set outputs       [concat [get_ports {dac[*] sample cal pwr_on}] $cpu_outputs]
set_output_delay {*}$outside -max [expr {$clk_period - $output_budget}] $outputs
set_output_delay {*}$outside -min 0 $outputs
