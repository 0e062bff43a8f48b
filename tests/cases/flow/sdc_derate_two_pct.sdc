set_timing_derate -early 0.9800
set_timing_derate -late 1.0200
