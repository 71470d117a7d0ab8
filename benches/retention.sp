lt_detff_1 frozen-node droop after edges that toggle Q and after D changes
* ---------------------------------------------------------------
* retention.sp  frozen-node droop of lt_detff_1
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

.param vdd=1.2

* ---------------------------------------------------------------
* circuit
* ---------------------------------------------------------------

vdd   vdd  0  {vdd}
vclk  clk  0  pwl(0 {vdd}  5n {vdd}  5.05n 0  10n 0  10.05n {vdd}  15n {vdd}  15.05n 0
+                20n 0  20.05n {vdd}  25n {vdd}  25.05n 0  30n 0  30.05n {vdd})
vd    d    0  pwl(0 0  8.5n 0  8.55n {vdd}  13.5n {vdd}  13.55n 0  23.5n 0  23.55n {vdd}
+                28.5n {vdd}  28.55n 0)

xdut  d clk q vdd 0  lt_detff_1
cq    q 0  2f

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

* Q toggles at each edge
let q_high = 0.9 * supply
let q_low  = 0.1 * supply
meas tran q_rise_up   when v(q)=$&q_high rise=1 from=10n to=13n
meas tran q_fall_down when v(q)=$&q_low  fall=1 from=15n to=18n
meas tran q_fall_up   when v(q)=$&q_high rise=1 from=25n to=28n
meas tran q_rise_down when v(q)=$&q_low  fall=1 from=30n to=33n
let delay_rise_up_ns   = (q_rise_up - 10.025e-9) * 1e9
let delay_fall_down_ns = (q_fall_down - 15.025e-9) * 1e9
let delay_fall_up_ns   = (q_fall_up - 25.025e-9) * 1e9
let delay_rise_down_ns = (q_rise_down - 30.025e-9) * 1e9

* frozen node as Q leaves its old rail
meas tran q_start_rise_up   when v(q)=$&q_low  rise=1 from=10n to=13n
meas tran q_start_fall_down when v(q)=$&q_high fall=1 from=15n to=18n
meas tran q_start_fall_up   when v(q)=$&q_low  rise=1 from=25n to=28n
meas tran q_start_rise_down when v(q)=$&q_high fall=1 from=30n to=33n
meas tran n2_start_rise_up   find v(xdut.n2) at=$&q_start_rise_up
meas tran n1_start_fall_down find v(xdut.n1) at=$&q_start_fall_down
meas tran n1_start_fall_up   find v(xdut.n1) at=$&q_start_fall_up
meas tran n2_start_rise_down find v(xdut.n2) at=$&q_start_rise_down

* frozen node extremes
meas tran n2_rise_up   max v(xdut.n2) from=11n to=13n
meas tran n1_fall_down min v(xdut.n1) from=16n to=18n
meas tran n1_fall_up   max v(xdut.n1) from=26n to=28n
meas tran n2_rise_down min v(xdut.n2) from=31n to=33n

* droop in % of VDD
let droop_rise_up_pct   = 100 * n2_rise_up / supply
let droop_fall_down_pct = 100 * (supply - n1_fall_down) / supply
let droop_fall_up_pct   = 100 * n1_fall_up / supply
let droop_rise_down_pct = 100 * (supply - n2_rise_down) / supply
let droop_rise_up_pct   = (droop_rise_up_pct + abs(droop_rise_up_pct)) / 2
let droop_fall_down_pct = (droop_fall_down_pct + abs(droop_fall_down_pct)) / 2
let droop_fall_up_pct   = (droop_fall_up_pct + abs(droop_fall_up_pct)) / 2
let droop_rise_down_pct = (droop_rise_down_pct + abs(droop_rise_down_pct)) / 2

* largest of the four
let droop_rise  = (droop_rise_up_pct + droop_rise_down_pct + abs(droop_rise_up_pct - droop_rise_down_pct)) / 2
let droop_fall  = (droop_fall_up_pct + droop_fall_down_pct + abs(droop_fall_up_pct - droop_fall_down_pct)) / 2
let droop_worst = (droop_rise + droop_fall + abs(droop_rise - droop_fall)) / 2

* no figure without all four toggles of Q
let toggled     = 0 * (q_rise_up + q_fall_down + q_fall_up + q_rise_down)
let droop_pct   = droop_worst + toggled

* move caused by the toggle
let step_rise_up_pct   = 100 * (n2_rise_up - n2_start_rise_up) / supply
let step_fall_down_pct = 100 * (n1_start_fall_down - n1_fall_down) / supply
let step_fall_up_pct   = 100 * (n1_fall_up - n1_start_fall_up) / supply
let step_rise_down_pct = 100 * (n2_start_rise_down - n2_rise_down) / supply
let step_rise  = (step_rise_up_pct + step_rise_down_pct + abs(step_rise_up_pct - step_rise_down_pct)) / 2
let step_fall  = (step_fall_up_pct + step_fall_down_pct + abs(step_fall_up_pct - step_fall_down_pct)) / 2
let droop_step_pct = (step_rise + step_fall + abs(step_rise - step_fall)) / 2

* D changes reach the transparent node
let half = 0.5 * supply
meas tran cross_low_0  when v(xdut.n2)=$&half fall=1 from=8.5n  to=9.9n
meas tran cross_high_1 when v(xdut.n1)=$&half rise=1 from=13.5n to=14.9n
meas tran cross_high_0 when v(xdut.n1)=$&half fall=1 from=23.5n to=24.9n
meas tran cross_low_1  when v(xdut.n2)=$&half rise=1 from=28.5n to=29.9n

* frozen node before each D change and its extreme after it
meas tran n1_before_low_0  find v(xdut.n1) at=8.45n
meas tran n2_before_high_1 find v(xdut.n2) at=13.45n
meas tran n2_before_high_0 find v(xdut.n2) at=23.45n
meas tran n1_before_low_1  find v(xdut.n1) at=28.45n
meas tran n1_after_low_0   min v(xdut.n1) from=8.45n  to=9.9n
meas tran n2_after_high_1  max v(xdut.n2) from=13.45n to=14.9n
meas tran n2_after_high_0  min v(xdut.n2) from=23.45n to=24.9n
meas tran n1_after_low_1   max v(xdut.n1) from=28.45n to=29.9n

* D steps in % of VDD, toward the other rail only
let step_d_low_0_pct  = 100 * (n1_before_low_0 - n1_after_low_0) / supply
let step_d_high_1_pct = 100 * (n2_after_high_1 - n2_before_high_1) / supply
let step_d_high_0_pct = 100 * (n2_before_high_0 - n2_after_high_0) / supply
let step_d_low_1_pct  = 100 * (n1_after_low_1 - n1_before_low_1) / supply
let step_d_low_0_pct  = (step_d_low_0_pct + abs(step_d_low_0_pct)) / 2
let step_d_high_1_pct = (step_d_high_1_pct + abs(step_d_high_1_pct)) / 2
let step_d_high_0_pct = (step_d_high_0_pct + abs(step_d_high_0_pct)) / 2
let step_d_low_1_pct  = (step_d_low_1_pct + abs(step_d_low_1_pct)) / 2

* largest of the four, only where every D change arrived
let step_d_low  = (step_d_low_0_pct + step_d_low_1_pct + abs(step_d_low_0_pct - step_d_low_1_pct)) / 2
let step_d_high = (step_d_high_0_pct + step_d_high_1_pct + abs(step_d_high_0_pct - step_d_high_1_pct)) / 2
let crossed     = 0 * (cross_low_0 + cross_high_1 + cross_high_0 + cross_low_1)
let droop_d_pct = (step_d_low + step_d_high + abs(step_d_low - step_d_high)) / 2 + crossed

print delay_rise_up_ns delay_fall_down_ns delay_fall_up_ns delay_rise_down_ns
print droop_rise_up_pct droop_fall_down_pct droop_fall_up_pct droop_rise_down_pct droop_pct
print step_rise_up_pct step_fall_down_pct step_fall_up_pct step_rise_down_pct droop_step_pct
print step_d_low_0_pct step_d_high_1_pct step_d_high_0_pct step_d_low_1_pct droop_d_pct
.endc

.end
