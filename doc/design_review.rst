Design review
=============

1. Findings on the plan
-----------------------

The plan was reviewed once before design work, by working concrete cases in
ngspice on a schematic of the flip-flop. Each finding below was shown by a
failing case and fixed in the plan. The table gives the case, its severity,
the fix and the test or run that covers it. Where that test arrives with a
later part of the library, the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Characterisation with 3 x 3 constraint tables of 8 steps, a Qcrit
       bench over every state and the supply sweep as a bench needed far more
       than 60 minutes of CI on 2 cores.
     - high
     - Budget counted from measured trial costs. 2 x 2 constraint tables with
       six-step searches in one ngspice process, one transient per delay grid
       point. Supply sweep and full Qcrit map run only under ``make study``.
     - Stage times printed by ``.ci/run`` and ``make test``. Characterisation
       run counts come with the characteriser (next part).
   * - R2
     - The low supply was chosen where ss at 125 C kept 20 % margin, but
       sign-off judges ss at 0.9 times that supply, where CLK to Q was 38 to
       88 % slower.
     - high
     - Each supply step is judged at ss, 0.9 V and 125 C.
     - The supply study's table and the johnson and shift8 benches at the low
       corner. Not built yet (pending rows).
   * - R3
     - With D held after the edge, a strike on the frozen node upset Q only at
       32 fC. With D changed after the edge it upset at 2 fC, so Qcrit read 12
       to 70 times too high.
     - high
     - A fourth state axis (D equal to or changed from the stored value), and
       the verdict taken after a later change of D.
     - A unit test of the Qcrit driver and the study's map. Not built yet
       (pending rows).
   * - R4
     - With D held, Q never left its rail, so retention never fired. With
       large output devices the frozen node fell from 1.20 V to 0.76 V when Q
       toggled, and Q drifted within 1 ns of a D change.
     - high
     - C-element stack kept small and its droop bounded at 10 % of VDD.
       Retention measured after a toggling edge, a clock stop and a D change,
       over all five process corners.
     - The locked droop row at both corners, from the retention bench's
       ``droop_pct``. The retention time comes with the supply study.
   * - R5
     - Yosys reads the ``clocked_on_also`` group as a rising-edge flip-flop
       and mapped ordinary registers onto the DET cell.
     - medium
     - ``dont_use : true`` on every DET cell and macro, cells placed by
       instance.
     - A synthesis test, with the Liberty views (next part).
   * - R6
     - Pins spanning y = 0.96 to 2.82 leave four Metal3 tracks, and some
       slice boundary in each macro is crossed by five nets.
     - medium
     - Pins span y = 0.55 to 3.23 (six tracks), and the tiler counts nets
       against tracks and uses Metal4 for the rest.
     - A tiler test one net past the tracks, and the macros' DRC and LVS.
       Not built yet (pending rows).

2. Cases from a second review
-----------------------------

A second review of the plan raised six cases by reading. Each was run as the
shortest schematic simulation that could show it, on ``cells/lt_detff_1.spice``
with the kit's models, ideal sources and 2 fF on Q unless stated. The decks
were scratch runs and are not kept in the repository. Every case held. The
table gives the case, the numbers of its run, and where the rule now stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case and run
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - An idle counter loses its count. After a toggling edge, a clock stop
       and a D change, Q left its rail after 1.35 to 12.1 us at tt 1.2 V
       25 C and after 3.5 to 25.1 ns at ff 1.2 V 125 C. The plan's
       lt_johnson4 is built from the dynamic lt_detffr_1.
     - high
     - lt_johnson4 must be built from a static cell with reset, with a
       johnson run that stops the clock at each level. This changes the plan
       and needs its own review.
     - Not built yet (pending rows for lt_johnson4 and its benches).
   * - S2
     - In a shift chain Q is driven only until the D of the stage changes,
       which is the clock to Q delay of the stage before it (157 to 242 ps
       at tt). With 5, 50 and 5 fF on three chained outputs every 1 was lost
       after the heavy stage. With equal 5 fF loads Q rose only to 0.67 V and
       every 1 was lost as well. Only an unloaded chain shifted.
     - high
     - lt_shift8 must buffer every stage, so that each C-element drives one
       small gate and the next D changes one buffer delay later, and shift8
       must run with unequal pin loads and check full swing on every Q. The
       hold time of the cell is at least its own clock to Q delay, which the
       characteriser must show.
     - Not built yet (pending rows for lt_shift8 and the Liberty views).
   * - S3
     - A strike that flips a floating Q is repaired by the later change of D.
       At tt, Q stayed flipped for 1 ns at 2 to 100 fC, and 2 ns after the D
       change it was back at 1.200 V in every run.
     - high
     - The Qcrit judge must read Q twice, after the strike with D unchanged
       and again after the later D change, and count an upset if either is
       wrong.
     - Not built yet (pending rows for the qcrit bench and the map).
   * - S4
     - Setup judged by capture at Q passes points that lose the bit. At tt,
       with 74 to 84 ps of lead Q captured at the edge while the frozen N2
       was left at 0.54 to 0.78 V, and Q was lost after the next D rise. 86 ps
       was needed to keep the bit for 5 ns.
     - high
     - A setup or hold search point passes only if the frozen node and Q
       settle within 10 % of VDD of their rails and Q survives a later D
       change. Hold is searched at the largest Q load.
     - Not built yet (the characteriser, next part).
   * - S5
     - Row 2T of the locked Table 1 rows can never be met by this circuit. At
       tt the circuit gives N1 = 0.000 V and N2 = 1.199 V in row 2T, and
       swapping the two names breaks row 4T.
     - high
     - None in the design. The row needs a ruling by the owner of the
       specification, and until then no release can be cut.
     - The table1 bench, whose row 2T stays a listed pending row.
   * - S6
     - At a low supply the slow corner is slower cold. At ss and 0.63 V the
       cell was 1.8 to 1.9 times slower at 25 C than at 125 C, while at
       1.08 V the two were within 9 %.
     - medium
     - Each supply step is also judged at ss, 0.9 times the step and 25 C,
       and that point becomes a low-supply corner.
     - Not built yet (pending row for the supply study).
