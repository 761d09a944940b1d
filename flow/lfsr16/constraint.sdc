# lfsr16 on sky130hd: 100 MHz target (the bench clocks it far slower).
current_design lfsr16
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr $clk_period * 0.2] -clock clk [get_ports rst_n]
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
