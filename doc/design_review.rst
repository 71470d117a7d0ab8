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
     - Stage times printed by ``.ci/run`` and ``make test``. ``tally.char``
       prints its run count and CPU time per cell and corner (81 runs for
       lt_detff_1 at each corner: 25 delay runs, 8 leakage operating points
       and 8 searches of six steps).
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
     - ``tests/test_synth.py``. Registers with and without reset and on
       either edge map to kit flip-flops through ``dfflibmap`` and ``abc``
       with the hand-written Liberty case, and with
       ``lib/lt_tt_1p20V_25C.lib`` once that file is committed. Yosys 0.69
       honours ``dont_use`` without its ``-dont_use`` option. With
       ``dont_use`` removed it maps a rising-edge register onto lt_detff_1,
       even at an area above every kit flip-flop.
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

A second review of the plan raised seven cases. S1 to S6 were each run as
the shortest schematic simulation that could show them, on
``cells/lt_detff_1.spice`` with the kit's models, ideal sources and 2 fF on Q
unless stated. Those decks were scratch runs and are not kept in the
repository. S7 was measured on the extracted cell by the retention bench in
``signoff run``. Every case held. The table gives the case, the numbers of its
run, and where the rule now stands.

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
     - A static flip-flop with reset, lt_detffkr_1, is added, and
       lt_johnson4 is tiled from it. The johnson bench stops the clock for
       1 ms at each level, and the keep bench holds both static cells for
       1 ms (locked rows johnson_states, keep_detffk and keep_detffkr). The
       changed plan had its own review (section 3).
     - The keep bench on the extracted lt_detffk_1 and lt_detffkr_1 at both
       locked corners: 4 of 4 cases held by each cell, Q and Q_N within
       2.5 % of their rails for 1 ms. The fault detffkr_no_s_keeper must
       fail it. The johnson bench is not built yet (pending rows for
       lt_johnson4).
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
     - The Liberty hold of lt_detff_1 is searched at 12 fF, the largest
       load, and raised to the cell's own CLK to Q delay where the search
       gives less. ``tests/test_liberty.py`` checks that floor on both
       committed files, and ``make crosscheck`` finds it again at the points
       of its pairs.
       The shift8 bench is not built yet (pending row for lt_shift8).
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
     - ``tally.char`` judges every search point so. ``tests/test_char.py``
       passes the review's levels (Q captured, frozen node at 0.76 V) through
       the judge and sees them fail, and on the schematic a lead of 90 ps
       before a rising edge takes Q low but leaves N2 at 0.91 V, which the
       judge fails while 200 ps passes. ``make crosscheck`` repeats each
       setup and hold entry in decks of its own, at the points of its
       pairs.
   * - S5
     - Row 2T of the locked Table 1 rows can never be met by this circuit. At
       tt the circuit gives N1 = 0.000 V and N2 = 1.199 V in row 2T, and
       swapping the two names breaks row 4T.
     - high
     - The library keeps the clocked-inverter reading, which is
       electrically sound, and the locked row stays as printed. Three
       circuits are tried against it and each attempt is recorded in
       ``doc/table1/`` (clocked_inverter, cross_branch, third_reading). The
       locked row names the three records as out of reach, so sign-off
       reports it as measured, unmet and recorded. The row stays pending,
       and no release is cut, until the owner of the specification rules on
       the printed row.
     - The table1 bench on the extracted cell at both corners, and the
       three records (the two schematic attempts are run by ``make
       study``).
   * - S6
     - At a low supply the slow corner is slower cold. At ss and 0.63 V the
       cell was 1.8 to 1.9 times slower at 25 C than at 125 C, while at
       1.08 V the two were within 9 %.
     - medium
     - Each supply step is also judged at ss, 0.9 times the step and
       -40 C, the kit's lowest rated temperature, and that point becomes the
       low-supply corner ss_LOW_m40C.
     - The supply study's table and the benches at the cold corner once it
       is added. Not built yet (pending row for the supply study).
   * - S7
     - A change of D between edges steps the frozen node. In the extracted
       lt_detff_1, N1 and N2 couple by 278 aF, and the retention bench gave
       droop_d_pct 15.8 % of VDD at tt 1.2 V 25 C and 15.3 % at ss 1.08 V
       125 C (frozen N2 from -0.03 V to 0.16 V at tt), against 3 to 5 % on
       the schematic.
     - medium
     - A locked row droop_d of at most 10 % of VDD. The layout keeps N1
       and N2 apart with VDD and VSS tracks and GatPoly shields in 14 sites,
       which cuts the coupling to 28 aF and droop_d_pct to 3.9 % at tt and
       3.7 % at ss. The frozen node then keeps part of the rise it takes at
       the edge, and droop_pct rose from 0 to 7.3 % at ss, within its 10 %.
     - droop_d and droop from the retention bench at both corners in
       ``signoff run``, with tests of the measure in
       ``tests/test_benches.py``.

3. Findings of a third review
-----------------------------

The changed plan was reviewed once more against the requirements, with
schematic runs of the 12-transistor cell and of a 32-transistor static cell
drawn to the plan. Five faults were shown and the plan was fixed. The same
review found that a strike on the inner clock node is not weaker than one on
the frozen node, that releasing clear near an edge leaves a legal state, and
that the analysis of row 2T agrees with the paper.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A static cell whose storage node S is written through the two series
       devices of the C-element against a plain keeper stalls. With a
       1.36 um C-element PMOS, S stopped at 0.23 V at fs 0.72 V -40 C, and a
       0.8 um PMOS stopped at 0.35 V at fs 1.2 V 25 C.
     - high
     - S is held as in a static C-element, its keeper cut by devices on N1
       and N2 in parallel, so the keeper lets go whenever N1 and N2 agree.
       Write margin is judged at every corner, and the study adds fs and sf
       at 0.9 times the low supply and -40 C.
     - The keep bench and the chain bench (two static stages with 50 fF
       between them, old value taken at all eight edges) at both locked
       corners on the extracted cells, and the table of writes on the
       schematic at tt, ss, ff and at ss, fs and sf 0.72 V -40 C in
       ``frame.toml``. The shift8 bench and the write-margin table of the
       supply study are not built yet (pending rows).
   * - T2
     - The upset judge looked 2 ns after the event. At ss 0.63 V -40 C,
       CLK to Q is 3.2 ns, and after strikes of 1 to 4 fC that lost the bit
       Q still read 0.56 to 0.66 V at 2 ns, so the bench would print 4 to
       6 fC against a true value below 1 fC.
     - high
     - Each look waits until Q, S and the struck node stop moving, or 20
       times the corner's CLK to Q, and reads the struck node as well as Q.
     - A test of the Qcrit judge at the cold slow corner in which 1 fC on N2
       counts as an upset. Not built yet (pending row for the Qcrit map and
       bench).
   * - T3
     - The CI budget did not close. The plan's characterisation came to
       20 minutes on 2 cores, the reset searches were missing, a static
       cell costs twice a dynamic one per transient, and the total came to
       at least 78 minutes.
     - high
     - The four edge pairs of a search share one transient, transients are
       cut to their events, the macros need no Liberty, and the CI Qcrit
       bench measures five weakest nodes. Each stage prints its time, and CI
       work is cut before any is added once the 2-core total passes 50
       minutes. RESET_B was searched at one slew pair until finding F1.
     - Stage times printed by ``.ci/run`` and ``make test``, and the 2-core
       time reported by each issue that adds a stage. With all six row
       cells, the setup histories, the rest before each event and the
       crosscheck of every pair, a clean clone at fe4133a took 3521 s on
       2 cores (README, section 6). Characterising the static cells at two
       corners took 981 s there and the dynamic cells 651 s, which projects
       to about 41 and 27 minutes at five corners against the plan's 10 and
       5, and the crosscheck took 937 s, so both must be cut before the
       low-supply corners are added. RESET_B's searches at every slew pair
       (F1) added 13.5 % to a clean clone on 2 cores (README, section 6).
   * - T4
     - A bench with edges after a 1 ms clock stop ended with "Timestep too
       small" at 1.00016 ms in ngspice, and sign-off voids a run on any
       ngspice error.
     - medium
     - Every clock stop comes after the last edge, each clock level is its
       own run, and the maximum time step is set explicitly.
     - The keep bench, which stops the clock after its last edge and runs
       each clock level as its own transient with a 1 us step limit, at
       both locked corners. The johnson and shift8 benches are not built yet
       (pending rows for those benches).
   * - T5
     - The reset of lt_detffkr_1 is synchronous, so CLR_N pulsed while the
       detector clock is stopped leaves the count, and CLR_N held until the
       next event clears at that event, which is not counted.
     - medium
     - The reset stays synchronous, as in the paper. The datasheet of
       lt_johnson4 says that clear needs a clock edge, and a cell with an
       asynchronous clear is a later cell.
     - The johnson bench's CLR_N pulse during a clock stop, which must leave
       the count. Not built yet (pending rows for johnson_states and the
       datasheets).

4. Findings of a fourth review
------------------------------

The plan was reviewed a fourth time, with the characteriser run beyond its
own grid and the crosscheck's tolerances compared with the gaps between the
figures that a swap could exchange. Seven faults were shown. Those that the
characteriser and the crosscheck answer for are kept here. The findings on
the macros and their benches (U2, U3, U4 and U6) come with the tiler, and U1
with the Qcrit bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U5
     - The characteriser files its four setup pairs from one shared deck,
       so a mislabelled offset passes the reference points that share the
       deck, and ``signoff`` simulates no constraint of a
       ``clocked_on_also`` group. The two setups of such a pair differ by
       about one inverter delay, less than one search step and the guard.
     - medium
     - The crosscheck keeps decks of its own with one data edge against one
       clock edge per run. Each pair that a swap could exchange (rise and
       fall, the two clock edges, Q and Q_N, the setup and hold pairs of D
       and RESET_B, leakage states one pin apart) is run at the table point
       where its two figures differ most, its tolerance is printed in ps, fJ
       or pW, and every pair that a swap would not move past twice its
       tolerance is listed with both values. The crosscheck also covers
       lt_clkdrv_4 and compares every leakage state.
     - ``make crosscheck`` at both locked corners for every characterised
       cell, with its list of pairs below tolerance (README, section 5.1),
       and the tests of the point choice, the pair listing and the leakage
       comparison in ``tests/test_crosscheck.py``. Every setup pair of D is
       caught. Q's and Q_N's rise and fall energies are still listed, and of
       RESET_B's pairs one hold pair of lt_detffkr_1 at tt.
   * - U7
     - On a two-inverter buffer with a 7 x 7 grid (slews to 2.5 ns, loads
       to 1.2 pF) ngspice stopped with "Timestep too small", and the
       characteriser dropped the cell. At the heaviest loads the quiet
       current before a falling edge was read while the output was still
       rising.
     - high
     - The stall came from a waveform corner that fell exactly on one of
       ngspice's own time points, which after a breakpoint lie at fixed
       offsets while nothing moves. Each deck gets a mark on a flat source
       before such a corner, and no corner or measure ends within 10 ps of
       the stop time. The buffer's half period follows its delay and
       settling, a run whose quiet window draws more than twice the current
       at rest runs again with a longer half period, three times at most,
       and then fails. Every event of a DET delay run follows a rest before
       its quiet window is read.
     - ``tests/test_char_grid.py``: lt_clkdrv_4 on the 7 x 7 grid at both
       corners with every point kept, decks that stall without their marks
       and run with them in ngspice, the half period over every slew and
       load of both grids, and the settle checks just past their limits.
       ``tests/test_char.py`` compares D's fall energy of lt_detffr_1 at
       ss with a run that rests 20 ns before every edge.

5. Faults found in use
----------------------

The following table gives a fault that the library's own checks did not
catch at first, with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Scalar RESET_B setups, searched at one slew pair, were up to 127 ps
       short at a slow RESET_B and fast clock.
     - high
     - RESET_B searched at every slew pair into 2 x 2 tables.
     - The reset_timing rows of ``signoff run``.

