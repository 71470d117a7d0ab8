* another cell only
.subckt lt_other_1 A Y VDD VSS
XM1 Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ends lt_other_1
