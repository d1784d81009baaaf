.subckt top A B VSS
X1 A M VSS middle
X2 M B VSS part_one
X3 B A VSS part_one
XK A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
.ends top
