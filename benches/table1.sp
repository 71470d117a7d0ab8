lt_detff_1 against Table 1 of the DET paper
* ---------------------------------------------------------------
* table1.sp  Table 1 states of lt_detff_1
* ---------------------------------------------------------------

* A node matches its printed level when it lies within 10 % of VDD
* of that rail. A frozen node that clock feedthrough pushes beyond
* its rail still reads as that level.
* Row 2T is printed as N1 1, N2 0, where this circuit gives N1 0,
* N2 1, so row_2t prints 0.

.param vdd=1.2

* CLK edge time, 0 to 100 % of the swing
.param clk_edge=50p

* ---------------------------------------------------------------
* circuit
* ---------------------------------------------------------------

vdd   vdd  0  {vdd}
vd    d    0  pwl(0 0  12n 0  12.05n {vdd}  20n {vdd}  20.05n 0)
vclk  clk  0  pwl(0 {vdd}  4n {vdd}  {4n+clk_edge} 0  8n 0  {8n+clk_edge} {vdd}  16n {vdd}  {16n+clk_edge} 0)

xdut  d clk q vdd 0  lt_detff_1
cq    q 0  2f

* ---------------------------------------------------------------
* states
* ---------------------------------------------------------------
* set-up    0 to 4 ns    CLK 1, D 0, then CLK falls
* row 1     4 to 8 ns    D 0, CLK 0
* row 1T    8 to 12 ns   D 0, CLK rises
* row 2T   12 to 16 ns   D rises, CLK 1
* row 3T   16 to 20 ns   D 1, CLK falls
* row 4T   20 to 24 ns   D falls, CLK 0

.control
* The time step is kept off the 50 ps grid of the source corners. On
* that grid the extracted netlist reaches a corner a few ulps early,
* and the tiny step that follows fails to converge.
tran 4.7p 24n

meas tran supply find v(vdd) at=2n
let high = 0.9 * supply
let low  = 0.1 * supply

* row 1
meas tran row_1_d   find v(d)       at=7.5n
meas tran row_1_clk find v(clk)     at=7.5n
meas tran row_1_n1  find v(xdut.n1) at=7.5n
meas tran row_1_n2  find v(xdut.n2) at=7.5n
meas tran row_1_q   find v(q)       at=7.5n

* row 1T
meas tran row_1t_d   find v(d)       at=11.5n
meas tran row_1t_clk find v(clk)     at=11.5n
meas tran row_1t_n1  find v(xdut.n1) at=11.5n
meas tran row_1t_n2  find v(xdut.n2) at=11.5n
meas tran row_1t_q   find v(q)       at=11.5n

* row 2T
meas tran row_2t_d   find v(d)       at=15.5n
meas tran row_2t_clk find v(clk)     at=15.5n
meas tran row_2t_n1  find v(xdut.n1) at=15.5n
meas tran row_2t_n2  find v(xdut.n2) at=15.5n
meas tran row_2t_q   find v(q)       at=15.5n

* row 3T
meas tran row_3t_d   find v(d)       at=19.5n
meas tran row_3t_clk find v(clk)     at=19.5n
meas tran row_3t_n1  find v(xdut.n1) at=19.5n
meas tran row_3t_n2  find v(xdut.n2) at=19.5n
meas tran row_3t_q   find v(q)       at=19.5n

* row 4T
meas tran row_4t_d   find v(d)       at=23.5n
meas tran row_4t_clk find v(clk)     at=23.5n
meas tran row_4t_n1  find v(xdut.n1) at=23.5n
meas tran row_4t_n2  find v(xdut.n2) at=23.5n
meas tran row_4t_q   find v(q)       at=23.5n

* rows against the printed table
let row_1  = (row_1_d lt low) * (row_1_clk lt low) * (row_1_n1 gt high) * (row_1_n2 gt high) * (row_1_q lt low)
let row_1t = (row_1t_d lt low) * (row_1t_clk gt high) * (row_1t_n1 gt high) * (row_1t_n2 gt high) * (row_1t_q lt low)
let row_2t = (row_2t_d gt high) * (row_2t_clk gt high) * (row_2t_n1 gt high) * (row_2t_n2 lt low) * (row_2t_q lt low)
let row_3t = (row_3t_d gt high) * (row_3t_clk lt low) * (row_3t_n1 lt low) * (row_3t_n2 lt low) * (row_3t_q gt high)
let row_4t = (row_4t_d lt low) * (row_4t_clk lt low) * (row_4t_n1 lt low) * (row_4t_n2 gt high) * (row_4t_q gt high)
let q_rows = (row_1_q lt low) + (row_1t_q lt low) + (row_2t_q lt low) + (row_3t_q gt high) + (row_4t_q gt high)

print row_1 row_1t row_2t row_3t row_4t q_rows
.endc

.end
