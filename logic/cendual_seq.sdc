current_design cendual_seq

# CLOCKS
# trip, armed and tdone clock the event flip-flops, and each acts at most once in a period of clk.
set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name armed -period $clk_period [get_ports armed]
create_clock -name trip -period $clk_period [get_ports trip]
create_clock -name tdone -period $clk_period [get_ports tdone]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# trip is also data, for the flip-flop that records a trip already high when armed rises.
set_input_delay -clock clk 0.0 [get_ports {rst_n test}]
set_input_delay -clock trip 0.0 [get_ports trip]
set_output_delay -clock clk 0.0 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CROSSINGS
# The events are placed in time by the analog blocks, not by clk. Every path between two of
# the four clocks is bounded to 2 ns of data delay and has no hold check, so an event that
# follows another by more than 2 ns always sees its result.
set clock_names {clk armed trip tdone}
foreach from_clock $clock_names {
  foreach to_clock $clock_names {
    if {$from_clock ne $to_clock} {
      set_max_delay 2.0 -ignore_clock_latency -from [get_clocks $from_clock] -to [get_clocks $to_clock]
      set_false_path -hold -from [get_clocks $from_clock] -to [get_clocks $to_clock]
    }
  }
}

# EN and TEST come from the board with no relation to any of the clocks, so they get the
# same kind of bound.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {rst_n test}]
set_false_path -hold -from [get_ports {rst_n test}]
