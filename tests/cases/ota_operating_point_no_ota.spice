* the OTA's parts without the ota subcircuit
.subckt ota_tail REF OUT1 VSS
XM1 REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
.ends ota_tail
