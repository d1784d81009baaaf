* resistor stand-in for a switch cell, whose second branch has no value
.subckt switch_probe IN OUT CK CKB VDD VSS
R1 IN OUT 400
R2 IN OUT
.ends switch_probe
