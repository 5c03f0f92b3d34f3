current_design makring_seq

# CLOCK
set clk_period 31.25
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The outputs drive enable and switch gates in the analog blocks, about 30 fF
# of gate plus the wire to them, so 50 fF is set.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

set_input_delay -clock CLK -max [expr {0.2 * $clk_period}] [get_ports PD]
set_input_delay -clock CLK -min 0.5 [get_ports PD]
set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# ASYNCHRONOUS POWER-DOWN
# PD has no phase relation to CLK. It resets every flop, its release passes the
# two-flop synchroniser, and it stops the clock gate, so none of its paths is timed.
set_false_path -from [get_ports PD]
