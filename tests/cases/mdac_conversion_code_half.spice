* D0 high at half VDD
.include mdac_stand_in.spice
.param stand_in_code_level = 0.5
