* an output load that has lost its value
.include mdac_stand_in.spice
CLOST outp 0
