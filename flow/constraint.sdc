# sar_logic timing

# clock on rdy at 4 MHz
set period 250.0
create_clock -name rdy -period $period [get_ports rdy]

# derate by 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drive the inputs like the latch
# The latch's cmp and rdy output inverters are about the size of an inv_2.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# time cmp against rdy
# cmp settles at least 1.4 ns before the rdy edge that samples it. It changes again only at the
# next decision, which starts at the next rising clk edge. rdy rises only while clk is high, so that
# edge comes at least half a period after rdy.
set_input_delay -clock rdy -max [expr {$period - 1.4}] [get_ports cmp]
set_input_delay -clock rdy -min [expr {$period / 2}] [get_ports cmp]

# give the tester pins half a period
# rst_n, test, trim_we and trim are slow tester pins. They may change at any time in the half
# period after rdy, and they settle in the half period before the next rdy edge.
set tester_inputs [get_ports {rst_n test trim_we trim[*]}]
set_input_delay -clock rdy -max [expr {$period / 2}] $tester_inputs
set_input_delay -clock rdy -min 0.0 $tester_inputs

# leave the raw reset untimed
# rst_n asserts the two reset flops at once and is released through them on rdy, so its own
# release is asynchronous and has no timing to meet. The second flop's output is timed
# into every other reset pin.
set_false_path -from [get_ports rst_n]

# load the switch drivers
# They must settle within 3 ns of rdy, and each pin drives one inv_2 input.
set driver_outputs [get_ports {dac[*] trim_q[*]}]
set_output_delay -clock rdy -max [expr {$period - 3.0}] $driver_outputs
set_output_delay -clock rdy -min 0.0 $driver_outputs
set_load 0.0045 $driver_outputs

# time the integrator outputs
# Each pin is loaded with 10 fF for the integrator's gate and its wire.
set integrator_outputs [get_ports {code[*] eoc decision}]
set_output_delay -clock rdy -max [expr {$period / 2}] [get_ports {code[*] decision}]
set_output_delay -clock rdy -min 0.0 $integrator_outputs
set_load 0.010 $integrator_outputs

# shorten the eoc budget
# In test mode eoc falls on the falling rdy edge, half a period after the rising one. It is given
# a quarter period after either edge, because a half-period delay would leave nothing after the fall.
set_output_delay -clock rdy -max [expr {$period / 4}] [get_ports eoc]
