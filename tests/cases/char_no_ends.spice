* lt_detff_1 cut short before its .ends
.subckt lt_detff_1 D CLK Q VDD VSS
XM7  CLKB CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
