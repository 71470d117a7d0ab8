[grid]
slew_ns            = [0.0186, 0.0966, 0.174, 0.3294, 0.6408]
load_pf            = [0.001, 0.002, 0.004, 0.007, 0.012]
constraint_slew_ns = [0.0186, 0.6408]
search_steps       = 6
band_pct           = 10
time_step_ps       = 5
guard_ps           = 5

[cell.lt_tap_1]
kind    = "tap"
load_pf = [0.001, 0.1]
