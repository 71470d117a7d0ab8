# corners cut off inside a table
[[corner]]
name = "tt_1p20V_25C"
process = "tt
vdd = 1.20
