# BIST constraints, on the macro's clock
current_design bist

# The BIST shares CLK with the macro, which runs at 1 MHz or slower at 0.6 V.
create_clock -name clk -period 1000 [get_ports clk]

# jitter and skew of the chip's clock
set_clock_uncertainty 0.5 [get_clocks clk]

# 5 % on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# mem_q changes when the macro's sense ends, which is within 0.6 us of the edge at tt
# 0.6 V and 1 MHz. We allow 0.7 us for a slower die at its trimmed code, and time hold
# as if Q could change right at the edge.
set_input_delay -max 700 -clock clk [get_ports {mem_q[*]}]
set_input_delay -min 0 -clock clk [get_ports {mem_q[*]}]

# start and rst_n come from registers of the chip's test control on the same clock. We
# allow them a fifth of the cycle, so that the reset release also reaches the falling-edge
# flops in time.
set_input_delay -max 200 -clock clk [get_ports {start rst_n}]
set_input_delay -min 0 -clock clk [get_ports {start rst_n}]

# The memory pins leave on the falling edge. The macro's input flops need their setup at
# 0.55 V (100 ns allowed) and hold past the edge, because CLK reaches them through two
# inverters that the data pins do not pass (50 ns allowed).
set mem_pins [get_ports {mem_cen mem_wen mem_a[*] mem_d[*]}]
set_output_delay -max 100 -clock clk $mem_pins
set_output_delay -min -50 -clock clk $mem_pins

# Status goes to the chip's test control, budgeted half a cycle.
set status_pins [get_ports {busy done pass fail fail_addr[*]}]
set_output_delay -max 500 -clock clk $status_pins
set_output_delay -min 0 -clock clk $status_pins
