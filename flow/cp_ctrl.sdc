set period 4000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# en, regulate and rst_n come from standard cells of the microcontroller's
# side, and skip from the comparator's latch, which is taken to drive like
# them; pump_en drives the clock generator's enable and rdy goes back to the
# logic that asked for the pump
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# pump_en leaves on the falling edge and must settle before the next rising
# edge, where the clock generator passes it; rdy leaves on the rising edge.
# Both are due 20% of the period ahead of the rising edge.
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set async_inputs [get_ports {en regulate rst_n}]
set_input_delay -clock clk 0.0 $async_inputs

# en and regulate are asynchronous to clk and go only to the first flops of
# their two-flop synchronisers, which are there to absorb a violated setup
# or hold window. Their hold checks are meaningless and are removed. The
# setup checks are replaced by a bound of 10 ns from the port, so that the
# wires into the synchronisers stay short and add no more than a negligible
# part of a period to the latency.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {en regulate}]
set_false_path -hold -from [get_ports {en regulate}]

# skip comes from the comparator's latch, which resolves on the rising edge
# and holds until the next one, and is sampled unsynchronised by pump_en's
# flop on the falling edge. The latch is budgeted 40% of the period after
# the rising edge, which leaves the logic a tenth of a period before the
# falling edge.
set_input_delay -clock clk -max [expr {0.4 * $period}] [get_ports skip]
set_input_delay -clock clk -min 0.0 [get_ports skip]

# rst_n is an asynchronous reset, with no fixed phase to clk. Assertion
# needs no timing. Release needs none either: at release every flop but the
# synchronisers' first has its data input at its reset value (run low holds
# the count and rdy at zero, and the second synchroniser flops, run, pump_en
# and the skip count take zeros from the cleared flops ahead of them), so a
# flop that leaves reset one edge later than another still holds the same
# value. The first synchroniser flops sample the asynchronous en and
# regulate anyway.
# The removal check is therefore removed and recovery is replaced by the
# same 10 ns bound as en, which keeps the reset net short.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
