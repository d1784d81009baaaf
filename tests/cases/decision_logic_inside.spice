* every level 1 % of VDD inside its limit, and the stand-in senses the other switches at 9.5 %
.include decision_logic_stand_in.spice
.param dl_ready = 1 dl_break = 1 dl_swap = 0 dl_sense = 0.095 dl_r = 400
.param dl_on = 0.91 dl_off = 0.09 dl_on_b = 0.09 dl_off_b = 0.91
