# timing constraints of ocobpf_tune, 40 MHz
current_design ocobpf_tune

set period 25.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]

set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
