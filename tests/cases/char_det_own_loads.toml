[grid]
slew_ns            = [0.0186, 0.0966, 0.174, 0.3294, 0.6408]
load_pf            = [0.001, 0.002, 0.004, 0.007, 0.012]
constraint_slew_ns = [0.0186, 0.6408]
search_steps       = 6
band_pct           = 10
time_step_ps       = 5
guard_ps           = 5

[cell.lt_detffk_1]
kind             = "det"
data             = "D"
clock            = "CLK"
output           = "Q"
inverse          = "Q_N"
high_node        = "n1"
low_node         = "n2"
store_node       = "s"
load_pf          = [0.001, 0.005, 0.02, 0.05, 0.1]
hold_floor       = "none"
search_load      = "smallest"
data_history     = "toggled"
data_setup       = "alone"
setup_histories  = ["idle", "steady"]
half_period_ns   = 3.0
settle_ns_per_pf = 40
quiet_settle_ns  = 0.0
delay_step_ps    = [5, 10, 10, 10, 10]
search_step_ps   = 10
setup_reach_ns   = 0.8
