create_clock -name test_clk -period 100 [get_ports test_clk]
set_clock_uncertainty 0.1 [get_clocks test_clk]
set_input_transition 1.0 [all_inputs]

# TESTER INPUTS
# The tester changes test_data and releases rst_n on the falling edge of test_clk, with up to
# 10 ns of skew through its pins and the SoC.
set_input_delay -clock test_clk -max 60 [get_ports {test_data rst_n}]
set_input_delay -clock test_clk -min 40 [get_ports {test_data rst_n}]

# SWITCH ENABLES
# inject_en carries the largest load, about 0.18 pF of pass-device gates in two transmission
# gates, and every enable gets 0.2 pF. Nothing samples the enables, so the output delay only asks
# each switch gate to settle within 80 ns of the edge.
set_load 0.2 [all_outputs]
set_output_delay -clock test_clk -max 20 [all_outputs]
set_output_delay -clock test_clk -min 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
