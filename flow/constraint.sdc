# CLOCK
set period 40.0
create_clock -name CLKD -period $period [get_ports CLKD]
set_clock_uncertainty 0.1 [get_clocks CLKD]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]  ;# pF

# STAGES 1 AND 3, FLASH
# These comparators decide at the fall of PHI1, which CLKD buffers. Their decisions are given
# a few ns after a falling edge of CLKD and are captured at the next rising edge.
set early_decisions [get_ports {D1H D1L D3H D3L T0 T1 T2}]
set_input_delay -clock CLKD -clock_fall -max 5.0 $early_decisions
set_input_delay -clock CLKD -clock_fall -min 1.0 $early_decisions

# STAGES 2 AND 4
# These decide near the rising edge of CLKD and are captured at the falling edge.
set late_decisions [get_ports {D2H D2L D4H D4L}]
set_input_delay -clock CLKD -max 5.0 $late_decisions
set_input_delay -clock CLKD -min 1.0 $late_decisions

# RESET
# RST_N is asynchronous to the analog. Its release is bounded to within 5 ns of a rising edge
# so that recovery and removal are checked at both edges.
set_input_delay -clock CLKD -max 5.0 [get_ports RST_N]
set_input_delay -clock CLKD -min 0.0 [get_ports RST_N]

# OUTPUTS
# The receiver takes DOUT and DVALID at the next rising edge and is given 10 ns of the period.
set_output_delay -clock CLKD -max 10.0 [get_ports {DOUT[*] DVALID}]
set_output_delay -clock CLKD -min 0.0 [get_ports {DOUT[*] DVALID}]
