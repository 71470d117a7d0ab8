lt_clkdrv_4 duty-cycle distortion into eight flip-flop clock pins
* ---------------------------------------------------------------
* clkdrv.sp  delay and duty-cycle distortion of lt_clkdrv_4
* ---------------------------------------------------------------

* The load is eight CLK pins of lt_detff_1 (4.03 fF each in the
* typical Liberty) and 54.72 um of Metal3 clock track at 0.092 fF/um
* (area and edge capacitance of a 0.20 um wire in the kit's
* technology LEF), 37.3 fF in all.
* The half period of 1 ns is over eight times the slowest X slew
* (120 ps at ss_1p08V_125C), so every edge starts from a settled
* output and dcd_ps does not depend on the period. A is a straight ramp
* whose 20 to 80 % part lasts 96.6 ps, the grid slew nearest to the
* driver's own output slew into this load, as if the macro's clock
* pin were fed by a driver of its kind.
* Delays are taken at 50 % of VDD on the third period.

.param vdd=1.2
.param period=2n
.param slew=96.6p
.param ramp={slew/0.6}
.param cload=37.3f

* ---------------------------------------------------------------
* circuit
* ---------------------------------------------------------------

vdd   vdd  0  {vdd}
va    a    0  pulse(0 {vdd} 1n {ramp} {ramp} {period/2-ramp} {period})

xdut  a x vdd 0  lt_clkdrv_4
cx    x 0  {cload}

* ---------------------------------------------------------------
* edges
* ---------------------------------------------------------------
* A crosses 50 % rising at 1 ns + ramp/2 + k period and falling one
* half period later. The third period starts at 5 ns.

.control
tran 1p 8n

meas tran supply find v(vdd) at=0.5n
let half = 0.5 * supply

meas tran a_start when v(a)=$&half rise=2
meas tran a_rise  when v(a)=$&half rise=3
meas tran a_fall  when v(a)=$&half fall=3
let period_s = a_rise - a_start

* Each output edge is looked for within half a period of its input
* edge, so a missed edge fails the run instead of reading as a delay.
let rise_end = a_rise + 0.5 * period_s
let fall_end = a_fall + 0.5 * period_s
meas tran x_rise when v(x)=$&half rise=1 from=$&a_rise to=$&rise_end
meas tran x_fall when v(x)=$&half fall=1 from=$&a_fall to=$&fall_end

let delay_rise_ps = (x_rise - a_rise) * 1e12
let delay_fall_ps = (x_fall - a_fall) * 1e12
let dcd_ps  = ((x_fall - x_rise) - (a_fall - a_rise)) * 1e12
let dcd_pct = 100 * dcd_ps / (period_s * 1e12)

print delay_rise_ps delay_fall_ps dcd_ps dcd_pct
.endc

.end
