* a next stage whose plates are cleared to VCM while its clock is low
.include mdac_stand_in.spice
.param stand_in_clear_ohm = 1
