kind = "analog"
kit = "sky130"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 125

[[spec]]
name = "input_noise"
figure = "noise.input_uv"
max = 200
unit = "uV"
