[run]
step_ps = 10
close_ns = 0.3
swap_ns = 0.8
hit_ns = 1.5
window_ns = 10
edge_ps = 100
load_ff = 6
tolerance_pct = 2
steps = 8

[pwl]
corners = 64
span = 10

[[shape]]
name = "paper"
rise_ps = 0.1
fall_ps = 3.0
charge_fc = 45
ceiling_fc = 45

