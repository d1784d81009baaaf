* first cell, carrying its own copy of the inverter
.subckt inverter_x1 A Y VDD VSS
XMN1 VSS A Y VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XMP1 VDD A Y VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
.ends inverter_x1
.subckt cell_a A Y VDD VSS
X1 A Y VDD VSS inverter_x1
.ends cell_a
