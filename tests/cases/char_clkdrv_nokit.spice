* ---------------------------------------------------------------
* char_clkdrv_nokit.spice  clock driver on a model of no kit
* ---------------------------------------------------------------

.subckt lt_clkdrv_4 A X VDD VSS
XM1 AB A VDD VDD nokit_pmos w=1.00u l=0.13u
XM2 AB A VSS VSS nokit_nmos w=0.50u l=0.13u
XM3 X AB VDD VDD nokit_pmos w=2.48u l=0.13u
XM4 X AB VSS VSS nokit_nmos w=1.32u l=0.13u
.ends lt_clkdrv_4
