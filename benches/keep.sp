lt_detffk_1 and lt_detffkr_1 hold Q and Q_N through a 1 ms clock stop at each level
* ---------------------------------------------------------------
* keep.sp  clock-stop hold of lt_detffk_1 and lt_detffkr_1
* ---------------------------------------------------------------

* Each clock level is its own transient, selected with alterparam.
* The clock stops at that level after its second edge, and D changes
* 2 ns later, so no edge follows the stop. ngspice fails on edges after
* a millisecond of simulated time.
* One instance per cell and stored value. A case is held when Q and
* Q_N stay within 10 % of VDD of their rails from the D change to
* 1 ms after it. The excursion is the largest move of Q or Q_N toward
* the other rail over that window, in % of VDD.
* A case counts only if its Q crossed half VDD toward the stored
* value after the last edge. A cell without that crossing in every
* case, or with any other measure missing, prints no held figure.
* lt_detffkr_1 has RESET_B high. Every Q and Q_N carries 2 fF.

.param vdd=1.2

* clock level during the stop, 1 high, 0 low
.param stop_level=1

* clock and data edge time, 0 to 100 % of the swing
.param edge=50p

* ---------------------------------------------------------------
* circuit
* ---------------------------------------------------------------

vdd   vdd  0  {vdd}
vclk  clk  0  pwl(0 {stop_level*vdd}  2n {stop_level*vdd}  {2n+edge} {(1-stop_level)*vdd}
+                6n {(1-stop_level)*vdd}  {6n+edge} {stop_level*vdd})
vd1   d1   0  pwl(0 0  4n 0  {4n+edge} {vdd}  8n {vdd}  {8n+edge} 0)
vd0   d0   0  pwl(0 {vdd}  4n {vdd}  {4n+edge} 0  8n 0  {8n+edge} {vdd})

x1_detffk   d1 clk q1_detffk qn1_detffk vdd 0  lt_detffk_1
x0_detffk   d0 clk q0_detffk qn0_detffk vdd 0  lt_detffk_1
cq1_detffk  q1_detffk  0  2f
cqn1_detffk qn1_detffk 0  2f
cq0_detffk  q0_detffk  0  2f
cqn0_detffk qn0_detffk 0  2f

x1_detffkr   d1 vdd clk q1_detffkr qn1_detffkr vdd 0  lt_detffkr_1
x0_detffkr   d0 vdd clk q0_detffkr qn0_detffkr vdd 0  lt_detffkr_1
cq1_detffkr  q1_detffkr  0  2f
cqn1_detffkr qn1_detffkr 0  2f
cq0_detffkr  q0_detffkr  0  2f
cqn0_detffkr qn0_detffkr 0  2f

* ---------------------------------------------------------------
* edges
* ---------------------------------------------------------------
* 0 ns        CLK at the stop level, D at the opposite of the stored value
* 2 ns        CLK leaves the stop level, Q takes the opposite value
* 4 ns        D takes the stored value
* 6 ns        CLK returns to the stop level, Q takes the stored value
* 8 ns        D changes back, the stop window opens
* 1.008 ms    the stop window closes

.control
let stop_high = 1
let stop_low  = 0
set runs = ( high low )
set tags = ( _detffk _detffkr )

foreach run $runs
  let stop_now = stop_{$run}
  alterparam stop_level=$&stop_now
  reset

  * The step is held to 1 us through the stop and follows the edges
  * by truncation error before it.
  tran 4.7p 1.01m 0 1u
  set plot_{$run} = $curplot

  * CPU time of the run, to the log
  rusage trantime

  meas tran supply_{$run} find v(vdd) at=1n
  let half = 0.5 * supply_{$run}

  foreach tag $tags

    * Q takes the stored value at the last edge
    meas tran capture_{$run}_1{$tag} when v(q1{$tag})=$&half rise=1 from=6n to=8n
    meas tran capture_{$run}_0{$tag} when v(q0{$tag})=$&half fall=1 from=6n to=8n

    * extremes through the stop
    meas tran q_min_{$run}_1{$tag}  min v(q1{$tag})  from=8n to=1.008m
    meas tran qn_max_{$run}_1{$tag} max v(qn1{$tag}) from=8n to=1.008m
    meas tran q_max_{$run}_0{$tag}  max v(q0{$tag})  from=8n to=1.008m
    meas tran qn_min_{$run}_0{$tag} min v(qn0{$tag}) from=8n to=1.008m

    * moves toward the other rail in % of VDD
    let q_{$run}_1{$tag}  = 100 * (supply_{$run} - q_min_{$run}_1{$tag}) / supply_{$run}
    let qn_{$run}_1{$tag} = 100 * qn_max_{$run}_1{$tag} / supply_{$run}
    let q_{$run}_0{$tag}  = 100 * q_max_{$run}_0{$tag} / supply_{$run}
    let qn_{$run}_0{$tag} = 100 * (supply_{$run} - qn_min_{$run}_0{$tag}) / supply_{$run}

    * larger of Q and Q_N, a move beyond the rail counts as 0
    let worst_{$run}_1{$tag} = (q_{$run}_1{$tag} + qn_{$run}_1{$tag} + abs(q_{$run}_1{$tag} - qn_{$run}_1{$tag})) / 2
    let worst_{$run}_0{$tag} = (q_{$run}_0{$tag} + qn_{$run}_0{$tag} + abs(q_{$run}_0{$tag} - qn_{$run}_0{$tag})) / 2
    let excursion_{$run}_1{$tag}_pct = (worst_{$run}_1{$tag} + abs(worst_{$run}_1{$tag})) / 2
    let excursion_{$run}_0{$tag}_pct = (worst_{$run}_0{$tag} + abs(worst_{$run}_0{$tag})) / 2

    * held cases, only where Q captured
    let held_{$run}_1{$tag} = (excursion_{$run}_1{$tag}_pct le 10) + 0 * capture_{$run}_1{$tag}
    let held_{$run}_0{$tag} = (excursion_{$run}_0{$tag}_pct le 10) + 0 * capture_{$run}_0{$tag}

    * one line each, so a void case leaves the others printed
    print excursion_{$run}_1{$tag}_pct
    print excursion_{$run}_0{$tag}_pct
    print held_{$run}_1{$tag}
    print held_{$run}_0{$tag}
  end
end

* cases held of each cell, the high run's figures read from its own plot
foreach tag $tags
  let held{$tag} = {$plot_high}.held_high_1{$tag} + {$plot_high}.held_high_0{$tag} + held_low_1{$tag} + held_low_0{$tag}
  print held{$tag}
end
.endc

.end
