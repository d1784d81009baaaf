.subckt part_one A B VSS
R1 A B 1k
.ends part_one
