# written by tests/cases/make_flow_cases.py
current_design vco_bandsel
create_clock -name clk_ref -period 25.0000 [get_ports {clk_ref}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.1000
