* a tap slice with a signal port
.subckt lt_tap_1 A VDD VSS
Cw0 VDD VSS 1.2e-16
.ends lt_tap_1
