* resetcheck_no_cell.spice  an inverter and no lt_detffr_1
.subckt lt_inverter A Y VDD VSS
XM1 Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XM2 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends lt_inverter
