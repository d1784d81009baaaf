* a next stage 16 % short of the sizing's load
.include mdac_stand_in.spice
.param stand_in_load = 0.84
