Table 1, third reading
======================

1. Circuit
----------

The third reading takes Table 1 at its word. N2 follows !D in both clock phases
(rows 2T and 4T), so it is a plain inverter of D (M1, M2). N1 changes only at
clock edges, so it samples N2 in the short overlap of CLK and CLKB that follows
each edge. An NMOS pair (M5 gate CLK, M6 gate CLKB) conducts in the rising-edge
overlap, when both are high, and a PMOS pair (M3 gate CLK, M4 gate CLKB) in the
falling-edge overlap, when both are low. The clock inverter (M7, M8) and the
inverting C-element (M9 to M12) are those of lt_detff_1. At each edge N1 takes
the value of N2, so N1 = N2 = !D and Q takes D. Between edges a change of D moves
only N2, and Q holds. The netlist at the representative point, which has the
widths of lt_detff_1 where the cell has a matching device, is listed below.

::

   .subckt lt_detff_1 D CLK Q VDD VSS

   * clock inverter
   XM7  CLKB CLK  VDD  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
   XM8  CLKB CLK  VSS  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

   * data inverter
   XM1  N2   D    VDD  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
   XM2  N2   D    VSS  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

   * PMOS pair on in the falling-edge overlap, NMOS pair in the rising
   XM3  N1   CLK  PW   VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
   XM4  PW   CLKB N2   VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
   XM5  N1   CLK  NW   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
   XM6  NW   CLKB N2   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1

   * inverting C-element
   XM9  PS   N1   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
   XM10 Q    N2   PS   VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
   XM11 Q    N1   NS   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
   XM12 NS   N2   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

   .ends lt_detff_1

This circuit was chosen over other 12-transistor forms for the following
reason. In rows 2T and 4T, D changes between edges while N1 holds, once in each
clock phase. N1 is therefore either written only at edges, as here, or pulled
one way in each phase and held against the other, as in the cross-branch
reading. The second form without the shared nodes P and N of that reading needs
separate data devices for N1 and N2, which is 14 transistors. With CLK and one
inverted copy of it, the only windows at an edge are the two overlaps.

A pair of one device type passes only one level cleanly. The NMOS pair passes a
low, the PMOS pair a high. In row 3T the falling edge must bring N1 from high to
low through the PMOS pair, which stops about one PMOS threshold (with body
effect) above ground. A keeper form was therefore swept beside it, on a smaller
grid, in which N1 would reach its rail once the window had tipped it. There
M9 and M10 are an inverter from N1 to Q and M11 and M12 an inverter from Q back
to N1, again 12 transistors. Its output stage is listed below, and the rest is
as above.

::

   * output inverter and keeper
   XM9  Q    N1   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
   XM10 Q    N1   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
   XM11 N1   Q    VDD  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
   XM12 N1   Q    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

2. Figures
----------

.. figures written by tally.study.table1

The figures below were written by ``tally.study.table1`` in ``make study`` with
ngspice-45, 2328 runs at the corners tt_1p20V_25C and ss_1p08V_125C. The full
sweep is in ``doc/table1/third_reading.csv``.

The sweep of ``edge_window`` covers the grid of the following table (widths in
um) and the representative point, 1028 points at each corner.

.. table:: edge_window, grid

   ====  ========  =================  ===========================
   grid  axis      devices            values
   ====  ========  =================  ===========================
   1     pass_p    M3, M4             0.15, 0.30, 0.50, 0.70
   1     pass_n    M5, M6             0.15, 0.30, 0.50, 0.70
   1     stack     M9 to M12          0.15, 0.30, 0.50, 0.70
   1     data      M1, M2             0.30, 0.70
   1     clock     M7, M8             0.15, 0.50
   all   CLK edge  vclk of the bench  10 ps, 25 ps, 50 ps, 100 ps
   ====  ========  =================  ===========================


The representative point has clock_n 0.30, clock_p 0.50, data_n 0.30, data_p
0.50, pass_n 0.60, pass_p 0.70, stack 0.15 and a 50 ps CLK edge. Its levels (V)
are given in the following table.

.. table:: edge_window, representative point

   ====  =============  =====  =====  =====  =====  ======  ===
   time  corner         Data   Clock  N1     N2     Q       met
   ====  =============  =====  =====  =====  =====  ======  ===
   1     tt_1p20V_25C   0.000  0.000  1.158  1.200  0.000   yes
   1T    tt_1p20V_25C   0.000  1.200  1.435  1.200  0.000   yes
   2T    tt_1p20V_25C   1.200  1.200  1.381  0.000  -0.017  yes
   3T    tt_1p20V_25C   1.200  0.000  0.711  0.000  0.992   no
   4T    tt_1p20V_25C   0.000  0.000  0.669  1.200  0.000   no
   1     ss_1p08V_125C  0.000  0.000  1.044  1.080  0.000   yes
   1T    ss_1p08V_125C  0.000  1.080  1.288  1.080  0.000   yes
   2T    ss_1p08V_125C  1.080  1.080  1.233  0.000  -0.013  yes
   3T    ss_1p08V_125C  1.080  0.000  0.616  0.000  0.255   no
   4T    ss_1p08V_125C  0.000  0.000  0.610  1.080  0.000   no
   ====  =============  =====  =====  =====  =====  ======  ===


The best point has clock_n 0.50, clock_p 0.50, data_n 0.30, data_p 0.30, pass_n
0.70, pass_p 0.70, stack 0.30 and a 10 ps CLK edge. It is the point with the
most rows met over both corners, then the most Q rows, then the smallest
distance of any node from its printed level. Its levels (V) are given in the
following table.

.. table:: edge_window, best point

   ====  =============  =====  =====  =====  =====  ======  ===
   time  corner         Data   Clock  N1     N2     Q       met
   ====  =============  =====  =====  =====  =====  ======  ===
   1     tt_1p20V_25C   0.000  0.000  1.129  1.200  0.000   yes
   1T    tt_1p20V_25C   0.000  1.200  1.443  1.200  0.000   yes
   2T    tt_1p20V_25C   1.200  1.200  1.371  0.000  -0.037  yes
   3T    tt_1p20V_25C   1.200  0.000  0.779  0.000  0.243   no
   4T    tt_1p20V_25C   0.000  0.000  0.769  1.200  0.000   no
   1     ss_1p08V_125C  0.000  0.000  1.023  1.080  0.000   yes
   1T    ss_1p08V_125C  0.000  1.080  1.296  1.080  0.000   yes
   2T    ss_1p08V_125C  1.080  1.080  1.228  0.000  -0.029  yes
   3T    ss_1p08V_125C  1.080  0.000  0.683  0.000  0.056   no
   4T    ss_1p08V_125C  0.000  0.000  0.697  1.080  0.000   no
   ====  =============  =====  =====  =====  =====  ======  ===


The number of points that meet each row is given in the following table. 0 of
1028 points meet all five rows, and Q in all of them, at both corners.

.. table:: edge_window, points met of 1028

   ==================  ============  =============
   row                 tt_1p20V_25C  ss_1p08V_125C
   ==================  ============  =============
   1                   599           906
   1T                  900           1028
   2T                  800           1028
   3T                  0             0
   4T                  0             0
   Q of all five rows  0             0
   all five rows       0             0
   ==================  ============  =============


Every node that leaves the band of 10 % of VDD at some point is listed in the
following table, with the number of points at which it lies in the band and its
worst and best level (V) over the sweep.

.. table:: edge_window, nodes out of band

   ===  ====  =======  ==========  ========  =======  ==========  ========  =======
   row  node  printed  in band tt  worst tt  best tt  in band ss  worst ss  best ss
   ===  ====  =======  ==========  ========  =======  ==========  ========  =======
   1    N1    1        599         0.735     1.212    906         0.881     1.083
   1T   N1    1        900         0.925     1.405    1028        1.281     1.281
   2T   N1    1        800         0.869     1.324    1028        0.982     1.213
   3T   N1    0        0           0.869     0.710    0           0.844     0.615
   3T   Q     1        0           -0.111    1.012    0           -0.140    0.269
   4T   N1    0        0           0.937     0.668    0           0.929     0.609
   4T   Q     1        0           0.000     0.000    0           0.000     0.000
   ===  ====  =======  ==========  ========  =======  ==========  ========  =======


Table 1 has no capture at a rising edge. A rising CLK edge at 24 ns with D low,
after row 4T, must give the state of row 1T again (N1 1, N2 1, Q 0), read at
27.5 ns. Its levels (V) at the representative and the best point are given in
the following table.

.. table:: edge_window, rising edge after row 4T

   ==============  =============  =====  =====  =====  ===
   point           corner         N1     N2     Q      met
   ==============  =============  =====  =====  =====  ===
   representative  tt_1p20V_25C   1.197  1.200  0.000  yes
   representative  ss_1p08V_125C  1.058  1.080  0.000  yes
   best            tt_1p20V_25C   1.208  1.200  0.000  yes
   best            ss_1p08V_125C  1.071  1.080  0.000  yes
   ==============  =============  =====  =====  =====  ===


The sweep of ``edge_window_keeper`` covers the grid of the following table
(widths in um) and the representative point, 132 points at each corner.

.. table:: edge_window_keeper, grid

   ====  ========  =================  ===========================
   grid  axis      devices            values
   ====  ========  =================  ===========================
   1     pass_p    M3, M4             0.30, 0.70
   1     pass_n    M5, M6             0.30, 0.70
   1     out_p     M9                 0.15, 0.70
   1     out_n     M10                0.15, 0.70
   1     keep      M11, M12           0.15
   1     data      M1, M2             0.70
   1     clock     M7, M8             0.15, 0.50
   all   CLK edge  vclk of the bench  10 ps, 25 ps, 50 ps, 100 ps
   ====  ========  =================  ===========================


The representative point has clock_n 0.30, clock_p 0.50, data_n 0.30, data_p
0.50, keep 0.15, out_n 0.30, out_p 0.30, pass_n 0.60, pass_p 0.70 and a 50 ps
CLK edge. Its levels (V) are given in the following table.

.. table:: edge_window_keeper, representative point

   ====  =============  =====  =====  =====  =====  =====  ===
   time  corner         Data   Clock  N1     N2     Q      met
   ====  =============  =====  =====  =====  =====  =====  ===
   1     tt_1p20V_25C   0.000  0.000  1.200  1.200  0.000  yes
   1T    tt_1p20V_25C   0.000  1.200  1.200  1.200  0.000  yes
   2T    tt_1p20V_25C   1.200  1.200  1.200  0.000  0.000  yes
   3T    tt_1p20V_25C   1.200  0.000  1.200  0.000  0.000  no
   4T    tt_1p20V_25C   0.000  0.000  1.200  1.200  0.000  no
   1     ss_1p08V_125C  0.000  0.000  0.000  1.080  1.080  no
   1T    ss_1p08V_125C  0.000  1.080  0.000  1.080  1.080  no
   2T    ss_1p08V_125C  1.080  1.080  0.000  0.000  1.080  no
   3T    ss_1p08V_125C  1.080  0.000  0.000  0.000  1.080  yes
   4T    ss_1p08V_125C  0.000  0.000  0.000  1.080  1.080  yes
   ====  =============  =====  =====  =====  =====  =====  ===


The best point has clock_n 0.15, clock_p 0.15, data_n 0.70, data_p 0.70, keep
0.15, out_n 0.15, out_p 0.15, pass_n 0.30, pass_p 0.30 and a 10 ps CLK edge. It
is the point with the most rows met over both corners, then the most Q rows,
then the smallest distance of any node from its printed level. Its levels (V)
are given in the following table.

.. table:: edge_window_keeper, best point

   ====  =============  =====  =====  =====  =====  =====  ===
   time  corner         Data   Clock  N1     N2     Q      met
   ====  =============  =====  =====  =====  =====  =====  ===
   1     tt_1p20V_25C   0.000  0.000  1.200  1.200  0.000  yes
   1T    tt_1p20V_25C   0.000  1.200  1.200  1.200  0.000  yes
   2T    tt_1p20V_25C   1.200  1.200  1.200  0.000  0.000  yes
   3T    tt_1p20V_25C   1.200  0.000  1.200  0.000  0.000  no
   4T    tt_1p20V_25C   0.000  0.000  1.200  1.200  0.000  no
   1     ss_1p08V_125C  0.000  0.000  1.080  1.080  0.000  yes
   1T    ss_1p08V_125C  0.000  1.080  1.080  1.080  0.000  yes
   2T    ss_1p08V_125C  1.080  1.080  1.080  0.000  0.000  yes
   3T    ss_1p08V_125C  1.080  0.000  1.080  0.000  0.000  no
   4T    ss_1p08V_125C  0.000  0.000  1.080  1.080  0.000  no
   ====  =============  =====  =====  =====  =====  =====  ===


The number of points that meet each row is given in the following table. 0 of
132 points meet all five rows, and Q in all of them, at both corners.

.. table:: edge_window_keeper, points met of 132

   ==================  ============  =============
   row                 tt_1p20V_25C  ss_1p08V_125C
   ==================  ============  =============
   1                   128           56
   1T                  128           56
   2T                  128           56
   3T                  4             76
   4T                  4             76
   Q of all five rows  0             0
   all five rows       0             0
   ==================  ============  =============


Every node that leaves the band of 10 % of VDD at some point is listed in the
following table, with the number of points at which it lies in the band and its
worst and best level (V) over the sweep.

.. table:: edge_window_keeper, nodes out of band

   ===  ====  =======  ==========  ========  =======  ==========  ========  =======
   row  node  printed  in band tt  worst tt  best tt  in band ss  worst ss  best ss
   ===  ====  =======  ==========  ========  =======  ==========  ========  =======
   1    N1    1        128         0.000     1.200    56          0.000     1.080
   1    Q     0        128         1.200     0.000    56          1.080     0.000
   1T   N1    1        128         0.000     1.200    56          0.000     1.080
   1T   Q     0        128         1.200     0.000    56          1.080     0.000
   2T   N1    1        128         0.000     1.200    56          0.000     1.080
   2T   Q     0        128         1.200     0.000    56          1.080     0.000
   3T   N1    0        4           1.200     0.000    76          1.080     0.000
   3T   Q     1        4           0.000     1.200    76          0.000     1.080
   4T   N1    0        4           1.200     0.000    76          1.080     0.000
   4T   Q     1        4           0.000     1.200    76          0.000     1.080
   ===  ====  =======  ==========  ========  =======  ==========  ========  =======


Table 1 has no capture at a rising edge. A rising CLK edge at 24 ns with D low,
after row 4T, must give the state of row 1T again (N1 1, N2 1, Q 0), read at
27.5 ns. Its levels (V) at the representative and the best point are given in
the following table.

.. table:: edge_window_keeper, rising edge after row 4T

   ==============  =============  =====  =====  =====  ===
   point           corner         N1     N2     Q      met
   ==============  =============  =====  =====  =====  ===
   representative  tt_1p20V_25C   1.200  1.200  0.000  yes
   representative  ss_1p08V_125C  0.000  1.080  1.080  no
   best            tt_1p20V_25C   1.200  1.200  0.000  yes
   best            ss_1p08V_125C  1.080  1.080  0.000  yes
   ==============  =============  =====  =====  =====  ===


.. end of figures

3. Verdict
----------

No point of the C-element form meets row 3T or row 4T at either corner. For
every width and edge of the sweep, N1 of row 3T ends at 0.709 V or above at tt
and at 0.615 V or above at ss, because the PMOS pair stops about one threshold
above ground, and Q then reaches at most 1.012 V at tt and 0.269 V at ss. In row
4T N1 is still well above ground when N2 rises, so the C-element pulls Q down
again. Row 2T itself is
met at 800 of 1028 points at tt and at all points at ss, and the rising edge
added after row 4T gives row 1T again at the representative and the best point,
where N1 returns above 90 % of VDD at that edge.

The keeper form never changed state. In all 264 of its runs N1 stayed at the
level that the operating point at time 0 gave it, high at 128 of 132 points at
tt and low at 76 of 132 points at ss, so one clock-inverter delay of window does
not overturn a keeper of 0.15 um, the narrowest the frame allows. Its rows and
its added edge are met only where the printed level equals that first state,
and none of its points meets all five rows.

The third reading therefore meets row 2T but not Table 1 as a whole, at any
point of the sweep and in either form. The clocked-inverter reading of
lt_detff_1 stays.

4. Run
------

The figures of section 2 were made by ``make study``, which runs
``tally.study.table1`` outside CI. For each point and corner the runner writes
the schematic subcircuit lt_detff_1 and a deck into a folder of its own under
``build/study/table1/edge_window/`` and ``build/study/table1/edge_window_keeper/``.
The deck is the table1 bench unchanged, behind the corner header that signoff
writes for its benches (the kit's corner libraries, ``.temp`` and
``.param vdd``), with the corner's supply and the CLK edge time set after the
bench's own values. The edge time is the bench parameter ``clk_edge``, the time
of the CLK ramp from one rail to the other. The corners tt_1p20V_25C (tt,
1.20 V, 25 C) and ss_1p08V_125C (ss, 1.08 V, 125 C) are read from the locked
specification. Each run uses one ngspice thread and seed 1, and at most three
runs share the machine.

The added rising edge runs the same deck with one more rising CLK edge at
24 ns, a stop time of 28 ns and three more measures at 27.5 ns, at the
representative and the best point of each form. The runner writes
``doc/table1/third_reading.csv``, one line per run with its form, widths,
levels, row flags and, where it was run, the levels after the added edge. On
the schematic of lt_detff_1 the runner gives the levels that
``signoff sim signoff/slices.toml table1 --corner tt_1p20V_25C --schematic``
prints, within 1 mV, which a unit test checks.

All runs are at schematic level. No layout of either form was drawn or
extracted, and no corner other than the two locked ones was run.
