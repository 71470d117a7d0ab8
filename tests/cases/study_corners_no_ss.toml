# only the typical corner
[[corner]]
name = "tt_1p20V_25C"
process = "tt"
vdd = 1.20
temp = 25
