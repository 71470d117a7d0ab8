# ---------------------------------------------------------------
# lef_frame.toml  frame of the tally.lef test cases
# ---------------------------------------------------------------

[frame]
site_width     = 0.48
height         = 3.78
rail_width     = 0.44
pin_layer      = "Metal2"
boundary_layer = [189, 4]

[cell.lef_case]
sites = 3
ports = ["D", "Q", "VDD", "VSS"]

[cell.lef_swapped]
sites = 3
ports = ["VSS", "Q", "VDD", "D"]

[cell.lef_unknown]
sites = 3
ports = ["D", "FOO", "VDD", "VSS"]

[cell.lef_noports]
sites = 3

[cell.lef_tap]
sites     = 3
ports     = ["VDD", "VSS"]
lef_class = "CORE WELLTAP"

[cell.lef_tap_signal]
sites     = 3
ports     = ["D", "Q", "VDD", "VSS"]
lef_class = "CORE WELLTAP"

[cell.lef_spacer]
sites     = 3
ports     = ["VDD", "VSS"]
lef_class = "CORE SPACER"
