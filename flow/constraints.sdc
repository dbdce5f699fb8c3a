current_design mobiq_ctrl

# reference at the top of its range (4.90 to 5.10 GHz over 32)
set ref_period [expr {1000.0 / 159.4}]
set io_delay [expr {0.3 * $ref_period}]

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name fb_clk -period $ref_period [get_ports fb_clk]
set_clock_uncertainty 0.1 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# divider count into clk_ref
# Only the Gray code crosses, into the first stage of the two-stage synchroniser.
# Its paths are bounded by one divider period so that the code moves at most one
# bit a sample, and get no hold check, since the two clocks have no fixed phase.
set_max_delay $ref_period -from [get_clocks fb_clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks clk_ref]

# register port, the pfd's late flag and the reset release, all timed to clk_ref
set ref_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we late rst_n}]
set_input_delay -max $io_delay -clock clk_ref $ref_inputs
set_input_delay -min 0.2 -clock clk_ref $ref_inputs
set_output_delay -max $io_delay -clock clk_ref [all_outputs]
set_output_delay -min 0.0 -clock clk_ref [all_outputs]

# The comparator's latch changes cm_hi at its own clock's edge, so cm_hi is taken
# as asynchronous: it feeds only cm_hi_q, and the trim acts on that register a cycle later.
set_input_delay 0.0 -clock clk_ref [get_ports cm_hi]
set_false_path -from [get_ports cm_hi]

# The divider's count restarts at any phase after reset, so the release of rst_n
# is not timed against fb_clk.
set_false_path -from [get_ports rst_n] -to [get_clocks fb_clk]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
