.subckt misnamed_call A B VSS
X1 A B VSS misnamed
.ends misnamed_call
