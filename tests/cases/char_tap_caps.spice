* a tap slice with rail capacitance only
.subckt lt_tap_1 VDD VSS
* rails
Cw0 VDD VSS 1.2e-16
.ends lt_tap_1
