* cells that hold no device
.subckt lt_no_device A X VDD VSS
.ends

.subckt lt_no_ports
.ends
