* the complement of a control that is off reaches only 89 % of VDD, and the stand-in senses the other switches at 12 %
.include decision_logic_stand_in.spice
.param dl_ready = 1 dl_break = 1 dl_swap = 0 dl_sense = 0.12 dl_r = 400
.param dl_on = 1 dl_off = 0 dl_on_b = 0 dl_off_b = 0.89
