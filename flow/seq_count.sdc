current_design seq_count

# 32.768 kHz; the platform reads clk_period for synthesis
set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n mode}]
set_load 0.01 [get_ports {fs_gate_c fs_c ready_c mode_bias_c}]

# rst_n comes from seq_aon's last flop, mode from its pin
set_input_delay -clock clk -max [expr {0.1 * $clk_period}] [get_ports {rst_n mode}]
set_input_delay -clock clk -min 0 [get_ports {rst_n mode}]

# the outputs drive the always-on clamps
set_output_delay -clock clk -max [expr {0.1 * $clk_period}] [get_ports {fs_gate_c fs_c ready_c mode_bias_c}]
set_output_delay -clock clk -min 0 [get_ports {fs_gate_c fs_c ready_c mode_bias_c}]
