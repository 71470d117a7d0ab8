Table 1, cross-branch reading
=============================

1. Circuit
----------

The cross-branch reading keeps every device of lt_detff_1 and exchanges its two
NMOS branches. M5 (gate CLKB) drives N1 and M6 (gate CLK) drives N2. The PMOS
branches stay as in the cell, M3 (gate CLKB) to N1 and M4 (gate CLK) to N2, and
so do the shared nodes P and N, the clock inverter and the inverting C-element.
Each storage node is therefore pulled up in one clock phase and pulled down in
the other, as given in the following table.

.. table:: drive of N1 and N2

   =========  =================  =================
   CLK        N1                 N2
   =========  =================  =================
   high       high when D is 0   low when D is 1
   low        low when D is 1    high when D is 0
   =========  =================  =================

In the steady state this gives the printed N1 and N2 of all five rows, and Q
takes D at both clock edges. The netlist at the representative point, which has
the widths of lt_detff_1, is listed below. The study writes the same netlist
with the widths of each point of its grid.

::

   .subckt lt_detff_1 D CLK Q VDD VSS

   * clock inverter
   XM7  CLKB CLK  VDD  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
   XM8  CLKB CLK  VSS  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

   * shared data pair
   XM1  P    D    VDD  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
   XM2  N    D    VSS  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

   * clocked branches, NMOS exchanged
   XM3  N1   CLKB P    VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
   XM4  N2   CLK  P    VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
   XM5  N1   CLKB N    VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
   XM6  N2   CLK  N    VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1

   * inverting C-element
   XM9  PS   N1   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
   XM10 Q    N2   PS   VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
   XM11 Q    N1   NS   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
   XM12 NS   N2   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

   .ends lt_detff_1

P is connected to N1 while CLK is high and to N2 while CLK is low, and N the
other way round. In the falling-edge overlap of CLK and CLKB, M3 and M4 conduct
together and join N1 and N2 through P. In the rising-edge overlap, M5 and M6
join them through N. Row 3T is the first of these cases in Table 1. Before its
falling edge N1 is high, N2 is low and D is high, so M1 is off and P floats,
and the charge of N1 and P lifts N2 until M6 and M2 pull it back. The
rising-edge case, with N1 low, N2 high and D low before the edge, follows row 4T
but is not part of Table 1, so the study adds it as a separate check (section 2).

2. Figures
----------

.. figures written by tally.study.table1

The figures below were written by ``tally.study.table1`` in ``make study`` with
ngspice-45, 2268 runs at the corners tt_1p20V_25C and ss_1p08V_125C. The full
sweep is in ``doc/table1/cross_branch.csv``.

The sweep of ``cross_branch`` covers the 2 grids of the following table (widths
in um) and the representative point, 1124 points at each corner.

.. table:: cross_branch, grid

   ====  ========  =================  ===========================
   grid  axis      devices            values
   ====  ========  =================  ===========================
   1     pass_p    M3, M4             0.15, 0.30, 0.50, 0.70
   1     pass_n    M5, M6             0.15, 0.30, 0.50, 0.70
   1     stack     M9 to M12          0.15, 0.30, 0.50, 0.70
   1     data      M1, M2             0.15, 0.50
   1     clock     M7, M8             0.30, 0.70
   2     pass_p    M3, M4             0.15, 0.30
   2     pass_n    M5, M6             0.70, 1.08
   2     stack     M9 to M12          0.15, 0.30
   2     data      M1, M2             0.15, 0.50
   2     clock     M7, M8             0.70, 1.08
   all   CLK edge  vclk of the bench  10 ps, 25 ps, 50 ps, 100 ps
   ====  ========  =================  ===========================


The representative point has clock_n 0.30, clock_p 0.50, data_n 0.30, data_p
0.50, pass_n 0.60, pass_p 0.70, stack 0.15 and a 50 ps CLK edge. Its levels (V)
are given in the following table.

.. table:: cross_branch, representative point

   ====  =============  =====  =====  ======  =====  ======  ===
   time  corner         Data   Clock  N1      N2     Q       met
   ====  =============  =====  =====  ======  =====  ======  ===
   1     tt_1p20V_25C   0.000  0.000  1.433   1.200  0.000   yes
   1T    tt_1p20V_25C   0.000  1.200  1.200   1.434  0.000   yes
   2T    tt_1p20V_25C   1.200  1.200  1.263   0.000  -0.023  yes
   3T    tt_1p20V_25C   1.200  0.000  0.000   0.740  0.588   no
   4T    tt_1p20V_25C   0.000  0.000  -0.058  1.200  0.675   no
   1     ss_1p08V_125C  0.000  0.000  1.283   1.080  0.000   yes
   1T    ss_1p08V_125C  0.000  1.080  1.080   1.286  0.000   yes
   2T    ss_1p08V_125C  1.080  1.080  1.137   0.000  -0.017  yes
   3T    ss_1p08V_125C  1.080  0.000  0.000   0.648  0.195   no
   4T    ss_1p08V_125C  0.000  0.000  -0.053  1.080  0.242   no
   ====  =============  =====  =====  ======  =====  ======  ===


The best point has clock_n 1.08, clock_p 1.08, data_n 0.15, data_p 0.15, pass_n
1.08, pass_p 0.15, stack 0.30 and a 10 ps CLK edge. It is the point with the
most rows met over both corners, then the most Q rows, then the smallest
distance of any node from its printed level. Its levels (V) are given in the
following table.

.. table:: cross_branch, best point

   ====  =============  =====  =====  ======  ======  ======  ===
   time  corner         Data   Clock  N1      N2      Q       met
   ====  =============  =====  =====  ======  ======  ======  ===
   1     tt_1p20V_25C   0.000  0.000  1.183   1.200   0.000   yes
   1T    tt_1p20V_25C   0.000  1.200  1.200   1.480   0.000   yes
   2T    tt_1p20V_25C   1.200  1.200  1.184   0.000   -0.098  yes
   3T    tt_1p20V_25C   1.200  0.000  0.000   0.024   1.200   yes
   4T    tt_1p20V_25C   0.000  0.000  -0.014  1.200   1.276   yes
   1     ss_1p08V_125C  0.000  0.000  1.128   1.080   0.000   yes
   1T    ss_1p08V_125C  0.000  1.080  1.080   1.348   0.000   yes
   2T    ss_1p08V_125C  1.080  1.080  1.069   0.000   -0.077  yes
   3T    ss_1p08V_125C  1.080  0.000  0.000   -0.011  1.080   yes
   4T    ss_1p08V_125C  0.000  0.000  -0.013  1.080   1.142   yes
   ====  =============  =====  =====  ======  ======  ======  ===


The number of points that meet each row is given in the following table. 9 of
1124 points meet all five rows, and Q in all of them, at both corners.

.. table:: cross_branch, points met of 1124

   ==================  ============  =============
   row                 tt_1p20V_25C  ss_1p08V_125C
   ==================  ============  =============
   1                   944           972
   1T                  1124          1124
   2T                  1124          1124
   3T                  9             19
   4T                  967           864
   Q of all five rows  944           839
   all five rows       9             18
   ==================  ============  =============


Every node that leaves the band of 10 % of VDD at some point is listed in the
following table, with the number of points at which it lies in the band and its
worst and best level (V) over the sweep.

.. table:: cross_branch, nodes out of band

   ===  ====  =======  ==========  ========  =======  ==========  ========  =======
   row  node  printed  in band tt  worst tt  best tt  in band ss  worst ss  best ss
   ===  ====  =======  ==========  ========  =======  ==========  ========  =======
   1    N1    1        944         0.712     1.417    972         0.616     1.117
   3T   N2    0        9           0.886     -0.005   19          0.799     -0.048
   3T   Q     1        944         -0.036    1.200    839         -0.036    1.080
   4T   Q     1        967         -0.030    1.217    864         -0.032    1.093
   ===  ====  =======  ==========  ========  =======  ==========  ========  =======


Table 1 has no capture at a rising edge. A rising CLK edge at 24 ns with D low,
after row 4T, must give the state of row 1T again (N1 1, N2 1, Q 0), read at
27.5 ns. Its levels (V) at the representative and the best point are given in
the following table.

.. table:: cross_branch, rising edge after row 4T

   ==============  =============  =====  =====  =====  ===
   point           corner         N1     N2     Q      met
   ==============  =============  =====  =====  =====  ===
   representative  tt_1p20V_25C   1.200  0.509  0.000  no
   representative  ss_1p08V_125C  1.080  0.473  0.002  no
   best            tt_1p20V_25C   1.199  0.474  0.077  no
   best            ss_1p08V_125C  1.078  0.450  0.436  no
   ==============  =============  =====  =====  =====  ===


The edge was also run at every point that meets all five rows and Q at both
corners (9 points). 0 of them give row 1T again at both corners. Over these
points N2 lies between 0.399 and 0.474 V and Q between 0.077 and 0.922 V after
the edge. The levels of each are in the CSV (next_n1, next_n2, next_q).

.. end of figures

3. Verdict
----------

The cross-branch reading meets row 2T at every point of the sweep. Row 3T is
the row it misses. Within the first grid (every width from 0.15 to 0.70 um) no
point meets row 3T at tt, and the lowest N2 there is 0.154 V, with M3, M4 at
0.15, M5, M6 at 0.70, M1, M2 at 0.15, the C-element at 0.15, the clock inverter
at 0.70 um and a 10 ps CLK edge. With the library's widths N2 ends at 0.740 V
at tt and 0.648 V at ss.

Nine points of the second grid meet all five printed rows at both corners, with
every node within 10 % of VDD of its printed rail and Q right in all five rows
(q_rows 5). All nine have M5 and M6 at 1.08 um, the row's NMOS limit, M1 and M2
at 0.15 um, the C-element at 0.15 or 0.30 um, a clock inverter of 0.70 or 1.08
um and a CLK edge of 10 or 25 ps. None of them meets the rows with the bench's
own 50 ps edge. The best point leaves N2 of row 3T at 0.024 V at tt and below
ground at ss, and no node lies further than 2.1 % of VDD from its printed level.

The same nine points lose a captured low at a rising edge. The edge added after
row 4T must give N1 1, N2 1 and Q 0, but N2 ends between 0.40 and 0.47 V at both
corners. In that edge M6 connects N2 (high) to N, which M5 has held at the low
level of N1 through the low phase, and the two share charge. The widths that
keep N2 low at the falling edge of row 3T, a small P (narrow M1, M3 and M4) and
a large N held low (wide M5 and M6), are the ones that pull N2 down at the
rising edge, which is the mirror image of row 3T. Table 1 has no such edge, so
the table1 bench does not see it.

The cross-branch reading therefore meets the printed rows only at widths at
which it is not a working flip-flop, and this record does not offer it in place
of the clocked-inverter reading of lt_detff_1. The figures for this reading in the lilac-tally
architecture (section 3.1), N2 of row 3T between 0.46 and 0.74 V for every
sizing from 0.15 to 0.70 um and edges of 10 to 50 ps, are not borne out by this
sweep, which reaches 0.154 V within that range. The conclusion drawn there, that
the reading fails electrically, holds with the added rising edge.

4. Run
------

The figures of section 2 were made by ``make study``, which runs
``tally.study.table1`` outside CI. For each point and corner the runner writes
the schematic subcircuit lt_detff_1 and a deck into a folder of its own under
``build/study/table1/cross_branch/``. The deck is the table1 bench unchanged,
behind the corner header that signoff writes for its benches (the kit's corner
libraries, ``.temp`` and ``.param vdd``), with the corner's supply and the CLK
edge time set after the bench's own values. The edge time is the bench
parameter ``clk_edge``, the time of the CLK ramp from one rail to the other.
The corners tt_1p20V_25C (tt, 1.20 V, 25 C) and ss_1p08V_125C (ss, 1.08 V,
125 C) are read from the locked specification. Each run uses one ngspice thread
and seed 1, and at most three runs share the machine.

The added rising edge runs the same deck with one more rising CLK edge at
24 ns, a stop time of 28 ns and three more measures at 27.5 ns, at the
representative point, the best point and every point that meets all five rows
at both corners. The runner writes ``doc/table1/cross_branch.csv``, one line per
run with its widths, levels, row flags and, where it was run, the levels after
the added edge. On the schematic of lt_detff_1 the runner gives the levels that
``signoff sim signoff/slices.toml table1 --corner tt_1p20V_25C --schematic``
prints, within 1 mV, which a unit test checks.

All runs are at schematic level. No layout of this reading was drawn or
extracted, and no corner other than the two locked ones was run.
