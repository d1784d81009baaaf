* second cell, carrying the same inverter in other spacing and a comment
.subckt inverter_x1 A Y VDD VSS
* the same devices
XMN1  VSS A Y VSS   sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XMP1 VDD A Y VDD sky130_fd_pr__pfet_g5v0d10v5
+ W=2 L=0.5
.ends inverter_x1
.subckt cell_b A Y VDD VSS
X1 A Y VDD VSS inverter_x1
.ends cell_b
