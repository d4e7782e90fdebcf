[run]
step_ps = 10
close_ns = = 0.3
