* a next stage 12 % short of its capacitance
.include mdac_stand_in.spice
.param stand_in_load = 0.88
