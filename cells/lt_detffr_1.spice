* ---------------------------------------------------------------
* lt_detffr_1.spice  dynamic DET flip-flop with synchronous reset
* ---------------------------------------------------------------

.subckt lt_detffr_1 D RESET_B CLK Q Q_N VDD VSS

* clock inverter
XM7  CLKB CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XM8  CLKB CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* NAND of D and RESET_B in place of the data pair
XM1  P D       VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XM13 P RESET_B VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XM2  N D       NR  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XM14 NR RESET_B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1

* clocked branches, N1 open while CLK is high, N2 while CLK is low
XM3  N1 CLKB P VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XM4  N2 CLK  P VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XM5  N2 CLKB N VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XM6  N1 CLK  N VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1

* inverting C-element, stack order as in lt_detff_1
XM9  PS N1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM10 Q  N2 PS  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM11 Q  N1 NS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM12 NS N2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* static Q_N
XM15 Q_N Q VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XM16 Q_N Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

.ends lt_detffr_1
