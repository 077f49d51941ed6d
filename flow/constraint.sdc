# ------------------------------------------------------------------------------
# constraint.sdc  50 MHz calibration clock of ulliq_sar
# ------------------------------------------------------------------------------

current_design ulliq_sar

set clock_period  20.0
set cmp_delay_max  4.0
set cmp_delay_min  0.3
set code_setup     4.0
set code_hold      0.0

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition  0.2 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Comparator
# The comparator strobes on the rising edge and the SAR takes its decision on
# the falling edge, so the input is referred to the rising edge.
set_input_delay -max $cmp_delay_max -clock clk [get_ports cmp]
set_input_delay -min $cmp_delay_min -clock clk [get_ports cmp]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp rst_n}]

# Reset
# RST_N is asserted asynchronously and released through the two-flop
# synchroniser, so its pin carries no timing.
set_false_path -from [get_ports rst_n]

# Trim code and tune DAC selects
# The selects must reach the DAC before the next comparator strobe.
set outputs [get_ports {code[*] tap_select[*] group_select[*] done det_en}]
set_output_delay -max $code_setup -clock clk $outputs
set_output_delay -min $code_hold  -clock clk $outputs
set_load 0.02 $outputs
