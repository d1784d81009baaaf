* stand-in for the kit's MIM unit, 100 fF at every size as in every case
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C1 c0 c1 100f
.ends sky130_fd_pr__cap_mim_m3_1
