# ============================================================================
# constraint.sdc  clock, ports and derate of the self-test logic
# ============================================================================
current_design dabram_bist

# ---------------------------------------------------------------- clock
# 10 ns at the slow Liberty corner stands for the 50 ns clock at 0.8 V,
# which the kit has no Liberty for
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# ---------------------------------------------------------------- ports
set user_inputs [get_ports {RST_N TEST_START A[*] D[*] REN WEN}]
set macro_data  [get_ports {MEM_Q[*]}]

set_input_delay  2.0 -clock clk $user_inputs
set_output_delay 2.0 -clock clk [all_outputs]

# MEM_Q settles up to 20 ns into the 50 ns cycle at 0.8 V, which is 4 ns of
# this clock, so it arrives half a period late
set_input_delay  5.0 -clock clk $macro_data

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
