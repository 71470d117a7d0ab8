* ---------------------------------------------------------------
* lt_detff_1.spice  dynamic double edge triggered D flip-flop
* ---------------------------------------------------------------

.subckt lt_detff_1 D CLK Q VDD VSS

* clock inverter
XM7  CLKB CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XM8  CLKB CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* shared data pair
XM1  P D VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XM2  N D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* clocked branches, N1 open while CLK is high, N2 while CLK is low
XM3  N1 CLKB P VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XM4  N2 CLK  P VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XM5  N2 CLKB N VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XM6  N1 CLK  N VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1

* inverting C-element
* N1 gates the devices at the rail of the PMOS stack and at Q of the NMOS
* stack, N2 the other two; this order sets the frozen-node droop.
XM9  PS N1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM10 Q  N2 PS  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM11 Q  N1 NS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM12 NS N2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

.ends lt_detff_1
