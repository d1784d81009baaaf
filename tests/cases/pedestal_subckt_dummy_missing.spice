* pedestal_n2_p4 with one PMOS dummy left out
.subckt pedestal_n2_p4 IN OUT CK CKB VDD VSS
XMN1 IN CK OUT VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
XMN2 IN CK OUT VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
XDN1 OUT CKB OUT VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
XMP1 IN CKB OUT VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XMP2 IN CKB OUT VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XMP3 IN CKB OUT VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XMP4 IN CKB OUT VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XDP1 OUT CK OUT VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
.ends pedestal_n2_p4
