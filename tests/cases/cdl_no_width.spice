* device without a width
.subckt lt_no_width A X VDD VSS
XM1 X A VSS VSS sg13_lv_nmos l=0.13u
.ends
