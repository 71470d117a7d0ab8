* ---------------------------------------------------------------
* char_reference_detffk.spice  lt_detffk_1 of commit dbfee6b, the reference netlist
* ---------------------------------------------------------------

.subckt lt_detffk_1 D CLK Q Q_N VDD VSS

* clock inverter
XM7  CLKB CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XM8  CLKB CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* data pair
XM1  P D VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XM2  N D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* clocked branches, N1 open while CLK is high, N2 while CLK is low
XM3  N1 CLKB P VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XM4  N2 CLK  P VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XM5  N2 CLKB N VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XM6  N1 CLK  N VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1

* N1 keeper, closed while CLK is low
XM17 K1 N1  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM18 K1 N1  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM19 H1 K1  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM20 N1 CLK H1  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM21 N1 CLKB L1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM22 L1 K1  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* N2 keeper, closed while CLK is high
XM23 K2 N2  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM24 K2 N2  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM25 H2 K2  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM26 N2 CLKB H2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM27 N2 CLK  L2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM28 L2 K2  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* inverting C-element, stack order as in lt_detff_1
XM9  PS N1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XM10 S  N2 PS  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XM11 S  N1 NS  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XM12 NS N2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* forward inverter of S
XM29 SB S VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XM30 SB S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* S keeper, let go by N1 and N2 in parallel when they agree
XM31 KU SB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM32 S  N1 KU  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM33 S  N2 KU  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM34 KD SB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM35 S  N1 KD  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM36 S  N2 KD  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* outputs
XM37 Q   SB VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XM38 Q   SB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XM39 Q_N S  VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XM40 Q_N S  VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1

.ends lt_detffk_1
