current_design vco_bandsel

# CLOCKS
create_clock -name clk_ref -period 25.0 [get_ports clk_ref]
create_clock -name div -period 5.5 [get_ports div]

# DRIVERS, LOADS AND DERATES
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]
set_output_delay {*}$outside -max 5.0 [get_ports {code[*] done no_cover}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*] done no_cover}]

# Reset and start are asynchronous and each enters through a synchroniser. The zero input delay only
# gives their bound a start.
set_input_delay 0.0 -clock clk_ref [get_ports {rst_n start}]

# CROSSINGS
# The Gray count reaches its synchroniser within one period of div, so the reference side never sees two
# bits in motion. The bound names the capturing pins, since synthesis merges the top Gray bit into the count.
set_max_delay 5.5 -ignore_clock_latency -from [get_clocks div] -to [get_pins {gray_meta*/D}]
# The two clocks are unrelated, so the synchroniser has no hold check to meet
set_false_path -hold -from [get_clocks div] -to [get_pins {gray_meta*/D}]

# Reset assertion and start reach their synchronisers within one period of div
set_max_delay 5.5 -ignore_clock_latency -from [get_ports {rst_n start}]
# Both are asynchronous, so they have no hold check either
set_false_path -hold -from [get_ports {rst_n start}]
