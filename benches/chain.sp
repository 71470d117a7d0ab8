Two-stage chains of lt_detffk_1 and lt_detffkr_1, the second stage takes the old value at both edges
* ---------------------------------------------------------------
* chain.sp  two-stage hold check of the static flip-flops
* ---------------------------------------------------------------

* The first stage takes a new value at every edge, so its Q toggles
* at every edge and drives the D of the second stage. An edge counts
* when the first Q crosses half VDD toward its new value within 2 ns
* and the second Q then stays within 10 % of VDD of the first stage's
* old value from 2 ns after the edge to 100 ps before the next one.
* A first Q that does not toggle at a judged edge leaves no captured
* figure.
* The first Q carries 50 fF, the second Q 5 fF and each Q_N 2 fF.
* lt_detffkr_1 has RESET_B high.
* The clock ramp of 200 ps is 120 ps from 20 to 80 %, the slowest
* output slew of lt_clkdrv_4 into its row (at ss_1p08V_125C).
* The hold figures are the time from the clock crossing half VDD to
* the first Q crossing it, the margin that the second stage's hold
* time has to fit in.

.param vdd=1.2
.param half_period=4n
.param ramp=200p
.param edge=50p

* ---------------------------------------------------------------
* circuit
* ---------------------------------------------------------------

vdd   vdd  0  {vdd}
vclk  clk  0  pulse(0 {vdd} {half_period} {ramp} {ramp} {half_period-ramp} {2*half_period})
vd    d    0  pulse({vdd} 0 {1.5*half_period} {edge} {edge} {half_period-edge} {2*half_period})

xa_detffk   d          clk q1_detffk qn1_detffk vdd 0  lt_detffk_1
xb_detffk   q1_detffk  clk q2_detffk qn2_detffk vdd 0  lt_detffk_1
cq1_detffk  q1_detffk  0  50f
cqn1_detffk qn1_detffk 0  2f
cq2_detffk  q2_detffk  0  5f
cqn2_detffk qn2_detffk 0  2f

xa_detffkr   d           vdd clk q1_detffkr qn1_detffkr vdd 0  lt_detffkr_1
xb_detffkr   q1_detffkr  vdd clk q2_detffkr qn2_detffkr vdd 0  lt_detffkr_1
cq1_detffkr  q1_detffkr  0  50f
cqn1_detffkr qn1_detffkr 0  2f
cq2_detffkr  q2_detffkr  0  5f
cqn2_detffkr qn2_detffkr 0  2f

* ---------------------------------------------------------------
* edges
* ---------------------------------------------------------------
* Edge k starts at 4k ns, rising for odd k, falling for even k.
* D is 1 until 6 ns and changes 2 ns after every edge, so the first
* stage takes 1 at odd edges and 0 at even ones.
* 4, 8 ns       set-up, both stages reach a known state
* 12 to 40 ns   judged edges 3 to 10, the first Q rises at odd edges,
*               the second Q falls to the old 0, and the reverse at
*               even edges
* 43.9 ns       end, before the rise of edge 11

.control
* A 20 ps step limit moved the hold figures by less than 0.2 ps
* against 4.7 ps at ss_1p08V_125C, at a quarter of the run time.
tran 4.7p 43.9n 0 20p
rusage trantime

meas tran supply find v(vdd) at=2n
let high = 0.9 * supply
let low  = 0.1 * supply
let half = 0.5 * supply

* The clock crosses half VDD 100 ps after an edge starts.
set tags = ( _detffk _detffkr )
foreach tag $tags

  * rising clock edges, the second Q falls to the old 0
  foreach k 3 5 7 9
    let edge_at = {$k} * 4e-9
    let look_at = edge_at + 2e-9
    let next_at = edge_at + 3.9e-9
    meas tran cross_{$k}{$tag} when v(q1{$tag})=$&half rise=1 from=$&edge_at to=$&look_at
    meas tran q2_max_{$k}{$tag} max v(q2{$tag}) from=$&look_at to=$&next_at
    let hold_{$k}{$tag}_ps = (cross_{$k}{$tag} - edge_at - 100e-12) * 1e12
    let old_{$k}{$tag} = (q2_max_{$k}{$tag} le low) + 0 * cross_{$k}{$tag}
  end

  * falling clock edges, the second Q rises to the old 1
  foreach k 4 6 8 10
    let edge_at = {$k} * 4e-9
    let look_at = edge_at + 2e-9
    let next_at = edge_at + 3.9e-9
    meas tran cross_{$k}{$tag} when v(q1{$tag})=$&half fall=1 from=$&edge_at to=$&look_at
    meas tran q2_min_{$k}{$tag} min v(q2{$tag}) from=$&look_at to=$&next_at
    let hold_{$k}{$tag}_ps = (cross_{$k}{$tag} - edge_at - 100e-12) * 1e12
    let old_{$k}{$tag} = (q2_min_{$k}{$tag} ge high) + 0 * cross_{$k}{$tag}
  end

  * edges that took the old value, out of 8
  let captured{$tag} = old_3{$tag} + old_5{$tag} + old_7{$tag} + old_9{$tag} + old_4{$tag} + old_6{$tag} + old_8{$tag} + old_10{$tag}

  * least hold margin at each clock edge
  let hold_rise_a{$tag} = (hold_3{$tag}_ps + hold_5{$tag}_ps - abs(hold_3{$tag}_ps - hold_5{$tag}_ps)) / 2
  let hold_rise_b{$tag} = (hold_7{$tag}_ps + hold_9{$tag}_ps - abs(hold_7{$tag}_ps - hold_9{$tag}_ps)) / 2
  let hold_rise{$tag}_ps = (hold_rise_a{$tag} + hold_rise_b{$tag} - abs(hold_rise_a{$tag} - hold_rise_b{$tag})) / 2
  let hold_fall_a{$tag} = (hold_4{$tag}_ps + hold_6{$tag}_ps - abs(hold_4{$tag}_ps - hold_6{$tag}_ps)) / 2
  let hold_fall_b{$tag} = (hold_8{$tag}_ps + hold_10{$tag}_ps - abs(hold_8{$tag}_ps - hold_10{$tag}_ps)) / 2
  let hold_fall{$tag}_ps = (hold_fall_a{$tag} + hold_fall_b{$tag} - abs(hold_fall_a{$tag} - hold_fall_b{$tag})) / 2

  print old_3{$tag} old_4{$tag} old_5{$tag} old_6{$tag} old_7{$tag} old_8{$tag} old_9{$tag} old_10{$tag}
  print hold_rise{$tag}_ps hold_fall{$tag}_ps
  print captured{$tag}
end
.endc

.end
