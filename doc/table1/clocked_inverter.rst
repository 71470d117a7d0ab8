Table 1, clocked-inverter reading
=================================

1. Circuit
----------

This is the library cell lt_detff_1 (``cells/lt_detff_1.spice``), the reading
of Section II.1 of the paper in which each clocked branch is a clocked
inverter. M3 (PMOS, gate CLKB) and M6 (NMOS, gate CLK) write N1 while CLK is
high, and M4 (PMOS, gate CLK) and M5 (NMOS, gate CLKB) write N2 while CLK is
low, both from the shared data pair M1 and M2. The C-element M9 to M12
drives Q.

.. code-block:: spice

   XM7  CLKB CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
   XM8  CLKB CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
   XM1  P    D   VDD VDD sg13_lv_pmos w=0.50u l=0.13u
   XM2  N    D   VSS VSS sg13_lv_nmos w=0.30u l=0.13u
   XM3  N1   CLKB P  VDD sg13_lv_pmos w=0.70u l=0.13u
   XM4  N2   CLK  P  VDD sg13_lv_pmos w=0.70u l=0.13u
   XM5  N2   CLKB N  VSS sg13_lv_nmos w=0.60u l=0.13u
   XM6  N1   CLK  N  VSS sg13_lv_nmos w=0.60u l=0.13u
   XM9  PS   N1  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
   XM10 Q    N2  PS  VDD sg13_lv_pmos w=0.15u l=0.13u
   XM11 Q    N1  NS  VSS sg13_lv_nmos w=0.15u l=0.13u
   XM12 NS   N2  VSS VSS sg13_lv_nmos w=0.15u l=0.13u

The attempt runs on the extracted netlist of the drawn cell (14 sites, N1 and
N2 shielded from each other), not on the schematic.

2. Figures
----------

The table1 bench drives the rows in the order of the paper, with 50 ps edges
on D and CLK and 2 fF on Q, and reads every node 3.5 ns after the event of
its row. A node matches its printed level when it lies within 10 % of VDD of
that rail, or beyond it. The levels at the two locked corners are given in
the following tables (V, printed level in parentheses).

At tt_1p20V_25C (tt, 1.20 V, 25 C):

.. list-table::
   :header-rows: 1

   * - row
     - Data
     - Clock
     - N1
     - N2
     - Q
     - match
   * - 1
     - 0.000 (0)
     - 0.000 (0)
     - 1.276 (1)
     - 1.200 (1)
     - 0.000 (0)
     - yes
   * - 1T
     - 0.000 (0)
     - 1.200 (1)
     - 1.200 (1)
     - 1.196 (1)
     - 0.000 (0)
     - yes
   * - 2T
     - 1.200 (1)
     - 1.200 (1)
     - 0.000 (1)
     - 1.184 (0)
     - -0.035 (0)
     - no, N1 and N2
   * - 3T
     - 1.200 (1)
     - 0.000 (0)
     - -0.017 (0)
     - 0.000 (0)
     - 1.200 (1)
     - yes
   * - 4T
     - 0.000 (0)
     - 0.000 (0)
     - 0.016 (0)
     - 1.200 (1)
     - 1.231 (1)
     - yes

At ss_1p08V_125C (ss, 1.08 V, 125 C):

.. list-table::
   :header-rows: 1

   * - row
     - Data
     - Clock
     - N1
     - N2
     - Q
     - match
   * - 1
     - 0.000 (0)
     - 0.000 (0)
     - 1.142 (1)
     - 1.080 (1)
     - 0.000 (0)
     - yes
   * - 1T
     - 0.000 (0)
     - 1.080 (1)
     - 1.080 (1)
     - 1.082 (1)
     - 0.000 (0)
     - yes
   * - 2T
     - 1.080 (1)
     - 1.080 (1)
     - 0.000 (1)
     - 1.072 (0)
     - -0.030 (0)
     - no, N1 and N2
   * - 3T
     - 1.080 (1)
     - 0.000 (0)
     - -0.031 (0)
     - 0.000 (0)
     - 1.080 (1)
     - yes
   * - 4T
     - 0.000 (0)
     - 0.000 (0)
     - -0.003 (0)
     - 1.080 (1)
     - 1.107 (1)
     - yes

Every node of every row lies within 1.5 % of VDD of a rail, or beyond it, at
both corners. q_rows is 5 at both corners.

3. Verdict
----------

Rows 1, 1T, 3T and 4T are met with clean levels at both corners, and Q
matches all five rows, so the cell works as a DET flip-flop at Q. Row 2T is
not met. D rises while CLK is high, so the transparent N1 follows it to 0 and
N2 holds the 1 it froze at the rising edge, where the table prints N1 1 and
N2 0. Exchanging the names of N1 and N2 would meet row 2T and break row 4T,
where the circuit gives the printed N1 0 and N2 1. The row is out of reach
of this circuit.

4. Run
------

``signoff sim signoff/slices.toml table1`` (signoff 1.6c, ngspice-45, the
kit's mos_tt and mos_ss corners) on ``build/extracted/lt_detff_1.spice``,
the netlist that ``signoff extract signoff/slices.toml lt_detff_1`` writes
from the layout of ``tally.draw.detff``. The same bench runs on every
``signoff run`` and gives the locked rows table1_row_1 to table1_row_4t and
table1_q.
