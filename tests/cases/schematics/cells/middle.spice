.subckt middle A B VSS
X1 A B VSS part_one
X2 A B
+ VSS part_two
.ends middle
