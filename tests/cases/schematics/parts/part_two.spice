.subckt part_two A B VSS
C1 A B 1p
.ends part_two
