* a tap slice that holds a transistor
.subckt lt_tap_1 VDD VSS
Cw0 VDD VSS 1.2e-16
X0 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends lt_tap_1
