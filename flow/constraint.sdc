# SAR control constraints
current_design sar_control

# Clock
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator decision
# dec settles by 40 ns, 15 ns after comp_clk rises on the falling edge (10 ns decision, 2 ns SR latch, 3 ns drivers), and never moves before that edge.
set_input_delay -max 40.0 -clock clk [get_ports dec]
set_input_delay -min 25.0 -clock clk [get_ports dec]

# Pins
# test_mode and rst_n arrive 10 ns after the rising edge, and code, valid and dec_out leave 10 ns for the pads and the tester.
set_input_delay 10.0 -clock clk [get_ports {test_mode rst_n}]
set_output_delay 10.0 -clock clk [get_ports {code[*] valid dec_out}]
set_load 0.02 [get_ports {code[*] valid dec_out}]

# Block controls
# samp, dac, hold and the gated phases must switch within 5 ns of their clock edge, because the CDAC needs 20 ns of the 25 ns high half to settle.
set_output_delay 45.0 -clock clk [get_ports {samp dac[*] hold}]
set_max_delay 5.0 -from [get_ports clk] -to [get_ports {comp_clk share_top share_c3}]
set_load 0.01 [get_ports {samp dac[*] hold comp_clk share_top share_c3}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# Clock gates
# comp_gate and c3_gate see ~clk, so the rising edge of clk that launches their enables opens their latches,
# and the library checks their hold half a period later, at the closing edge. Check the hold at the opening
# edge as well. OpenSTA pairs a data check with the edge one period earlier, so the multicycle moves it back.
foreach gate {comp_gate c3_gate} {
    set_data_check -fall_from [get_pins $gate/CLK] -to [get_pins $gate/GATE] -hold 0
    set_multicycle_path -hold -1 -through [get_pins $gate/GATE] -rise_to [get_clocks clk]
}
