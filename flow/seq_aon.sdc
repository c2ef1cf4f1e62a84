current_design seq_aon

# 32.768 kHz; the platform reads clk_period for synthesis
set clk_period 30517.578
create_clock -name clk_g -period $clk_period [get_ports clk_g]
set_clock_uncertainty 0.1 [get_clocks clk_g]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports bias_en]
set_load 0.01 [get_ports rst_n]

# bias_en follows the PD pin through the always-on gates. PD is asynchronous and the two flops
# synchronise its release, so the input delay only bounds the path to their resets.
set_input_delay -clock clk_g -max [expr {0.1 * $clk_period}] [get_ports bias_en]
set_input_delay -clock clk_g -min 0 [get_ports bias_en]

# rst_n resets seq_count
set_output_delay -clock clk_g -max [expr {0.1 * $clk_period}] [get_ports rst_n]
set_output_delay -clock clk_g -min 0 [get_ports rst_n]
