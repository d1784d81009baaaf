* a stage that leaves IBIAS open
.include mdac_stand_in.spice
.param stand_in_bias_ohm = 1e15
