set period 4000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# inputs come from standard cells of the microcontroller's side; pump_en
# drives the clock generator's enable and rdy goes back to the logic that
# asked for the pump
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# pump_en leaves on the falling edge and must settle before the next rising
# edge, where the clock generator passes it; rdy leaves on the rising edge.
# Both are due 20% of the period ahead of the rising edge.
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set async_inputs [get_ports {en rst_n}]
set_input_delay -clock clk 0.0 $async_inputs

# en is asynchronous to clk and goes only to the first flop of the
# two-flop synchroniser, which is there to absorb a violated setup or hold
# window. Its hold check is meaningless and is removed; the setup check is
# replaced by a bound of 10 ns from the port, so that the wire into the
# synchroniser stays short and adds no more than a negligible part of a
# period to the enable's latency.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# rst_n is an asynchronous reset, with no fixed phase to clk. Assertion
# needs no timing. Release needs none either: at release every flop but the
# synchroniser's first has its data input at its reset value (pump_en low
# holds the count and rdy at zero, and the second synchroniser flop and
# pump_en take zeros from the cleared flops ahead of them), so a flop that
# leaves reset one edge later than another still holds the same value. The
# first synchroniser flop samples the asynchronous en anyway. The removal
# check is therefore removed and recovery is replaced by the same 10 ns bound
# as en, which keeps the reset net short.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
