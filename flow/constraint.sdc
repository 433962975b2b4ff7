current_design bulroic_ctrl

set clk_period 20.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# ports of the count clock's domain
set synchronous_inputs [get_ports {rst_n start gain[*] cdsg[*] trim[*] lpf[*] cal}]
set phase_outputs [get_ports {rst s1 sin can rrst gate cfen[*] cdsen[*] trimo[*] lpfo[*] dout[*] valid ovr unr}]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock clk -max $io_delay $synchronous_inputs
set_input_delay -clock clk -min 0.5 $synchronous_inputs
set_output_delay -clock clk -max $io_delay $phase_outputs
set_output_delay -clock clk -min 0.0 $phase_outputs

# comp is the comparator's asynchronous decision into the two-flop synchroniser. It keeps
# a bound to the first stage, which holds that flop beside the input, and no hold check.
set_input_delay -clock clk 0.0 [get_ports comp]
set_max_delay -ignore_clock_latency -from [get_ports comp] 2.0
set_false_path -hold -from [get_ports comp]

# strobe leaves as a clock to the comparator's latch, through the kit's clock gate
create_generated_clock -name strobe -source [get_ports clk] -divide_by 1 [get_ports strobe]

# 5 % derate on cells and wires
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
