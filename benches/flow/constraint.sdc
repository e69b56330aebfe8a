# CLOCK
# 1.6 MHz with 1 ns edges from the bench. Rising- and falling-edge registers are timed as they are, so the
# half-period paths between them stay real paths. Port delays count from the clk pin rather than from the
# registers' mean clock arrival, because the phase generator and the host take the clock from that pin.
create_clock -name clk -period 625 [get_ports clk]
set_input_transition 1.0 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_input_transition 1.0 [get_ports {start cal force_val en rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports dec]
set_load 0.01 [all_outputs]   ;# a buf_1 input and its wire

# HOST INPUTS
# The host moves start, cal and force_val on the rising edge. 50 ns covers its clock-to-output and the board,
# and 1 ns is its fastest change, which sets the hold check against the same edge.
set_input_delay -clock clk -max 50 [get_ports {start cal force_val}]
set_input_delay -clock clk -min 1 [get_ports {start cal force_val}]

# DECISION
# dec comes from the decision latch, which opens in phi1 after the comparator has fired on the rising edge
# and phi2 has made its long fall (about 45 ns after the edge at ss, 25 ns at ff). The falling edge that
# records it still leaves more than 200 ns after the 80 ns allowed here.
set_input_delay -clock clk -max 80 [get_ports dec]
set_input_delay -clock clk -min 20 [get_ports dec]

# PHI2 ENABLES AND FORCED DECISION
# These pass phase-generator latches that are open in phi1 and close just after the falling clock edge, so
# they are timed to that edge. 5 ns covers the latch setup and the input buffer.
set_output_delay -clock clk -clock_fall -max 5 [get_ports {e2_trk e2_amp e2_rst force_dec fval}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {e2_trk e2_amp e2_rst force_dec fval}]

# PHI1 ENABLES AND PRECHARGE
# The phi1 latches close on the late fall of phi2, at least 20 ns after the rising edge. They are timed to
# the edge itself, which leaves that delay as margin.
set_output_delay -clock clk -max 5 [get_ports {e1_smp e1_cal e1_thd e1_hld e1_rst pre}]
set_output_delay -clock clk -min 0 [get_ports {e1_smp e1_cal e1_thd e1_hld e1_rst pre}]

# RESULTS TO THE HOST
# The host samples bits and valid on the next rising edge, with the same 50 ns for the board and its setup.
set_output_delay -clock clk -max 50 [get_ports {bits[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {bits[*] valid}]

# ASYNCHRONOUS RESETS
# en and rst_n clear the wake-up registers at any time and are released through two of them. The path to
# the reset pins keeps a 5 ns bound instead of a clocked check, and has no hold check.
set_input_delay -clock clk 0 [get_ports {en rst_n}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]
