* stand-in for the kit's thick-oxide NMOS of the reference-less cells, a
* 10 kohm path from drain to source
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
R1 d s 10k
.ends sky130_fd_pr__nfet_g5v0d10v5
