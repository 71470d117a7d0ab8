* garbled device line
.subckt lt_garbled A X VDD VSS
XM1 X A VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
