# at_mean_arrival
source /opt/signoff/sdc.tcl

# CLOCK
# 16 MHz, sixteen cycles a conversion. Registers use both edges, so every path from one edge to
# the other has half a period.
set period 62.5
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
# jitter of the clock source on setup, and a little hold margin beyond the derates
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
# q leaves the comparator's SR latch through a 2 um / 1 um inverter, close to inv_2. clk, rst_n,
# start and pd come in from the macro's pins and are given the same drive.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# Each output drives the input of one transistor buffer, about 2 fF, over up to 100 um of wire.
# den reaches the enables of all 34 bottom-plate drivers along the driver row.
set_load 0.02 [all_outputs]
set_load 0.1 [get_ports den]

# INPUTS
# The comparator fires on the rising edge and decides within 8 ns. Its SR latch then holds the
# decision until after the next rising edge, and the logic reads it at the falling edge.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 8.0 [get_ports q]
set_input_delay {*}$outside -min 0.0 [get_ports q]

# rst_n, start and pd are asynchronous, and each enters a two-flop synchroniser on the falling
# edge. Each must reach its first flop within 5 ns, well inside a half cycle. The input delay
# only gives a port a clock, and the bound replaces its setup or recovery check. The
# synchronised reset is timed from its flop by the recovery and removal checks of the registers.
set asynchronous [get_ports {rst_n start pd}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# OUTPUTS
# The array settles in 25 ns of the 31.25 ns low half and the drivers' input buffers take about
# 1 ns, so the logic has 4 ns from the falling edge to its pins. Outputs of the rising edge get
# the same required time, half a cycle later than they need.
set logic_budget 4.0
set_output_delay {*}$outside -max [expr {$period / 2 - $logic_budget}] [all_outputs]
# the drivers are not clocked and have no hold window
set_output_delay {*}$outside -min 0.0 [all_outputs]
