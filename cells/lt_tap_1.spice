* ---------------------------------------------------------------
* lt_tap_1.spice  full-height substrate and well tie
* ---------------------------------------------------------------

* The ties are wires between the rails and the wells, so the slice holds
* no device.

.subckt lt_tap_1 VDD VSS
.ends lt_tap_1
