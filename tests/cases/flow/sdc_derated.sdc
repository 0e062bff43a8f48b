set_max_delay -ignore_clock_latency\
    -from [get_clocks {fb}]\
    -to [get_clocks {ref}] 1000.0000
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
