* a next stage 14 % short of the sizing's load
.include mdac_stand_in.spice
.param stand_in_load = 0.86
