current_design phorvel_ctrl

set ref_period 4000
set fb_period 1000
set io_share 0.2

# CLOCKS

create_clock -name ref -period $ref_period [get_ports ref_clk]
create_clock -name fb -period $fb_period [get_ports fb]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS

set data_inputs [all_inputs -no_clocks]
set_input_delay -max [expr {$ref_period * $io_share}] -clock ref $data_inputs
set_input_delay -min 0 -clock ref $data_inputs
set_output_delay -max [expr {$ref_period * $io_share}] -clock ref [all_outputs]
set_output_delay -min 0 -clock ref [all_outputs]

# CROSSINGS

# fb's Gray count is read on ref's falling edge, so its bits must land within one fb period of each other.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# Only rst_n reaches the fb counter from ref's side. div_en is low through reset and after it, and the
# divider gives no fb edge while div_en is low, so no fb edge comes near the release.
set_false_path -from [get_clocks ref] -to [get_clocks fb]
