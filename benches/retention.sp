lt_detff_1 and lt_detffr_1 frozen-node droop after edges that toggle Q and after D changes
* ---------------------------------------------------------------
* retention.sp  frozen-node droop of lt_detff_1 and lt_detffr_1
* ---------------------------------------------------------------

* Droop is the largest move of the frozen node toward the other rail
* from 1 ns to 3 ns after the edge, in % of VDD. A move beyond the
* node's own rail counts as 0.
* At the edge the newly transparent node can push the frozen node
* beyond its rail through their coupling, so droop can read 0 while
* the toggle of Q still moves the node. The step figures give that
* move, from the moment Q leaves its old rail to the window's extreme.
* The D steps are the largest move of the frozen node toward the
* other rail from 50 ps before a change of D to 100 ps before the
* next edge. A D step needs the transparent node to cross half VDD
* in that window, so a D change that never reaches the cell gives no
* figure.
* Both cells see the same D and CLK. lt_detffr_1 has RESET_B high
* and 2 fF on Q_N, and its figures carry _detffr before the unit.

.param vdd=1.2

* ---------------------------------------------------------------
* circuit
* ---------------------------------------------------------------

vdd   vdd  0  {vdd}
vclk  clk  0  pwl(0 {vdd}  5n {vdd}  5.05n 0  10n 0  10.05n {vdd}  15n {vdd}  15.05n 0
+                20n 0  20.05n {vdd}  25n {vdd}  25.05n 0  30n 0  30.05n {vdd})
vd    d    0  pwl(0 0  8.5n 0  8.55n {vdd}  13.5n {vdd}  13.55n 0  23.5n 0  23.55n {vdd}
+                28.5n {vdd}  28.55n 0)

xdut         d  clk q vdd 0  lt_detff_1
cq           q  0  2f

xdut_detffr  d  vdd clk q_detffr qn_detffr vdd 0  lt_detffr_1
cq_detffr    q_detffr   0  2f
cqn_detffr   qn_detffr  0  2f

* ---------------------------------------------------------------
* edges
* ---------------------------------------------------------------
* 5 ns    CLK falls, D 0, Q 0 (set-up)
* 10 ns   CLK rises, Q 0 to 1, N2 frozen low     rise_up
* 15 ns   CLK falls, Q 1 to 0, N1 frozen high    fall_down
* 20 ns   CLK rises, Q stays 0
* 25 ns   CLK falls, Q 0 to 1, N1 frozen low     fall_up
* 30 ns   CLK rises, Q 1 to 0, N2 frozen high    rise_down
*
* D changes between edges, by clock level and stored value
* 8.5 ns   CLK 0, Q 0, D rises, N1 frozen high      low_0
* 13.5 ns  CLK 1, Q 1, D falls, N2 frozen low       high_1
* 23.5 ns  CLK 1, Q 0, D rises, N2 frozen high      high_0
* 28.5 ns  CLK 0, Q 1, D falls, N1 frozen low       low_1

.control
* The time step is kept off the 50 ps grid of the source corners. On
* that grid the extracted netlist reaches a corner a few ulps early,
* and the tiny step that follows fails to converge.
tran 4.7p 33.5n

meas tran supply find v(vdd) at=2n
let q_high = 0.9 * supply
let q_low  = 0.1 * supply
let half   = 0.5 * supply

* Every vector made in the loop carries the cell's tag, so a measure
* that fails for one cell leaves no value of the other behind.
set tags = ( "" _detffr )
foreach tag $tags

  * Q toggles at each edge
  meas tran q_rise_up{$tag}   when v(q{$tag})=$&q_high rise=1 from=10n to=13n
  meas tran q_fall_down{$tag} when v(q{$tag})=$&q_low  fall=1 from=15n to=18n
  meas tran q_fall_up{$tag}   when v(q{$tag})=$&q_high rise=1 from=25n to=28n
  meas tran q_rise_down{$tag} when v(q{$tag})=$&q_low  fall=1 from=30n to=33n
  let delay_rise_up{$tag}_ns   = (q_rise_up{$tag} - 10.025e-9) * 1e9
  let delay_fall_down{$tag}_ns = (q_fall_down{$tag} - 15.025e-9) * 1e9
  let delay_fall_up{$tag}_ns   = (q_fall_up{$tag} - 25.025e-9) * 1e9
  let delay_rise_down{$tag}_ns = (q_rise_down{$tag} - 30.025e-9) * 1e9

  * frozen node as Q leaves its old rail
  meas tran n2_start_rise_up{$tag}   find v(xdut{$tag}.n2) when v(q{$tag})=$&q_low  rise=1 from=10n to=13n
  meas tran n1_start_fall_down{$tag} find v(xdut{$tag}.n1) when v(q{$tag})=$&q_high fall=1 from=15n to=18n
  meas tran n1_start_fall_up{$tag}   find v(xdut{$tag}.n1) when v(q{$tag})=$&q_low  rise=1 from=25n to=28n
  meas tran n2_start_rise_down{$tag} find v(xdut{$tag}.n2) when v(q{$tag})=$&q_high fall=1 from=30n to=33n

  * frozen node extremes
  meas tran n2_rise_up{$tag}   max v(xdut{$tag}.n2) from=11n to=13n
  meas tran n1_fall_down{$tag} min v(xdut{$tag}.n1) from=16n to=18n
  meas tran n1_fall_up{$tag}   max v(xdut{$tag}.n1) from=26n to=28n
  meas tran n2_rise_down{$tag} min v(xdut{$tag}.n2) from=31n to=33n

  * droop in % of VDD
  let droop_rise_up{$tag}_pct   = 100 * n2_rise_up{$tag} / supply
  let droop_fall_down{$tag}_pct = 100 * (supply - n1_fall_down{$tag}) / supply
  let droop_fall_up{$tag}_pct   = 100 * n1_fall_up{$tag} / supply
  let droop_rise_down{$tag}_pct = 100 * (supply - n2_rise_down{$tag}) / supply
  let droop_rise_up{$tag}_pct   = (droop_rise_up{$tag}_pct + abs(droop_rise_up{$tag}_pct)) / 2
  let droop_fall_down{$tag}_pct = (droop_fall_down{$tag}_pct + abs(droop_fall_down{$tag}_pct)) / 2
  let droop_fall_up{$tag}_pct   = (droop_fall_up{$tag}_pct + abs(droop_fall_up{$tag}_pct)) / 2
  let droop_rise_down{$tag}_pct = (droop_rise_down{$tag}_pct + abs(droop_rise_down{$tag}_pct)) / 2

  * largest of the four
  let droop_rise{$tag}  = (droop_rise_up{$tag}_pct + droop_rise_down{$tag}_pct + abs(droop_rise_up{$tag}_pct - droop_rise_down{$tag}_pct)) / 2
  let droop_fall{$tag}  = (droop_fall_up{$tag}_pct + droop_fall_down{$tag}_pct + abs(droop_fall_up{$tag}_pct - droop_fall_down{$tag}_pct)) / 2
  let droop_worst{$tag} = (droop_rise{$tag} + droop_fall{$tag} + abs(droop_rise{$tag} - droop_fall{$tag})) / 2

  * no figure without all four toggles of Q
  let toggled{$tag} = 0 * (q_rise_up{$tag} + q_fall_down{$tag} + q_fall_up{$tag} + q_rise_down{$tag})
  let droop{$tag}_pct = droop_worst{$tag} + toggled{$tag}

  * move caused by the toggle
  let step_rise_up{$tag}_pct   = 100 * (n2_rise_up{$tag} - n2_start_rise_up{$tag}) / supply
  let step_fall_down{$tag}_pct = 100 * (n1_start_fall_down{$tag} - n1_fall_down{$tag}) / supply
  let step_fall_up{$tag}_pct   = 100 * (n1_fall_up{$tag} - n1_start_fall_up{$tag}) / supply
  let step_rise_down{$tag}_pct = 100 * (n2_start_rise_down{$tag} - n2_rise_down{$tag}) / supply
  let step_rise{$tag} = (step_rise_up{$tag}_pct + step_rise_down{$tag}_pct + abs(step_rise_up{$tag}_pct - step_rise_down{$tag}_pct)) / 2
  let step_fall{$tag} = (step_fall_up{$tag}_pct + step_fall_down{$tag}_pct + abs(step_fall_up{$tag}_pct - step_fall_down{$tag}_pct)) / 2
  let droop_step{$tag}_pct = (step_rise{$tag} + step_fall{$tag} + abs(step_rise{$tag} - step_fall{$tag})) / 2

  * D changes reach the transparent node
  meas tran cross_low_0{$tag}  when v(xdut{$tag}.n2)=$&half fall=1 from=8.5n  to=9.9n
  meas tran cross_high_1{$tag} when v(xdut{$tag}.n1)=$&half rise=1 from=13.5n to=14.9n
  meas tran cross_high_0{$tag} when v(xdut{$tag}.n1)=$&half fall=1 from=23.5n to=24.9n
  meas tran cross_low_1{$tag}  when v(xdut{$tag}.n2)=$&half rise=1 from=28.5n to=29.9n

  * frozen node before each D change and its extreme after it
  meas tran n1_before_low_0{$tag}  find v(xdut{$tag}.n1) at=8.45n
  meas tran n2_before_high_1{$tag} find v(xdut{$tag}.n2) at=13.45n
  meas tran n2_before_high_0{$tag} find v(xdut{$tag}.n2) at=23.45n
  meas tran n1_before_low_1{$tag}  find v(xdut{$tag}.n1) at=28.45n
  meas tran n1_after_low_0{$tag}   min v(xdut{$tag}.n1) from=8.45n  to=9.9n
  meas tran n2_after_high_1{$tag}  max v(xdut{$tag}.n2) from=13.45n to=14.9n
  meas tran n2_after_high_0{$tag}  min v(xdut{$tag}.n2) from=23.45n to=24.9n
  meas tran n1_after_low_1{$tag}   max v(xdut{$tag}.n1) from=28.45n to=29.9n

  * D steps in % of VDD, toward the other rail only
  let step_d_low_0{$tag}_pct  = 100 * (n1_before_low_0{$tag} - n1_after_low_0{$tag}) / supply
  let step_d_high_1{$tag}_pct = 100 * (n2_after_high_1{$tag} - n2_before_high_1{$tag}) / supply
  let step_d_high_0{$tag}_pct = 100 * (n2_before_high_0{$tag} - n2_after_high_0{$tag}) / supply
  let step_d_low_1{$tag}_pct  = 100 * (n1_after_low_1{$tag} - n1_before_low_1{$tag}) / supply
  let step_d_low_0{$tag}_pct  = (step_d_low_0{$tag}_pct + abs(step_d_low_0{$tag}_pct)) / 2
  let step_d_high_1{$tag}_pct = (step_d_high_1{$tag}_pct + abs(step_d_high_1{$tag}_pct)) / 2
  let step_d_high_0{$tag}_pct = (step_d_high_0{$tag}_pct + abs(step_d_high_0{$tag}_pct)) / 2
  let step_d_low_1{$tag}_pct  = (step_d_low_1{$tag}_pct + abs(step_d_low_1{$tag}_pct)) / 2

  * largest of the four, only where every D change arrived
  let step_d_low{$tag}  = (step_d_low_0{$tag}_pct + step_d_low_1{$tag}_pct + abs(step_d_low_0{$tag}_pct - step_d_low_1{$tag}_pct)) / 2
  let step_d_high{$tag} = (step_d_high_0{$tag}_pct + step_d_high_1{$tag}_pct + abs(step_d_high_0{$tag}_pct - step_d_high_1{$tag}_pct)) / 2
  let crossed{$tag}     = 0 * (cross_low_0{$tag} + cross_high_1{$tag} + cross_high_0{$tag} + cross_low_1{$tag})
  let droop_d{$tag}_pct = (step_d_low{$tag} + step_d_high{$tag} + abs(step_d_low{$tag} - step_d_high{$tag})) / 2 + crossed{$tag}

  print delay_rise_up{$tag}_ns delay_fall_down{$tag}_ns delay_fall_up{$tag}_ns delay_rise_down{$tag}_ns
  print droop_rise_up{$tag}_pct droop_fall_down{$tag}_pct droop_fall_up{$tag}_pct droop_rise_down{$tag}_pct droop{$tag}_pct
  print step_rise_up{$tag}_pct step_fall_down{$tag}_pct step_fall_up{$tag}_pct step_rise_down{$tag}_pct droop_step{$tag}_pct
  print step_d_low_0{$tag}_pct step_d_high_1{$tag}_pct step_d_high_0{$tag}_pct step_d_low_1{$tag}_pct droop_d{$tag}_pct
end
.endc

.end
