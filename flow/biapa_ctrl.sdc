# ==============================================================================
# biapa_ctrl.sdc: 32 MHz timing of the controller
# ==============================================================================

set period        31.25
set input_max     10.0
set input_min      1.0
set output_max     5.0
set output_min     0.0
set output_load    0.02

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition  0.15 [get_clocks clk]

# en and gain come from registers of the radio's own clock domain
set_input_delay -max $input_max -clock clk [get_ports {en gain[*]}]
set_input_delay -min $input_min -clock clk [get_ports {en gain[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {en gain[*]}]

# The reset is asserted at any time and released through the two-flop
# synchronizer, so it is not timed from the pin.
set_false_path -from [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]

# pa_en and att reach the bias generator and the attenuator switches through
# kit buffers, over a route of a few hundred um
set_output_delay -max $output_max -clock clk [get_ports {pa_en att[*]}]
set_output_delay -min $output_min -clock clk [get_ports {pa_en att[*]}]
set_load $output_load [get_ports {pa_en att[*]}]
