* ---------------------------------------------------------------
* lt_clkdrv_4.spice  non-inverting clock driver
* ---------------------------------------------------------------

.subckt lt_clkdrv_4 A X VDD VSS

* first inverter
XM1 AB A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XM2 AB A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1

* output inverter
XM3 X AB VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1
XM4 X AB VSS VSS sg13_lv_nmos w=1.32u l=0.13u ng=2 m=1

.ends lt_clkdrv_4
