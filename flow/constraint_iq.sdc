current_design control_iq

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

# PORT GROUPS
set tester_inputs [get_ports {rst_n trim g[*] code_in[*] load_i load_q tab_addr[*] tab_data[*] tab_write}]
set analog_inputs [get_ports {q_i q_q}]
set tester_outputs [get_ports {trim_done code_i[*] code_q[*]}]
set analog_outputs [get_ports {d_i[*] d_q[*] sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe gcode[*] pcode[*]}]

# DRIVERS AND LOADS
# The analog blocks take every select and trim code through their own
# inverters, 20 fF with the route. The tester's outputs leave through the pad
# ring, taken as 50 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [concat $tester_inputs $analog_inputs]
set_load 0.02 $analog_outputs
set_load 0.05 $tester_outputs

# INPUT DELAYS
# The tester drives its pins up to 30 ns after the clock edge. trim passes a
# synchroniser, but the tester launches it from the same clock, so it is timed
# like the others. Each quantizer's latch fires on strobe and gets half the
# period to resolve its q. Minimum delays are zero, so the flow delays every
# input past the clock tree's latency.
set_input_delay -clock clk -max 30 $tester_inputs
set_input_delay -clock clk -min 0 $tester_inputs
set_input_delay -clock clk -max 50 $analog_inputs
set_input_delay -clock clk -min 0 $analog_inputs

# OUTPUT DELAYS
# The DACs, the gain switches, the gain and phase trims and the quantizers'
# phases get half the period to settle, and the tester strobes its pins 30 ns
# before the next edge.
set_output_delay -clock clk -max 50 $analog_outputs
set_output_delay -clock clk -min 0 $analog_outputs
set_output_delay -clock clk -max 30 $tester_outputs
set_output_delay -clock clk -min 0 $tester_outputs

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
