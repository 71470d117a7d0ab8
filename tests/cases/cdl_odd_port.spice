* port with no known direction
.subckt lt_odd_port A Z VDD VSS
XM1 Z A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XM2 Z A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
