# the typical corner has lost its supply
[[corner]]
name = "tt_1p20V_25C"
process = "tt"
temp = 25

[[corner]]
name = "ss_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125
