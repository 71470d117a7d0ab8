# ---------------------------------------------------------------
# char_wide_grid.toml  seven slews and loads for lt_clkdrv_4
# ---------------------------------------------------------------
# Slews and loads are spaced evenly on a log scale from char.toml's fastest
# slew and smallest load. With the old buffer deck, slew 0.4881 ns into
# 0.3681 pF stalled at both corners on a corner of the input.

[grid]
slew_ns            = [0.0186, 0.0421, 0.0953, 0.2156, 0.4881, 1.1046, 2.5]
load_pf            = [0.001, 0.0033, 0.0106, 0.0346, 0.1129, 0.3681, 1.2]
constraint_slew_ns = [0.0186, 2.5]
search_steps       = 6
band_pct           = 10
time_step_ps       = 5
guard_ps           = 5

[cell.lt_clkdrv_4]
kind    = "buffer"
input   = "A"
output  = "X"
load_pf = [0.001, 0.0033, 0.0106, 0.0346, 0.1129, 0.3681, 1.2]
