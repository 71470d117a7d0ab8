# ---------------------------------------------------------------
# demo.sdc  constraints of the lt_demo block
# ---------------------------------------------------------------

current_design lt_demo

set clk_period 5.0
set io_delay   1.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay  $io_delay -clock clk [get_ports {rst_n load d[*]}]
set_output_delay $io_delay -clock clk [get_ports {q[*] q_reset[*] q_shift[*] q_count[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n load d[*]}]
set_load 0.01 [get_ports {q[*] q_reset[*] q_shift[*] q_count[*]}]
