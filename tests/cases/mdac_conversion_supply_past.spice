* 1.4905 mA from VDD and 10 uA of IBIAS, 1.5005 mA in all
.include mdac_stand_in.spice
.param stand_in_supply = 1.4905m
