[grid]
slew_ns            = [0.0186, 0.0966, 0.174, 0.3294, 0.6408]
load_pf            = [0.001, 0.002, 0.004, 0.007, 0.012]
constraint_slew_ns = [0.0186, 0.6408]
search_steps       = 6
band_pct           = 10
time_step_ps       = 5
guard_ps           = 5

[cell.lt_detffr_1]
kind             = "det"
data             = "D"
clock            = "CLK"
output           = "Q"
inverse          = "Q_N"
high_node        = "n1"
low_node         = "n2"
hold_floor       = "clock_to_q"
search_load      = "largest"
data_history     = "steady"
data_setup       = "shared"
setup_histories  = ["steady"]
half_period_ns   = 1.5
settle_ns_per_pf = 250
quiet_settle_ns  = 3.0
delay_step_ps    = [5, 5, 5, 5, 5]
search_step_ps   = 5
setup_reach_ns   = 0.4
