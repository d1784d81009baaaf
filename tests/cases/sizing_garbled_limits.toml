kind = "analog"
kit = "sky130"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 125

[[spec]]
name = "residue_error"
figure = "residue.error_mv"
max = 2.0 mV
unit = "mV"
