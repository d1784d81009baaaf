.subckt garbled A B VSS
X1
.ends garbled
