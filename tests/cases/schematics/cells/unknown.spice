.subckt unknown A B VSS
X1 A B VSS no_such_part
.ends unknown
